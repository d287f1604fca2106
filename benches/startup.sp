startup: bias start-up from all nodes at zero on a 10 us supply ramp
* ----------------------------------------------------------------------------
* startup.sp : bias start-up on a supply ramp
* ----------------------------------------------------------------------------
.param vcs  = 0.4
.param vout = 0.6

* ----------------------------------------------------------------------------
* Block and supplies
* ----------------------------------------------------------------------------
Vdd  vdd 0 pwl(0 0 10u {vdd})
Vss  vss 0 0
Xdut trim4 trim3 trim2 trim1 trim0 half vbn vbs vdd vss bias

* ----------------------------------------------------------------------------
* Code 14, half on
* ----------------------------------------------------------------------------
* The buffers that drive the code follow the supply as it ramps.
V4   s4 0 0
V3   s3 0 pwl(0 0 10u {vdd})
V2   s2 0 pwl(0 0 10u {vdd})
V1   s1 0 pwl(0 0 10u {vdd})
V0   s0 0 0
VH   sh 0 pwl(0 0 10u {vdd})
R4   s4 trim4 1k
R3   s3 trim3 1k
R2   s2 trim2 1k
R1   s1 trim1 1k
R0   s0 trim0 1k
RH   sh half  1k

* ----------------------------------------------------------------------------
* Line loads
* ----------------------------------------------------------------------------
* The tail drains and the sink drain rise with the supply.
Vcs  cs 0 pwl(0 0 10u {vcs})
VL1  cs  ld1 0
XSW1 ld1 vdd lt1 vss sg13_lv_nmos w=1u l=0.5u
XT1A lt1 vbn lt1_s vss sg13_lv_nmos w=10u l=4u
XT1B lt1_s vbn vss vss sg13_lv_nmos w=10u l=4u
VL2  cs  ld2 0
XSW2 ld2 vdd lt2 vss sg13_lv_nmos w=1u l=0.5u
XT2A lt2 vbn lt2_s vss sg13_lv_nmos w=10u l=4u
XT2B lt2_s vbn vss vss sg13_lv_nmos w=10u l=4u
VL3  cs  ld3 0
XSW3 ld3 vdd lt3 vss sg13_lv_nmos w=1u l=0.5u
XT3A lt3 vbn lt3_s vss sg13_lv_nmos w=10u l=4u
XT3B lt3_s vbn vss vss sg13_lv_nmos w=10u l=4u
Vout fo 0 pwl(0 0 10u {vout})
VLS  fo ls 0
XSNK ls vbs vss vss sg13_lv_nmos w=8u l=8u

.option method=gear reltol=1e-4
.tran 10n 300u uic

.control
run

* line current, final value over the last 10 us
meas tran ifinal avg i(vl1) from=290u to=300u
let outside = abs(i(vl1) - ifinal) gt (0.02 * ifinal)
let t_bias_us = vecmax(outside * time) * 1e6
let iline_ua = ifinal * 1e6

* follower sink current, same 2% band
meas tran isink avg i(vls) from=290u to=300u
let outside = abs(i(vls) - isink) gt (0.02 * isink)
let t_vbs_us = vecmax(outside * time) * 1e6
let isink_ua = isink * 1e6

* core nodes at the start-up's release
* Release is taken where x falls through a tenth of the supply, below which
* M6 no longer pulls vp at any corner. g and d1 are given as offsets from
* their final values.
meas tran vdd_final avg v(vdd) from=290u to=300u
let x_release = 0.1 * vdd_final
meas tran t_release when v(xdut.x)=x_release fall=1
meas tran vg_release find v(xdut.g) at=t_release
meas tran vd1_release find v(xdut.d1) at=t_release
meas tran vg_final avg v(xdut.g) from=290u to=300u
meas tran vd1_final avg v(xdut.d1) from=290u to=300u
let t_release_us = t_release * 1e6
let g_release_v = vg_release
let d1_release_v = vd1_release
let g_over_mv = (vg_release - vg_final) * 1000
let d1_over_mv = (vd1_release - vd1_final) * 1000

echo "t_bias_us = $&t_bias_us"
echo "iline_ua = $&iline_ua"
echo "t_vbs_us = $&t_vbs_us"
echo "isink_end_ua = $&isink_ua"
echo "t_release_us = $&t_release_us"
echo "g_release_v = $&g_release_v"
echo "d1_release_v = $&d1_release_v"
echo "g_over_mv = $&g_over_mv"
echo "d1_over_mv = $&d1_over_mv"
.endc
.end
