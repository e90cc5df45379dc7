import csv
import json
import math
import re
from dataclasses import asdict, dataclass, fields
from pathlib import Path

import numpy as np

from risetrack import measure

BOLTZMANN = 1.380649e-23
SAMPLE_RATE = 250e3
TRACK_TIME = 1e-6
CENTRE = 1.5e-6
FULL_SCALE = 0.8
RECORD_POINTS = 32
SIGNAL_BIN = 15
UNDERSAMPLED_BIN = 29
HARMONIC_BIN = 13
SPECTRUM_POINTS = 1024
SETTLE_AT = 600e-9
TRACK_STEPS = 400
MEMORY_PASSES = 60
WARMUP = 8
MEMORY_TOLERANCE = 1e-15
HARMONIC_FLOOR = 1e-12

# ramps of the pedestal run, at the largest slope of the full-scale record (V/s, s)
RAMP_SLOPE = 2 * math.pi * SIGNAL_BIN / RECORD_POINTS * SAMPLE_RATE * FULL_SCALE / 2
RAMP_LEAD = 600e-9
RAMP_TAIL = 100e-9

NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")


class FitError(ValueError):
    """A block run cannot be read or does not give a parameter of the model."""


@dataclass(frozen=True)
class Parameters:
    # preamp with closed switches at dc, hold-node difference against input difference x
    # v_track(x) = g0 + g1 x + g2 x^2 + g3 x^3 + g5 x^5
    preamp_offset_v: float          # g0, V
    preamp_gain: float              # g1, V/V
    preamp_second_per_v: float      # g2, 1/V
    preamp_third_per_v2: float      # g3, 1/V^2
    preamp_fifth_per_v4: float      # g5, 1/V^4
    hold_cm_v: float                # common mode of the hold nodes, V

    # acquisition, dv/dt = (v_track(x) - v) / tau(v) with tau(v) = tau0 + tau2 v^2
    track_tau_s: float              # tau0, s
    track_tau_square_s_per_v2: float  # tau2, s/V^2

    # pedestal at the switch-open edge, seen at the hold centre
    # v_held = v + q0 + q1 v + q2 v^2 + q3 v^3
    pedestal_v: float               # q0, V
    pedestal_slope: float           # q1, V/V
    pedestal_second_per_v: float    # q2, 1/V
    pedestal_third_per_v2: float    # q3, 1/V^2

    # instant of sampling after the clock edge, beyond the lag of tau(v), d(v) = d0 + d2 v^2
    aperture_s: float               # d0, s
    aperture_square_s_per_v2: float  # d2, s/V^2

    # hold mode
    muted_gain: float               # d v_track / d x with the preamp muted, V/V
    feedthrough_gain: float         # |v_held / x| at 100 kHz with the switches open, V/V
    hold_capacitance_f: float       # 1 / (w |Z|) at a hold node, F

    # hold buffers, out = b1 v + b3 v^3 + b5 v^5 about hold_cm_v
    buffer_gain: float              # b1, V/V
    buffer_third_per_v2: float      # b3, 1/V^2
    buffer_fifth_per_v4: float      # b5, 1/V^4
    buffer_slew_v_per_s: float      # largest |d out / dt| of the step, V/s (differential)
    buffer_tau_s: float             # tail of the step, error = e0 exp(-t / tau_b), s

    # noise, rms from 1 kHz to 1 GHz
    track_noise_vrms: float         # hold-node difference in track, V
    buffer_noise_vrms: float        # one buffer at its output, V
    temperature_k: float            # K

    def to_json(self):
        return json.dumps(asdict(self), indent=1)

    @classmethod
    def from_json(cls, text):
        data = json.loads(text)
        names = [field.name for field in fields(cls)]
        missing = [name for name in names if name not in data]
        if missing:
            raise FitError(f"parameters lack {', '.join(missing)}")
        return cls(**{name: float(data[name]) for name in names})


def linear(gain=1.0, tau=0.0, temperature=300.0):
    """A macro with no distortion, pedestal or noise: unit buffers behind a pure gain."""
    return Parameters(0.0, gain, 0.0, 0.0, 0.0, 1.0, tau, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 1.5e-12,
                      1.0, 0.0, 0.0, 1e9, 1e-9, 0.0, 0.0, temperature)


# transfer functions

def preamp(parameters, x):
    p = parameters
    return (p.preamp_offset_v + p.preamp_gain * x + p.preamp_second_per_v * x**2
            + p.preamp_third_per_v2 * x**3 + p.preamp_fifth_per_v4 * x**5)


def track_tau(parameters, v):
    return parameters.track_tau_s + parameters.track_tau_square_s_per_v2 * v**2


def pedestal(parameters, v):
    p = parameters
    return p.pedestal_v + p.pedestal_slope * v + p.pedestal_second_per_v * v**2 + p.pedestal_third_per_v2 * v**3


def aperture(parameters, v):
    return parameters.aperture_s + parameters.aperture_square_s_per_v2 * v**2


def buffer(parameters, v):
    p = parameters
    return p.buffer_gain * v + p.buffer_third_per_v2 * v**3 + p.buffer_fifth_per_v4 * v**5


def held_gain(parameters):
    """Small-signal gain of input to output at dc, V/V."""
    p = parameters
    return p.preamp_gain * (1 + p.pedestal_slope) * p.buffer_gain


def gain_error_pct(parameters, levels=None):
    """Slope of output against input over the full-scale staircase, error from unity in %."""
    if levels is None:
        levels = np.linspace(-FULL_SCALE / 2, FULL_SCALE / 2, 8)
    levels = np.asarray(levels, dtype=float)
    tracked = preamp(parameters, levels)
    output = buffer(parameters, tracked + pedestal(parameters, tracked))
    return float((np.polyfit(levels, output, 1)[0] - 1) * 100)


def feedthrough_db(parameters):
    return 20 * math.log10(max(parameters.feedthrough_gain * parameters.buffer_gain, 1e-15))


# noise

def ktc_vrms(capacitance, temperature=300.0):
    """kT/C noise of one capacitor, V rms."""
    if capacitance <= 0:
        raise ValueError("capacitance must be positive")
    return math.sqrt(BOLTZMANN * temperature / capacitance)


def differential_ktc_vrms(capacitance, temperature=300.0):
    """kT/C of two matched hold capacitors in a differential pair, V rms."""
    return math.sqrt(2) * ktc_vrms(capacitance, temperature)


def input_noise_vrms(parameters):
    """Input-referred differential noise: track-mode noise on the hold capacitors and both buffers in hold."""
    output = math.hypot(parameters.track_noise_vrms, math.sqrt(2) * parameters.buffer_noise_vrms)
    return output / abs(held_gain(parameters))


# settling

def exponential_error(time, tau):
    """Error of a single-pole response, fraction of the step, at a time after the step."""
    return np.exp(-np.asarray(time, dtype=float) / tau)


def settling_time(fraction, tau):
    """Time for a single-pole response to come within a fraction of its final value."""
    return -tau * math.log(fraction)


def buffer_response(parameters, target, start, time):
    """Output of a buffer with slew limit then single pole, after its input steps from start to target."""
    slew = parameters.buffer_slew_v_per_s
    tau = parameters.buffer_tau_s
    step = target - start
    # slewing ends where the linear response's slope falls to the slew rate
    linear_span = slew * tau
    time = np.asarray(time, dtype=float)
    if abs(step) <= linear_span:
        return target - step * np.exp(-time / tau)
    slew_time = (abs(step) - linear_span) / slew
    slewing = start + math.copysign(slew, step) * time
    tail = target - math.copysign(linear_span, step) * np.exp(-(time - slew_time) / tau)
    return np.where(time < slew_time, slewing, tail)


def follower_lag(time, tau_track, tau_buffer):
    """Lag of a single-pole follower behind an exponential input, fraction of the input step."""
    if math.isclose(tau_track, tau_buffer):
        return time / tau_track * math.exp(-time / tau_track)
    return (tau_track * math.exp(-time / tau_track) - tau_buffer * math.exp(-time / tau_buffer)) / (
        tau_track - tau_buffer) - math.exp(-time / tau_track)


def settling_error_pct(parameters, step=FULL_SCALE):
    """Output error at hold edge + 600 ns for a full-scale differential step at a track edge, % of final.

    The hold node acquires the step with the track time constant, the buffer follows it from the track
    edge, and the pedestal at the hold edge is a step of its own for the buffer.
    """
    tau_track = parameters.track_tau_s
    tau_buffer = parameters.buffer_tau_s
    errors = []
    for sign in (1, -1):
        start, target = -sign * step / 2, sign * step / 2
        tracked = target - (target - start) * math.exp(-TRACK_TIME / tau_track)
        behind = -(target - start) * follower_lag(TRACK_TIME, tau_track, tau_buffer)
        held = tracked + pedestal(parameters, tracked)
        edge = (tracked + behind) - held
        early = held + edge * math.exp(-SETTLE_AT / tau_buffer)
        errors.append(abs(buffer(parameters, early) - buffer(parameters, held)) / abs(buffer(parameters, held)) * 100)
    return max(errors)


# sampled record

def record(parameters, amplitude, frequency, points, noise_seed=None):
    """Hold-centre samples of the differential output for a differential sine input of peak amplitude."""
    period = 1 / SAMPLE_RATE
    edges = TRACK_TIME + period * np.arange(points + WARMUP)
    starts = edges - TRACK_TIME

    def source(t):
        return amplitude * np.sin(2 * np.pi * frequency * t)

    def slope(t, v):
        return (preamp(parameters, source(t)) - v) / track_tau(parameters, v)

    if parameters.track_tau_s <= 0:
        tracked = preamp(parameters, source(edges + aperture(parameters, preamp(parameters, source(edges)))))
        held = tracked + pedestal(parameters, tracked)
    else:
        # each track starts from the previous held value; the tracks are integrated side by side and
        # repeated until that memory has converged
        dt = TRACK_TIME / TRACK_STEPS
        initial = preamp(parameters, source(starts))
        for _ in range(MEMORY_PASSES):
            value = initial.copy()
            for step in range(TRACK_STEPS):
                t = starts + step * dt
                k1 = slope(t, value)
                k2 = slope(t + dt / 2, value + dt * k1 / 2)
                k3 = slope(t + dt / 2, value + dt * k2 / 2)
                k4 = slope(t + dt, value + dt * k3)
                value = value + dt * (k1 + 2 * k2 + 2 * k3 + k4) / 6
            value = value + aperture(parameters, value) * slope(edges, value)
            held = value + pedestal(parameters, value)
            following = np.concatenate([initial[:1], held[:-1]])
            settled = np.max(np.abs(following - initial)) < MEMORY_TOLERANCE
            initial = following
            if settled:
                break
        else:
            raise ValueError(f"acquisition memory has not converged in {MEMORY_PASSES} passes")

    centre = edges + CENTRE
    held = held + parameters.feedthrough_gain * (source(centre) - source(edges))
    output = buffer(parameters, held)[WARMUP:]
    if noise_seed is not None:
        sigma = input_noise_vrms(parameters) * abs(held_gain(parameters))
        output = output + np.random.default_rng(noise_seed).normal(0.0, sigma, output.size)
    return output


def magnitude_spectrum(samples):
    return np.abs(np.fft.rfft(np.asarray(samples, dtype=float)))


def alias_bin(harmonic_bin, points):
    folded = harmonic_bin % points
    return min(folded, points - folded)


def sfdr3_dbc(samples, signal_bin):
    """Fundamental over the third harmonic of a coherent record, dBc, no window.

    signal_bin counts the tone's cycles in the record, in any Nyquist zone; the
    tone and its harmonic are read where they fold.
    """
    magnitude = magnitude_spectrum(samples)
    points = len(samples)
    tone = alias_bin(signal_bin, points)
    if tone in (0, points // 2):
        raise ValueError(f"bin {signal_bin} folds to dc or to half the rate")
    fundamental = magnitude[tone]
    if fundamental == 0:
        raise ValueError(f"no tone in bin {tone}")
    third = alias_bin(3 * signal_bin, points)
    if third == tone:
        raise ValueError(f"the third harmonic of bin {signal_bin} folds onto the tone")
    harmonic = max(magnitude[third], HARMONIC_FLOOR * fundamental)
    return float(20 * math.log10(fundamental / harmonic))


def sfdr3_record_dbc(parameters, amplitude=FULL_SCALE / 2):
    """The specification's record: 32 hold-centre samples of a tone at 15/32 of fs."""
    frequency = SIGNAL_BIN / RECORD_POINTS * SAMPLE_RATE
    return sfdr3_dbc(record(parameters, amplitude, frequency, RECORD_POINTS), SIGNAL_BIN)


def undersampled_record_dbc(parameters, amplitude=FULL_SCALE / 2):
    """The undersampled record: 32 hold-centre samples of a tone at 29/32 of fs."""
    frequency = UNDERSAMPLED_BIN / RECORD_POINTS * SAMPLE_RATE
    return sfdr3_dbc(record(parameters, amplitude, frequency, RECORD_POINTS), UNDERSAMPLED_BIN)


# 1024-sample sweeps

def frequency_bins(count=32):
    """Odd bins of a 1024-sample record from near dc to near fs, both Nyquist zones, each coherent."""
    bins = np.unique(np.floor(np.linspace(1, SPECTRUM_POINTS - 1, count) / 2) * 2 + 1).astype(int)
    return [int(b) for b in bins]


def frequency_sweep(parameters, amplitude=FULL_SCALE / 2, count=32):
    rows = []
    for signal_bin in frequency_bins(count):
        frequency = signal_bin / SPECTRUM_POINTS * SAMPLE_RATE
        samples = record(parameters, amplitude, frequency, SPECTRUM_POINTS)
        rows.append({"frequency_hz": frequency, "amplitude_dbfs": 20 * math.log10(2 * amplitude / FULL_SCALE),
                     "sfdr3_dbc": sfdr3_dbc(samples, signal_bin)})
    return rows


def amplitude_sweep(parameters, signal_bin=479, levels_dbfs=None):
    if levels_dbfs is None:
        levels_dbfs = np.arange(-20.0, 0.5, 2.0)
    frequency = signal_bin / SPECTRUM_POINTS * SAMPLE_RATE
    rows = []
    for level in levels_dbfs:
        amplitude = FULL_SCALE / 2 * 10 ** (level / 20)
        samples = record(parameters, amplitude, frequency, SPECTRUM_POINTS)
        rows.append({"frequency_hz": frequency, "amplitude_dbfs": float(level),
                     "sfdr3_dbc": sfdr3_dbc(samples, signal_bin)})
    return rows


def write_sweep(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=["frequency_hz", "amplitude_dbfs", "sfdr3_dbc"])
        writer.writeheader()
        writer.writerows(rows)


def read_sweep(path):
    path = Path(path)
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except FileNotFoundError:
        raise FitError(f"{path}: file not found") from None
    if not rows:
        raise FitError(f"{path}: no rows")
    try:
        table = {name: np.array([float(row[name]) for row in rows])
                 for name in ("frequency_hz", "amplitude_dbfs", "sfdr3_dbc")}
    except (KeyError, TypeError, ValueError) as error:
        raise FitError(f"{path}: {error}") from None
    return table


# block runs

def read_table(path, required=()):
    """Read a wrdata table with its header line; any defect raises FitError."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise FitError(f"{path}: file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise FitError(f"{path}: cannot be read ({error})") from None
    if not text.strip():
        raise FitError(f"{path}: file is empty")
    if not text.endswith("\n"):
        raise FitError(f"{path}: last line has no newline, the file is truncated")

    lines = text.rstrip("\n").split("\n")
    names = lines[0].split()
    if not names or any(NUMBER.fullmatch(name) for name in names):
        raise FitError(f"{path}: first line is not a header")
    missing = [name for name in required if name not in names]
    if missing:
        raise FitError(f"{path}: missing column {', '.join(missing)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields_ = line.split()
        if len(fields_) != len(names):
            raise FitError(f"{path}:{number}: {len(fields_)} fields, expected {len(names)}")
        if not all(NUMBER.fullmatch(field) for field in fields_):
            raise FitError(f"{path}:{number}: not a number")
        rows.append([float(field) for field in fields_])
    if not rows:
        raise FitError(f"{path}: no data rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise FitError(f"{path}: value is not finite")
    keep = np.arange(len(rows))
    if "time" in names:
        try:
            keep = measure.distinct_times(table[:, names.index("time")])
        except measure.MeasureError as error:
            raise FitError(f"{path}:{error}") from None
    return {name: table[keep, column] for column, name in enumerate(names)}


def read_figure(path, name):
    """Read 'name = value' as ngspice prints it."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise FitError(f"{path}: file not found") from None
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1 or not NUMBER.fullmatch(found[0]):
        raise FitError(f"{path}: no single value of {name}")
    value = float(found[0])
    if not math.isfinite(value):
        raise FitError(f"{path}: {name} is not finite")
    return value


def polynomial(x, y, powers):
    """Least-squares coefficients of y on the given powers of x."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.size < len(powers) + 2:
        raise FitError(f"{x.size} points for {len(powers)} coefficients")
    if np.ptp(x) == 0:
        raise FitError("the sweep does not move")
    basis = np.stack([x**power for power in powers], axis=1)
    coefficients, *_ = np.linalg.lstsq(basis, y, rcond=None)
    return dict(zip(powers, coefficients))


def tau_from_phase(phase, frequency):
    """Delay of a single pole from its phase at one frequency, s."""
    return float(np.tan(-np.asarray(phase)) / (2 * np.pi * frequency))


def ramp_levels(levels):
    """Order of the pedestal run's ramps: each level rising, then falling."""
    return [(level, sign) for level in levels for sign in (1, -1)]


def hold_steps(time, clock, threshold):
    """Falling and rising crossings of a track signal."""
    above = clock > threshold
    change = np.flatnonzero(above[1:] != above[:-1])
    crossings = time[change] + (threshold - clock[change]) * (time[change + 1] - time[change]) / (
        clock[change + 1] - clock[change])
    falling = crossings[~above[change + 1]]
    rising = crossings[above[change + 1]]
    return falling, rising


def fit(directory, levels, probe_frequency, feedthrough_frequency, temperature, track_lead=20e-9):
    """Parameters of the model from the block runs in a folder."""
    directory = Path(directory)

    # preamp and switch in track
    # the bench sweeps half the input difference
    track = read_table(directory / "track_dc.txt", ("v-sweep", "held_diff", "held_cm"))
    x = 2 * track["v-sweep"]
    if x.size < 20 or np.any(np.diff(x) <= 0):
        raise FitError("track_dc.txt: the sweep is not a rising ramp of at least 20 points")
    inside = np.abs(x) <= FULL_SCALE / 2 + 0.03
    if np.count_nonzero(inside) < 20:
        raise FitError("track_dc.txt: fewer than 20 points within full scale")
    preamp_terms = polynomial(x[inside], track["held_diff"][inside], (0, 1, 2, 3, 5))
    hold_cm = float(np.interp(0.0, x, track["held_cm"]))

    muted = read_table(directory / "mute_dc.txt", ("v-sweep", "held_diff"))
    muted_gain = polynomial(2 * muted["v-sweep"], muted["held_diff"], (0, 1, 3))[1]

    # acquisition delay at the probe frequency, against the tracked level
    tau_levels, taus = [], []
    for index, level in enumerate(levels):
        table = read_table(directory / f"track_ac_{index}.txt", ("phase",))
        taus.append(tau_from_phase(table["phase"][0], probe_frequency))
        tau_levels.append(float(np.interp(level, x, track["held_diff"])))
    tau_terms = polynomial(tau_levels, taus, (0, 2)) if len(levels) >= 4 else {0: taus[0], 2: 0.0}
    if not tau_terms[0] > 0:
        raise FitError(f"track time constant {tau_terms[0]} s is not positive")

    # feedthrough and hold capacitance with the switches open
    feedthrough_gain = float(read_table(directory / "feedthrough_ac.txt", ("feedthrough",))["feedthrough"][0])
    impedance = float(read_table(directory / "impedance_ac.txt", ("impedance",))["impedance"][0])
    if not impedance > 0:
        raise FitError("impedance_ac.txt: the hold node has no impedance")
    capacitance = 1 / (2 * np.pi * feedthrough_frequency * impedance)

    # pedestal and sampling instant from ramps through each level, rising then falling
    steps = read_table(directory / "pedestal.txt", ("time", "held_diff", "track_level"))
    time, held_diff = steps["time"], steps["held_diff"]
    threshold = 0.5 * float(np.max(steps["track_level"]))
    falling, _ = hold_steps(time, steps["track_level"], threshold)
    falling = falling[falling + CENTRE < time[-1]]
    if falling.size < 2 * len(levels):
        raise FitError(f"pedestal.txt: {falling.size} holds, expected at least {2 * len(levels)}")
    if len(levels) < 6:
        raise FitError("pedestal needs at least 6 levels")
    falling = falling[-2 * len(levels):]
    ends = np.interp(falling - track_lead, time, held_diff)
    centres = np.interp(falling + CENTRE, time, held_diff)
    tracked = (ends[0::2] + ends[1::2]) / 2
    held = (centres[0::2] + centres[1::2]) / 2
    pedestal_terms = polynomial(tracked, held - tracked, (0, 1, 2, 3))

    gain = preamp_terms[1] * (1 + pedestal_terms[1])
    lag = (centres[0::2] - centres[1::2]) / (2 * gain * RAMP_SLOPE)
    tau_at = tau_terms[0] + tau_terms[2] * tracked**2
    aperture_terms = polynomial(tracked, lag + tau_at, (0, 2))

    # buffer: one side's dc transfer, made differential about the hold common mode
    sweep = read_table(directory / "buffer_dc.txt", ("v-sweep", "out"))
    v_in, v_out = sweep["v-sweep"], sweep["out"]
    span = np.linspace(-FULL_SCALE / 2, FULL_SCALE / 2, 41)
    if hold_cm + span[-1] / 2 > v_in[-1] or hold_cm + span[0] / 2 < v_in[0]:
        raise FitError("buffer_dc.txt: the sweep does not cover the hold window")
    differential = np.interp(hold_cm + span / 2, v_in, v_out) - np.interp(hold_cm - span / 2, v_in, v_out)
    buffer_terms = polynomial(span, differential, (1, 3, 5))

    # buffer step: slew and the time constant of the tail
    step = read_table(directory / "buffer_step.txt", ("time", "out_diff"))
    slew, tau_b = step_parameters(step["time"], step["out_diff"])

    noise_track = read_figure(directory / "noise_track.txt", "onoise_total")
    noise_buffer = read_figure(directory / "noise_buffer.txt", "onoise_total")

    return Parameters(
        preamp_offset_v=preamp_terms[0], preamp_gain=preamp_terms[1], preamp_second_per_v=preamp_terms[2],
        preamp_third_per_v2=preamp_terms[3], preamp_fifth_per_v4=preamp_terms[5], hold_cm_v=hold_cm,
        track_tau_s=tau_terms[0], track_tau_square_s_per_v2=tau_terms[2],
        pedestal_v=pedestal_terms[0], pedestal_slope=pedestal_terms[1],
        pedestal_second_per_v=pedestal_terms[2], pedestal_third_per_v2=pedestal_terms[3],
        aperture_s=aperture_terms[0], aperture_square_s_per_v2=aperture_terms[2],
        muted_gain=muted_gain, feedthrough_gain=feedthrough_gain, hold_capacitance_f=capacitance,
        buffer_gain=buffer_terms[1], buffer_third_per_v2=buffer_terms[3], buffer_fifth_per_v4=buffer_terms[5],
        buffer_slew_v_per_s=slew, buffer_tau_s=tau_b,
        track_noise_vrms=noise_track, buffer_noise_vrms=noise_buffer, temperature_k=temperature)


STEP_AT = 200e-9
STEP_WINDOW = (150e-9, 450e-9)


def step_parameters(time, output):
    """Slew rate and tail time constant of a step that starts at STEP_AT and settles before the record ends."""
    time = np.asarray(time, dtype=float)
    output = np.asarray(output, dtype=float)
    after = time >= STEP_AT
    if np.count_nonzero(after) < 20:
        raise FitError("buffer step: too few points after the step")
    t, y = time[after] - STEP_AT, output[after]
    final = y[-1]
    start = float(np.interp(STEP_AT * 0.9, time, output))
    if abs(final - start) < 0.1:
        raise FitError("buffer step: the output does not step")
    slew = float(np.max(np.abs(np.diff(y) / np.diff(t))))

    window = (t >= STEP_WINDOW[0]) & (t <= STEP_WINDOW[1])
    error = np.abs(y[window] - final)
    usable = error > 1e-7 * abs(final - start)
    if np.count_nonzero(usable) < 5:
        raise FitError("buffer step: tail too small to fit within the window")
    slope, _ = np.polyfit(t[window][usable], np.log(error[usable]), 1)
    if not slope < 0:
        raise FitError("buffer step: the tail does not decay")
    return slew, float(-1 / slope)
