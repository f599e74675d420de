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


def test_instances_of_one_device_add_in_power():
    report = REPORT + "onoise_total.m.xdut.xrx.xmsks.xsecond = 3.0e-04\n"
    values = referred(report)
    assert values["xrx.xmsks"] == pytest.approx(36.0)
    assert values["xrx.xmsks.xsecond"] == pytest.approx(36.0)


@pytest.mark.parametrize("report", [
    "",
    "onoise_total = 5.0e-04\n",
    REPORT.replace("onoise_total = 5.0e-04\n", ""),
    REPORT.replace("= 3.0e-04", "= nan"),
    REPORT.replace("= 4.0e-04\n", "= -4.0e-04\n", 1),
])
def test_garbled_report_fails(report):
    with pytest.raises(noise_post.NoiseReportError):
        noise_post.read_contributions(report)


def test_in_rms_from_log():
    assert noise_post.read_in_rms("zt_kohm = 4.9e+01\nin_rms_na = 5.8822e+01\n") == pytest.approx(58.822)
    with pytest.raises(noise_post.NoiseReportError):
        noise_post.read_in_rms("zt_kohm = 4.9e+01\n")


def run_script(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "noise_post.py")],
                          env=environment, capture_output=True, text=True)


def test_script_prints_the_list(tmp_path):
    (tmp_path / "noise_contributions.txt").write_text(REPORT)
    (tmp_path / "run.log").write_text("in_rms_na = 6.0e+01\n")
    run = run_script(tmp_path)
    assert run.returncode == 0, run.stderr
    lines = run.stdout.splitlines()
    assert "60.0 nA" in lines[0]
    assert lines[1].split() == ["xrx.xrls", "48.0", "nA"]
    assert lines[2].split() == ["xrx.xmsks", "36.0", "nA"]
    assert lines[-1].split() == ["vcg", "stack", "0.0", "nA"]


def test_script_fails_on_missing_file(tmp_path):
    (tmp_path / "run.log").write_text("in_rms_na = 6.0e+01\n")
    run = run_script(tmp_path)
    assert run.returncode != 0
    assert run.stdout == ""
