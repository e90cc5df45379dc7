import sys

import numpy as np

from . import summary
from .spice import CORNERS, SimulationError, deck, main_wrapper, mos, read_wrdata, run, write_table

PFET_WIDTH_UM = 30
NFET_WIDTH_UM = 10.0
LENGTH_UM = 0.15
NODE_LOW_V = 0.6
NODE_STEP_V = 0.02
TEST_VOLTAGE = 1e-3
WINDOWS_V = {
    "tt": (1.22, 1.62),
    "ss_cold": (1.14, 1.54),
    "ss_hot": (1.14, 1.54),
    "ff_cold": (1.30, 1.70),
    "ff_hot": (1.30, 1.70),
}
COLUMNS = ("vnode", "ron_ohm", "ron_p_ohm", "ron_n_ohm")
SUMMARY_COLUMNS = ("corner", "window_low_v", "window_high_v", "ron_max_ohm", "vnode_at_max_v")
SENSES = ("i(vsense_p)", "i(vsense_n)")


def build(corner):
    # both switch terminals follow the swept node, split by the test voltage
    half = TEST_VOLTAGE / 2
    body = [
        f"vsupply supply 0 {corner.vdd}",
        f"vnode node 0 {NODE_LOW_V}",
        f"vhigh high node {half:g}",
        f"vlow node low {half:g}",
        "vsense_p high drain_p 0",
        "vsense_n high drain_n 0",
        mos("p", "pfet_01v8", "drain_p", "0", "low", "supply", PFET_WIDTH_UM, LENGTH_UM),
        mos("n", "nfet_01v8_lvt", "drain_n", "supply", "low", "0", NFET_WIDTH_UM, LENGTH_UM),
        ".save " + " ".join(SENSES),
    ]
    control = [f"dc vnode {NODE_LOW_V} {corner.vdd} {NODE_STEP_V}", "wrdata ron.dat " + " ".join(SENSES)]
    return deck(f"sampling switch on-resistance, corner {corner.name}", corner, body, control)


def simulate(corner, workdir):
    folder = workdir / f"ron_{corner.name}"
    run(build(corner), folder, "ron")
    data = read_wrdata(folder / "ron.dat", SENSES)

    node = data["scale"]
    expected = round((corner.vdd - NODE_LOW_V) / NODE_STEP_V) + 1
    if len(node) != expected or abs(node[-1] - corner.vdd) > 1e-6:
        raise SimulationError(f"{corner.name}: node sweep has {len(node)} points ending at {node[-1]:g} V")
    current_p = data[SENSES[0]]
    current_n = data[SENSES[1]]
    if np.any(current_p <= 0) or np.any(current_n <= 0):
        raise SimulationError(f"{corner.name}: switch current is not positive")

    return [(round(node[index], 4),
             TEST_VOLTAGE / (current_p[index] + current_n[index]),
             TEST_VOLTAGE / current_p[index],
             TEST_VOLTAGE / current_n[index]) for index in range(len(node))]


def window_maximum(corner, rows):
    low, high = WINDOWS_V[corner]
    inside = [row for row in rows if low - 1e-6 <= row[0] <= high + 1e-6]
    if not inside:
        raise SimulationError(f"{corner}: no sweep point in the window")
    worst = max(inside, key=lambda row: row[1])
    return (corner, low, high, worst[1], worst[0])


def generate(out, workdir):
    results = {corner.name: simulate(corner, workdir) for corner in CORNERS}
    for corner, rows in results.items():
        write_table(out / f"ron_{corner}.csv", "ron", COLUMNS, rows)
    maxima = [window_maximum(corner, rows) for corner, rows in results.items()]
    write_table(out / "ron_summary.csv", "ron", SUMMARY_COLUMNS, maxima)


def body(out, workdir):
    generate(out, workdir)
    print(summary.switch(out))


def main(argv=None):
    return main_wrapper(body, "sampling switch on-resistance tables", argv)


if __name__ == "__main__":
    sys.exit(main())
