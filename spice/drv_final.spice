* drv_final: split-gate final inverters that drive the switch gates (drawn)
.subckt drv_final pgate_p ngate_p pgate_n ngate_n gate_p gate_n rail vgnd vss

* About 13 pF a half: 6.4 pF of lv switch gate, 6.3 pF through the boost cmims in series
* with the cascode gate, and the gate wire. The pmos is twice the nmos for equal edges.
* Separate gates let drv_gate turn the pmos off before the nmos turns on, and turn both off
* for the soft shutdown. The nmos sources sit on drv_rail's gated ground; their bulk is
* the substrate.
XFP_p gate_p pgate_p rail rail sg13_lv_pmos w=4000u l=0.13u ng=800
XFN_p gate_p ngate_p vgnd vss sg13_lv_nmos w=2000u l=0.13u ng=400
XFP_n gate_n pgate_n rail rail sg13_lv_pmos w=4000u l=0.13u ng=800
XFN_n gate_n ngate_n vgnd vss sg13_lv_nmos w=2000u l=0.13u ng=400
.ends drv_final
