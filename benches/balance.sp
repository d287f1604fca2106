balance bench
* ----------------------------------------------------------------------------
* balance.sp : node totals of CA and CB in their integration states
* ----------------------------------------------------------------------------

* rshunt puts 10 pA/V on every node, so the divider's inner nodes find
* their operating point at -40 C.
.options method=gear reltol=1e-4 rshunt=1e11

* ----------------------------------------------------------------------------
* Supplies, bias and phases
* ----------------------------------------------------------------------------
Vdd   vdd    0 {vdd}
Vref  vref_s 0 {vref}
Rref  vref_s vref 10

* tail stack copy, diode-connected, at the design tail current
Vbs   vbsup 0 {vdd}
Ib    vbsup vbn 2.17u
XMF6  vbn   vbsup tf  0 sg13_lv_nmos w=1u l=0.5u
XMF5A tf vbn tf_s 0 sg13_lv_nmos w=10u l=4u
XMF5B tf_s vbn 0 0 sg13_lv_nmos w=10u l=4u

* CA's state first: inta high, CB held on r_mid
Vpd   pd    0 dc 0
Vrst  rst   0 dc 0
Vinta inta  0 dc {vdd}
Vjoin join  0 dc 0
Vintb intb  0 dc 0

* ----------------------------------------------------------------------------
* Replica and probes
* ----------------------------------------------------------------------------
* Each probe holds its node at the window centre through 100 kohm and
* injects 1 A of AC, so the node total is the imaginary part of 1/v.
XREP vref rst inta join intb pd out_a out_b vbn vdd 0 replica
XLA  out_a 0 cparasitic c=10f
XLB  out_b 0 cparasitic c=10f

Iprba 0 out_a dc 0 ac 1
Rprba out_a prba 100k
Vprba prba 0 {vref*594/720}
Iprbb 0 out_b dc 0 ac 0
Rprbb out_b prbb 1e15
Vprbb prbb 0 {vref*594/720}

.control
op
let supply = v(vdd)
set supply = "$&supply"
ac lin 1 100k 100k
let ca = imag(1/v(out_a))/(2*pi*100e3)
set ca = "$&ca"

alter iprba acmag = 0
alter rprba = 1e15
alter iprbb acmag = 1
alter rprbb = 100k
alter vinta dc = 0
alter vintb dc = $supply
ac lin 1 100k 100k
let cb = imag(1/v(out_b))/(2*pi*100e3)

let ca = $ca
let ca_pf = ca*1e12
let cb_pf = cb*1e12
let cb_ca_pct = (cb/ca - 1)*100
echo "ca_pf = $&ca_pf"
echo "cb_pf = $&cb_pf"
echo "cb_ca_pct = $&cb_ca_pct"
.endc

.end
