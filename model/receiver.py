"""Linear error and noise model of the receiver chain, from the parameters that model/bench.py fits."""

import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import optimize, signal, special

FORMAT = "kakrel-model-parameters"
VERSION = 1

DAC_BITS = 6
MID_CODE = 1 << (DAC_BITS - 1)
TOP_CODE = (1 << DAC_BITS) - 1

# the chain's own .ac measures its bandwidth against this frequency
REFERENCE_HZ = 1e6


class ParameterError(ValueError):
    pass


# Poles and bandwidth

def input_pole(resistance, capacitance):
    return 1.0 / (2 * math.pi * resistance * capacitance)


def parallel(*resistances):
    return 1.0 / sum(1.0 / value for value in resistances)


def pole_response(frequency, pole):
    return 1.0 / (1.0 + 1j * np.asarray(frequency, dtype=float) / pole)


def poles_bandwidth(poles, reference=REFERENCE_HZ):
    """-3 dB frequency of a cascade of real poles, against its level at `reference`."""
    poles = np.asarray(poles, dtype=float)
    if poles.size == 0 or not (poles > 0).all():
        raise ValueError(f"poles must be positive, got {poles}")

    def excess(frequency):
        return (np.log1p((frequency / poles) ** 2).sum()
                - np.log1p((reference / poles) ** 2).sum() - math.log(2))

    # the slowest pole alone has fallen 3 dB here
    slowest = poles.min()
    high = slowest * math.sqrt(1 + 2 * (reference / slowest) ** 2) * 1.0001
    return optimize.brentq(excess, reference, high, xtol=1e-3, rtol=1e-12)


def measured_bandwidth(frequency, magnitude, reference=REFERENCE_HZ):
    """First falling -3 dB crossing of a swept magnitude, interpolated as ngspice's meas does."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    level = np.interp(reference, frequency, magnitude) / math.sqrt(2)
    below = np.flatnonzero((magnitude[1:] < level) & (magnitude[:-1] >= level))
    if below.size == 0:
        raise ValueError("the magnitude never falls 3 dB within the sweep")
    index = below[0]
    fraction = (magnitude[index] - level) / (magnitude[index] - magnitude[index + 1])
    return frequency[index] + fraction * (frequency[index + 1] - frequency[index])


def fit_pole(frequency, response, reference=REFERENCE_HZ, highest=None):
    """Single pole whose magnitude fits the response from `reference` up to `highest`.

    For one pole, |H(ref)|^2 / |H(f)|^2 - 1 = (f^2 - ref^2) / (p^2 + ref^2), which is
    fitted through the origin by least squares.
    """
    frequency = np.asarray(frequency, dtype=float)
    power = np.abs(np.asarray(response)) ** 2
    reference_power = np.interp(reference, frequency, power)
    chosen = frequency > reference
    if highest is not None:
        chosen &= frequency <= highest
    if chosen.sum() < 2:
        raise ValueError("fewer than two points to fit a pole")
    excess = reference_power / power[chosen] - 1
    span = frequency[chosen] ** 2 - reference ** 2
    slope = (excess * span).sum() / (span * span).sum()
    if not slope > 0:
        raise ValueError("the response does not fall with frequency")
    return math.sqrt(1.0 / slope - reference ** 2)


# Noise

def integrate_density(frequency, density, low=None, high=None):
    """RMS of a one-sided amplitude density (per root hertz) between `low` and `high`.

    The power density is taken as a power law between points, which is exact for
    white and 1/f noise.
    """
    frequency = np.asarray(frequency, dtype=float)
    if frequency.size < 2 or (np.diff(frequency) <= 0).any():
        raise ValueError("frequencies must rise")
    low = frequency[0] if low is None else low
    high = frequency[-1] if high is None else high
    if not frequency[0] <= low < high <= frequency[-1]:
        raise ValueError(f"band {low:g} to {high:g} Hz is outside {frequency[0]:g} to "
                         f"{frequency[-1]:g} Hz")

    edges = np.unique(np.clip(np.r_[low, frequency, high], low, high))
    level = density_at(frequency, density, edges) ** 2
    start, stop = edges[:-1], edges[1:]
    first, second = level[:-1], level[1:]
    ratio = stop / start
    exponent = np.log(second / first) / np.log(ratio)
    flat = np.abs(exponent + 1) < 1e-9
    area = np.where(flat, first * start * np.log(ratio),
                    first * start * (ratio ** (exponent + 1) - 1) / np.where(flat, 1, exponent + 1))
    return math.sqrt(area.sum())


def density_at(frequency, density, points):
    """Amplitude density interpolated on log scales, zero outside the table."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    points = np.asarray(points, dtype=float)
    inside = (points >= frequency[0]) & (points <= frequency[-1])
    result = np.zeros_like(points)
    result[inside] = np.exp(np.interp(np.log(points[inside]), np.log(frequency), np.log(density)))
    return result


def colored_noise(frequency, density, count, step, rng):
    """Gaussian record of `count` samples whose one-sided density follows a table.

    The table is interpolated on log scales and taken as zero outside its range.
    """
    bins = np.fft.rfftfreq(count, step)
    amplitude = np.zeros(bins.size)
    amplitude[1:] = density_at(frequency, density, bins[1:])
    resolution = 1.0 / (count * step)
    scale = count * amplitude * math.sqrt(resolution) / 2
    spectrum = scale * (rng.standard_normal(bins.size) + 1j * rng.standard_normal(bins.size))
    if count % 2 == 0:
        # the Nyquist bin is real
        spectrum[-1] = scale[-1] * math.sqrt(2) * rng.standard_normal()
    return np.fft.irfft(spectrum, count)


# Eye statistics

def q_factor(ones, zeros):
    ones = np.asarray(ones, dtype=float)
    zeros = np.asarray(zeros, dtype=float)
    return (ones.mean() - zeros.mean()) / (ones.std() + zeros.std())


def log10_ber(q):
    """log10 of the bit error ratio of a Gaussian eye with this Q factor."""
    return special.log_ndtr(-np.asarray(q, dtype=float)) / math.log(10)


def ber(q):
    return 10.0 ** log10_ber(q)


# Trim DAC

def dac_current(code, bit_currents):
    """Current that a code steers into the signal input."""
    code = np.asarray(code)
    bit_currents = np.asarray(bit_currents, dtype=float)
    weights = (code[..., None] >> np.arange(DAC_BITS)) & 1
    return (weights * bit_currents).sum(axis=-1)


def output_offset(transimpedance, offset_current, bit_currents, pedestal_current,
                  half_step_current, code, half_step):
    """Dark differential output at a trim code.

    The code steers its bits into the signal input against the pedestal on the
    replica side, and the half-step cell adds to the pedestal while it is on.
    """
    steered = (dac_current(code, bit_currents) - pedestal_current
               - np.where(half_step, half_step_current, 0.0))
    return transimpedance * (offset_current - steered)


def step_errors(bit_currents):
    """Error of each bit against its binary share of the full scale, in units."""
    bit_currents = np.asarray(bit_currents, dtype=float)
    unit = bit_currents.sum() / TOP_CODE
    return bit_currents / unit - 2.0 ** np.arange(DAC_BITS)


# Parameters

@dataclass(frozen=True)
class Stage:
    gain: float
    pole_hz: float


@dataclass(frozen=True)
class Parameters:
    corner: str
    shunt_resistance: float
    input_resistance: float
    diode_capacitance: float
    pin_capacitance: float
    front_end: Stage
    postamp1: Stage
    postamp2: Stage
    dc_transimpedance: float
    offset_current: float
    bit_currents: tuple
    pedestal_current: float
    half_step_current: float
    noise_frequency: np.ndarray
    noise_density: np.ndarray
    output_noise: float
    chain_bandwidth_hz: float

    @property
    def node_resistance(self):
        return parallel(self.shunt_resistance, self.input_resistance)

    def input_pole_hz(self, diode_capacitance=None):
        diode = self.diode_capacitance if diode_capacitance is None else diode_capacitance
        return input_pole(self.node_resistance, diode + self.pin_capacitance)

    def stages(self):
        return (self.front_end, self.postamp1, self.postamp2)

    def poles(self, diode_capacitance=None):
        return (self.input_pole_hz(diode_capacitance),) + tuple(s.pole_hz for s in self.stages())

    @property
    def transimpedance(self):
        """Low-frequency transimpedance, the product of the node resistance and the stage gains."""
        return self.node_resistance * math.prod(s.gain for s in self.stages())

    def response(self, frequency, diode_capacitance=None):
        """Differential output per ampere of light."""
        result = np.full(np.shape(frequency), self.transimpedance, dtype=complex)
        for pole in self.poles(diode_capacitance):
            result = result * pole_response(frequency, pole)
        return result

    def bandwidth(self, diode_capacitance=None):
        return poles_bandwidth(self.poles(diode_capacitance))

    def model_output_noise(self):
        """Output noise of the input-referred density through the model's response."""
        low, high = self.noise_frequency[0], self.noise_frequency[-1]
        points = int(np.ceil(50 * np.log10(high / low))) + 1
        frequency = np.geomspace(low, high, points)
        output = density_at(self.noise_frequency, self.noise_density, frequency)
        return integrate_density(frequency, output * np.abs(self.response(frequency)))

    def output_offset(self, code, half_step):
        """Dark differential output at a trim code, the half-step cell on or off."""
        return output_offset(self.dc_transimpedance, self.offset_current, self.bit_currents,
                             self.pedestal_current, self.half_step_current, code, half_step)


FIELDS = {
    "corner": str,
    "shunt_resistance_ohm": float,
    "input_resistance_ohm": float,
    "diode_capacitance_f": float,
    "pin_capacitance_f": float,
    "front_end": dict,
    "postamp1": dict,
    "postamp2": dict,
    "dc_transimpedance_ohm": float,
    "offset_current_a": float,
    "bit_currents_a": list,
    "pedestal_current_a": float,
    "half_step_current_a": float,
    "noise_frequency_hz": list,
    "noise_density_a_per_rthz": list,
    "output_noise_v": float,
    "chain_bandwidth_hz": float,
}


def save_parameters(path, values, source):
    """Write a parameter file; `values` holds every key of FIELDS."""
    missing = set(FIELDS) - set(values)
    if missing:
        raise ParameterError(f"parameters lack {', '.join(sorted(missing))}")
    document = {"format": FORMAT, "version": VERSION, "source": source}
    document.update({key: values[key] for key in FIELDS})
    Path(path).write_text(json.dumps(document, indent=1) + "\n")


def load_parameters(path):
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"{path}: parameter file is missing")
    try:
        document = json.loads(path.read_text())
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise ParameterError(f"{path}: not a parameter file ({error})") from None
    if not isinstance(document, dict) or document.get("format") != FORMAT:
        raise ParameterError(f"{path}: not a parameter file (format is not {FORMAT})")
    if document.get("version") != VERSION:
        raise ParameterError(f"{path}: version {document.get('version')}, expected {VERSION}")
    for key, kind in FIELDS.items():
        if key not in document:
            raise ParameterError(f"{path}: {key} is missing")
        if kind is float and isinstance(document[key], int) and not isinstance(document[key], bool):
            document[key] = float(document[key])
        if not isinstance(document[key], kind):
            raise ParameterError(f"{path}: {key} is not a {kind.__name__}")

    def number(value, name, positive=True):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ParameterError(f"{path}: {name} is not a finite number")
        if positive and value <= 0:
            raise ParameterError(f"{path}: {name} must be positive, got {value}")
        return float(value)

    def stage(name):
        entry = document[name]
        if set(entry) != {"gain", "pole_hz"}:
            raise ParameterError(f"{path}: {name} must hold gain and pole_hz")
        return Stage(number(entry["gain"], f"{name}.gain"), number(entry["pole_hz"], f"{name}.pole_hz"))

    def vector(name, length=None):
        values = document[name]
        if length is not None and len(values) != length:
            raise ParameterError(f"{path}: {name} holds {len(values)} values, expected {length}")
        if len(values) < 2 and length is None:
            raise ParameterError(f"{path}: {name} holds {len(values)} values")
        return np.array([number(value, f"{name}[{index}]") for index, value in enumerate(values)])

    frequency = vector("noise_frequency_hz")
    density = vector("noise_density_a_per_rthz", len(frequency))
    if (np.diff(frequency) <= 0).any():
        raise ParameterError(f"{path}: noise_frequency_hz does not rise")
    pin = number(document["pin_capacitance_f"], "pin_capacitance_f", positive=False)
    diode = number(document["diode_capacitance_f"], "diode_capacitance_f")
    if diode + pin <= 0:
        raise ParameterError(f"{path}: input capacitance {diode + pin:g} F is not positive")

    return Parameters(
        corner=document["corner"],
        shunt_resistance=number(document["shunt_resistance_ohm"], "shunt_resistance_ohm"),
        input_resistance=number(document["input_resistance_ohm"], "input_resistance_ohm"),
        diode_capacitance=diode,
        pin_capacitance=pin,
        front_end=stage("front_end"),
        postamp1=stage("postamp1"),
        postamp2=stage("postamp2"),
        dc_transimpedance=number(document["dc_transimpedance_ohm"], "dc_transimpedance_ohm"),
        offset_current=number(document["offset_current_a"], "offset_current_a", positive=False),
        bit_currents=tuple(vector("bit_currents_a", DAC_BITS)),
        pedestal_current=number(document["pedestal_current_a"], "pedestal_current_a"),
        half_step_current=number(document["half_step_current_a"], "half_step_current_a"),
        noise_frequency=frequency,
        noise_density=density,
        output_noise=number(document["output_noise_v"], "output_noise_v"),
        chain_bandwidth_hz=number(document["chain_bandwidth_hz"], "chain_bandwidth_hz"),
    )


# Time response

def chain_filter(poles, step):
    """Second-order sections of the poles at unity gain, exact for input that is linear between samples."""
    rates = 2 * math.pi * np.asarray(poles, dtype=float)
    system = signal.zpk2ss([], -rates, np.prod(rates))
    matrices = signal.cont2discrete(system, step, method="foh")[:4]
    return signal.zpk2sos(*signal.ss2zpk(*matrices))


def respond(parameters, current, step, diode_capacitance=None):
    """Differential output for a light current sampled every `step`, from rest at its first value."""
    current = np.asarray(current, dtype=float)
    sections = chain_filter(parameters.poles(diode_capacitance), step)
    start = signal.sosfilt_zi(sections) * current[0] * parameters.transimpedance
    output, _ = signal.sosfilt(sections, current * parameters.transimpedance, zi=start)
    return output
