#!/usr/bin/env python3
"""Write the synthetic block runs that tests/test_model.py fits, in the layout of the model bench."""

import argparse
import math
from pathlib import Path

import numpy as np

from risetrack import model

HERE = Path(__file__).parent

HALF_SWEEP = np.round(np.arange(-0.21, 0.2101, 0.01), 6)
LEVELS = [-0.4, -0.3, -0.2, -0.1, 0.0, 0.1, 0.2, 0.3, 0.4]
STAIRCASE = [0.1, -0.3, 0.4, -0.1, -0.4, 0.2, 0.0, 0.3, -0.2]
PROBE = 117187.5
FEEDTHROUGH = 100e3

PREAMP = {0: 0.002, 1: 1.01, 3: -0.02}
HOLD_CM = 1.42
MUTED = {0: 1e-4, 1: 2e-4}
TAU = {0: 70e-9, 2: 20e-9}
PEDESTAL = {0: -1e-3, 1: 0.004, 3: -0.001}
APERTURE = {0: 2e-9, 2: 5e-9}
FEEDTHROUGH_GAIN = 3e-6
CAPACITANCE = 1.5e-12
BUFFER_GAIN = 0.999
BUFFER_OFFSET = 0.003
BUFFER_TAU = 35e-9
BUFFER_SLEW = 10e6
TRACK_NOISE = 4.37e-4
BUFFER_NOISE = 1.9e-4


def terms(coefficients, x):
    return sum(value * np.asarray(x, dtype=float) ** power for power, value in coefficients.items())


def table(folder, name, columns):
    names = list(columns)
    rows = np.column_stack([np.atleast_1d(columns[n]) for n in names])
    lines = [" ".join(f"{n:>17}" for n in names)]
    lines += [" ".join(f"{value: .10e}" for value in row) for row in rows]
    (folder / name).write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=HERE, help="folder to write into (default: this script's)")
    folder = parser.parse_args().out
    x = 2 * HALF_SWEEP
    table(folder, "track_dc.txt", {"v-sweep": HALF_SWEEP, "held_diff": terms(PREAMP, x),
                           "held_cm": np.full(x.size, HOLD_CM)})
    table(folder, "mute_dc.txt", {"v-sweep": HALF_SWEEP, "held_diff": terms(MUTED, x)})

    for index, level in enumerate(LEVELS):
        held = float(terms(PREAMP, level))
        phase = -math.atan(2 * math.pi * PROBE * float(terms(TAU, held)))
        table(folder, f"track_ac_{index}.txt", {"frequency": PROBE, "phase": phase})
    table(folder, "feedthrough_ac.txt", {"frequency": FEEDTHROUGH, "feedthrough": FEEDTHROUGH_GAIN})
    table(folder, "impedance_ac.txt", {"frequency": FEEDTHROUGH,
                               "impedance": 1 / (2 * math.pi * FEEDTHROUGH * CAPACITANCE)})

    # track high for 1 us of each 4 us period; the rising and falling ramp through each level differ
    # at the hold centre by twice the slope times the sampling instant beyond the track lag
    gain = PREAMP[1] * (1 + PEDESTAL[1])
    times, held, track = [], [], []
    ramps = [(0.0, 0)] + model.ramp_levels(STAIRCASE)
    for index, (level, sign) in enumerate(ramps):
        start = index * 4e-6
        lag = float(terms(APERTURE, level) - terms(TAU, level))
        jumped = level + float(terms(PEDESTAL, level)) + sign * gain * model.RAMP_SLOPE * lag
        for t, v, c in ((start + 5e-9, level, 1.8), (start + 1e-6, level, 1.8), (start + 1.001e-6, level, 0.0),
                        (start + 1.002e-6, jumped, 0.0), (start + 3.99e-6, jumped, 0.0)):
            times.append(t)
            held.append(v)
            track.append(c)
    table(folder, "pedestal.txt", {"time": [0.0] + times, "held_diff": [0.0] + held, "track_level": [1.8] + track})

    vin = np.round(np.arange(HOLD_CM - 0.3, HOLD_CM + 0.3001, 0.01), 6)
    table(folder, "buffer_dc.txt", {"v-sweep": vin, "out": HOLD_CM + BUFFER_OFFSET + BUFFER_GAIN * (vin - HOLD_CM)})

    parameters = model.Parameters(**{**model.linear().__dict__, "buffer_tau_s": BUFFER_TAU,
                                     "buffer_slew_v_per_s": BUFFER_SLEW})
    # 5 ns points from the step on keep the slew phase and the tail's fit window well sampled
    time = np.concatenate([np.linspace(0, 195e-9, 40), np.round(np.arange(200e-9, 2.2e-6 + 1e-12, 5e-9), 12)])
    step = model.buffer_response(parameters, 0.4, -0.4, np.clip(time - model.STEP_AT, 0, None))
    table(folder, "buffer_step.txt", {"time": time, "out_diff": step})

    (folder / "noise_track.txt").write_text(f"onoise_total = {TRACK_NOISE:.10e}\n")
    (folder / "noise_buffer.txt").write_text(f"onoise_total = {BUFFER_NOISE:.10e}\n")


if __name__ == "__main__":
    main()
