* drv_final: final driver inverters and power-down hold-downs
.subckt drv_final in_p in_n gate_p gate_n rail en vdd vss

* half p
* about 13 pF a half (switch gate plus the boost cmims in series with the cascode gate),
* so three times the first cut; pmos twice the nmos to balance the edges at ss
XFNP gate_p in_p vss vss sg13_lv_nmos w=1500u l=0.13u ng=300
XFPP gate_p in_p rail rail sg13_lv_pmos w=3000u l=0.13u ng=600

* half n
XFNN gate_n in_n vss vss sg13_lv_nmos w=1500u l=0.13u ng=300
XFPN gate_n in_n rail rail sg13_lv_pmos w=3000u l=0.13u ng=600

* hold-downs
* hv because their gates swing to vdd, small because they only hold leakage
XHLN hold en vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XHLP hold en vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1
XHDP gate_p hold vss vss sg13_hv_nmos w=4u l=0.45u ng=1
XHDN gate_n hold vss vss sg13_hv_nmos w=4u l=0.45u ng=1
.ends drv_final
