* korbal envelope detector
.subckt env_det rf_out env en vdd vss

* capacitive tap, ratio 0.176
* The tap's bottom plate sits on gate, so its substrate parasitic can only lower the ratio.
Xtap_top rf_out gate cap_cmim w=7u l=7u            ; smallest cmim, about 75 fF, keeps the rf_out load near 60 fF
Xtap_bottom gate vss cap_cmim w=15u l=15u          ; largest ratio that keeps the gate trough above 0.1 V at ff_hot with 2.6 V peak

* gate bias, 0.43 of vdd
Xbias_upper vdd bias vss rppd w=0.5u l=67u         ; 35 kohm, about 20 uA in the divider
Xbias_lower bias bias_off vss rppd w=0.5u l=46u    ; 24 kohm, the switch adds about 1 kohm
Xbias_enable bias_off en vss vss sg13_hv_nmos w=2u l=0.45u   ; hv because en arrives at vdd level
Xgate_feed bias gate vss rppd w=0.5u l=38.5u       ; 20 kohm, 150 times the tap impedance at 2.44 GHz

* peak-detecting follower
Xfollower vdd gate source vss sg13_lv_nmos w=4u l=0.13u ng=2   ; wide enough that its Vgs at the peaks stays near threshold
Xpeak source vss cap_cmim w=15u l=15u              ; 0.34 pF holds the source between peaks
Xsource_load source tail vss rppd w=0.5u l=77u     ; 40 kohm, about 8 uA of bias
Xtail_enable tail en vss vss sg13_hv_nmos w=2u l=0.45u       ; hv because en arrives at vdd level

* low-pass to env
Xfilter_r source env vss rppd w=0.5u l=5.8u        ; 3 kohm, with the follower's own output resistance gives 10 to 15 ns
Xfilter_c env vss cap_cmim w=25.8u l=25.8u         ; 1 pF, matches the hold capacitor so comparator kickback stays common
.ends env_det
