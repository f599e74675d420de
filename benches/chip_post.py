#!/usr/bin/env python3
"""Figures of the chip testbench, read from the files its deck leaves in $SIGNOFF_DIR."""

import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.eye import EyeError, count_errors, measure_eye  # noqa: E402

BIT_PERIOD = 8e-9
PATTERN_BITS = 127
EYE_BITS = 100
# data is judged after the first 30 bits
DATA_SKIPPED_BITS = 30


class PostError(Exception):
    pass


def read_wrdata(path, columns):
    """Read ngspice wrdata output as (time, vector, ...) lists.

    Both layouts are taken: one time column (wr_singlescale) or a time column
    before every vector, and the header line of wr_vecnames is optional.
    """
    if not path.is_file():
        raise PostError(f"{path} is missing")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines()]
    rows = [(number, fields) for number, fields in enumerate(lines, 1) if fields]
    if rows and not _is_number(rows[0][1][0]):
        number, fields = rows.pop(0)
        if fields[0].lower() != "time":
            raise PostError(f"{path}:{number}: header does not start with 'time'")
    if len(rows) < 2:
        raise PostError(f"{path} holds {len(rows)} data rows")

    single = 1 + columns
    repeated = 2 * columns
    width = len(rows[0][1])
    if width not in (single, repeated):
        raise PostError(f"{path}:{rows[0][0]}: {width} columns, expected "
                        f"{single} or {repeated}")
    table = []
    for number, fields in rows:
        if len(fields) != width:
            raise PostError(f"{path}:{number}: {len(fields)} columns, expected {width}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            bad = next(field for field in fields if not _is_number(field))
            raise PostError(f"{path}:{number}: '{bad}' is not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise PostError(f"{path}:{number}: NaN or infinite value")
        table.append(values)

    if width == single:
        return tuple(list(column) for column in zip(*table))
    scales = [[row[2 * index] for row in table] for index in range(columns)]
    for index in range(1, columns):
        if any(not math.isclose(a, b, rel_tol=1e-9, abs_tol=1e-21)
               for a, b in zip(scales[0], scales[index])):
            raise PostError(f"{path}: time column {index + 1} differs from the first")
    vectors = [[row[2 * index + 1] for row in table] for index in range(columns)]
    return (scales[0], *vectors)


def eye_figures(signoff_dir):
    time, vdiff, current = read_wrdata(signoff_dir / "eye.dat", columns=2)
    try:
        eye = measure_eye(time, vdiff, current, BIT_PERIOD, EYE_BITS,
                          pattern_bits=PATTERN_BITS)
    except EyeError as error:
        raise PostError(f"eye.dat: {error}") from None
    return {"eye_mv": eye.opening * 1e3, "eye_phase_ns": eye.phase * 1e9}


def half_supply():
    text = os.environ.get("SIGNOFF_VDD")
    if not text:
        raise PostError("SIGNOFF_VDD is not set")
    try:
        vdd = float(text)
    except ValueError:
        raise PostError(f"SIGNOFF_VDD is '{text}'") from None
    if not 1.0 < vdd < 2.5:
        raise PostError(f"SIGNOFF_VDD is {vdd} V")
    return vdd / 2


def chip_data_figures(directory, half):
    time, light, data = read_wrdata(directory / "data.dat", columns=2)
    try:
        decisions = count_errors(time, data, light, BIT_PERIOD, half,
                                 PATTERN_BITS - DATA_SKIPPED_BITS, pattern_bits=PATTERN_BITS)
    except EyeError as error:
        raise PostError(f"data.dat: {error}") from None
    return {"data_errors": decisions.errors}


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def main():
    directory = os.environ.get("SIGNOFF_DIR")
    if not directory:
        print("chip_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    # no figure is printed unless every one of them was measured
    try:
        figures = eye_figures(Path(directory))
        figures.update(chip_data_figures(Path(directory), half_supply()))
    except PostError as error:
        print(f"chip_post: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
