* two parallel units and a cmim, as a schematic would have them
.subckt pair drain gate vss
Xunit0 drain gate vss vss sg13_lv_nmos w=10u l=0.13u ng=2
Xunit1 drain gate vss vss sg13_lv_nmos w=10u l=0.13u ng=2
Xcasc0 top bias drain vss sg13_hv_nmos w=10u l=0.45u ng=2
Xcap top vss cap_cmim w=7u l=7u
.ends
