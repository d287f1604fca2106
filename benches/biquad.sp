biquad testbench

* ----------------------------------------------------------------------------
* biquad.sp : response, noise and distortion of biquad with follower
* ----------------------------------------------------------------------------

* supplies, bench fixtures on their own source
vdd   vdd  0  {vdd}
vdf   vdf  0  {vdd}
vss   vss  0  0

.option method=gear reltol=1e-4

* tail bias, ideal current into a copy of the tail stack
ib    vdf  vbn  2u
xsw   vbn  vdf  tb   vss  sg13_lv_nmos w=1u l=0.5u
xtlA  tb   vbn  tb_s vss  sg13_lv_nmos w=10u l=4u
xtlB  tb_s vbn  vss  vss  sg13_lv_nmos w=10u l=4u

* four thermal voltages
but   ut4  0  v = 4*8.617e-5*(temper+273.15)

* sink bias, 0.21 uA into the line diode
ibs   vdf  vbs  0.21u
xds   vbs  vbs  vss  vss  sg13_lv_nmos w=1u l=8u

* input through the source impedance
vi    si   0  dc {vcm} ac 1 sin({vcm} 50m 50k 0 0 0)
xri   si   in  vss  rppd w=0.5u l=10u b=0

* filter, follower and load
xbq   in   x    vbn  vdd  vss  biquad
xfo   x    out  vbs  vdd  vss  follower
cl    out  0    2p

.control
let itail = 2u
let loops = 0

* tail current for a 500 kHz cutoff, bounded power-law steps
while loops < 8
  alter ib dc = $&itail
  ac dec 100 1k 10meg
  let gain = abs(v(out))
  let gain_3db = gain[0]/sqrt(2)
  meas ac fc_trial_hz when gain=gain_3db fall=last
  if abs(fc_trial_hz/500e3 - 1) < 2e-3
    break
  end
  let itail = itail * (500e3/fc_trial_hz)^1.25
  let loops = loops + 1
end

* response figures
let f3db_khz = fc_trial_hz/1e3
let peaking_db = 20*log10(vecmax(gain)/gain[0])
let gain_1k_db = 20*log10(gain[0])
* Q is the gain of node x where its phase crosses -90 degrees, over its 1 kHz gain
let phase_x = cph(v(x)) * 180/pi
let gain_x = abs(v(x))
meas ac f0_hz when phase_x=-90 fall=1
meas ac gain_f0 find gain_x at=f0_hz
let q = gain_f0/gain_x[0]
let itail_ua = itail*1e6
echo "itail_ua = $&itail_ua"
echo "f3db_khz = $&f3db_khz"
echo "peaking_db = $&peaking_db"
echo "gain_1k_db = $&gain_1k_db"
echo "q = $&q"

* saturation margins in place, VDS - VDSAT less 4 U_T
* A stack on one gate saturates at its top segment, so each tail is read at
* its upper half. M3 is the mirror diode, M2 of gm2 has its gate on its drain.
op
let four_ut = v(ut4)
let sat_gm1_m1 = abs(@n.xbq.xgm1.xm1.nsg13_lv_nmos[vds]) - abs(@n.xbq.xgm1.xm1.nsg13_lv_nmos[vdss]) - four_ut
echo "sat_margin_gm1_m1 = $&sat_gm1_m1"
let sat_gm1_m2 = abs(@n.xbq.xgm1.xm2.nsg13_lv_nmos[vds]) - abs(@n.xbq.xgm1.xm2.nsg13_lv_nmos[vdss]) - four_ut
echo "sat_margin_gm1_m2 = $&sat_gm1_m2"
let sat_gm1_m3 = abs(@n.xbq.xgm1.xm3.nsg13_lv_pmos[vds]) - abs(@n.xbq.xgm1.xm3.nsg13_lv_pmos[vdss]) - four_ut
echo "sat_margin_gm1_m3 = $&sat_gm1_m3"
let sat_gm1_m4 = abs(@n.xbq.xgm1.xm4.nsg13_lv_pmos[vds]) - abs(@n.xbq.xgm1.xm4.nsg13_lv_pmos[vdss]) - four_ut
echo "sat_margin_gm1_m4 = $&sat_gm1_m4"
let sat_gm1_m5 = abs(@n.xbq.xgm1.xm5a.nsg13_lv_nmos[vds]) - abs(@n.xbq.xgm1.xm5a.nsg13_lv_nmos[vdss]) - four_ut
echo "sat_margin_gm1_m5 = $&sat_gm1_m5"
let sat_gm2_m1 = abs(@n.xbq.xgm2.xm1.nsg13_lv_nmos[vds]) - abs(@n.xbq.xgm2.xm1.nsg13_lv_nmos[vdss]) - four_ut
echo "sat_margin_gm2_m1 = $&sat_gm2_m1"
let sat_gm2_m2 = abs(@n.xbq.xgm2.xm2.nsg13_lv_nmos[vds]) - abs(@n.xbq.xgm2.xm2.nsg13_lv_nmos[vdss]) - four_ut
echo "sat_margin_gm2_m2 = $&sat_gm2_m2"
let sat_gm2_m3 = abs(@n.xbq.xgm2.xm3.nsg13_lv_pmos[vds]) - abs(@n.xbq.xgm2.xm3.nsg13_lv_pmos[vdss]) - four_ut
echo "sat_margin_gm2_m3 = $&sat_gm2_m3"
let sat_gm2_m4 = abs(@n.xbq.xgm2.xm4.nsg13_lv_pmos[vds]) - abs(@n.xbq.xgm2.xm4.nsg13_lv_pmos[vdss]) - four_ut
echo "sat_margin_gm2_m4 = $&sat_gm2_m4"
let sat_gm2_m5 = abs(@n.xbq.xgm2.xm5a.nsg13_lv_nmos[vds]) - abs(@n.xbq.xgm2.xm5a.nsg13_lv_nmos[vdss]) - four_ut
echo "sat_margin_gm2_m5 = $&sat_gm2_m5"
let sat_fo_m1 = @n.xfo.xm1.nsg13_lv_nmos[vds] - @n.xfo.xm1.nsg13_lv_nmos[vdss] - four_ut
echo "sat_margin_follower_m1 = $&sat_fo_m1"
let sat_fo_m2 = @n.xfo.xm2.nsg13_lv_nmos[vds] - @n.xfo.xm2.nsg13_lv_nmos[vdss] - four_ut
echo "sat_margin_follower_m2 = $&sat_fo_m2"

* Node totals at tt, drawn capacitor plus device loads read from operating
* point capacitances once: m 6.01 pF, x 2.76 pF. They are not printed as
* figures because this deck does not compute them.

* noise from 100 Hz to 1 MHz, contributors integrated from the spectra
noise v(out) vi dec 20 100 1meg 1
let vn_out_uvrms = onoise_total*1e6
echo "vn_out_uvrms = $&vn_out_uvrms"
setplot previous
let nf = length(frequency)
let df = real(frequency[1,nf-1]) - real(frequency[0,nf-2])
let ps = onoise_n.xbq.xgm1.xm1.nsg13_lv_nmos^2 + onoise_n.xbq.xgm1.xm2.nsg13_lv_nmos^2
let vn_gm1_pair_uvrms = sqrt(mean((ps[0,nf-2] + ps[1,nf-1])*df/2)*(nf-1))*1e6
let ps = onoise_n.xbq.xgm1.xm3.nsg13_lv_pmos^2 + onoise_n.xbq.xgm1.xm4.nsg13_lv_pmos^2
let vn_gm1_mirror_uvrms = sqrt(mean((ps[0,nf-2] + ps[1,nf-1])*df/2)*(nf-1))*1e6
let ps = onoise_n.xbq.xgm2.xm1.nsg13_lv_nmos^2 + onoise_n.xbq.xgm2.xm2.nsg13_lv_nmos^2
let vn_gm2_pair_uvrms = sqrt(mean((ps[0,nf-2] + ps[1,nf-1])*df/2)*(nf-1))*1e6
let ps = onoise_n.xbq.xgm2.xm3.nsg13_lv_pmos^2 + onoise_n.xbq.xgm2.xm4.nsg13_lv_pmos^2
let vn_gm2_mirror_uvrms = sqrt(mean((ps[0,nf-2] + ps[1,nf-1])*df/2)*(nf-1))*1e6
let ps = onoise_n.xfo.xm1.nsg13_lv_nmos^2
let vn_follower_uvrms = sqrt(mean((ps[0,nf-2] + ps[1,nf-1])*df/2)*(nf-1))*1e6
let ps = onoise_n.xfo.xm2.nsg13_lv_nmos^2 + onoise_n.xds.nsg13_lv_nmos^2
let vn_sink_uvrms = sqrt(mean((ps[0,nf-2] + ps[1,nf-1])*df/2)*(nf-1))*1e6
let ps = onoise_n.xbq.xgm1.xm5a.nsg13_lv_nmos^2 + onoise_n.xbq.xgm1.xm5b.nsg13_lv_nmos^2
let ps = ps + onoise_n.xbq.xgm2.xm5a.nsg13_lv_nmos^2 + onoise_n.xbq.xgm2.xm5b.nsg13_lv_nmos^2
let vn_tails_uvrms = sqrt(mean((ps[0,nf-2] + ps[1,nf-1])*df/2)*(nf-1))*1e6
let ps = onoise_n.xri.nr1^2
let vn_source_uvrms = sqrt(mean((ps[0,nf-2] + ps[1,nf-1])*df/2)*(nf-1))*1e6
echo "vn_gm1_pair_uvrms = $&vn_gm1_pair_uvrms"
echo "vn_gm1_mirror_uvrms = $&vn_gm1_mirror_uvrms"
echo "vn_gm2_pair_uvrms = $&vn_gm2_pair_uvrms"
echo "vn_gm2_mirror_uvrms = $&vn_gm2_mirror_uvrms"
echo "vn_follower_uvrms = $&vn_follower_uvrms"
echo "vn_sink_uvrms = $&vn_sink_uvrms"
echo "vn_tails_uvrms = $&vn_tails_uvrms"
echo "vn_source_uvrms = $&vn_source_uvrms"

* 50 mV peak tone at 50 kHz over seven periods
alter vi ac = 0
tran 20n 140u 0 20n
meas tran idd_a avg i(vdd) from=60u to=140u
let idd_ua = -idd_a*1e6
echo "idd_ua = $&idd_ua"
fourier 50k v(out)

* the same last-period harmonics as fourier, kept as a figure
linearize v(out)
let np = length(time)
let ts = time[np-1001,np-2]
let vs = v(out)[np-1001,np-2]
let wt = 2*pi*50e3*ts
let h1 = sqrt(mean(vs*cos(wt))^2 + mean(vs*sin(wt))^2)
let hsum = 0
let k = 2
repeat 8
  let hsum = hsum + mean(vs*cos(k*wt))^2 + mean(vs*sin(k*wt))^2
  let k = k + 1
end
let thd_dbc = 10*log10(hsum) - 20*log10(h1)
echo "thd_dbc = $&thd_dbc"
.endc

.end
