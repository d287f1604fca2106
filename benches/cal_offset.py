#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# cal_offset.py : calibration with a known comparator shift
# ----------------------------------------------------------------------------
import calibration
import lowpass_bench as bench

# A DC source in series with the comparator's CA input moves the replica's
# decision at tt so that it flips half-way between codes 15 and 16, away
# from the design's own flip between 14 and 15. The search must then end on
# code 15. The source is a test fixture of this bench alone.
SHIFT_MV = -3.6
COMPARATOR = "xcompare  ca cb strobe"
TOP = bench.ROOT / "cells" / "namur_lowpass.spice"


def shifted_top(folder, source=TOP):
    """Copy of the top level with the shift ahead of the comparator."""
    text = source.read_text()
    if text.count(COMPARATOR) != 1:
        raise bench.BenchError(f"{source}: no single line '{COMPARATOR}' to shift")
    text = text.replace(COMPARATOR, f"vshift ca_shifted ca dc {SHIFT_MV * 1e-3:g}\n"
                                    f"xcompare  ca_shifted cb strobe")
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "namur_lowpass_shifted.spice"
    path.write_text(text)
    return path


def run():
    corner = bench.Corner()
    figures, _ = calibration.calibrate(corner, tones=False, top=shifted_top(corner.folder))
    bench.figure("shift_mv", SHIFT_MV)
    bench.figure("code", figures["code"])
    bench.figure("ca_first_start_mv", figures["ca_first_start_mv"])


if __name__ == "__main__":
    bench.main_guard(run)
