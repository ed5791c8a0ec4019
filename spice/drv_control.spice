* drv_control: enable, RF presence and stop sequencing of the gate driver
.subckt drv_control en low_p low_n run_p run_n shut vdd_pa vgnd vss

* enable on vdd_pa
* hv because en swings to vdd
Xen_n en_b en vss vss sg13_hv_nmos w=2u l=0.45u ng=1
Xen_p en_b en vdd_pa vdd_pa sg13_hv_pmos w=4u l=0.45u ng=1

* hold after en falls
* The soft discharge must keep the switch gates low until the cascode gates have ramped
* down, about 60 ns after en falls, and must let go after that, because the final pmos
* leaks into it. 200 kohm and 0.5 pF give about 70 ns.
Xhold_up hold_rc en_b vdd_pa vdd_pa sg13_lv_pmos w=2u l=0.13u ng=1
Xhold_r hold_rc vss vss rppd w=0.5u l=390u b=0
Xhold_c hold_rc vss cap_cmim w=18u l=18u
Xhb_n hold_b hold_rc vss vss sg13_lv_nmos w=1u l=0.13u ng=1
Xhb_p hold_b hold_rc vdd_pa vdd_pa sg13_lv_pmos w=2u l=0.13u ng=1
Xh_n hold hold_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
Xh_p hold hold_b vdd_pa vdd_pa sg13_lv_pmos w=2u l=0.13u ng=1

* RF presence, one missing-pulse detector per half
* Each half's taper node low discharges a 54 fF cap through 4 um in every half cycle
* that it is high; a 40 kohm pull-up from the enable recharges it with a 2 ns time
* constant. While RF runs, det stays near 0.1 V; when a node stops, at whichever level, the taper's
* antiphase keepers hold one of the two low, and its det passes the NOR's trip in
* about 1.5 ns. The pull-up hangs from en_pa, so power-down draws nothing here.
Xen_pa_n en_pa en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
Xen_pa_p en_pa en_b vdd_pa vdd_pa sg13_lv_pmos w=2u l=0.13u ng=1
Xdr_p en_pa det_p vss rppd w=0.5u l=78u b=0
Xdc_p det_p vss cap_cmim w=6u l=6u
Xsa_p det_p low_p vgnd vss sg13_lv_nmos w=4u l=0.13u ng=1
Xdr_n en_pa det_n vss rppd w=0.5u l=78u b=0
Xdc_n det_n vss cap_cmim w=6u l=6u
Xsa_n det_n low_n vgnd vss sg13_lv_nmos w=4u l=0.13u ng=1

* present = both det low
Xpr_a seen det_p pr_mid vdd_pa sg13_lv_pmos w=2u l=0.13u ng=1
Xpr_b pr_mid det_n vdd_pa vdd_pa sg13_lv_pmos w=2u l=0.13u ng=1
Xpr_c seen det_p vss vss sg13_lv_nmos w=1u l=0.13u ng=1
Xpr_d seen det_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* release delay
* After RF starts, the input stage and the taper's duty loop need some ns to centre, and a
* half released early can sit high. present therefore follows seen about 10 ns late when RF
* starts and at once when it stops.
Xsd_n seen_b seen vss vss sg13_lv_nmos w=0.5u l=2u ng=1
Xsd_p seen_b seen vdd_pa vdd_pa sg13_lv_pmos w=2u l=0.13u ng=1
Xsd_c seen_b vss cap_cmim w=7u l=7u
Xpd_n present seen_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
Xpd_p present seen_b vdd_pa vdd_pa sg13_lv_pmos w=2u l=0.13u ng=1

* stop latch, half p
* go_p falls only while low_p is high, that is while gate_p is low or falling, so the
* last cut of each half is a normal one.
Xgo_rp go_p en_b vdd_pa vdd_pa sg13_lv_pmos w=2u l=0.13u ng=1
Xgo_sp go_p low_p go_mid_p vss sg13_lv_nmos w=4u l=0.13u ng=1
Xgo_ep go_mid_p en_b vss vss sg13_lv_nmos w=4u l=0.13u ng=1
Xst_np stop_p go_p vss vss sg13_lv_nmos w=1u l=0.13u ng=1
Xst_pp stop_p go_p vdd_pa vdd_pa sg13_lv_pmos w=2u l=0.13u ng=1
Xkg_np go_p stop_p vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1
Xkg_pp go_p stop_p vdd_pa vdd_pa sg13_lv_pmos w=0.5u l=0.5u ng=1

* stop latch, half n
Xgo_rn go_n en_b vdd_pa vdd_pa sg13_lv_pmos w=2u l=0.13u ng=1
Xgo_sn go_n low_n go_mid_n vss sg13_lv_nmos w=4u l=0.13u ng=1
Xgo_en go_mid_n en_b vss vss sg13_lv_nmos w=4u l=0.13u ng=1
Xst_nn stop_n go_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1
Xst_pn stop_n go_n vdd_pa vdd_pa sg13_lv_pmos w=2u l=0.13u ng=1
Xkg_nn go_n stop_n vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1
Xkg_pn go_n stop_n vdd_pa vdd_pa sg13_lv_pmos w=0.5u l=0.5u ng=1

* run_p = go_p and present
* The pull-down is strong, because a stop must reach drv_final within the half cycle.
Xrg_ap run_b_p go_p run_mid_p vss sg13_lv_nmos w=2u l=0.13u ng=1
Xrg_bp run_mid_p present vss vss sg13_lv_nmos w=2u l=0.13u ng=1
Xrg_cp run_b_p go_p vdd_pa vdd_pa sg13_lv_pmos w=4u l=0.13u ng=1
Xrg_dp run_b_p present vdd_pa vdd_pa sg13_lv_pmos w=2u l=0.13u ng=1
Xrun_np run_p run_b_p vss vss sg13_lv_nmos w=40u l=0.13u ng=8
Xrun_pp run_p run_b_p vdd_pa vdd_pa sg13_lv_pmos w=8u l=0.13u ng=2

* run_n = go_n and present
Xrg_an run_b_n go_n run_mid_n vss sg13_lv_nmos w=2u l=0.13u ng=1
Xrg_bn run_mid_n present vss vss sg13_lv_nmos w=2u l=0.13u ng=1
Xrg_cn run_b_n go_n vdd_pa vdd_pa sg13_lv_pmos w=4u l=0.13u ng=1
Xrg_dn run_b_n present vdd_pa vdd_pa sg13_lv_pmos w=2u l=0.13u ng=1
Xrun_nn run_n run_b_n vss vss sg13_lv_nmos w=40u l=0.13u ng=8
Xrun_pn run_n run_b_n vdd_pa vdd_pa sg13_lv_pmos w=8u l=0.13u ng=2

* shut = hold and (not present or (stop_p and stop_n))
Xboth_a both_b stop_p both_mid vss sg13_lv_nmos w=2u l=0.13u ng=1
Xboth_b both_mid stop_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1
Xboth_c both_b stop_p vdd_pa vdd_pa sg13_lv_pmos w=1u l=0.13u ng=1
Xboth_d both_b stop_n vdd_pa vdd_pa sg13_lv_pmos w=1u l=0.13u ng=1
Xwant_a want present want_mid vss sg13_lv_nmos w=2u l=0.13u ng=1
Xwant_b want_mid both_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1
Xwant_c want present vdd_pa vdd_pa sg13_lv_pmos w=1u l=0.13u ng=1
Xwant_d want both_b vdd_pa vdd_pa sg13_lv_pmos w=1u l=0.13u ng=1
Xshb_a shut_b hold shut_mid vss sg13_lv_nmos w=2u l=0.13u ng=1
Xshb_b shut_mid want vss vss sg13_lv_nmos w=2u l=0.13u ng=1
Xshb_c shut_b hold vdd_pa vdd_pa sg13_lv_pmos w=1u l=0.13u ng=1
Xshb_d shut_b want vdd_pa vdd_pa sg13_lv_pmos w=1u l=0.13u ng=1
Xshut_n shut shut_b vss vss sg13_lv_nmos w=20u l=0.13u ng=4
Xshut_p shut shut_b vdd_pa vdd_pa sg13_lv_pmos w=16u l=0.13u ng=4
.ends drv_control
