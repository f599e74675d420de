#!/usr/bin/env python3
"""Least saturation margin (|vds| - vdsat) of the ac testbench, from its 'show' tables in $SIGNOFF_DIR."""

import math
import os
import sys
from pathlib import Path

# Instance paths as 'show' prints them, cut to 21 characters, so only the
# hierarchy above each device is matched. Extracted cells rename their devices.
ANALOG_PATHS = ("m.xdut.xbias.", "m.xdut.xrx.", "m.xdut.xpa1.", "m.xdut.xpa2.")

# The trim DAC's units are told from its switches by their length, 6 or 12 um
# against 0.15 um. A switch may work in triode and still steer its unit's current.
DAC_PATH = "m.xdut.xdac."
DAC_UNIT_LENGTH = 1e-6

CONDITIONS = {
    "dark": "saturation_dark.txt",
    "lit": "saturation_lit.txt",
}

# Dummies and off devices carry leakage only. A drawn DAC unit carries 0.4 uA
# and the half-step unit 0.2 uA.
MIN_CURRENT = 1e-7


class ShowError(Exception):
    pass


def read_show(text):
    """Map device name to its parameters from ngspice's 'show m : ...' tables."""
    devices = {}
    names = None
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("BSIM"):
            continue
        key = fields[0]
        if key == "device":
            names = fields[1:]
            for name in names:
                if name in devices:
                    raise ShowError(f"line {number}: device {name} is listed twice")
                devices[name] = {}
        elif key == "model":
            continue
        else:
            if names is None:
                raise ShowError(f"line {number}: '{key}' before any device line")
            if len(fields) != len(names) + 1:
                raise ShowError(f"line {number}: {len(fields) - 1} values for {len(names)} devices")
            for name, field in zip(names, fields[1:]):
                try:
                    value = float(field)
                except ValueError:
                    raise ShowError(f"line {number}: '{field}' is not a number") from None
                if not math.isfinite(value):
                    raise ShowError(f"line {number}: {key} of {name} is {field}")
                devices[name][key] = value
    if not devices:
        raise ShowError("no devices in the table")
    for name, values in devices.items():
        missing = {"vds", "vdsat", "id"} - set(values)
        if missing:
            raise ShowError(f"{name} lacks {', '.join(sorted(missing))}")
    return devices


def is_dac_unit(name, values):
    if not name.startswith(DAC_PATH):
        return False
    if "l" not in values:
        raise ShowError(f"{name} lacks l, which tells a DAC unit from a switch")
    return values["l"] > DAC_UNIT_LENGTH


def least_margin(devices, prefixes):
    """(margin in V, device) over the conducting devices under the given paths and the DAC units."""
    margins = [(abs(values["vds"]) - values["vdsat"], name)
               for name, values in devices.items()
               if (name.startswith(prefixes) or is_dac_unit(name, values))
               and abs(values["id"]) > MIN_CURRENT]
    if not margins:
        raise ShowError(f"no conducting device under {', '.join(prefixes)}")
    return min(margins)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise ShowError("SIGNOFF_DIR is not set")

    results = {}
    for condition, file_name in CONDITIONS.items():
        path = Path(folder) / file_name
        if not path.is_file():
            raise ShowError(f"{path} is missing")
        results[condition] = least_margin(read_show(path.read_text()), ANALOG_PATHS)

    for condition, (margin, device) in results.items():
        print(f"least saturation margin {condition}: {margin * 1e3:.1f} mV in {device}")
    for condition, (margin, _) in results.items():
        print(f"sat_margin_{condition}_mv = {margin * 1e3:.3f}")
    print(f"sat_margin_mv = {min(margin for margin, _ in results.values()) * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ShowError) as error:
        print(f"ac_post: {error}", file=sys.stderr)
        sys.exit(1)
