#!/usr/bin/env python3
"""Compile and run the sequencer testbench in Icarus, then print its failure count.

Usage: python3 rtl/sequencer_tb.py FOLDER
"""

import re
import subprocess
import sys
from pathlib import Path

RTL = Path(__file__).resolve().parent
SOURCES = [RTL / "sequencer.sv", RTL / "sequencer_tb.sv"]
COUNT = re.compile(r"^failures = (\d+)$")


def run(command, log):
    try:
        result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        sys.exit(f"sequencer_tb: cannot run {command[0]}: {error}")
    log.write_text(result.stdout)
    if result.returncode != 0:
        sys.stderr.write(result.stdout)
        sys.exit(f"sequencer_tb: {command[0]} exited with {result.returncode}, see {log}")
    return result.stdout


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: sequencer_tb.py FOLDER")
    folder = Path(sys.argv[1])
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "sequencer_tb.vvp"

    run(["iverilog", "-g2012", "-Wall", "-s", "sequencer_tb", "-o", str(image)] + [str(path) for path in SOURCES],
        folder / "sequencer_tb_compile.log")
    output = run(["vvp", "-n", str(image)], folder / "sequencer_tb.log")

    counts = [int(match.group(1)) for match in map(COUNT.match, output.splitlines()) if match]
    if len(counts) != 1:
        sys.exit(f"sequencer_tb: expected one failure count in {folder / 'sequencer_tb.log'}, found {len(counts)}")
    for line in output.splitlines():
        if line.startswith("FAIL"):
            print(line, file=sys.stderr)
    print(f"failures = {counts[0]}")


if __name__ == "__main__":
    main()
