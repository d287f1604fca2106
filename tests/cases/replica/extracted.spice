* extracted replica, flat: XM1 in two fingers, one drawn each way round,
* beside XM2's fingers and a finger on gp that is no part of the pair
.subckt other a b vss
X1 xgm_d1 gp xgm_cs vss sg13_lv_nmos w=1u l=6u
.ends other
.subckt replica vref rst inta join intb pd out_a out_b vbn vdd vss
X42 out gn xgm_cs vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=6u
X170 gp intb vn vss sg13_lv_nmos w=1u l=0.13u
X742 xgm_d1 gp xgm_cs vss sg13_lv_nmos ad=0.34p pd=2.68u
+ as=0.19p ps=1.38u w=1u l=6u
X933 xgm_cs gn out vss sg13_lv_nmos w=1u l=6u
X1002 xgm_cs gp xgm_d1 vss sg13_lv_nmos w=1u l=6u
C1 gp vss 1f
.ends replica
