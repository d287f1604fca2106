* mixed.spice : one device inside the range, three outside
.subckt sample a b vdd vss
XM1 a b vss vss sg13_lv_nmos w=20u l=1u ng=2
XM2 a b vdd vdd sg13_lv_pmos w=60u l=1u
XM3 a b vss vss sg13_lv_nmos
+ w=1u l=12u
XM4 a b vss vss sg13_lv_nmos w=0.1u l=0.5u
XC1 a vss cap_cmim w=80u l=80u
.ends sample
