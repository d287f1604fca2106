* ----------------------------------------------------------------------------
* ac.sp : small-signal response at the reset code
* ----------------------------------------------------------------------------
.include $ROOT/cells/namur_lowpass.spice
.option method=gear reltol=1e-4 rshunt=1e12

xdut in out vref clk rst_n done l_clk l_rst_n l_cmp
+ l_trim4 l_trim3 l_trim2 l_trim1 l_trim0 l_half
+ l_rst l_inta l_join l_intb l_strobe l_pd l_done vdd 0 namur_lowpass

* supplies and loads
vsupply vdd_src 0 dc {vdd}
rsupply vdd vdd_src 1
vvref   vref_src 0 dc {vref}
rref    vref vref_src 100
cload   out 0 2p
vin     in_src 0 dc {vcm} ac 1
rin     in in_src 1k
rclk    clk 0 1k
rrstn   rst_n 0 1k

* code 14, half cell on, calibration idle
rtrim4  l_trim4  0   1k
rtrim3  l_trim3  vdd 1k
rtrim2  l_trim2  vdd 1k
rtrim1  l_trim1  vdd 1k
rtrim0  l_trim0  0   1k
rhalf   l_half   vdd 1k
rrst    l_rst    0   1k
rinta   l_inta   0   1k
rjoin   l_join   0   1k
rintb   l_intb   0   1k
rstrobe l_strobe 0   1k
rpd     l_pd     vdd 1k
rdone   l_done   vdd 1k

.control
ac dec 40 1k 10meg
let gain = db(v(out))
let gain_x = db(v(xdut.x))
let reference = gain[0]
let peaking = vecmax(gain) - reference
meas ac f3db when vdb(out)=reference-3.0103 fall=1
let phase_x = cph(v(xdut.x)) * 180 / pi
meas ac f0 when phase_x=-90 cross=1
meas ac gain_f0 find gain_x at=f0
let q = 10^((gain_f0 - gain_x[0]) / 20)
let f3db_khz = f3db / 1000
let f0_khz = f0 / 1000
echo "peaking_db = $&peaking"
echo "f3db_khz = $&f3db_khz"
echo "f0_khz = $&f0_khz"
echo "q = $&q"
.endc
.end
