"""Noise contribution report of the small-signal bench."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import noise_post  # noqa: E402

# two devices of 3e-4 V and 4e-4 V make 5e-4 V in all
REPORT = """\
inoise_total = 5.0e-08
onoise_total = 5.0e-04
onoise_total.m.xdut.xrx.xmsks.msky130_fd_pr__nfet_01v8 = 3.0e-04
onoise_total.m.xdut.xrx.xmsks.msky130_fd_pr__nfet_01v8.1overf = 1.0e-04
onoise_total.m.xdut.xrx.xmsks.msky130_fd_pr__nfet_01v8.id = 2.8e-04
onoise_total_r.xdut.xrx.xrls.rbody = 4.0e-04
onoise_total_r.xdut.xrx.xrls.rbody_thermal = 4.0e-04
"""

# of 1e-3 V in all: xrls 8e-4, xrcg 4e-4 from its two resistors, xmp2 3e-4, xmb0 2e-4
STACK_REPORT = """\
inoise_total = 1.0e-07
onoise_total = 1.0e-03
onoise_total.m.xdut.xbias.xmb0.msky130_fd_pr__nfet_01v8 = 2.0e-04
onoise_total.m.xdut.xbias.xmb0.msky130_fd_pr__nfet_01v8.1overf = 1.6e-04
onoise_total.m.xdut.xbias.xmb0.msky130_fd_pr__nfet_01v8.id = 1.2e-04
onoise_total.m.xdut.xbias.xmp2.msky130_fd_pr__pfet_01v8 = 3.0e-04
onoise_total.m.xdut.xbias.xmp2.msky130_fd_pr__pfet_01v8.1overf = 1.8e-04
onoise_total.m.xdut.xbias.xmp2.msky130_fd_pr__pfet_01v8.id = 2.3e-04
onoise_total.m.xdut.xbias.xmp2.msky130_fd_pr__pfet_01v8.igb = 1.0e-05
onoise_total.m.xdut.xbias.xmp2.msky130_fd_pr__pfet_01v8.igd = 1.0e-05
onoise_total.m.xdut.xbias.xmp2.msky130_fd_pr__pfet_01v8.igs = 1.0e-05
onoise_total.m.xdut.xbias.xmp2.msky130_fd_pr__pfet_01v8.rbdb = 2.0e-05
onoise_total.m.xdut.xbias.xmp2.msky130_fd_pr__pfet_01v8.rbpb = 2.0e-05
onoise_total.m.xdut.xbias.xmp2.msky130_fd_pr__pfet_01v8.rbpd = 2.0e-05
onoise_total.m.xdut.xbias.xmp2.msky130_fd_pr__pfet_01v8.rbps = 2.0e-05
onoise_total.m.xdut.xbias.xmp2.msky130_fd_pr__pfet_01v8.rbsb = 2.0e-05
onoise_total.m.xdut.xbias.xmp2.msky130_fd_pr__pfet_01v8.rd = 1.0e-05
onoise_total.m.xdut.xbias.xmp2.msky130_fd_pr__pfet_01v8.rg = 1.0e-05
onoise_total.m.xdut.xbias.xmp2.msky130_fd_pr__pfet_01v8.rs = 1.0e-05
onoise_total.m.xdut.xbias.xmp2.msky130_fd_pr__pfet_01v8.ibs = 1.0e-05
onoise_total.m.xdut.xbias.xmp2.msky130_fd_pr__pfet_01v8.ibd = 1.0e-05
onoise_total_r.xdut.xbias.xrcg.rbody = 2.4e-04
onoise_total_r.xdut.xbias.xrcg.rbody_1overf = 0.0e+00
onoise_total_r.xdut.xbias.xrcg.rbody_thermal = 2.4e-04
onoise_total_r.xdut.xbias.xrcg.rhead = 3.2e-04
onoise_total_r.xdut.xbias.xrcg.rhead_1overf = 0.0e+00
onoise_total_r.xdut.xbias.xrcg.rhead_thermal = 3.2e-04
onoise_total_r.xdut.xrx.xrls.rbody = 8.0e-04
onoise_total_r.xdut.xrx.xrls.rbody_1overf = 4.8e-04
onoise_total_r.xdut.xrx.xrls.rbody_thermal = 6.4e-04
"""


def referred(report, in_rms_na=60.0):
    total, elements = noise_post.read_contributions(report)
    return noise_post.input_referred(in_rms_na, total, noise_post.group_by_instance(elements))


def test_known_split():
    values = referred(REPORT)
    assert values == pytest.approx({"xrx.xmsks": 36.0, "xrx.xrls": 48.0})


def test_parts_are_not_counted_twice():
    total, elements = noise_post.read_contributions(REPORT)
    assert total == pytest.approx(5e-4)
    assert len(elements) == 2


def test_ranking_in_both_orders():
    lines = REPORT.splitlines()
    swapped = "\n".join(lines[:2] + lines[5:] + lines[2:5])
    for report in (REPORT, swapped):
        values = referred(report)
        assert max(values, key=values.get) == "xrx.xrls"


def test_nested_instances_stay_apart():
    report = REPORT + "onoise_total.m.xdut.xrx.xmsks.xsecond = 3.0e-04\n"
    values = referred(report)
    assert values["xrx.xmsks"] == pytest.approx(36.0)
    assert values["xrx.xmsks.xsecond"] == pytest.approx(36.0)


def test_elements_of_one_instance_add_in_power():
    values = referred(STACK_REPORT, in_rms_na=100.0)
    assert values["xbias.xrcg"] == pytest.approx(40.0)


def test_every_part_of_a_device_is_left_out():
    # the parts ngspice lists for a BSIM4 device and a sky130 resistor
    values = referred(STACK_REPORT, in_rms_na=100.0)
    assert values == pytest.approx({"xrx.xrls": 80.0, "xbias.xrcg": 40.0,
                                    "xbias.xmp2": 30.0, "xbias.xmb0": 20.0})


def test_bias_cell_adds_in_power(tmp_path):
    run = run_script(write_folder(tmp_path, STACK_REPORT, "in_rms_na = 1.0e+02\n"))
    assert run.returncode == 0, run.stderr
    lines = run.stdout.splitlines()
    assert [line.split()[0] for line in lines[1:5]] == ["xrx.xrls", "xbias.xrcg", "xbias.xmp2", "xbias.xmb0"]
    assert lines[-1].split() == ["bias", "cell", "53.9", "nA"]


@pytest.mark.parametrize("report", [
    "",
    "onoise_total = 5.0e-04\n",
    REPORT.replace("onoise_total = 5.0e-04\n", ""),
    REPORT.replace("= 3.0e-04", "= nan"),
    REPORT.replace("= 4.0e-04\n", "= -4.0e-04\n", 1),
    REPORT.replace("onoise_total = 5.0e-04", "onoise_total = 0.0e+00"),
])
def test_garbled_report_fails(report):
    with pytest.raises(noise_post.NoiseReportError):
        noise_post.read_contributions(report)


@pytest.mark.parametrize("first,last", [(40.0, 60.0), (60.0, 40.0)])
def test_in_rms_takes_the_last_print(first, last):
    log = f"in_rms_na = {first:.4e}\nzt_kohm = 4.9e+01\nin_rms_na = {last:.4e}\nin_rms_zt_na = 5.0e+01\n"
    assert noise_post.read_in_rms(log) == pytest.approx(last)


def test_in_rms_from_log():
    assert noise_post.read_in_rms("zt_kohm = 4.9e+01\nin_rms_na = 5.8822e+01\n") == pytest.approx(58.822)
    with pytest.raises(noise_post.NoiseReportError):
        noise_post.read_in_rms("zt_kohm = 4.9e+01\n")


def run_script(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "noise_post.py")],
                          env=environment, capture_output=True, text=True)


def write_folder(folder, report, log):
    (folder / "noise_contributions.txt").write_text(report)
    (folder / "run.log").write_text(log)
    return folder


def test_script_prints_the_list(tmp_path):
    run = run_script(write_folder(tmp_path, REPORT, "in_rms_na = 6.0e+01\n"))
    assert run.returncode == 0, run.stderr
    lines = run.stdout.splitlines()
    assert "60.0 nA" in lines[0]
    assert lines[1].split() == ["xrx.xrls", "48.0", "nA"]
    assert lines[2].split() == ["xrx.xmsks", "36.0", "nA"]
    assert lines[-1].split() == ["bias", "cell", "0.0", "nA"]


def test_script_fails_on_missing_file(tmp_path):
    (tmp_path / "run.log").write_text("in_rms_na = 6.0e+01\n")
    run = run_script(tmp_path)
    assert run.returncode != 0
    assert run.stdout == ""


@pytest.mark.parametrize("order", [1, -1])
def test_script_lists_the_ten_largest_in_order(tmp_path, order):
    sizes = [12, 3, 7, 11, 1, 9, 5, 2, 10, 8, 4, 6][::order]
    rows = [f"onoise_total_r.xdut.xpa1.xr{size}.rbody = {size}.0e-05\n" for size in sizes]
    report = "onoise_total = 1.0e-03\n" + "".join(rows)
    run = run_script(write_folder(tmp_path, report, "in_rms_na = 1.0e+02\n"))
    assert run.returncode == 0, run.stderr
    listed = [line.split() for line in run.stdout.splitlines()[1:-1]]
    assert listed == [[f"xpa1.xr{size}", f"{size}.0", "nA"] for size in range(12, 2, -1)]


def assert_fails(run, message):
    assert run.returncode == 1
    assert run.stdout == ""
    assert len(run.stderr.strip().splitlines()) == 1
    assert message in run.stderr


@pytest.mark.parametrize("report,log,message", [
    (REPORT, "zt_kohm = 4.9e+01\n", "in_rms_na is missing"),
    (REPORT.replace("= 3.0e-04", "= 3.0e-0x"), "in_rms_na = 6.0e+01\n", "3.0e-0x"),
    (REPORT, "in_rms_na = 6.0e+0x\n", "6.0e+0x"),
    (REPORT.replace("= 3.0e-04", "= nan"), "in_rms_na = 6.0e+01\n", "bad value"),
    ("", "in_rms_na = 6.0e+01\n", "no onoise_total"),
])
def test_script_fails_on_garbled_input(tmp_path, report, log, message):
    assert_fails(run_script(write_folder(tmp_path, report, log)), message)


def test_script_fails_on_missing_log(tmp_path):
    (tmp_path / "noise_contributions.txt").write_text(REPORT)
    assert_fails(run_script(tmp_path), "run.log")


def test_script_fails_without_signoff_dir():
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "noise_post.py")],
                         env=environment, capture_output=True, text=True)
    assert_fails(run, "SIGNOFF_DIR")
