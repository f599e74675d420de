import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import chip_post  # noqa: E402
from benches.chip_post import PostError  # noqa: E402

spec = importlib.util.spec_from_file_location("la_post", ROOT / "benches" / "la_post.py")
la_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(la_post)

HALF = 0.9
DARK = 1e-6
WEAK = 4e-6


def los_record(assert_at=1.4e-6, deassert_at=4.6e-6, glitch=None, high_before=False):
    time = np.linspace(0, 6e-6, 6001)
    los = np.where((time > assert_at) & (time < deassert_at), 1.8, 0.0)
    if high_before:
        los[time < assert_at] = 1.8
    if glitch is not None:
        los[(time > glitch) & (time < glitch + 20e-9)] = 0.0
    return time, los


# Crossings and transitions

def test_crossings_by_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 2.0, 0.0, 2.0, 0.0])
    assert la_post.crossings(time, values, 1.0, rising=True) == pytest.approx([0.5, 2.5])
    assert la_post.crossings(time, values, 1.0, rising=False) == pytest.approx([1.5, 3.5])


def test_transitions_counted_inside_the_window_only():
    time = np.arange(0, 10.0, 0.5)
    values = np.where(np.floor(time) % 2 == 0, 0.0, 2.0)
    assert la_post.transitions(time, values, 1.0, 0.0, 9.9) == 9
    assert la_post.transitions(time, values, 1.0, 2.2, 4.8) == 2
    with pytest.raises(PostError):
        la_post.transitions(time, values, 1.0, 20.0, 30.0)


# Assert and deassert times

def test_los_times_known_answer():
    time, los = los_record()
    assert_after, deassert_after = la_post.los_times(time, los, HALF, DARK, WEAK)
    assert assert_after == pytest.approx(0.4e-6, abs=2e-9)
    assert deassert_after == pytest.approx(0.6e-6, abs=2e-9)


def test_los_times_are_not_swapped():
    time, los = los_record(assert_at=2.0e-6, deassert_at=4.1e-6)
    assert_after, deassert_after = la_post.los_times(time, los, HALF, DARK, WEAK)
    assert assert_after > deassert_after


def test_los_that_never_asserts_fails():
    time, los = los_record(assert_at=5e-6, deassert_at=5.5e-6)
    with pytest.raises(PostError, match="did not assert"):
        la_post.los_times(time, los, HALF, DARK, WEAK)


def test_los_that_never_deasserts_fails():
    time, los = los_record(deassert_at=7e-6)
    with pytest.raises(PostError, match="did not deassert"):
        la_post.los_times(time, los, HALF, DARK, WEAK)


def test_los_high_during_data_fails():
    time, los = los_record(high_before=True)
    with pytest.raises(PostError, match="full-scale"):
        la_post.los_times(time, los, HALF, DARK, WEAK)


def test_los_falling_back_in_the_dark_fails():
    time, los = los_record(glitch=2.5e-6)
    with pytest.raises(PostError, match="fell again"):
        la_post.los_times(time, los, HALF, DARK, WEAK)


# Files and settings

def write_los_time(folder, dark=DARK, weak=WEAK, squelched_glitch=False):
    time, los = los_record()
    data = np.zeros_like(time)
    dout = np.full_like(time, -0.3)
    if squelched_glitch:
        data[(time > 3e-6) & (time < 3.01e-6)] = 1.8
        dout[(time > 2e-6) & (time < 2.01e-6)] = 0.3
    rows = np.column_stack([time, los, data, dout])
    np.savetxt(folder / "los_time.dat", rows, header="time v(los) v(data) dout", comments="")
    (folder / "los_time_events.txt").write_text(f"dark_at = {dark}\nweak_at = {weak}\n")


def test_los_time_figures_from_files(tmp_path):
    write_los_time(tmp_path)
    figures = la_post.los_time_figures(tmp_path, HALF, *la_post.read_times(tmp_path))
    assert figures["los_assert_us"] == pytest.approx(0.4, abs=0.01)
    assert figures["los_deassert_us"] == pytest.approx(0.6, abs=0.01)
    assert figures["squelch_transitions"] == 0


def test_squelch_glitches_are_counted(tmp_path):
    write_los_time(tmp_path, squelched_glitch=True)
    figures = la_post.los_time_figures(tmp_path, HALF, *la_post.read_times(tmp_path))
    assert figures["squelch_transitions"] == 4


def test_missing_or_garbled_events_fail(tmp_path):
    with pytest.raises(PostError):
        la_post.read_times(tmp_path)
    (tmp_path / "los_time_events.txt").write_text("dark_at = 1e-6\n")
    with pytest.raises(PostError):
        la_post.read_times(tmp_path)
    (tmp_path / "los_time_events.txt").write_text("dark_at = 1e-6\nweak_at = soon\n")
    with pytest.raises(PostError):
        la_post.read_times(tmp_path)


def test_missing_record_fails(tmp_path):
    with pytest.raises(PostError):
        la_post.los_time_figures(tmp_path, HALF, DARK, WEAK)
    with pytest.raises(PostError):
        la_post.sensitivity_figures(tmp_path, HALF)
    with pytest.raises(PostError):
        chip_post.chip_data_figures(tmp_path, HALF)


def test_half_supply_from_the_corner(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.71")
    assert chip_post.half_supply() == pytest.approx(0.855)
    monkeypatch.setenv("SIGNOFF_VDD", "1710")
    with pytest.raises(PostError):
        chip_post.half_supply()
    monkeypatch.delenv("SIGNOFF_VDD")
    with pytest.raises(PostError):
        chip_post.half_supply()
