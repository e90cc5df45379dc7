import math
import re
from pathlib import Path
from typing import NamedTuple

import numpy as np

GUARD = 50e-9
DFT_POINTS = 32
HARMONIC_FLOOR = 1e-12
MIN_FINAL = 1e-3

NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?|[+-]?(?:nan|inf|infinity)", re.IGNORECASE)


class WaveformError(ValueError):
    """A waveform file cannot be read as a complete wrdata table."""


class SampleOutOfHold(ValueError):
    """A sample instant lies outside its guarded hold interval or outside the record."""


class MeasureError(ValueError):
    """A figure cannot be computed from the record."""


class Hold(NamedTuple):
    """One hold interval, from the falling clk crossing to the next rising one.

    The last interval of a record that ends in hold has ``complete`` false and
    ends at the end of the record.
    """

    start: float
    end: float
    complete: bool


class Wakeup(NamedTuple):
    seconds: float
    enable_time: float
    ready_time: float
    settled_time: float
    error_after_ready_pct: float
    valid_after_ready: bool


def read_waveforms(path, required=()):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict from column name to array. Every defect of the file raises
    WaveformError, so a partial or damaged run never yields a figure.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise WaveformError(f"{path}: file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise WaveformError(f"{path}: cannot be read ({error})") from None

    if not text.strip():
        raise WaveformError(f"{path}: file is empty")

    # a run killed while writing leaves the last row without its newline, and
    # a cut number in that row would still parse
    if not text.endswith("\n"):
        raise WaveformError(f"{path}: last line has no newline, the file is truncated")

    lines = text.rstrip().split("\n")
    names = lines[0].split()
    if names[0] != "time":
        raise WaveformError(f"{path}: first column is {names[0]!r}, expected 'time'")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise WaveformError(f"{path}: repeated column {', '.join(repeated)}")
    missing = [name for name in required if name not in names]
    if missing:
        raise WaveformError(f"{path}: missing column {', '.join(missing)}")

    # rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise WaveformError(f"{path}:{number}: {len(fields)} fields, the header has {len(names)}")
        for field in fields:
            if not NUMBER.fullmatch(field):
                raise WaveformError(f"{path}:{number}: {field!r} is not a number")
        values = [float(field) for field in fields]
        if not all(math.isfinite(value) for value in values):
            raise WaveformError(f"{path}:{number}: value is not finite")
        rows.append(values)

    if len(rows) < 2:
        raise WaveformError(f"{path}: {len(rows)} data rows, at least 2 are needed")

    table = np.array(rows)
    try:
        keep = distinct_times(table[:, 0])
    except MeasureError as error:
        raise WaveformError(f"{path}:{error}") from None
    if keep.size < 2:
        raise WaveformError(f"{path}: {keep.size} distinct times, at least 2 are needed")

    return {name: table[keep, column].copy() for column, name in enumerate(names)}


def distinct_times(time):
    """Rows to keep from a printed time column: the last row of each run of equal times.

    ngspice can place two time points closer than wrdata prints them, so two
    rows may print one time. They are one point, and the later row is kept. A
    time that goes back raises MeasureError, whose text starts with the file's
    line number (header on line 1).
    """
    time = np.asarray(time, dtype=float)
    steps = np.diff(time)
    if np.any(steps < 0):
        row = int(np.argmax(steps < 0)) + 3
        raise MeasureError(f"{row}: time goes back")
    return np.append(np.nonzero(steps > 0)[0], time.size - 1)


def _trace(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be 1-D arrays of the same length, at least 2")
    return time, value


def _instants(instants):
    instants = np.atleast_1d(np.asarray(instants, dtype=float))
    if instants.ndim != 1 or not np.all(np.isfinite(instants)):
        raise SampleOutOfHold("sample instants must be finite")
    return instants


def crossings(time, signal, threshold, rising):
    """Interpolated instants where signal crosses threshold in one direction.

    A point exactly at the threshold counts as high.
    """
    time, signal = _trace(time, signal)
    if not math.isfinite(threshold):
        raise MeasureError("threshold must be finite")

    high = signal >= threshold
    if rising:
        index = np.nonzero(~high[:-1] & high[1:])[0]
    else:
        index = np.nonzero(high[:-1] & ~high[1:])[0]

    before, after = signal[index], signal[index + 1]
    return time[index] + (threshold - before) * (time[index + 1] - time[index]) / (after - before)


def hold_intervals(time, clk, threshold):
    """Every hold interval of the record, in order.

    Hold is clk below threshold. A record that begins in hold has no hold edge
    for its first low stretch, which is therefore not an interval.
    """
    time, clk = _trace(time, clk)
    falls = crossings(time, clk, threshold, rising=False)
    rises = crossings(time, clk, threshold, rising=True)

    intervals = []
    for start in falls:
        following = np.searchsorted(rises, start, side="right")
        if following < rises.size:
            intervals.append(Hold(float(start), float(rises[following]), True))
        else:
            intervals.append(Hold(float(start), float(time[-1]), False))
    return intervals


def value_at(time, value, instants):
    """Linear interpolation at instants that must lie inside the record."""
    time, value = _trace(time, value)
    instants = _instants(instants)
    outside = (instants < time[0]) | (instants > time[-1])
    if np.any(outside):
        instant = instants[np.argmax(outside)]
        raise SampleOutOfHold(f"{instant:.6e} s is outside the record ({time[0]:.6e} to {time[-1]:.6e} s)")
    return np.interp(instants, time, value)


def sample(time, value, instants, intervals, guard=GUARD):
    """Values at instants, each of which must lie in a hold interval with guard."""
    time, value = _trace(time, value)
    instants = _instants(instants)
    for instant in instants:
        if not any(hold.start + guard <= instant <= hold.end - guard for hold in intervals):
            raise SampleOutOfHold(f"{instant:.6e} s is not inside a hold interval with {guard:.3g} s guard")
    return value_at(time, value, instants)


def select_holds(intervals, offset, skip=0, count=None, guard=GUARD):
    """Hold intervals to be sampled at hold edge + offset.

    A final incomplete hold that the record leaves too short for the sample
    is dropped. Raises MeasureError when fewer than count remain.
    """
    if skip < 0:
        raise MeasureError(f"skip must not be negative, got {skip}")
    if count is not None and count < 1:
        raise MeasureError(f"count must be at least 1, got {count}")

    chosen = list(intervals[skip:])
    if chosen and not chosen[-1].complete and chosen[-1].start + offset > chosen[-1].end - guard:
        chosen.pop()

    if count is not None:
        if len(chosen) < count:
            raise MeasureError(f"{len(chosen)} hold intervals after skipping {skip}, {count} needed")
        chosen = chosen[:count]
    return chosen


def hold_centre_samples(time, clk, value, threshold, offset=1.5e-6, skip=0, count=None, guard=GUARD):
    """Value at hold edge + offset of each hold interval after the first skip."""
    intervals = hold_intervals(time, clk, threshold)
    chosen = select_holds(intervals, offset, skip, count, guard)
    return sample(time, value, [hold.start + offset for hold in chosen], intervals, guard)


def _dft_magnitude(samples):
    samples = np.asarray(samples, dtype=float)
    if samples.shape != (DFT_POINTS,):
        raise MeasureError(f"the DFT needs exactly {DFT_POINTS} samples, got {samples.size}")
    if not np.all(np.isfinite(samples)):
        raise MeasureError("samples must be finite")
    return np.abs(np.fft.fft(samples))


def _first_zone(*bins):
    for index in bins:
        if not 1 <= index <= DFT_POINTS // 2:
            raise MeasureError(f"bin {index} is outside the first nyquist zone (1 to {DFT_POINTS // 2}), fold it first")


def fold(cycles, harmonic=1, points=DFT_POINTS):
    """Bin and mirror sign of a harmonic of a coherent tone, folded into the first Nyquist zone.

    A tone of ``cycles`` periods in the record puts its harmonic h at h * cycles
    modulo the record length. Above half the record it lands mirrored, in bin
    points minus that, with its phase negated; the sign is -1 there and +1
    otherwise.
    """
    if not (isinstance(cycles, (int, np.integer)) and isinstance(harmonic, (int, np.integer))):
        raise MeasureError("cycles and harmonic must be whole numbers")
    if harmonic < 1 or points < 4:
        raise MeasureError(f"harmonic {harmonic} of a {points}-point record cannot be folded")
    wrapped = (harmonic * cycles) % points
    if wrapped > points // 2:
        return points - wrapped, -1
    return wrapped, 1


def tone_bins(cycles, points=DFT_POINTS):
    """Signal and third-harmonic bins of a coherent tone in any Nyquist zone.

    Raises MeasureError where the record cannot tell the two apart or cannot
    hold a phase: the tone or its harmonic at DC or at half the sample rate, or
    the harmonic folded onto the tone.
    """
    signal_bin, _ = fold(cycles, 1, points)
    harmonic_bin, _ = fold(cycles, 3, points)
    edges = (0, points // 2)
    if signal_bin in edges or harmonic_bin in edges:
        raise MeasureError(f"a tone of {cycles} cycles in {points} points folds to DC or to half the rate")
    if harmonic_bin == signal_bin:
        raise MeasureError(f"the third harmonic of a tone of {cycles} cycles in {points} points "
                           f"folds onto the tone in bin {signal_bin}")
    return signal_bin, harmonic_bin


def third_harmonic(samples, cycles):
    """Third harmonic of a coherent tone as a peak phasor in volts, referred to the tone's phase.

    The harmonic's phase is taken against three times the tone's, with each bin
    unmirrored first, so a cubic term x - a x^3 gives a negative real part and a
    lag in the signal path a part in quadrature.
    """
    magnitude = _dft_magnitude(samples)
    spectrum = np.fft.fft(np.asarray(samples, dtype=float))
    signal_bin, harmonic_bin = tone_bins(cycles, DFT_POINTS)
    fundamental = spectrum[signal_bin]
    harmonic = spectrum[harmonic_bin]
    if fold(cycles, 1)[1] < 0:
        fundamental = np.conj(fundamental)
    if fold(cycles, 3)[1] < 0:
        harmonic = np.conj(harmonic)
    if magnitude[signal_bin] == 0:
        raise MeasureError(f"signal bin {signal_bin} is empty")
    phase = fundamental / abs(fundamental)
    return complex(harmonic / phase ** 3 * 2 / DFT_POINTS)


def sfdr3_dbc(samples, signal_bin=15, harmonic_bin=13):
    """SFDR to the third harmonic of a coherent 32-point record, in dBc.

    No window is applied. The harmonic magnitude is clipped at 1e-12 of the
    fundamental, so the result is at most 240 dBc.
    """
    _first_zone(signal_bin, harmonic_bin)
    magnitude = _dft_magnitude(samples)
    fundamental = magnitude[signal_bin]
    largest = int(np.argmax(magnitude[1:DFT_POINTS // 2 + 1])) + 1
    if fundamental == 0 or largest != signal_bin:
        raise MeasureError(f"largest tone is in bin {largest}, not in signal bin {signal_bin}")

    harmonic = max(magnitude[harmonic_bin], HARMONIC_FLOOR * fundamental)
    return float(20 * math.log10(fundamental / harmonic))


def floor_dbc(samples, signal_bin=15):
    """Largest even bin (2 to 16) against the signal bin, in dBc, floored at -240 dBc.

    The 15/32 tone puts every even harmonic in an even bin, and a balanced
    differential circuit cancels them, so these bins show the numerical floor.
    """
    _first_zone(signal_bin)
    magnitude = _dft_magnitude(samples)
    fundamental = magnitude[signal_bin]
    if fundamental == 0:
        raise MeasureError(f"signal bin {signal_bin} is empty")
    even = magnitude[2:DFT_POINTS // 2 + 1:2]
    largest = max(float(np.max(even)), HARMONIC_FLOOR * fundamental)
    return float(20 * math.log10(largest / fundamental))


def gain_error_pct(held, levels):
    """Slope of held against applied levels by least squares, as an error from unity in %."""
    held = np.asarray(held, dtype=float)
    levels = np.asarray(levels, dtype=float)
    if held.ndim != 1 or held.shape != levels.shape or held.size < 2:
        raise MeasureError("held and levels must be 1-D arrays of the same length, at least 2")
    if not (np.all(np.isfinite(held)) and np.all(np.isfinite(levels))):
        raise MeasureError("held and levels must be finite")
    if np.ptp(levels) == 0:
        raise MeasureError("levels must not all be equal")
    slope = np.polyfit(levels, held, 1)[0]
    return float((slope - 1) * 100)


def spectrum_db(samples, signal_bin=15):
    """Magnitude of bins 0 to 16 in dB relative to the signal bin, floored at -240 dB."""
    magnitude = _dft_magnitude(samples)[:DFT_POINTS // 2 + 1]
    reference = magnitude[signal_bin]
    if reference == 0:
        raise MeasureError(f"signal bin {signal_bin} is empty")
    return 20 * np.log10(np.maximum(magnitude, HARMONIC_FLOOR * reference) / reference)


def settling_error_pct(time, value, hold_edge, final_time, at=600e-9):
    """Error of value at hold_edge + at against value at final_time, in % of the final value."""
    early_time = hold_edge + at
    if not hold_edge < early_time < final_time:
        raise MeasureError(f"final instant {final_time:.6e} s must follow {early_time:.6e} s")

    early, final = value_at(time, value, [early_time, final_time])
    if abs(final) < MIN_FINAL:
        raise MeasureError(f"final value {final:.6e} V is below {MIN_FINAL:g} V, no step to settle")
    return float(abs(early - final) / abs(final) * 100)


class LateStep(NamedTuple):
    rising: bool
    to_hold: float
    hold_edge: float
    error_pct: float


def late_step_errors(time, value, vin, clk, threshold, at=600e-9, final_lead=50e-9, full_scale=0.8, guard=GUARD,
                     latest=200e-9):
    """Settling of the held output after each input step made in track.

    An input step is a crossing of vin through 0 V. Each must lie in a track
    phase that a complete hold follows, at most latest before its hold edge,
    so that an early step cannot pass for a late one. The error is abs(value at hold edge + at
    - value at hold end - final_lead) in % of full_scale, so it does not grow
    without bound when the tracked value ends near zero.
    """
    time, value = _trace(time, value)
    time, vin = _trace(time, vin)
    intervals = hold_intervals(time, clk, threshold)

    steps = [(float(instant), True) for instant in crossings(time, vin, 0.0, rising=True)]
    steps += [(float(instant), False) for instant in crossings(time, vin, 0.0, rising=False)]
    if not steps:
        raise MeasureError("the input never crosses 0 V, no step to settle")

    results = []
    for instant, rising in sorted(steps):
        if any(hold.start <= instant <= hold.end for hold in intervals):
            raise MeasureError(f"input step at {instant:.6e} s lies in hold, not in track")
        following = [hold for hold in intervals if hold.start > instant]
        if not following or not following[0].complete:
            raise MeasureError(f"input step at {instant:.6e} s has no complete hold after it")
        hold = following[0]
        if hold.start - instant > latest:
            raise MeasureError(f"input step at {instant:.6e} s comes {(hold.start - instant) * 1e9:.0f} ns before its "
                               f"hold edge, more than {latest * 1e9:.0f} ns")
        early_time = hold.start + at
        final_time = hold.end - final_lead
        if not hold.start + guard <= early_time < final_time:
            raise MeasureError(f"hold from {hold.start:.6e} s is too short for a sample at hold edge + {at:.3g} s")
        early, final = sample(time, value, [early_time, final_time], intervals, guard)
        error = float(abs(early - final) / full_scale * 100)
        results.append(LateStep(rising, hold.start - instant, hold.start, error))
    return results


def worst(values):
    """Largest of the given errors."""
    values = [float(value) for value in values]
    if not values:
        raise MeasureError("no values to compare")
    if not all(math.isfinite(value) for value in values):
        raise MeasureError("values must be finite")
    return max(values)


def sample_error_pct(held, levels, full_scale=0.8):
    """Largest abs(held - level) in % of full_scale."""
    held = np.asarray(held, dtype=float)
    levels = np.asarray(levels, dtype=float)
    if held.ndim != 1 or held.shape != levels.shape or held.size == 0:
        raise MeasureError("held and levels must be 1-D arrays of the same, non-zero length")
    if not (np.all(np.isfinite(held)) and np.all(np.isfinite(levels))):
        raise MeasureError("held and levels must be finite")
    return float(np.max(np.abs(held - levels)) / full_scale * 100)


def wakeup_time(time, enable, ready, clk, value, settled, threshold, offset=600e-9, tolerance_pct=0.05,
                guard=GUARD):
    """Wake-up time and the validity of the outputs once ready is raised.

    Held outputs are taken at hold edge + offset for every hold edge after the
    enable rising crossing. The outputs count as settled from the first of them
    after which every held output stays within tolerance_pct of settled. The
    wake-up time runs from enable to the later of that held output and the
    first rising crossing of ready. The threshold applies to clk, enable and
    ready alike.
    """
    time, value = _trace(time, value)
    enable_edges = crossings(time, enable, threshold, rising=True)
    if enable_edges.size == 0:
        raise MeasureError("enable never rises")
    enable_time = float(enable_edges[0])

    ready_edges = crossings(time, ready, threshold, rising=True)
    ready_edges = ready_edges[ready_edges >= enable_time]
    if ready_edges.size == 0:
        raise MeasureError("ready never rises after enable")
    ready_time = float(ready_edges[0])

    if abs(settled) < MIN_FINAL:
        raise MeasureError(f"settled value {settled:.6e} V is below {MIN_FINAL:g} V")

    # held outputs after enable
    intervals = hold_intervals(time, clk, threshold)
    awake = [hold for hold in intervals if hold.start >= enable_time]
    chosen = select_holds(awake, offset, guard=guard)
    if not chosen:
        raise MeasureError("no hold interval after enable")
    instants = np.array([hold.start + offset for hold in chosen])
    held = sample(time, value, instants, intervals, guard)
    errors = np.abs(held - settled) / abs(settled) * 100

    outside = np.nonzero(errors > tolerance_pct)[0]
    first = int(outside[-1]) + 1 if outside.size else 0
    if first == errors.size:
        raise MeasureError(f"the last held output is {errors[-1]:.4g} % from the settled value")
    settled_time = float(instants[first])

    after_ready = errors[instants >= ready_time]
    if after_ready.size == 0:
        raise MeasureError("no held output after ready")
    error_after_ready = float(np.max(after_ready))

    return Wakeup(
        seconds=max(ready_time, settled_time) - enable_time,
        enable_time=enable_time,
        ready_time=ready_time,
        settled_time=settled_time,
        error_after_ready_pct=error_after_ready,
        valid_after_ready=error_after_ready <= tolerance_pct,
    )


def tone_amplitude(time, value, frequency, start, cycles, points_per_cycle=200):
    """Peak amplitude of one tone over whole cycles, after the mean and a linear drift are removed.

    The trace is resampled on a uniform grid, because transient steps are not
    uniform. The drift is removed because a held value droops during the window.
    """
    time, value = _trace(time, value)
    if not (frequency > 0 and cycles >= 1):
        raise MeasureError("the tone needs a positive frequency and at least one cycle")
    stop = start + cycles / frequency
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start:.6e} s to {stop:.6e} s lies outside the record")

    count = int(round(cycles * points_per_cycle))
    grid = start + np.arange(count) / (points_per_cycle * frequency)
    trace = np.interp(grid, time, value)
    phase = 2 * np.pi * frequency * (grid - start)
    basis = np.column_stack([np.ones(count), grid - start, np.sin(phase), np.cos(phase)])
    fit = np.linalg.lstsq(basis, trace, rcond=None)[0]
    return float(np.hypot(fit[2], fit[3]))


def feedthrough_db(time, output, source, frequency, start, cycles):
    """Output tone over source tone, in dB."""
    leak = tone_amplitude(time, output, frequency, start, cycles)
    drive = tone_amplitude(time, source, frequency, start, cycles)
    if drive < MIN_FINAL:
        raise MeasureError(f"source tone of {drive:.6e} V is below {MIN_FINAL:g} V")
    if leak <= 0:
        raise MeasureError("output tone is exactly zero")
    return 20 * math.log10(leak / drive)
