* area of a parent with a repeated child and each device kind
.subckt unit a b vss
XM1 a b vss vss sg13_lv_nmos w=4u l=2u ng=2
XR1 a b vss rppd w=1u l=10u b=0
.ends unit

.subckt parent a b vss
X1 a b vss unit
X2 a b vss unit
XC1 a vss cap_cmim w=10u l=5u m=3
.ends parent
