* drv_rail: gated ground of the taper and final stages, with its decoupling
.subckt drv_rail en vdd vdd_pa vgnd vgnd_final vss_pa vss

* footer gate
* On within a few ns of en and off some ns after it falls, by the ratio of the second
* inverter. hv because both inverters sit on vdd.
Xfg1_n fg_b en vss vss sg13_hv_nmos w=20u l=0.45u ng=4
Xfg1_p fg_b en vdd vdd sg13_hv_pmos w=8u l=0.45u ng=2
Xfg2_n fg fg_b vss vss sg13_hv_nmos w=4u l=0.45u ng=1
Xfg2_p0 fg fg_b vdd vdd sg13_hv_pmos w=250u l=0.45u ng=50
Xfg2_p1 fg fg_b vdd vdd sg13_hv_pmos w=250u l=0.45u ng=50
Xfg2_p2 fg fg_b vdd vdd sg13_hv_pmos w=250u l=0.45u ng=50

* footer
* An hv nmos with its gate at vdd is off with Vgs = 0 in power-down at every supply
* combination, unlike an lv pmos header with its gate at vdd. It carries the whole
* driver current, about 0.15 A at tt, so 20 mm keeps the gated ground within about 40 mV.
* Units of 250 um, repeated, because the hv model has a fixed gate resistance per instance.
Xfoot0 vgnd fg vss_pa vss_pa sg13_hv_nmos w=250u l=0.45u ng=50
Xfoot1 vgnd fg vss_pa vss_pa sg13_hv_nmos w=250u l=0.45u ng=50
Xfoot2 vgnd fg vss_pa vss_pa sg13_hv_nmos w=250u l=0.45u ng=50
Xfoot3 vgnd fg vss_pa vss_pa sg13_hv_nmos w=250u l=0.45u ng=50
Xfoot4 vgnd fg vss_pa vss_pa sg13_hv_nmos w=250u l=0.45u ng=50
Xfoot5 vgnd fg vss_pa vss_pa sg13_hv_nmos w=250u l=0.45u ng=50
Xfoot6 vgnd fg vss_pa vss_pa sg13_hv_nmos w=250u l=0.45u ng=50
Xfoot7 vgnd fg vss_pa vss_pa sg13_hv_nmos w=250u l=0.45u ng=50
Xfoot8 vgnd fg vss_pa vss_pa sg13_hv_nmos w=250u l=0.45u ng=50
Xfoot9 vgnd fg vss_pa vss_pa sg13_hv_nmos w=250u l=0.45u ng=50
Xfoot10 vgnd fg vss_pa vss_pa sg13_hv_nmos w=250u l=0.45u ng=50
Xfoot11 vgnd fg vss_pa vss_pa sg13_hv_nmos w=250u l=0.45u ng=50
Xfoot12 vgnd fg vss_pa vss_pa sg13_hv_nmos w=250u l=0.45u ng=50
Xfoot13 vgnd fg vss_pa vss_pa sg13_hv_nmos w=250u l=0.45u ng=50
Xfoot14 vgnd fg vss_pa vss_pa sg13_hv_nmos w=250u l=0.45u ng=50
Xfoot15 vgnd fg vss_pa vss_pa sg13_hv_nmos w=250u l=0.45u ng=50
Xfoot16 vgnd fg vss_pa vss_pa sg13_hv_nmos w=250u l=0.45u ng=50
Xfoot17 vgnd fg vss_pa vss_pa sg13_hv_nmos w=250u l=0.45u ng=50
Xfoot18 vgnd fg vss_pa vss_pa sg13_hv_nmos w=250u l=0.45u ng=50
Xfoot19 vgnd fg vss_pa vss_pa sg13_hv_nmos w=250u l=0.45u ng=50
Xfoot20 vgnd fg vss_pa vss_pa sg13_hv_nmos w=250u l=0.45u ng=50
Xfoot21 vgnd fg vss_pa vss_pa sg13_hv_nmos w=250u l=0.45u ng=50
Xfoot22 vgnd fg vss_pa vss_pa sg13_hv_nmos w=250u l=0.45u ng=50
Xfoot23 vgnd fg vss_pa vss_pa sg13_hv_nmos w=250u l=0.45u ng=50
Xfoot24 vgnd fg vss_pa vss_pa sg13_hv_nmos w=250u l=0.45u ng=50
Xfoot25 vgnd fg vss_pa vss_pa sg13_hv_nmos w=250u l=0.45u ng=50
Xfoot26 vgnd fg vss_pa vss_pa sg13_hv_nmos w=250u l=0.45u ng=50
Xfoot27 vgnd fg vss_pa vss_pa sg13_hv_nmos w=250u l=0.45u ng=50
Xfoot28 vgnd fg vss_pa vss_pa sg13_hv_nmos w=250u l=0.45u ng=50
Xfoot29 vgnd fg vss_pa vss_pa sg13_hv_nmos w=250u l=0.45u ng=50
Xfoot30 vgnd fg vss_pa vss_pa sg13_hv_nmos w=250u l=0.45u ng=50
Xfoot31 vgnd fg vss_pa vss_pa sg13_hv_nmos w=250u l=0.45u ng=50
Xfoot32 vgnd_final fg vss_pa vss_pa sg13_hv_nmos w=250u l=0.45u ng=50
Xfoot33 vgnd_final fg vss_pa vss_pa sg13_hv_nmos w=250u l=0.45u ng=50
Xfoot34 vgnd_final fg vss_pa vss_pa sg13_hv_nmos w=250u l=0.45u ng=50
Xfoot35 vgnd_final fg vss_pa vss_pa sg13_hv_nmos w=250u l=0.45u ng=50
Xfoot36 vgnd_final fg vss_pa vss_pa sg13_hv_nmos w=250u l=0.45u ng=50
Xfoot37 vgnd_final fg vss_pa vss_pa sg13_hv_nmos w=250u l=0.45u ng=50
Xfoot38 vgnd_final fg vss_pa vss_pa sg13_hv_nmos w=250u l=0.45u ng=50
Xfoot39 vgnd_final fg vss_pa vss_pa sg13_hv_nmos w=250u l=0.45u ng=50
Xfoot40 vgnd_final fg vss_pa vss_pa sg13_hv_nmos w=250u l=0.45u ng=50
Xfoot41 vgnd_final fg vss_pa vss_pa sg13_hv_nmos w=250u l=0.45u ng=50
Xfoot42 vgnd_final fg vss_pa vss_pa sg13_hv_nmos w=250u l=0.45u ng=50
Xfoot43 vgnd_final fg vss_pa vss_pa sg13_hv_nmos w=250u l=0.45u ng=50
Xfoot44 vgnd_final fg vss_pa vss_pa sg13_hv_nmos w=250u l=0.45u ng=50
Xfoot45 vgnd_final fg vss_pa vss_pa sg13_hv_nmos w=250u l=0.45u ng=50
Xfoot46 vgnd_final fg vss_pa vss_pa sg13_hv_nmos w=250u l=0.45u ng=50
Xfoot47 vgnd_final fg vss_pa vss_pa sg13_hv_nmos w=250u l=0.45u ng=50
Xfoot48 vgnd_final fg vss_pa vss_pa sg13_hv_nmos w=250u l=0.45u ng=50
Xfoot49 vgnd_final fg vss_pa vss_pa sg13_hv_nmos w=250u l=0.45u ng=50
Xfoot50 vgnd_final fg vss_pa vss_pa sg13_hv_nmos w=250u l=0.45u ng=50
Xfoot51 vgnd_final fg vss_pa vss_pa sg13_hv_nmos w=250u l=0.45u ng=50
Xfoot52 vgnd_final fg vss_pa vss_pa sg13_hv_nmos w=250u l=0.45u ng=50
Xfoot53 vgnd_final fg vss_pa vss_pa sg13_hv_nmos w=250u l=0.45u ng=50
Xfoot54 vgnd_final fg vss_pa vss_pa sg13_hv_nmos w=250u l=0.45u ng=50
Xfoot55 vgnd_final fg vss_pa vss_pa sg13_hv_nmos w=250u l=0.45u ng=50
Xfoot56 vgnd_final fg vss_pa vss_pa sg13_hv_nmos w=250u l=0.45u ng=50
Xfoot57 vgnd_final fg vss_pa vss_pa sg13_hv_nmos w=250u l=0.45u ng=50
Xfoot58 vgnd_final fg vss_pa vss_pa sg13_hv_nmos w=250u l=0.45u ng=50
Xfoot59 vgnd_final fg vss_pa vss_pa sg13_hv_nmos w=250u l=0.45u ng=50
Xfoot60 vgnd_final fg vss_pa vss_pa sg13_hv_nmos w=250u l=0.45u ng=50
Xfoot61 vgnd_final fg vss_pa vss_pa sg13_hv_nmos w=250u l=0.45u ng=50
Xfoot62 vgnd_final fg vss_pa vss_pa sg13_hv_nmos w=250u l=0.45u ng=50
Xfoot63 vgnd_final fg vss_pa vss_pa sg13_hv_nmos w=250u l=0.45u ng=50
Xfoot64 vgnd_final fg vss_pa vss_pa sg13_hv_nmos w=250u l=0.45u ng=50
Xfoot65 vgnd_final fg vss_pa vss_pa sg13_hv_nmos w=250u l=0.45u ng=50
Xfoot66 vgnd_final fg vss_pa vss_pa sg13_hv_nmos w=250u l=0.45u ng=50
Xfoot67 vgnd_final fg vss_pa vss_pa sg13_hv_nmos w=250u l=0.45u ng=50
Xfoot68 vgnd_final fg vss_pa vss_pa sg13_hv_nmos w=250u l=0.45u ng=50
Xfoot69 vgnd_final fg vss_pa vss_pa sg13_hv_nmos w=250u l=0.45u ng=50
Xfoot70 vgnd_final fg vss_pa vss_pa sg13_hv_nmos w=250u l=0.45u ng=50
Xfoot71 vgnd_final fg vss_pa vss_pa sg13_hv_nmos w=250u l=0.45u ng=50
Xfoot72 vgnd_final fg vss_pa vss_pa sg13_hv_nmos w=250u l=0.45u ng=50
Xfoot73 vgnd_final fg vss_pa vss_pa sg13_hv_nmos w=250u l=0.45u ng=50
Xfoot74 vgnd_final fg vss_pa vss_pa sg13_hv_nmos w=250u l=0.45u ng=50
Xfoot75 vgnd_final fg vss_pa vss_pa sg13_hv_nmos w=250u l=0.45u ng=50
Xfoot76 vgnd_final fg vss_pa vss_pa sg13_hv_nmos w=250u l=0.45u ng=50
Xfoot77 vgnd_final fg vss_pa vss_pa sg13_hv_nmos w=250u l=0.45u ng=50
Xfoot78 vgnd_final fg vss_pa vss_pa sg13_hv_nmos w=250u l=0.45u ng=50
Xfoot79 vgnd_final fg vss_pa vss_pa sg13_hv_nmos w=250u l=0.45u ng=50

* gated ground in power-down
* Ties the floating side to the supply, so power-down has a defined operating point. It
* carries only the footer's leakage then, and 5 uA when enabled.
Xpark vdd_pa vgnd vss rppd w=0.5u l=385u b=0
Xpark_final vdd_pa vgnd_final vss rppd w=0.5u l=385u b=0

* decoupling
* The final stage's edge currents close through vss_pa: the pull-up through the supply
* side, the pull-down through the gated side.
Xdec_s0 vdd_pa vss_pa cap_cmim w=70u l=70u
Xdec_s1 vdd_pa vss_pa cap_cmim w=70u l=70u
Xdec_s2 vdd_pa vss_pa cap_cmim w=70u l=70u
Xdec_s3 vdd_pa vss_pa cap_cmim w=70u l=70u
Xdec_s4 vdd_pa vss_pa cap_cmim w=70u l=70u
Xdec_s5 vdd_pa vss_pa cap_cmim w=70u l=70u
Xdec_s6 vdd_pa vss_pa cap_cmim w=70u l=70u
Xdec_s7 vdd_pa vss_pa cap_cmim w=70u l=70u
Xdec_s8 vdd_pa vss_pa cap_cmim w=70u l=70u
Xdec_s9 vdd_pa vss_pa cap_cmim w=70u l=70u
Xdec_s10 vdd_pa vss_pa cap_cmim w=70u l=70u
Xdec_s11 vdd_pa vss_pa cap_cmim w=70u l=70u
Xdec_s12 vdd_pa vss_pa cap_cmim w=70u l=70u
Xdec_s13 vdd_pa vss_pa cap_cmim w=70u l=70u
Xdec_s14 vdd_pa vss_pa cap_cmim w=70u l=70u
Xdec_s15 vdd_pa vss_pa cap_cmim w=70u l=70u
Xdec_s16 vdd_pa vss_pa cap_cmim w=70u l=70u
Xdec_s17 vdd_pa vss_pa cap_cmim w=70u l=70u
Xdec_s18 vdd_pa vss_pa cap_cmim w=70u l=70u
Xdec_s19 vdd_pa vss_pa cap_cmim w=70u l=70u
Xdec_s20 vdd_pa vss_pa cap_cmim w=70u l=70u
Xdec_s21 vdd_pa vss_pa cap_cmim w=70u l=70u
Xdec_s22 vdd_pa vss_pa cap_cmim w=70u l=70u
Xdec_s23 vdd_pa vss_pa cap_cmim w=70u l=70u
Xdec_g0 vgnd vss_pa cap_cmim w=70u l=70u
Xdec_g1 vgnd vss_pa cap_cmim w=70u l=70u
Xdec_g2 vgnd vss_pa cap_cmim w=70u l=70u
Xdec_g3 vgnd vss_pa cap_cmim w=70u l=70u
Xdec_g4 vgnd vss_pa cap_cmim w=70u l=70u
Xdec_g5 vgnd vss_pa cap_cmim w=70u l=70u
Xdec_g6 vgnd vss_pa cap_cmim w=70u l=70u
Xdec_g7 vgnd vss_pa cap_cmim w=70u l=70u
Xdec_g8 vgnd vss_pa cap_cmim w=70u l=70u
Xdec_g9 vgnd vss_pa cap_cmim w=70u l=70u
Xdec_g10 vgnd vss_pa cap_cmim w=70u l=70u
Xdec_g11 vgnd vss_pa cap_cmim w=70u l=70u
Xdec_g12 vgnd_final vss_pa cap_cmim w=70u l=70u
Xdec_g13 vgnd_final vss_pa cap_cmim w=70u l=70u
Xdec_g14 vgnd_final vss_pa cap_cmim w=70u l=70u
Xdec_g15 vgnd_final vss_pa cap_cmim w=70u l=70u
Xdec_g16 vgnd_final vss_pa cap_cmim w=70u l=70u
Xdec_g17 vgnd_final vss_pa cap_cmim w=70u l=70u
Xdec_g18 vgnd_final vss_pa cap_cmim w=70u l=70u
Xdec_g19 vgnd_final vss_pa cap_cmim w=70u l=70u
Xdec_g20 vgnd_final vss_pa cap_cmim w=70u l=70u
Xdec_g21 vgnd_final vss_pa cap_cmim w=70u l=70u
Xdec_g22 vgnd_final vss_pa cap_cmim w=70u l=70u
Xdec_g23 vgnd_final vss_pa cap_cmim w=70u l=70u

* supply damping
* The bond wire resonates near 0.3 GHz with the decoupling at the pin. 64 cmim units, each
* behind 96 ohm (470 pF behind 1.5 ohm in all), keep the supply's impedance peak near
* 2 ohm, because the driver's current follows the supply and would otherwise sustain the ring.
Xdmp_c0 vdd_pa dmp0 cap_cmim w=70u l=70u
Xdmp_r0 dmp0 vss_pa vss rppd w=10u l=3.7u b=0
Xdmp_c1 vdd_pa dmp1 cap_cmim w=70u l=70u
Xdmp_r1 dmp1 vss_pa vss rppd w=10u l=3.7u b=0
Xdmp_c2 vdd_pa dmp2 cap_cmim w=70u l=70u
Xdmp_r2 dmp2 vss_pa vss rppd w=10u l=3.7u b=0
Xdmp_c3 vdd_pa dmp3 cap_cmim w=70u l=70u
Xdmp_r3 dmp3 vss_pa vss rppd w=10u l=3.7u b=0
Xdmp_c4 vdd_pa dmp4 cap_cmim w=70u l=70u
Xdmp_r4 dmp4 vss_pa vss rppd w=10u l=3.7u b=0
Xdmp_c5 vdd_pa dmp5 cap_cmim w=70u l=70u
Xdmp_r5 dmp5 vss_pa vss rppd w=10u l=3.7u b=0
Xdmp_c6 vdd_pa dmp6 cap_cmim w=70u l=70u
Xdmp_r6 dmp6 vss_pa vss rppd w=10u l=3.7u b=0
Xdmp_c7 vdd_pa dmp7 cap_cmim w=70u l=70u
Xdmp_r7 dmp7 vss_pa vss rppd w=10u l=3.7u b=0
Xdmp_c8 vdd_pa dmp8 cap_cmim w=70u l=70u
Xdmp_r8 dmp8 vss_pa vss rppd w=10u l=3.7u b=0
Xdmp_c9 vdd_pa dmp9 cap_cmim w=70u l=70u
Xdmp_r9 dmp9 vss_pa vss rppd w=10u l=3.7u b=0
Xdmp_c10 vdd_pa dmp10 cap_cmim w=70u l=70u
Xdmp_r10 dmp10 vss_pa vss rppd w=10u l=3.7u b=0
Xdmp_c11 vdd_pa dmp11 cap_cmim w=70u l=70u
Xdmp_r11 dmp11 vss_pa vss rppd w=10u l=3.7u b=0
Xdmp_c12 vdd_pa dmp12 cap_cmim w=70u l=70u
Xdmp_r12 dmp12 vss_pa vss rppd w=10u l=3.7u b=0
Xdmp_c13 vdd_pa dmp13 cap_cmim w=70u l=70u
Xdmp_r13 dmp13 vss_pa vss rppd w=10u l=3.7u b=0
Xdmp_c14 vdd_pa dmp14 cap_cmim w=70u l=70u
Xdmp_r14 dmp14 vss_pa vss rppd w=10u l=3.7u b=0
Xdmp_c15 vdd_pa dmp15 cap_cmim w=70u l=70u
Xdmp_r15 dmp15 vss_pa vss rppd w=10u l=3.7u b=0
Xdmp_c16 vdd_pa dmp16 cap_cmim w=70u l=70u
Xdmp_r16 dmp16 vss_pa vss rppd w=10u l=3.7u b=0
Xdmp_c17 vdd_pa dmp17 cap_cmim w=70u l=70u
Xdmp_r17 dmp17 vss_pa vss rppd w=10u l=3.7u b=0
Xdmp_c18 vdd_pa dmp18 cap_cmim w=70u l=70u
Xdmp_r18 dmp18 vss_pa vss rppd w=10u l=3.7u b=0
Xdmp_c19 vdd_pa dmp19 cap_cmim w=70u l=70u
Xdmp_r19 dmp19 vss_pa vss rppd w=10u l=3.7u b=0
Xdmp_c20 vdd_pa dmp20 cap_cmim w=70u l=70u
Xdmp_r20 dmp20 vss_pa vss rppd w=10u l=3.7u b=0
Xdmp_c21 vdd_pa dmp21 cap_cmim w=70u l=70u
Xdmp_r21 dmp21 vss_pa vss rppd w=10u l=3.7u b=0
Xdmp_c22 vdd_pa dmp22 cap_cmim w=70u l=70u
Xdmp_r22 dmp22 vss_pa vss rppd w=10u l=3.7u b=0
Xdmp_c23 vdd_pa dmp23 cap_cmim w=70u l=70u
Xdmp_r23 dmp23 vss_pa vss rppd w=10u l=3.7u b=0
Xdmp_c24 vdd_pa dmp24 cap_cmim w=70u l=70u
Xdmp_r24 dmp24 vss_pa vss rppd w=10u l=3.7u b=0
Xdmp_c25 vdd_pa dmp25 cap_cmim w=70u l=70u
Xdmp_r25 dmp25 vss_pa vss rppd w=10u l=3.7u b=0
Xdmp_c26 vdd_pa dmp26 cap_cmim w=70u l=70u
Xdmp_r26 dmp26 vss_pa vss rppd w=10u l=3.7u b=0
Xdmp_c27 vdd_pa dmp27 cap_cmim w=70u l=70u
Xdmp_r27 dmp27 vss_pa vss rppd w=10u l=3.7u b=0
Xdmp_c28 vdd_pa dmp28 cap_cmim w=70u l=70u
Xdmp_r28 dmp28 vss_pa vss rppd w=10u l=3.7u b=0
Xdmp_c29 vdd_pa dmp29 cap_cmim w=70u l=70u
Xdmp_r29 dmp29 vss_pa vss rppd w=10u l=3.7u b=0
Xdmp_c30 vdd_pa dmp30 cap_cmim w=70u l=70u
Xdmp_r30 dmp30 vss_pa vss rppd w=10u l=3.7u b=0
Xdmp_c31 vdd_pa dmp31 cap_cmim w=70u l=70u
Xdmp_r31 dmp31 vss_pa vss rppd w=10u l=3.7u b=0
Xdmp_c32 vdd_pa dmp32 cap_cmim w=70u l=70u
Xdmp_r32 dmp32 vss_pa vss rppd w=10u l=3.7u b=0
Xdmp_c33 vdd_pa dmp33 cap_cmim w=70u l=70u
Xdmp_r33 dmp33 vss_pa vss rppd w=10u l=3.7u b=0
Xdmp_c34 vdd_pa dmp34 cap_cmim w=70u l=70u
Xdmp_r34 dmp34 vss_pa vss rppd w=10u l=3.7u b=0
Xdmp_c35 vdd_pa dmp35 cap_cmim w=70u l=70u
Xdmp_r35 dmp35 vss_pa vss rppd w=10u l=3.7u b=0
Xdmp_c36 vdd_pa dmp36 cap_cmim w=70u l=70u
Xdmp_r36 dmp36 vss_pa vss rppd w=10u l=3.7u b=0
Xdmp_c37 vdd_pa dmp37 cap_cmim w=70u l=70u
Xdmp_r37 dmp37 vss_pa vss rppd w=10u l=3.7u b=0
Xdmp_c38 vdd_pa dmp38 cap_cmim w=70u l=70u
Xdmp_r38 dmp38 vss_pa vss rppd w=10u l=3.7u b=0
Xdmp_c39 vdd_pa dmp39 cap_cmim w=70u l=70u
Xdmp_r39 dmp39 vss_pa vss rppd w=10u l=3.7u b=0
Xdmp_c40 vdd_pa dmp40 cap_cmim w=70u l=70u
Xdmp_r40 dmp40 vss_pa vss rppd w=10u l=3.7u b=0
Xdmp_c41 vdd_pa dmp41 cap_cmim w=70u l=70u
Xdmp_r41 dmp41 vss_pa vss rppd w=10u l=3.7u b=0
Xdmp_c42 vdd_pa dmp42 cap_cmim w=70u l=70u
Xdmp_r42 dmp42 vss_pa vss rppd w=10u l=3.7u b=0
Xdmp_c43 vdd_pa dmp43 cap_cmim w=70u l=70u
Xdmp_r43 dmp43 vss_pa vss rppd w=10u l=3.7u b=0
Xdmp_c44 vdd_pa dmp44 cap_cmim w=70u l=70u
Xdmp_r44 dmp44 vss_pa vss rppd w=10u l=3.7u b=0
Xdmp_c45 vdd_pa dmp45 cap_cmim w=70u l=70u
Xdmp_r45 dmp45 vss_pa vss rppd w=10u l=3.7u b=0
Xdmp_c46 vdd_pa dmp46 cap_cmim w=70u l=70u
Xdmp_r46 dmp46 vss_pa vss rppd w=10u l=3.7u b=0
Xdmp_c47 vdd_pa dmp47 cap_cmim w=70u l=70u
Xdmp_r47 dmp47 vss_pa vss rppd w=10u l=3.7u b=0
Xdmp_c48 vdd_pa dmp48 cap_cmim w=70u l=70u
Xdmp_r48 dmp48 vss_pa vss rppd w=10u l=3.7u b=0
Xdmp_c49 vdd_pa dmp49 cap_cmim w=70u l=70u
Xdmp_r49 dmp49 vss_pa vss rppd w=10u l=3.7u b=0
Xdmp_c50 vdd_pa dmp50 cap_cmim w=70u l=70u
Xdmp_r50 dmp50 vss_pa vss rppd w=10u l=3.7u b=0
Xdmp_c51 vdd_pa dmp51 cap_cmim w=70u l=70u
Xdmp_r51 dmp51 vss_pa vss rppd w=10u l=3.7u b=0
Xdmp_c52 vdd_pa dmp52 cap_cmim w=70u l=70u
Xdmp_r52 dmp52 vss_pa vss rppd w=10u l=3.7u b=0
Xdmp_c53 vdd_pa dmp53 cap_cmim w=70u l=70u
Xdmp_r53 dmp53 vss_pa vss rppd w=10u l=3.7u b=0
Xdmp_c54 vdd_pa dmp54 cap_cmim w=70u l=70u
Xdmp_r54 dmp54 vss_pa vss rppd w=10u l=3.7u b=0
Xdmp_c55 vdd_pa dmp55 cap_cmim w=70u l=70u
Xdmp_r55 dmp55 vss_pa vss rppd w=10u l=3.7u b=0
Xdmp_c56 vdd_pa dmp56 cap_cmim w=70u l=70u
Xdmp_r56 dmp56 vss_pa vss rppd w=10u l=3.7u b=0
Xdmp_c57 vdd_pa dmp57 cap_cmim w=70u l=70u
Xdmp_r57 dmp57 vss_pa vss rppd w=10u l=3.7u b=0
Xdmp_c58 vdd_pa dmp58 cap_cmim w=70u l=70u
Xdmp_r58 dmp58 vss_pa vss rppd w=10u l=3.7u b=0
Xdmp_c59 vdd_pa dmp59 cap_cmim w=70u l=70u
Xdmp_r59 dmp59 vss_pa vss rppd w=10u l=3.7u b=0
Xdmp_c60 vdd_pa dmp60 cap_cmim w=70u l=70u
Xdmp_r60 dmp60 vss_pa vss rppd w=10u l=3.7u b=0
Xdmp_c61 vdd_pa dmp61 cap_cmim w=70u l=70u
Xdmp_r61 dmp61 vss_pa vss rppd w=10u l=3.7u b=0
Xdmp_c62 vdd_pa dmp62 cap_cmim w=70u l=70u
Xdmp_r62 dmp62 vss_pa vss rppd w=10u l=3.7u b=0
Xdmp_c63 vdd_pa dmp63 cap_cmim w=70u l=70u
Xdmp_r63 dmp63 vss_pa vss rppd w=10u l=3.7u b=0
.ends drv_rail
