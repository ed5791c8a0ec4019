* korbal StrongARM comparator
.subckt strongarm inp inn clk swap verdict vdd vdd_pa vss

* clock down to vdd_pa
* One hv inverter takes the vdd-level clock, so no lv gate ever sees vdd. The lv chain behind it opens the
* input switches (clk_t) two gates before the tail turns on (clk_late).
Xclk_shift_p clk_b clk vdd_pa vdd_pa sg13_hv_pmos w=2u l=0.45u        ; small, so its Miller kick stays under 0.15 V
Xclk_shift_n clk_b clk vss vss sg13_hv_nmos w=1.5u l=0.45u
Xclk_inv1_p clk_t clk_b vdd_pa vdd_pa sg13_lv_pmos w=4u l=0.13u
Xclk_inv1_n clk_t clk_b vss vss sg13_lv_nmos w=2u l=0.13u
Xclk_inv2_p clk_d1 clk_t vdd_pa vdd_pa sg13_lv_pmos w=2u l=0.13u
Xclk_inv2_n clk_d1 clk_t vss vss sg13_lv_nmos w=1u l=0.13u
Xclk_inv3_p clk_d2 clk_d1 vdd_pa vdd_pa sg13_lv_pmos w=4u l=0.13u
Xclk_inv3_n clk_d2 clk_d1 vss vss sg13_lv_nmos w=2u l=0.13u
Xclk_inv4_p clk_late clk_d2 vdd_pa vdd_pa sg13_lv_pmos w=8u l=0.13u ng=2  ; drives the tail and five resets
Xclk_inv4_n clk_late clk_d2 vss vss sg13_lv_nmos w=4u l=0.13u

* swap down to vdd_pa
Xswap_shift_p swap_n swap vdd_pa vdd_pa sg13_hv_pmos w=1u l=0.45u
Xswap_shift_n swap_n swap vss vss sg13_hv_nmos w=0.6u l=0.45u
Xswap_buf_p swap_t swap_n vdd_pa vdd_pa sg13_lv_pmos w=2u l=0.13u      ; loads swap_n against the Miller kick
Xswap_buf_n swap_t swap_n vss vss sg13_lv_nmos w=1u l=0.13u

* input switch enables
* The switches conduct only while clk is low and stay open until clk_d2 has also returned, so the input pair's
* channel charge never reaches env or held. Otherwise each decision kicks both by about 90 mV, and env,
* which the peak detector restores slowly downwards, is still off at the next decision.
* swap sits at the top of each pmos stack, because a clock gate next to a node charged to vdd_pa kicks it to 1.44 V.
Xstraight_p1 straight_m1 swap_t vdd_pa vdd_pa sg13_lv_pmos w=2u l=0.13u
Xstraight_p2 straight_m2 clk_t straight_m1 vdd_pa sg13_lv_pmos w=2u l=0.13u
Xstraight_p3 straight_on clk_d2 straight_m2 vdd_pa sg13_lv_pmos w=2u l=0.13u
Xstraight_n1 straight_on clk_t vss vss sg13_lv_nmos w=1u l=0.13u
Xstraight_n2 straight_on clk_d2 vss vss sg13_lv_nmos w=1u l=0.13u
Xstraight_n3 straight_on swap_t vss vss sg13_lv_nmos w=1u l=0.13u
Xcross_p1 cross_m1 swap_n vdd_pa vdd_pa sg13_lv_pmos w=2u l=0.13u
Xcross_p2 cross_m2 clk_t cross_m1 vdd_pa sg13_lv_pmos w=2u l=0.13u
Xcross_p3 cross_on clk_d2 cross_m2 vdd_pa sg13_lv_pmos w=2u l=0.13u
Xcross_n1 cross_on clk_t vss vss sg13_lv_nmos w=1u l=0.13u
Xcross_n2 cross_on clk_d2 vss vss sg13_lv_nmos w=1u l=0.13u
Xcross_n3 cross_on swap_n vss vss sg13_lv_nmos w=1u l=0.13u

* input switches and sampling capacitors
* env and held stay below 0.5 V in operation, so nmos switches are enough.
Xstraight_a inp straight_on gate_a vss sg13_lv_nmos w=4u l=0.13u      ; about 1.5 ns time constant against 1.3 pF
Xstraight_b inn straight_on gate_b vss sg13_lv_nmos w=4u l=0.13u
Xcross_a inn cross_on gate_a vss sg13_lv_nmos w=4u l=0.13u
Xcross_b inp cross_on gate_b vss sg13_lv_nmos w=4u l=0.13u
Xsample_a gate_a vss cap_cmim w=25.8u l=25.8u                       ; 1 pF holds the gate against the kickback
Xsample_b gate_b vss cap_cmim w=25.8u l=25.8u

* latch
* The input pair is pmos because env sits between 0.2 and 0.45 V.
Xtail tail clk_late vdd_pa vdd_pa sg13_lv_pmos w=16u l=0.13u ng=4   ; a weaker tail buys little offset for much delay
Xinput_a side_a gate_a tail vdd_pa sg13_lv_pmos w=64u l=0.5u ng=16  ; 32 um2 for Vt matching, l kept short for speed
Xinput_b side_b gate_b tail vdd_pa sg13_lv_pmos w=64u l=0.5u ng=16
Xlatch_pa out_a out_b side_a vdd_pa sg13_lv_pmos w=8u l=0.13u ng=2
Xlatch_pb out_b out_a side_b vdd_pa sg13_lv_pmos w=8u l=0.13u ng=2
Xlatch_na out_a out_b vss vss sg13_lv_nmos w=16u l=0.13u ng=4       ; twice the pmos width gave the lowest offset
Xlatch_nb out_b out_a vss vss sg13_lv_nmos w=16u l=0.13u ng=4
Xreset_tail tail clk_late vss vss sg13_lv_nmos w=1u l=0.13u         ; empties the input channels at every reset
Xreset_sa side_a clk_late vss vss sg13_lv_nmos w=0.5u l=0.13u       ; reset has the whole low half of the clock
Xreset_sb side_b clk_late vss vss sg13_lv_nmos w=0.5u l=0.13u
Xreset_oa out_a clk_late vss vss sg13_lv_nmos w=0.5u l=0.13u
Xreset_ob out_b clk_late vss vss sg13_lv_nmos w=0.5u l=0.13u

* latch buffers
* Each latch output drives one small inverter, so both see the same load whatever state the SR latch is in.
Xbuffer_pa out_a_n out_a vdd_pa vdd_pa sg13_lv_pmos w=0.6u l=0.13u
Xbuffer_na out_a_n out_a vss vss sg13_lv_nmos w=0.3u l=0.13u
Xbuffer_pb out_b_n out_b vdd_pa vdd_pa sg13_lv_pmos w=0.6u l=0.13u
Xbuffer_nb out_b_n out_b vss vss sg13_lv_nmos w=0.3u l=0.13u

* SR latch, set when gate_a is above gate_b
Xset_pa hold out_b_n vdd_pa vdd_pa sg13_lv_pmos w=0.6u l=0.13u
Xset_pb hold hold_n vdd_pa vdd_pa sg13_lv_pmos w=0.6u l=0.13u
Xset_na hold out_b_n set_mid vss sg13_lv_nmos w=0.6u l=0.13u
Xset_nb set_mid hold_n vss vss sg13_lv_nmos w=0.6u l=0.13u
Xrst_pa hold_n out_a_n vdd_pa vdd_pa sg13_lv_pmos w=0.6u l=0.13u
Xrst_pb hold_n hold vdd_pa vdd_pa sg13_lv_pmos w=0.6u l=0.13u
Xrst_na hold_n out_a_n rst_mid vss sg13_lv_nmos w=0.6u l=0.13u
Xrst_nb rst_mid hold vss vss sg13_lv_nmos w=0.6u l=0.13u

* verdict up to vdd
* Every lv pull-down facing vdd has an lv cascode with its gate on vdd_pa, which keeps it below the rating at vdd 1.32 V.
Xup_in_a up_mid_a hold vss vss sg13_lv_nmos w=4u l=0.13u            ; overpowers the hv load at ff
Xup_casc_a up_a vdd_pa up_mid_a vss sg13_lv_nmos w=4u l=0.13u
Xup_in_b up_mid_b hold_n vss vss sg13_lv_nmos w=4u l=0.13u
Xup_casc_b up_b vdd_pa up_mid_b vss sg13_lv_nmos w=4u l=0.13u
Xup_load_a up_a up_b vdd vdd sg13_hv_pmos w=2u l=0.45u
Xup_load_b up_b up_a vdd vdd sg13_hv_pmos w=2u l=0.45u

* output stage
* The hv loads raise up_a slowly at ss_cold, so verdict falls through its own pull-down from hold_n instead of
* waiting for an inverter. out_b_n opens that pull-down as soon as the latch fires, ahead of hold_n, so the
* pull-up never fights it.
Xout_p verdict up_a vdd vdd sg13_hv_pmos w=12u l=0.45u ng=4         ; hv pmos is weak at ss_cold, rise about 0.5 ns there
Xout_casc verdict vdd_pa verdict_mid vss sg13_lv_nmos w=6u l=0.13u ng=2
Xout_hold verdict_mid hold_n verdict_low vss sg13_lv_nmos w=6u l=0.13u ng=2
Xout_fire verdict_low out_b_n vss vss sg13_lv_nmos w=6u l=0.13u ng=2
.ends strongarm
