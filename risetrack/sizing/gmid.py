import math
import sys

import numpy as np

from . import summary
from .spice import CORNERS, SimulationError, deck, main_wrapper, mos, op_vector, read_wrdata, run, write_table

LENGTHS_UM = {
    "nfet_01v8": (0.15, 0.5, 1.0, 2.0),
    "nfet_01v8_lvt": (0.15, 0.5, 1.0, 2.0),
    "pfet_01v8": (0.15, 0.5, 1.0, 2.0),
}
WIDTH_UM = 5.0
VDS = 0.9
VGS_STEP = 0.025
VGS_MAX = 1.8
QUANTITIES = ("id", "gm", "gds", "cgg", "cgso", "cgdo", "vth", "vdsat")
COLUMNS = ("l_um", "vgs", "id_per_w", "gm_id", "gm_gds", "ft_hz", "vt", "vdsat")


def instances():
    for model, lengths in LENGTHS_UM.items():
        for index, length in enumerate(lengths):
            yield f"{model}_{index}", model, length


def build(corner):
    # pfets sit with source and bulk at ground, so their gate and drain are negative
    body = [
        f"vdn dn 0 {VDS}",
        f"vdp dp 0 {-VDS}",
        "vg g 0 0",
        "eg gp 0 g 0 -1",
    ]
    saves = []
    for name, model, length in instances():
        drain, gate = ("dp", "gp") if model.startswith("pfet") else ("dn", "g")
        body.append(mos(name, model, drain, gate, "0", "0", WIDTH_UM, length))
        saves += [op_vector(name, model, quantity) for quantity in QUANTITIES]
    body.append(".save " + " ".join(saves))

    control = [f"dc vg 0 {VGS_MAX} {VGS_STEP}"]
    for name, model, length in instances():
        vectors = " ".join(op_vector(name, model, quantity) for quantity in QUANTITIES)
        control.append(f"wrdata {name}.dat {vectors}")
    return deck(f"gm/id sweep, corner {corner.name}", corner, body, control)


def reduce(name, model, length, data):
    vgs = data["scale"]
    expected = round(VGS_MAX / VGS_STEP) + 1
    if len(vgs) != expected or abs(vgs[-1] - VGS_MAX) > 1e-6:
        raise SimulationError(f"{name}: sweep has {len(vgs)} points ending at {vgs[-1]:g} V")

    value = {quantity: np.abs(data[op_vector(name, model, quantity)]) for quantity in QUANTITIES}
    if np.any(value["id"] <= 0) or np.any(value["gds"] <= 0):
        raise SimulationError(f"{name}: zero drain current or output conductance")

    # cgg of the BSIM4 operating point leaves out the overlap capacitance
    gate_capacitance = value["cgg"] + value["cgso"] + value["cgdo"]
    rows = []
    for index in range(len(vgs)):
        rows.append((
            length,
            round(vgs[index], 4),
            value["id"][index] / (WIDTH_UM * 1e-6),
            value["gm"][index] / value["id"][index],
            value["gm"][index] / value["gds"][index],
            value["gm"][index] / (2 * math.pi * gate_capacitance[index]),
            value["vth"][index],
            value["vdsat"][index],
        ))
    return rows


def simulate(corner, workdir):
    folder = workdir / f"gmid_{corner.name}"
    run(build(corner), folder, "gmid")
    tables = {model: [] for model in LENGTHS_UM}
    for name, model, length in instances():
        vectors = [op_vector(name, model, quantity) for quantity in QUANTITIES]
        data = read_wrdata(folder / f"{name}.dat", vectors)
        tables[model] += reduce(name, model, length, data)
    return tables


def generate(out, workdir):
    results = {corner.name: simulate(corner, workdir) for corner in CORNERS}
    for corner, tables in results.items():
        for model, rows in tables.items():
            write_table(out / f"gmid_{model}_{corner}.csv", "gmid", COLUMNS, rows)


def body(out, workdir):
    generate(out, workdir)
    print(summary.threshold(out))
    print(summary.operating_points(out))


def main(argv=None):
    return main_wrapper(body, "gm/id tables of the sky130 1.8 V devices", argv)


if __name__ == "__main__":
    sys.exit(main())
