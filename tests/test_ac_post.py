"""Saturation margins of the ac testbench."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import ac_post  # noqa: E402

HEADER = " BSIM4v5: Berkeley Short Channel IGFET Model-4"

# name, vds, vdsat, id, l
RX_INPUT = ("m.xdut.xrx.xmsks.msky", 0.244852, 0.13111, 7.63287e-05, 5e-07)
RX_CASCODE = ("m.xdut.xrx.xmcs.msky1", 0.878704, 0.066201, 0.000107836, 1.5e-07)
DAC_UNIT = ("m.xdut.xdac.xu5.msky1", 0.642758, 0.325778, 1.24791e-05, 6e-06)
DAC_SWITCH = ("m.xdut.xdac.x87.msky1", -0.107612, 0.126577, 4.20204e-07, 1.5e-07)
PA1_LOAD = ("m.xdut.xpa1.xm1.msky1", 0.771488, 0.0682241, 0.000122165, 1.5e-07)
PA2_TAIL = ("m.xdut.xpa2.xt1.msky1", 0.48969, 0.134213, 0.000182443, 1e-06)
BIAS = ("m.xdut.xbias.xmcg.msk", 0.775498, 0.0646762, 1.94812e-05, 1.5e-07)


def show_table(devices, per_block=3):
    """Devices in the layout of ngspice's 'show m : vds vdsat id'."""
    lines = []
    for begin in range(0, len(devices), per_block):
        block = devices[begin:begin + per_block]
        lines += [HEADER,
                  f"{'device':>11} " + " ".join(device[0] for device in block),
                  f"{'model':>11} " + " ".join(f"{device[0][2:]}:nshort" for device in block)]
        for column, key in enumerate(("vds", "vdsat", "id", "l"), 1):
            lines.append(f"{key:>11}" + "".join(f"{device[column]:>22}" for device in block))
        lines.append("")
    return "\n".join(lines) + "\n"


def margin(device):
    return abs(device[1]) - device[2]


def least(table, prefixes=ac_post.ANALOG_PATHS):
    return ac_post.least_margin(ac_post.read_show(table), prefixes)


# Reading the table

def test_real_excerpt_is_read_in_full():
    devices = ac_post.read_show((CASES / "ac_tt_saturation_dark.txt").read_text())
    assert len(devices) == 21
    assert devices["m.xdut.xdac.x24.msky1"] == pytest.approx(
        {"vds": -0.566377, "vdsat": 0.207224, "id": 3.1254e-06, "l": 1.5e-07})
    assert devices["m.xdut.xbias.x76.msky"]["id"] == pytest.approx(4.24488e-05)


def test_table_in_one_block_and_in_many_agree():
    devices = [RX_INPUT, RX_CASCODE, DAC_UNIT, PA1_LOAD]
    assert ac_post.read_show(show_table(devices, 4)) == ac_post.read_show(show_table(devices, 1))


# Least margin

def test_known_answer():
    assert least(show_table([RX_CASCODE, DAC_UNIT, RX_INPUT, PA1_LOAD])) == (
        pytest.approx(0.113742, abs=1e-9), RX_INPUT[0])


@pytest.mark.parametrize("order", [1, -1])
def test_least_margin_in_either_order(order):
    wide = ("m.xdut.xrx.xmcr.msky1", 0.50, 0.10, 1e-4, 1.5e-07)
    narrow = ("m.xdut.xrx.xmcs.msky1", 0.30, 0.10, 1e-4, 1.5e-07)
    value, name = least(show_table([wide, narrow][::order]))
    assert (value, name) == (pytest.approx(0.20), narrow[0])


@pytest.mark.parametrize("vds,current", [(-0.42, 2e-5), (-0.42, -2e-5), (0.42, 2e-5)])
def test_pmos_vds_counts_by_its_magnitude(vds, current):
    pmos = ("m.xdut.xdac.xup.msky1", vds, 0.325778, current, 6e-06)
    value, name = least(show_table([RX_CASCODE, pmos, RX_INPUT]))
    assert (value, name) == (pytest.approx(0.094222, abs=1e-9), pmos[0])


def test_negative_vds_is_not_a_lower_margin():
    pmos = ("m.xdut.xdac.xup.msky1", -0.90, 0.325778, 1.2e-5, 6e-06)
    assert least(show_table([pmos, RX_INPUT]))[1] == RX_INPUT[0]


@pytest.mark.parametrize("current", [5e-8, -5e-8, 1e-12, 0.0])
def test_dummies_and_off_devices_are_left_out(current):
    off = ("m.xdut.xrx.xmskr.msky", 0.14, 0.13, current, 5e-07)
    assert least(show_table([RX_CASCODE, off, RX_INPUT])) == (
        pytest.approx(margin(RX_INPUT)), RX_INPUT[0])


def test_half_step_unit_counts():
    unit = ("m.xdut.xdac.x97.msky1", 0.40, 0.325777, 1.9e-07, 1.2e-05)
    assert least(show_table([RX_INPUT, unit])) == (pytest.approx(0.074223), unit[0])


@pytest.mark.parametrize("device", [
    ("m.xdut.xbias.xmp2.msk", -0.38, 0.3, -1.9e-5, 6e-06),
    ("m.xdut.xbias.x12.msky1", 0.21, 0.13, 4.3e-5, 5e-07),
    ("m.xdut.xdac.x55.msky1", -0.44, 0.36, -1.25e-5, 6e-06),
    ("m.xdut.xpa2.xm1.msky1", 0.15, 0.07, 4.7e-4, 1.5e-07),
])
def test_bias_dac_units_and_post_amplifiers_count(device):
    assert least(show_table([RX_CASCODE, device, RX_INPUT])) == (
        pytest.approx(margin(device)), device[0])


def test_dac_switches_are_left_out():
    # a switch in triode still steers its unit's current
    assert least(show_table([DAC_SWITCH, DAC_UNIT, RX_INPUT])) == (
        pytest.approx(margin(RX_INPUT)), RX_INPUT[0])


def test_dac_device_without_length_fails():
    table = show_table([RX_INPUT, DAC_UNIT]).replace(f"{6e-06:>22}", f"{'':>22}")
    table = "\n".join(line for line in table.splitlines() if not line.lstrip().startswith("l "))
    with pytest.raises(ac_post.ShowError, match="lacks l"):
        least(table)


@pytest.mark.parametrize("name", [
    "m.xdut.xcmp.xm1.msky1",
    "m.xdut.xdac.xonp.msky",
    "m.xdut.xif.xmpc2.msky",
    "m.xdut.xpa3.xm1.msky1",
])
def test_devices_outside_the_paths_are_left_out(name):
    outside = (name, 0.15, 0.14, 2e-5, 1.5e-07)
    assert least(show_table([outside, RX_INPUT]))[1] == RX_INPUT[0]


def test_no_conducting_device_fails():
    off = ("m.xdut.xrx.xmskr.msky", 0.24, 0.13, 1e-10, 5e-07)
    comparator = ("m.xdut.xcmp.xm1.msky1", 0.2, 0.1, 1e-5, 1.5e-07)
    with pytest.raises(ac_post.ShowError, match="no conducting device"):
        least(show_table([off, comparator]))


# Bad tables

@pytest.mark.parametrize("damage,message", [
    (lambda text: text.replace("0.878704", "0.87x704"), "not a number"),
    (lambda text: text.replace("0.878704", "nan"), "vds of m.xdut.xrx.xmcs.msky1 is nan"),
    (lambda text: text.replace("0.878704", "inf"), "is inf"),
    (lambda text: text.replace("0.878704", ""), "2 values for 3 devices"),
    (lambda text: text.replace("0.878704", "0.878704 0.1"), "4 values for 3 devices"),
    (lambda text: text.replace("vdsat", "vgs"), "lacks vdsat"),
    (lambda text: "\n".join(line for line in text.splitlines()
                            if not line.lstrip().startswith("id ")), "lacks id"),
    (lambda text: text.split("device")[1], "before any device line"),
    (lambda text: text + show_table([RX_CASCODE]), "listed twice"),
    (lambda text: "", "no devices"),
    (lambda text: HEADER + "\n\n", "no devices"),
])
def test_garbled_table_fails(damage, message):
    table = damage(show_table([RX_INPUT, RX_CASCODE, DAC_UNIT]))
    with pytest.raises(ac_post.ShowError, match=message):
        ac_post.read_show(table)


# Script

def run_script(folder):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, str(ROOT / "benches" / "ac_post.py")],
                          env=environment, capture_output=True, text=True)


def figures(stdout):
    pairs = [line.split(" = ") for line in stdout.splitlines() if " = " in line]
    return {name: float(value) for name, value in pairs}


def write_tables(folder, dark, lit):
    (folder / "saturation_dark.txt").write_text(show_table(dark))
    (folder / "saturation_lit.txt").write_text(show_table(lit))


def test_script_on_real_excerpt(tmp_path):
    for condition in ("dark", "lit"):
        shutil.copy(CASES / f"ac_tt_saturation_{condition}.txt",
                    tmp_path / f"saturation_{condition}.txt")
    run = run_script(tmp_path)
    assert run.returncode == 0, run.stderr
    assert figures(run.stdout) == {"sat_margin_dark_mv": 124.804,
                                   "sat_margin_lit_mv": 114.872,
                                   "sat_margin_mv": 114.872}
    assert run.stdout.splitlines()[:2] == [
        "least saturation margin dark: 124.8 mV in m.xdut.xbias.x76.msky",
        "least saturation margin lit: 114.9 mV in m.xdut.xrx.x1.msky130",
    ]


@pytest.mark.parametrize("dark_lower", [True, False])
def test_script_takes_the_lower_condition(tmp_path, dark_lower):
    low = ("m.xdut.xrx.xmsks.msky", 0.20, 0.13, 7.6e-5, 5e-07)
    high = ("m.xdut.xrx.xmsks.msky", 0.35, 0.13, 7.6e-5, 5e-07)
    dark, lit = (low, high) if dark_lower else (high, low)
    write_tables(tmp_path, [RX_CASCODE, dark], [RX_CASCODE, lit])
    run = run_script(tmp_path)
    assert run.returncode == 0, run.stderr
    printed = figures(run.stdout)
    assert printed["sat_margin_dark_mv"] == pytest.approx(margin(dark) * 1e3, abs=1e-3)
    assert printed["sat_margin_lit_mv"] == pytest.approx(margin(lit) * 1e3, abs=1e-3)
    assert printed["sat_margin_mv"] == pytest.approx(70.0, abs=1e-3)


def test_post_amplifier_and_bias_count_dark_and_lit(tmp_path):
    pa2 = ("m.xdut.xpa2.xt1.msky1", 0.17, 0.134213, 1.8e-4, 1e-06)
    bias = ("m.xdut.xbias.xmp2.msk", -0.35, 0.30, -1.9e-5, 6e-06)
    write_tables(tmp_path, [pa2, RX_INPUT, RX_CASCODE], [RX_INPUT, bias, RX_CASCODE])
    run = run_script(tmp_path)
    assert run.returncode == 0, run.stderr
    printed = figures(run.stdout)
    assert printed["sat_margin_dark_mv"] == pytest.approx(35.787, abs=1e-3)
    assert printed["sat_margin_lit_mv"] == pytest.approx(50.0, abs=1e-3)
    assert run.stdout.splitlines()[0].endswith("in m.xdut.xpa2.xt1.msky1")
    assert run.stdout.splitlines()[1].endswith("in m.xdut.xbias.xmp2.msk")


def assert_fails(run, message):
    assert run.returncode == 1
    assert run.stdout == ""
    assert len(run.stderr.strip().splitlines()) == 1
    assert message in run.stderr


@pytest.mark.parametrize("missing", ["saturation_dark.txt", "saturation_lit.txt"])
def test_script_fails_on_missing_table(tmp_path, missing):
    write_tables(tmp_path, [RX_INPUT], [RX_INPUT])
    (tmp_path / missing).unlink()
    assert_fails(run_script(tmp_path), f"{missing} is missing")


def test_script_fails_without_signoff_dir():
    assert_fails(run_script(None), "SIGNOFF_DIR")


@pytest.mark.parametrize("condition", ["dark", "lit"])
@pytest.mark.parametrize("damage,message", [
    (lambda text: text.replace("0.244852", "0.24485.2"), "not a number"),
    (lambda text: text.replace("0.244852", ""), "2 values for 3 devices"),
    (lambda text: text.replace("7.63287e-05", "-nan"), "is -nan"),
    (lambda text: "", "no devices"),
])
def test_script_fails_on_garbled_table(tmp_path, condition, damage, message):
    write_tables(tmp_path, [RX_INPUT, RX_CASCODE, DAC_UNIT], [RX_INPUT, RX_CASCODE, DAC_UNIT])
    path = tmp_path / f"saturation_{condition}.txt"
    path.write_text(damage(path.read_text()))
    assert_fails(run_script(tmp_path), message)


def test_script_fails_when_a_condition_has_no_conducting_device(tmp_path):
    comparator = ("m.xdut.xcmp.xm1.msky1", 0.2, 0.1, 1e-5, 1.5e-07)
    clock = ("m.xdut.xif.x3.msky1", 0.2, 0.1, 1e-5, 1.5e-07)
    write_tables(tmp_path, [RX_INPUT], [comparator, clock])
    assert_fails(run_script(tmp_path), "no conducting device")
