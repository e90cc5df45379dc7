import dataclasses
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from risetrack import model

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "model"
LEVELS = [-0.4, -0.3, -0.2, -0.1, 0.0, 0.1, 0.2, 0.3, 0.4]
PROBE = 117187.5
FEEDTHROUGH = 100e3


def cubic(third, **changes):
    return dataclasses.replace(model.linear(), preamp_third_per_v2=third, **changes)


# distortion

def test_pure_cubic_gives_its_third_harmonic():
    # y = x + a x^3 with x = A sin: fundamental A + 3 a A^3 / 4, third a A^3 / 4
    amplitude, third = 0.4, 0.05
    expected = 20 * math.log10((amplitude + 0.75 * third * amplitude**3) / (0.25 * third * amplitude**3))
    assert model.sfdr3_record_dbc(cubic(third), amplitude) == pytest.approx(expected, abs=0.1)


def test_cubic_in_buffer_counts_as_in_preamp():
    amplitude, third = 0.4, 0.05
    expected = model.sfdr3_record_dbc(cubic(third), amplitude)
    buffered = dataclasses.replace(model.linear(), buffer_third_per_v2=third)
    assert model.sfdr3_record_dbc(buffered, amplitude) == pytest.approx(expected, abs=0.1)


def test_third_harmonic_falls_12_db_for_6_db_less_input():
    full = model.sfdr3_record_dbc(cubic(0.05), 0.4)
    half = model.sfdr3_record_dbc(cubic(0.05), 0.2)
    assert half - full == pytest.approx(20 * math.log10(4), abs=0.1)


def test_linear_macro_gives_no_third_harmonic():
    samples = model.record(model.linear(gain=0.97, tau=70e-9), 0.4, PROBE, model.RECORD_POINTS)
    magnitude = np.abs(np.fft.rfft(samples))
    assert magnitude[model.HARMONIC_BIN] < 1e-9 * magnitude[model.SIGNAL_BIN]


def test_even_term_leaves_third_bin_empty():
    samples = model.record(dataclasses.replace(model.linear(), preamp_second_per_v=0.1), 0.4, PROBE, 32)
    magnitude = np.abs(np.fft.rfft(samples))
    assert magnitude[model.HARMONIC_BIN] < 1e-9 * magnitude[model.SIGNAL_BIN]


def test_compressive_and_expansive_cubic_cancel():
    both = dataclasses.replace(cubic(0.05), buffer_third_per_v2=-0.05)
    assert model.sfdr3_record_dbc(both) > 60


def test_third_harmonic_bin_of_spec_record():
    assert model.alias_bin(3 * model.SIGNAL_BIN, model.RECORD_POINTS) == model.HARMONIC_BIN


def test_frequency_sweep_is_coherent_and_spans_both_zones():
    bins = model.frequency_bins()
    assert all(b % 2 == 1 and 0 < b < model.SPECTRUM_POINTS for b in bins)
    assert min(bins) < model.SPECTRUM_POINTS // 8 and max(bins) > model.SPECTRUM_POINTS * 7 // 8
    rows = model.frequency_sweep(cubic(0.05), count=4)
    assert rows[0]["frequency_hz"] < model.SAMPLE_RATE / 2 < rows[-1]["frequency_hz"] < model.SAMPLE_RATE
    # a static cubic gives the same sfdr3 in both zones
    expected = model.sfdr3_record_dbc(cubic(0.05))
    assert all(row["sfdr3_dbc"] == pytest.approx(expected, abs=0.1) for row in rows)
    assert model.undersampled_record_dbc(cubic(0.05)) == pytest.approx(expected, abs=0.1)


def test_sfdr3_folds_the_undersampled_tone():
    angle = 2 * np.pi * model.UNDERSAMPLED_BIN / model.RECORD_POINTS * np.arange(model.RECORD_POINTS)
    samples = 0.4 * np.sin(angle) + 0.4e-3 * np.sin(3 * angle)
    assert model.sfdr3_dbc(samples, model.UNDERSAMPLED_BIN) == pytest.approx(60.0, abs=1e-6)
    with pytest.raises(ValueError, match="folds onto the tone"):
        model.sfdr3_dbc(np.sin(2 * np.pi * 8 / 32 * np.arange(32)), 24)
    with pytest.raises(ValueError, match="half the rate"):
        model.sfdr3_dbc(np.cos(np.pi * np.arange(32)), 16)


def test_amplitude_sweep_spans_20_db():
    rows = model.amplitude_sweep(cubic(0.05))
    levels = [row["amplitude_dbfs"] for row in rows]
    assert levels[0] == pytest.approx(-20) and levels[-1] == pytest.approx(0)
    assert rows[0]["sfdr3_dbc"] - rows[-1]["sfdr3_dbc"] == pytest.approx(40, abs=0.2)


# gain

def test_gain_error_of_unit_macro_is_zero():
    assert model.gain_error_pct(model.linear()) == pytest.approx(0, abs=1e-9)


def test_gain_error_sign_and_size():
    assert model.gain_error_pct(model.linear(gain=1.02)) == pytest.approx(2.0, abs=1e-9)
    assert model.gain_error_pct(model.linear(gain=0.98)) == pytest.approx(-2.0, abs=1e-9)


def test_pedestal_slope_adds_to_gain():
    parameters = dataclasses.replace(model.linear(), pedestal_slope=-0.005)
    assert model.gain_error_pct(parameters) == pytest.approx(-0.5, abs=1e-9)


# noise

def test_ktc_of_one_picofarad():
    assert model.ktc_vrms(1e-12, 300) == pytest.approx(64.36e-6, rel=1e-3)


def test_differential_ktc_is_root_two_larger():
    assert model.differential_ktc_vrms(1.5e-12, 300) == pytest.approx(math.sqrt(2) * model.ktc_vrms(1.5e-12, 300))
    assert model.differential_ktc_vrms(4e-12, 300) == pytest.approx(model.differential_ktc_vrms(1e-12, 300) / 2)


def test_ktc_rejects_no_capacitance():
    with pytest.raises(ValueError):
        model.ktc_vrms(0.0)


def test_input_noise_adds_in_power_and_divides_by_gain():
    parameters = dataclasses.replace(model.linear(gain=2.0), track_noise_vrms=300e-6, buffer_noise_vrms=200e-6)
    expected = math.sqrt(300e-6**2 + 2 * 200e-6**2) / 2
    assert model.input_noise_vrms(parameters) == pytest.approx(expected)


# settling

def test_exponential_settling_of_known_time_constant():
    tau = 50e-9
    assert model.exponential_error(tau, tau) == pytest.approx(math.exp(-1))
    assert model.settling_time(5e-4, tau) == pytest.approx(tau * math.log(2000))
    assert model.exponential_error(model.settling_time(5e-4, tau), tau) == pytest.approx(5e-4)


def test_buffer_step_reaches_target_at_both_polarities():
    parameters = dataclasses.replace(model.linear(), buffer_tau_s=30e-9, buffer_slew_v_per_s=5e6)
    time = np.array([0.0, 600e-9])
    rise = model.buffer_response(parameters, 0.4, -0.4, time)
    fall = model.buffer_response(parameters, -0.4, 0.4, time)
    assert rise[0] == pytest.approx(-0.4) and fall[0] == pytest.approx(0.4)
    assert rise[1] == pytest.approx(-fall[1])
    assert abs(rise[1] - 0.4) < 0.8 * math.exp(-1)


def test_step_fit_recovers_time_constant_and_slew():
    tau, slew = 40e-9, 8e6
    parameters = dataclasses.replace(model.linear(), buffer_tau_s=tau, buffer_slew_v_per_s=slew)
    time = np.linspace(0, 1.2e-6, 24001)
    after = np.clip(time - model.STEP_AT, 0, None)
    output = model.buffer_response(parameters, 0.4, -0.4, after)
    fitted_slew, fitted_tau = model.step_parameters(time, output)
    assert fitted_tau == pytest.approx(tau, rel=1e-3)
    assert fitted_slew == pytest.approx(slew, rel=1e-2)


def test_follower_lag_vanishes_late_and_starts_at_zero():
    assert model.follower_lag(0.0, 70e-9, 30e-9) == pytest.approx(0.0, abs=1e-12)
    assert model.follower_lag(2e-6, 70e-9, 30e-9) == pytest.approx(0.0, abs=1e-9)
    assert model.follower_lag(100e-9, 50e-9, 50e-9) == pytest.approx(2 * math.exp(-2))


def test_slower_track_gives_larger_settling_error():
    fast = dataclasses.replace(model.linear(tau=60e-9), buffer_tau_s=40e-9, pedestal_v=1e-3)
    slow = dataclasses.replace(fast, buffer_tau_s=80e-9)
    assert model.settling_error_pct(slow) > model.settling_error_pct(fast)


def test_tau_from_phase_of_single_pole():
    tau = 70e-9
    phase = -math.atan(2 * math.pi * PROBE * tau)
    assert model.tau_from_phase(phase, PROBE) == pytest.approx(tau)


def test_slow_track_lowers_fundamental_but_not_linearity():
    # ten time constants in the track, so the memory of the previous sample is below 1e-4
    samples = model.record(model.linear(tau=100e-9), 0.4, PROBE, 32)
    magnitude = np.abs(np.fft.rfft(samples))
    attenuation = 1 / math.sqrt(1 + (2 * math.pi * PROBE * 100e-9) ** 2)
    assert magnitude[model.SIGNAL_BIN] / 16 == pytest.approx(0.4 * attenuation, rel=1e-3)
    assert magnitude[model.HARMONIC_BIN] < 1e-9 * magnitude[model.SIGNAL_BIN]


def test_constant_sampling_delay_stays_linear():
    parameters = dataclasses.replace(model.linear(tau=70e-9), aperture_s=3e-9)
    samples = model.record(parameters, 0.4, PROBE, 32)
    magnitude = np.abs(np.fft.rfft(samples))
    assert magnitude[model.HARMONIC_BIN] < 1e-9 * magnitude[model.SIGNAL_BIN]


def test_level_dependent_sampling_instant_gives_third_harmonic():
    # e = d2 v^2 dv/dt with v = A sin wt: third harmonic d2 w A^3 / 4
    amplitude, d2 = 0.4, 2e-9
    parameters = dataclasses.replace(model.linear(), aperture_square_s_per_v2=d2)
    w = 2 * math.pi * PROBE
    expected = 20 * math.log10(amplitude / (d2 * w * amplitude**3 / 4))
    assert model.sfdr3_record_dbc(parameters, amplitude) == pytest.approx(expected, abs=0.1)


def test_incomplete_acquisition_stays_linear():
    samples = model.record(model.linear(tau=400e-9), 0.4, PROBE, 32)
    magnitude = np.abs(np.fft.rfft(samples))
    assert magnitude[model.HARMONIC_BIN] < 1e-9 * magnitude[model.SIGNAL_BIN]


def test_switch_resistance_modulation_gives_third_harmonic():
    parameters = dataclasses.replace(model.linear(tau=70e-9), track_tau_square_s_per_v2=50e-9)
    assert 40 < model.sfdr3_record_dbc(parameters) < 120


# fit from block runs

@pytest.fixture
def runs(tmp_path):
    shutil.copytree(CASES, tmp_path, dirs_exist_ok=True)
    return tmp_path


def fit(directory):
    return model.fit(directory, LEVELS, PROBE, FEEDTHROUGH, 300.0)


def test_fit_recovers_known_parameters(runs):
    parameters = fit(runs)
    assert parameters.preamp_gain == pytest.approx(1.01, rel=1e-6)
    assert parameters.preamp_third_per_v2 == pytest.approx(-0.02, rel=1e-4)
    assert parameters.hold_cm_v == pytest.approx(1.42)
    assert parameters.track_tau_s == pytest.approx(70e-9, rel=1e-6)
    assert parameters.track_tau_square_s_per_v2 == pytest.approx(20e-9, rel=1e-4)
    assert parameters.muted_gain == pytest.approx(2e-4, rel=1e-6)
    assert parameters.feedthrough_gain == pytest.approx(3e-6)
    assert parameters.hold_capacitance_f == pytest.approx(1.5e-12, rel=1e-6)
    assert parameters.pedestal_v == pytest.approx(-1e-3, rel=1e-4)
    assert parameters.pedestal_slope == pytest.approx(0.004, rel=1e-4)
    assert parameters.pedestal_third_per_v2 == pytest.approx(-0.001, rel=1e-3)
    assert parameters.aperture_s == pytest.approx(2e-9, rel=1e-3)
    assert parameters.aperture_square_s_per_v2 == pytest.approx(5e-9, rel=1e-3)
    assert parameters.buffer_gain == pytest.approx(0.999, rel=1e-4)
    assert parameters.buffer_tau_s == pytest.approx(35e-9, rel=1e-3)
    assert parameters.track_noise_vrms == pytest.approx(4.37e-4)


def test_fit_sign_of_pedestal_is_kept(runs):
    parameters = fit(runs)
    assert model.pedestal(parameters, 0.0) == pytest.approx(-1e-3, rel=1e-4)
    assert model.pedestal(parameters, 0.4) > model.pedestal(parameters, -0.4)


@pytest.mark.parametrize("name", ["track_dc.txt", "mute_dc.txt", "track_ac_4.txt", "feedthrough_ac.txt",
                                  "impedance_ac.txt", "pedestal.txt", "buffer_dc.txt", "buffer_step.txt",
                                  "noise_track.txt", "noise_buffer.txt"])
def test_fit_fails_on_missing_file(runs, name):
    (runs / name).unlink()
    with pytest.raises(model.FitError):
        fit(runs)


def test_fit_fails_on_truncated_table(runs):
    text = (runs / "track_dc.txt").read_text()
    (runs / "track_dc.txt").write_text(text[: len(text) // 2].rstrip("\n") + " 1.2")
    with pytest.raises(model.FitError):
        fit(runs)


def test_read_table_takes_equal_times_as_one_point(tmp_path):
    table = tmp_path / "pedestal.txt"
    table.write_text(" time held_diff\n 0 1\n 1e-6 2\n 1e-6 3\n 2e-6 4\n")
    read = model.read_table(table, ("time", "held_diff"))
    assert read["time"].tolist() == [0, 1e-6, 2e-6]
    assert read["held_diff"].tolist() == [1, 3, 4]


def test_read_table_refuses_time_going_back(tmp_path):
    table = tmp_path / "pedestal.txt"
    table.write_text(" time held_diff\n 0 1\n 2e-6 2\n 1e-6 3\n")
    with pytest.raises(model.FitError, match="pedestal.txt:4: time goes back"):
        model.read_table(table, ("time", "held_diff"))


def test_fit_fails_on_garbled_number(runs):
    lines = (runs / "buffer_dc.txt").read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    (runs / "buffer_dc.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(model.FitError):
        fit(runs)


def test_fit_fails_on_nan(runs):
    lines = (runs / "pedestal.txt").read_text().splitlines()
    fields = lines[10].split()
    fields[1] = "nan"
    lines[10] = " ".join(fields)
    (runs / "pedestal.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(model.FitError):
        fit(runs)


def test_fit_fails_on_missing_column(runs):
    lines = (runs / "track_dc.txt").read_text().splitlines()
    lines[0] = lines[0].replace("held_cm", "held_xx")
    (runs / "track_dc.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(model.FitError):
        fit(runs)


def test_fit_fails_on_empty_noise(runs):
    (runs / "noise_track.txt").write_text("")
    with pytest.raises(model.FitError):
        fit(runs)


def test_fit_fails_without_enough_holds(runs):
    lines = (runs / "pedestal.txt").read_text().splitlines()
    (runs / "pedestal.txt").write_text("\n".join(lines[: len(lines) // 3]) + "\n")
    with pytest.raises(model.FitError):
        fit(runs)


def test_parameters_round_trip_and_reject_missing_key(runs):
    parameters = fit(runs)
    assert model.Parameters.from_json(parameters.to_json()) == parameters
    with pytest.raises(model.FitError):
        model.Parameters.from_json('{"preamp_gain": 1.0}')


def test_sweep_file_round_trip(tmp_path):
    rows = model.amplitude_sweep(cubic(0.05), levels_dbfs=[-6.0, 0.0])
    model.write_sweep(tmp_path / "sweep.csv", rows)
    table = model.read_sweep(tmp_path / "sweep.csv")
    assert table["sfdr3_dbc"] == pytest.approx([row["sfdr3_dbc"] for row in rows])
    with pytest.raises(model.FitError):
        model.read_sweep(tmp_path / "absent.csv")


def test_fit_cases_are_current(tmp_path):
    subprocess.run([sys.executable, "-m", "tests.cases.model.make_model_cases", "--out", str(tmp_path)],
                   cwd=ROOT, check=True)
    committed = sorted(path.name for path in CASES.iterdir() if path.suffix == ".txt")
    assert sorted(path.name for path in tmp_path.iterdir()) == committed
    for name in committed:
        assert (tmp_path / name).read_text() == (CASES / name).read_text(), name
