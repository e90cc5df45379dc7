import math
from pathlib import Path

import numpy as np
import pytest

from risetrack import measure
from risetrack.measure import MeasureError, SampleOutOfHold, WaveformError

CASES = Path(__file__).resolve().parent / "cases"
PERIOD = 4e-6
HOLD_EDGE = 1.0005e-6
THRESHOLD = 0.9


def load(case, name, required=()):
    return measure.read_waveforms(CASES / case / name, required)


def tone(count, harmonic_dbc, amplitude=0.4, phase=0.3):
    angle = 2 * np.pi * 15 / 32 * np.arange(count) + phase
    return amplitude * np.sin(angle) + amplitude * 10 ** (-harmonic_dbc / 20) * np.sin(3 * angle)


def step(start, final, error_pct, edge=1e-6, end=4e-6):
    """Exponential step that is error_pct away from final 600 ns after edge."""
    tau = 600e-9 / math.log(abs(final - start) / abs(final) * 100 / error_pct)
    time = np.linspace(0, end, 4001)
    value = np.where(time < edge, start, final + (start - final) * np.exp(-(time - edge) / tau))
    return time, value


# reading

def test_read_waveforms_columns():
    waves = load("wakeup_ready_late", "wakeup.txt", ("time", "vdiff", "clk", "enable", "ready"))
    assert list(waves) == ["time", "vdiff", "clk", "enable", "ready"]
    assert all(column.shape == waves["time"].shape for column in waves.values())
    assert waves["time"][0] == 0
    assert waves["time"][-1] == pytest.approx(55.5e-6)
    assert waves["clk"].max() == 1.8


@pytest.mark.parametrize("case, message", [
    ("garbled_field", "is not a number"),
    ("garbled_ragged", "2 fields, the header has 3"),
    ("garbled_truncated", "truncated"),
    ("garbled_nan", "not finite"),
    ("bad_inf", "not finite"),
    ("bad_empty", "empty"),
    ("bad_header", "expected 'time'"),
    ("bad_time", ":12: time goes back"),
    ("bad_single_row", "at least 2"),
    ("missing", "not found"),
])
def test_read_waveforms_refuses_damaged_file(case, message):
    with pytest.raises(WaveformError, match=message):
        load(case, "sfdr.txt", ("time", "vdiff", "clk"))


def test_read_waveforms_takes_equal_times_as_one_point():
    waves = load("equal_time", "sfdr.txt", ("time", "vdiff", "clk"))
    plain = load("sfdr_62dbc", "sfdr.txt")
    assert waves["time"].size == plain["time"].size
    for name in ("time", "vdiff", "clk"):
        assert np.array_equal(waves[name], plain[name])


def test_distinct_times_keeps_the_later_row():
    assert measure.distinct_times([0.0, 1.0, 1.0, 2.0, 2.0, 2.0, 3.0]).tolist() == [0, 2, 5, 6]
    assert measure.distinct_times([0.0, 1.0]).tolist() == [0, 1]


def test_distinct_times_refuses_time_going_back():
    with pytest.raises(MeasureError, match="^5: time goes back"):
        measure.distinct_times([0.0, 1.0, 1.0, 0.5])
    with pytest.raises(MeasureError, match="^3: time goes back"):
        measure.distinct_times([1.0, 0.999999])


def test_read_waveforms_refuses_missing_column():
    with pytest.raises(WaveformError, match="missing column ready"):
        load("bad_column", "wakeup.txt", ("time", "vdiff", "clk", "enable", "ready"))


def test_errors_are_value_errors():
    assert issubclass(WaveformError, ValueError)
    assert issubclass(SampleOutOfHold, ValueError)
    assert issubclass(MeasureError, ValueError)


# hold intervals and sampling

def test_hold_intervals_follow_falling_edges():
    waves = load("sfdr_62dbc", "sfdr.txt")
    intervals = measure.hold_intervals(waves["time"], waves["clk"], THRESHOLD)

    assert len(intervals) == 35
    for index, hold in enumerate(intervals[:-1]):
        assert hold.start == pytest.approx(index * PERIOD + HOLD_EDGE, abs=1e-13)
        assert hold.end == pytest.approx((index + 1) * PERIOD + 0.5e-9, abs=1e-13)
        assert hold.complete

    last = intervals[-1]
    assert last.start == pytest.approx(34 * PERIOD + HOLD_EDGE, abs=1e-13)
    assert last.end == waves["time"][-1]
    assert not last.complete


def test_hold_intervals_ignore_record_starting_in_hold():
    time = np.array([0, 1e-6, 1.001e-6, 2e-6, 2.001e-6, 3e-6])
    clk = np.array([0, 0, 1.8, 1.8, 0, 0])
    intervals = measure.hold_intervals(time, clk, THRESHOLD)
    assert intervals == [measure.Hold(pytest.approx(2.0005e-6), 3e-6, False)]


def test_sample_inside_hold():
    waves = load("sfdr_62dbc", "sfdr.txt")
    intervals = measure.hold_intervals(waves["time"], waves["clk"], THRESHOLD)
    instants = [hold.start + 1.5e-6 for hold in intervals[:3]]
    held = measure.sample(waves["time"], waves["vdiff"], instants, intervals)
    expected = measure.value_at(waves["time"], waves["vdiff"], [hold.start + 0.1e-6 for hold in intervals[:3]])
    assert held == pytest.approx(expected, abs=1e-12)


@pytest.mark.parametrize("offset", [3.2e-6, 30e-9, 2.98e-6, -0.5e-6])
def test_sample_shifted_out_of_hold_is_refused(offset):
    waves = load("sfdr_62dbc", "sfdr.txt")
    intervals = measure.hold_intervals(waves["time"], waves["clk"], THRESHOLD)
    with pytest.raises(SampleOutOfHold):
        measure.sample(waves["time"], waves["vdiff"], [intervals[5].start + offset], intervals)
    with pytest.raises(SampleOutOfHold):
        measure.hold_centre_samples(waves["time"], waves["clk"], waves["vdiff"], THRESHOLD, offset=offset,
                                    skip=2, count=32)


def test_sample_beyond_open_hold_is_refused():
    waves = load("sfdr_62dbc", "sfdr.txt")
    intervals = measure.hold_intervals(waves["time"], waves["clk"], THRESHOLD)
    last = intervals[-1]
    assert measure.sample(waves["time"], waves["vdiff"], [last.start + 0.9e-6], intervals).size == 1
    with pytest.raises(SampleOutOfHold):
        measure.sample(waves["time"], waves["vdiff"], [last.start + 1.5e-6], intervals)
    with pytest.raises(SampleOutOfHold, match="outside the record"):
        measure.value_at(waves["time"], waves["vdiff"], [waves["time"][-1] + 1e-9])


def test_hold_centre_samples_are_the_held_tone():
    waves = load("sfdr_62dbc", "sfdr.txt")
    samples = measure.hold_centre_samples(waves["time"], waves["clk"], waves["vdiff"], THRESHOLD, skip=2, count=32)

    # held values are the tone at the hold edges, 2 to 33
    frequency = 15 / 32 / PERIOD
    edges = np.arange(2, 34) * PERIOD + HOLD_EDGE
    angle = 2 * np.pi * frequency * edges + 0.3
    expected = 0.4 * np.sin(angle) + 0.4 * 10 ** (-62 / 20) * np.sin(3 * angle)
    assert samples == pytest.approx(expected, abs=2e-9)
    assert measure.sfdr3_dbc(samples) == pytest.approx(62.0, abs=0.01)


def test_hold_centre_samples_count_too_large():
    waves = load("sfdr_62dbc", "sfdr.txt")
    with pytest.raises(MeasureError, match="32 hold intervals after skipping 2, 33 needed"):
        measure.hold_centre_samples(waves["time"], waves["clk"], waves["vdiff"], THRESHOLD, skip=2, count=33)


# spectrum

def test_sfdr3_known_harmonic():
    assert measure.sfdr3_dbc(tone(32, 62.0)) == pytest.approx(62.0, abs=1e-6)
    assert measure.sfdr3_dbc(tone(32, 62.0 - 20 * math.log10(2))) == pytest.approx(55.98, abs=0.01)


def test_sfdr3_reads_bin_13():
    samples = tone(32, 300.0) + 1e-3 * np.cos(2 * np.pi * 13 / 32 * np.arange(32))
    assert measure.sfdr3_dbc(samples) == pytest.approx(20 * math.log10(0.4 / 1e-3), abs=1e-6)
    samples = tone(32, 300.0) + 1e-3 * np.cos(2 * np.pi * 11 / 32 * np.arange(32))
    assert measure.sfdr3_dbc(samples) == pytest.approx(240.0, abs=1e-6)


def test_sfdr3_refuses_wrong_record():
    with pytest.raises(MeasureError, match="exactly 32"):
        measure.sfdr3_dbc(tone(31, 62.0))
    with pytest.raises(MeasureError, match="not in signal bin"):
        measure.sfdr3_dbc(0.4 * np.sin(2 * np.pi * 7 / 32 * np.arange(32)))
    with pytest.raises(MeasureError):
        measure.sfdr3_dbc(np.zeros(32))


# folding into the first nyquist zone

@pytest.mark.parametrize("cycles, harmonic, expected", [
    (15, 1, (15, 1)), (15, 3, (13, 1)),
    (29, 1, (3, -1)), (29, 3, (9, -1)),
    (17, 1, (15, -1)), (7, 3, (11, -1)), (13, 3, (7, 1)), (61, 3, (9, -1)),
])
def test_fold(cycles, harmonic, expected):
    assert measure.fold(cycles, harmonic) == expected


def test_tone_bins_of_both_zones():
    assert measure.tone_bins(15) == (15, 13)
    assert measure.tone_bins(29) == (3, 9)


@pytest.mark.parametrize("cycles", [8, 24, 16, 32, 0, 40])
def test_tone_bins_refuse_harmonic_on_the_tone_or_an_edge(cycles):
    with pytest.raises(MeasureError):
        measure.tone_bins(cycles)


def undersampled(harmonic_dbc, amplitude=0.4, phase=0.3, lag=0.0):
    angle = 2 * np.pi * 29 / 32 * np.arange(32) + phase
    return amplitude * np.sin(angle) + amplitude * 10 ** (-harmonic_dbc / 20) * np.sin(3 * angle + lag)


def test_sfdr3_of_an_undersampled_tone():
    signal_bin, harmonic_bin = measure.tone_bins(29)
    assert measure.sfdr3_dbc(undersampled(60.0), signal_bin, harmonic_bin) == pytest.approx(60.0, abs=0.1)
    assert measure.sfdr3_dbc(undersampled(66.0), signal_bin, harmonic_bin) == pytest.approx(66.0, abs=0.1)


def test_fold_that_drops_the_alias_is_caught():
    # without folding, the tone would be looked for in bin 29 and its harmonic in bin 87
    samples = undersampled(60.0)
    with pytest.raises(MeasureError, match="not in signal bin"):
        measure.sfdr3_dbc(samples, 29 % 16, 87 % 16)
    with pytest.raises(MeasureError, match="first nyquist zone"):
        measure.sfdr3_dbc(samples, 3, 87)
    with pytest.raises(MeasureError, match="first nyquist zone"):
        measure.sfdr3_dbc(samples, 3, 87 % 32)
    with pytest.raises(MeasureError, match="first nyquist zone"):
        measure.floor_dbc(samples, 29)


@pytest.mark.parametrize("cycles", [15, 29, 7])
def test_third_harmonic_compression_is_negative_real(cycles):
    angle = 2 * np.pi * cycles / 32 * np.arange(32) + 0.3
    samples = 0.4 * np.sin(angle) + 400e-6 * np.sin(3 * angle)
    third = measure.third_harmonic(samples, cycles)
    assert third.real == pytest.approx(-400e-6, abs=1e-9)
    assert third.imag == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("cycles", [15, 29])
def test_third_harmonic_lag_is_quadrature(cycles):
    angle = 2 * np.pi * cycles / 32 * np.arange(32) + 1.1
    samples = 0.4 * np.sin(angle) + 200e-6 * np.sin(3 * angle + np.pi / 2)
    third = measure.third_harmonic(samples, cycles)
    assert abs(third) == pytest.approx(200e-6, abs=1e-9)
    assert abs(third.real) == pytest.approx(0.0, abs=1e-9)
    # the mirrored alias is unmirrored first, so a lag reads the same in both zones
    assert third.imag == pytest.approx(-200e-6, abs=1e-9)


def test_third_harmonic_refused():
    with pytest.raises(MeasureError):
        measure.third_harmonic(np.zeros(32), 29)
    with pytest.raises(MeasureError):
        measure.third_harmonic(undersampled(60.0)[:31], 29)
    with pytest.raises(MeasureError):
        measure.third_harmonic(undersampled(60.0), 8)


def test_floor_reads_even_bins():
    angle = 2 * np.pi * 15 / 32 * np.arange(32)
    samples = 0.4 * np.sin(angle) + 0.4 * 10 ** (-70 / 20) * np.sin(2 * angle + 0.2)
    assert measure.floor_dbc(samples) == pytest.approx(-70.0, abs=1e-6)
    samples = samples + 0.4 * 10 ** (-55 / 20) * np.sin(4 * angle)
    assert measure.floor_dbc(samples) == pytest.approx(-55.0, abs=1e-6)


def test_floor_ignores_odd_bins_and_offset():
    samples = tone(32, 50.0) + 0.1
    assert measure.floor_dbc(samples) == pytest.approx(-240.0, abs=1e-6)


def test_floor_refused():
    with pytest.raises(measure.MeasureError):
        measure.floor_dbc(tone(31, 62.0))
    with pytest.raises(measure.MeasureError):
        measure.floor_dbc(np.zeros(32))


@pytest.mark.parametrize("gain, expected", [(0.99, -1.0), (1.02, 2.0)])
def test_gain_error_is_the_slope(gain, expected):
    levels = np.array([0.1, -0.4, 0.3, 0.0, -0.2, 0.4])
    assert measure.gain_error_pct(gain * levels + 0.002, levels) == pytest.approx(expected, abs=1e-9)


def test_gain_error_refused():
    with pytest.raises(measure.MeasureError):
        measure.gain_error_pct([0.1, 0.1], [0.2, 0.2])
    with pytest.raises(measure.MeasureError):
        measure.gain_error_pct([0.1, 0.2, 0.3], [0.1, 0.2])
    with pytest.raises(measure.MeasureError):
        measure.gain_error_pct([0.1, float("nan")], [0.1, 0.2])


def test_spectrum_db():
    spectrum = measure.spectrum_db(tone(32, 62.0))
    assert spectrum.shape == (17,)
    assert spectrum[15] == 0
    assert spectrum[13] == pytest.approx(-62.0, abs=1e-6)
    assert spectrum.min() >= -240


# settling

@pytest.mark.parametrize("start, final", [(-0.4, 0.4), (0.4, -0.4)])
def test_settling_error_both_polarities(start, final):
    time, value = step(start, final, 0.03)
    error = measure.settling_error_pct(time, value, 1e-6, 1e-6 + 2.95e-6)
    assert error == pytest.approx(0.03, abs=1e-6)


def test_settling_error_at_other_instant():
    time, value = step(-0.4, 0.4, 0.03)
    error = measure.settling_error_pct(time, value, 1e-6, 3.95e-6, at=300e-9)
    assert error == pytest.approx(math.sqrt(200 * 0.03), rel=1e-4)


def test_settling_error_refused():
    time, value = step(-0.4, 0.4, 0.03)
    with pytest.raises(MeasureError, match="below"):
        measure.settling_error_pct(time, value * 1e-3, 1e-6, 3.95e-6)
    with pytest.raises(SampleOutOfHold):
        measure.settling_error_pct(time, value, 1e-6, 4.05e-6)
    with pytest.raises(MeasureError, match="must follow"):
        measure.settling_error_pct(time, value, 1e-6, 1.5e-6)


# late step

def late_step_record(rising, step_at=0.9005e-6, tau=80e-9, held=0.146, end=4.2e-6):
    """One input step at step_at, then an exponential in hold from the track value to held."""
    sign = 1 if rising else -1
    time = np.linspace(0, end, 4201)
    clk = np.where((time % PERIOD < 1e-6) & ~np.isclose(time % PERIOD, 1e-6, rtol=0, atol=1e-15), 1.8, 0.0)
    vin = np.where(time < step_at, -0.4 * sign, 0.4 * sign)
    edge = 0.9995e-6
    start = -0.4 * sign
    value = np.where(time < edge, start, held * sign + (start - held * sign) * np.exp(-(time - edge) / tau))
    return time, value, vin, clk


@pytest.mark.parametrize("rising", [True, False])
def test_late_step_error_in_full_scale(rising):
    time, value, vin, clk = late_step_record(rising)
    steps = measure.late_step_errors(time, value, vin, clk, THRESHOLD)
    assert len(steps) == 1
    assert steps[0].rising == rising
    assert steps[0].to_hold == pytest.approx(99e-9, abs=1e-12)

    # in % of 0.8 V, not of the held 0.146 V
    expected = 0.546 * (math.exp(-600e-9 / 80e-9) - math.exp(-2950e-9 / 80e-9)) / 0.8 * 100
    assert steps[0].error_pct == pytest.approx(expected, rel=1e-3)


def test_late_step_error_near_zero_held_value():
    time, value, vin, clk = late_step_record(True, held=1e-5)
    error = measure.late_step_errors(time, value, vin, clk, THRESHOLD)[0].error_pct
    assert error == pytest.approx(0.40001 * math.exp(-600e-9 / 80e-9) / 0.8 * 100, rel=1e-3)


def test_late_step_refused():
    time, value, vin, clk = late_step_record(True, step_at=2e-6)
    with pytest.raises(MeasureError, match="lies in hold"):
        measure.late_step_errors(time, value, vin, clk, THRESHOLD)
    time, value, vin, clk = late_step_record(True, step_at=0.5e-6)
    with pytest.raises(MeasureError, match="before its hold edge"):
        measure.late_step_errors(time, value, vin, clk, THRESHOLD)
    time, value, vin, clk = late_step_record(True, end=3.5e-6)
    with pytest.raises(MeasureError, match="no complete hold"):
        measure.late_step_errors(time, value, vin, clk, THRESHOLD)
    time, value, vin, clk = late_step_record(True)
    with pytest.raises(MeasureError, match="never crosses"):
        measure.late_step_errors(time, value, np.full_like(vin, 0.4), clk, THRESHOLD)


@pytest.mark.parametrize("errors, expected", [([0.04, 0.03], 0.04), ([0.03, 0.045], 0.045)])
def test_worst_of_polarities(errors, expected):
    assert measure.worst(errors) == expected


def test_worst_refused():
    with pytest.raises(MeasureError):
        measure.worst([])
    with pytest.raises(MeasureError):
        measure.worst([0.01, float("nan")])


def test_sample_error_pct():
    assert measure.sample_error_pct([0.1, -0.2], [0.1, -0.196]) == pytest.approx(0.5)
    assert measure.sample_error_pct([0.1, -0.2], [0.1, -0.196], full_scale=0.4) == pytest.approx(1.0)
    with pytest.raises(MeasureError):
        measure.sample_error_pct([0.1, 0.2], [0.1])
    with pytest.raises(MeasureError):
        measure.sample_error_pct([], [])


# wake-up

def wakeup(case, **changes):
    settled = changes.pop("settled", 0.3)
    waves = load(case, "wakeup.txt")
    waves.update(changes)
    return measure.wakeup_time(waves["time"], waves["enable"], waves["ready"], waves["clk"], waves["vdiff"],
                               settled, THRESHOLD)


def test_wakeup_ready_after_outputs():
    result = wakeup("wakeup_ready_late")
    assert result.enable_time == pytest.approx(2.0005e-6, abs=1e-13)
    assert result.ready_time == pytest.approx(30.0005e-6, abs=1e-13)
    assert result.settled_time == pytest.approx(25.6005e-6, abs=1e-13)
    assert result.seconds == pytest.approx(28.0e-6, abs=1e-13)
    assert result.error_after_ready_pct == pytest.approx(0.02, abs=1e-7)
    assert result.valid_after_ready


def test_wakeup_ready_before_outputs():
    result = wakeup("wakeup_ready_early")
    assert result.ready_time == pytest.approx(18.0005e-6, abs=1e-13)
    assert result.settled_time == pytest.approx(25.6005e-6, abs=1e-13)
    assert result.seconds == pytest.approx(23.6e-6, abs=1e-13)
    assert result.error_after_ready_pct == pytest.approx(0.08, abs=1e-7)
    assert not result.valid_after_ready


def test_wakeup_refused():
    waves = load("wakeup_ready_late", "wakeup.txt")
    low = np.zeros_like(waves["time"])
    with pytest.raises(MeasureError, match="enable never rises"):
        wakeup("wakeup_ready_late", enable=low)
    with pytest.raises(MeasureError, match="ready never rises"):
        wakeup("wakeup_ready_late", ready=low)
    with pytest.raises(MeasureError, match="last held output"):
        wakeup("wakeup_ready_late", settled=0.31)


def test_tone_amplitude_ignores_drift():
    time = np.linspace(0, 40e-6, 4001)
    value = 0.25 + 3e3 * time + 2e-4 * np.sin(2 * np.pi * 100e3 * time + 1.1)
    assert measure.tone_amplitude(time, value, 100e3, 5e-6, 3) == pytest.approx(2e-4, rel=1e-4)


def test_feedthrough_is_output_over_source():
    time = np.linspace(0, 40e-6, 4001)
    source = 0.4 * np.sin(2 * np.pi * 100e3 * time)
    output = 0.4 * 10 ** (-3.5) * np.sin(2 * np.pi * 100e3 * time + 0.2)
    assert measure.feedthrough_db(time, output, source, 100e3, 5e-6, 3) == pytest.approx(-70.0, abs=0.01)
    assert measure.feedthrough_db(time, source, source / 10, 100e3, 5e-6, 3) == pytest.approx(20.0, abs=0.01)


def test_feedthrough_window_outside_record_is_refused():
    time = np.linspace(0, 20e-6, 2001)
    with pytest.raises(measure.MeasureError):
        measure.tone_amplitude(time, np.sin(2 * np.pi * 100e3 * time), 100e3, 5e-6, 3)
