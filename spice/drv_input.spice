* drv_input: split-gate self-biased first driver stage
.subckt drv_input in_p in_n out_p out_n en vdd vdd_pa vss

* driver enable, slow to fall
* When en falls with RF running, the driver keeps switching for about 40 ns more while
* casc_bias ramps the cascode gates and so the stage's current down, and the current through
* the 1 nH supply wire falls over many of its ringing periods instead of stopping at once.
* en_d rises within a few ns of en, and falls through a weak hv nmos into 1.5 pF.
XEDA end_b en vss vss sg13_hv_nmos w=2u l=0.45u ng=1
XEDB end_b en vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1
XEDC en_d end_b vss vss sg13_hv_nmos w=2u l=1u ng=1 ; en_d passes half of vdd about 20 ns after en falls
XEDD en_d end_b vdd vdd sg13_hv_pmos w=20u l=0.45u ng=4 ; raises en_d within a few ns at ss_cold
XEDE en_d vss cap_cmim w=32u l=32u

* enable levels on vdd_pa
* en swings to vdd, so the devices that take it directly are hv
* minimum sizes, they drive only the clamp and keeper gates
XENN sleep en_d vss vss sg13_hv_nmos w=2u l=0.45u ng=1
XENP sleep en_d vdd_pa vdd_pa sg13_hv_pmos w=2u l=0.45u ng=1
XAWN awake sleep vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XAWP awake sleep vdd_pa vdd_pa sg13_lv_pmos w=2u l=0.13u ng=1

* pmos gate bias replica
* one sixteenth of the stage pmos, 0.14 V past threshold at ss_cold and up to 0.3 V at ff_hot
XREP pbias pbias vdd_pa vdd_pa sg13_lv_pmos w=4u l=0.13u ng=1
XRBIAS pbias foot vss rppd w=1u l=12u b=0
XRFOOT foot awake vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XRUP pbias awake vdd_pa vdd_pa sg13_lv_pmos w=1u l=0.13u ng=1

* input short in power-down
* We short the RF legs in power-down because the 1 um clamps cannot hold the gates against RF.
* Unshorted, the gates swing past the rails and rectify about 20 uA at ff_hot.
* 60 um keeps the residue near 20 mV against the 25 ohm legs
XSHORT in_p sleep in_n vss sg13_lv_nmos w=60u l=0.13u ng=12

* stage header
* Stacking an off header over the stage pmos cuts their power-down leakage at ff_hot
XHEAD stage_top sleep vdd_pa vdd_pa sg13_lv_pmos w=200u l=0.13u ng=40

* half p
* coupling caps several times the gate they drive
XCNP in_p gate_n_p cap_cmim w=16u l=16u
XCPP in_p gate_p_p cap_cmim w=16u l=16u
* stage devices set the gain at ss_cold with the taper's first stage as load
XMNP out_p gate_n_p vss vss sg13_lv_nmos w=32u l=0.13u ng=8
XMPP out_p gate_p_p stage_top vdd_pa sg13_lv_pmos w=64u l=0.13u ng=16
* feedback and bias resistors far above the coupling caps' reactance at 2.44 GHz
XRFP out_p gate_n_p vss rppd w=0.5u l=80u b=0
XRPP pbias gate_p_p vss rppd w=0.5u l=20u b=0
* gate clamps, minimum width to keep the gate nodes light
XGNP gate_n_p sleep vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XGPP gate_p_p awake vdd_pa vdd_pa sg13_lv_pmos w=1u l=0.13u ng=1

* half n
XCNN in_n gate_n_n cap_cmim w=16u l=16u
XCPN in_n gate_p_n cap_cmim w=16u l=16u
XMNN out_n gate_n_n vss vss sg13_lv_nmos w=32u l=0.13u ng=8
XMPN out_n gate_p_n stage_top vdd_pa sg13_lv_pmos w=64u l=0.13u ng=16
XRFN out_n gate_n_n vss rppd w=0.5u l=80u b=0
XRPN pbias gate_p_n vss rppd w=0.5u l=20u b=0
XGNN gate_n_n sleep vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XGPN gate_p_n awake vdd_pa vdd_pa sg13_lv_pmos w=1u l=0.13u ng=1

* antiphase keepers
* weak so that their latch gain stays below the stage's own at DC
XXH keep sleep vdd_pa vdd_pa sg13_lv_pmos w=4u l=0.13u ng=1
XXNP out_n out_p vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XXPP out_n out_p keep vdd_pa sg13_lv_pmos w=1u l=0.13u ng=1
XXNN out_p out_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XXPN out_p out_n keep vdd_pa sg13_lv_pmos w=1u l=0.13u ng=1
.ends drv_input
