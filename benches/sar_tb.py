#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# sar_tb.py : SAR testbench in Icarus and against the model
# ----------------------------------------------------------------------------
import os
import re
import subprocess
import sys
from pathlib import Path

import lowpass_bench as bench
import measure
import sar_model

ROOT = Path(__file__).resolve().parent.parent


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "sar_tb"))
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "sar_tb.vvp"
    try:
        subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "benches" / "sar_tb.sv"),
                        str(ROOT / "rtl" / "sar_cal.sv")], check=True, capture_output=True,
                       text=True, timeout=120)
        result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=600)
    except FileNotFoundError as error:
        print(f"sar_tb: {error.filename} is not on PATH", file=sys.stderr)
        return 1
    except subprocess.CalledProcessError as error:
        print(f"sar_tb: compile failed\n{error.stderr}", file=sys.stderr)
        return 1
    except subprocess.TimeoutExpired:
        print("sar_tb: simulation ran past its limit", file=sys.stderr)
        return 1

    (folder / "sar_tb.log").write_text(result.stdout + result.stderr)
    found = re.findall(r"^failures = (\d+)$", result.stdout, re.MULTILINE)
    if result.returncode != 0 or len(found) != 1:
        print(f"sar_tb: no failure count in the log (exit {result.returncode})", file=sys.stderr)
        return 1
    for line in result.stdout.splitlines():
        if line.startswith("FAIL"):
            print(line.replace("=", ":"))

    # the same logic in d_cosim against the model
    try:
        model_failures, lines = sar_model.run(folder / "model")
    except (bench.BenchError, measure.MeasureError) as error:
        print(f"sar_tb: model co-simulation failed: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line.replace("=", ":"))
    print(f"failures = {int(found[0]) + model_failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
