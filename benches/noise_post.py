#!/usr/bin/env python3
"""Largest noise contributions of the small-signal bench, referred to the input."""
import os
import re
import sys
from collections import defaultdict

PART_SUFFIXES = (".1overf", ".id", "_thermal", "_1overf", ".rd", ".rs", ".rg", ".igs", ".igd", ".igb", ".ibs", ".ibd",
                 ".rbdb", ".rbpb", ".rbpd", ".rbps", ".rbsb")
# Extraction renames the bias cell's devices, so the cell is summed as a whole.
BIAS_CELL = "xbias."


class NoiseReportError(Exception):
    pass


def read_contributions(text):
    """Integrated output noise in V rms per element, from ngspice's 'print all' of the noise2 plot."""
    total = None
    elements = {}
    for line in text.splitlines():
        match = re.match(r"\s*(onoise_total\S*)\s*=\s*(\S+)\s*$", line)
        if not match:
            continue
        name, value = match.group(1), float(match.group(2))
        if value != value or value < 0:
            raise NoiseReportError(f"bad value for {name}: {match.group(2)}")
        if name == "onoise_total":
            total = value
        elif not name.endswith(PART_SUFFIXES):
            elements[name] = value
    if total is None or total <= 0:
        raise NoiseReportError("no onoise_total in the noise report")
    if not elements:
        raise NoiseReportError("no element contributions in the noise report")
    return total, elements


def instance_of(name):
    """onoise_total.m.xdut.xrx.xmcs.msky130_fd_pr__nfet_01v8 -> xrx.xmcs"""
    path = re.sub(r"^onoise_total[._]", "", name)
    parts = [part for part in path.split(".") if part]
    if parts and parts[0] in ("m", "r", "c"):
        parts = parts[1:]
    if parts and parts[0] == "xdut":
        parts = parts[1:]
    if len(parts) > 1 and not parts[-1].startswith("x"):
        parts = parts[:-1]
    return ".".join(parts)


def group_by_instance(elements):
    power = defaultdict(float)
    for name, value in elements.items():
        power[instance_of(name)] += value * value
    return {instance: total ** 0.5 for instance, total in power.items()}


def input_referred(in_rms_na, total, groups):
    return {instance: in_rms_na * value / total for instance, value in groups.items()}


def read_in_rms(log_text):
    values = re.findall(r"^in_rms_na\s*=\s*(\S+)", log_text, re.MULTILINE)
    if not values:
        raise NoiseReportError("in_rms_na is missing from run.log")
    return float(values[-1])


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise NoiseReportError("SIGNOFF_DIR is not set")
    with open(os.path.join(folder, "noise_contributions.txt")) as handle:
        total, elements = read_contributions(handle.read())
    with open(os.path.join(folder, "run.log")) as handle:
        in_rms_na = read_in_rms(handle.read())

    referred = input_referred(in_rms_na, total, group_by_instance(elements))
    ranked = sorted(referred.items(), key=lambda item: item[1], reverse=True)
    print(f"largest noise contributions, input-referred, of {in_rms_na:.1f} nA rms")
    for instance, value in ranked[:10]:
        print(f"  {instance:<24s} {value:6.1f} nA")

    # bias cell, listed even when small
    bias = sum(value ** 2 for instance, value in referred.items() if instance.startswith(BIAS_CELL)) ** 0.5
    print(f"  {'bias cell':<24s} {bias:6.1f} nA")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, NoiseReportError) as error:
        print(f"noise_post: {error}", file=sys.stderr)
        sys.exit(1)
