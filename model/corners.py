"""Runs of the model testbench and the other benches that the model records read."""

import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from model.receiver import ParameterError, load_parameters

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/kakrel.toml"
OUTPUT = Path("build/model")
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold")
PARAMETER_FILE = "model_parameters.json"

# two simulations at a time, one core each
WORKERS = 2


class RunError(Exception):
    pass


def sim_command(bench, corner, out, samples=None, cores=1):
    command = ["signoff", "sim", "-j", str(cores), CONFIG, bench, "--corner", corner, "--out", str(out)]
    if samples:
        command += ["--samples", str(samples)]
    return command


def run_sim(bench, corner, out, samples=None, cores=1):
    """Run one `signoff sim`; its own output goes to OUT.log beside the run folder."""
    command = sim_command(bench, corner, out, samples, cores)
    log = ROOT / f"{out}.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    with log.open("w") as stream:
        stream.write(" ".join(command) + "\n")
        stream.flush()
        result = subprocess.run(command, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT)
    return result.returncode, log


def parameter_path(out, bench_run):
    return ROOT / out / "spec" / "model" / bench_run / PARAMETER_FILE


def model_corners(corners=CORNERS):
    """Run the model bench at each corner and load its parameters.

    Returns (parameters by corner, failures by corner). A corner fails when its
    run leaves no readable parameter file, whatever signoff's exit code.
    """
    def one(corner):
        out = OUTPUT / corner
        status, log = run_sim("model", corner, out)
        try:
            return corner, load_parameters(parameter_path(out, corner)), None
        except ParameterError as error:
            return corner, None, f"{error} (signoff sim exit {status}, log {log.relative_to(ROOT)})"

    parameters, failures = {}, {}
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for corner, loaded, failure in pool.map(one, corners):
            if failure:
                failures[corner] = failure
            else:
                parameters[corner] = loaded
    return parameters, failures


def model_samples(corner, samples, out):
    """Mismatch samples of the model bench at one corner, in order of sample number."""
    status, log = run_sim("model", corner, out, samples=samples, cores=WORKERS)
    loaded, failures = [], []
    for sample in range(1, samples + 1):
        try:
            loaded.append(load_parameters(parameter_path(out, f"{corner}_sample_{sample}")))
        except ParameterError as error:
            failures.append(f"sample {sample}: {error}")
    if failures:
        failures.append(f"signoff sim exit {status}, log {log.relative_to(ROOT)}")
    return loaded, failures


def figure_samples(bench, figure, corner, samples, out):
    """One printed figure from each mismatch sample of a deck bench, read from its run.log."""
    status, log = run_sim(bench, corner, out, samples=samples, cores=WORKERS)
    pattern = re.compile(rf"^\s*{re.escape(figure)}\s*=\s*(\S+)\s*$")
    values, failures = [], []
    for sample in range(1, samples + 1):
        run_log = ROOT / out / "spec" / bench / f"{corner}_sample_{sample}" / "run.log"
        if not run_log.is_file():
            failures.append(f"sample {sample}: {run_log.relative_to(ROOT)} is missing")
            continue
        found = [match.group(1) for line in run_log.read_text(errors="replace").splitlines()
                 if (match := pattern.match(line))]
        if len(found) != 1:
            failures.append(f"sample {sample}: {len(found)} lines of {figure} in "
                            f"{run_log.relative_to(ROOT)}")
            continue
        try:
            values.append(float(found[0]))
        except ValueError:
            failures.append(f"sample {sample}: {figure} = {found[0]} is not a number")
    if failures:
        failures.append(f"signoff sim exit {status}, log {log.relative_to(ROOT)}")
    return values, failures


def revision():
    """Commit of the working tree, marked when files outside doc/ hold changes."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True)
    changes = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no",
                              "--", ".", ":(exclude)doc"], cwd=ROOT, capture_output=True, text=True)
    if commit.returncode != 0 or changes.returncode != 0:
        return "unknown revision"
    return commit.stdout.strip() + (" with uncommitted changes" if changes.stdout.strip() else "")
