# ----------------------------------------------------------------------------
# verify.py : ngspice check of a sized biquad
# ----------------------------------------------------------------------------
import os
import subprocess
from pathlib import Path

CAP_DENSITY_F_PER_UM2 = 1.5e-15


def cap_side_um(picofarads):
    return (picofarads * 1e-12 / CAP_DENSITY_F_PER_UM2) ** 0.5


def deck(values):
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    models = pdk / "libs.tech/ngspice/models"
    v = values
    return f"""* sized biquad at typical
.lib {models}/cornerMOSlv.lib mos_tt
.lib {models}/cornerCAP.lib cap_typ
.temp 27
.subckt cell inp inn out vbn vdd vss
XM1 d1  inp cs vss sg13_lv_nmos w={v['w_pair']:.3f}u l={v['l_pair']:.3f}u
XM2 out inn cs vss sg13_lv_nmos w={v['w_pair']:.3f}u l={v['l_pair']:.3f}u
XM3 d1  d1  vdd vdd sg13_lv_pmos w={v['w_mirror']:.3f}u l={v['l_mirror']:.3f}u
XM4 out d1  vdd vdd sg13_lv_pmos w={v['w_mirror']:.3f}u l={v['l_mirror']:.3f}u
XM6 cs  vdd t   vss sg13_lv_nmos w=1u l=0.5u
XM5 t   vbn vss vss sg13_lv_nmos w={v['w_tail']:.3f}u l={v['l_tail']:.3f}u
.ends
vdd vdd 0 1.2
itail vdd vbn {v['i_tail']:.4f}u
XMS vbn vdd vt 0 sg13_lv_nmos w=1u l=0.5u
XMD vt vbn 0 0 sg13_lv_nmos w={v['w_tail']:.3f}u l={v['l_tail']:.3f}u
vin in 0 dc 0.7 ac 1
x1 in x m vbn vdd 0 cell
x2 m x x vbn vdd 0 cell
XC1 m 0 cap_cmim w={cap_side_um(v['c1']):.2f}u l={cap_side_um(v['c1']):.2f}u
XC2 x 0 cap_cmim w={cap_side_um(v['c2']):.2f}u l={cap_side_um(v['c2']):.2f}u
.control
op
let supply = -i(vdd)
ac dec 100 1k 10meg
let phase = cph(v(x)) * 180 / pi
meas ac f0 when phase=-90 cross=1
meas ac gain_f0 find vdb(x) at=f0
let q = 10^((gain_f0 - vdb(x)[0]) / 20)
echo "sim f0_khz $&f0"
echo "sim q $&q"
noise v(x) vin dec 40 100 1meg
setplot noise2
let noise_uv = onoise_total * 1e6
echo "sim noise_uvrms $&noise_uv"
setplot op1
echo "sim supply_ua $&supply"
.endc
.end
"""


def simulate(values, folder):
    """f0, Q, noise at x and the supply current of the two cells."""
    folder = Path(folder)
    (folder / "verify.cir").write_text(deck(values))
    result = subprocess.run(["ngspice", "-b", "verify.cir"], cwd=folder,
                            capture_output=True, text=True, timeout=300)
    found = {}
    for line in result.stdout.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] == "sim":
            found[fields[1]] = float(fields[2])
    needed = {"f0_khz", "q", "noise_uvrms", "supply_ua"}
    if result.returncode != 0 or not needed <= found.keys():
        raise RuntimeError(f"sized biquad did not simulate; see {folder / 'verify.cir'}")
    found["f0_khz"] /= 1e3
    found["supply_ua"] = found["supply_ua"] * 1e6 - values["i_tail"]
    return found
