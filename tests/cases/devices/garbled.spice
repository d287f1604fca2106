* garbled.spice : a width that is not a length
.subckt sample a b vss
XM1 a b vss vss sg13_lv_nmos w=wide l=1u
.ends sample
