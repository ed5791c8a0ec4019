* korbal cascode gate bias: divider, boost and drain-gated restore

.subckt casc_bias casc_p casc_n gate_p gate_n drain_p drain_n en vdd vss

* enable
* enb falls at once when en rises, so the bias wakes within a few ns, and rises within
* about 2 ns when en falls. The pull-downs then ramp the tap and the cascode gates to vss
* over about 25 ns while the driver keeps switching (en_d in drv_input and drv_taper), so
* that the stage's current has fallen before the driver stops about 43 ns after en. On the
* chain bench at ff_hot (run CI 5484ac7) the vdd_pa pin then peaks at 1.21 V, where it
* reached 1.62 V when the driver stopped first.
Xenb_p enb_top en vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1
Xenb_r enb_top enb vss rppd w=0.5u l=4u ; 2 kohm
Xenb_n enb en vss vss sg13_hv_nmos w=4u l=0.45u ng=1
Xenb_c enb vss cap_cmim w=16u l=16u ; 0.38 pF

* divider, ratio 0.98
* The enable switch sits at the top so that the tap falls to vss in power-down.
Xdiv_en div_high enb vdd vdd sg13_hv_pmos w=200u l=0.45u ng=40 ; about 0.1 kohm at ss_cold
Xdiv_top div_high tap vss rppd w=12u l=2u ; 50 ohm, the restores draw their charge from the tap
Xdiv_bot tap vss vss rppd w=1u l=59u ; about 15 kohm, under 100 uA at ff_hot
Xtap_dec tap vss cap_cmim w=60u l=60u ; 5.4 pF, the two halves' restore currents cancel here

* power-down pull-downs
Xdown_p casc_p enb vss vss sg13_hv_nmos w=64u l=0.45u ng=16 ; with 32 um under 12 boost cmims the stage still conducted when the driver stopped, and the pin rang to 1.36 V
Xdown_n casc_n enb vss vss sg13_hv_nmos w=64u l=0.45u ng=16
Xtap_dn tap enb vss vss sg13_hv_nmos w=40u l=0.45u ng=10 ; the restores carry the cascode gates' off-phase level down with the tap

* boost, half p
* 12 x 4.7 pF against about 9.5 pF of cascode gate lifts the on-phase gate by about 0.6 V
* at 85 C with vdd_pa at 0.95 V. 8 gave 0.4 dB more than 4 at ss_hot, and 12 about 0.1 dB
* more than 8 at tt, 85 C with both supplies at their minima.
Xboost_p0 casc_p gate_p cap_cmim w=56u l=56u
Xboost_p1 casc_p gate_p cap_cmim w=56u l=56u
Xboost_p2 casc_p gate_p cap_cmim w=56u l=56u
Xboost_p3 casc_p gate_p cap_cmim w=56u l=56u
Xboost_p4 casc_p gate_p cap_cmim w=56u l=56u
Xboost_p5 casc_p gate_p cap_cmim w=56u l=56u
Xboost_p6 casc_p gate_p cap_cmim w=56u l=56u
Xboost_p7 casc_p gate_p cap_cmim w=56u l=56u
Xboost_p8 casc_p gate_p cap_cmim w=56u l=56u
Xboost_p9 casc_p gate_p cap_cmim w=56u l=56u
Xboost_p10 casc_p gate_p cap_cmim w=56u l=56u
Xboost_p11 casc_p gate_p cap_cmim w=56u l=56u

* boost, half n
Xboost_n0 casc_n gate_n cap_cmim w=56u l=56u
Xboost_n1 casc_n gate_n cap_cmim w=56u l=56u
Xboost_n2 casc_n gate_n cap_cmim w=56u l=56u
Xboost_n3 casc_n gate_n cap_cmim w=56u l=56u
Xboost_n4 casc_n gate_n cap_cmim w=56u l=56u
Xboost_n5 casc_n gate_n cap_cmim w=56u l=56u
Xboost_n6 casc_n gate_n cap_cmim w=56u l=56u
Xboost_n7 casc_n gate_n cap_cmim w=56u l=56u
Xboost_n8 casc_n gate_n cap_cmim w=56u l=56u
Xboost_n9 casc_n gate_n cap_cmim w=56u l=56u
Xboost_n10 casc_n gate_n cap_cmim w=56u l=56u
Xboost_n11 casc_n gate_n cap_cmim w=56u l=56u

* restore
* Each gate is returned to the tap by an hv nmos whose gate is its own half's drain.
* While the half is off its drain is 2 to 4 V, far above the restore's threshold of
* 0.9 V with its source 1 V above the substrate, so it clamps the off-phase level to
* the tap. While the half conducts the drain is near vss and the restore is off.
* The switch turns on while its drain is still near its peak, so the restore also conducts
* for part of the rising edge and bleeds the boost into the tap. 75 um leaves the on-phase
* level higher than 200 um did, and still pulls the gate up fast enough when a drain flies
* up as RF starts or stops (50 um let a cascode see about 10% more there).
Xrestore_p tap drain_p casc_p vss sg13_hv_nmos w=75u l=0.45u ng=15
Xrestore_n tap drain_n casc_n vss sg13_hv_nmos w=75u l=0.45u ng=15

* dc level without RF
* 100 kohm holds the gates at the tap when the drains are still. Against the restore it
* centres the boost a little; 10 kohm cost 0.1 dB and took over 100 ns to settle.
Xdc_p tap casc_p vss rppd w=0.5u l=197u
Xdc_n tap casc_n vss rppd w=0.5u l=197u

.ends casc_bias
