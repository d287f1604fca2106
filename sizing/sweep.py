# ----------------------------------------------------------------------------
# sweep.py : ngspice sweeps of sg13_lv_nmos and sg13_lv_pmos
# ----------------------------------------------------------------------------
"""Device tables at typical: drain current and small-signal figures over
gate voltage, for several lengths, drain voltages and source-bulk voltages."""

import csv
import os
import subprocess
from pathlib import Path

WIDTH_UM = 2.0
LENGTHS_UM = (0.5, 1.0, 2.0, 4.0, 8.0, 12.0)
DRAIN_V = (0.15, 0.3, 0.5)
SOURCE_BULK_V = (0.0, 0.2, 0.4)
GATE_STEP_V = 0.01
GATE_STOP_V = 0.75
TEMP_C = 27
COLUMNS = ["device", "w_um", "l_um", "vds", "vsb", "vgs", "id", "gm", "gds", "cgg", "gmb"]
QUANTITIES = ["ids", "gm", "gds", "cgg", "gmb"]
DEVICES = {"nmos": ("sg13_lv_nmos", "n.xm1.nsg13_lv_nmos", 1.0),
           "pmos": ("sg13_lv_pmos", "n.xm1.nsg13_lv_pmos", -1.0)}

SPICEINIT = """set num_threads=1
set ng_nomodcheck
osdi {pdk}/libs.tech/ngspice/osdi/psp103.osdi
osdi {pdk}/libs.tech/ngspice/osdi/r3_cmc.osdi
"""


class SweepError(RuntimeError):
    """A sweep that did not run or gave no table."""


def deck(device, length_um):
    model, instance, sign = DEVICES[device]
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    lines = [
        f"* {device} sweep, l = {length_um} um",
        f".lib {pdk}/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt",
        f".temp {TEMP_C}",
        "vg g 0 0",
        "vd d 0 0",
        "vb b 0 0",
        f"XM1 d g 0 b {model} w={WIDTH_UM}u l={length_um}u",
        ".control",
        "save " + " ".join(f"@{instance}[{name}]" for name in QUANTITIES),
    ]
    for vds in DRAIN_V:
        for vsb in SOURCE_BULK_V:
            tag = f"{device}_l{length_um:g}_d{vds:g}_b{vsb:g}"
            lines += [
                f"alter vd dc={sign * vds:g}",
                f"alter vb dc={-sign * vsb:g}",
                f"dc vg 0 {sign * GATE_STOP_V:g} {sign * GATE_STEP_V:g}",
                f"wrdata {tag}.txt " + " ".join(f"@{instance}[{name}]" for name in QUANTITIES),
            ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def run(folder):
    """Run every sweep in folder; returns the paths of the two tables."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    (folder / ".spiceinit").write_text(SPICEINIT.format(pdk=pdk))
    tables = {}
    for device in DEVICES:
        rows = []
        for length_um in LENGTHS_UM:
            name = f"sweep_{device}_l{length_um:g}"
            (folder / f"{name}.cir").write_text(deck(device, length_um))
            try:
                result = subprocess.run(["ngspice", "-b", f"{name}.cir"], cwd=folder,
                                        capture_output=True, text=True, timeout=300)
            except FileNotFoundError as error:
                raise SweepError("ngspice is not on PATH") from error
            if result.returncode != 0:
                raise SweepError(f"{name}: ngspice exit {result.returncode}")
            rows += collect(folder, device, length_um)
        path = folder / f"sweep_{device}.csv"
        with open(path, "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(COLUMNS)
            writer.writerows(rows)
        tables[device] = path
    return tables


def collect(folder, device, length_um):
    rows = []
    for vds in DRAIN_V:
        for vsb in SOURCE_BULK_V:
            path = folder / f"{device}_l{length_um:g}_d{vds:g}_b{vsb:g}.txt"
            if not path.exists():
                raise SweepError(f"{path.name}: sweep wrote no table")
            for line in open(path):
                fields = line.split()
                if not fields or not _number(fields[0]):
                    continue
                vgs = abs(float(fields[0]))
                ids, gm, gds, cgg, gmb = (float(fields[2 * k + 1]) for k in range(len(QUANTITIES)))
                current = ids
                if current <= 0 or vgs == 0:
                    continue
                rows.append([device, WIDTH_UM, length_um, vds, vsb, vgs,
                             current, gm, gds, cgg, gmb])
    return rows


def _number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True
