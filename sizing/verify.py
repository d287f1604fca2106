# ----------------------------------------------------------------------------
# verify.py : ngspice check of a sized biquad
# ----------------------------------------------------------------------------
import math
import os
import subprocess
from pathlib import Path

import sweep

CAP_DENSITY_F_PER_UM2 = 1.5e-15
SWITCH = "w=1u l=0.5u"


def cap_side_um(picofarads):
    return (picofarads * 1e-12 / CAP_DENSITY_F_PER_UM2) ** 0.5


def device(name, drain, gate, source, bulk, model, width, length, fingers, segments):
    """A device as series segments on one gate, each in fingers."""
    nodes = [drain] + [f"{name.lower()}_{k}" for k in range(1, segments)] + [source]
    finger = f" ng={fingers}" if fingers > 1 else ""
    lines = []
    for k in range(segments):
        suffix = chr(ord("A") + k) if segments > 1 else ""
        lines.append(f"{name}{suffix} {nodes[k]} {gate} {nodes[k + 1]} {bulk} {model} "
                     f"w={width:.3f}u l={length / segments:.3f}u{finger}")
    return lines


def deck(design):
    """design: widths, lengths (um), currents (uA), drawn C1 and C2 (pF),
    fingers and segments per device, wire loads (F) and the sink."""
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    models = pdk / "libs.tech/ngspice/models"
    size = design["sizes"]
    wire = design["wires"]

    def mos(name, drain, gate, source, bulk, part):
        kind = "sg13_lv_pmos" if part == "mirror" else "sg13_lv_nmos"
        width, length, fingers, segments = size[part]
        return device(name, drain, gate, source, bulk, kind, width, length, fingers, segments)

    lines = [
        "* sized biquad at typical",
        f".lib {models}/cornerMOSlv.lib mos_tt",
        f".lib {models}/cornerCAP.lib cap_typ",
        ".temp 27",
        "",
        ".subckt cell inp inn out vbn vdd vss",
        *mos("XM1", "d1", "inp", "cs", "vss", "pair"),
        *mos("XM2", "out", "inn", "cs", "vss", "pair"),
        *mos("XM3", "d1", "d1", "vdd", "vdd", "mirror"),
        *mos("XM4", "out", "d1", "vdd", "vdd", "mirror"),
        f"XM6 cs vdd t vss sg13_lv_nmos {SWITCH}",
        *mos("XM5", "t", "vbn", "vss", "vss", "tail"),
        f"XCW d1 vss cparasitic c={wire['d1']:.4g}",
        ".ends",
        "",
        ".subckt buffer in out vbs vdd vss",
        *mos("XM1", "vdd", "in", "out", "vss", "follower"),
        *mos("XM2", "out", "vbs", "vss", "vss", "sink"),
        f"XCW out vss cparasitic c={wire['out']:.4g}",
        ".ends",
        "",
        "* supplies, bias fixtures on their own source",
        "vdd vdd 0 1.2",
        "vdf vdf 0 1.2",
        f"itail vdf vbn {design['i_tail']:.5f}u",
        f"XMS vbn vdf vt 0 sg13_lv_nmos {SWITCH}",
        *mos("XMD", "vt", "vbn", "0", "0", "tail"),
        f"isink vdf vbs {design['i_follower']:.5f}u",
        *mos("XMK", "vbs", "vbs", "0", "0", "sink"),
        "",
        "* filter, follower and load",
        "vin in 0 dc 0.7 ac 1",
        "x1 in x m vbn vdd 0 cell",
        "x2 m x x vbn vdd 0 cell",
        f"XC1 m 0 cap_cmim w={cap_side_um(design['c1']):.3f}u l={cap_side_um(design['c1']):.3f}u",
        f"XC2 x 0 cap_cmim w={cap_side_um(design['c2']):.3f}u l={cap_side_um(design['c2']):.3f}u",
        f"XCWM m 0 cparasitic c={wire['m'] - wire['mx']:.4g}",
        f"XCWX x 0 cparasitic c={wire['x'] - wire['mx']:.4g}",
        f"XCWB m x cparasitic c={wire['mx']:.4g}",
        "xf x out vbs vdd 0 buffer",
        "cl out 0 2p",
        "",
        ".control",
        "op",
        "let supply = -i(vdd)",
        "ac dec 200 1k 10meg",
        "let phase = cph(v(x)) * 180 / pi",
        "meas ac f0 when phase=-90 cross=1",
        "meas ac gain_f0 find vdb(x) at=f0",
        "let q = 10^((gain_f0 - vdb(x)[0]) / 20)",
        'echo "sim f0_khz $&f0"',
        'echo "sim q $&q"',
        "noise v(x) vin dec 100 100 1meg",
        "setplot noise2",
        "let noise_uv = onoise_total * 1e6",
        'echo "sim noise_uvrms $&noise_uv"',
        "setplot op1",
        'echo "sim supply_ua $&supply"',
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def simulate(design, folder, name="verify"):
    """f0, Q, noise at x and the supply current of the two cells and the follower."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    # The sweeps may have run elsewhere, from tables given on the command line.
    sweep.write_spiceinit(folder)
    (folder / f"{name}.cir").write_text(deck(design))
    result = subprocess.run(["ngspice", "-b", f"{name}.cir"], cwd=folder,
                            capture_output=True, text=True, timeout=300)
    found = {}
    for line in result.stdout.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] == "sim":
            try:
                found[fields[1]] = float(fields[2])
            except ValueError:
                continue
    needed = {"f0_khz", "q", "noise_uvrms", "supply_ua"}
    if result.returncode != 0 or not needed <= found.keys() or not all(map(math.isfinite, found.values())):
        raise RuntimeError(f"sized biquad did not simulate; see {folder / f'{name}.cir'}")
    found["f0_khz"] /= 1e3
    found["supply_ua"] *= 1e6
    return found
