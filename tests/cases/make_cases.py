#!/usr/bin/env python3
"""Write the synthetic waveform files of the measure and post tests."""

import argparse
import math
from pathlib import Path

# times in integer picoseconds, so that phases and hold indices are exact
PERIOD = 4_000_000
TRACK = 1_000_000
EDGE = 1_000
HOLD_EDGE = TRACK + EDGE // 2
WAKE = 3 * PERIOD
CLK_HIGH = 1.8

SFDR_AMPLITUDE = 0.4
SFDR_DBC = 62.0
SFDR_PHASE = 0.3
EQUAL_TIME_VALUE = "5.00000000e-01"
UNDERSAMPLED_CYCLES = 29
UNDERSAMPLED_DBC = 60.0

FUNCTION_LEVELS = [-0.4, -0.3, -0.2, -0.1, 0.0, 0.1, 0.2, 0.3, 0.4]
FUNCTION_GAIN = 0.99
FUNCTION_OFFSET = 0.002
FUNCTION_CM = 0.905

SETTLING_STEP = 0.4
SETTLING_ERRORS = {
    "settling_rise_worse": [1.0, 0.030, 0.036, 0.025, 0.040, 0.028, 0.031],
    "settling_fall_worse": [1.0, 0.045, 0.020, 0.041, 0.030, 0.044, 0.025],
}

WAKEUP_SETTLED = 0.3
WAKEUP_ERRORS = [None, -20.0, -2.0, -0.2, -0.12, 0.08, -0.03, 0.04, -0.02, 0.015, -0.015]
WAKEUP_DRIFT_ERRORS = [None, -20.0, -2.0, -0.2, -0.06, -0.045, -0.04, -0.035, -0.03, -0.02, -0.01, -0.005]
WAKEUP_ENABLE = 2_000_000
WAKEUP_READY = {"wakeup_ready_early": 18_000_000, "wakeup_ready_late": 30_000_000}
WAKEUP_END = 55_500_000
WAKEUP_SHORT_END = 43_500_000
WAKEUP_REPEAT = 56_000_000

LATE_STEP_LEAD = 100_000
LATE_STEP_HELD = [-0.4, 0.146, -0.146]
LATE_STEP_ERRORS = {
    "late_step_rise_worse": [0.004, 0.003],
    "late_step_fall_worse": [0.002, 0.005],
}
LATE_STEP_IN_HOLD = 2_000_000

FEEDTHROUGH_TONE = 100e3
FEEDTHROUGH_SOURCE = 0.4
FEEDTHROUGH_DB = -80.0
FEEDTHROUGH_HELD = 0.3
FEEDTHROUGH_DROOP = -2e3
FEEDTHROUGH_STOP = 1_000_000
FEEDTHROUGH_END = 42_000_000
FEEDTHROUGH_STEP = 50_000

README = """\
Test cases
==========

The files in this folder are written by ``make_cases.py`` and are read by
``tests/test_measure.py`` and ``tests/test_post.py``. The folder ``model`` holds
the model's fit cases, with their own script and notes. They must not be edited
by hand. After a change to the script, the cases are written again with::

    python3 tests/cases/make_cases.py

Every record uses a 4 us clock that is high (track) for the first 1 us of each
period, with 1 ns edges, so the hold edge of period k is at k * 4 us + 1.0005 us.
Time steps are not uniform. Each folder holds the file that its bench reads. As in
its bench, the function record starts with three clock periods of wake-up, in which
the output is clamped at 0 V, before its first hold.

==========================  =================  ===============================================
Folder                      File               Content
==========================  =================  ===============================================
sfdr_62dbc                  sfdr.txt           Tracked and held tone at 15/32 of fs with a third
                                               harmonic 62.0 dBc down, 34 holds and an open
                                               last hold (sfdr3_dbc = 62.0 with skip 2).
undersampled_60dbc          undersampled.txt   As sfdr_62dbc with the tone at 29/32 of fs and its
                                               compressive third harmonic 60.0 dBc down, which
                                               fold to bins 3 and 9 (sfdr3_dbc = 60.0,
                                               hd3_real_uv = -400, hd3_imag_uv = 0).
function_gain               function.txt       Staircase from -0.4 V to 0.4 V held with a gain
                                               of 0.99 and a 2 mV offset (sample_error_pct =
                                               0.75, hold_cm_v = 0.905).
settling_rise_worse         settling.txt       Exponential steps between -0.4 V and 0.4 V
                                               (error_rise_pct = 0.040, error_fall_pct = 0.030,
                                               first hold 1.0 %).
settling_fall_worse         settling.txt       As above (error_rise_pct = 0.030,
                                               error_fall_pct = 0.045).
late_step_rise_worse        late_step.txt      Input steps from -0.4 V to 0.4 V and back, each
                                               100 ns before a hold edge, held at 0.146 V and
                                               -0.146 V (error_rise_pct = 0.004, error_fall_pct
                                               = 0.003 of the 0.8 V full scale,
                                               step_to_hold_max_ns = 100).
late_step_fall_worse        late_step.txt      As above (error_rise_pct = 0.002,
                                               error_fall_pct = 0.005).
late_step_in_hold           late_step.txt      late_step_rise_worse with the first step 2 us
                                               into the first hold, refused.
late_step_rise_only         late_step.txt      late_step_rise_worse cut before the falling
                                               step, refused.
wakeup_ready_early          wakeup.txt         Enable at 2.0005 us, ready at 18.0005 us, outputs
                                               settled from 25.6005 us, steady value from the
                                               last two held outputs 31.6 us and 35.6 us after
                                               ready (wakeup_us = 23.6, ready_early_error_pct =
                                               0.08).
wakeup_ready_late           wakeup.txt         As above with ready at 30.0005 us (wakeup_us =
                                               28.0, ready_early_error_pct = 0.02).
wakeup_drift                wakeup.txt         wakeup_ready_early with outputs that approach
                                               the steady value from 0.045 % below it after
                                               ready and reach it at 49.6005 us (wakeup_us = 19.6,
                                               ready_early_error_pct = 0.045).
wakeup_steady_short         wakeup.txt         wakeup_ready_late ending at 43.5 us, so its last
                                               held outputs lie 7.6 us and 11.6 us after ready,
                                               too early for the steady value, refused.
garbled_field               sfdr.txt           sfdr_62dbc with a field that is not a number.
garbled_truncated           sfdr.txt           sfdr_62dbc cut inside a row, no final newline.
garbled_ragged              sfdr.txt           sfdr_62dbc with a row that lost its last field.
garbled_nan                 sfdr.txt           sfdr_62dbc with a NaN value.
bad_empty                   sfdr.txt           Empty file.
bad_header                  sfdr.txt           Rows without the wr_vecnames header line.
bad_time                    sfdr.txt           Two rows repeated after the row that follows them,
                                               so time goes back.
equal_time                  sfdr.txt           sfdr_62dbc with a row of vdiff = 0.5 V put before
                                               line 120 at its printed time (46.5005 us, a
                                               hold-centre sample), as ngspice writes two points
                                               closer than it prints them. Read as one point,
                                               the later row (sfdr3_dbc = 62.0).
bad_single_row              sfdr.txt           Header and one row.
bad_inf                     sfdr.txt           An infinite value.
bad_column                  wakeup.txt         wakeup_ready_late without the ready column.
wakeup_second_worse         wakeup.txt         wakeup_ready_early, then enable low, then
                                               wakeup_ready_late 56 us later (wakeup_us = 28.0,
                                               ready_early_error_pct = 0.08).
wakeup_first_worse          wakeup.txt         The same two pulses in the other order.
feedthrough_80db            feedthrough.txt    Clock stopped low at 1 us, 0.4 V tone at 100 kHz
                                               and a held output that droops 2 mV/ms with a leak
                                               80 dB below the tone (feedthrough_db = -80.0).
feedthrough_clocked         feedthrough.txt    As above with the clock still running, refused.
==========================  =================  ===============================================
"""


def after_wake(value):
    """The same waveform three clock periods later, clamped at 0 V before."""
    return lambda point: 0.0 if point < WAKE else value(point - WAKE)


def seconds(picoseconds):
    return picoseconds * 1e-12


def hold_of(picoseconds):
    """Index of the hold interval that contains the instant, or None in track."""
    period, phase = divmod(picoseconds, PERIOD)
    if phase >= TRACK + EDGE:
        return period
    if phase == 0 and period > 0:
        return period - 1
    return None


def clk(picoseconds):
    return 0.0 if hold_of(picoseconds) is not None else CLK_HIGH


def hold_edge(index):
    return index * PERIOD + HOLD_EDGE


def grid(phases, end, extra=()):
    periods = end // PERIOD + 1
    points = {period * PERIOD + phase for period in range(periods) for phase in phases}
    points.update(extra)
    points.add(end)
    return sorted(point for point in points if 0 <= point <= end)


def wrdata(names, rows):
    lines = ["".join(f" {name:<15}" for name in names).rstrip()]
    for row in rows:
        lines.append("".join(f"{value + 0.0: .8e} " for value in row))
    return "\n".join(lines) + "\n"


def record(names, points, columns):
    rows = [[seconds(point)] + [column(point) for column in columns] for point in points]
    return wrdata(["time"] + names, rows)


def sfdr_case(cycles=15, dbc=SFDR_DBC):
    frequency = cycles / 32 / seconds(PERIOD)
    harmonic = SFDR_AMPLITUDE * 10 ** (-dbc / 20)

    def tone(time):
        angle = 2 * math.pi * frequency * time + SFDR_PHASE
        return SFDR_AMPLITUDE * math.sin(angle) + harmonic * math.sin(3 * angle)

    def vdiff(point):
        index = hold_of(point)
        return tone(seconds(point)) if index is None else tone(seconds(hold_edge(index)))

    phases = [0, EDGE, 250_000, 500_000, 750_000, TRACK, TRACK + EDGE, 1_700_000, HOLD_EDGE + 1_500_000, 3_300_000]
    points = grid(phases, 34 * PERIOD + 2_000_000)
    return record(["vdiff", "clk"], points, [vdiff, clk])


def function_case():
    last = len(FUNCTION_LEVELS) - 1
    targets = [FUNCTION_GAIN * level + FUNCTION_OFFSET for level in FUNCTION_LEVELS]
    tau = 20_000

    def vin(point):
        period, phase = divmod(point, PERIOD)
        if phase < EDGE and period > 0:
            period -= 1
        return FUNCTION_LEVELS[min(period, last)]

    def tracked(period, phase):
        previous = targets[period - 1] if period > 0 else 0.0
        target = targets[min(period, last)]
        return target + (previous - target) * math.exp(-phase / tau)

    def vdiff(point):
        index = hold_of(point)
        if index is None:
            period, phase = divmod(point, PERIOD)
            return tracked(period, phase)
        return tracked(index, HOLD_EDGE)

    def vcm(point):
        index = hold_of(point)
        return 0.95 if index is None else FUNCTION_CM + 0.002 * FUNCTION_LEVELS[index]

    phases = [0, EDGE, 100_000, 300_000, TRACK, TRACK + EDGE, HOLD_EDGE + 1_500_000, 3_300_000]
    points = grid(phases, WAKE + len(FUNCTION_LEVELS) * PERIOD + 250_000)
    return record(["vdiff", "vin", "clk", "vcm"], points, [after_wake(vdiff), after_wake(vin), clk, after_wake(vcm)])


def settling_case(errors):
    targets = [SETTLING_STEP if index % 2 == 0 else -SETTLING_STEP for index in range(len(errors))]
    starts = [0.0] + targets[:-1]
    taus = [600_000 / math.log(abs(target - start) / abs(target) * 100 / error)
            for target, start, error in zip(targets, starts, errors)]

    def settled(index, point):
        elapsed = max(point - hold_edge(index), 0)
        return targets[index] + (starts[index] - targets[index]) * math.exp(-elapsed / taus[index])

    def vdiff(point):
        index = hold_of(point)
        if index is not None:
            return settled(index, point)
        period = point // PERIOD
        return 0.0 if period == 0 else settled(period - 1, period * PERIOD + EDGE // 2)

    after = [50_000, 100_000, 200_000, 400_000, 600_000, 1_000_000, 1_500_000, 2_200_000, 2_950_000]
    phases = [0, EDGE, 500_000, TRACK, TRACK + EDGE] + [HOLD_EDGE + delay for delay in after]
    points = grid(phases, len(errors) * PERIOD + 500_000)
    return record(["vdiff", "clk"], points, [vdiff, clk])


def late_step_case(errors, first_step=None, periods=3):
    """Input steps late in track, each held output settling to errors[k] % of 0.8 V at hold edge + 600 ns."""
    steps = [PERIOD + HOLD_EDGE - LATE_STEP_LEAD, 2 * PERIOD + HOLD_EDGE - LATE_STEP_LEAD]
    if first_step is not None:
        steps[0] = first_step
    taus = [600_000 / math.log(abs(end - start) / 0.8 * 100 / error)
            for start, end, error in zip(LATE_STEP_HELD, LATE_STEP_HELD[1:], errors)]

    def held(index, point):
        if index == 0:
            return LATE_STEP_HELD[0]
        start, end = LATE_STEP_HELD[index - 1], LATE_STEP_HELD[index]
        return end + (start - end) * math.exp(-max(point - hold_edge(index), 0) / taus[index - 1])

    def vdiff(point):
        index = hold_of(point)
        if index is not None:
            return held(index, point)
        period = point // PERIOD
        return LATE_STEP_HELD[0] if period == 0 else held(period - 1, period * PERIOD)

    def vin(point):
        if point < steps[0]:
            return -0.4
        return 0.4 if point < steps[1] else -0.4

    after = [50_000, 100_000, 200_000, 400_000, 600_000, 1_000_000, 1_500_000, 2_200_000, 2_950_000]
    phases = [0, EDGE, 500_000, TRACK, TRACK + EDGE] + [HOLD_EDGE + delay for delay in after]
    edges = [point + delta for point in steps for delta in (-500, 500)]
    points = grid(phases, periods * PERIOD + 250_000, edges)

    def vin_edge(point):
        for step in steps:
            if step - 500 <= point <= step + 500:
                before = vin(step - 501)
                return before + (vin(step + 501) - before) * (point - step + 500) / 1000
        return vin(point)

    return record(["vdiff", "vin", "clk"], points, [vdiff, vin_edge, clk])


def wakeup_case(ready_at, end=WAKEUP_END, errors=WAKEUP_ERRORS):
    def vdiff(point):
        index = hold_of(point)
        if point < WAKEUP_ENABLE:
            return 0.0
        if index is not None and index >= len(errors):
            return WAKEUP_SETTLED
        if index is None or errors[index] is None:
            return WAKEUP_SETTLED / 2
        return WAKEUP_SETTLED * (1 + errors[index] / 100)

    def enable(point):
        return CLK_HIGH if point >= WAKEUP_ENABLE + EDGE else 0.0

    def ready(point):
        return CLK_HIGH if point >= ready_at + EDGE else 0.0

    phases = [0, EDGE, 500_000, TRACK, TRACK + EDGE, HOLD_EDGE + 600_000, HOLD_EDGE + 1_500_000, 3_300_000]
    extra = [WAKEUP_ENABLE, WAKEUP_ENABLE + EDGE, ready_at, ready_at + EDGE]
    points = grid(phases, end, extra)
    return record(["vdiff", "clk", "enable", "ready"], points, [vdiff, clk, enable, ready])


def two_wakeups(first_ready, second_ready):
    """Two enable pulses, the second 56 us after the first, with enable low in between."""
    first = wakeup_case(first_ready).rstrip("\n").split("\n")
    second = wakeup_case(second_ready).rstrip("\n").split("\n")
    rows = [[float(field) for field in line.split()] for line in first[1:]]

    # enable falls 1 ns after the end of the first record
    fall = seconds(WAKEUP_END + EDGE)
    rows.append([fall, rows[-1][1], rows[-1][2], 0.0, 0.0])
    for line in second[1:]:
        row = [float(field) for field in line.split()]
        row[0] += seconds(WAKEUP_REPEAT)
        rows.append(row)
    return wrdata(first[0].split(), rows)


def feedthrough_case(stopped=True):
    leak = FEEDTHROUGH_SOURCE * 10 ** (FEEDTHROUGH_DB / 20)

    def phase(point):
        return 2 * math.pi * FEEDTHROUGH_TONE * seconds(point)

    def vdiff(point):
        return FEEDTHROUGH_HELD + FEEDTHROUGH_DROOP * seconds(point) * 1e-3 + leak * math.sin(phase(point) + 0.7)

    def vin(point):
        return FEEDTHROUGH_SOURCE * math.sin(phase(point))

    def clock(point):
        if stopped:
            return CLK_HIGH if point < FEEDTHROUGH_STOP else 0.0
        return clk(point)

    points = sorted(set(range(0, FEEDTHROUGH_END + 1, FEEDTHROUGH_STEP)) | {FEEDTHROUGH_STOP + EDGE})
    return record(["vdiff", "vin", "clk"], points, [vdiff, vin, clock])


def replace_field(text, line, column, field):
    lines = text.split("\n")
    fields = lines[line].split()
    fields[column] = field
    lines[line] = " " + " ".join(fields)
    return "\n".join(lines)


def remove_column(text, column):
    lines = text.rstrip("\n").split("\n")
    kept = []
    for line in lines:
        fields = line.split()
        del fields[column]
        kept.append(" " + " ".join(fields))
    return "\n".join(kept) + "\n"


def cases():
    sfdr = sfdr_case()
    sfdr_lines = sfdr.split("\n")
    wakeup = {name: wakeup_case(ready_at) for name, ready_at in WAKEUP_READY.items()}

    files = {
        "sfdr_62dbc/sfdr.txt": sfdr,
        "undersampled_60dbc/undersampled.txt": sfdr_case(UNDERSAMPLED_CYCLES, UNDERSAMPLED_DBC),
        "function_gain/function.txt": function_case(),
        "wakeup_ready_early/wakeup.txt": wakeup["wakeup_ready_early"],
        "wakeup_ready_late/wakeup.txt": wakeup["wakeup_ready_late"],
        "garbled_field/sfdr.txt": replace_field(sfdr, 120, 1, "3.1O415927e-01"),
        "garbled_truncated/sfdr.txt": "\n".join(sfdr_lines[:200]) + "\n" + sfdr_lines[200][:24],
        "garbled_ragged/sfdr.txt": "\n".join(sfdr_lines[:80] + [sfdr_lines[80][:32]] + sfdr_lines[81:]),
        "garbled_nan/sfdr.txt": replace_field(sfdr, 150, 1, "nan"),
        "bad_empty/sfdr.txt": "",
        "bad_header/sfdr.txt": "\n".join(sfdr_lines[1:21]) + "\n",
        "bad_time/sfdr.txt": "\n".join(sfdr_lines[:11] + sfdr_lines[9:21]) + "\n",
        "equal_time/sfdr.txt": "\n".join(sfdr_lines[:119] + [replace_field(sfdr_lines[119], 0, 1, EQUAL_TIME_VALUE)]
                                         + sfdr_lines[119:]),
        "bad_single_row/sfdr.txt": "\n".join(sfdr_lines[:2]) + "\n",
        "bad_inf/sfdr.txt": replace_field("\n".join(sfdr_lines[:21]) + "\n", 7, 2, "inf"),
        "bad_column/wakeup.txt": remove_column(wakeup["wakeup_ready_late"], 4),
        "wakeup_second_worse/wakeup.txt": two_wakeups(WAKEUP_READY["wakeup_ready_early"], WAKEUP_READY["wakeup_ready_late"]),
        "wakeup_first_worse/wakeup.txt": two_wakeups(WAKEUP_READY["wakeup_ready_late"], WAKEUP_READY["wakeup_ready_early"]),
        "feedthrough_80db/feedthrough.txt": feedthrough_case(),
        "feedthrough_clocked/feedthrough.txt": feedthrough_case(stopped=False),
        "README.rst": README,
    }
    for name, errors in SETTLING_ERRORS.items():
        files[f"{name}/settling.txt"] = settling_case(errors)
    for name, errors in LATE_STEP_ERRORS.items():
        files[f"{name}/late_step.txt"] = late_step_case(errors)
    files["late_step_in_hold/late_step.txt"] = late_step_case(LATE_STEP_ERRORS["late_step_rise_worse"],
                                                              first_step=HOLD_EDGE + LATE_STEP_IN_HOLD)
    files["late_step_rise_only/late_step.txt"] = late_step_case(LATE_STEP_ERRORS["late_step_rise_worse"], periods=2)
    files["wakeup_drift/wakeup.txt"] = wakeup_case(WAKEUP_READY["wakeup_ready_early"], errors=WAKEUP_DRIFT_ERRORS)
    files["wakeup_steady_short/wakeup.txt"] = wakeup_case(WAKEUP_READY["wakeup_ready_late"], end=WAKEUP_SHORT_END)
    return files


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=Path(__file__).resolve().parent,
                        help="folder to write into (default: the folder of this script)")
    args = parser.parse_args()

    for name, text in sorted(cases().items()):
        path = args.out / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)


if __name__ == "__main__":
    main()
