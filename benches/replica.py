#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# replica.py : replica trial deck on the schematic or the extraction
# ----------------------------------------------------------------------------
import re
from pathlib import Path

import lowpass_bench as bench

DECK = bench.ROOT / "benches" / "replica.sp"
SCHEMATIC_PAIR = "xgm.xm1"
FIGURE = re.compile(r"^([a-z_][a-z0-9_]*) = (\S+)$")
OFFSET = re.compile(r"^alter @n\.xrep\.xgm\.xm1\.nsg13_lv_nmos\[delvto\] = (\S+)$", re.M)


def subcircuit(text, name):
    """Lines of one .subckt, continuation lines joined."""
    lines, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == name
            continue
        if inside and words[0].lower() == ".ends":
            return lines
        if inside:
            if words[0] == "+" and lines:
                lines[-1] += " " + " ".join(words[1:])
            else:
                lines.append(line.strip())
    raise bench.BenchError(f"the netlist has no subcircuit {name}")


def pair_fingers(netlist_text):
    """Names of the gm cell's XM1 inside the replica: the schematic's own
    path, or every extracted finger with its gate on gp between d1 and cs."""
    body = subcircuit(netlist_text, "replica")
    if any(line.split()[-1].lower() == "gm_cell" for line in body):
        return [SCHEMATIC_PAIR]
    fingers = []
    for line in body:
        words = [word.lower() for word in line.split()]
        if len(words) < 6 or "sg13_lv_nmos" not in words:
            continue
        drain, gate, source = words[1:4]
        if gate == "gp" and {drain, source} == {"xgm_d1", "xgm_cs"}:
            fingers.append(words[0])
    if not fingers:
        raise bench.BenchError("no finger of the gm cell's XM1 in the extracted replica")
    return fingers


def deck_for(corner, fingers):
    text = DECK.read_text()
    title, body = text.split("\n", 1)
    if not OFFSET.search(body):
        raise bench.BenchError(f"{DECK.name} has no offset trial on xgm.xm1")

    def spread(match):
        return "\n".join(f"alter @n.xrep.{finger}.nsg13_lv_nmos[delvto] = {match.group(1)}"
                         for finger in fingers)

    body = OFFSET.sub(spread, body)
    if fingers != [SCHEMATIC_PAIR]:
        # the extraction is flat: the cell's net xgm.cs is xgm_cs there
        body = body.replace("v(xrep.xgm.", "v(xrep.xgm_")
    return "\n".join([title, f".include {corner.header}", f".include {corner.netlist}", body])


def run():
    corner = bench.Corner()
    fingers = pair_fingers(Path(corner.netlist).read_text())
    log = bench.run_ngspice(corner, deck_for(corner, fingers), "replica")
    found = 0
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            print(line.strip())
            found += 1
    if not found:
        raise bench.BenchError("the replica deck printed no figure")


if __name__ == "__main__":
    bench.main_guard(run)
