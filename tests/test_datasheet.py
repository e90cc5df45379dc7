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
