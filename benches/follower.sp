follower testbench

* ----------------------------------------------------------------------------
* follower.sp : output pole, headroom and level shift of follower
* ----------------------------------------------------------------------------

* supplies, bench fixtures on their own source
vdd   vdd  0  {vdd}
vdf   vdf  0  {vdd}
vss   vss  0  0

* sink bias, 0.21 uA into the line diode
ibs   vdf  vbs  0.21u
xds   vbs  vbs  vss  vss  sg13_lv_nmos w=1u l=8u

* input through the source impedance
vi    si   0  {vcm}  ac 1
xri   si   in  vss  rppd w=0.5u l=10u b=0

* device under test with the output load
xdut  in   out  vbs  vdd  vss  follower
cl    out  0  2p

* headroom, VDS - 4 U_T
bm1   m1  0  v = v(vdd) - v(out) - 4*8.617e-5*(temper+273.15)
bm2   m2  0  v = v(out) - 4*8.617e-5*(temper+273.15)
bmd   md  0  v = v(vbs) - 4*8.617e-5*(temper+273.15)
but   ut4 0  v = 4*8.617e-5*(temper+273.15)

.control
op
let shift_mv = (v(in) - v(out))*1e3
let isink_ua = -i(vdd)*1e6
echo "shift_mv = $&shift_mv"
echo "isink_ua = $&isink_ua"
echo "vds_margin_m1 = $&v(m1)"
echo "vds_margin_m2 = $&v(m2)"
echo "vds_margin_diode = $&v(md)"

* saturation margins, VDS - VDSAT less 4 U_T
let four_ut = v(ut4)
let sat_m1 = @n.xdut.xm1.nsg13_lv_nmos[vds] - @n.xdut.xm1.nsg13_lv_nmos[vdss] - four_ut
let sat_m2 = @n.xdut.xm2.nsg13_lv_nmos[vds] - @n.xdut.xm2.nsg13_lv_nmos[vdss] - four_ut
echo "sat_margin_m1 = $&sat_m1"
echo "sat_margin_m2 = $&sat_m2"

ac dec 40 1k 1g
let gain = abs(v(out))
let gain_3db = gain[0]/sqrt(2)
let gain_dc = gain[0]
meas ac pole_hz when gain=gain_3db fall=1
let pole_mhz = pole_hz/1e6
echo "gain_dc = $&gain_dc"
echo "pole_mhz = $&pole_mhz"
.endc

.end
