import importlib.util
import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import bench, calibration, prbs, receiver  # noqa: E402
from model.eye import measure_eye  # noqa: E402
from model.receiver import ParameterError  # noqa: E402

UNIT = 0.4e-6
ZT = 40e3
IDEAL_BITS = UNIT * 2.0 ** np.arange(6)
PEDESTAL = 31.5 * UNIT
HALF = 0.5 * UNIT


def load_bench(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def parameter_values(**changes):
    """A corner whose four poles all sit at 1 GHz."""
    node = 1e3
    values = {
        "corner": "tt",
        "shunt_resistance_ohm": 10e3,
        "input_resistance_ohm": 1 / (1 / node - 1 / 10e3),
        "diode_capacitance_f": 100e-15,
        "pin_capacitance_f": 1 / (2 * math.pi * node * 1e9) - 100e-15,
        "front_end": {"gain": 5.0, "pole_hz": 1e9},
        "postamp1": {"gain": 3.0, "pole_hz": 1e9},
        "postamp2": {"gain": 2.0, "pole_hz": 1e9},
        "dc_transimpedance_ohm": ZT,
        "offset_current_a": 2e-6,
        "bit_currents_a": list(IDEAL_BITS),
        "pedestal_current_a": PEDESTAL,
        "half_step_current_a": HALF,
        "noise_frequency_hz": [1e4, 1e6, 1e8, 1e10],
        "noise_density_a_per_rthz": [2e-12] * 4,
        "output_noise_v": 3e-3,
        "chain_bandwidth_hz": 435e6,
    }
    values.update(changes)
    return values


def write_parameters(path, **changes):
    receiver.save_parameters(path, parameter_values(**changes), "tests/test_model.py")
    return path


# Poles and bandwidth

def test_one_pole_bandwidth_is_the_pole():
    assert receiver.poles_bandwidth([300e6], reference=0) == pytest.approx(300e6, rel=1e-9)
    # against the 1 MHz level the crossing moves up by (ref/p)^2
    assert receiver.poles_bandwidth([300e6]) == pytest.approx(300e6 * (1 + (1 / 300) ** 2), rel=1e-9)


def test_two_poles_bandwidth():
    # (1 + f^2)(1 + f^2 / 4) = 2 gives f^2 = (sqrt(41) - 5) / 2
    expected = 100e6 * math.sqrt((math.sqrt(41) - 5) / 2)
    assert receiver.poles_bandwidth([100e6, 200e6], reference=0) == pytest.approx(expected, rel=1e-9)
    assert receiver.poles_bandwidth([200e6, 100e6], reference=0) == pytest.approx(expected, rel=1e-9)
    assert receiver.poles_bandwidth([100e6, 100e6], reference=0) == pytest.approx(
        100e6 * math.sqrt(math.sqrt(2) - 1), rel=1e-9)


def test_input_pole_is_diode_and_pin_against_the_node():
    assert receiver.input_pole(1e3, 1 / (2 * math.pi * 1e12)) == pytest.approx(1e9)
    assert receiver.parallel(10e3, 10e3 / 9) == pytest.approx(1e3)


def test_chain_bandwidth_of_four_equal_poles(tmp_path):
    parameters = receiver.load_parameters(write_parameters(tmp_path / "p.json"))
    assert parameters.poles() == pytest.approx((1e9,) * 4)
    assert parameters.transimpedance == pytest.approx(1e3 * 5 * 3 * 2)
    assert parameters.bandwidth() == pytest.approx(1e9 * math.sqrt(2 ** 0.25 - 1), rel=1e-5)
    # a larger diode slows only the input pole
    assert parameters.input_pole_hz(200e-15) == pytest.approx(1e9 * 1 / (1 + 100e-15 * 2 * math.pi * 1e12))
    assert parameters.bandwidth(200e-15) < parameters.bandwidth()


def test_measured_bandwidth_and_fitted_pole_of_a_swept_response(tmp_path):
    parameters = receiver.load_parameters(write_parameters(tmp_path / "p.json"))
    frequency = np.logspace(5, 10, 201)
    response = parameters.response(frequency)
    assert receiver.measured_bandwidth(frequency, np.abs(response)) == pytest.approx(
        parameters.bandwidth(), rel=2e-3)
    single = 3.0 / (1 + 1j * frequency / 250e6)
    assert receiver.fit_pole(frequency, single, highest=400e6) == pytest.approx(250e6, rel=1e-9)
    assert receiver.fit_pole(frequency, single) == pytest.approx(250e6, rel=1e-9)


def test_measured_bandwidth_needs_a_crossing():
    frequency = np.logspace(5, 8, 50)
    with pytest.raises(ValueError, match="never falls"):
        receiver.measured_bandwidth(frequency, np.ones_like(frequency))


@pytest.mark.parametrize("step", [10e-12, 100e-12])
def test_ramp_response_of_four_equal_poles(tmp_path, step):
    from scipy.special import gammainc

    parameters = receiver.load_parameters(write_parameters(tmp_path / "p.json"))
    current = np.r_[0.0, np.full(400, 1e-6)]
    output = receiver.respond(parameters, current, step)

    # The input ramps over the first step. With four equal poles the step response
    # integrates to tau * (x - sum of P(k + 1, x) for k < 4), P the regularized gamma.
    tau = 1 / (2 * math.pi * 1e9)

    def integral(time):
        x = np.clip(time, 0, None) / tau
        return tau * (x - sum(gammainc(k + 1, x) for k in range(4)))

    time = np.arange(current.size) * step
    expected = 30e3 * 1e-6 * (integral(time) - integral(time - step)) / step
    assert output == pytest.approx(expected, abs=1e-9)
    assert output[-1] == pytest.approx(30e-3, rel=1e-6)


# Noise

def test_white_noise_over_a_band():
    frequency = np.logspace(3, 9, 61)
    density = np.full_like(frequency, 3e-12)
    assert receiver.integrate_density(frequency, density, 1e4, 1e8) == pytest.approx(
        3e-12 * math.sqrt(1e8 - 1e4), rel=1e-12)
    assert receiver.integrate_density(frequency, density) == pytest.approx(
        3e-12 * math.sqrt(1e9 - 1e3), rel=1e-12)


def test_flicker_noise_over_a_band():
    frequency = np.logspace(3, 9, 13)
    density = np.sqrt(1e-20 / frequency)
    assert receiver.integrate_density(frequency, density, 1e4, 1e7) == pytest.approx(
        math.sqrt(1e-20 * math.log(1e3)), rel=1e-9)


def test_band_outside_the_table_raises():
    frequency = np.logspace(4, 8, 5)
    with pytest.raises(ValueError, match="outside"):
        receiver.integrate_density(frequency, np.ones(5), 1e3, 1e6)


def test_colored_noise_has_the_density_of_its_table():
    rng = np.random.default_rng(3)
    step = 0.25e-9
    frequency = np.array([1e6, 1e9])
    record = receiver.colored_noise(frequency, np.full(2, 5e-9), 2 ** 20, step, rng)
    assert record.std() == pytest.approx(5e-9 * math.sqrt(1e9 - 1e6), rel=0.01)


def test_model_output_noise_is_the_density_through_the_response(tmp_path):
    parameters = receiver.load_parameters(write_parameters(tmp_path / "p.json"))
    # white input through four equal poles: noise bandwidth p * pi * 5 / 32
    expected = 2e-12 * 30e3 * math.sqrt(1e9 * math.pi * 5 / 32)
    assert parameters.model_output_noise() == pytest.approx(expected, rel=0.01)


# Eye statistics

def test_q_factor_and_ber_of_a_known_eye():
    ones = np.r_[np.full(50, 0.9), np.full(50, 1.1)]
    zeros = np.r_[np.full(30, -0.1), np.full(30, 0.1)]
    assert receiver.q_factor(ones, zeros) == pytest.approx(5.0)
    assert receiver.q_factor(zeros, ones) == pytest.approx(-5.0)
    assert receiver.ber(5.0) == pytest.approx(2.8665e-7, rel=1e-4)
    assert receiver.log10_ber(7.034) == pytest.approx(-12.0, abs=0.01)
    # far past the range of a float, the logarithm still holds
    assert receiver.log10_ber(100.0) == pytest.approx(-2174.0, abs=1.0)


def test_folded_eye_of_a_square_record():
    labels = np.array([1, 0, 0, 1, 1, 0, 1, 0] * 10)
    samples_per_bit = 8
    # each bit two samples late, with a ones level that peaks on its fourth sample
    shape = np.array([0.5, 0.6, 0.7, 0.8, 0.7, 0.6, 0.5, 0.4])
    levels = np.repeat(np.r_[0, labels, 0, 0, 0, 0], samples_per_bit).astype(float)
    output = np.r_[0.0, 0.0, levels[:-2]] * np.roll(np.tile(shape, levels.size // 8), 2)
    eye = prbs.fold_eye(output, labels, 1, samples_per_bit, 1.0)
    assert eye.opening == pytest.approx(0.8)
    assert eye.phase == 5.0
    inverted = prbs.fold_eye(-output, labels, 1, samples_per_bit, 1.0)
    assert inverted.opening == pytest.approx(-0.4)


def test_folded_eye_agrees_with_measure_eye():
    pattern = prbs.prbs(7, 6)
    bit_period, samples_per_bit = 8e-9, 32
    step = bit_period / samples_per_bit
    bits = np.r_[0, 0, pattern, 0, 0, 0, 0]
    current = prbs.light(bits, samples_per_bit, 2, 20e-6)
    tau = 2e-9
    decay = math.exp(-step / tau)
    output = np.empty_like(current)
    level = 0.0
    for index, value in enumerate(current):
        level = value * 3e4 + (level - value * 3e4) * decay
        output[index] = level
    time = np.arange(current.size) * step
    reference = measure_eye(time, output, current, bit_period, 100, pattern_bits=127, step=step,
                            start=2 * bit_period)
    folded = prbs.fold_eye(output, pattern[27:], 2 + 27, samples_per_bit, step)
    assert folded.opening == pytest.approx(reference.opening, abs=1e-9)
    assert folded.phase == pytest.approx(reference.phase, abs=1e-15)


def test_fold_eye_rejects_one_valued_bits_and_short_records():
    with pytest.raises(ValueError, match="one value"):
        prbs.fold_eye(np.zeros(100), np.ones(5), 0, 8, 1.0)
    with pytest.raises(ValueError, match="too short"):
        prbs.fold_eye(np.zeros(40), np.array([1, 0, 1, 0]), 0, 8, 1.0)


def test_prbs7_is_the_chip_testbench_pattern():
    assert list(prbs.prbs(7, 6)) == load_bench("prbs7").prbs7()


def test_prbs15_is_maximal():
    bits = prbs.prbs(15, 14)
    assert bits.size == 32767
    assert bits.sum() == 16384
    assert list(bits[:15]) == [1] * 15
    cyclic = np.r_[bits, bits[:15]]
    assert (cyclic[15:] == cyclic[1:-14] ^ cyclic[:-15]).all()


def test_light_ramps_at_changed_bits_only():
    current = prbs.light([1, 1, 0], 4, 2, 20e-6)
    assert list(current / 10e-6) == [0, 1, 2, 2, 2, 2, 2, 2, 2, 1, 0, 0]


# Trim DAC

def test_dac_with_one_step_error():
    bits = IDEAL_BITS.copy()
    bits[3] = 8.4 * UNIT
    steps = np.diff(receiver.dac_current(np.arange(64), bits)) / UNIT
    expected = np.ones(63)
    expected[[7, 23, 39, 55]] += 0.4
    expected[[15, 31, 47]] -= 0.4
    assert steps == pytest.approx(expected)
    errors = receiver.step_errors(bits)
    assert errors[3] == pytest.approx(8.4 * 63 / 63.4 - 8)
    assert errors[5] == pytest.approx(32 * 63 / 63.4 - 32)


def test_output_offset_signs():
    # light and offset raise the output, the DAC lowers it, the pedestal and half step raise it
    output = receiver.output_offset(ZT, 1e-6, IDEAL_BITS, PEDESTAL, HALF, 32, True)
    assert output == pytest.approx(ZT * 1e-6)
    assert receiver.output_offset(ZT, 0, IDEAL_BITS, PEDESTAL, HALF, 33, True) == pytest.approx(-ZT * UNIT)
    assert receiver.output_offset(ZT, 0, IDEAL_BITS, PEDESTAL, HALF, 32, False) == pytest.approx(
        -ZT * HALF)


# Calibration

@pytest.mark.parametrize("offset,code,residual", [(10.3, 42, -0.2), (-10.3, 21, 0.2), (3.9, 35, 0.4)])
def test_search_on_a_known_offset(offset, code, residual):
    result = calibration.search(ZT, offset * UNIT, IDEAL_BITS, PEDESTAL, HALF)
    assert result.code[0] == code
    assert result.output[0] == pytest.approx(residual * UNIT * ZT)
    assert result.trials[0, 0] == 32


def test_search_runs_out_of_range():
    result = calibration.search(ZT, np.array([40, -40]) * UNIT, IDEAL_BITS, PEDESTAL, HALF)
    assert list(result.code) == [63, 0]
    too_large, at_end = calibration.failures(result, 20e-3)
    assert list(at_end) == [True, True]
    assert list(too_large) == [True, True]


def test_search_takes_the_majority_of_three():
    quiet = calibration.search(ZT, 10.3 * UNIT, IDEAL_BITS, PEDESTAL, HALF)
    one_vote = np.zeros((1, 6, 3))
    one_vote[0, :, 1] = -1.0
    assert calibration.search(ZT, 10.3 * UNIT, IDEAL_BITS, PEDESTAL, HALF, noise=one_vote).code == quiet.code
    # two votes against keeping bit 5 drop it
    two_votes = np.zeros((1, 6, 3))
    two_votes[0, 0, :2] = -1.0
    assert calibration.search(ZT, 10.3 * UNIT, IDEAL_BITS, PEDESTAL, HALF, noise=two_votes).code[0] == 31


def test_comparator_offset_moves_the_code():
    # an offset of +1.2 units at the comparator makes 42 read 43
    result = calibration.search(ZT, 10.3 * UNIT, IDEAL_BITS, PEDESTAL, HALF,
                                comparator_offset=1.2 * UNIT * ZT)
    assert result.code[0] == 43
    assert result.output[0] == pytest.approx(-1.2 * UNIT * ZT)


def test_trajectory_follows_the_calibration_cycles():
    result = calibration.search(ZT, 10.3 * UNIT, IDEAL_BITS, PEDESTAL, HALF)
    cycles, output = calibration.trajectory(result, 0)
    assert cycles.size == 2 + 32 + 30 + 2
    assert output[0] == pytest.approx(10.3 * UNIT * ZT)
    assert output[-1] == pytest.approx(-0.2 * UNIT * ZT)


# Parameter files

def test_parameter_file_round_trip(tmp_path):
    parameters = receiver.load_parameters(write_parameters(tmp_path / "p.json"))
    assert parameters.front_end == receiver.Stage(5.0, 1e9)
    assert parameters.bit_currents == pytest.approx(tuple(IDEAL_BITS))


def test_missing_parameter_file_raises(tmp_path):
    with pytest.raises(ParameterError, match="parameter file is missing"):
        receiver.load_parameters(tmp_path / "absent.json")


def garble(path, change):
    document = json.loads(path.read_text())
    change(document)
    path.write_text(json.dumps(document))


@pytest.mark.parametrize("change,message", [
    (lambda d: d.pop("postamp2"), "postamp2 is missing"),
    (lambda d: d.__setitem__("format", "other"), "not a parameter file"),
    (lambda d: d.__setitem__("version", 0), "version 0"),
    (lambda d: d.__setitem__("dc_transimpedance_ohm", "41k"), "dc_transimpedance_ohm is not a float"),
    (lambda d: d.__setitem__("bit_currents_a", [1e-6] * 5), "holds 5 values, expected 6"),
    (lambda d: d["front_end"].__setitem__("pole_hz", -1.0), "front_end.pole_hz must be positive"),
    (lambda d: d["postamp1"].pop("gain"), "postamp1 must hold gain and pole_hz"),
    (lambda d: d.__setitem__("output_noise_v", float("nan")), "output_noise_v is not a finite number"),
    (lambda d: d.__setitem__("noise_frequency_hz", [1e4, 1e3, 1e8, 1e10]), "does not rise"),
    (lambda d: d.__setitem__("pin_capacitance_f", -1e-12), "input capacitance"),
])
def test_garbled_parameter_file_raises(tmp_path, change, message):
    path = write_parameters(tmp_path / "p.json")
    garble(path, change)
    with pytest.raises(ParameterError, match=message):
        receiver.load_parameters(path)


@pytest.mark.parametrize("text", ["", "{\"format\": ", "not json at all", "[1, 2]", "\xff\xfe"])
def test_unreadable_parameter_file_raises(tmp_path, text):
    path = tmp_path / "p.json"
    path.write_bytes(text.encode("latin-1"))
    with pytest.raises(ParameterError, match="not a parameter file"):
        receiver.load_parameters(path)


# Bench results

def write_bench_results(folder, parameters):
    frequency = np.logspace(5, 10, 201)
    pd = -parameters.node_resistance * receiver.pole_response(frequency, parameters.input_pole_hz())
    vfs = pd * parameters.front_end.gain * receiver.pole_response(frequency, parameters.front_end.pole_hz)
    o1 = -vfs * parameters.postamp1.gain * receiver.pole_response(frequency, parameters.postamp1.pole_hz)
    out = o1 * parameters.postamp2.gain * receiver.pole_response(frequency, parameters.postamp2.pole_hz)
    columns = [pd, vfs, o1 / 2, -o1 / 2, out / 2, -out / 2]
    header = " frequency " + " ".join(f"{name} {name}" for name in bench.AC_NODES)
    rows = [" ".join(f"{value:.12e}" for value in
                     [f] + [part for column in columns for part in (column[i].real, column[i].imag)])
            for i, f in enumerate(frequency)]
    (folder / "ac.dat").write_text("\n".join([header] + rows) + "\n")

    noise_frequency = np.logspace(4, 10, 121)
    (folder / "noise.dat").write_text(
        " frequency inoise_spectrum onoise_spectrum\n"
        + "".join(f" {f:.10e} {2e-12:.10e} {1e-7:.10e}\n" for f in noise_frequency))

    scalars = {"code": 37, "offset_before": 0.2, "offset_after": -3e-3, "zt_dc": ZT, "noise_out": 3e-3,
               "diode_capacitance": parameters.diode_capacitance,
               "shunt_resistance": parameters.shunt_resistance}
    scalars.update({f"dac_bit{bit}": IDEAL_BITS[bit] for bit in range(6)})
    scalars.update({"dac_half": HALF, "dac_pedestal": PEDESTAL})
    (folder / "scalars.txt").write_text(
        "".join(f"{'const.' if index % 2 else ''}{name} = {value:.10e}\n"
                for index, (name, value) in enumerate(scalars.items())))


def test_bench_fit_recovers_a_known_chain(tmp_path):
    known = receiver.load_parameters(write_parameters(
        tmp_path / "p.json",
        front_end={"gain": 6.7, "pole_hz": 800e6}, postamp1={"gain": 3.1, "pole_hz": 550e6},
        postamp2={"gain": 3.1, "pole_hz": 600e6}))
    write_bench_results(tmp_path, known)
    values, measured = bench.fit(tmp_path, "tt")
    receiver.save_parameters(tmp_path / "fitted.json", values, "test")
    fitted = receiver.load_parameters(tmp_path / "fitted.json")
    assert fitted.poles() == pytest.approx(known.poles(), rel=1e-5)
    assert fitted.transimpedance == pytest.approx(known.transimpedance, rel=1e-5)
    assert fitted.input_resistance == pytest.approx(known.input_resistance, rel=1e-5)
    # offset from the trimmed code: -3 mV at code 37 against the pedestal
    assert fitted.offset_current == pytest.approx(-3e-3 / ZT + 5.5 * UNIT)
    figures = bench.figures(fitted, measured)
    assert figures["bw_error_pct"] < 0.3
    assert figures["model_trim_code"] == 37


def test_bench_results_missing_or_garbled_raise(tmp_path):
    known = receiver.load_parameters(write_parameters(tmp_path / "p.json"))
    write_bench_results(tmp_path, known)
    (tmp_path / "scalars.txt").write_text("code = 37\nzt_dc = nan\n")
    with pytest.raises(bench.BenchError, match="zt_dc is nan"):
        bench.fit(tmp_path, "tt")
    (tmp_path / "scalars.txt").write_text("code = 37\nError: no such vector\n")
    with pytest.raises(bench.BenchError, match="unparsed line"):
        bench.fit(tmp_path, "tt")
    (tmp_path / "scalars.txt").write_text("code = 37\n")
    with pytest.raises(bench.BenchError, match="offset_before"):
        bench.fit(tmp_path, "tt")
    (tmp_path / "ac.dat").unlink()
    write_bench_results(tmp_path, known)
    lines = (tmp_path / "ac.dat").read_text().splitlines()
    (tmp_path / "ac.dat").write_text("\n".join(lines[:50] + [lines[50][:40]] + lines[51:]) + "\n")
    with pytest.raises(bench.BenchError, match="ac.dat"):
        bench.fit(tmp_path, "tt")
    (tmp_path / "noise.dat").unlink()
    write_bench_results(tmp_path, known)
    (tmp_path / "noise.dat").unlink()
    with pytest.raises(bench.BenchError, match="noise.dat is missing"):
        bench.fit(tmp_path, "tt")


def test_yield_spread_separates_the_common_dac_factor():
    from types import SimpleNamespace

    from model import trim_yield

    gains = np.array([0.97, 1.0, 1.03, 1.0])
    samples = [SimpleNamespace(offset_current=offset, bit_currents=tuple(IDEAL_BITS * gain),
                               pedestal_current=PEDESTAL * gain, half_step_current=HALF * gain)
               for offset, gain in zip([1e-6, -1e-6, 0.0, 0.0], gains)]
    offset, dac_gain, unit, pedestal, half_step = trim_yield.sample_spread(samples)
    assert offset == pytest.approx(np.std([1e-6, -1e-6, 0, 0], ddof=1))
    assert dac_gain == pytest.approx(gains.std(ddof=1))
    assert unit == pytest.approx(0, abs=1e-12)
    assert pedestal == pytest.approx(0, abs=1e-12)
    assert half_step == pytest.approx(0, abs=1e-12)

    # one unit's error in bit 0 alone, pooled over six bits
    samples[0].bit_currents = tuple(IDEAL_BITS * gains[0] + np.r_[0.02 * UNIT, 0, 0, 0, 0, 0])
    _, _, unit, _, _ = trim_yield.sample_spread(samples)
    assert 0.003 < unit < 0.006


@pytest.mark.parametrize("sign", [1, -1])
def test_coverage_counts_sigmas_to_each_end(sign):
    from types import SimpleNamespace

    from model import trim_yield

    parameters = SimpleNamespace(bit_currents=tuple(IDEAL_BITS), pedestal_current=PEDESTAL,
                                 offset_current=sign * 5e-6)
    spread = SimpleNamespace(offset_current=1.6e-6, dac_gain=0.0)
    above, below, sigmas_above, sigmas_below = trim_yield.coverage(parameters, spread)
    assert above == pytest.approx(31.5 * UNIT)
    assert below == pytest.approx(31.5 * UNIT)
    near, far = (12.6e-6 - 5e-6) / 1.6e-6, (12.6e-6 + 5e-6) / 1.6e-6
    assert (sigmas_above, sigmas_below) == pytest.approx((near, far) if sign > 0 else (far, near))

    # the DAC's common spread over a reach of 12.6 uA adds in quadrature
    spread.dac_gain = 0.1
    _, _, sigmas_above, _ = trim_yield.coverage(parameters, spread)
    expected = (12.6e-6 - sign * 5e-6) / math.hypot(1.6e-6, 1.26e-6)
    assert sigmas_above == pytest.approx(expected)


DAC_NETLIST = """* trim_dac, extracted
.subckt trim_dac vdd vss vbp vins vinr s5 s5b s4 s4b s3 s3b s2 s2b s1 s1b s0 s0b hs hsb
X0 n5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=6
X1 vins s5b n5 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X2 n5 s5b vins vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X3 n5 s5 vss vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
""" + "".join(f"X{10 + bit} n{bit} s{bit}b vins vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15\n"
              for bit in range(5)) + """X20 nh hsb vinr vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X21 np vss vinr vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
X22 vinr vss vdd sky130_fd_pr__res_high_po_1p41 l=2
.ends
.subckt other vins s5b
X9 vins s5b vins vdd sky130_fd_pr__pfet_01v8 w=1 l=1
.ends
"""


def test_dac_switches_found_by_their_nets():
    switches = bench.dac_switches(DAC_NETLIST)
    # both fingers of bit 5's switch, drain and source either way round
    assert switches["dac_bit5"] == ["x1", "x2"]
    assert switches["dac_bit3"] == ["x13"]
    assert switches["dac_half"] == ["x20"]
    assert switches["dac_pedestal"] == ["x21"]
    deck = bench.deck_text("header.spice", "cells.spice", "receiver.inc", switches)
    assert ("let dac_bit5 = abs(@m.xdut.xdac.x1.msky130_fd_pr__pfet_01v8[id])"
            " + abs(@m.xdut.xdac.x2.msky130_fd_pr__pfet_01v8[id])") in deck


@pytest.mark.parametrize("damage,message", [
    (lambda text: text.replace("X21 np vss vinr", "X21 np vss np"), "gate on vss feeds vinr"),
    (lambda text: text.replace("X11 n1 s1b vins", "X11 n1 s1 vins"), "gate on s1b feeds vins"),
    (lambda text: text.replace(".subckt trim_dac", ".subckt trim_dac_old"), "no trim_dac"),
])
def test_dac_switches_missing_fail(damage, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.dac_switches(damage(DAC_NETLIST))
