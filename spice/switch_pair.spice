* korbal switch pair, cascoded class-E switches

.subckt switch_pair drain_p drain_n gate_p gate_n casc_p casc_n vss

* half p
Xsw_p mid_p gate_p vss vss sg13_lv_nmos w=3000u l=0.13u ng=600 ; 3 mm keeps it near 0.4 ohm at ss_hot
* Each cascode is 18 separate 250 um devices. The kit model puts a fixed
* gate resistance in every device, so a single 4.5 mm device would take
* about 200 ps to turn on.
Xcasc_p0 drain_p casc_p mid_p vss sg13_hv_nmos w=250u l=0.45u ng=50 ; 4.5 mm in all, 1.1 ohm at ss_hot with the boosted gate
Xcasc_p1 drain_p casc_p mid_p vss sg13_hv_nmos w=250u l=0.45u ng=50
Xcasc_p2 drain_p casc_p mid_p vss sg13_hv_nmos w=250u l=0.45u ng=50
Xcasc_p3 drain_p casc_p mid_p vss sg13_hv_nmos w=250u l=0.45u ng=50
Xcasc_p4 drain_p casc_p mid_p vss sg13_hv_nmos w=250u l=0.45u ng=50
Xcasc_p5 drain_p casc_p mid_p vss sg13_hv_nmos w=250u l=0.45u ng=50
Xcasc_p6 drain_p casc_p mid_p vss sg13_hv_nmos w=250u l=0.45u ng=50
Xcasc_p7 drain_p casc_p mid_p vss sg13_hv_nmos w=250u l=0.45u ng=50
Xcasc_p8 drain_p casc_p mid_p vss sg13_hv_nmos w=250u l=0.45u ng=50
Xcasc_p9 drain_p casc_p mid_p vss sg13_hv_nmos w=250u l=0.45u ng=50
Xcasc_p10 drain_p casc_p mid_p vss sg13_hv_nmos w=250u l=0.45u ng=50
Xcasc_p11 drain_p casc_p mid_p vss sg13_hv_nmos w=250u l=0.45u ng=50
Xcasc_p12 drain_p casc_p mid_p vss sg13_hv_nmos w=250u l=0.45u ng=50
Xcasc_p13 drain_p casc_p mid_p vss sg13_hv_nmos w=250u l=0.45u ng=50
Xcasc_p14 drain_p casc_p mid_p vss sg13_hv_nmos w=250u l=0.45u ng=50
Xcasc_p15 drain_p casc_p mid_p vss sg13_hv_nmos w=250u l=0.45u ng=50
Xcasc_p16 drain_p casc_p mid_p vss sg13_hv_nmos w=250u l=0.45u ng=50
Xcasc_p17 drain_p casc_p mid_p vss sg13_hv_nmos w=250u l=0.45u ng=50

* half n
Xsw_n mid_n gate_n vss vss sg13_lv_nmos w=3000u l=0.13u ng=600 ; 3 mm keeps it near 0.4 ohm at ss_hot
Xcasc_n0 drain_n casc_n mid_n vss sg13_hv_nmos w=250u l=0.45u ng=50 ; 4.5 mm in all, 1.1 ohm at ss_hot with the boosted gate
Xcasc_n1 drain_n casc_n mid_n vss sg13_hv_nmos w=250u l=0.45u ng=50
Xcasc_n2 drain_n casc_n mid_n vss sg13_hv_nmos w=250u l=0.45u ng=50
Xcasc_n3 drain_n casc_n mid_n vss sg13_hv_nmos w=250u l=0.45u ng=50
Xcasc_n4 drain_n casc_n mid_n vss sg13_hv_nmos w=250u l=0.45u ng=50
Xcasc_n5 drain_n casc_n mid_n vss sg13_hv_nmos w=250u l=0.45u ng=50
Xcasc_n6 drain_n casc_n mid_n vss sg13_hv_nmos w=250u l=0.45u ng=50
Xcasc_n7 drain_n casc_n mid_n vss sg13_hv_nmos w=250u l=0.45u ng=50
Xcasc_n8 drain_n casc_n mid_n vss sg13_hv_nmos w=250u l=0.45u ng=50
Xcasc_n9 drain_n casc_n mid_n vss sg13_hv_nmos w=250u l=0.45u ng=50
Xcasc_n10 drain_n casc_n mid_n vss sg13_hv_nmos w=250u l=0.45u ng=50
Xcasc_n11 drain_n casc_n mid_n vss sg13_hv_nmos w=250u l=0.45u ng=50
Xcasc_n12 drain_n casc_n mid_n vss sg13_hv_nmos w=250u l=0.45u ng=50
Xcasc_n13 drain_n casc_n mid_n vss sg13_hv_nmos w=250u l=0.45u ng=50
Xcasc_n14 drain_n casc_n mid_n vss sg13_hv_nmos w=250u l=0.45u ng=50
Xcasc_n15 drain_n casc_n mid_n vss sg13_hv_nmos w=250u l=0.45u ng=50
Xcasc_n16 drain_n casc_n mid_n vss sg13_hv_nmos w=250u l=0.45u ng=50
Xcasc_n17 drain_n casc_n mid_n vss sg13_hv_nmos w=250u l=0.45u ng=50

.ends switch_pair
