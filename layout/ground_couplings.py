#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# ground_couplings.py : move small coupling capacitors of an extraction to ground
# ----------------------------------------------------------------------------
"""Rewrites a netlist from `signoff extract` so that every coupling capacitor
below the threshold between two unlabelled nets (Magic's net_ names, the
divider's inner nodes) becomes one capacitor of the same value from each net
to ground. Couplings that touch a labelled net are kept. Every net keeps its
total capacitance and every device is left as extracted. A line that is not
understood stops the script."""
import argparse
import sys

GROUND = "vss"
UNLABELLED = "net_"


def parse_farads(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}
    text = text.lower()
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text)


def ground_couplings(lines, threshold):
    out = []
    moved = 0
    for line in lines:
        fields = line.split()
        if not fields or fields[0][0] not in "Cc":
            out.append(line)
            continue
        if len(fields) != 4:
            raise ValueError(f"capacitor line not understood: {line.rstrip()}")
        name, node_a, node_b, value = fields
        farads = parse_farads(value)
        labelled = not (node_a.startswith(UNLABELLED) and node_b.startswith(UNLABELLED))
        if labelled or farads >= threshold:
            out.append(line)
            continue
        out.append(f"{name}a {node_a} {GROUND} {farads:.6g}\n")
        out.append(f"{name}b {node_b} {GROUND} {farads:.6g}\n")
        moved += 1
    return out, moved


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist")
    parser.add_argument("out")
    parser.add_argument("--below", type=float, default=0.1e-15, help="threshold in farads")
    args = parser.parse_args()

    with open(args.netlist) as source:
        lines = source.readlines()
    out, moved = ground_couplings(lines, args.below)
    with open(args.out, "w") as target:
        target.write(f"* {args.netlist} with {moved} couplings under {args.below:g} F "
                     "moved to ground, written by layout/ground_couplings.py\n")
        target.writelines(out)
    print(f"{args.out}: {moved} couplings under {args.below:g} F moved to ground")
    if moved == 0:
        sys.exit("no coupling moved: the netlist is not the extraction expected")


if __name__ == "__main__":
    main()
