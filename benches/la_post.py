#!/usr/bin/env python3
"""Figures of the limiting amplifier's transient testbenches, from the files their decks leave in $SIGNOFF_DIR."""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.chip_post import BIT_PERIOD, PATTERN_BITS, PostError, half_supply, read_wrdata  # noqa: E402
from model.eye import EyeError, count_errors, crossings, measure_eye  # noqa: E402

# the first bits of the sensitivity pattern fill the amplifier's pipeline
SENSITIVITY_BITS = 120


def transitions(time, values, level, start, stop):
    """Number of crossings of `level`, either way, between start and stop."""
    time = np.asarray(time, dtype=float)
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise PostError(f"no record between {start * 1e9:.4g} and {stop * 1e9:.4g} ns")
    above = np.asarray(values, dtype=float)[inside] > level
    return int((above[1:] != above[:-1]).sum())


def los_times(time, los, half, dark_at, weak_at):
    """Assert time after the light goes dark and deassert time after weak light appears."""
    if not dark_at < weak_at:
        raise PostError(f"dark at {dark_at} s is not before weak light at {weak_at} s")
    level_before = np.interp(dark_at, time, los)
    if level_before > half:
        raise PostError("los is high during the full-scale data, just before the light goes dark")
    rises = crossings(time, los, half, rising=True)
    rises = rises[(rises > dark_at) & (rises < weak_at)]
    if rises.size == 0:
        raise PostError(f"los did not assert within {(weak_at - dark_at) * 1e6:.3g} us of dark")
    falls = crossings(time, los, half, rising=False)
    early = falls[(falls > rises[0]) & (falls < weak_at)]
    if early.size:
        raise PostError(f"los fell again {(early[0] - dark_at) * 1e6:.3g} us after dark")
    falls = falls[falls > weak_at]
    if falls.size == 0:
        raise PostError(f"los did not deassert within {(time[-1] - weak_at) * 1e6:.3g} us "
                        f"of weak light")
    return rises[0] - dark_at, falls[0] - weak_at


def sensitivity_figures(directory, half):
    time, light, data, stage3, _dout = read_wrdata(directory / "sensitivity.dat", columns=4)
    try:
        decisions = count_errors(time, data, light, BIT_PERIOD, half, SENSITIVITY_BITS,
                                 pattern_bits=PATTERN_BITS)
        eye = measure_eye(time, stage3, light, BIT_PERIOD, SENSITIVITY_BITS,
                          pattern_bits=PATTERN_BITS)
    except EyeError as error:
        raise PostError(f"sensitivity.dat: {error}") from None
    return {"errors": decisions.errors, "data_phase_ns": decisions.phase * 1e9,
            "eye_stage3_mv": eye.opening * 1e3}


def los_time_figures(directory, half, dark_at, weak_at):
    time, los, data, dout = read_wrdata(directory / "los_time.dat", columns=3)
    assert_after, deassert_after = los_times(time, los, half, dark_at, weak_at)
    squelched_from = dark_at + assert_after
    squelched_to = weak_at + deassert_after
    count = (transitions(time, data, half, squelched_from, squelched_to)
             + transitions(time, dout, 0.0, squelched_from, squelched_to))
    return {"los_assert_us": assert_after * 1e6, "los_deassert_us": deassert_after * 1e6,
            "squelch_transitions": count}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in ("sensitivity", "los_time"):
        print("usage: la_post.py sensitivity | los_time", file=sys.stderr)
        return 2
    directory = os.environ.get("SIGNOFF_DIR")
    if not directory:
        print("la_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    directory = Path(directory)

    # no figure is printed unless every one of them was measured
    try:
        half = half_supply()
        if arguments[0] == "sensitivity":
            figures = sensitivity_figures(directory, half)
        else:
            figures = los_time_figures(directory, half, *read_times(directory))
    except PostError as error:
        print(f"la_post: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


def read_times(directory):
    """Dark and weak-light start times, which the los_time deck writes beside its record."""
    path = directory / "los_time_events.txt"
    if not path.is_file():
        raise PostError(f"{path} is missing")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.replace("=", " ").split()
        if not fields:
            continue
        if len(fields) != 2 or fields[0] not in ("dark_at", "weak_at"):
            raise PostError(f"{path}:{number}: cannot read '{line}'")
        try:
            values[fields[0]] = float(fields[1])
        except ValueError:
            raise PostError(f"{path}:{number}: '{fields[1]}' is not a number") from None
    for name in ("dark_at", "weak_at"):
        if name not in values:
            raise PostError(f"{path}: no {name}")
    return values["dark_at"], values["weak_at"]


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
