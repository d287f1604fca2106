gm_cell testbench

* ----------------------------------------------------------------------------
* gm_cell.sp : transconductance, mirror pole and headroom of gm_cell
* ----------------------------------------------------------------------------

* supplies, bench fixtures on their own source
vdd   vdd  0  {vdd}
vdf   vdf  0  {vdd}
vss   vss  0  0

* tail bias, ideal current into a copy of the tail stack
ib    vdf  vbn  2u
xsw   vbn  vdf  tb   vss  sg13_lv_nmos w=1u l=0.5u
xtlA  tb   vbn  tb_s vss  sg13_lv_nmos w=10u l=4u
xtlB  tb_s vbn  vss  vss  sg13_lv_nmos w=10u l=4u

* differential input through the source impedance
vip   sp   0  {vcm}  ac 0.5
vin   sn   0  {vcm}  ac 0.5 180
xrp   sp   inp  vss  rppd w=0.5u l=10u b=0
xrn   sn   inn  vss  rppd w=0.5u l=10u b=0

* device under test, output held at the common mode
xdut  inp  inn  out  vbn  vdd  vdd  vss  gm_cell
vo    out  0  {vcm}  ac 0

* headroom, VDS - 4 U_T
bm1   m1  0  v = v(xdut.d1) - v(xdut.cs) - 4*8.617e-5*(temper+273.15)
bm2   m2  0  v = v(out) - v(xdut.cs) - 4*8.617e-5*(temper+273.15)
bm3   m3  0  v = v(vdd) - v(xdut.d1) - 4*8.617e-5*(temper+273.15)
bm4   m4  0  v = v(vdd) - v(out) - 4*8.617e-5*(temper+273.15)
bm5   m5  0  v = v(xdut.t) - 4*8.617e-5*(temper+273.15)
but   ut4 0  v = 4*8.617e-5*(temper+273.15)

.control
let itail = 2u
let loops = 0

* tail current for gm = 13.3 uS, bounded power-law steps
while loops < 8
  alter ib dc = $&itail
  ac dec 40 1k 100meg
  let gmnow = abs(i(vo)[0])
  if abs(gmnow/13.3e-6 - 1) < 1e-3
    break
  end
  let itail = itail * (13.3e-6/gmnow)^1.25
  let loops = loops + 1
end

* mirror pole at the diode node, effective pole from the lag at 500 kHz
let vd1 = abs(v(xdut.d1))
let vd1_3db = vd1[0]/sqrt(2)
meas ac mirror_pole_hz when vd1=vd1_3db fall=1
let lag = cph(i(vo)) - cph(i(vo)[0])
meas ac lag_500k find lag at=500k
let gm_us = gmnow*1e6
let itail_ua = itail*1e6
let fm_mhz = mirror_pole_hz/1e6
let fm_eff_mhz = -0.5/(2*lag_500k)
echo "gm_us = $&gm_us"
echo "itail_ua = $&itail_ua"
echo "fm_mhz = $&fm_mhz"
echo "fm_eff_mhz = $&fm_eff_mhz"

* output resistance, inputs quiet
alter vip ac = 0
alter vin ac = 0
alter vo ac = 1
ac lin 1 100 100
let rout_mohm = 1/abs(i(vo))/1e6
echo "rout_mohm = $&rout_mohm"

* headroom and supply
op
let vgs_pair = v(inp) - v(xdut.cs)
let idd_ua = -i(vdd)*1e6
echo "vgs_pair = $&vgs_pair"
echo "idd_ua = $&idd_ua"
echo "vds_margin_m1 = $&v(m1)"
echo "vds_margin_m2 = $&v(m2)"
echo "vds_margin_m3 = $&v(m3)"
echo "vds_margin_m4 = $&v(m4)"
echo "vds_margin_m5 = $&v(m5)"

* saturation margin VDS - VDSAT from the model, less 4 U_T
* A stack on one gate saturates at its top segment, so M5 is read at M5A.
let four_ut = v(ut4)
let sat_m1 = @n.xdut.xm1.nsg13_lv_nmos[vds] - @n.xdut.xm1.nsg13_lv_nmos[vdss] - four_ut
let sat_m2 = @n.xdut.xm2.nsg13_lv_nmos[vds] - @n.xdut.xm2.nsg13_lv_nmos[vdss] - four_ut
let sat_m3 = abs(@n.xdut.xm3.nsg13_lv_pmos[vds]) - abs(@n.xdut.xm3.nsg13_lv_pmos[vdss]) - four_ut
let sat_m4 = abs(@n.xdut.xm4.nsg13_lv_pmos[vds]) - abs(@n.xdut.xm4.nsg13_lv_pmos[vdss]) - four_ut
let sat_m5 = @n.xdut.xm5a.nsg13_lv_nmos[vds] - @n.xdut.xm5a.nsg13_lv_nmos[vdss] - four_ut
echo "sat_margin_m1 = $&sat_m1"
echo "sat_margin_m2 = $&sat_m2"
echo "sat_margin_m3 = $&sat_m3"
echo "sat_margin_m4 = $&sat_m4"
echo "sat_margin_m5 = $&sat_m5"
.endc

.end
