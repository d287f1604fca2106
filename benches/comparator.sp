comparator bench
* ----------------------------------------------------------------------------
* comparator.sp : offset, delay, static current and kickback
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

.control
save v(clk) v(vdd) v(inpl) v(innl) v(inph) v(innh) v(outpl) v(outnl) v(outph) v(outnh)
+ i(vddl) i(vddh) v(xcmpl.sn) v(xcmpl.sp) v(xcmph.sn) v(xcmph.sp)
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

  * delay at 1 mV and at 0.1 mV overdrive
  meas tran c9 when v(clk)=$half rise=1 from=5.9u
  meas tran c13 when v(clk)=$half rise=1 from=9.9u
  meas tran c17 when v(clk)=$half rise=1 from=13.9u
  meas tran o9 when v(outp$side)=$half rise=1 from=5.9u
  meas tran o13 when v(outn$side)=$half rise=1 from=9.9u
  meas tran o17 when v(outp$side)=$half rise=1 from=13.9u
  let dr = o9 - c9
  let df = o13 - c13
  let dfine = o17 - c17

  * kickback onto the 12 pF nodes, up to the point where the latch has split
  * by 0.1 V and the decision is set, and over the whole evaluation
  let split = v(xcmp{$side}.sp) - v(xcmp{$side}.sn)
  meas tran tcommit when split=0.1 rise=1 from=5.9u
  meas tran d0 find dd at=5.998u
  set tdec = "$&tcommit"
  meas tran ddec find dd at=$tdec
  meas tran dmax max dd from=6u to=6.5u
  meas tran dmin min dd from=6u to=6.5u
  meas tran c0 find v(inp$side) at=5.998u
  meas tran cmin min v(inp$side) from=6u to=6.5u


  * static current with clk low
  meas tran ist avg i(vdd$side) from=7.9u to=7.99u

  * offset from the ramp: first high decision after it starts
  meas tran tflip when v(outp$side)=$half rise=1 from=18.2u
  let tk = floor(tflip*1e6)*1e-6
  set tk = "$&tk"
  let tkp = tk - 1e-6
  set tkp = "$&tkp"
  meas tran dk find dd at=$tk
  meas tran dkp find dd at=$tkp

  let offset_mv_$side = -(dk + dkp)/2*1e3
  let delay_ns_$side = max(dr, df)*1e9
  let delay_fine_ns_$side = dfine*1e9
  let kick_mv_$side = abs(ddec - d0)*1e3
  let kick_peak_mv_$side = max(abs(dmax - d0), abs(dmin - d0))*1e3
  let kick_cm_mv_$side = (c0 - cmin)*1e3
  let istatic_na_$side = abs(ist)*1e9
end

let offset_mv = max(abs(offset_mv_l), abs(offset_mv_h))
let delay_ns = max(delay_ns_l, delay_ns_h)
let delay_fine_ns = max(delay_fine_ns_l, delay_fine_ns_h)
let kick_mv = max(kick_mv_l, kick_mv_h)
let istatic_na = max(istatic_na_l, istatic_na_h)

echo "offset_mv_068 = $&offset_mv_l"
echo "offset_mv_072 = $&offset_mv_h"
echo "delay_ns_068 = $&delay_ns_l"
echo "delay_ns_072 = $&delay_ns_h"
echo "delay_fine_ns_068 = $&delay_fine_ns_l"
echo "delay_fine_ns_072 = $&delay_fine_ns_h"
echo "kick_mv_068 = $&kick_mv_l"
echo "kick_mv_072 = $&kick_mv_h"
echo "kick_peak_mv_068 = $&kick_peak_mv_l"
echo "kick_peak_mv_072 = $&kick_peak_mv_h"
echo "kick_cm_mv_068 = $&kick_cm_mv_l"
echo "kick_cm_mv_072 = $&kick_cm_mv_h"
echo "istatic_na_068 = $&istatic_na_l"
echo "istatic_na_072 = $&istatic_na_h"
echo "offset_mv = $&offset_mv"
echo "delay_ns = $&delay_ns"
echo "delay_fine_ns = $&delay_fine_ns"
echo "kick_mv = $&kick_mv"
echo "istatic_na = $&istatic_na"
.endc

.end
