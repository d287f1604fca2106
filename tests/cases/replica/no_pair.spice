* extracted replica whose pair lost its gate connection
.subckt replica vref rst inta join intb pd out_a out_b vbn vdd vss
X742 xgm_d1 xgm_g xgm_cs vss sg13_lv_nmos w=1u l=6u
X1002 xgm_cs xgm_g xgm_d1 vss sg13_lv_nmos w=1u l=6u
.ends replica
