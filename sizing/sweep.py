# ----------------------------------------------------------------------------
# sweep.py : ngspice sweeps of sg13_lv_nmos and sg13_lv_pmos
# ----------------------------------------------------------------------------
"""Device tables: drain current, small-signal figures, capacitances and
drain noise over gate voltage, for lengths inside the kit model's valid
range, several drain voltages and source-bulk voltages. Typical gives the
models, and the fast and slow corners the gm, VGS and VDSAT that the limits
there need."""

import csv
import os
import subprocess
from pathlib import Path

LENGTHS_UM     = (0.5, 0.7, 1.0, 1.4, 2.0, 2.8, 4.0, 5.6, 8.0, 10.0)
DRAIN_V        = (0.15, 0.3, 0.5)
SOURCE_BULK_V  = (0.0, 0.2, 0.4, 0.6)
GATE_STEP_V    = 0.01
GATE_STOP_V    = 0.75
NOISE_LOW_HZ   = 100
NOISE_HIGH_HZ  = 1e6

# corner code in the table, kit section, temperature
CORNERS = {"tt":   (0, "mos_tt", 27),
           "fast": (1, "mos_ff", 105),
           "slow": (-1, "mos_ss", -40)}

COLUMNS = ["device", "corner", "w_um", "l_um", "vds", "vsb", "vgs", "id", "gm", "gds", "cgg", "gmb",
           "cgs", "cdg", "cov", "cj", "vdsat", "sth", "sfl"]
QUANTITIES = ["ids", "gm", "gds", "cgg", "gmb", "cgs", "cdg", "cgdol", "cjd", "vdss"]

# Each kind is swept at the finger width of the device that its models
# serve most: the pair's 2 um and the mirror's 7.5 um fingers.
DEVICES = {"nmos": ("sg13_lv_nmos", "n.xm1.nsg13_lv_nmos", 1.0, 2.0),
           "pmos": ("sg13_lv_pmos", "n.xm1.nsg13_lv_pmos", -1.0, 7.5)}

SPICEINIT = """set num_threads=1
set ng_nomodcheck
osdi {pdk}/libs.tech/ngspice/osdi/psp103.osdi
osdi {pdk}/libs.tech/ngspice/osdi/r3_cmc.osdi
"""


def write_spiceinit(folder):
    """ngspice start-up file in folder: one thread and the kit's OSDI models."""
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    (Path(folder) / ".spiceinit").write_text(SPICEINIT.format(pdk=pdk))


class SweepError(RuntimeError):
    """A sweep that did not run or gave no table."""


def gate_points():
    count = round(GATE_STOP_V / GATE_STEP_V)
    return [round(k * GATE_STEP_V, 6) for k in range(1, count + 1)]


def tag(device, corner, length_um, vds, vsb):
    return f"{device}_{corner}_l{length_um:g}_d{vds:g}_b{vsb:g}"


def deck(device, corner, length_um):
    model, instance, sign, width_um = DEVICES[device]
    _, section, temp_c = CORNERS[corner]
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    vectors = " ".join(f"@{instance}[{name}]" for name in QUANTITIES)
    lines = [
        f"* {device} sweep, {corner}, l = {length_um} um",
        f".lib {pdk}/libs.tech/ngspice/models/cornerMOSlv.lib {section}",
        f".temp {temp_c}",
        "vg g 0 dc 0 ac 1",
        "vd d 0 0",
        "vb b 0 0",
        "hsense sense 0 vd 1",
        f"XM1 d g 0 b {model} w={width_um}u l={length_um}u",
        ".control",
        "set appendwrite",
    ]
    gates = " ".join(f"{sign * v:g}" for v in gate_points())
    for vds in DRAIN_V:
        for vsb in SOURCE_BULK_V:
            name = tag(device, corner, length_um, vds, vsb)
            lines += [
                f"alter vd dc={sign * vds:g}",
                f"alter vb dc={-sign * vsb:g}",
                f"save {vectors}",
                f"dc vg 0 {sign * GATE_STOP_V:g} {sign * GATE_STEP_V:g}",
                f"wrdata {name}.txt {vectors}",
                "destroy all",
                "delete all",
                # drain noise into the drain source, read through a noiseless transresistance
                f"foreach gate {gates}",
                "  alter vg dc=$gate",
                f"  noise v(sense) vg dec 1 {NOISE_LOW_HZ:g} {NOISE_HIGH_HZ:g}",
                "  setplot previous",
                f"  wrdata {name}_noise.txt onoise_spectrum",
                "  destroy all",
                "end",
            ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def run(folder):
    """Run every sweep in folder; returns the paths of the two tables."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    tables = {}
    for device in DEVICES:
        rows = []
        for corner in CORNERS:
            for length_um in LENGTHS_UM:
                name = f"sweep_{device}_{corner}_l{length_um:g}"
                for old in folder.glob(f"{device}_{corner}_l{length_um:g}_*.txt"):
                    old.unlink()
                (folder / f"{name}.cir").write_text(deck(device, corner, length_um))
                try:
                    result = subprocess.run(["ngspice", "-b", f"{name}.cir"], cwd=folder,
                                            capture_output=True, text=True, timeout=600)
                except FileNotFoundError as error:
                    raise SweepError("ngspice is not on PATH") from error
                if result.returncode != 0:
                    raise SweepError(f"{name}: ngspice exit {result.returncode}")
                rows += collect(folder, device, corner, length_um)
        path = folder / f"sweep_{device}.csv"
        with open(path, "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(COLUMNS)
            writer.writerows(rows)
        tables[device] = path
    return tables


def read_noise(path):
    """Drain noise per gate point: white PSD at the high frequency and the
    flicker coefficient S f at the low one (A^2/Hz and A^2)."""
    if not path.exists():
        raise SweepError(f"{path.name}: sweep wrote no noise table")
    spectra = {}
    points = []
    for line in open(path):
        fields = line.split()
        if len(fields) != 2 or not _number(fields[0]):
            continue
        frequency, density = float(fields[0]), float(fields[1])
        if frequency <= NOISE_LOW_HZ * 1.001 and spectra:
            points.append(spectra)
            spectra = {}
        spectra[frequency] = density ** 2
    if spectra:
        points.append(spectra)
    result = []
    for spectra in points:
        white = spectra[max(spectra)]
        low = min(spectra)
        result.append((white, (spectra[low] - white) * low))
    if len(result) != len(gate_points()):
        raise SweepError(f"{path.name}: {len(result)} noise points for {len(gate_points())} gate points")
    return result


def collect(folder, device, corner, length_um):
    width_um = DEVICES[device][3]
    code = CORNERS[corner][0]
    rows = []
    for vds in DRAIN_V:
        for vsb in SOURCE_BULK_V:
            name = tag(device, corner, length_um, vds, vsb)
            path = folder / f"{name}.txt"
            if not path.exists():
                raise SweepError(f"{path.name}: sweep wrote no table")
            noise = dict(zip(gate_points(), read_noise(folder / f"{name}_noise.txt")))
            for line in open(path):
                fields = line.split()
                if not fields or not _number(fields[0]):
                    continue
                vgs = round(abs(float(fields[0])), 6)
                values = [float(fields[2 * k + 1]) for k in range(len(QUANTITIES))]
                current, gm, gds, cgg, gmb, cgs, cdg, cov, cj, vdsat = values
                if current <= 0 or vgs not in noise:
                    continue
                white, flicker = noise[vgs]
                rows.append([device, code, width_um, length_um, vds, vsb, vgs, current, gm, gds, cgg, gmb,
                             cgs, cdg, cov, cj, abs(vdsat), white, flicker])
    return rows


def _number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True
