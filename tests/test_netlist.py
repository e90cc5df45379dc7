from pathlib import Path

import pytest

from risetrack import datasheet, netlist

SPICE = Path(__file__).resolve().parent.parent / "spice"


def test_sizes_are_numbers_or_expressions_of_parameters():
    sizes = {"tail_unit_w": 8.0, "tail_unit_stripe": 2.32}
    assert netlist.evaluate("88", sizes) == 88
    assert netlist.evaluate("{11*tail_unit_w}", sizes) == 88
    assert netlist.evaluate("{5.5*tail_unit_stripe}", sizes) == pytest.approx(12.76)
    assert netlist.evaluate("{2*(tail_unit_w+0.29)}", sizes) == pytest.approx(16.58)
    assert netlist.evaluate("{-tail_unit_w/2}", sizes) == -4


@pytest.mark.parametrize("text, message", [
    ("{11*tail_unit_x}", "unknown parameter"),
    ("{__import__('os')}", "only numbers"),
    ("{11*}", "not an expression"),
    ("8u", "not a number"),
])
def test_sizes_that_cannot_be_read_are_refused(text, message):
    with pytest.raises(netlist.NetlistError, match=message):
        netlist.evaluate(text, {"tail_unit_w": 8.0})


def test_parameters_of_a_folder_build_on_each_other(tmp_path):
    (tmp_path / "unit.spice").write_text(".param unit_w=8 unit_l=4\n.param stripe={0.29*unit_w} $ comment\n")
    assert netlist.parameters(tmp_path) == {"unit_w": 8, "unit_l": 4, "stripe": pytest.approx(2.32)}


def test_every_finger_on_the_tail_master_reads_the_unit():
    sizes = netlist.parameters(SPICE)
    tails = [line for name in ("transconductor", "preamp", "bias")
             for line in (SPICE / f"{name}.spice").read_text().splitlines()
             if line.startswith("x") and " vbt vss vss " in line or line.startswith(("xboostdiode", "xdiodetail"))]
    assert len(tails) == 7
    for line in tails:
        fields = dict(word.split("=", 1) for word in line.split("$")[0].split() if "=" in word)
        assert netlist.evaluate(fields["l"], sizes) == sizes["tail_unit_l"]
        assert netlist.evaluate(fields["w"], sizes) == int(fields["nf"]) * sizes["tail_unit_w"]


def test_block_area_reads_the_expressions():
    assert datasheet.block_area("bias") > 0
