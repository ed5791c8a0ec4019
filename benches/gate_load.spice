* switch-gate loads of korbal_pa, shared by the drive and final_duty benches
* Each gate drives the wire estimate, the switch pair's 18 lv units and, through the boost
* cmims, its 16 cascode units, whose gate is held at the divider tap (node tap) through
* 10 kohm in place of the restore; the drains sit on 15 ohm from vdd_pa.
* link
rlink_p final_p gate_p 0.2
rlink_n final_n gate_n 0.2
clink_p gate_p 0 350f
clink_n gate_n 0 350f

* half p: switch units with their drains on a resistive load near the class-E optimum
rload_p vdd_pa drain_p 15
xlv_p0 mid_p gate_p 0 0 sg13_lv_nmos w=250u l=0.13u ng=50
xlv_p1 mid_p gate_p 0 0 sg13_lv_nmos w=250u l=0.13u ng=50
xlv_p2 mid_p gate_p 0 0 sg13_lv_nmos w=250u l=0.13u ng=50
xlv_p3 mid_p gate_p 0 0 sg13_lv_nmos w=250u l=0.13u ng=50
xlv_p4 mid_p gate_p 0 0 sg13_lv_nmos w=250u l=0.13u ng=50
xlv_p5 mid_p gate_p 0 0 sg13_lv_nmos w=250u l=0.13u ng=50
xlv_p6 mid_p gate_p 0 0 sg13_lv_nmos w=250u l=0.13u ng=50
xlv_p7 mid_p gate_p 0 0 sg13_lv_nmos w=250u l=0.13u ng=50
xlv_p8 mid_p gate_p 0 0 sg13_lv_nmos w=250u l=0.13u ng=50
xlv_p9 mid_p gate_p 0 0 sg13_lv_nmos w=250u l=0.13u ng=50
xlv_p10 mid_p gate_p 0 0 sg13_lv_nmos w=250u l=0.13u ng=50
xlv_p11 mid_p gate_p 0 0 sg13_lv_nmos w=250u l=0.13u ng=50
xlv_p12 mid_p gate_p 0 0 sg13_lv_nmos w=250u l=0.13u ng=50
xlv_p13 mid_p gate_p 0 0 sg13_lv_nmos w=250u l=0.13u ng=50
xlv_p14 mid_p gate_p 0 0 sg13_lv_nmos w=250u l=0.13u ng=50
xlv_p15 mid_p gate_p 0 0 sg13_lv_nmos w=250u l=0.13u ng=50
xlv_p16 mid_p gate_p 0 0 sg13_lv_nmos w=250u l=0.13u ng=50
xlv_p17 mid_p gate_p 0 0 sg13_lv_nmos w=250u l=0.13u ng=50
xhv_p0 drain_p casc_p mid_p 0 sg13_hv_nmos w=250u l=0.45u ng=50
xhv_p1 drain_p casc_p mid_p 0 sg13_hv_nmos w=250u l=0.45u ng=50
xhv_p2 drain_p casc_p mid_p 0 sg13_hv_nmos w=250u l=0.45u ng=50
xhv_p3 drain_p casc_p mid_p 0 sg13_hv_nmos w=250u l=0.45u ng=50
xhv_p4 drain_p casc_p mid_p 0 sg13_hv_nmos w=250u l=0.45u ng=50
xhv_p5 drain_p casc_p mid_p 0 sg13_hv_nmos w=250u l=0.45u ng=50
xhv_p6 drain_p casc_p mid_p 0 sg13_hv_nmos w=250u l=0.45u ng=50
xhv_p7 drain_p casc_p mid_p 0 sg13_hv_nmos w=250u l=0.45u ng=50
xhv_p8 drain_p casc_p mid_p 0 sg13_hv_nmos w=250u l=0.45u ng=50
xhv_p9 drain_p casc_p mid_p 0 sg13_hv_nmos w=250u l=0.45u ng=50
xhv_p10 drain_p casc_p mid_p 0 sg13_hv_nmos w=250u l=0.45u ng=50
xhv_p11 drain_p casc_p mid_p 0 sg13_hv_nmos w=250u l=0.45u ng=50
xhv_p12 drain_p casc_p mid_p 0 sg13_hv_nmos w=250u l=0.45u ng=50
xhv_p13 drain_p casc_p mid_p 0 sg13_hv_nmos w=250u l=0.45u ng=50
xhv_p14 drain_p casc_p mid_p 0 sg13_hv_nmos w=250u l=0.45u ng=50
xhv_p15 drain_p casc_p mid_p 0 sg13_hv_nmos w=250u l=0.45u ng=50
xboost_p0 casc_p gate_p cap_cmim w=56u l=56u
xboost_p1 casc_p gate_p cap_cmim w=56u l=56u
xboost_p2 casc_p gate_p cap_cmim w=56u l=56u
xboost_p3 casc_p gate_p cap_cmim w=56u l=56u
xboost_p4 casc_p gate_p cap_cmim w=56u l=56u
xboost_p5 casc_p gate_p cap_cmim w=56u l=56u
xboost_p6 casc_p gate_p cap_cmim w=56u l=56u
xboost_p7 casc_p gate_p cap_cmim w=56u l=56u
xboost_p8 casc_p gate_p cap_cmim w=56u l=56u
xboost_p9 casc_p gate_p cap_cmim w=56u l=56u
xboost_p10 casc_p gate_p cap_cmim w=56u l=56u
xboost_p11 casc_p gate_p cap_cmim w=56u l=56u
rtap_p tap casc_p 10k

* half n: switch units with their drains on a resistive load near the class-E optimum
rload_n vdd_pa drain_n 15
xlv_n0 mid_n gate_n 0 0 sg13_lv_nmos w=250u l=0.13u ng=50
xlv_n1 mid_n gate_n 0 0 sg13_lv_nmos w=250u l=0.13u ng=50
xlv_n2 mid_n gate_n 0 0 sg13_lv_nmos w=250u l=0.13u ng=50
xlv_n3 mid_n gate_n 0 0 sg13_lv_nmos w=250u l=0.13u ng=50
xlv_n4 mid_n gate_n 0 0 sg13_lv_nmos w=250u l=0.13u ng=50
xlv_n5 mid_n gate_n 0 0 sg13_lv_nmos w=250u l=0.13u ng=50
xlv_n6 mid_n gate_n 0 0 sg13_lv_nmos w=250u l=0.13u ng=50
xlv_n7 mid_n gate_n 0 0 sg13_lv_nmos w=250u l=0.13u ng=50
xlv_n8 mid_n gate_n 0 0 sg13_lv_nmos w=250u l=0.13u ng=50
xlv_n9 mid_n gate_n 0 0 sg13_lv_nmos w=250u l=0.13u ng=50
xlv_n10 mid_n gate_n 0 0 sg13_lv_nmos w=250u l=0.13u ng=50
xlv_n11 mid_n gate_n 0 0 sg13_lv_nmos w=250u l=0.13u ng=50
xlv_n12 mid_n gate_n 0 0 sg13_lv_nmos w=250u l=0.13u ng=50
xlv_n13 mid_n gate_n 0 0 sg13_lv_nmos w=250u l=0.13u ng=50
xlv_n14 mid_n gate_n 0 0 sg13_lv_nmos w=250u l=0.13u ng=50
xlv_n15 mid_n gate_n 0 0 sg13_lv_nmos w=250u l=0.13u ng=50
xlv_n16 mid_n gate_n 0 0 sg13_lv_nmos w=250u l=0.13u ng=50
xlv_n17 mid_n gate_n 0 0 sg13_lv_nmos w=250u l=0.13u ng=50
xhv_n0 drain_n casc_n mid_n 0 sg13_hv_nmos w=250u l=0.45u ng=50
xhv_n1 drain_n casc_n mid_n 0 sg13_hv_nmos w=250u l=0.45u ng=50
xhv_n2 drain_n casc_n mid_n 0 sg13_hv_nmos w=250u l=0.45u ng=50
xhv_n3 drain_n casc_n mid_n 0 sg13_hv_nmos w=250u l=0.45u ng=50
xhv_n4 drain_n casc_n mid_n 0 sg13_hv_nmos w=250u l=0.45u ng=50
xhv_n5 drain_n casc_n mid_n 0 sg13_hv_nmos w=250u l=0.45u ng=50
xhv_n6 drain_n casc_n mid_n 0 sg13_hv_nmos w=250u l=0.45u ng=50
xhv_n7 drain_n casc_n mid_n 0 sg13_hv_nmos w=250u l=0.45u ng=50
xhv_n8 drain_n casc_n mid_n 0 sg13_hv_nmos w=250u l=0.45u ng=50
xhv_n9 drain_n casc_n mid_n 0 sg13_hv_nmos w=250u l=0.45u ng=50
xhv_n10 drain_n casc_n mid_n 0 sg13_hv_nmos w=250u l=0.45u ng=50
xhv_n11 drain_n casc_n mid_n 0 sg13_hv_nmos w=250u l=0.45u ng=50
xhv_n12 drain_n casc_n mid_n 0 sg13_hv_nmos w=250u l=0.45u ng=50
xhv_n13 drain_n casc_n mid_n 0 sg13_hv_nmos w=250u l=0.45u ng=50
xhv_n14 drain_n casc_n mid_n 0 sg13_hv_nmos w=250u l=0.45u ng=50
xhv_n15 drain_n casc_n mid_n 0 sg13_hv_nmos w=250u l=0.45u ng=50
xboost_n0 casc_n gate_n cap_cmim w=56u l=56u
xboost_n1 casc_n gate_n cap_cmim w=56u l=56u
xboost_n2 casc_n gate_n cap_cmim w=56u l=56u
xboost_n3 casc_n gate_n cap_cmim w=56u l=56u
xboost_n4 casc_n gate_n cap_cmim w=56u l=56u
xboost_n5 casc_n gate_n cap_cmim w=56u l=56u
xboost_n6 casc_n gate_n cap_cmim w=56u l=56u
xboost_n7 casc_n gate_n cap_cmim w=56u l=56u
xboost_n8 casc_n gate_n cap_cmim w=56u l=56u
xboost_n9 casc_n gate_n cap_cmim w=56u l=56u
xboost_n10 casc_n gate_n cap_cmim w=56u l=56u
xboost_n11 casc_n gate_n cap_cmim w=56u l=56u
rtap_n tap casc_n 10k
