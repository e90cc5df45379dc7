import pytest

from risetrack import datasheet


def write_values(path, rows):
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{row}\n" for row in rows))
    return path


def test_corners_give_min_typical_max(tmp_path):
    values = datasheet.read_values(write_values(tmp_path / "values.csv", [
        "sfdr3,tt,74.5,dBc,schematic", "sfdr3,ss_cold,67.1,dBc,schematic", "sfdr3,ff_hot,72.1,dBc,schematic"]))
    cells = datasheet.characteristic("sfdr3", {}, values["sfdr3"])
    assert (cells["min"], cells["typ"], cells["max"]) == ("67.1", "74.5", "74.5")
    assert cells["spread"] == ""


def test_samples_give_mean_and_three_sigma(tmp_path):
    values = datasheet.read_values(write_values(tmp_path / "values.csv", [
        f"sfdr3_mismatch,tt sample {index},{value},dBc,schematic" for index, value in enumerate([70, 72, 74], 1)]))
    cells = datasheet.characteristic("sfdr3_mismatch", {}, values["sfdr3_mismatch"])
    assert cells["spread"] == "72 mean, 6 3-sigma, 3 samples"
    assert (cells["min"], cells["max"]) == ("70", "74")


def test_statistic_bounds_give_mean_and_three_sigma(tmp_path):
    values = datasheet.read_values(write_values(tmp_path / "values.csv", [
        'offset,"tt, 3sigma of 30 samples",-39,mV,schematic', 'offset,"tt, 3sigma of 30 samples",35,mV,schematic']))
    assert datasheet.characteristic("offset", {}, values["offset"])["spread"] == "-2 mean, 37 3-sigma, 30 samples"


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
    assert "-127.8 dB or less, and -100.1 dB or less under mismatch" in text
    assert "158 uW" in text and "147 nA or less" in text
    assert "13.56 us at most, with ready raised only once they are valid" in text
    assert "0.9 V to 1.1 V, with SFDR3 of 61.2 dBc or more at its edges" in text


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
