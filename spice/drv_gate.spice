* drv_gate: split-gate predrivers of drv_final, with stop and soft shutdown
.subckt drv_gate mid_p mid_n pgate_p ngate_p pgate_n ngate_n gate_p gate_n run_p run_n shut vdd_pa vgnd vss

* half p, pmos gate: a NAND of mid_p and run_p
* The pull-down reaches the gated ground through a wide device that run opens, so a
* stopped half keeps its final pmos off. That device is static, so only its area counts,
* and it also makes the pull-down the slower side: the final pmos turns off before the
* final nmos turns on.
Xpu_p pgate_p mid_p vdd_pa vdd_pa sg13_lv_pmos w=1300u l=0.13u ng=260
Xpd_p pgate_p mid_p pfoot_p vss sg13_lv_nmos w=550u l=0.13u ng=110
Xpf_p pfoot_p run_p vgnd vss sg13_lv_nmos w=2100u l=0.13u ng=420
Xpk_p pgate_p run_p vdd_pa vdd_pa sg13_lv_pmos w=20u l=0.13u ng=4

* half p, nmos gate: a NOR of mid_p and shut
* Here the pull-up comes through a wide device that shut opens.
Xnd_p ngate_p mid_p vgnd vss sg13_lv_nmos w=350u l=0.13u ng=70
Xnu_p ngate_p mid_p nhead_p vdd_pa sg13_lv_pmos w=1000u l=0.13u ng=200
Xnh_p nhead_p shut vdd_pa vdd_pa sg13_lv_pmos w=3000u l=0.13u ng=600
Xnk_p ngate_p shut vgnd vss sg13_lv_nmos w=20u l=0.13u ng=4

* half n, pmos gate
Xpu_n pgate_n mid_n vdd_pa vdd_pa sg13_lv_pmos w=1300u l=0.13u ng=260
Xpd_n pgate_n mid_n pfoot_n vss sg13_lv_nmos w=550u l=0.13u ng=110
Xpf_n pfoot_n run_n vgnd vss sg13_lv_nmos w=2100u l=0.13u ng=420
Xpk_n pgate_n run_n vdd_pa vdd_pa sg13_lv_pmos w=20u l=0.13u ng=4

* half n, nmos gate
Xnd_n ngate_n mid_n vgnd vss sg13_lv_nmos w=350u l=0.13u ng=70
Xnu_n ngate_n mid_n nhead_n vdd_pa sg13_lv_pmos w=1000u l=0.13u ng=200
Xnh_n nhead_n shut vdd_pa vdd_pa sg13_lv_pmos w=3000u l=0.13u ng=600
Xnk_n ngate_n shut vgnd vss sg13_lv_nmos w=20u l=0.13u ng=4

* soft discharge
* While shut is high, with both final devices off, each switch gate falls through about
* 30 ohm, about 1 ns from the rail, so a primary current of up to 0.35 A is never cut at
* the driver's own rate. hv because it holds the gates from the real vss while the gated
* ground floats; it sits on the gate wire beside drv_final.
Xsoft_p gate_p shut vss vss sg13_hv_nmos w=200u l=0.45u ng=40
Xsoft_n gate_n shut vss vss sg13_hv_nmos w=200u l=0.45u ng=40
.ends drv_gate
