#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# noise.py : output noise at the trimmed code
# ----------------------------------------------------------------------------
import re

import lowpass_bench as bench
import measure

BAND_HZ = (100.0, 1e6)
LISTED = 6


def noise_deck(corner, code):
    deck = bench.ac_deck(corner, [code], "output noise at the trimmed code")
    control = "\n".join([
        ".control",
        f"noise v(out) vin dec 40 {BAND_HZ[0]:g} {BAND_HZ[1]:g} 1",
        "setplot noise1",
        "wrdata noise_total.txt onoise_spectrum",
        "setplot noise2",
        "print all > noise_parts.txt",
        ".endc",
        ".end",
        "",
    ])
    return deck[:deck.index(".control")] + control


def contributions(path):
    """Integrated output noise of each device, largest first, in V rms."""
    parts = {}
    pattern = re.compile(r"^(onoise_[^\s=]+)\s*=\s*([-+0-9.eE]+)")
    for line in open(path):
        match = pattern.match(line.strip())
        if match and match.group(1) != "onoise_total":
            parts[match.group(1)[len("onoise_"):]] = float(match.group(2))
    if not parts:
        raise measure.MeasureError(f"{path}: no per-device noise listed")
    return sorted(parts.items(), key=lambda item: -item[1])


def run():
    corner = bench.Corner()
    code, _ = bench.trim_search(corner)
    bench.run_ngspice(corner, noise_deck(corner, code), "noise")

    table = measure.read_table(corner.folder / "noise_total.txt", ["density"])
    total = measure.rms_noise(table["scale"], table["density"], *BAND_HZ)

    bench.figure("code", code)
    bench.figure("vn_out_uvrms", total * 1e6)
    for rank, (name, value) in enumerate(contributions(corner.folder / "noise_parts.txt")[:LISTED], 1):
        print(f"noise part {rank}: {name} {value * 1e6:.2f} uVrms")


if __name__ == "__main__":
    bench.main_guard(run)
