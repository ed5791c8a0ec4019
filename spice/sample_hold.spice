* korbal sample-and-hold
.subckt sample_hold env held sample vdd vdd_pa vss

* sample down to vdd_pa
* An hv inverter takes the vdd-level input, so no lv gate ever sees vdd across it.
Xshift_p sample_n sample vdd_pa vdd_pa sg13_hv_pmos w=1u l=0.45u      ; slow rise only delays the hold edge
Xshift_n sample_n sample vss vss sg13_hv_nmos w=0.6u l=0.45u
Xtrack_p track sample_n vdd_pa vdd_pa sg13_lv_pmos w=2u l=0.13u       ; its gate load halves the kick on sample_n at ff_hot
Xtrack_n track sample_n vss vss sg13_lv_nmos w=1u l=0.13u
Xtrack_bar_p track_n track vdd_pa vdd_pa sg13_lv_pmos w=1u l=0.13u
Xtrack_bar_n track_n track vss vss sg13_lv_nmos w=0.5u l=0.13u

* switch and half-size dummy
* The dummy is clocked one inverter after the switch, so it takes back the switch's own charge and not charge from env.
Xswitch_n env track held vss sg13_lv_nmos w=1u l=0.13u               ; a few kohm at env near 0.3 V, settles 1 pF in under 10 ns
Xswitch_p env track_n held vdd_pa sg13_lv_pmos w=1u l=0.13u          ; carries env above 0.5 V in power-down and at high output
Xdummy_n held track_n held vss sg13_lv_nmos w=0.5u l=0.13u
Xdummy_p held track held vdd_pa sg13_lv_pmos w=0.5u l=0.13u

Xhold held vss cap_cmim w=25.8u l=25.8u                              ; 1 pF
.ends sample_hold
