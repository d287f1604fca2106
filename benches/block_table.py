#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# block_table.py : least saturation margin of each block bench
# ----------------------------------------------------------------------------
"""Reads the logs that `make blocks` leaves in build/blocks and prints, for
each block and corner, the least VDS - VDSAT - 4 U_T that its bench printed
and the devices that read below zero. A missing or unreadable log is an
error, never an empty cell."""
import re
import sys
from pathlib import Path

CORNERS = ("tt", "slow", "fast")
MARGIN = re.compile(r"^((?:sat|vdsat)_margin_[a-z0-9_]+)\s*=\s*(\S+)\s*$", re.M)

# The replica and comparator benches print VDS - VDSAT per device without the
# 4 U_T and their worst less 4 U_T as one figure (the comparator's tail is a
# switch and stays out of it), so that figure stands for them.
WORST = re.compile(r"^(vdsat_worst_over_4ut)\s*=\s*(\S+)\s*$", re.M)


def margins(log):
    text = log.read_text()
    found = {}
    for name, value in WORST.findall(text) or MARGIN.findall(text):
        try:
            found[name] = float(value)
        except ValueError:
            raise SystemExit(f"{log}: unparsed margin {name} = {value}")
    if not found:
        raise SystemExit(f"{log}: no saturation margin printed")
    return found


def device(name):
    if name == "vdsat_worst_over_4ut":
        return "worst"
    return re.sub(r"^(?:sat|vdsat)_margin_", "", name)


def main(root, blocks):
    print("| block | " + " | ".join(CORNERS) + " | below 4 U_T |")
    print("|---|" + "---|" * len(CORNERS) + "---|")
    for block in blocks:
        cells = []
        short = []
        for corner in CORNERS:
            # a deck leaves run.log, a command bench command.log
            folder = Path(root, f"{block}-{corner}", "spec")
            logs = sorted(folder.glob(f"*/{corner}/run.log")) or sorted(folder.glob(f"*/{corner}/command.log"))
            if len(logs) != 1:
                raise SystemExit(f"{root}/{block}-{corner}: expected one run.log or command.log, found {len(logs)}")
            found = margins(logs[0])
            least = min(found, key=found.get)
            cells.append(f"{found[least] * 1e3:.0f} mV ({device(least)})")
            short += [f"{device(name)} at {corner}" for name, value in found.items() if value < 0]
        print(f"| {block} | " + " | ".join(cells) + f" | {', '.join(short) or 'none'} |")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2:])
