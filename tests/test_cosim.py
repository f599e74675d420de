"""sar_cal in ngspice d_cosim, closed through an ideal receiver."""

import bisect
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "sar_ideal_loop.sp"
CELL = ROOT / "cells" / "kakrel_logic.spice"
LIBRARY = ROOT / "build" / "logic" / "sar_cal.so"

VDD = 1.8
PERIOD = 20e-9
MID_CODE = 32
CYCLES_TO_DONE = 66
CYCLE_LIMIT = 100
COMPARE_CYCLES = 18
OUTPUTS = ["search", "cmp_en", "cal_done", "t5", "t4", "t3", "t2", "t1", "t0"]
LOG_ERRORS = re.compile(r"error|cannot open|failed to load|warning", re.IGNORECASE)


@dataclass
class State:
    search: int
    cmp_en: int
    cal_done: int
    trim: int


@pytest.fixture(scope="session")
def library():
    # Missing tools fail the run rather than skip it.
    for tool in ("make", "ngspice", "verilator"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    build = subprocess.run(
        ["make", "-f", str(ROOT / "mk" / "logic.mk"), "logic"],
        cwd=ROOT, capture_output=True, text=True, timeout=300,
    )
    if build.returncode != 0 or not LIBRARY.is_file():
        pytest.fail(f"logic library was not built\n{build.stdout}\n{build.stderr}")
    return LIBRARY


def simulate(folder, **params):
    deck = DECK.read_text()
    for name, value in params.items():
        deck, count = re.subn(rf"^\.param {name}=\S+$", f".param {name}={value}",
                              deck, flags=re.MULTILINE)
        assert count == 1, f"deck has no .param line for {name}"
    (folder / DECK.name).write_text(deck)
    (folder / CELL.name).write_text(CELL.read_text().replace("$ROOT", str(ROOT)))

    run = subprocess.run(["ngspice", "-b", DECK.name], cwd=folder,
                         capture_output=True, text=True, timeout=60)
    log = run.stdout + run.stderr
    assert run.returncode == 0, log
    problems = [line for line in log.splitlines() if LOG_ERRORS.search(line)]
    assert not problems, "\n".join(problems)
    return read_table(folder / "sar_ideal_loop.txt"), read_vcd(folder / "sar_ideal_loop.vcd")


def read_table(path):
    lines = path.read_text().splitlines()
    names = [name[2:-1] if name.startswith("v(") else name for name in lines[0].split()]
    columns = {name: [] for name in names}
    for line in lines[1:]:
        for name, value in zip(names, line.split()):
            columns[name].append(float(value))
    return columns


def read_vcd(path):
    """Every value a digital node took, as a set of characters."""
    body = path.read_text().split("$enddefinitions $end", 1)[1]
    values = set()
    for line in body.split():
        if not line.startswith(("#", "$")):
            values.add(line[0])
    return values


def value_at(table, name, time):
    times = table["time"]
    index = bisect.bisect_right(times, time)
    t0, t1 = times[index - 1], times[index]
    v0, v1 = table[name][index - 1], table[name][index]
    return v0 + (v1 - v0) * (time - t0) / (t1 - t0)


def crossings(table, name, rising):
    times, values = table["time"], table[name]
    level = VDD / 2
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        if (before < level <= after) if rising else (before >= level > after):
            fraction = (level - before) / (after - before)
            found.append(times[index - 1] + fraction * (times[index] - times[index - 1]))
    return found


def state_at(table, time):
    bits = {}
    for name in OUTPUTS:
        volts = value_at(table, name, time)
        assert volts < 0.1 * VDD or volts > 0.9 * VDD, \
            f"{name} at {volts:.3f} V is not a logic level at {time * 1e9:.1f} ns"
        bits[name] = int(volts > VDD / 2)
    trim = sum(bits[f"t{bit}"] << bit for bit in range(6))
    return State(bits["search"], bits["cmp_en"], bits["cal_done"], trim)


def calibrate(folder, offset_code, glitch_edges=(), glitch_volts=-1.0):
    edges = list(glitch_edges) + [0, 0]
    table, vcd_values = simulate(folder, offset_code=offset_code, glitch_volts=glitch_volts,
                                 glitch_first=edges[0], glitch_second=edges[1])
    assert vcd_values <= {"0", "1"}, f"digital nodes took values {sorted(vcd_values)}"

    release = crossings(table, "rst_n", rising=True)[0]
    second_reset = crossings(table, "rst_n", rising=False)[0]
    clock = crossings(table, "clk", rising=True)

    # Outputs are read just before each rising edge, where they are settled.
    # cycles[k] is the state after the k-th rising edge following release.
    during_reset = [state_at(table, edge - 0.5e-9) for edge in clock if edge < release]
    after = [edge for edge in clock if release < edge < second_reset]
    cycles = [None] + [state_at(table, edge - 0.5e-9) for edge in after[1:]]

    assert during_reset and all(s == State(1, 0, 0, MID_CODE) for s in during_reset)

    done = next(k for k in range(1, len(cycles)) if cycles[k].cal_done)
    done_time = crossings(table, "cal_done", rising=True)[0]
    assert done_time - release < CYCLE_LIMIT * PERIOD
    assert done == CYCLES_TO_DONE

    final = cycles[done].trim
    finish = done - 2
    assert all(s.search for s in cycles[1:finish])
    assert all(not s.search and s.trim == final for s in cycles[finish:])
    assert all(s.cal_done for s in cycles[done:])
    assert sum(s.cmp_en for s in cycles[1:]) == COMPARE_CYCLES
    assert not any(s.cmp_en for s in cycles[finish:])

    # A new reset acts without waiting for a clock edge
    next_edge = next(edge for edge in clock if edge > second_reset)
    assert next_edge - second_reset > 5e-9
    assert state_at(table, second_reset + 5e-9) == State(1, 0, 0, MID_CODE)

    return final


@pytest.mark.parametrize("offset_code, expected", [
    (0, 0),
    (15.4, 15),
    (15.6, 16),
    (16.4, 16),
    (16.6, 17),
    (31.4, 31),
    (31.6, 32),
    (32.4, 32),
    (32.6, 33),
    (63, 63),
])
def test_final_code(library, tmp_path, offset_code, expected):
    final = calibrate(tmp_path, offset_code)
    assert final == expected


# Bits 5, 3 and 0 are read at edges 37 to 39, 47 to 49 and 62 to 64 after release.
@pytest.mark.parametrize("glitch_edges, glitch_volts", [
    ((37,), -1.0),
    ((48,), -1.0),
    ((64,), 1.0),
])
def test_one_wrong_decision_is_outvoted(library, tmp_path, glitch_edges, glitch_volts):
    final = calibrate(tmp_path, 40.4, glitch_edges, glitch_volts)
    assert final == 40


def test_two_wrong_decisions_flip_the_bit(library, tmp_path):
    final = calibrate(tmp_path, 40.4, (37, 39))
    assert final == 31
