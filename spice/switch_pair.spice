* korbal switch pair, cascoded class-E switches

.subckt switch_pair drain_p drain_n gate_p gate_n casc_p casc_n vss

* half p
Xsw_p mid_p gate_p vss vss sg13_lv_nmos w=3000u l=0.13u ng=600 ; 3 mm, narrower cost 0.4 dB at ss_hot
* The cascode is 12 separate 250 um devices because the kit model puts a
* fixed gate resistance in every instance. Going from 4.5 mm to 3 mm on the
* static gate cost 0.1 dB at ss_hot and took 0.6 pF off each drain.
Xcasc_p0 drain_p casc_p mid_p vss sg13_hv_nmos w=250u l=0.45u ng=50 ; 3 mm in all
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

* half n
Xsw_n mid_n gate_n vss vss sg13_lv_nmos w=3000u l=0.13u ng=600 ; 3 mm, narrower cost 0.4 dB at ss_hot
Xcasc_n0 drain_n casc_n mid_n vss sg13_hv_nmos w=250u l=0.45u ng=50 ; 3 mm in all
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

.ends switch_pair
