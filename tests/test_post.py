import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FIGURE = re.compile(r"(\w+) = (-?\d+(?:\.\d+)?)")


def post(bench, directory, *options):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "risetrack.post", bench, str(directory), *options],
                          cwd=ROOT, env=environment, capture_output=True, text=True)


def figures(bench, case, *options):
    result = post(bench, CASES / case, *options)
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    lines = result.stdout.splitlines()
    matches = [FIGURE.fullmatch(line) for line in lines]
    assert all(matches), lines
    return {match[1]: float(match[2]) for match in matches}


def refused(bench, directory, *options):
    result = post(bench, directory, *options)
    assert result.returncode != 0
    assert result.stdout == ""
    return result.stderr


# figures

def test_sfdr():
    result = figures("sfdr", "sfdr_62dbc")
    assert result.keys() == {"sfdr3_dbc", "floor_dbc", "hd3_real_uv", "hd3_imag_uv"}
    assert result["sfdr3_dbc"] == pytest.approx(62.0, abs=0.01)
    assert result["floor_dbc"] < -150
    assert math.hypot(result["hd3_real_uv"], result["hd3_imag_uv"]) == pytest.approx(0.4e6 * 10 ** (-62 / 20), rel=1e-3)


def test_sfdr_reads_two_rows_at_one_printed_time_as_one_point():
    assert figures("sfdr", "equal_time") == figures("sfdr", "sfdr_62dbc")


def test_undersampled():
    result = figures("undersampled", "undersampled_60dbc")
    assert result["sfdr3_dbc"] == pytest.approx(60.0, abs=0.1)
    assert result["floor_dbc"] < -150
    assert result["hd3_real_uv"] == pytest.approx(-400.0, abs=1.0)
    assert result["hd3_imag_uv"] == pytest.approx(0.0, abs=1.0)


def test_undersampled_reads_its_own_record(tmp_path):
    assert "undersampled.txt: file not found" in refused("undersampled", CASES / "sfdr_62dbc")
    # a first-zone record read as the second zone has no tone in bin 3
    (tmp_path / "undersampled.txt").write_text((CASES / "sfdr_62dbc" / "sfdr.txt").read_text())
    assert "not in signal bin 3" in refused("undersampled", tmp_path)


def test_core_sfdr_reads_its_own_record(tmp_path):
    (tmp_path / "core_sfdr.txt").write_text((CASES / "sfdr_62dbc" / "sfdr.txt").read_text())
    result = post("core_sfdr", tmp_path)
    assert result.returncode == 0, result.stderr
    values = {match[1]: float(match[2]) for match in map(FIGURE.fullmatch, result.stdout.splitlines())}
    assert values["sfdr3_dbc"] == pytest.approx(62.0, abs=0.01)
    assert "file not found" in refused("core_sfdr", CASES / "sfdr_62dbc")


def test_sfdr_needs_32_samples():
    assert "31 hold intervals after skipping 3, 32 needed" in refused("sfdr", CASES / "sfdr_62dbc", "--skip", "3")


def test_function():
    assert figures("function", "function_gain") == {
        "sample_error_pct": pytest.approx(0.75, abs=1e-6),
        "gain_error_pct": pytest.approx(-1.0, abs=1e-6),
        "hold_cm_v": pytest.approx(0.905, abs=1e-6),
    }


@pytest.mark.parametrize("case, rise, fall", [
    ("settling_rise_worse", 0.040, 0.030),
    ("settling_fall_worse", 0.030, 0.045),
])
def test_settling_worst_polarity(case, rise, fall):
    assert figures("settling", case) == {
        "error_pct": pytest.approx(max(rise, fall), abs=1e-6),
        "error_rise_pct": pytest.approx(rise, abs=1e-6),
        "error_fall_pct": pytest.approx(fall, abs=1e-6),
    }


def test_settling_skip():
    assert figures("settling", "settling_rise_worse", "--skip", "0")["error_rise_pct"] == pytest.approx(1.0, abs=1e-6)


def test_settling_needs_both_polarities():
    assert "no falling step" in refused("settling", CASES / "settling_rise_worse", "--skip", "6")


@pytest.mark.parametrize("case, wakeup_us, error_pct", [
    ("wakeup_ready_early", 23.6, 0.08),
    ("wakeup_ready_late", 28.0, 0.02),
])
def test_wakeup(case, wakeup_us, error_pct):
    assert figures("wakeup", case) == {
        "wakeup_us": pytest.approx(wakeup_us, abs=1e-6),
        "ready_early_error_pct": pytest.approx(error_pct, abs=1e-6),
        "steady_v": pytest.approx(0.3, abs=1e-9),
    }


def test_wakeup_judged_against_the_steady_value():
    result = figures("wakeup", "wakeup_drift")
    assert result["ready_early_error_pct"] == pytest.approx(0.045, abs=1e-6)
    assert result["wakeup_us"] == pytest.approx(19.6, abs=1e-6)


def test_wakeup_needs_a_steady_value_long_after_ready():
    assert "at least 16 us after ready" in refused("wakeup", CASES / "wakeup_steady_short")


@pytest.mark.parametrize("case", ["wakeup_second_worse", "wakeup_first_worse"])
def test_wakeup_takes_the_worst_pulse(case):
    assert figures("wakeup", case) == {
        "wakeup_us": pytest.approx(28.0, abs=1e-6),
        "ready_early_error_pct": pytest.approx(0.08, abs=1e-6),
        "steady_v": pytest.approx(0.3, abs=1e-9),
    }


@pytest.mark.parametrize("case, rise, fall", [
    ("late_step_rise_worse", 0.004, 0.003),
    ("late_step_fall_worse", 0.002, 0.005),
])
def test_late_step_worst_polarity(case, rise, fall):
    assert figures("late_step", case) == {
        "error_pct": pytest.approx(max(rise, fall), abs=1e-9),
        "error_rise_pct": pytest.approx(rise, abs=1e-9),
        "error_fall_pct": pytest.approx(fall, abs=1e-9),
        "step_to_hold_max_ns": pytest.approx(100.0, abs=1e-6),
    }


def test_late_step_in_hold_refused():
    assert "lies in hold" in refused("late_step", CASES / "late_step_in_hold")


def test_late_step_needs_both_polarities():
    assert "no falling input step" in refused("late_step", CASES / "late_step_rise_only")


def test_late_step_takes_no_skip():
    result = post("late_step", CASES / "late_step_rise_worse", "--skip", "1")
    assert result.returncode != 0
    assert "does not apply" in result.stderr


def test_feedthrough():
    assert figures("feedthrough", "feedthrough_80db") == {"feedthrough_db": pytest.approx(-80.0, abs=0.01)}


def test_feedthrough_needs_a_stopped_clock():
    assert "not held low" in refused("feedthrough", CASES / "feedthrough_clocked")


# refusals

@pytest.mark.parametrize("bench, case, message", [
    ("sfdr", "garbled_field", "is not a number"),
    ("sfdr", "garbled_ragged", "2 fields"),
    ("sfdr", "garbled_truncated", "truncated"),
    ("sfdr", "garbled_nan", "not finite"),
    ("sfdr", "bad_empty", "empty"),
    ("sfdr", "bad_header", "expected 'time'"),
    ("sfdr", "bad_time", "sfdr.txt:12: time goes back"),
    ("wakeup", "bad_column", "missing column ready"),
    ("function", "sfdr_62dbc", "function.txt: file not found"),
])
def test_damaged_input_fails(bench, case, message):
    stderr = refused(bench, CASES / case)
    assert stderr.startswith(f"risetrack.post {bench}: ")
    assert message in stderr


def test_missing_file_fails(tmp_path):
    for bench in ("function", "sfdr", "settling", "late_step", "feedthrough", "wakeup"):
        assert "file not found" in refused(bench, tmp_path)


def test_bad_arguments_fail():
    assert "argument is empty" in refused("sfdr", "")
    assert "does not apply" in refused("wakeup", CASES / "wakeup_ready_late", "--skip", "1")
    assert "negative" in refused("sfdr", CASES / "sfdr_62dbc", "--skip", "-1")
    assert "invalid choice" in refused("power", CASES / "sfdr_62dbc")


# committed cases

def same_text(generated, committed):
    if generated == committed:
        return True
    generated_lines, committed_lines = generated.split("\n"), committed.split("\n")
    if len(generated_lines) != len(committed_lines):
        return False

    # the last printed digit may differ with the libm of the machine
    for new, old in zip(generated_lines, committed_lines):
        new_fields, old_fields = new.split(), old.split()
        if len(new_fields) != len(old_fields):
            return False
        for new_field, old_field in zip(new_fields, old_fields):
            if new_field == old_field:
                continue
            try:
                if not math.isclose(float(new_field), float(old_field), rel_tol=2e-8, abs_tol=1e-15):
                    return False
            except ValueError:
                return False
    return True


def test_cases_are_current(tmp_path):
    subprocess.run([sys.executable, str(CASES / "make_cases.py"), "--out", str(tmp_path)], check=True)
    generated = sorted(path.relative_to(tmp_path) for path in tmp_path.rglob("*") if path.is_file())
    committed = sorted(path.relative_to(CASES) for path in CASES.rglob("*")
                       if path.is_file() and path.name != "make_cases.py" and "__pycache__" not in path.parts
                       and path.relative_to(CASES).parts[0] != "model")
    assert generated == committed

    for name in generated:
        assert same_text((tmp_path / name).read_text(), (CASES / name).read_text()), name
