replica bench
* ----------------------------------------------------------------------------
* replica.sp : replica trial sequence, swing against gm/CA
* ----------------------------------------------------------------------------

* KLU, because Sparse 1.3 refactors on every iteration at ff, 105 C and
* runs about 80 times slower there. rshunt puts 1 pA/V on every node for the
* operating points (raised to 10 pA/V ahead of the probes below).
.options method=gear reltol=1e-4 klu rshunt=1e12

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
Vdd   vdd    0 {vdd}
Vddc  vddc   0 {vdd}
Vddg  vddg   0 {vdd}
Vref  vref_s 0 {vref}
Rref  vref_s vref 10

* tail stack copy, diode-connected, at the design tail current
Vbs   vbsup 0 {vdd}
Ib    vbsup vbn 2.17u
XMF6  vbn   vbsup tf  0 sg13_lv_nmos w=1u l=0.5u
XMF5A tf vbn tf_s 0 sg13_lv_nmos w=10u l=4u
XMF5B tf_s vbn 0 0 sg13_lv_nmos w=10u l=4u

* ----------------------------------------------------------------------------
* Phases, two trials after power-down
* ----------------------------------------------------------------------------
* Trial 1 starts at 2 us and only settles CA and CB from power-down.
* Trial 2 starts at 19 us and is the one measured.
Vpd   pd_s   0 dc {vdd} pwl(0 {vdd} 2u {vdd} 2.001u 0)
Vrst  rst_s  0 dc 0 pwl(0 0 2u 0 2.001u {vdd} 5u {vdd} 5.001u 0
+                     19u 0 19.001u {vdd} 22u {vdd} 22.001u 0)
Vinta inta_s 0 dc 0 pwl(0 0 5u 0 5.001u {vdd} 11u {vdd} 11.001u 0
+                     22u 0 22.001u {vdd} 28u {vdd} 28.001u 0)
Vjoin join_s 0 dc 0 pwl(0 0 11u 0 11.001u {vdd} 12u {vdd} 12.001u 0
+                     28u 0 28.001u {vdd} 29u {vdd} 29.001u 0)
Vintb intb_s 0 dc 0 pwl(0 0 12u 0 12.001u {vdd} 18u {vdd} 18.001u 0
+                     29u 0 29.001u {vdd} 35u {vdd} 35.001u 0)

* The comparator clock rises 10 ns after the phase edge so that the
* decision is read before any kickback.
Vclk  clk_s  0 dc 0 pwl(0 0 18.01u 0 18.011u {vdd} 19u {vdd} 19.001u 0
+                     35.01u 0 35.011u {vdd} 36u {vdd} 36.001u 0)

Rpd   pd_s   pd   1k
Rrst  rst_s  rst  1k
Rinta inta_s inta 1k
Rjoin join_s join 1k
Rintb intb_s intb 1k
Rclk  clk_s  clk  1k

* ----------------------------------------------------------------------------
* Replica and comparator
* ----------------------------------------------------------------------------
XREP vref rst inta join intb pd out_a out_b vbn vdd 0 replica
XCMP out_a out_b clk outp outn vddc 0 comparator
XLP  outp 0 cparasitic c=10f
XLN  outn 0 cparasitic c=10f

* node total probes, open during the transients
Iprba 0 out_a dc 0 ac 1
Rprba out_a prba 1e15
Vprba prba 0 {vref*629/720}
Iprbb 0 out_b dc 0 ac 0
Rprbb out_b prbb 1e15
Vprbb prbb 0 {vref*629/720}

* ----------------------------------------------------------------------------
* Transconductance copy for the prediction
* ----------------------------------------------------------------------------
* Inputs at the cm tap and output at the window centre, both taken from
* the divider's unit counts.
Vgp  gmp 0 dc {vref*560/720} ac 0.5
Vgn  gmn 0 dc {vref*560/720} ac 0.5 180
Vgo  gmo 0 dc {vref*594/720}
XGMC gmp gmn gmo vbn vddg vddg 0 gm_cell

* four thermal voltages at the run temperature
But  fourut 0 v = 4*8.617333e-5*(temper+273.15)

.control
save v(out_a) v(out_b) v(fourut) i(vdd) i(vref) v(vdd)
+ v(xrep.out) v(xrep.xgm.cs) v(xrep.xgm.d1) v(xrep.xgm.t) v(outp)
+ i(vgo) v(xrep.rmid) v(xrep.rlo) v(xrep.vp) v(xrep.vn)

* ----------------------------------------------------------------------------
* Nominal trial
* ----------------------------------------------------------------------------
tran 5n 36.2u 0 20n
meas tran va find v(out_a) at=35.005u
meas tran vb find v(out_b) at=35.005u
meas tran outp_hi find v(outp) at=35.9u
meas tran ivdd_pd  avg i(vdd)  from=1.5u to=2u
meas tran ivref_pd avg i(vref) from=1.5u to=2u
meas tran ivdd_cal  avg i(vdd)  from=23u to=28u
meas tran ivref_cal avg i(vref) from=23u to=28u
meas tran ut4 find v(fourut) at=20u
set ut4v = "$&ut4"

* divider taps late in inta, when none of them carries current
meas tran t_rmid find v(xrep.rmid) at=27.9u
meas tran t_rlo find v(xrep.rlo) at=27.9u
meas tran t_vp  find v(xrep.vp)  at=27.9u
meas tran t_vn  find v(xrep.vn)  at=27.9u
let vs = t_vp - t_vn
let cmv = (t_vp + t_vn)/2
set vs = "$&vs"
set rlo = "$&t_rlo"
set rmid = "$&t_rmid"
set cmv = "$&cmv"

* each half's ramp, and the step that CI gives CA as intb starts
meas tran va0 find v(out_a) at=22.0u
meas tran va1 find v(out_a) at=28.9u
meas tran va2 find v(out_a) at=29.9u
meas tran vb0 find v(out_b) at=29.0u
let ramp_a = va1 - va0
let ramp_b = vb0 - vb
let step = va1 - va2
let vth = t_rmid - t_rlo + step
set vth = "$&vth"
set ramp_a = "$&ramp_a"
set ramp_b = "$&ramp_b"
set step = "$&step"
let dec = va - vb
let start = va0 - vb0
set dec_nom = "$&dec"
set start_nom = "$&start"

* window bottom, end of reset, output at r_lo
meas tran vb_out find v(xrep.out)    at=21.9u
meas tran vb_cs  find v(xrep.xgm.cs) at=21.9u
meas tran vb_d1  find v(xrep.xgm.d1) at=21.9u
meas tran vb_t   find v(xrep.xgm.t)  at=21.9u

* window top, end of join, output at r_mid
meas tran vt_out find v(xrep.out)    at=28.9u
meas tran vt_cs  find v(xrep.xgm.cs) at=28.9u
meas tran vt_d1  find v(xrep.xgm.d1) at=28.9u
meas tran vt_t   find v(xrep.xgm.t)  at=28.9u
meas tran vt_vdd find v(vdd)         at=28.9u
set vddval = "$&vt_vdd"

let margin_pair_in     = min(vb_d1 - vb_cs, vt_d1 - vt_cs) - ut4
let margin_pair_out    = vb_out - vb_cs - ut4
let margin_mirror_in   = vt_vdd - vt_d1 - ut4
let margin_mirror_out  = vt_vdd - vt_out - ut4
let margin_tail        = min(vb_t, vt_t) - ut4
let decision_mv   = dec*1e3
let ivdd_cal_ua   = -ivdd_cal*1e6
let ivref_cal_ua  = -ivref_cal*1e6
let ivdd_pd_na    = -ivdd_pd*1e9
let ivref_pd_na   = -ivref_pd*1e9

echo "decision_mv = $&decision_mv"
echo "outp_v = $&outp_hi"
echo "ivdd_cal_ua = $&ivdd_cal_ua"
echo "ivref_cal_ua = $&ivref_cal_ua"
echo "ivdd_pd_na = $&ivdd_pd_na"
echo "ivref_pd_na = $&ivref_pd_na"
echo "vds_margin_pair_in = $&margin_pair_in"
echo "vds_margin_pair_out = $&margin_pair_out"
echo "vds_margin_mirror_in = $&margin_mirror_in"
echo "vds_margin_mirror_out = $&margin_mirror_out"
echo "vds_margin_tail = $&margin_tail"

* ----------------------------------------------------------------------------
* Trial with a 5 mV threshold shift on one pair device
* ----------------------------------------------------------------------------
alter @n.xrep.xgm.xm1.nsg13_lv_nmos[delvto] = 5m
tran 5n 36.2u 0 20n
meas tran va find v(out_a) at=35.005u
meas tran vb find v(out_b) at=35.005u
meas tran va0 find v(out_a) at=22.0u
meas tran vb0 find v(out_b) at=29.0u
let dec = va - vb
let start = va0 - vb0
set dec_off = "$&dec"
set start_off = "$&start"
alter @n.xrep.xgm.xm1.nsg13_lv_nmos[delvto] = 0

* ----------------------------------------------------------------------------
* Divider, node total and gm at the integration bias
* ----------------------------------------------------------------------------
* The probe resistor holds CA near the window centre, and only the
* imaginary part of the admittance is used.
* Without the heavier shunt the operating point of the CB state failed on
* the divider's inner nodes at -40 C, ngspice fell back to a transient one
* with both output switches partly on, and CB read as CA and CB together.
option rshunt=1e11
alter vinta dc = $vddval
alter vpd dc = 0
let vth = $vth
let vs = $vs
let rlo = $rlo
let rmid = $rmid
let cmv = $cmv

* copy's large-signal current at the integration levels: each half at
* the middle of its ramp, with and without a 5 mV input offset
let v_a = rlo + $ramp_a/2
let v_b = $rmid - $ramp_b/2
let in_p = cmv + vs/2
let in_n = cmv - vs/2
let in_po = cmv + vs/2 + 2.5e-3
let in_no = cmv - vs/2 - 2.5e-3
let in_bpo = cmv - vs/2 + 2.5e-3
let in_bno = cmv + vs/2 - 2.5e-3
set v_a = "$&v_a"
set v_b = "$&v_b"
set in_p = "$&in_p"
set in_n = "$&in_n"
set in_po = "$&in_po"
set in_no = "$&in_no"
set in_bpo = "$&in_bpo"
set in_bno = "$&in_bno"

alter vgo dc = $v_a
alter vgp dc = $in_p
alter vgn dc = $in_n
op
let i_a = i(vgo)
set i_a = "$&i_a"
alter vgo dc = $v_b
alter vgp dc = $in_n
alter vgn dc = $in_p
op
let i_b = i(vgo)
set i_b = "$&i_b"
alter vgo dc = $v_a
alter vgp dc = $in_p
alter vgn dc = $in_n
alter @n.xgmc.xm1.nsg13_lv_nmos[delvto] = 5m
op
let i_ao = i(vgo)
set i_ao = "$&i_ao"
alter vgo dc = $v_b
alter vgp dc = $in_n
alter vgn dc = $in_p
op
let i_bo = i(vgo)
set i_bo = "$&i_bo"
alter @n.xgmc.xm1.nsg13_lv_nmos[delvto] = 0
alter vgo dc = $cmv
alter vgp dc = $cmv
alter vgn dc = $cmv
alter vgo dc = $rlo
op
let i_lo = i(vgo)
set i_lo = "$&i_lo"
alter vgo dc = $rmid
op
let i_hi = i(vgo)
set i_hi = "$&i_hi"

* saturation margins from the model's own VDSAT at both window ends,
* inputs shorted to cm
let sat = @n.xgmc.xm1.nsg13_lv_nmos[vds] - @n.xgmc.xm1.nsg13_lv_nmos[vdss]
set vdsat_hi_xm1 = "$&sat"
let sat = @n.xgmc.xm2.nsg13_lv_nmos[vds] - @n.xgmc.xm2.nsg13_lv_nmos[vdss]
set vdsat_hi_xm2 = "$&sat"
let sat = @n.xgmc.xm5a.nsg13_lv_nmos[vds] - @n.xgmc.xm5a.nsg13_lv_nmos[vdss]
set vdsat_hi_xm5a = "$&sat"
let sat = @n.xgmc.xm3.nsg13_lv_pmos[vds] - @n.xgmc.xm3.nsg13_lv_pmos[vdss]
set vdsat_hi_xm3 = "$&sat"
let sat = @n.xgmc.xm4.nsg13_lv_pmos[vds] - @n.xgmc.xm4.nsg13_lv_pmos[vdss]
set vdsat_hi_xm4 = "$&sat"
alter vgo dc = $rlo
op
let sat = @n.xgmc.xm1.nsg13_lv_nmos[vds] - @n.xgmc.xm1.nsg13_lv_nmos[vdss]
set vdsat_lo_xm1 = "$&sat"
let sat = @n.xgmc.xm2.nsg13_lv_nmos[vds] - @n.xgmc.xm2.nsg13_lv_nmos[vdss]
set vdsat_lo_xm2 = "$&sat"
let sat = @n.xgmc.xm5a.nsg13_lv_nmos[vds] - @n.xgmc.xm5a.nsg13_lv_nmos[vdss]
set vdsat_lo_xm5a = "$&sat"
let sat = @n.xgmc.xm3.nsg13_lv_pmos[vds] - @n.xgmc.xm3.nsg13_lv_pmos[vdss]
set vdsat_lo_xm3 = "$&sat"
let sat = @n.xgmc.xm4.nsg13_lv_pmos[vds] - @n.xgmc.xm4.nsg13_lv_pmos[vdss]
set vdsat_lo_xm4 = "$&sat"

* gm at the window centre, and at the filter's own output level
let vmid = ($rlo + $rmid)/2
set vmid = "$&vmid"
alter vgo dc = $vmid
ac lin 1 100k 100k
let gm = abs(real(i(vgo)))
set gm = "$&gm"
alter vgo dc = $cmv
ac lin 1 100k 100k
let gm_cm = abs(real(i(vgo)))
set gm_cm = "$&gm_cm"

* CA in its integration state, then CB in its own
alter rprba = 100k
alter vprba dc = $v_a
ac lin 1 100k 100k
let ca = imag(1/v(out_a))/(2*pi*100e3)
set ca = "$&ca"
alter rprba = 1e15
alter iprba acmag = 0
alter iprbb acmag = 1
alter rprbb = 100k
alter vprbb dc = $v_b
alter vinta dc = 0
alter vintb dc = $vddval
ac lin 1 100k 100k
let cb = imag(1/v(out_b))/(2*pi*100e3)
let ca = $ca
let gm = $gm
let cb_ca_pct = (cb/ca - 1)*100
let vth = $vth
let vs = $vs

let swing = $ramp_a + $ramp_b
let pred = 12e-6*gm*vs/ca
let pred_cm = 12e-6*$gm_cm*vs/ca
let swing_err_cm_pct = (swing/pred_cm - 1)*100
let swing_mv = swing*1e3
let swing_pred_mv = pred*1e3
let swing_err_pct = (swing/pred - 1)*100
let ratio_vth_vs = vth/vs
let vth_mv = vth*1e3
let vs_mv = vs*1e3
let offset_shift_pct = ($dec_off - $dec_nom)/vth*100
let start_shift_mv = ($start_off - $start_nom)*1e3
let pred_dc = 6e-6*abs($i_a - $i_b)/ca
let pred_dc_mv = pred_dc*1e3
let cell_pct = (abs($i_ao - $i_bo)/abs($i_a - $i_b) - 1)*pred_dc/vth*100
let rout_mohm = abs(($rmid - $rlo)/($i_hi - $i_lo))*1e-6
let step_mv = $step*1e3
let ut4 = $ut4v
let m1 = min($vdsat_lo_xm1, $vdsat_hi_xm1)
let m2 = min($vdsat_lo_xm2, $vdsat_hi_xm2)
let m3 = min($vdsat_lo_xm3, $vdsat_hi_xm3)
let m4 = min($vdsat_lo_xm4, $vdsat_hi_xm4)
let m5 = min($vdsat_lo_xm5a, $vdsat_hi_xm5a)
let vdsat_worst_over_4ut = min(min(min(m1, m2), min(m3, m4)), m5) - ut4
let gm_us = gm*1e6
let ca_pf = ca*1e12

echo "swing_mv = $&swing_mv"
echo "swing_pred_mv = $&swing_pred_mv"
echo "swing_err_pct = $&swing_err_pct"
echo "swing_err_cm_pct = $&swing_err_cm_pct"
echo "step_mv = $&step_mv"
echo "ratio_vth_vs = $&ratio_vth_vs"
echo "vth_mv = $&vth_mv"
echo "vs_mv = $&vs_mv"
echo "offset_shift_pct = $&offset_shift_pct"
echo "start_shift_mv = $&start_shift_mv"
echo "swing_pred_dc_mv = $&pred_dc_mv"
echo "offset_cell_pct = $&cell_pct"
echo "rout_mohm = $&rout_mohm"
echo "gm_us = $&gm_us"
echo "ca_pf = $&ca_pf"
echo "cb_ca_pct = $&cb_ca_pct"
echo "vdsat_margin_pair_in = $&m1"
echo "vdsat_margin_pair_out = $&m2"
echo "vdsat_margin_mirror_in = $&m3"
echo "vdsat_margin_mirror_out = $&m4"
echo "vdsat_margin_tail = $&m5"
echo "vdsat_worst_over_4ut = $&vdsat_worst_over_4ut"
.endc

.end
