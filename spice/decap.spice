* korbal supply decoupling at the balun's centre tap and on vdd

.subckt decap ct vdd vss

* centre tap, undamped
* carries the even-harmonic current, about 50 mA at 4.88 GHz
Xct_fast0 ct vss cap_cmim w=70u l=70u ; 4 x 7.35 pF
Xct_fast1 ct vss cap_cmim w=70u l=70u
Xct_fast2 ct vss cap_cmim w=70u l=70u
Xct_fast3 ct vss cap_cmim w=70u l=70u

* centre tap, damped
* Each cmim has its own rppd, so that the bond wire's resonance with the whole bank
* (about 440 MHz) stays below a Q of 2. 16 x 7.35 pF behind 16 x 48 ohm.
Xct_slow0 ct ct_damp0 cap_cmim w=70u l=70u
Xct_res0 ct_damp0 vss vss rppd w=10u l=1.6u ; 48 ohm
Xct_slow1 ct ct_damp1 cap_cmim w=70u l=70u
Xct_res1 ct_damp1 vss vss rppd w=10u l=1.6u
Xct_slow2 ct ct_damp2 cap_cmim w=70u l=70u
Xct_res2 ct_damp2 vss vss rppd w=10u l=1.6u
Xct_slow3 ct ct_damp3 cap_cmim w=70u l=70u
Xct_res3 ct_damp3 vss vss rppd w=10u l=1.6u
Xct_slow4 ct ct_damp4 cap_cmim w=70u l=70u
Xct_res4 ct_damp4 vss vss rppd w=10u l=1.6u
Xct_slow5 ct ct_damp5 cap_cmim w=70u l=70u
Xct_res5 ct_damp5 vss vss rppd w=10u l=1.6u
Xct_slow6 ct ct_damp6 cap_cmim w=70u l=70u
Xct_res6 ct_damp6 vss vss rppd w=10u l=1.6u
Xct_slow7 ct ct_damp7 cap_cmim w=70u l=70u
Xct_res7 ct_damp7 vss vss rppd w=10u l=1.6u
Xct_slow8 ct ct_damp8 cap_cmim w=70u l=70u
Xct_res8 ct_damp8 vss vss rppd w=10u l=1.6u
Xct_slow9 ct ct_damp9 cap_cmim w=70u l=70u
Xct_res9 ct_damp9 vss vss rppd w=10u l=1.6u
Xct_slow10 ct ct_damp10 cap_cmim w=70u l=70u
Xct_res10 ct_damp10 vss vss rppd w=10u l=1.6u
Xct_slow11 ct ct_damp11 cap_cmim w=70u l=70u
Xct_res11 ct_damp11 vss vss rppd w=10u l=1.6u
Xct_slow12 ct ct_damp12 cap_cmim w=70u l=70u
Xct_res12 ct_damp12 vss vss rppd w=10u l=1.6u
Xct_slow13 ct ct_damp13 cap_cmim w=70u l=70u
Xct_res13 ct_damp13 vss vss rppd w=10u l=1.6u
Xct_slow14 ct ct_damp14 cap_cmim w=70u l=70u
Xct_res14 ct_damp14 vss vss rppd w=10u l=1.6u
Xct_slow15 ct ct_damp15 cap_cmim w=70u l=70u
Xct_res15 ct_damp15 vss vss rppd w=10u l=1.6u

* core supply
* vdd carries only the bias, bank and detector currents
Xvdd_slow0 vdd vdd_damp0 cap_cmim w=70u l=70u
Xvdd_res0 vdd_damp0 vss vss rppd w=10u l=1.6u
Xvdd_slow1 vdd vdd_damp1 cap_cmim w=70u l=70u
Xvdd_res1 vdd_damp1 vss vss rppd w=10u l=1.6u

.ends decap
