offset bench
* ----------------------------------------------------------------------------
* offset.sp : input offset of one comparator from a slow ramp
* ----------------------------------------------------------------------------

.options method=gear reltol=1e-4 klu

* The differential input climbs 0.1 mV a clock from -3.5 mV, about five
* sigma of the expected offset, so the first high decision brackets the
* threshold within 0.1 mV.
.param dramp = 3.5m
.param tstart = 4u
.param tstop = 74u

* ----------------------------------------------------------------------------
* Supply, clock and inputs
* ----------------------------------------------------------------------------
Vdd   vdd   0 {vdd}
Vclk  clk_s 0 dc 0 pulse(0 {vdd} 1u 1n 1n 499n 1u)
Rclk  clk_s clk 1k

* Each input sits on 12 pF behind 20 kohm, as CA and CB do in the replica.
Vp   p_s 0 dc {vcm-dramp} pwl(0 {vcm-dramp} {tstart} {vcm-dramp} {tstop} {vcm+dramp})
Vn   n_s 0 {vcm}
Rp   p_s inp 20k
Rn   n_s inn 20k
Cp   inp 0 12p
Cn   inn 0 12p

XDUT inp inn clk outp outn vdd 0 comparator
Clp  outp 0 10f
Cln  outn 0 10f

.control
save v(vdd) v(clk) v(inp) v(inn) v(outp) v(outn)
tran 1n 75u 0 5n
meas tran vsup find v(vdd) at=1u
let half = vsup/2
set half = "$&half"

* threshold: mean of the inputs at the first high decision and the one before
let dd = v(inp) - v(inn)
meas tran tflip when v(outp)=$half rise=1 from=4.2u
let tk = floor(tflip*1e6)*1e-6
set tk = "$&tk"
let tkp = tk - 1e-6
set tkp = "$&tkp"
meas tran dk find dd at=$tk
meas tran dkp find dd at=$tkp
let offset_mv = (dk + dkp)/2*1e3
echo "offset_mv = $&offset_mv"
.endc

.end
