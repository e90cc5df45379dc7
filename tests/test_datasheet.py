import math

import pytest

from risetrack import datasheet


def write_values(path, rows):
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{row}\n" for row in rows))
    return path


GRID_ROWS = {"risetrack": {"sfdr3": {"min": 60, "unit": "dBc"}, "sfdr3_mismatch": {"min": 60, "unit": "dBc"},
                            "offset": {"min": -10, "max": 10, "unit": "mV", "stretch": True}}}


def grid(tmp_path, rows, schematic_rows, names):
    values = {"risetrack": datasheet.read_values(write_values(tmp_path / "values.csv", rows))}
    schematic = {"risetrack": datasheet.read_values(write_values(tmp_path / "schematic.csv", schematic_rows))}
    saved = datasheet.ROWS
    datasheet.ROWS = [("risetrack", name, name) for name in names]
    try:
        lines = datasheet.characteristics(values, GRID_ROWS, schematic, {"risetrack": {"sfdr3", "sfdr3_mismatch"}})
    finally:
        datasheet.ROWS = saved
    cells = [line.split("- ", 1)[1] if "- " in line else "" for line in lines[4:]]
    return [cells[index:index + 6] for index in range(0, len(cells), 6)]


def test_grid_gives_limit_schematic_and_extracted_rows(tmp_path):
    table = grid(tmp_path, ["sfdr3,tt,74.5,dBc,schematic", "sfdr3,ss_cold,67.1,dBc,schematic",
                            "sfdr3,ff_hot,72.1,dBc,schematic"],
                 ["sfdr3,tt,75,dBc,schematic", "sfdr3,ss_cold,68,dBc,schematic"], ["sfdr3"])
    assert table[1] == ["sfdr3 (dBc)", "limit", "60", "", "", "specification"]
    assert table[2] == ["", "schematic", "68", "75", "75", "make schematic"]
    assert table[3] == ["", "core extracted", "67.1", "74.5", "74.5", "signoff run signoff/risetrack.toml"]


def test_grid_gives_samples_and_three_sigma(tmp_path):
    table = grid(tmp_path, [f"sfdr3_mismatch,tt sample {index},{value},dBc,schematic"
                            for index, value in enumerate([70, 72, 74], 1)], [], ["sfdr3_mismatch"])
    assert table[2] == ["", "core extracted, 3 samples at tt", "70", "72", "74", "signoff run signoff/risetrack.toml"]
    assert table[3] == ["", "mean +- 3-sigma", "66", "72", "78", "signoff run signoff/risetrack.toml"]


def test_grid_gives_statistic_bounds(tmp_path):
    table = grid(tmp_path, ['offset,"tt, 3sigma of 30 samples",-39,mV,schematic',
                            'offset,"tt, 3sigma of 30 samples",35,mV,schematic'], [], ["offset"])
    assert table[1] == ["offset (mV)", "limit", "-10", "", "10", "project row, stretch"]
    assert table[2] == ["", "core extracted, mean +- 3-sigma of 30 samples at tt", "-39", "-2", "35",
                        "signoff run signoff/risetrack.toml"]


def test_grid_says_a_row_not_run_on_the_schematic(tmp_path):
    table = grid(tmp_path, ["sfdr3,tt,74.5,dBc,schematic"], [], ["sfdr3"])
    assert table[2][:3] == ["", "schematic", "not run"]


def test_enob_of_noise_and_quantisation():
    assert datasheet.LSB == pytest.approx(781.25e-6)
    assert datasheet.QUANTISATION == pytest.approx(225.5e-6, rel=1e-3)
    assert datasheet.enob(0.0) == pytest.approx(10.0, abs=0.01)
    assert datasheet.enob(486e-6) == pytest.approx(8.75, abs=0.01)
    assert datasheet.snr_db(350e-6) == pytest.approx(20 * math.log10(0.4 / math.sqrt(2) / math.hypot(350e-6, datasheet.QUANTISATION)))


def test_gains_read_from_the_function_output(tmp_path):
    for index, corner in enumerate(datasheet.CORNERS):
        folder = tmp_path / "function" / corner
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(f"sample_error_pct = 1\ngain_error_pct = {index - 2.5}\nhold_cm_v = 1.4\n")
    assert datasheet.function_gains(tmp_path)["tt"] == -2.5
    (tmp_path / "function" / "ff_hot" / "post.log").write_text("sample_error_pct = 1\n")
    with pytest.raises(datasheet.DatasheetError, match="gain_error_pct"):
        datasheet.function_gains(tmp_path)


@pytest.mark.parametrize("text, message", [
    ("row,where,value,unit\nsfdr3,tt,74.5,dBc\n", "unexpected header"),
    ("row,where,value,unit,netlist\nsfdr3,tt,inf,dBc,schematic\n", "not finite"),
])
def test_garbled_values_are_refused(tmp_path, text, message):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.read_values(path)


def test_blocks_are_replaced_and_a_missing_one_refused():
    text = "Intro\n\n.. begin generated area\nold\n.. end generated area\n\nEnd\n"
    result = datasheet.replace_blocks(text, {"area": ["new"]}, "a run")
    assert "old" not in result and "\nnew\n" in result and result.endswith("End\n")
    with pytest.raises(datasheet.DatasheetError, match="wakeup"):
        datasheet.replace_blocks(text, {"wakeup": ["x"]}, "a run")


RUN = [
    "sfdr3,tt,75.7,dBc,schematic", "sfdr3,ff_hot,71.24,dBc,schematic",
    "sfdr3_undersampled,tt,74.8,dBc,schematic", "sfdr3_undersampled,ff_hot,70.06,dBc,schematic",
    "sfdr3_mismatch,tt sample 1,64.45,dBc,schematic", "sfdr3_mismatch,tt sample 2,70.1,dBc,schematic",
    "feedthrough,tt,-128.7,dB,schematic", "feedthrough,ss_cold,-127.81,dB,schematic",
    "feedthrough_mismatch,tt sample 1,-100.1,dB,schematic", "feedthrough_mismatch,tt sample 2,-110.3,dB,schematic",
    "power,tt,158.4,uW,schematic", "powerdown,tt,61.7,nA,schematic", "powerdown,ff_hot,146.4,nA,schematic",
    "wakeup,tt,13.55,us,schematic", "wakeup,ss_cold,13.551,us,schematic",
    "wakeup_ready_valid,tt,0.018,%,schematic", "wakeup_ready_valid,ss_cold,0.024,%,schematic",
    "noise,tt,486.6,uV,schematic", "noise,ff_hot,526.6,uV,schematic",
    'offset,"tt, 3sigma of 30 samples",-9.06,mV,schematic', 'offset,"tt, 3sigma of 30 samples",9.34,mV,schematic',
]
ROWS = {"wakeup_ready_valid": {"max": 0.05}, "sfdr3_cm_low": {"min": 60}, "sfdr3_cm_high": {"min": 60}}


def run_features(tmp_path, edges):
    values = datasheet.read_values(write_values(tmp_path / "values.csv", RUN + edges))
    return datasheet.features({"risetrack": values}, ROWS)


def test_features_quote_the_worst_figures(tmp_path):
    lines = run_features(tmp_path, ['sfdr3_cm_low,"ss_cold, cm=0.9",61.2,dBc,schematic',
                                    'sfdr3_cm_high,"ss_hot, cm=1.1",63.0,dBc,schematic'])
    text = "\n".join(lines)
    assert "SFDR3 of 71.2 dBc or more at 15/32 of fs and 70.0 dBc or more at 29/32" in text
    assert "64.4 dBc or more over 2 mismatch samples" in text
    assert "-127.8 dB or less, and -100.1 dB or less over 2 mismatch samples at tt" in text
    assert "158 uW" in text and "147 nA or less" in text
    assert "valid differential output in 13.56 us at most, with ready raised only once it is valid" in text
    assert "0.9 V to 1.1 V, with SFDR3 of 61.2 dBc or more at its edges" in text
    assert "487 uV rms of input-referred noise at tt, an ENOB of 8.75 bits" in text
    assert "an offset of 9.2 mV 3-sigma before trim (12 LSB)" in text


def test_features_say_an_open_window_with_its_figures(tmp_path):
    lines = run_features(tmp_path, ['sfdr3_cm_low,"ss_cold, cm=0.9",53.8,dBc,schematic',
                                    'sfdr3_cm_high,"ss_hot, cm=1.1",63.0,dBc,schematic'])
    window = [line for line in lines if "common mode of 0.9 V" in line]
    assert window == ["- Input common mode of 0.9 V to 1.1 V not yet held: SFDR3 reads 53.8 dBc at 0.9 V (ss_cold) "
                      "and 63.0 dBc at 1.1 V (ss_hot), against 60 dBc"]


def test_features_refuse_a_run_without_a_row(tmp_path):
    values = datasheet.read_values(write_values(tmp_path / "values.csv", RUN))
    with pytest.raises(datasheet.DatasheetError, match="sfdr3_cm_low"):
        datasheet.features({"risetrack": values}, ROWS)


def test_budget_rows_name_the_schematic_they_simulate():
    assert datasheet.BENCH_ROWS["switch_ron"].startswith("schematic sampler")
    assert {name for _, name, _ in datasheet.ROWS} >= {"switch_ron", "tail_headroom", "input_headroom"}
    assert datasheet.BENCH_ROWS["tail_headroom"] == datasheet.BENCH_ROWS["input_headroom"] == "schematic preamp and bias"
