"""Share of each device in the output noise, from a .noise run with its contributions written out."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from sielo.touchstone import DataError, read_wrdata

# Repeated instances of one device (M1A, M1B, M1C) and a resistor's body and heads count as one.
FINGER_SUFFIX = re.compile(r"(x[a-z]+\d+)[a-c]$")
MODEL_SUFFIX = re.compile(r"\.m?sky130_fd_pr__\w+$")
RESISTOR_PART = re.compile(r"\.r(body|head)$")
COIL_LOSS = {"rs1": "Ls1 loss", "rd1": "Ld1 loss", "rd2": "Ld2 loss", "rp": "Lp loss"}


def device_name(vector):
    """The device that a contribution vector belongs to, with the bench's instance prefix dropped.

    An extraction numbers its devices (x17), so there they are grouped by leaf and model instead."""
    name = re.sub(r"^onoise[._]", "", vector)
    model = MODEL_SUFFIX.search(name)
    name = MODEL_SUFFIX.sub("", name)
    if model and re.search(r"\.x\d+$", name):
        name = re.sub(r"\.x\d+$", "." + model.group(0).split("__")[-1], name)
    name = RESISTOR_PART.sub("", name)
    name = re.sub(r"^[a-z]\.", "", name)
    if re.fullmatch(r"xdut\.\w+", name):
        return COIL_LOSS.get(name[5:], name[5:])
    name = re.sub(r"^xdut\.(xcore\.)?", "", name)
    return ".".join(FINGER_SUFFIX.sub(r"\1", part) for part in name.split("."))


def read_contributions(path):
    """Return frequency, total output noise and each device's noise power density in V^2/Hz."""
    names, rows = read_wrdata(path)
    columns = {name: rows[:, index] for index, name in enumerate(names)}
    if "onoise_spectrum" not in columns:
        raise DataError(f"{path}: no onoise_spectrum column")

    # A device's total is a vector whose name extends no other vector's name.
    contributions = [name for name in columns if name.startswith("onoise") and name != "onoise_spectrum"]
    totals = [
        name for name in contributions
        if not any(other != name and name.startswith(other) and name[len(other)] in "._" for other in contributions)
    ]
    if not totals:
        raise DataError(f"{path}: no device contributions (run .noise with a points-per-summary value)")

    devices = {}
    for name in totals:
        device = device_name(name)
        devices[device] = devices.get(device, 0.0) + columns[name] ** 2

    total = columns["onoise_spectrum"] ** 2
    summed = sum(devices.values())
    if not np.allclose(summed, total, rtol=0.01, atol=0):
        raise DataError(f"{path}: device contributions add up to {summed} V^2/Hz against a total of {total}")
    return columns["frequency"], total, devices


def shares(path):
    """Return frequency and each device's share in percent, largest at the last frequency first."""
    frequency, total, devices = read_contributions(path)
    percent = {device: 100 * power / total for device, power in devices.items()}
    order = sorted(percent, key=lambda device: -percent[device][-1])
    return frequency, {device: percent[device] for device in order}


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("folder")
    parser.add_argument("--rows", type=int, default=12)
    args = parser.parse_args(argv)
    try:
        frequency, percent = shares(Path(args.folder) / "contributions.data")
    except DataError as error:
        print(error, file=sys.stderr)
        return 1

    print("Share of the output noise (%)")
    print("device".ljust(16) + "".join(f"{f / 1e9:>10.2f} GHz" for f in frequency))
    for device, values in list(percent.items())[: args.rows]:
        print(device.ljust(16) + "".join(f"{value:>14.1f}" for value in values))
    first = next(iter(percent.values()))
    print(f"largest_share_pct = {first[-1]:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
