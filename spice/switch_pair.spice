* korbal switch pair, cascoded class-E switches

.subckt switch_pair drain_p drain_n gate_p gate_n casc_p casc_n vss

* half p
* Both devices are 250 um units, repeated rather than multiplied, because the kit's
* MOS subcircuit puts a fixed gate resistance in every instance. 10 um fingers halve
* the drain-to-source stripe coupling of 5 um ones in the drawn cell.
Xsw_p0 mid_p gate_p vss vss sg13_lv_nmos w=250u l=0.13u ng=25 ; 18 x 250 um = 4.5 mm, 0.25 ohm at ss_hot; more width adds gate load and no power
Xsw_p1 mid_p gate_p vss vss sg13_lv_nmos w=250u l=0.13u ng=25
Xsw_p2 mid_p gate_p vss vss sg13_lv_nmos w=250u l=0.13u ng=25
Xsw_p3 mid_p gate_p vss vss sg13_lv_nmos w=250u l=0.13u ng=25
Xsw_p4 mid_p gate_p vss vss sg13_lv_nmos w=250u l=0.13u ng=25
Xsw_p5 mid_p gate_p vss vss sg13_lv_nmos w=250u l=0.13u ng=25
Xsw_p6 mid_p gate_p vss vss sg13_lv_nmos w=250u l=0.13u ng=25
Xsw_p7 mid_p gate_p vss vss sg13_lv_nmos w=250u l=0.13u ng=25
Xsw_p8 mid_p gate_p vss vss sg13_lv_nmos w=250u l=0.13u ng=25
Xsw_p9 mid_p gate_p vss vss sg13_lv_nmos w=250u l=0.13u ng=25
Xsw_p10 mid_p gate_p vss vss sg13_lv_nmos w=250u l=0.13u ng=25
Xsw_p11 mid_p gate_p vss vss sg13_lv_nmos w=250u l=0.13u ng=25
Xsw_p12 mid_p gate_p vss vss sg13_lv_nmos w=250u l=0.13u ng=25
Xsw_p13 mid_p gate_p vss vss sg13_lv_nmos w=250u l=0.13u ng=25
Xsw_p14 mid_p gate_p vss vss sg13_lv_nmos w=250u l=0.13u ng=25
Xsw_p15 mid_p gate_p vss vss sg13_lv_nmos w=250u l=0.13u ng=25
Xsw_p16 mid_p gate_p vss vss sg13_lv_nmos w=250u l=0.13u ng=25
Xsw_p17 mid_p gate_p vss vss sg13_lv_nmos w=250u l=0.13u ng=25
Xcasc_p0 drain_p casc_p mid_p vss sg13_hv_nmos w=250u l=0.45u ng=25 ; 16 x 250 um = 4 mm, about 0.8 ohm at ss_hot with the gate boosted to 1.6 V
Xcasc_p1 drain_p casc_p mid_p vss sg13_hv_nmos w=250u l=0.45u ng=25
Xcasc_p2 drain_p casc_p mid_p vss sg13_hv_nmos w=250u l=0.45u ng=25
Xcasc_p3 drain_p casc_p mid_p vss sg13_hv_nmos w=250u l=0.45u ng=25
Xcasc_p4 drain_p casc_p mid_p vss sg13_hv_nmos w=250u l=0.45u ng=25
Xcasc_p5 drain_p casc_p mid_p vss sg13_hv_nmos w=250u l=0.45u ng=25
Xcasc_p6 drain_p casc_p mid_p vss sg13_hv_nmos w=250u l=0.45u ng=25
Xcasc_p7 drain_p casc_p mid_p vss sg13_hv_nmos w=250u l=0.45u ng=25
Xcasc_p8 drain_p casc_p mid_p vss sg13_hv_nmos w=250u l=0.45u ng=25
Xcasc_p9 drain_p casc_p mid_p vss sg13_hv_nmos w=250u l=0.45u ng=25
Xcasc_p10 drain_p casc_p mid_p vss sg13_hv_nmos w=250u l=0.45u ng=25
Xcasc_p11 drain_p casc_p mid_p vss sg13_hv_nmos w=250u l=0.45u ng=25
Xcasc_p12 drain_p casc_p mid_p vss sg13_hv_nmos w=250u l=0.45u ng=25
Xcasc_p13 drain_p casc_p mid_p vss sg13_hv_nmos w=250u l=0.45u ng=25
Xcasc_p14 drain_p casc_p mid_p vss sg13_hv_nmos w=250u l=0.45u ng=25
Xcasc_p15 drain_p casc_p mid_p vss sg13_hv_nmos w=250u l=0.45u ng=25

* half n
Xsw_n0 mid_n gate_n vss vss sg13_lv_nmos w=250u l=0.13u ng=25 ; 18 x 250 um = 4.5 mm, 0.25 ohm at ss_hot; more width adds gate load and no power
Xsw_n1 mid_n gate_n vss vss sg13_lv_nmos w=250u l=0.13u ng=25
Xsw_n2 mid_n gate_n vss vss sg13_lv_nmos w=250u l=0.13u ng=25
Xsw_n3 mid_n gate_n vss vss sg13_lv_nmos w=250u l=0.13u ng=25
Xsw_n4 mid_n gate_n vss vss sg13_lv_nmos w=250u l=0.13u ng=25
Xsw_n5 mid_n gate_n vss vss sg13_lv_nmos w=250u l=0.13u ng=25
Xsw_n6 mid_n gate_n vss vss sg13_lv_nmos w=250u l=0.13u ng=25
Xsw_n7 mid_n gate_n vss vss sg13_lv_nmos w=250u l=0.13u ng=25
Xsw_n8 mid_n gate_n vss vss sg13_lv_nmos w=250u l=0.13u ng=25
Xsw_n9 mid_n gate_n vss vss sg13_lv_nmos w=250u l=0.13u ng=25
Xsw_n10 mid_n gate_n vss vss sg13_lv_nmos w=250u l=0.13u ng=25
Xsw_n11 mid_n gate_n vss vss sg13_lv_nmos w=250u l=0.13u ng=25
Xsw_n12 mid_n gate_n vss vss sg13_lv_nmos w=250u l=0.13u ng=25
Xsw_n13 mid_n gate_n vss vss sg13_lv_nmos w=250u l=0.13u ng=25
Xsw_n14 mid_n gate_n vss vss sg13_lv_nmos w=250u l=0.13u ng=25
Xsw_n15 mid_n gate_n vss vss sg13_lv_nmos w=250u l=0.13u ng=25
Xsw_n16 mid_n gate_n vss vss sg13_lv_nmos w=250u l=0.13u ng=25
Xsw_n17 mid_n gate_n vss vss sg13_lv_nmos w=250u l=0.13u ng=25
Xcasc_n0 drain_n casc_n mid_n vss sg13_hv_nmos w=250u l=0.45u ng=25 ; 16 x 250 um = 4 mm, about 0.8 ohm at ss_hot with the gate boosted to 1.6 V
Xcasc_n1 drain_n casc_n mid_n vss sg13_hv_nmos w=250u l=0.45u ng=25
Xcasc_n2 drain_n casc_n mid_n vss sg13_hv_nmos w=250u l=0.45u ng=25
Xcasc_n3 drain_n casc_n mid_n vss sg13_hv_nmos w=250u l=0.45u ng=25
Xcasc_n4 drain_n casc_n mid_n vss sg13_hv_nmos w=250u l=0.45u ng=25
Xcasc_n5 drain_n casc_n mid_n vss sg13_hv_nmos w=250u l=0.45u ng=25
Xcasc_n6 drain_n casc_n mid_n vss sg13_hv_nmos w=250u l=0.45u ng=25
Xcasc_n7 drain_n casc_n mid_n vss sg13_hv_nmos w=250u l=0.45u ng=25
Xcasc_n8 drain_n casc_n mid_n vss sg13_hv_nmos w=250u l=0.45u ng=25
Xcasc_n9 drain_n casc_n mid_n vss sg13_hv_nmos w=250u l=0.45u ng=25
Xcasc_n10 drain_n casc_n mid_n vss sg13_hv_nmos w=250u l=0.45u ng=25
Xcasc_n11 drain_n casc_n mid_n vss sg13_hv_nmos w=250u l=0.45u ng=25
Xcasc_n12 drain_n casc_n mid_n vss sg13_hv_nmos w=250u l=0.45u ng=25
Xcasc_n13 drain_n casc_n mid_n vss sg13_hv_nmos w=250u l=0.45u ng=25
Xcasc_n14 drain_n casc_n mid_n vss sg13_hv_nmos w=250u l=0.45u ng=25
Xcasc_n15 drain_n casc_n mid_n vss sg13_hv_nmos w=250u l=0.45u ng=25

.ends switch_pair
