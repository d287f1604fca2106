core testbench

* ----------------------------------------------------------------------------
* core.sp : peaking of the drawn biquad core with follower and load
* ----------------------------------------------------------------------------

* supplies, bench fixtures on their own source
vdd   vdd  0  {vdd}
vdf   vdf  0  {vdd}
vss   vss  0  0

.option method=gear reltol=1e-4

* tail bias, 2.2 uA into a copy of the line diode stack
ib    vdf  vbn  2.2u
xsw   vbn  vdf  tb   vss  sg13_lv_nmos w=1u l=0.5u
xtlA  tb   vbn  tb_s vss  sg13_lv_nmos w=10u l=4u
xtlB  tb_s vbn  vss  vss  sg13_lv_nmos w=10u l=4u

* follower sink bias, 0.21 uA into its line diode
ibs   vdf  vbs  0.21u
xds   vbs  vbs  vss  vss  sg13_lv_nmos w=1u l=8u

* input through the source impedance
vi    si   0  dc {vcm} ac 1
xri   si   in  vss  rppd w=0.5u l=10u b=0

* follower, not drawn, with its estimated wire load
.include $ROOT/cells/follower.spice

* core, follower and load
xdut  in   x    vbn  vdd  vss  biquad
xfo   x    out  vbs  vdd  vss  follower
cl    out  0    2p

.control
ac dec 100 1k 10meg
let gain = abs(v(out))
let peaking_db = 20*log10(vecmax(gain)/gain[0])
let gain_3db = gain[0]/sqrt(2)
meas ac f3db_hz when gain=gain_3db fall=1
let f3db_khz = f3db_hz/1e3

* Q from node x, its gain where the phase crosses -90 degrees over its 1 kHz gain
let phase_x = cph(v(x)) * 180/pi
let gain_x = abs(v(x))
meas ac f0_hz when phase_x=-90 fall=1
meas ac gain_f0 find gain_x at=f0_hz
let q = gain_f0/gain_x[0]
let f0_khz = f0_hz/1e3
echo "peaking_db = $&peaking_db"
echo "f3db_khz = $&f3db_khz"
echo "f0_khz = $&f0_khz"
echo "q = $&q"
.endc

.end
