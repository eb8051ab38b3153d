#!/usr/bin/env python3
# ============================================================================
# logic.py : Icarus bench and reset test of hb_testctrl
# ============================================================================

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

SOURCES = ["tb/hb_testctrl_tb.sv", "rtl/hb_testctrl.sv"]

# Simulation top and the one figure it must print
RUNS = [
    ("hb_testctrl_tb", "failures"),
    ("hb_testctrl_reset_tb", "unknown_outputs"),
]


class BenchError(Exception):
    pass


def run(command, log_path):
    result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log_path.write_text(result.stdout)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {log_path}\n{result.stdout}")
    return result.stdout


def figure(output, name, log_path):
    # Exactly one well-formed line, and nothing else that starts with the name
    lines = [line.strip() for line in output.splitlines() if line.strip().startswith(name)]
    pattern = re.compile(rf"{name} = (\d+)")
    values = [pattern.fullmatch(line) for line in lines]
    if len(lines) != 1 or values[0] is None:
        raise BenchError(f"expected one line '{name} = N' in {log_path}, found {lines}")
    return int(values[0].group(1))


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} not found on PATH")
    for source in SOURCES:
        if not Path(source).is_file():
            raise BenchError(f"{source} not found (run from the project root)")

    work = Path(os.environ.get("SIGNOFF_DIR") or "build/logic")
    work.mkdir(parents=True, exist_ok=True)

    figures = []
    for top, name in RUNS:
        image = work / f"{top}.vvp"
        image.unlink(missing_ok=True)
        run(["iverilog", "-g2012", "-o", str(image), "-s", top, *SOURCES],
            work / f"{top}.compile.log")

        log_path = work / f"{top}.log"
        output = run(["vvp", "-n", str(image)], log_path)
        for line in output.splitlines():
            if line.startswith(("ERROR:", "FATAL:", "error:")):
                raise BenchError(f"simulation of {top} reported '{line}', see {log_path}")
            if line.startswith("FAIL "):
                print(line, file=sys.stderr)
        figures.append((name, figure(output, name, log_path)))

    for name, value in figures:
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print(f"logic.py: error: {error}", file=sys.stderr)
        sys.exit(1)
