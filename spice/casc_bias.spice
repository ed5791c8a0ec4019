* korbal cascode gate bias from a charge pump

.subckt casc_bias casc_p casc_n gate_p gate_n rail en vdd vss

* enable inverter
Xenb_p enb en vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1
Xenb_n enb en vss vss sg13_hv_nmos w=1u l=0.45u ng=1

* doubler
* The pump runs from rail and is clocked by the switch gates, so it stops and
* draws nothing from vdd_pa in power-down. Its switches are sg13_lv: with the
* source on rail the hv threshold climbs to about 1 V and an hv pair barely
* conducts at ss_cold. No terminal pair of these four sees more than rail.
Xfly_p fly_p gate_p cap_cmim w=25.8u l=25.8u ; 1 pF, keeps the load on drv_final small
Xfly_n fly_n gate_n cap_cmim w=25.8u l=25.8u
Xchg_p fly_p fly_n rail vss sg13_lv_nmos w=20u l=0.13u ng=4
Xchg_n fly_n fly_p rail vss sg13_lv_nmos w=20u l=0.13u ng=4
Xout_p pump fly_n fly_p pump sg13_lv_pmos w=30u l=0.13u ng=6
Xout_n pump fly_p fly_n pump sg13_lv_pmos w=30u l=0.13u ng=6
Xres pump vss cap_cmim w=20u l=20u ; 0.6 pF reservoir

* divider, ratio 0.9
* The level tracks vdd_pa. It is set by ff_hot, where the cascode source of an
* off half must stay under 1.2 V.
Xdiv_top pump tap vss rppd w=4u l=4u ; about 280 ohm
Xdiv_bot tap div_low vss rppd w=2u l=19u ; about 2.5 kohm, low enough to settle in time
Xdiv_en div_low en vss vss sg13_hv_nmos w=40u l=0.45u ng=8

* halves joined
* Each cascode gate carries tens of mA at 2.44 GHz through Cgs, and the
* halves cancel only where they meet. The straps are therefore wide: 4 ohm
* each left 0.4 V of ripple on the gates and cost 0.8 dB at ss_hot.
Xjoin_p tap casc_p vss rppd w=500u l=0.5u
Xjoin_n tap casc_n vss rppd w=500u l=0.5u

* decoupling
Xdec_p casc_p vss cap_cmim w=31.6u l=31.6u ; 1.5 pF, more slows the wake past 80 ns
Xdec_n casc_n vss cap_cmim w=31.6u l=31.6u

* power-down pull-downs
Xdown_p casc_p enb vss vss sg13_hv_nmos w=4u l=0.45u ng=1
Xdown_n casc_n enb vss vss sg13_hv_nmos w=4u l=0.45u ng=1

.ends casc_bias
