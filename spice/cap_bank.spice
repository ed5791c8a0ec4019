* korbal 5-bit differential tuning bank

.subckt cap_bank drain_p drain_n b0 b1 b2 b3 b4 vdd_pa vss


* bit 0
Xline_p0 bias0 b0 vdd_pa vdd_pa sg13_hv_pmos w=2u l=0.45u ng=1 ; static, hv because it faces the bank lines
Xline_n0 bias0 b0 vss vss sg13_hv_nmos w=1u l=0.45u ng=1
Xrgate_p0 b0 gate_p0 vss rppd w=0.5u l=39u ; 20 kohm, each gate rides its own channel and the bias settles in about 40 ns
Xrgate_n0 b0 gate_n0 vss rppd w=0.5u l=39u
Xrnode_p0 bias0 node_p0 vss rppd w=0.5u l=39u ; 20 kohm, off nodes held at vdd_pa
Xrnode_n0 bias0 node_n0 vss rppd w=0.5u l=39u
Xrmid0 bias0 mid0 vss rppd w=0.5u l=39u
Xcap_p0 drain_p node_p0 cap_cmim w=5.42u l=5.42u ; 44 fF x 2^i, bottom plate on the switch node
Xcap_n0 drain_n node_n0 cap_cmim w=5.42u l=5.42u
Xcap_mid0 mid0 vss cap_cmim w=7.67u l=7.67u ; twice the unit, holds the common mode
Xsw_p0 node_p0 gate_p0 mid0 vss sg13_hv_nmos w=22u l=0.45u ng=4 ; 22 um x 2^i: off, about 0.2 of the unit; on, Q about 6
Xsw_n0 node_n0 gate_n0 mid0 vss sg13_hv_nmos w=22u l=0.45u ng=4

* bit 1
Xline_p1 bias1 b1 vdd_pa vdd_pa sg13_hv_pmos w=2u l=0.45u ng=1
Xline_n1 bias1 b1 vss vss sg13_hv_nmos w=1u l=0.45u ng=1
Xrgate_p1 b1 gate_p1 vss rppd w=0.5u l=39u
Xrgate_n1 b1 gate_n1 vss rppd w=0.5u l=39u
Xrnode_p1 bias1 node_p1 vss rppd w=0.5u l=39u
Xrnode_n1 bias1 node_n1 vss rppd w=0.5u l=39u
Xrmid1 bias1 mid1 vss rppd w=0.5u l=39u
Xcap_p1 drain_p node_p1 cap_cmim w=7.67u l=7.67u
Xcap_n1 drain_n node_n1 cap_cmim w=7.67u l=7.67u
Xcap_mid1 mid1 vss cap_cmim w=10.84u l=10.84u
Xsw_p1 node_p1 gate_p1 mid1 vss sg13_hv_nmos w=44u l=0.45u ng=8
Xsw_n1 node_n1 gate_n1 mid1 vss sg13_hv_nmos w=44u l=0.45u ng=8

* bit 2
Xline_p2 bias2 b2 vdd_pa vdd_pa sg13_hv_pmos w=2u l=0.45u ng=1
Xline_n2 bias2 b2 vss vss sg13_hv_nmos w=1u l=0.45u ng=1
Xrgate_p2 b2 gate_p2 vss rppd w=0.5u l=39u
Xrgate_n2 b2 gate_n2 vss rppd w=0.5u l=39u
Xrnode_p2 bias2 node_p2 vss rppd w=0.5u l=39u
Xrnode_n2 bias2 node_n2 vss rppd w=0.5u l=39u
Xrmid2 bias2 mid2 vss rppd w=0.5u l=39u
Xcap_p2 drain_p node_p2 cap_cmim w=10.84u l=10.84u
Xcap_n2 drain_n node_n2 cap_cmim w=10.84u l=10.84u
Xcap_mid2 mid2 vss cap_cmim w=15.33u l=15.33u
Xsw_p2 node_p2 gate_p2 mid2 vss sg13_hv_nmos w=88u l=0.45u ng=16
Xsw_n2 node_n2 gate_n2 mid2 vss sg13_hv_nmos w=88u l=0.45u ng=16

* bit 3
Xline_p3 bias3 b3 vdd_pa vdd_pa sg13_hv_pmos w=2u l=0.45u ng=1
Xline_n3 bias3 b3 vss vss sg13_hv_nmos w=1u l=0.45u ng=1
Xrgate_p3 b3 gate_p3 vss rppd w=0.5u l=39u
Xrgate_n3 b3 gate_n3 vss rppd w=0.5u l=39u
Xrnode_p3 bias3 node_p3 vss rppd w=0.5u l=39u
Xrnode_n3 bias3 node_n3 vss rppd w=0.5u l=39u
Xrmid3 bias3 mid3 vss rppd w=0.5u l=39u
Xcap_p3 drain_p node_p3 cap_cmim w=15.33u l=15.33u
Xcap_n3 drain_n node_n3 cap_cmim w=15.33u l=15.33u
Xcap_mid3 mid3 vss cap_cmim w=21.68u l=21.68u
Xsw_p3 node_p3 gate_p3 mid3 vss sg13_hv_nmos w=176u l=0.45u ng=32
Xsw_n3 node_n3 gate_n3 mid3 vss sg13_hv_nmos w=176u l=0.45u ng=32

* bit 4
Xline_p4 bias4 b4 vdd_pa vdd_pa sg13_hv_pmos w=2u l=0.45u ng=1
Xline_n4 bias4 b4 vss vss sg13_hv_nmos w=1u l=0.45u ng=1
Xrgate_p4 b4 gate_p4 vss rppd w=0.5u l=39u
Xrgate_n4 b4 gate_n4 vss rppd w=0.5u l=39u
Xrnode_p4 bias4 node_p4 vss rppd w=0.5u l=39u
Xrnode_n4 bias4 node_n4 vss rppd w=0.5u l=39u
Xrmid4 bias4 mid4 vss rppd w=0.5u l=39u
Xcap_p4 drain_p node_p4 cap_cmim w=21.68u l=21.68u
Xcap_n4 drain_n node_n4 cap_cmim w=21.68u l=21.68u
Xcap_mid4 mid4 vss cap_cmim w=30.66u l=30.66u
Xsw_p4 node_p4 gate_p4 mid4 vss sg13_hv_nmos w=704u l=0.45u ng=128 ; twice binary: on at the reset code, its loss counts at vdd 1.08 V and 85 C
Xsw_n4 node_n4 gate_n4 mid4 vss sg13_hv_nmos w=704u l=0.45u ng=128

.ends cap_bank
