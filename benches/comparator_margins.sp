comparator_margins bench
* ----------------------------------------------------------------------------
* comparator_margins.sp : pair saturation margins and offset sensitivities
* ----------------------------------------------------------------------------

* KLU, because Sparse 1.3 refactors on every iteration at ff, 105 C.
.options method=gear reltol=1e-4 klu

* At balance CA and CB both end near 561 of the divider's 720 units, 0.68 to
* 0.72 V over the vref corners, where the comparator decides.
.param cmlo = 0.68
.param cmhi = 0.72

* ----------------------------------------------------------------------------
* Supplies and clock
* ----------------------------------------------------------------------------
Vdd   vdd   0 {vdd}
Vddl  vddl  0 {vdd}
Vddh  vddh  0 {vdd}

Vclk  clk_s 0 dc 0 pulse(0 {vdd} 1u 1n 1n 499n 1u)
Rclk  clk_s clk 1k

* ----------------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------------
* Differential steps of -1, +1, -1 and +0.1 mV, then a ramp of 0.1 mV per
* clock from -1.5 mV. Each input node carries the 12 pF of CA or CB and is
* fed through 20 kohm, about the Thevenin of the replica's reset paths.
.param dstep = 1m
.param dfine = 0.1m
.param dramp = 1.5m
Vpl  pl_s 0 dc {cmlo-dstep} pwl(0 {cmlo-dstep} 5.1u {cmlo-dstep} 5.101u {cmlo+dstep}
+    9.1u {cmlo+dstep} 9.101u {cmlo-dstep} 13.1u {cmlo-dstep} 13.101u {cmlo+dfine}
+    17.6u {cmlo+dfine} 17.601u {cmlo-dramp} 47.6u {cmlo+dramp})
Vnl  nl_s 0 {cmlo}
Vph  ph_s 0 dc {cmhi-dstep} pwl(0 {cmhi-dstep} 5.1u {cmhi-dstep} 5.101u {cmhi+dstep}
+    9.1u {cmhi+dstep} 9.101u {cmhi-dstep} 13.1u {cmhi-dstep} 13.101u {cmhi+dfine}
+    17.6u {cmhi+dfine} 17.601u {cmhi-dramp} 47.6u {cmhi+dramp})
Vnh  nh_s 0 {cmhi}

Rpl  pl_s inpl 20k
Rnl  nl_s innl 20k
Rph  ph_s inph 20k
Rnh  nh_s innh 20k

XCPL1 inpl 0 cap_cmim w=44.2u l=44.2u
XCPL2 inpl 0 cap_cmim w=44.2u l=44.2u
XCPL3 inpl 0 cap_cmim w=44.2u l=44.2u
XCPL4 inpl 0 cap_cmim w=44.2u l=44.2u
XCNL1 innl 0 cap_cmim w=44.2u l=44.2u
XCNL2 innl 0 cap_cmim w=44.2u l=44.2u
XCNL3 innl 0 cap_cmim w=44.2u l=44.2u
XCNL4 innl 0 cap_cmim w=44.2u l=44.2u
XCPH1 inph 0 cap_cmim w=44.2u l=44.2u
XCPH2 inph 0 cap_cmim w=44.2u l=44.2u
XCPH3 inph 0 cap_cmim w=44.2u l=44.2u
XCPH4 inph 0 cap_cmim w=44.2u l=44.2u
XCNH1 innh 0 cap_cmim w=44.2u l=44.2u
XCNH2 innh 0 cap_cmim w=44.2u l=44.2u
XCNH3 innh 0 cap_cmim w=44.2u l=44.2u
XCNH4 innh 0 cap_cmim w=44.2u l=44.2u

* ----------------------------------------------------------------------------
* Comparators at both common modes, SAR input loads
* ----------------------------------------------------------------------------
XCMPL inpl innl clk outpl outnl vddl 0 comparator
XCMPH inph innh clk outph outnh vddh 0 comparator
XLPL outpl 0 cparasitic c=10f
XLNL outnl 0 cparasitic c=10f
XLPH outph 0 cparasitic c=10f
XLNH outnh 0 cparasitic c=10f

* four thermal voltages at the run temperature
But  fourut 0 v = 4*8.617333e-5*(temper+273.15)

.control
save v(clk) v(vdd) v(fourut) v(inpl) v(innl) v(inph) v(innh) v(outpl) v(outnl) v(outph) v(outnh)
+ @n.xcmpl.xm0.nsg13_lv_nmos[vds] @n.xcmpl.xm0.nsg13_lv_nmos[vdss] @n.xcmpl.xm1.nsg13_lv_nmos[vds] @n.xcmpl.xm1.nsg13_lv_nmos[vdss] @n.xcmpl.xm2.nsg13_lv_nmos[vds] @n.xcmpl.xm2.nsg13_lv_nmos[vdss] @n.xcmph.xm0.nsg13_lv_nmos[vds] @n.xcmph.xm0.nsg13_lv_nmos[vdss] @n.xcmph.xm1.nsg13_lv_nmos[vds] @n.xcmph.xm1.nsg13_lv_nmos[vdss] @n.xcmph.xm2.nsg13_lv_nmos[vds] @n.xcmph.xm2.nsg13_lv_nmos[vdss]
tran 1n 48.2u 0 5n
meas tran vsup find v(vdd) at=1u
let half = vsup/2
set half = "$&half"
let v_ramp0 = 17.6e-6

* ----------------------------------------------------------------------------
* Both common modes
* ----------------------------------------------------------------------------
foreach side l h
  let dd = v(inp$side) - v(inn$side)

  meas tran c9 when v(clk)=$half rise=1 from=5.9u

  * saturation margins from the model's own VDSAT, 20 ns into the
  * evaluation at 1 mV, while the pair still integrates onto dn and dp.
  * The tail is a switch and is printed only.
  let t_eval = c9 + 20n
  set teval = "$&t_eval"
  let sat = @n.xcmp{$side}.xm0.nsg13_lv_nmos[vds] - @n.xcmp{$side}.xm0.nsg13_lv_nmos[vdss]
  meas tran sat_xm0 find sat at=$teval
  let sat = @n.xcmp{$side}.xm1.nsg13_lv_nmos[vds] - @n.xcmp{$side}.xm1.nsg13_lv_nmos[vdss]
  meas tran sat_xm1 find sat at=$teval
  let sat = @n.xcmp{$side}.xm2.nsg13_lv_nmos[vds] - @n.xcmp{$side}.xm2.nsg13_lv_nmos[vdss]
  meas tran sat_xm2 find sat at=$teval
  let vdsat_{$side} = min(sat_xm1, sat_xm2)
  let vdsat_tail_{$side} = sat_xm0
  let vdsat_pair_{$side} = min(sat_xm1, sat_xm2)

  * offset from the ramp: first high decision after it starts
  meas tran tflip when v(outp$side)=$half rise=1 from=18.2u
  let tk = floor(tflip*1e6)*1e-6
  set tk = "$&tk"
  let tkp = tk - 1e-6
  set tkp = "$&tkp"
  meas tran dk find dd at=$tk
  meas tran dkp find dd at=$tkp
  let offset_mv_$side = -(dk + dkp)/2*1e3
end

meas tran ut4 find v(fourut) at=6u
let vdsat_worst_over_4ut = min(vdsat_l, vdsat_h) - ut4

echo "vdsat_margin_pair_068 = $&vdsat_pair_l"
echo "vdsat_margin_pair_072 = $&vdsat_pair_h"
echo "vdsat_margin_tail_068 = $&vdsat_tail_l"
echo "vdsat_margin_tail_072 = $&vdsat_tail_h"
echo "vdsat_worst_over_4ut = $&vdsat_worst_over_4ut"
set offset_l = "$&offset_mv_l"
set offset_h = "$&offset_mv_h"

* ----------------------------------------------------------------------------
* Offset sigma from threshold sensitivities
* ----------------------------------------------------------------------------
* One device of each pair is shifted by the pair's Pelgrom sigma (3.9 and
* 2.2 mV um per device, times sqrt 2). The ramp resolves 0.1 mV a clock.
let sig_pair  = 3.9e-3*sqrt(2)/sqrt(48*2)
let sig_latch = 3.9e-3*sqrt(2)/sqrt(8*4)
let sig_load  = 2.2e-3*sqrt(2)/sqrt(2*2)
set sig_pair  = "$&sig_pair"
set sig_latch = "$&sig_latch"
set sig_load  = "$&sig_load"
set var_l = 0
set var_h = 0
foreach k 1 3 5
  set type = nmos
  set shift = $sig_pair
  if $k = 3
    set shift = $sig_latch
  end
  if $k = 5
    set type = pmos
    set shift = $sig_load
  end
  alter @n.xcmpl.xm{$k}.nsg13_lv_{$type}[delvto] = $shift
  alter @n.xcmph.xm{$k}.nsg13_lv_{$type}[delvto] = $shift
  tran 1n 48.2u 17u 5n
  foreach side l h
    let dd = v(inp$side) - v(inn$side)
    meas tran tflip when v(outp$side)=$half rise=1 from=18.2u
    let tk = floor(tflip*1e6)*1e-6
    set tk = "$&tk"
    let tkp = tk - 1e-6
    set tkp = "$&tkp"
    meas tran dk find dd at=$tk
    meas tran dkp find dd at=$tkp
    let shifted = -(dk + dkp)/2*1e3
    set shifted_$side = "$&shifted"
  end
  let var_l = $var_l + ($shifted_l - $offset_l)^2
  set var_l = "$&var_l"
  let var_h = $var_h + ($shifted_h - $offset_h)^2
  set var_h = "$&var_h"
  alter @n.xcmpl.xm{$k}.nsg13_lv_{$type}[delvto] = 0
  alter @n.xcmph.xm{$k}.nsg13_lv_{$type}[delvto] = 0
end
let offset_sigma_mv_l = sqrt($var_l)
let offset_sigma_mv_h = sqrt($var_h)
let offset_sigma_mv = max(offset_sigma_mv_l, offset_sigma_mv_h)

echo "offset_sigma_mv_068 = $&offset_sigma_mv_l"
echo "offset_sigma_mv_072 = $&offset_sigma_mv_h"
echo "offset_sigma_mv = $&offset_sigma_mv"
.endc

.end
