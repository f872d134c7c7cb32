#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# run.py   logic bench and reset test of sar_trim in Icarus
# ---------------------------------------------------------------------------

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT    = Path(__file__).absolute().parents[2]
BENCHES = ROOT / "benches" / "logic"
RTL     = ROOT / "rtl" / "sar_trim.sv"

# Top module, source and the figure that it prints
RUNS = [
    ("sar_trim_bench", "sar_trim_bench.sv", "bench_failures"),
    ("reset_test",     "reset_test.sv",     "reset_unknowns"),
]

RUN_LIMIT = 300
DETAILS   = 10


class RunError(Exception):
    pass


def call(command, log, folder):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                                timeout=RUN_LIMIT)
    except subprocess.TimeoutExpired:
        raise RunError(f"{command[0]} ran past {RUN_LIMIT} s")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RunError(f"{command[0]} exited with {result.returncode}, see {log}\n"
                       + result.stdout + result.stderr)
    return result.stdout


def simulate(top, source, figure, rtl, folder):
    image = folder / f"{top}.vvp"
    image.unlink(missing_ok=True)

    # The bench comes first, so that sar_trim takes its timescale
    call(["iverilog", "-g2012", "-s", top, "-o", str(image), str(BENCHES / source), str(rtl)],
         folder / f"{top}_compile.log", folder)
    output = call(["vvp", "-n", str(image)], folder / f"{top}.log", folder)

    # Exactly one figure line, and nothing else that starts with its name
    lines  = [line.strip() for line in output.splitlines() if line.strip().startswith(figure)]
    values = [re.fullmatch(rf"{figure} = (\d+)", line) for line in lines]
    if len(lines) != 1 or values[0] is None:
        raise RunError(f"{top} printed {len(lines)} lines of {figure}: {lines}")
    summary = [line for line in output.splitlines() if line.startswith(("logic bench:", "reset test:"))]
    details = [line for line in output.splitlines() if line.startswith(("FAIL", "unknown"))]
    return int(values[0].group(1)), summary + details[:DETAILS]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--rtl", type=Path, default=RTL, help="sar_trim source to simulate")
    options = parser.parse_args()

    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            sys.exit(f"{tool} is not on PATH")
    if not options.rtl.is_file():
        sys.exit(f"{options.rtl} is missing")

    with tempfile.TemporaryDirectory(prefix="logic-") as spare:
        folder = Path(os.environ.get("SIGNOFF_DIR") or spare)
        folder.mkdir(parents=True, exist_ok=True)

        status = 0
        for top, source, figure in RUNS:
            try:
                value, summary = simulate(top, source, figure, options.rtl.absolute(), folder)
            except RunError as error:
                print(f"{top}: {error}", file=sys.stderr)
                status = 1
                continue
            print("\n".join(summary))
            print(f"{figure} = {value}")
    return status


if __name__ == "__main__":
    sys.exit(main())
