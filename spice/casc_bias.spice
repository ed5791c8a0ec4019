* korbal cascode gate bias with boost and restore

.subckt casc_bias casc_p casc_n gate_p gate_n en vdd vss

* enable inverter
Xenb_p enb en vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 ; static, minimum useful size
Xenb_n enb en vss vss sg13_hv_nmos w=1u l=0.45u ng=1

* divider, ratio 0.98
* The enable switch sits at the top so that the tap falls to vss in power-down.
* At the bottom it would leave the tap at vdd, driving current through the dc
* resistors into the pull-downs.
Xdiv_en div_high enb vdd vdd sg13_hv_pmos w=200u l=0.45u ng=40 ; about 0.1 kohm at ss_cold
Xdiv_top div_high tap vss rppd w=4u l=2u ; 150 ohm
Xdiv_bot tap vss vss rppd w=1u l=59u ; about 15 kohm, under 100 uA at ff_hot
Xtap_dec tap vss cap_cmim w=60u l=60u ; 5.4 pF, the two halves' currents cancel here

* power-down pull-downs
Xdown_p casc_p enb vss vss sg13_hv_nmos w=4u l=0.45u ng=1 ; discharges 55 pF well inside the wake time
Xdown_n casc_n enb vss vss sg13_hv_nmos w=4u l=0.45u ng=1

* boost, half p
Xboost_p0 casc_p gate_p cap_cmim w=70u l=70u ; 6 x 7.35 pF against about 10 pF of cascode gate
Xboost_p1 casc_p gate_p cap_cmim w=70u l=70u
Xboost_p2 casc_p gate_p cap_cmim w=70u l=70u
Xboost_p3 casc_p gate_p cap_cmim w=70u l=70u
Xboost_p4 casc_p gate_p cap_cmim w=70u l=70u
Xboost_p5 casc_p gate_p cap_cmim w=70u l=70u

* boost, half n
Xboost_n0 casc_n gate_n cap_cmim w=70u l=70u ; 6 x 7.35 pF against about 10 pF of cascode gate
Xboost_n1 casc_n gate_n cap_cmim w=70u l=70u
Xboost_n2 casc_n gate_n cap_cmim w=70u l=70u
Xboost_n3 casc_n gate_n cap_cmim w=70u l=70u
Xboost_n4 casc_n gate_n cap_cmim w=70u l=70u
Xboost_n5 casc_n gate_n cap_cmim w=70u l=70u

* dc level
* The cascode gates take their dc level from the tap through 150 ohm, so each
* gate swings about the tap rather than above it. The cross-coupled restore
* cannot clamp the low level: its source sits near 1 V above the substrate,
* which lifts its threshold to about 1 V, more than the 0.7 V boost that drives
* it. Without these resistors the resting level drifted for microseconds and
* depended on how the PA started.
Xdc_p tap casc_p vss rppd w=4u l=2u ; 150 ohm, about 24 ns on 55 pF with the tap's source resistance
Xdc_n tap casc_n vss rppd w=4u l=2u

* restore, cross-coupled
Xrestore_p tap casc_n casc_p vss sg13_hv_nmos w=200u l=0.45u ng=40 ; barely conducts, see above
Xrestore_n tap casc_p casc_n vss sg13_hv_nmos w=200u l=0.45u ng=40

.ends casc_bias
