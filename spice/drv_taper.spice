* drv_taper: five DC-coupled inverters a half, with antiphase keepers and a duty-cycle loop
.subckt drv_taper in_p in_n mid_p mid_n low_p low_n vdd_pa vgnd vss

* Every stage steps up by about 2.2, counting the next stage's keepers, from the input
* stage's 96 um to the 3.2 mm of drv_gate's inputs; pmos twice the nmos. The nmos sit on the
* gated ground that drv_rail opens in power-down.
* The keepers, a fifth of each stage, are cross-coupled inverters between the halves. They
* hold the two halves in antiphase, and without RF they latch, so that drv_control's
* detectors read a still chain at either level.
* The first stage is AC coupled, and its input is biased from its own half's last output
* through 40 kohm (five inversions, so negative feedback). The loop settles where that
* output's mean equals the first stage's trip point, about half the rail, so it centres
* the duty cycle at mid against the skew that five stages build up; 40 kohm with the
* 0.86 pF coupling cap gives about 35 ns.

Xt1n_p m1_p b1_p vgnd vss sg13_lv_nmos w=43u l=0.13u ng=9
Xt1p_p m1_p b1_p vdd_pa vdd_pa sg13_lv_pmos w=86u l=0.13u ng=17
Xt1kn_p m1_p m1_n vgnd vss sg13_lv_nmos w=9u l=0.13u ng=2
Xt1kp_p m1_p m1_n vdd_pa vdd_pa sg13_lv_pmos w=17u l=0.13u ng=3
Xt1n_n m1_n b1_n vgnd vss sg13_lv_nmos w=43u l=0.13u ng=9
Xt1p_n m1_n b1_n vdd_pa vdd_pa sg13_lv_pmos w=86u l=0.13u ng=17
Xt1kn_n m1_n m1_p vgnd vss sg13_lv_nmos w=9u l=0.13u ng=2
Xt1kp_n m1_n m1_p vdd_pa vdd_pa sg13_lv_pmos w=17u l=0.13u ng=3
* first-stage coupling and duty-cycle feedback
Xt1c_p in_p b1_p cap_cmim w=24u l=24u
Xt1r_p mid_p b1_p vss rppd w=0.5u l=78u b=0
Xt1c_n in_n b1_n cap_cmim w=24u l=24u
Xt1r_n mid_n b1_n vss rppd w=0.5u l=78u b=0

Xt2n_p m2_p m1_p vgnd vss sg13_lv_nmos w=79u l=0.13u ng=16
Xt2p_p m2_p m1_p vdd_pa vdd_pa sg13_lv_pmos w=157u l=0.13u ng=31
Xt2kn_p m2_p m2_n vgnd vss sg13_lv_nmos w=16u l=0.13u ng=3
Xt2kp_p m2_p m2_n vdd_pa vdd_pa sg13_lv_pmos w=31u l=0.13u ng=6
Xt2n_n m2_n m1_n vgnd vss sg13_lv_nmos w=79u l=0.13u ng=16
Xt2p_n m2_n m1_n vdd_pa vdd_pa sg13_lv_pmos w=157u l=0.13u ng=31
Xt2kn_n m2_n m2_p vgnd vss sg13_lv_nmos w=16u l=0.13u ng=3
Xt2kp_n m2_n m2_p vdd_pa vdd_pa sg13_lv_pmos w=31u l=0.13u ng=6

Xt3n_p m3_p m2_p vgnd vss sg13_lv_nmos w=144u l=0.13u ng=29
Xt3p_p m3_p m2_p vdd_pa vdd_pa sg13_lv_pmos w=289u l=0.13u ng=58
Xt3kn_p m3_p m3_n vgnd vss sg13_lv_nmos w=29u l=0.13u ng=6
Xt3kp_p m3_p m3_n vdd_pa vdd_pa sg13_lv_pmos w=58u l=0.13u ng=12
Xt3n_n m3_n m2_n vgnd vss sg13_lv_nmos w=144u l=0.13u ng=29
Xt3p_n m3_n m2_n vdd_pa vdd_pa sg13_lv_pmos w=289u l=0.13u ng=58
Xt3kn_n m3_n m3_p vgnd vss sg13_lv_nmos w=29u l=0.13u ng=6
Xt3kp_n m3_n m3_p vdd_pa vdd_pa sg13_lv_pmos w=58u l=0.13u ng=12

Xt4n_p low_p m3_p vgnd vss sg13_lv_nmos w=264u l=0.13u ng=53
Xt4p_p low_p m3_p vdd_pa vdd_pa sg13_lv_pmos w=529u l=0.13u ng=106
Xt4kn_p low_p low_n vgnd vss sg13_lv_nmos w=53u l=0.13u ng=11
Xt4kp_p low_p low_n vdd_pa vdd_pa sg13_lv_pmos w=106u l=0.13u ng=21
Xt4n_n low_n m3_n vgnd vss sg13_lv_nmos w=264u l=0.13u ng=53
Xt4p_n low_n m3_n vdd_pa vdd_pa sg13_lv_pmos w=529u l=0.13u ng=106
Xt4kn_n low_n low_p vgnd vss sg13_lv_nmos w=53u l=0.13u ng=11
Xt4kp_n low_n low_p vdd_pa vdd_pa sg13_lv_pmos w=106u l=0.13u ng=21

Xt5n_p mid_p low_p vgnd vss sg13_lv_nmos w=485u l=0.13u ng=97
Xt5p_p mid_p low_p vdd_pa vdd_pa sg13_lv_pmos w=970u l=0.13u ng=194
Xt5kn_p mid_p mid_n vgnd vss sg13_lv_nmos w=97u l=0.13u ng=19
Xt5kp_p mid_p mid_n vdd_pa vdd_pa sg13_lv_pmos w=194u l=0.13u ng=39
Xt5n_n mid_n low_n vgnd vss sg13_lv_nmos w=485u l=0.13u ng=97
Xt5p_n mid_n low_n vdd_pa vdd_pa sg13_lv_pmos w=970u l=0.13u ng=194
Xt5kn_n mid_n mid_p vgnd vss sg13_lv_nmos w=97u l=0.13u ng=19
Xt5kp_n mid_n mid_p vdd_pa vdd_pa sg13_lv_pmos w=194u l=0.13u ng=39

.ends drv_taper
