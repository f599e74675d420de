import importlib.util
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.eye import EyeError, count_errors, measure_eye  # noqa: E402


def load_bench(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


prbs7 = load_bench("prbs7")

BIT = 8e-9
START = 100e-9
LIT = 20e-6
HIGH = 0.6
PATTERN = np.array(prbs7.prbs7())


# Synthetic waveforms

def grid(step=10e-12, bits=131):
    return np.arange(0.0, START + bits * BIT, step)


def light(time, bits=PATTERN, edge=0.5e-9):
    # edges centred on the bit boundaries, dark before and after the pattern
    levels = np.r_[0, bits, 0]
    times, values = [0.0], [0.0]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            boundary = START + (index - 1) * BIT
            times += [boundary - edge / 2, boundary + edge / 2]
            values += [levels[index - 1] * LIT, levels[index] * LIT]
    times.append(max(time[-1], times[-1] + BIT))
    values.append(values[-1])
    return np.interp(time, times, values)


def first_order(time, delay, tau, bits=PATTERN, high=HIGH, low=0.0):
    """Ideal steps through one pole, starting `delay` after each input bit."""
    position = (time - START - delay) / BIT
    count = int(np.ceil(position.max())) + 1
    targets = np.full(max(count, len(bits)), low)
    targets[:len(bits)] = np.where(bits == 1, high, low)

    decay = math.exp(-BIT / tau)
    begins = np.empty(len(targets) + 1)
    begins[0] = low
    for index, target in enumerate(targets):
        begins[index + 1] = target + (begins[index] - target) * decay

    index = np.clip(np.floor(position).astype(int), 0, len(targets) - 1)
    elapsed = time - START - delay - index * BIT
    wave = targets[index] + (begins[index] - targets[index]) * np.exp(-elapsed / tau)
    wave[position < 0] = low
    return wave, begins[1:len(bits) + 1]


def expected_opening(bit_ends, bits=PATTERN, last=100):
    ends, labels = bit_ends[-last:], bits[-last:] == 1
    return ends[labels].min() - ends[~labels].max()


# Output held at one level per bit

DELAY = 3.02e-9
SETTLE = 0.1e-9

# the eye covers bits 27 to 126, so bit 26 must not count and bits 27 and 126 must
WORST_ONE_FIRST = {26: 0.55, 27: 0.35, 126: 0.12}
WORST_ZERO_FIRST = {26: 0.55, 28: 0.12, 125: 0.35}
MARKED_OPENING = 0.23
# first sample on the flat part of every bit
MARKED_PHASE = 3.15e-9


def light_corners(rise=0.5e-9, fall=0.5e-9, shifts=None, bits=PATTERN):
    """Corners of a light pattern with edges centred on the bit boundaries.

    `shifts` moves the edge at a given boundary (0 is the start of the first bit).
    """
    shifts = shifts or {}
    levels = np.r_[0, bits, 0]
    times, values = [0.0], [0.0]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            boundary = START + (index - 1) * BIT + shifts.get(index - 1, 0.0)
            edge = rise if levels[index] else fall
            times += [boundary - edge / 2, boundary + edge / 2]
            values += [levels[index - 1] * LIT, levels[index] * LIT]
    times.append(START + 140 * BIT)
    values.append(0.0)
    return np.array(times), np.array(values)


def marked_corners(marks, delay=DELAY):
    levels = np.where(PATTERN == 1, HIGH, 0.0)
    for index, level in marks.items():
        levels[index] = level
    times, values = [0.0], [0.0]
    for index, level in enumerate(np.r_[levels, 0.0]):
        begin = START + delay + index * BIT
        times += [begin, begin + SETTLE]
        values += [values[-1], level]
    times.append(START + 140 * BIT)
    values.append(0.0)
    return np.array(times), np.array(values)


def marked_record(marks=WORST_ONE_FIRST, delay=DELAY, **light_options):
    """Time, output and light current, sampled at every corner of either waveform."""
    output_times, output_values = marked_corners(marks, delay)
    light_times, light_values = light_corners(**light_options)
    time = np.union1d(output_times, light_times)
    return (time, np.interp(time, output_times, output_values),
            np.interp(time, light_times, light_values))


def cut(time, values, end):
    """Record up to `end`, with a sample at `end` itself."""
    kept = time < end
    return np.r_[time[kept], end], np.r_[values[kept], np.interp(end, time, values)]


def measure_marked(time, output, current, **options):
    return measure_eye(time, output, current, BIT, 100, pattern_bits=127, **options)


# Measurement

def test_first_order_opening_and_phase():
    time = grid()
    delay, tau = 2.3e-9, 2e-9
    output, ends = first_order(time, delay, tau)
    eye = measure_eye(time, output, light(time), BIT, 100, pattern_bits=127)

    expected = expected_opening(ends)
    assert expected == pytest.approx(HIGH * (1 - 2 * math.exp(-BIT / tau)), abs=5e-3)
    assert eye.opening == pytest.approx(expected, abs=1e-4)
    # the best sample is the last instant of each bit
    assert eye.phase == pytest.approx(delay + BIT, abs=1e-12)


def test_slow_pole_closes_eye_to_exact_value():
    time = grid()
    output, ends = first_order(time, 5e-9, 9e-9)
    eye = measure_eye(time, output, light(time), BIT, 100, pattern_bits=127)
    assert eye.opening == pytest.approx(expected_opening(ends), abs=1e-4)
    assert eye.opening < 0.15


def test_inverted_output_gives_negative_opening():
    time = grid()
    output, _ = first_order(time, 2.3e-9, 2e-9)
    eye = measure_eye(time, -output, light(time), BIT, 100, pattern_bits=127)
    assert eye.opening < -0.2


def test_closed_eye_is_not_clipped():
    time = grid()
    output, ends = first_order(time, 1e-9, 20e-9)
    eye = measure_eye(time, output, light(time), BIT, 100, pattern_bits=127)
    # a closed eye can open a little away from the bit end, never below it
    assert expected_opening(ends) <= eye.opening < -0.09


def test_later_light_moves_phase_by_one_bit():
    time = grid()
    delay = 5e-9
    output, _ = first_order(time, delay, 2e-9)
    eye = measure_eye(time, output, light(time), BIT, 100, pattern_bits=127)
    early = measure_eye(time, output, light(time + BIT), BIT, 100, start=START - BIT,
                        pattern_bits=127)
    assert eye.phase == pytest.approx(delay + BIT, abs=1e-12)
    assert early.phase == pytest.approx(delay + 2 * BIT, abs=1e-12)
    assert early.opening == pytest.approx(eye.opening, abs=1e-9)


def test_given_start_matches_fitted_grid():
    time = grid()
    output, _ = first_order(time, 2.3e-9, 2e-9)
    fitted = measure_eye(time, output, light(time), BIT, 100, pattern_bits=127)
    given = measure_eye(time, output, light(time), BIT, 100, start=START, pattern_bits=127)
    assert given == pytest.approx(fitted, abs=1e-12)


def two_windows(first, second, delay=3e-9, settle=0.1e-9):
    """Output that holds the bit at one pair of levels, then at another."""
    times, values = [0.0], [first[0]]
    for index, bit in enumerate(PATTERN):
        begin = START + delay + index * BIT
        times += [begin + settle, begin + BIT / 2 - settle,
                  begin + BIT / 2 + settle, begin + BIT - settle]
        values += [first[bit]] * 2 + [second[bit]] * 2
    times.append(START + 140 * BIT)
    values.append(first[0])
    return np.array(times), np.array(values)


@pytest.mark.parametrize("wide_first", [True, False])
def test_best_of_two_phases_wins_in_either_order(wide_first):
    wide, narrow = (-0.05, 0.35), (0.10, 0.30)
    first, second = (wide, narrow) if wide_first else (narrow, wide)
    delay = 3e-9
    time, output = two_windows(first, second, delay)
    current_time = grid(step=50e-12)
    eye = measure_eye(time, output, light(current_time), BIT, 100,
                      current_time=current_time, pattern_bits=127)

    assert eye.opening == pytest.approx(0.40, abs=1e-9)
    window = delay if wide_first else delay + BIT / 2
    assert window < eye.phase < window + BIT / 2


@pytest.mark.parametrize("marks", [WORST_ONE_FIRST, WORST_ZERO_FIRST])
def test_window_is_the_last_hundred_bits(marks):
    eye = measure_marked(*marked_record(marks))
    assert eye.opening == pytest.approx(MARKED_OPENING, abs=1e-12)
    assert eye.phase == pytest.approx(MARKED_PHASE, abs=1e-13)


def test_pattern_run_to_the_end_of_the_record():
    # light cut after bit 126 and output long enough for one more bit
    time, output, current = marked_record()
    current_time, current = cut(time, current, START + 127.2 * BIT)
    time, output = cut(time, output, START + 131.5 * BIT)
    eye = measure_eye(time, output, current, BIT, 100, current_time=current_time)
    assert eye.opening == pytest.approx(MARKED_OPENING, abs=1e-12)


def test_pattern_cut_by_the_output_record():
    # the output ends three bits after bit 126 starts, so bit 126 is the last
    current_time, output, current = marked_record()
    time, output = cut(current_time, output, START + 129.5 * BIT)
    eye = measure_eye(time, output, current, BIT, 100, current_time=current_time)
    assert eye.opening == pytest.approx(MARKED_OPENING, abs=1e-12)


def test_grid_is_fitted_to_every_crossing():
    # first edge late and last edge early by the same amount
    shifts = {0: 0.6e-9, 126: -0.6e-9}
    eye = measure_marked(*marked_record(shifts=shifts))
    assert eye == pytest.approx((MARKED_OPENING, MARKED_PHASE), abs=1e-12)


def test_bits_start_at_half_the_peak():
    # slow rise and fast fall move every crossing but the half-level one
    eye = measure_marked(*marked_record(rise=3e-9, fall=0.2e-9))
    assert eye == pytest.approx((MARKED_OPENING, MARKED_PHASE), abs=1e-12)


def test_coarse_light_record_is_interpolated():
    time, output, current = marked_record()
    current_time = START - 2 * BIT + 0.13e-9 + np.arange(0, 138 * BIT, 0.4e-9)
    eye = measure_marked(time, output, np.interp(current_time, time, current),
                         current_time=current_time)
    assert eye == pytest.approx((MARKED_OPENING, MARKED_PHASE), abs=1e-12)


def test_phase_sweep_steps_by_fifty_picoseconds():
    eye = measure_marked(*marked_record(delay=DELAY + 0.05e-9))
    assert eye.phase == pytest.approx(MARKED_PHASE + 0.05e-9, abs=1e-13)


def test_phase_can_reach_the_end_of_the_sweep():
    time = grid()
    output, ends = first_order(time, 16e-9, 2e-9)
    eye = measure_eye(time, output, light(time), BIT, 100, pattern_bits=127)
    assert eye.phase == pytest.approx(3 * BIT, abs=1e-12)
    assert eye.opening == pytest.approx(expected_opening(ends), abs=1e-4)


def test_phase_sweep_starts_at_the_bit_start():
    # an output that leads the light can only be sampled from the bit start
    eye = measure_marked(*marked_record(delay=-3e-9))
    assert eye == pytest.approx((MARKED_OPENING, 0.0), abs=1e-12)


def test_edge_a_quarter_bit_off_is_accepted():
    eye = measure_marked(*marked_record(shifts={61: 1.9e-9}))
    assert eye.opening == pytest.approx(MARKED_OPENING, abs=1e-12)


def test_edge_more_than_a_quarter_bit_off_raises():
    with pytest.raises(EyeError, match="bit grid"):
        measure_marked(*marked_record(shifts={61: 2.1e-9}))


# Bad input

def good_record():
    time = grid(step=50e-12)
    output, _ = first_order(time, 2.3e-9, 2e-9)
    return time, output, light(time)


def test_nan_output_raises():
    time, output, current = good_record()
    output[5000] = np.nan
    with pytest.raises(EyeError, match="NaN"):
        measure_eye(time, output, current, BIT)


def test_time_going_backwards_raises():
    time, output, current = good_record()
    time[100], time[101] = time[101], time[100]
    with pytest.raises(EyeError, match="backwards"):
        measure_eye(time, output, current, BIT)


def test_mismatched_lengths_raise():
    time, output, current = good_record()
    with pytest.raises(EyeError, match="points"):
        measure_eye(time, output[:-1], current, BIT)
    with pytest.raises(EyeError, match="points"):
        measure_eye(time, output, current[:-1], BIT)


def test_empty_record_raises():
    with pytest.raises(EyeError):
        measure_eye([], [], [], BIT)


def test_too_few_bits_raise():
    time = grid(bits=60)
    output, _ = first_order(time, 2.3e-9, 2e-9)
    with pytest.raises(EyeError, match="bits"):
        measure_eye(time, output, light(time), BIT, 100)


def test_short_output_record_raises():
    time, output, current = good_record()
    cut = time < START + 127 * BIT
    with pytest.raises(EyeError, match="output record"):
        measure_eye(time[cut], output[cut], current[cut], BIT, 100, pattern_bits=127)


def test_dark_input_raises():
    time, output, _ = good_record()
    with pytest.raises(EyeError, match="never positive"):
        measure_eye(time, output, np.zeros_like(time), BIT)


def test_negative_light_raises():
    time, output, current = good_record()
    with pytest.raises(EyeError, match="negative"):
        measure_eye(time, output, -current + 1e-9, BIT)


def test_no_zeros_in_last_bits_raises():
    bits = np.r_[1, 0, np.ones(125, dtype=int)]
    time = grid()
    output, _ = first_order(time, 2.3e-9, 2e-9, bits=bits)
    with pytest.raises(EyeError, match="all 1"):
        measure_eye(time, output, light(time, bits=bits), BIT, 100, pattern_bits=127)


def test_steady_light_raises():
    time, output, _ = good_record()
    with pytest.raises(EyeError, match="no transitions"):
        measure_eye(time, output, np.full_like(time, LIT), BIT)


def test_wrong_bit_period_raises():
    time, output, current = good_record()
    with pytest.raises(EyeError, match="bit grid"):
        measure_eye(time, output, current, 8.7e-9)


def test_output_starting_after_the_window_raises():
    time, output, current = marked_record()
    late = time > START + 30 * BIT
    with pytest.raises(EyeError, match="output record"):
        measure_eye(time[late], output[late], current, BIT, 100,
                    current_time=time, pattern_bits=127)


def test_light_cut_before_the_last_bit_centre_raises():
    time, output, current = marked_record()
    current_time, current = cut(time, current, START + 126.4 * BIT)
    with pytest.raises(EyeError, match="record ends"):
        measure_eye(time, output, current, BIT, 100, current_time=current_time, pattern_bits=127)


def test_dimmed_bit_centre_raises():
    time, output, current = marked_record()
    centre = START + 27.5 * BIT
    dip_time = np.union1d(time, centre + np.array([-0.1e-9, 0.0, 0.1e-9]))
    dip = np.interp(dip_time, time, current)
    dip[dip_time == centre] = 0.6 * LIT
    with pytest.raises(EyeError, match="input edge"):
        measure_marked(dip_time, np.interp(dip_time, time, output), dip)


def test_frozen_time_raises():
    time, output, current = marked_record()
    with pytest.raises(EyeError, match="does not advance"):
        measure_marked(np.full_like(time, START), output, current)
    with pytest.raises(EyeError, match="does not advance"):
        measure_marked(time, output, current, current_time=np.full_like(time, START))


@pytest.mark.parametrize("period,bits,message", [
    (0.0, 100, "positive"), (-BIT, 100, "positive"), (BIT, 0, "at least one bit"),
])
def test_bad_settings_raise(period, bits, message):
    time, output, current = marked_record()
    with pytest.raises(EyeError, match=message):
        measure_eye(time, output, current, period, bits)


# Light source

def pattern_time(token):
    match = re.fullmatch(r"\{prbs_start(?:\+([0-9.]+)n)?\}", token)
    assert match, token
    return float(match.group(1) or 0) * 1e-9


def test_light_source_is_current_prbs7():
    path = ROOT / "benches" / "prbs7_light.inc"
    text = path.read_text()
    assert text.splitlines()[0] == "* Generated by benches/prbs7.py. Do not edit."
    assert subprocess.run([sys.executable, str(ROOT / "benches" / "prbs7.py"), "--check"],
                          capture_output=True).returncode == 0

    cards = [line for line in text.splitlines() if not line.startswith("*")]
    assert cards[0] == "ilight pd 0 PWL("
    body = " ".join(line.lstrip("+") for line in cards[1:]).replace(")", " ")
    tokens = body.split()
    assert tokens[:2] == ["0", "0"]
    times = [pattern_time(token) for token in tokens[2::2]]
    values = [{"0": 0.0, "20u": LIT}[token] for token in tokens[3::2]]
    assert np.all(np.diff(times) > 0)

    centres = (np.arange(127) + 0.5) * BIT
    bits = (np.interp(centres, times, values) > LIT / 2).astype(int)
    assert list(bits) == prbs7.prbs7()
    assert values[-1] == 0.0

    # x^7 + x^6 + 1 with the seed sent first
    assert list(bits[:13]) == [1] * 7 + [0] * 6
    assert bits.sum() == 64
    cyclic = np.r_[bits, bits[:7]]
    assert all(cyclic[n + 7] == cyclic[n + 1] ^ cyclic[n] for n in range(127))


# Post script

def write_eye_dat(path, single_scale=True, header=True, rows=None):
    time = grid(step=50e-12)
    output, _ = first_order(time, 2.3e-9, 2e-9)
    current = light(time)
    # spacing as ngspice 45 writes it
    lines = []
    if header:
        names = ["time", "v(outp)-v(outn)", "@ilight[current]"]
        if not single_scale:
            names = ["time", names[1], "time", names[2]]
        lines.append("".join(f" {name:<15}" for name in names).rstrip())
    for t, v, i in zip(time, output, current):
        fields = (t, v, i) if single_scale else (t, v, t, i)
        lines.append("".join(f"{field: .8e} " for field in fields))
    if rows is not None:
        lines = lines[:rows]
    path.write_text("\n".join(lines) + "\n")
    return measure_eye(time, output, current, BIT, 100, pattern_bits=127)


def write_data_dat(folder, flips=()):
    time, data, current = decision_record(flips)
    rows = "".join(f" {t:.8e} {i:.8e} {v:.8e}\n" for t, i, v in zip(time, current, data))
    (folder / "data.dat").write_text(" time @ilight[current] v(data)\n" + rows)


def run_post(directory, data=True):
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    env["SIGNOFF_VDD"] = "1.8"
    if directory is not None:
        env["SIGNOFF_DIR"] = str(directory)
        if data and not (directory / "data.dat").exists():
            write_data_dat(directory)
    return subprocess.run([sys.executable, "benches/chip_post.py"], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def figures(stdout):
    pairs = [line.split(" = ") for line in stdout.splitlines()]
    return {name: float(value) for name, value in pairs}


@pytest.mark.parametrize("single_scale,header", [(True, True), (False, False), (False, True)])
def test_post_prints_eye(tmp_path, single_scale, header):
    eye = write_eye_dat(tmp_path / "eye.dat", single_scale, header)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert list(printed) == ["eye_mv", "eye_phase_ns", "data_errors"]
    assert printed["data_errors"] == 0
    assert printed["eye_mv"] == pytest.approx(eye.opening * 1e3, abs=1e-3)
    assert printed["eye_mv"] == pytest.approx(578, abs=2)
    assert printed["eye_phase_ns"] == pytest.approx(10.3, abs=1e-3)


@pytest.mark.parametrize("marks", [WORST_ONE_FIRST, WORST_ZERO_FIRST])
@pytest.mark.parametrize("single_scale", [True, False])
def test_post_measures_the_last_hundred_bits(tmp_path, marks, single_scale):
    time, output, current = marked_record(marks)
    rows = zip(time, output, current) if single_scale else zip(time, output, time, current)
    (tmp_path / "eye.dat").write_text(
        "".join("".join(f" {field:.8e}" for field in row) + "\n" for row in rows))
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "eye_mv = 230.000\neye_phase_ns = 3.150\ndata_errors = 0\n"


def assert_fails(result, message):
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1
    assert message in result.stderr


def test_post_missing_file_fails(tmp_path):
    assert_fails(run_post(tmp_path), "missing")


def test_post_missing_data_fails(tmp_path):
    write_eye_dat(tmp_path / "eye.dat")
    assert_fails(run_post(tmp_path, data=False), "data.dat")


def test_post_counts_data_errors_after_the_first_thirty_bits(tmp_path):
    write_eye_dat(tmp_path / "eye.dat")
    write_data_dat(tmp_path, flips=(3, 29, 31, 100))
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["data_errors"] == 2


def test_post_without_signoff_dir_fails():
    assert_fails(run_post(None), "SIGNOFF_DIR")


def test_post_short_record_fails(tmp_path):
    write_eye_dat(tmp_path / "eye.dat", rows=8000)
    assert_fails(run_post(tmp_path), "record ends")


@pytest.mark.parametrize("rows,message", [(1, "0 data rows"), (2, "1 data rows")])
def test_post_header_and_few_rows_fail(tmp_path, rows, message):
    write_eye_dat(tmp_path / "eye.dat", rows=rows)
    assert_fails(run_post(tmp_path), message)


@pytest.mark.parametrize("damage,message", [
    (lambda lines: lines.insert(4000, "Error: simulation interrupted"), "not a number"),
    (lambda lines: lines.__setitem__(4000, lines[4000].replace("e-", "e-x", 1)), "not a number"),
    (lambda lines: lines.__setitem__(4000, lines[4000] + " 1.0"), "columns"),
    (lambda lines: lines.__setitem__(4000, " nan nan nan"), ":4001: NaN or infinite value"),
    (lambda lines: lines.__setitem__(4000, " 2.0e-07 inf 0.0"), ":4001: NaN or infinite value"),
    (lambda lines: lines.__setitem__(slice(None), [" ".join(line.split()[:2]) for line in lines]),
     "2 columns, expected 3 or 4"),
    (lambda lines: lines.__setitem__(0, " index v i"), "header"),
])
def test_post_garbled_file_fails(tmp_path, damage, message):
    path = tmp_path / "eye.dat"
    write_eye_dat(path)
    lines = path.read_text().splitlines()
    damage(lines)
    path.write_text("\n".join(lines) + "\n")
    assert_fails(run_post(tmp_path), message)


def test_post_disagreeing_time_columns_fail(tmp_path):
    path = tmp_path / "eye.dat"
    write_eye_dat(path, single_scale=False, header=False)
    lines = path.read_text().splitlines()
    fields = lines[3000].split()
    fields[2] = f"{float(fields[2]) + 1e-9:.8e}"
    lines[3000] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    assert_fails(run_post(tmp_path), "time column")


def test_post_dark_record_fails(tmp_path):
    path = tmp_path / "eye.dat"
    time = grid(step=50e-12)
    path.write_text("".join(f" {t:.8e} {0.1: .8e} {0.0: .8e}\n" for t in time))
    assert_fails(run_post(tmp_path), "never positive")


# Decisions of a limiting output

def decision_record(flips=(), delay=DELAY, high=1.8):
    """Full-swing data that repeats the pattern `delay` after the light, with some bits wrong."""
    bits = PATTERN.copy()
    for index in flips:
        bits[index] ^= 1
    marks = {index: high * bits[index] for index in range(len(bits))}
    return marked_record(marks, delay)


def test_clean_data_has_no_errors():
    time, output, current = decision_record()
    decisions = count_errors(time, output, current, BIT, 0.9, bits=120, pattern_bits=127)
    assert decisions.errors == 0
    assert DELAY < decisions.phase < DELAY + BIT


def test_flipped_bits_are_counted():
    time, output, current = decision_record(flips=(10, 60, 126))
    decisions = count_errors(time, output, current, BIT, 0.9, bits=120, pattern_bits=127)
    assert decisions.errors == 3


def test_flips_before_the_counted_bits_are_left_out():
    time, output, current = decision_record(flips=(2, 5))
    decisions = count_errors(time, output, current, BIT, 0.9, bits=120, pattern_bits=127)
    assert decisions.errors == 0


def test_inverted_data_fails():
    time, output, current = decision_record()
    decisions = count_errors(time, 1.8 - output, current, BIT, 0.9, bits=120, pattern_bits=127)
    assert decisions.errors > 30


def test_threshold_above_the_high_level_misses_every_one():
    time, output, current = decision_record()
    decisions = count_errors(time, output, current, BIT, 2.0, bits=120, pattern_bits=127)
    assert decisions.errors == int(PATTERN[-120:].sum())


def test_fewest_errors_kept_whichever_delay_comes_first():
    # data late by one bit and a half: decisions within the first bit are wrong, later right
    late = DELAY + 1.5 * BIT
    time, output, current = decision_record(delay=late)
    decisions = count_errors(time, output, current, BIT, 0.9, bits=120, pattern_bits=127)
    assert decisions.errors == 0
    assert decisions.phase > late
    time, output, current = decision_record(delay=0.2e-9)
    decisions = count_errors(time, output, current, BIT, 0.9, bits=120, pattern_bits=127)
    assert decisions.errors == 0
    assert decisions.phase < 0.2e-9 + BIT


def test_garbled_data_fails():
    time, output, current = decision_record()
    output[len(output) // 2] = float("nan")
    with pytest.raises(EyeError):
        count_errors(time, output, current, BIT, 0.9, bits=120, pattern_bits=127)
    with pytest.raises(EyeError):
        count_errors(time, output[:-5], current, BIT, 0.9, bits=120, pattern_bits=127)
    with pytest.raises(EyeError):
        count_errors(time, output, current, BIT, float("nan"), bits=120, pattern_bits=127)
