"""Offset calibration as sar_cal runs it, on the model's dark output."""

from typing import NamedTuple

import numpy as np

from model.receiver import DAC_BITS, MID_CODE, TOP_CODE, output_offset

VOTES = 3

# cycles of the calibration sequence
SYNC_CYCLES = 2
SETTLE_CYCLES = 32
CYCLES_PER_BIT = 5
FINISH_CYCLES = 2


class Search(NamedTuple):
    code: np.ndarray          # final code of each draw
    trials: np.ndarray        # code tried at each bit, bits 5 to 0
    trial_output: np.ndarray  # output at each trial, half-step cell on
    output: np.ndarray        # output on the final code, half-step cell off


def search(transimpedance, offset_current, bit_currents, pedestal_current, half_step_current,
           comparator_offset=0.0, noise=None):
    """Run the successive-approximation search for every draw at once.

    Currents broadcast over draws, with the bit currents along the last axis.
    `noise` holds the comparator's input noise for each draw, bit and vote
    (draws x 6 x 3, in volts); without it the decisions are noise-free.
    """
    offset_current = np.atleast_1d(np.asarray(offset_current, dtype=float))
    bit_currents = np.asarray(bit_currents, dtype=float)
    draws = np.broadcast_shapes(offset_current.shape, bit_currents.shape[:-1],
                                np.shape(pedestal_current), np.shape(half_step_current),
                                np.shape(comparator_offset), np.shape(transimpedance))
    if noise is None:
        noise = np.zeros(draws + (DAC_BITS, VOTES))
    noise = np.asarray(noise, dtype=float)
    if noise.shape[-2:] != (DAC_BITS, VOTES):
        raise ValueError(f"noise must end in ({DAC_BITS}, {VOTES}), got {noise.shape}")

    def output(code, half_step):
        return output_offset(transimpedance, offset_current, bit_currents, pedestal_current,
                             half_step_current, code, half_step)

    code = np.full(draws, MID_CODE)
    trial_bit = MID_CODE
    trials, trial_output = [], []
    for step in range(DAC_BITS):
        level = output(code, True)
        trials.append(code)
        trial_output.append(level)
        decisions = (level + comparator_offset)[..., None] + noise[..., step, :] > 0
        keep = decisions.sum(axis=-1) * 2 > VOTES
        decided = np.where(keep, code, code & ~trial_bit)
        trial_bit >>= 1
        code = decided | trial_bit

    return Search(code, np.stack(trials, axis=-1), np.stack(trial_output, axis=-1),
                  output(code, False))


def failures(result, limit):
    """Draws whose trimmed output exceeds `limit` or whose code ran to the end of the range."""
    too_large = np.abs(result.output) > limit
    at_end = (result.code == 0) | (result.code == TOP_CODE)
    return too_large, at_end


def trajectory(result, index):
    """Cycle numbers and dark output of one draw over the calibration sequence."""
    first = result.trial_output[index, 0]
    outputs = [first] * (SYNC_CYCLES + SETTLE_CYCLES)
    for step in range(DAC_BITS):
        outputs += [result.trial_output[index, step]] * CYCLES_PER_BIT
    outputs += [result.output[index]] * FINISH_CYCLES
    return np.arange(len(outputs)), np.array(outputs)
