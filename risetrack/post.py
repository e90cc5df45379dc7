import argparse
import math
import sys
from pathlib import Path

import numpy as np

from risetrack import measure

CENTRE = 1.5e-6
SETTLE_AT = 600e-9
LEVEL_LEAD = 1e-9
FINAL_LEAD = 50e-9
SFDR_POINTS = 32
SFDR_CYCLES = 15
UNDERSAMPLED_CYCLES = 29
FEEDTHROUGH_TONE = 100e3
FEEDTHROUGH_START = 11e-6
FEEDTHROUGH_CYCLES = 3
ENABLE_LEAD = 10e-9
STEADY_HOLDS = 2
STEADY_AFTER = 16e-6


def clock_threshold(waves):
    top = float(np.max(waves["clk"]))
    if not top > 0:
        raise measure.MeasureError("clk never rises above 0 V")
    return top / 2


def function(directory, skip):
    waves = measure.read_waveforms(directory / "function.txt", ("time", "vdiff", "vin", "clk"))
    time = waves["time"]
    intervals = measure.hold_intervals(time, waves["clk"], clock_threshold(waves))
    holds = measure.select_holds(intervals, CENTRE, skip)
    if not holds:
        raise measure.MeasureError(f"no hold interval after skipping {skip}")

    instants = [hold.start + CENTRE for hold in holds]
    held = measure.sample(time, waves["vdiff"], instants, intervals)
    levels = measure.value_at(time, waves["vin"], [hold.start - LEVEL_LEAD for hold in holds])
    figures = {
        "sample_error_pct": measure.sample_error_pct(held, levels),
        "gain_error_pct": measure.gain_error_pct(held, levels),
    }

    if "vcm" in waves:
        figures["hold_cm_v"] = float(np.mean(measure.sample(time, waves["vcm"], instants, intervals)))
    return figures


def sfdr(directory, skip, record="sfdr.txt", cycles=SFDR_CYCLES):
    waves = measure.read_waveforms(directory / record, ("time", "vdiff", "clk"))
    samples = measure.hold_centre_samples(waves["time"], waves["clk"], waves["vdiff"], clock_threshold(waves),
                                          offset=CENTRE, skip=skip, count=SFDR_POINTS)
    signal_bin, harmonic_bin = measure.tone_bins(cycles, SFDR_POINTS)
    third = measure.third_harmonic(samples, cycles)
    return {
        "sfdr3_dbc": measure.sfdr3_dbc(samples, signal_bin, harmonic_bin),
        "floor_dbc": measure.floor_dbc(samples, signal_bin),
        "hd3_real_uv": third.real * 1e6,
        "hd3_imag_uv": third.imag * 1e6,
    }


def core_sfdr(directory, skip):
    return sfdr(directory, skip, record="core_sfdr.txt")


def undersampled(directory, skip):
    return sfdr(directory, skip, record="undersampled.txt", cycles=UNDERSAMPLED_CYCLES)


def settling(directory, skip):
    waves = measure.read_waveforms(directory / "settling.txt", ("time", "vdiff", "clk"))
    time, vdiff = waves["time"], waves["vdiff"]
    intervals = measure.hold_intervals(time, waves["clk"], clock_threshold(waves))

    # only complete holds have a known end, so a trailing open one is left out
    rise, fall = [], []
    for hold in intervals[skip:]:
        if not hold.complete:
            continue
        final_time = hold.end - FINAL_LEAD
        error = measure.settling_error_pct(time, vdiff, hold.start, final_time, at=SETTLE_AT)
        final = measure.value_at(time, vdiff, [final_time])[0]
        (rise if final > 0 else fall).append(error)

    if not rise:
        raise measure.MeasureError(f"no rising step after skipping {skip} hold intervals")
    if not fall:
        raise measure.MeasureError(f"no falling step after skipping {skip} hold intervals")
    return worst_polarity(rise, fall)


def worst_polarity(rise, fall):
    error_rise = measure.worst(rise)
    error_fall = measure.worst(fall)
    return {
        "error_pct": measure.worst([error_rise, error_fall]),
        "error_rise_pct": error_rise,
        "error_fall_pct": error_fall,
    }


def late_step(directory, skip):
    waves = measure.read_waveforms(directory / "late_step.txt", ("time", "vdiff", "vin", "clk"))
    steps = measure.late_step_errors(waves["time"], waves["vdiff"], waves["vin"], waves["clk"],
                                     clock_threshold(waves), at=SETTLE_AT, final_lead=FINAL_LEAD)
    rise = [step.error_pct for step in steps if step.rising]
    fall = [step.error_pct for step in steps if not step.rising]
    if not rise:
        raise measure.MeasureError("no rising input step")
    if not fall:
        raise measure.MeasureError("no falling input step")
    return {**worst_polarity(rise, fall), "step_to_hold_max_ns": max(step.to_hold for step in steps) * 1e9}


def feedthrough(directory, skip):
    waves = measure.read_waveforms(directory / "feedthrough.txt", ("time", "vdiff", "vin", "clk"))
    time = waves["time"]
    stop = FEEDTHROUGH_START + FEEDTHROUGH_CYCLES / FEEDTHROUGH_TONE

    # the clock must stay in hold over the window
    window = (time >= FEEDTHROUGH_START) & (time <= stop)
    if not np.any(window) or np.max(waves["clk"][window]) >= clock_threshold(waves):
        raise measure.MeasureError("clk is not held low over the feedthrough window")

    return {"feedthrough_db": measure.feedthrough_db(time, waves["vdiff"], waves["vin"], FEEDTHROUGH_TONE,
                                                     FEEDTHROUGH_START, FEEDTHROUGH_CYCLES)}


def wakeup(directory, skip):
    waves = measure.read_waveforms(directory / "wakeup.txt", ("time", "vdiff", "clk", "enable", "ready"))
    time = waves["time"]
    threshold = clock_threshold(waves)

    episodes = enable_episodes(waves, threshold)
    steady = steady_held_value(episodes, threshold)
    times, errors = [], []
    for episode in episodes:
        result = wake(episode, steady, threshold)
        times.append(result.seconds)
        errors.append(result.error_after_ready_pct)

    return {
        "wakeup_us": measure.worst(times) * 1e6,
        "ready_early_error_pct": measure.worst(errors),
        "steady_v": steady,
    }


def enable_episodes(waves, threshold):
    """The record cut into one piece for each enable pulse, each up to the fall of enable."""
    time = waves["time"]
    rises = measure.crossings(time, waves["enable"], threshold, rising=True)
    falls = measure.crossings(time, waves["enable"], threshold, rising=False)
    if rises.size == 0:
        raise measure.MeasureError("enable never rises")

    episodes = []
    for rise in rises:
        later = falls[falls > rise]
        stop = later[0] if later.size else time[-1]
        keep = (time >= rise - ENABLE_LEAD) & (time <= stop)
        episodes.append({name: values[keep] for name, values in waves.items()})
    return episodes


def wake(episode, steady, threshold):
    return measure.wakeup_time(episode["time"], episode["enable"], episode["ready"], episode["clk"],
                               episode["vdiff"], steady, threshold, offset=SETTLE_AT)


def steady_held_value(episodes, threshold):
    """Mean of the last held outputs of the enable pulse that runs longest after its ready edge.

    The outputs are taken at hold edge + SETTLE_AT, as the wake-up figures are,
    and must all lie at least STEADY_AFTER after ready, so that the tail bias
    has settled.
    """
    best = None
    for episode in episodes:
        time, clk = episode["time"], episode["clk"]
        ready = measure.crossings(time, episode["ready"], threshold, rising=True)
        if ready.size == 0:
            continue
        intervals = measure.hold_intervals(time, clk, threshold)
        holds = measure.select_holds(intervals, SETTLE_AT)
        if len(holds) < STEADY_HOLDS:
            continue
        instants = np.array([hold.start + SETTLE_AT for hold in holds[-STEADY_HOLDS:]])
        after = float(instants[0] - ready[0])
        if best is None or after > best[0]:
            best = (after, measure.sample(time, episode["vdiff"], instants, intervals))

    if best is None:
        raise measure.MeasureError(f"no enable pulse has ready and {STEADY_HOLDS} held outputs")
    after, held = best
    if after < STEADY_AFTER:
        raise measure.MeasureError(f"the steady held value needs {STEADY_HOLDS} held outputs at least "
                                   f"{STEADY_AFTER * 1e6:g} us after ready, the longest enable pulse gives "
                                   f"{after * 1e6:.4g} us")
    return float(np.mean(held))


BENCHES = {
    "function": (function, 3),
    "sfdr": (sfdr, 2),
    "core_sfdr": (core_sfdr, 2),
    "undersampled": (undersampled, 2),
    "settling": (settling, 1),
    "late_step": (late_step, None),
    "feedthrough": (feedthrough, None),
    "wakeup": (wakeup, None),
}


def skip_count(text):
    number = int(text)
    if number < 0:
        raise argparse.ArgumentTypeError(f"{text} is negative")
    return number


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m risetrack.post",
                                     description="Print the figures of one risetrack bench from its ngspice output.")
    parser.add_argument("bench", choices=list(BENCHES))
    parser.add_argument("directory", help="folder holding the wrdata file of the bench")
    parser.add_argument("--skip", type=skip_count, help="hold intervals to ignore at the start of the record")
    args = parser.parse_args(argv)

    run, default_skip = BENCHES[args.bench]
    if default_skip is None and args.skip is not None:
        parser.error(f"--skip does not apply to {args.bench}")
    skip = default_skip if args.skip is None else args.skip

    # an unset SIGNOFF_DIR arrives as an empty string and would read the working folder
    if not args.directory:
        parser.error("the directory argument is empty")

    try:
        figures = run(Path(args.directory), skip)
        for name, value in figures.items():
            if not math.isfinite(value):
                raise measure.MeasureError(f"{name} is not finite")
    except (ValueError, OSError) as error:
        print(f"risetrack.post {args.bench}: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        text = np.format_float_positional(value, precision=6, unique=False, fractional=False, trim="0")
        print(f"{name} = {text}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
