#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# devices.py : MOS finger sizes against the model's valid range
# ----------------------------------------------------------------------------
import re
import sys
from pathlib import Path

MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
LENGTH_UM = (0.13, 10.0)
FINGER_WIDTH_UM = (0.15, 10.0)
SCALE = {"": 1e6, "m": 1e3, "u": 1.0, "n": 1e-3, "p": 1e-6}


class NetlistError(ValueError):
    """A device line that cannot be read."""


def micrometres(text):
    match = re.fullmatch(r"([0-9.]+(?:e[+-]?[0-9]+)?)(meg|[munp]?)", text.lower())
    if not match or match.group(2) == "meg":
        raise NetlistError(f"size {text!r} is not a length")
    return float(match.group(1)) * SCALE[match.group(2)]


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def devices(text, source="netlist"):
    """Every lv MOS of a netlist as (subcircuit, name, finger W, L) in um."""
    found = []
    subcircuit = ""
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            subcircuit = words[1]
            continue
        if keyword == ".ends":
            subcircuit = ""
            continue
        if not keyword.startswith("x"):
            continue
        model = next((word for word in words if "=" not in word and word in MODELS), None)
        if model is None:
            continue
        sizes = dict(word.split("=", 1) for word in words if "=" in word)
        try:
            width = micrometres(sizes["w"])
            length = micrometres(sizes["l"])
            fingers = int(sizes.get("ng", "1"))
        except KeyError as error:
            raise NetlistError(f"{source}: {words[0]} has no {error.args[0]}") from error
        except ValueError as error:
            raise NetlistError(f"{source}: {words[0]}: {error}") from error
        if fingers < 1:
            raise NetlistError(f"{source}: {words[0]} has {fingers} fingers")
        found.append((subcircuit, words[0], width / fingers, length))
    return found


def outside(device):
    _, _, finger, length = device
    return not (LENGTH_UM[0] <= length <= LENGTH_UM[1]
                and FINGER_WIDTH_UM[0] <= finger <= FINGER_WIDTH_UM[1])


def main(paths):
    bad = 0
    print(f"{'file':24} {'subcircuit':14} {'device':8} {'W/finger':>9} {'L':>7}")
    for path in paths:
        for device in devices(Path(path).read_text(), path):
            flag = "  outside" if outside(device) else ""
            bad += bool(flag)
            print(f"{Path(path).name:24} {device[0]:14} {device[1]:8} {device[2]:9.3f} {device[3]:7.3f}{flag}")
    print(f"devices_outside_range = {bad}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:] or sorted(str(path) for path in Path("cells").glob("*.spice"))))
