"""Sequencer bench and reset test in Icarus, with their figures printed as `name = number`."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

RTL = Path("rtl/sielo_seq.sv")
KIT_VERILOG = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
KIT_MODELS = [KIT_VERILOG / "primitives.v", KIT_VERILOG / "sky130_fd_sc_hd.v"]
TIMEOUT_S = 600

BENCH_SUMMARY = re.compile(r"^seq bench: (\d+) checks, (\d+) failures$", re.M)
RESET_SUMMARY = re.compile(r"^seq reset test: (\d+) checks, (\d+) unknown outputs, (\d+) failures$", re.M)


class BenchError(Exception):
    pass


def run_bench(top, source, folder):
    """Compile one bench with the kit's functional models as rtl/rtl.mk does, run it, return its log."""
    image = folder / f"{top}.vvp"
    log = folder / f"{top}.log"
    for path in [source, RTL] + KIT_MODELS:
        if not path.is_file():
            raise BenchError(f"{path} is missing")

    steps = [
        ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-s", top, "-o", str(image),
         str(source), str(RTL)] + [str(path) for path in KIT_MODELS],
        ["vvp", "-n", str(image)],
    ]
    output = ""
    for command in steps:
        try:
            result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_S)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise BenchError(f"{command[0]} for {top}: {error}") from error
        output += result.stdout + result.stderr
        log.write_text(output)
        if result.returncode != 0:
            raise BenchError(f"{command[0]} for {top} exited with {result.returncode}, see {log}")
    return output


def summary(pattern, log, top):
    found = pattern.findall(log)
    if len(found) != 1:
        raise BenchError(f"{top} printed {len(found)} summary lines, expected one")
    numbers = [int(number) for number in found[0]]
    if numbers[0] == 0:
        raise BenchError(f"{top} made no checks")
    return numbers


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sielo.seq", description=__doc__)
    parser.add_argument("folder", type=Path, help="work folder for the images and logs")
    arguments = parser.parse_args(argv)
    arguments.folder.mkdir(parents=True, exist_ok=True)

    try:
        bench_log = run_bench("sielo_seq_tb", Path("rtl/sielo_seq_tb.sv"), arguments.folder)
        reset_log = run_bench("sielo_seq_reset_tb", Path("rtl/sielo_seq_reset_tb.sv"), arguments.folder)
        _, bench_failures = summary(BENCH_SUMMARY, bench_log, "sielo_seq_tb")
        _, unknown_outputs, reset_failures = summary(RESET_SUMMARY, reset_log, "sielo_seq_reset_tb")
    except BenchError as error:
        print(f"sielo.seq: error: {error}", file=sys.stderr)
        return 1

    # The first failures go to the error stream, so that a failing run shows its cases.
    for line in (bench_log + reset_log).splitlines():
        if line.startswith("FAIL"):
            print(line, file=sys.stderr)
    print(f"failures = {bench_failures + reset_failures}")
    print(f"unknown_outputs = {unknown_outputs}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
