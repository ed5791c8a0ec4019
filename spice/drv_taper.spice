* drv_taper: taper inverters on the gated driver rail
.subckt drv_taper in_p in_n out_p out_n rail en vdd vdd_pa vss

* driver enable, slow to fall
* When en falls with RF running, the driver keeps switching for about 40 ns more while
* casc_bias ramps the cascode gates and so the stage's current down, and the current through
* the 1 nH supply wire falls over many of its ringing periods instead of stopping at once.
* en_d rises within a few ns of en, and falls through a weak hv nmos into 1.5 pF.
XEDA end_b en vss vss sg13_hv_nmos w=2u l=0.45u ng=1
XEDB end_b en vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1
XEDC en_d end_b vss vss sg13_hv_nmos w=2u l=1u ng=1 ; en_d passes half of vdd about 20 ns after en falls
XEDD en_d end_b vdd vdd sg13_hv_pmos w=20u l=0.45u ng=4 ; raises en_d within a few ns at ss_cold
XEDE en_d vss cap_cmim w=32u l=32u

* rail switch gate
* hv because its gate takes en directly; the rail reaches 90% of its level about 21 ns after en
* at tt and 39 ns at ss_cold (wake_stress bench)
* The series resistor slows en at this inverter. A sharp edge couples through the inverter
* and lifts the switch gate a few mV above vdd, past the rail switch's 1.32 V gate-drain rating.
* About 12 kohm into the inverter's 300 um of hv gate, so that the rail is up before the first
* stage's coupled bias drains to vss (its output is dead while the rail is off); a later rail puts
* that stage's nmos gate below vss with its drain at the rail (wake_stress at ss, -40 C, both
* supplies at their maxima).
XSLR en_d en_slow vss rppd w=0.5u l=24u b=0
XSLN sleep en_slow vss vss sg13_hv_nmos w=240u l=0.45u ng=24 ; turns the 36 mm rail switch on early enough at wake that the input halves settle with both switch gates low at ss_cold without RF (rfstart)
XSLP sleep en_slow vdd vdd sg13_hv_pmos w=60u l=0.45u ng=6

* rail switch
* 36 mm at L 0.2 um has about half the W/L resistance of 12 mm at 0.13 um, and its drop
* came off the switch gates' swing. The longer channel leaks less where vdd is 20 mV
* below vdd_pa in power-down.
* Its gate at vdd in power-down reverses its Vgs by vdd - vdd_pa to cut leakage
XSW rail sleep vdd_pa vdd_pa sg13_lv_pmos w=36000u l=0.2u ng=3600

* rail decoupling
* about 260 pF, it carries the final stage's edge current
XDEC0 rail vss cap_cmim w=70u l=70u
XDEC1 rail vss cap_cmim w=70u l=70u
XDEC2 rail vss cap_cmim w=70u l=70u
XDEC3 rail vss cap_cmim w=70u l=70u
XDEC4 rail vss cap_cmim w=70u l=70u
XDEC5 rail vss cap_cmim w=70u l=70u
XDEC6 rail vss cap_cmim w=70u l=70u
XDEC7 rail vss cap_cmim w=70u l=70u
XDEC8 rail vss cap_cmim w=70u l=70u
XDEC9 rail vss cap_cmim w=70u l=70u
XDEC10 rail vss cap_cmim w=70u l=70u
XDEC11 rail vss cap_cmim w=70u l=70u
XDEC12 rail vss cap_cmim w=70u l=70u
XDEC13 rail vss cap_cmim w=70u l=70u
XDEC14 rail vss cap_cmim w=70u l=70u
XDEC15 rail vss cap_cmim w=70u l=70u
XDEC16 rail vss cap_cmim w=70u l=70u
XDEC17 rail vss cap_cmim w=70u l=70u
XDEC18 rail vss cap_cmim w=70u l=70u
XDEC19 rail vss cap_cmim w=70u l=70u
XDEC20 rail vss cap_cmim w=70u l=70u
XDEC21 rail vss cap_cmim w=70u l=70u
XDEC22 rail vss cap_cmim w=70u l=70u
XDEC23 rail vss cap_cmim w=70u l=70u
XDEC24 rail vss cap_cmim w=70u l=70u
XDEC25 rail vss cap_cmim w=70u l=70u
XDEC26 rail vss cap_cmim w=70u l=70u
XDEC27 rail vss cap_cmim w=70u l=70u
XDEC28 rail vss cap_cmim w=70u l=70u
XDEC29 rail vss cap_cmim w=70u l=70u
XDEC30 rail vss cap_cmim w=70u l=70u
XDEC31 rail vss cap_cmim w=70u l=70u

* half p
* The first stage is AC coupled and self-biased, so it slices at its own trip point.
* Stage widths step by about 2.2 and the pmos is 2.5 times the nmos, which keeps rise and fall
* delays equal at ss. A skew grows from stage to stage there, because the devices sit near threshold
* at 0.95 V and each edge inherits the slope of the one before.
* The pull-down holds the first stage below its trip point when no RF is present, so its output
* rests high and, after five inversions and the final stage, both switch gates rest low. Its
* wider nmos gives back some of the duty cycle that the offset costs; at ss_cold a wider nmos
* gives more power but loses the rest state at ff_hot.
* The fifth stage is the first cut's final inverter and drives a final stage three times wider.
XT1CP in_p bias1_p cap_cmim w=24u l=24u
XT1RP mid1_p bias1_p vss rppd w=0.5u l=30u b=0
XT1DP bias1_p vss vss rppd w=0.5u l=270u b=0
XT1NP mid1_p bias1_p vss vss sg13_lv_nmos w=56u l=0.13u ng=14
XT1PP mid1_p bias1_p rail rail sg13_lv_pmos w=64u l=0.13u ng=16
XT2NP mid2_p mid1_p vss vss sg13_lv_nmos w=50u l=0.13u ng=10
XT2PP mid2_p mid1_p rail rail sg13_lv_pmos w=125u l=0.13u ng=25
XT3NP mid3_p mid2_p vss vss sg13_lv_nmos w=110u l=0.13u ng=22
XT3PP mid3_p mid2_p rail rail sg13_lv_pmos w=275u l=0.13u ng=55
XT4NP mid4_p mid3_p vss vss sg13_lv_nmos w=240u l=0.13u ng=48
XT4PP mid4_p mid3_p rail rail sg13_lv_pmos w=600u l=0.13u ng=120
XT5NP out_p mid4_p vss vss sg13_lv_nmos w=500u l=0.13u ng=100
XT5PP out_p mid4_p rail rail sg13_lv_pmos w=1000u l=0.13u ng=200

* half n
XT1CN in_n bias1_n cap_cmim w=24u l=24u
XT1RN mid1_n bias1_n vss rppd w=0.5u l=30u b=0
XT1DN bias1_n vss vss rppd w=0.5u l=270u b=0
XT1NN mid1_n bias1_n vss vss sg13_lv_nmos w=56u l=0.13u ng=14
XT1PN mid1_n bias1_n rail rail sg13_lv_pmos w=64u l=0.13u ng=16
XT2NN mid2_n mid1_n vss vss sg13_lv_nmos w=50u l=0.13u ng=10
XT2PN mid2_n mid1_n rail rail sg13_lv_pmos w=125u l=0.13u ng=25
XT3NN mid3_n mid2_n vss vss sg13_lv_nmos w=110u l=0.13u ng=22
XT3PN mid3_n mid2_n rail rail sg13_lv_pmos w=275u l=0.13u ng=55
XT4NN mid4_n mid3_n vss vss sg13_lv_nmos w=240u l=0.13u ng=48
XT4PN mid4_n mid3_n rail rail sg13_lv_pmos w=600u l=0.13u ng=120
XT5NN out_n mid4_n vss vss sg13_lv_nmos w=500u l=0.13u ng=100
XT5PN out_n mid4_n rail rail sg13_lv_pmos w=1000u l=0.13u ng=200
.ends drv_taper
