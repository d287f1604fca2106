bias_dc: trim DAC currents, supply current and saturation margins
* ----------------------------------------------------------------------------
* bias_dc.sp : trim DAC levels, supply current, margins, noise
* ----------------------------------------------------------------------------
.param vcs = 0.4
.param vout = 0.6

* ----------------------------------------------------------------------------
* Block and supplies
* ----------------------------------------------------------------------------
Vdd  vdd 0 {vdd}
Vss  vss 0 0
Xdut trim4 trim3 trim2 trim1 trim0 half vbn vbs vdd vss bias

* ----------------------------------------------------------------------------
* Code inputs
* ----------------------------------------------------------------------------
* Segments of 10 us from 20 us on: 14 h1, 14 h0, 0 h1, 0 h0, 31 h1, 31 h0,
* 15 h1. The first segment (code 14, half 1) runs 20 us.
V4   s4 0 pwl(0 0 50u 0 50.001u {vdd} 70u {vdd} 70.001u 0)
V3   s3 0 pwl(0 {vdd} 30u {vdd} 30.001u 0 50u 0 50.001u {vdd})
V2   s2 0 pwl(0 {vdd} 30u {vdd} 30.001u 0 50u 0 50.001u {vdd})
V1   s1 0 pwl(0 {vdd} 30u {vdd} 30.001u 0 50u 0 50.001u {vdd})
V0   s0 0 pwl(0 0 50u 0 50.001u {vdd})
VH   sh 0 pwl(0 {vdd} 20u {vdd} 20.001u 0 30u 0 30.001u {vdd} 40u {vdd} 40.001u 0
+             50u 0 50.001u {vdd} 60u {vdd} 60.001u 0 70u 0 70.001u {vdd})
R4   s4 trim4 1k
R3   s3 trim3 1k
R2   s2 trim2 1k
R1   s1 trim1 1k
R0   s0 trim0 1k
RH   sh half  1k

* ----------------------------------------------------------------------------
* Line loads
* ----------------------------------------------------------------------------
* Three tail stacks on vbn (gm1, gm2, replica) with their drains held at the
* pair source level, and the follower sink on vbs.
Vcs  cs 0 {vcs}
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
Vout fo 0 {vout}
VLS  fo ls 0
XSNK ls vbs vss vss sg13_lv_nmos w=8u l=8u

* dummy input for the noise analysis
Vnin nin 0 dc 0 ac 1
Rnin nin 0 1k

* temperature as a node voltage, for U_T
Btemp tk 0 v = temper + 273.15

.option method=gear reltol=1e-4
.tran 10n 80u

.control
* model operating point of the DAC units and the line diode through the run
save all
+ @n.xdut.xub.nsg13_lv_pmos[vds] @n.xdut.xub.nsg13_lv_pmos[vdss]
+ @n.xdut.xu4.nsg13_lv_pmos[vds] @n.xdut.xu4.nsg13_lv_pmos[vdss]
+ @n.xdut.xu0.nsg13_lv_pmos[vds] @n.xdut.xu0.nsg13_lv_pmos[vdss]
+ @n.xdut.xuh.nsg13_lv_pmos[vds] @n.xdut.xuh.nsg13_lv_pmos[vdss]
+ @n.xdut.xm8a.nsg13_lv_nmos[vds] @n.xdut.xm8a.nsg13_lv_nmos[vdss]
run

* line current per code, taken in one tail copy
meas tran i14h1  avg i(vl1) from=17u to=19.5u
meas tran i14h0  avg i(vl1) from=27u to=29.5u
meas tran i0h1   avg i(vl1) from=37u to=39.5u
meas tran i0h0   avg i(vl1) from=47u to=49.5u
meas tran i31h1  avg i(vl1) from=57u to=59.5u
meas tran i31h0  avg i(vl1) from=67u to=69.5u
meas tran i15h1  avg i(vl1) from=77u to=79.5u
meas tran isink  avg i(vls) from=17u to=19.5u
meas tran idd    avg i(vdd) from=17u to=19.5u

* line settling after a code step
* tau is the last time the line current lies more than 1/e of the step away
* from its final value. A 63% crossing would read the switching kick instead.
let istep = abs(i31h1 - i0h0)
let over = abs(i(vl1) - i31h1) gt (0.3679 * istep)
let late = over * (time gt 50.001u) * (time lt 60u) * (time - 50u)
let tau_up_us = vecmax(late) * 1e6
let istep = abs(i15h1 - i31h0)
let over = abs(i(vl1) - i15h1) gt (0.3679 * istep)
let late = over * (time gt 70.001u) * (time lt 80u) * (time - 70u)
let tau_down_us = vecmax(late) * 1e6

let idac_c14_ua    = i14h1 * 1e6
let idac_c14h0_ua  = i14h0 * 1e6
let idac_c0_ua     = i0h1 * 1e6
let idac_c0h0_ua   = i0h0 * 1e6
let idac_c31_ua    = i31h1 * 1e6
let idac_c31h0_ua  = i31h0 * 1e6
let idac_ratio_c0  = i0h1 / i14h1
let idac_ratio_c31 = i31h1 / i14h1
let step_code_pct  = 100 * (i15h1 - i14h1) / i14h1
let step_half_pct  = 100 * (i14h1 - i14h0) / i14h1
let isink_ua       = isink * 1e6
let idd_bias_ua    = -idd * 1e6

* saturation margins at code 14, half on
let ut = 8.617333e-5 * v(tk)[0]
let vsup = v(vdd)[0]
meas tran vd1  avg v(xdut.d1)  from=17u to=19.5u
meas tran vg   avg v(xdut.g)   from=17u to=19.5u
meas tran vp   avg v(xdut.vp)  from=17u to=19.5u
meas tran vs2  avg v(xdut.s2)  from=17u to=19.5u
meas tran vt   avg v(xdut.t)   from=17u to=19.5u
meas tran vsr  avg v(xdut.vsr) from=17u to=19.5u
meas tran vdb  avg v(xdut.nb)  from=17u to=19.5u
meas tran vbnm avg v(vbn)      from=17u to=19.5u
meas tran vq   avg v(xdut.vq)  from=17u to=19.5u
meas tran vf   avg v(xdut.vf)  from=17u to=19.5u
let vds_margin_m1 = vd1 - 4 * ut
let vds_margin_m2 = vp - vs2 - 4 * ut
let vds_margin_m2b = vq - vs2 - 4 * ut
let vds_margin_p1 = vsup - vd1 - 4 * ut
let vds_margin_p2 = vsup - vp - 4 * ut
let vds_margin_pq = vsup - vq - 4 * ut
let vds_margin_m8 = vt - 4 * ut
let vds_margin_m9 = vsr - 4 * ut
let vds_margin_m11 = vf - 4 * ut
let vds_margin_pb = vsup - vdb - 4 * ut
let vgs_m1 = vg
let vsg_unit = vsup - vq
let vbn_v = vbnm

echo "idac_c14_ua = $&idac_c14_ua"
echo "idac_c14h0_ua = $&idac_c14h0_ua"
echo "idac_c0_ua = $&idac_c0_ua"
echo "idac_c0h0_ua = $&idac_c0h0_ua"
echo "idac_c31_ua = $&idac_c31_ua"
echo "idac_c31h0_ua = $&idac_c31h0_ua"
echo "idac_ratio_c0 = $&idac_ratio_c0"
echo "idac_ratio_c31 = $&idac_ratio_c31"
echo "step_code_pct = $&step_code_pct"
echo "step_half_pct = $&step_half_pct"
echo "tau_up_us = $&tau_up_us"
echo "tau_down_us = $&tau_down_us"
echo "isink_ua = $&isink_ua"
echo "idd_bias_ua = $&idd_bias_ua"
echo "vgs_m1 = $&vgs_m1"
echo "vsg_unit = $&vsg_unit"
echo "vbn_v = $&vbn_v"
echo "vds_margin_m1 = $&vds_margin_m1"
echo "vds_margin_m2 = $&vds_margin_m2"
echo "vds_margin_m2b = $&vds_margin_m2b"
echo "vds_margin_p1 = $&vds_margin_p1"
echo "vds_margin_p2 = $&vds_margin_p2"
echo "vds_margin_pq = $&vds_margin_pq"
echo "vds_margin_m8 = $&vds_margin_m8"
echo "vds_margin_m9 = $&vds_margin_m9"
echo "vds_margin_m11 = $&vds_margin_m11"
echo "vds_margin_pb = $&vds_margin_pb"

* vbs line noise, 100 Hz to 1 MHz, at code 14
* vbn_op_v must match vbn_v, which shows that the operating point found the
* running state and not the zero-current one.
op
let vbn_op_v = v(vbn)
echo "vbn_op_v = $&vbn_op_v"
let ut = 8.617333e-5 * v(tk)

* saturation margins from the model, VDS - VDSAT - 4 U_T, at code 14
* Stacks are read on their drain-end segment, which is the one that
* saturates. psp103 gives both in the device's own polarity.
let vdsat_margin_m1  = @n.xdut.xm1_1.nsg13_lv_nmos[vds] - @n.xdut.xm1_1.nsg13_lv_nmos[vdss] - 4 * ut
let vdsat_margin_m2  = @n.xdut.xm2_1.nsg13_lv_nmos[vds] - @n.xdut.xm2_1.nsg13_lv_nmos[vdss] - 4 * ut
let vdsat_margin_m2b = @n.xdut.xm2b_1.nsg13_lv_nmos[vds] - @n.xdut.xm2b_1.nsg13_lv_nmos[vdss] - 4 * ut
let vdsat_margin_m3  = @n.xdut.xm3.nsg13_lv_nmos[vds] - @n.xdut.xm3.nsg13_lv_nmos[vdss] - 4 * ut
let vdsat_margin_m4  = @n.xdut.xm4_1.nsg13_lv_nmos[vds] - @n.xdut.xm4_1.nsg13_lv_nmos[vdss] - 4 * ut
let vdsat_margin_m11 = @n.xdut.xm11_1.nsg13_lv_nmos[vds] - @n.xdut.xm11_1.nsg13_lv_nmos[vdss] - 4 * ut
let vdsat_margin_m8  = @n.xdut.xm8a.nsg13_lv_nmos[vds] - @n.xdut.xm8a.nsg13_lv_nmos[vdss] - 4 * ut
let vdsat_margin_m9  = @n.xdut.xm9.nsg13_lv_nmos[vds] - @n.xdut.xm9.nsg13_lv_nmos[vdss] - 4 * ut
let vdsat_margin_p1  = @n.xdut.xp1_1.nsg13_lv_pmos[vds] - @n.xdut.xp1_1.nsg13_lv_pmos[vdss] - 4 * ut
let vdsat_margin_p2  = @n.xdut.xp2_1.nsg13_lv_pmos[vds] - @n.xdut.xp2_1.nsg13_lv_pmos[vdss] - 4 * ut
let vdsat_margin_pf  = @n.xdut.xpf_1.nsg13_lv_pmos[vds] - @n.xdut.xpf_1.nsg13_lv_pmos[vdss] - 4 * ut
let vdsat_margin_ps  = @n.xdut.xps_1.nsg13_lv_pmos[vds] - @n.xdut.xps_1.nsg13_lv_pmos[vdss] - 4 * ut
let vdsat_margin_pq  = @n.xdut.xpq.nsg13_lv_pmos[vds] - @n.xdut.xpq.nsg13_lv_pmos[vdss] - 4 * ut
let vdsat_margin_ub  = @n.xdut.xub.nsg13_lv_pmos[vds] - @n.xdut.xub.nsg13_lv_pmos[vdss] - 4 * ut
let vdsat_margin_u3  = @n.xdut.xu3.nsg13_lv_pmos[vds] - @n.xdut.xu3.nsg13_lv_pmos[vdss] - 4 * ut
let vdsat_margin_uh  = @n.xdut.xuh.nsg13_lv_pmos[vds] - @n.xdut.xuh.nsg13_lv_pmos[vdss] - 4 * ut
echo "vdsat_margin_m1 = $&vdsat_margin_m1"
echo "vdsat_margin_m2 = $&vdsat_margin_m2"
echo "vdsat_margin_m2b = $&vdsat_margin_m2b"
echo "vdsat_margin_m3 = $&vdsat_margin_m3"
echo "vdsat_margin_m4 = $&vdsat_margin_m4"
echo "vdsat_margin_m11 = $&vdsat_margin_m11"
echo "vdsat_margin_m8 = $&vdsat_margin_m8"
echo "vdsat_margin_m9 = $&vdsat_margin_m9"
echo "vdsat_margin_p1 = $&vdsat_margin_p1"
echo "vdsat_margin_p2 = $&vdsat_margin_p2"
echo "vdsat_margin_pf = $&vdsat_margin_pf"
echo "vdsat_margin_ps = $&vdsat_margin_ps"
echo "vdsat_margin_pq = $&vdsat_margin_pq"
echo "vdsat_margin_ub = $&vdsat_margin_ub"
echo "vdsat_margin_u3 = $&vdsat_margin_u3"
echo "vdsat_margin_uh = $&vdsat_margin_uh"

* the same at code 31, where vbn is highest
setplot tran1
let ut = 8.617333e-5 * v(tk)[0]
let sat_ub = @n.xdut.xub.nsg13_lv_pmos[vds] - @n.xdut.xub.nsg13_lv_pmos[vdss]
let sat_u4 = @n.xdut.xu4.nsg13_lv_pmos[vds] - @n.xdut.xu4.nsg13_lv_pmos[vdss]
let sat_u0 = @n.xdut.xu0.nsg13_lv_pmos[vds] - @n.xdut.xu0.nsg13_lv_pmos[vdss]
let sat_uh = @n.xdut.xuh.nsg13_lv_pmos[vds] - @n.xdut.xuh.nsg13_lv_pmos[vdss]
let sat_m8 = @n.xdut.xm8a.nsg13_lv_nmos[vds] - @n.xdut.xm8a.nsg13_lv_nmos[vdss]
meas tran sat31_ub avg sat_ub from=57u to=59.5u
meas tran sat31_u4 avg sat_u4 from=57u to=59.5u
meas tran sat31_u0 avg sat_u0 from=57u to=59.5u
meas tran sat31_uh avg sat_uh from=57u to=59.5u
meas tran sat31_m8 avg sat_m8 from=57u to=59.5u
let vdsat_margin_c31_ub = sat31_ub - 4 * ut
let vdsat_margin_c31_u4 = sat31_u4 - 4 * ut
let vdsat_margin_c31_u0 = sat31_u0 - 4 * ut
let vdsat_margin_c31_uh = sat31_uh - 4 * ut
let vdsat_margin_c31_m8 = sat31_m8 - 4 * ut
echo "vdsat_margin_c31_ub = $&vdsat_margin_c31_ub"
echo "vdsat_margin_c31_u4 = $&vdsat_margin_c31_u4"
echo "vdsat_margin_c31_u0 = $&vdsat_margin_c31_u0"
echo "vdsat_margin_c31_uh = $&vdsat_margin_c31_uh"
echo "vdsat_margin_c31_m8 = $&vdsat_margin_c31_m8"
noise v(vbs) vnin dec 20 100 1meg
setplot noise2
let vbs_noise_uvrms = onoise_total * 1e6
echo "vbs_noise_uvrms = $&vbs_noise_uvrms"
.endc
.end
