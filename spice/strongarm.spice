* korbal comparator: integrating preamplifier ahead of a StrongARM latch
.subckt strongarm inp inn clk swap verdict vdd vdd_pa vss

* clock down to vdd_pa
* One hv inverter takes the vdd-level clock, so no lv gate ever sees vdd. Its output clk_b turns on the
* preamplifier's tail directly, and the inverter chain behind it times the resets. At ss_cold clk_b takes
* several nanoseconds to rise through the hv pull-up, so fire has a weak pull-down and falls only once clk_b
* is nearly at vdd_pa and the tail is off. The sampling switches wait for fire.
Xclk_shift_p clk_b clk vdd_pa vdd_pa sg13_hv_pmos w=4u l=0.45u
Xclk_shift_n clk_b clk vss vss sg13_hv_nmos w=16u l=0.45u
Xfire_p fire clk_b vdd_pa vdd_pa sg13_lv_pmos w=8u l=0.13u
Xfire_n fire clk_b vss vss sg13_lv_nmos w=1u l=0.13u
Xdelay1_p fire_d1 fire vdd_pa vdd_pa sg13_lv_pmos w=1u l=0.13u
Xdelay1_n fire_d1 fire vss vss sg13_lv_nmos w=0.5u l=0.13u
Xdelay2_p fire_d2 fire_d1 vdd_pa vdd_pa sg13_lv_pmos w=2u l=0.13u
Xdelay2_n fire_d2 fire_d1 vss vss sg13_lv_nmos w=1u l=0.13u
Xdelay3_p fire_d3 fire_d2 vdd_pa vdd_pa sg13_lv_pmos w=2u l=0.13u
Xdelay3_n fire_d3 fire_d2 vss vss sg13_lv_nmos w=1u l=0.13u

* sampling switch enable on vdd
* The switches open with clk and close only once fire_d2 has fallen, after the preamplifier has been reset,
* so the input pair's channel charge never reaches env or held. The gate swings to vdd because an nmos
* switch gated at vdd_pa barely conducts at ss_cold.
Xtrack_p1 track_m clk vdd vdd sg13_hv_pmos w=2u l=0.45u
Xtrack_p2 track fire_d2 track_m vdd sg13_hv_pmos w=2u l=0.45u
Xtrack_n1 track clk vss vss sg13_hv_nmos w=2u l=0.45u
Xtrack_n2 track fire_d2 vss vss sg13_hv_nmos w=1u l=0.45u

* swap switch gates on vdd, break before make
* Each nor waits for the other's output to fall, so straight and cross never conduct together. With an
* overlap, env and held were shorted through two switches and held moved 37% of the way to env, not 22%.
Xswap_inv_p swap_b swap vdd vdd sg13_hv_pmos w=1u l=0.45u
Xswap_inv_n swap_b swap vss vss sg13_hv_nmos w=0.6u l=0.45u
Xstraight_p1 straight_m swap vdd vdd sg13_hv_pmos w=2u l=0.45u
Xstraight_p2 straight cross straight_m vdd sg13_hv_pmos w=2u l=0.45u
Xstraight_n1 straight swap vss vss sg13_hv_nmos w=1u l=0.45u
Xstraight_n2 straight cross vss vss sg13_hv_nmos w=1u l=0.45u
Xcross_p1 cross_m swap_b vdd vdd sg13_hv_pmos w=2u l=0.45u
Xcross_p2 cross straight cross_m vdd sg13_hv_pmos w=2u l=0.45u
Xcross_n1 cross swap_b vss vss sg13_hv_nmos w=1u l=0.45u
Xcross_n2 cross straight vss vss sg13_hv_nmos w=1u l=0.45u

* sampling switches and capacitors
* Each capacitor always follows the same input, so toggling swap shares only the input pair's gate nodes
* (about 0.5 pF) with held's 2 pF, where a whole sampling capacitor used to move held half way to env.
Xsample_p inp track sample_p vss sg13_lv_nmos w=2u l=0.13u
Xsample_n inn track sample_n vss sg13_lv_nmos w=2u l=0.13u
Xcap_p sample_p vss cap_cmim w=25.8u l=25.8u                     ; 1 pF
Xcap_n sample_n vss cap_cmim w=25.8u l=25.8u

* swap behind the capacitors
* The swap gates swing to vdd, so the switches stay a few hundred ohms against the input pair's gate charge.
Xstraight_a sample_p straight gate_a vss sg13_lv_nmos w=10u l=0.13u
Xstraight_b sample_n straight gate_b vss sg13_lv_nmos w=10u l=0.13u
Xcross_a sample_n cross gate_a vss sg13_lv_nmos w=10u l=0.13u
Xcross_b sample_p cross gate_b vss sg13_lv_nmos w=10u l=0.13u

* kick compensation
* When the tail lifts the input pair's sources, the channel charge pulls both gates up by 0.15 to 0.2 V.
* dip falls at the same time and pulls them back through 0.29 pF, which keeps the pair's overdrive at ss_cold.
Xdip_p dip fire vdd_pa vdd_pa sg13_lv_pmos w=16u l=0.13u
Xdip_n dip fire vss vss sg13_lv_nmos w=8u l=0.13u
Xcomp_a gate_a dip cap_cmim w=14u l=14u
Xcomp_b gate_b dip cap_cmim w=14u l=14u

* preamplifier
* The pmos pair charges di_a and di_b from 0 V, and the side with the lower gate rises faster. Sixteen
* instances a side average the kit's per-instance length mismatch; 80 um2 a side sets the threshold mismatch.
* di stays reset until fire_d3, so the drain's share of the channel charge comes from the reset and not from di.
Xtail t1 clk_b vdd_pa vdd_pa sg13_lv_pmos w=16u l=0.13u
Xinput_a1 di_a gate_a t1 vdd_pa sg13_lv_pmos w=10u l=0.5u ng=2
Xinput_a2 di_a gate_a t1 vdd_pa sg13_lv_pmos w=10u l=0.5u ng=2
Xinput_a3 di_a gate_a t1 vdd_pa sg13_lv_pmos w=10u l=0.5u ng=2
Xinput_a4 di_a gate_a t1 vdd_pa sg13_lv_pmos w=10u l=0.5u ng=2
Xinput_a5 di_a gate_a t1 vdd_pa sg13_lv_pmos w=10u l=0.5u ng=2
Xinput_a6 di_a gate_a t1 vdd_pa sg13_lv_pmos w=10u l=0.5u ng=2
Xinput_a7 di_a gate_a t1 vdd_pa sg13_lv_pmos w=10u l=0.5u ng=2
Xinput_a8 di_a gate_a t1 vdd_pa sg13_lv_pmos w=10u l=0.5u ng=2
Xinput_a9 di_a gate_a t1 vdd_pa sg13_lv_pmos w=10u l=0.5u ng=2
Xinput_a10 di_a gate_a t1 vdd_pa sg13_lv_pmos w=10u l=0.5u ng=2
Xinput_a11 di_a gate_a t1 vdd_pa sg13_lv_pmos w=10u l=0.5u ng=2
Xinput_a12 di_a gate_a t1 vdd_pa sg13_lv_pmos w=10u l=0.5u ng=2
Xinput_a13 di_a gate_a t1 vdd_pa sg13_lv_pmos w=10u l=0.5u ng=2
Xinput_a14 di_a gate_a t1 vdd_pa sg13_lv_pmos w=10u l=0.5u ng=2
Xinput_a15 di_a gate_a t1 vdd_pa sg13_lv_pmos w=10u l=0.5u ng=2
Xinput_a16 di_a gate_a t1 vdd_pa sg13_lv_pmos w=10u l=0.5u ng=2
Xinput_b1 di_b gate_b t1 vdd_pa sg13_lv_pmos w=10u l=0.5u ng=2
Xinput_b2 di_b gate_b t1 vdd_pa sg13_lv_pmos w=10u l=0.5u ng=2
Xinput_b3 di_b gate_b t1 vdd_pa sg13_lv_pmos w=10u l=0.5u ng=2
Xinput_b4 di_b gate_b t1 vdd_pa sg13_lv_pmos w=10u l=0.5u ng=2
Xinput_b5 di_b gate_b t1 vdd_pa sg13_lv_pmos w=10u l=0.5u ng=2
Xinput_b6 di_b gate_b t1 vdd_pa sg13_lv_pmos w=10u l=0.5u ng=2
Xinput_b7 di_b gate_b t1 vdd_pa sg13_lv_pmos w=10u l=0.5u ng=2
Xinput_b8 di_b gate_b t1 vdd_pa sg13_lv_pmos w=10u l=0.5u ng=2
Xinput_b9 di_b gate_b t1 vdd_pa sg13_lv_pmos w=10u l=0.5u ng=2
Xinput_b10 di_b gate_b t1 vdd_pa sg13_lv_pmos w=10u l=0.5u ng=2
Xinput_b11 di_b gate_b t1 vdd_pa sg13_lv_pmos w=10u l=0.5u ng=2
Xinput_b12 di_b gate_b t1 vdd_pa sg13_lv_pmos w=10u l=0.5u ng=2
Xinput_b13 di_b gate_b t1 vdd_pa sg13_lv_pmos w=10u l=0.5u ng=2
Xinput_b14 di_b gate_b t1 vdd_pa sg13_lv_pmos w=10u l=0.5u ng=2
Xinput_b15 di_b gate_b t1 vdd_pa sg13_lv_pmos w=10u l=0.5u ng=2
Xinput_b16 di_b gate_b t1 vdd_pa sg13_lv_pmos w=10u l=0.5u ng=2
Xreset_tail t1 clk_b vss vss sg13_lv_nmos w=2u l=0.13u            ; empties the channels before the switches close
Xreset_da di_a fire_d3 vss vss sg13_lv_nmos w=2u l=0.13u
Xreset_db di_b fire_d3 vss vss sg13_lv_nmos w=2u l=0.13u

* StrongARM latch driven by di
* No tail is needed: di is 0 V whenever the clock is low. While the clock is high, the p nodes are held at
* vdd_pa by pmos gated from their own di, so di's rise cannot couple them above vdd_pa before the latch
* inputs conduct. hold_enable opens that path while the clock is low, and the p nodes then rest a threshold
* below the outputs.
Xlatch_in_a1 p_a di_a vss vss sg13_lv_nmos w=4u l=0.5u
Xlatch_in_a2 p_a di_a vss vss sg13_lv_nmos w=4u l=0.5u
Xlatch_in_a3 p_a di_a vss vss sg13_lv_nmos w=4u l=0.5u
Xlatch_in_a4 p_a di_a vss vss sg13_lv_nmos w=4u l=0.5u
Xlatch_in_b1 p_b di_b vss vss sg13_lv_nmos w=4u l=0.5u
Xlatch_in_b2 p_b di_b vss vss sg13_lv_nmos w=4u l=0.5u
Xlatch_in_b3 p_b di_b vss vss sg13_lv_nmos w=4u l=0.5u
Xlatch_in_b4 p_b di_b vss vss sg13_lv_nmos w=4u l=0.5u
Xlatch_na out_a out_b p_a vss sg13_lv_nmos w=2u l=0.2u
Xlatch_nb out_b out_a p_b vss sg13_lv_nmos w=2u l=0.2u
Xlatch_pa out_a out_b vdd_pa vdd_pa sg13_lv_pmos w=2u l=0.2u
Xlatch_pb out_b out_a vdd_pa vdd_pa sg13_lv_pmos w=2u l=0.2u
Xhold_pa p_a di_a hold_m vdd_pa sg13_lv_pmos w=2u l=0.13u
Xhold_pb p_b di_b hold_m vdd_pa sg13_lv_pmos w=2u l=0.13u
Xhold_enable hold_m fire_d1 vdd_pa vdd_pa sg13_lv_pmos w=4u l=0.13u
Xprecharge_a out_a fire vdd_pa vdd_pa sg13_lv_pmos w=2u l=0.13u
Xprecharge_b out_b fire vdd_pa vdd_pa sg13_lv_pmos w=2u l=0.13u

* latch buffers
* Each latch output drives one inverter, so both see the same load whatever state the SR latch is in.
Xbuffer_pa out_a_n out_a vdd_pa vdd_pa sg13_lv_pmos w=4u l=0.13u
Xbuffer_na out_a_n out_a vss vss sg13_lv_nmos w=2u l=0.13u
Xbuffer_pb out_b_n out_b vdd_pa vdd_pa sg13_lv_pmos w=4u l=0.13u
Xbuffer_nb out_b_n out_b vss vss sg13_lv_nmos w=2u l=0.13u

* SR latch of nor gates, set when gate_a is above gate_b
Xset_p1 set_m hold vdd_pa vdd_pa sg13_lv_pmos w=3u l=0.13u
Xset_p2 hold_n out_b_n set_m vdd_pa sg13_lv_pmos w=3u l=0.13u
Xset_n1 hold_n out_b_n vss vss sg13_lv_nmos w=6u l=0.13u
Xset_n2 hold_n hold vss vss sg13_lv_nmos w=0.3u l=0.13u
Xrst_p1 rst_m hold_n vdd_pa vdd_pa sg13_lv_pmos w=1.2u l=0.13u
Xrst_p2 hold out_a_n rst_m vdd_pa sg13_lv_pmos w=1.2u l=0.13u
Xrst_n1 hold out_a_n vss vss sg13_lv_nmos w=1u l=0.13u
Xrst_n2 hold hold_n vss vss sg13_lv_nmos w=0.3u l=0.13u

* verdict on vdd
* hold_n drives the hv pull-up directly. With hold_n at vdd_pa the pull-up's gate is only vdd - vdd_pa below
* its source, and it leaks a few nanoamperes. The lv pull-downs sit under an lv cascode gated at vdd_pa, which
* keeps them below the rating, and out_a_n pulls verdict down two gates ahead of hold_n.
Xout_p verdict hold_n vdd vdd sg13_hv_pmos w=40u l=0.4u ng=8       ; hv pmos is weak at ss_cold
Xout_casc verdict vdd_pa out_mid vss sg13_lv_nmos w=12u l=0.13u ng=4
Xout_hold out_mid hold_n vss vss sg13_lv_nmos w=6u l=0.13u ng=2
Xout_fire out_mid out_a_n vss vss sg13_lv_nmos w=6u l=0.13u ng=2
.ends strongarm
