#!/usr/bin/env python3
"""Model testbench: simulates the receiver chain, fits the model to it and compares their bandwidths."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import calibration, receiver  # noqa: E402

PARAMETER_FILE = "model_parameters.json"

# test current for the dc transimpedance
TEST_CURRENT = 1e-6

# Each node ratio falls faster within the chain's band than a pole at its own -3 dB point
# would, so each stage pole is fitted to its ratio from 1 MHz up to here.
FIT_HIGHEST_HZ = 400e6

NOISE_BAND_HZ = (1e4, 1e10)

# Each DAC current is read at the switch that steers it into the receiver, found by its
# gate and the input it feeds, because extraction renames devices and may split one into
# fingers.
DEVICE = "@m.xdut.xdac.{}.msky130_fd_pr__pfet_01v8[id]"
SWITCH_NETS = {f"dac_bit{bit}": (f"s{bit}b", "vins") for bit in range(receiver.DAC_BITS)}
SWITCH_NETS.update({"dac_half": ("hsb", "vinr"), "dac_pedestal": ("vss", "vinr")})
DAC_NAMES = list(SWITCH_NETS)
SCALARS = (["code", "offset_before", "offset_after", "zt_dc", "noise_out", "diode_capacitance",
            "shunt_resistance"] + DAC_NAMES)

AC_NODES = ["v(pd)", "v(xdut.vfs)", "v(xdut.o1p)", "v(xdut.o1n)", "v(outp)", "v(outn)"]
NOISE_VECTORS = ["inoise_spectrum", "onoise_spectrum"]

FAILURE = re.compile(r"^\s*(error|fatal)|aborted|stepping failed|transient op|singular matrix"
                     r"|timestep too small", re.IGNORECASE)


class BenchError(Exception):
    pass


# Deck

def dac_switches(netlist_text):
    """Instances of trim_dac's steering switches, by the current they pass."""
    instances, inside = [], False
    for line in netlist_text.splitlines():
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = len(fields) > 1 and fields[1].lower() == "trim_dac"
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("x") and len(fields) > 5 and "pfet" in fields[5].lower():
            instances.append([field.lower() for field in fields[:5]])
    if not instances:
        raise BenchError("the netlist holds no trim_dac with PMOS devices")
    switches = {}
    for name, (gate, feeds) in SWITCH_NETS.items():
        found = [instance for instance, drain, gate_net, source, _ in instances
                 if gate_net == gate and feeds in (drain, source)]
        if not found:
            raise BenchError(f"no trim_dac switch with its gate on {gate} feeds {feeds}")
        switches[name] = found
    return switches


def deck_text(header, netlist, receiver_copy, switches):
    declared = "\n".join(f"let {name} = 0" for name in SCALARS)
    dac_ids = "\n".join(
        f"let {name} = " + " + ".join(f"abs({DEVICE.format(instance)})" for instance in switches[name])
        for name in DAC_NAMES)
    every_bit_on = "\n".join(f"alter vt{bit} dc = high" for bit in range(receiver.DAC_BITS))
    low, high = NOISE_BAND_HZ
    return f"""Kakrel model: trim search, chain .ac and .noise, trim DAC currents
.include {header}
.include {netlist}
.include {receiver_copy}

* vectors made before the first analysis stay visible in every plot
.control
{declared}
.endc

.include {ROOT}/benches/trim_search.inc

.control
set wr_singlescale
set wr_vecnames

* dc transimpedance at the final code
alter iph dc = {TEST_CURRENT:g}
op
let zt_dc = (v(outp) - v(outn) - offset_after) / {TEST_CURRENT:g}
alter iph dc = 0

* chain and stage nodes
ac dec 40 1e5 1e10
wrdata ac.dat {" ".join(AC_NODES)}

* output noise, over the whole output bandwidth
noise v(outp, outn) iph dec 20 {low:g} {high:g} 1
let noise_out = onoise_total
setplot previous
wrdata noise.dat {" ".join(NOISE_VECTORS)}

* bench photodiode
let diode_capacitance = @cpd[capacitance]
let shunt_resistance = @rpd[resistance]

* trim DAC currents, every bit and the half-step cell on
{every_bit_on}
alter vsearch dc = high
op
{dac_ids}

print {" ".join(SCALARS)} > scalars.txt
.endc
.end
"""


def write_deck(folder, header, netlist):
    source = (ROOT / "benches" / "receiver.inc").read_text()
    # ngspice does not expand $ROOT in .include
    (folder / "receiver.inc").write_text(source.replace("$ROOT", str(ROOT)))
    deck = folder / "model.sp"
    switches = dac_switches(Path(netlist).read_text(errors="replace"))
    deck.write_text(deck_text(header, netlist, folder / "receiver.inc", switches))
    return deck


def run_ngspice(deck, folder):
    log = folder / "model.log"
    with log.open("w") as stream:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream,
                                stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode}, see {log}")
    for number, line in enumerate(text.splitlines(), 1):
        if FAILURE.search(line):
            raise BenchError(f"{log}:{number}: {line.strip()}")
    return text


# Results

def read_scalars(path, names):
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    values = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(?:[a-z]+\d*\.)?(\w+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise BenchError(f"{path}:{number}: unparsed line '{line.strip()}'")
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise BenchError(f"{path}:{number}: '{text}' is not a number") from None
        if not math.isfinite(value):
            raise BenchError(f"{path}:{number}: {name} is {text}")
        values[name] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"{path}: {', '.join(missing)} missing")
    return values


def read_table(path, names, complex_values):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise BenchError(f"{path} is empty")
    width = len(names) * (2 if complex_values else 1)
    expected = [name for name in names for _ in range(2 if complex_values else 1)]
    header, rows = lines[0], lines[1:]
    if [name.lower() for name in header[1:]] != [name.lower() for name in expected]:
        raise BenchError(f"{path}: header {' '.join(header)} does not list {' '.join(names)}")
    if len(rows) < 10:
        raise BenchError(f"{path} holds {len(rows)} rows")
    table = []
    for number, row in enumerate(rows, 2):
        if len(row) != 1 + width:
            raise BenchError(f"{path}:{number}: {len(row)} columns, expected {1 + width}")
        try:
            table.append([float(field) for field in row])
        except ValueError:
            raise BenchError(f"{path}:{number}: a value is not a number") from None
    table = np.array(table)
    if not np.isfinite(table).all():
        raise BenchError(f"{path}: NaN or infinite value")
    frequency = table[:, 0]
    if complex_values:
        columns = [table[:, 1 + 2 * index] + 1j * table[:, 2 + 2 * index] for index in range(len(names))]
    else:
        columns = [table[:, 1 + index] for index in range(len(names))]
    return frequency, columns


# Fit

def fit(folder, corner):
    scalars = read_scalars(folder / "scalars.txt", SCALARS)
    frequency, (pd, vfs, o1p, o1n, outp, outn) = read_table(folder / "ac.dat", AC_NODES, True)
    noise_frequency, (input_density, _) = read_table(folder / "noise.dat", NOISE_VECTORS, False)

    o1 = o1p - o1n
    out = outp - outn
    ratios = {"input": pd, "front_end": vfs / pd, "postamp1": o1 / vfs, "postamp2": out / o1}
    gains = {name: abs(np.interp(receiver.REFERENCE_HZ, frequency, np.abs(ratio)))
             for name, ratio in ratios.items()}
    try:
        poles = {name: receiver.fit_pole(frequency, ratio, highest=FIT_HIGHEST_HZ)
                 for name, ratio in ratios.items()}
        three_db_points = [receiver.measured_bandwidth(frequency, np.abs(ratio))
                           for ratio in ratios.values()]
        chain_bandwidth = receiver.measured_bandwidth(frequency, np.abs(out))
    except ValueError as error:
        raise BenchError(f"ac.dat: {error}") from None

    # input node: the bench shunt beside the common-gate input, the diode beside the pin
    node_resistance = gains["input"]
    shunt = scalars["shunt_resistance"]
    if not 0 < node_resistance < shunt:
        raise BenchError(f"input node reads {node_resistance:.4g} Ohm against a {shunt:.4g} Ohm shunt")
    input_resistance = 1 / (1 / node_resistance - 1 / shunt)
    input_capacitance = 1 / (2 * math.pi * node_resistance * poles["input"])

    bits = [scalars[f"dac_bit{bit}"] for bit in range(receiver.DAC_BITS)]
    zt_dc = scalars["zt_dc"]
    if not zt_dc > 0:
        raise BenchError(f"dc transimpedance is {zt_dc:.4g} Ohm")
    # Offset as the light that balances the DAC, taken on the trimmed code where the
    # chain is linear. The untrimmed output can reach the post-amplifier's soft limit.
    code = int(round(scalars["code"]))
    steered = receiver.output_offset(zt_dc, 0.0, bits, scalars["dac_pedestal"], 0.0, code, False)
    offset_current = (scalars["offset_after"] - steered) / zt_dc

    values = {
        "corner": corner,
        "shunt_resistance_ohm": shunt,
        "input_resistance_ohm": input_resistance,
        "diode_capacitance_f": scalars["diode_capacitance"],
        "pin_capacitance_f": input_capacitance - scalars["diode_capacitance"],
        "front_end": {"gain": gains["front_end"], "pole_hz": poles["front_end"]},
        "postamp1": {"gain": gains["postamp1"], "pole_hz": poles["postamp1"]},
        "postamp2": {"gain": gains["postamp2"], "pole_hz": poles["postamp2"]},
        "dc_transimpedance_ohm": zt_dc,
        "offset_current_a": offset_current,
        "bit_currents_a": bits,
        "pedestal_current_a": scalars["dac_pedestal"],
        "half_step_current_a": scalars["dac_half"],
        "noise_frequency_hz": list(noise_frequency),
        "noise_density_a_per_rthz": list(input_density),
        "output_noise_v": scalars["noise_out"],
        "chain_bandwidth_hz": chain_bandwidth,
    }
    measured = {"code": code, "offset_before": scalars["offset_before"],
                "stage_3db_bandwidth": receiver.poles_bandwidth(three_db_points),
                "zt": abs(np.interp(receiver.REFERENCE_HZ, frequency, np.abs(out)))}
    return values, measured


def figures(parameters, measured):
    model_bandwidth = parameters.bandwidth()
    chain_bandwidth = parameters.chain_bandwidth_hz
    steps = receiver.step_errors(parameters.bit_currents)
    trimmed = calibration.search(parameters.dc_transimpedance, parameters.offset_current,
                                 parameters.bit_currents, parameters.pedestal_current,
                                 parameters.half_step_current)
    return {
        "bw_error_pct": 100 * abs(model_bandwidth - chain_bandwidth) / chain_bandwidth,
        "model_bw_mhz": model_bandwidth / 1e6,
        "chain_bw_mhz": chain_bandwidth / 1e6,
        "zt_kohm": measured["zt"] / 1e3,
        "pole_in_mhz": parameters.input_pole_hz() / 1e6,
        "pole_fe_mhz": parameters.front_end.pole_hz / 1e6,
        "pole_pa1_mhz": parameters.postamp1.pole_hz / 1e6,
        "pole_pa2_mhz": parameters.postamp2.pole_hz / 1e6,
        "stage_3db_bw_mhz": measured["stage_3db_bandwidth"] / 1e6,
        "pin_capacitance_ff": parameters.pin_capacitance * 1e15,
        "offset_before_ua": parameters.offset_current * 1e6,
        "offset_before_mv": measured["offset_before"] * 1e3,
        "model_offset_before_mv": parameters.output_offset(receiver.MID_CODE, True) * 1e3,
        "trim_code": measured["code"],
        "model_trim_code": int(trimmed.code[0]),
        "dac_unit_na": sum(parameters.bit_currents) / receiver.TOP_CODE * 1e9,
        "dac_worst_step_error_lsb": float(np.abs(steps).max()),
        "out_noise_mv": parameters.output_noise * 1e3,
        "model_out_noise_mv": parameters.model_output_noise() * 1e3,
    }


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        print(f"model bench: {error.args[0]} is not set", file=sys.stderr)
        return 2
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    seed = os.environ.get("SIGNOFF_SEED") or None

    try:
        deck = write_deck(folder, header, netlist)
        run_ngspice(deck, folder)
        values, measured = fit(folder, corner)
        source = f"model/bench.py at {corner}" + (f", mismatch seed {seed}" if seed else "")
        receiver.save_parameters(folder / PARAMETER_FILE, values, source)
        parameters = receiver.load_parameters(folder / PARAMETER_FILE)
        results = figures(parameters, measured)
    except (BenchError, receiver.ParameterError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
