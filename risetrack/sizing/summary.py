import sys

import numpy as np

from .spice import CORNERS, SimulationError, arguments, read_table

THRESHOLD_LENGTHS_UM = (0.15, 0.5)
DEVICES = ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8")
REFERENCE_LENGTH_UM = {"nfet_01v8_lvt": 0.5, "nfet_01v8": 1.0, "pfet_01v8": 1.0}
REFERENCE_CURRENT_UA_PER_UM = 1.0
GM_ID_TARGETS = (15.0, 20.0)
DELAY_LOAD_FF = 200.0


def rst_table(caption, header, rows):
    cells = [list(header)] + [list(row) for row in rows]
    widths = [max(len(row[column]) for row in cells) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(row):
        return "  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()

    lines = [caption, "", rule, line(cells[0]), rule]
    lines += [line(row) for row in cells[1:]]
    lines += [rule, ""]
    return "\n".join(lines)


def sweep(out, model, corner, length):
    table = read_table(out / f"gmid_{model}_{corner}.csv")
    chosen = np.isclose(table["l_um"], length)
    if not np.any(chosen):
        raise SimulationError(f"gmid_{model}_{corner}.csv has no rows for L = {length} um")
    return {column: values[chosen] for column, values in table.items()}


def at_gm_id(data, target, column):
    # walk down from the top of the sweep, because gm/id can have a hump in moderate inversion
    gm_id = data["gm_id"]
    for index in range(len(gm_id) - 1, 0, -1):
        if gm_id[index] <= target <= gm_id[index - 1]:
            step = gm_id[index - 1] - gm_id[index]
            fraction = (target - gm_id[index]) / step if step > 0 else 0.0
            return float(data[column][index] + fraction * (data[column][index - 1] - data[column][index]))
    return None


def gm_id_at_current(data, current):
    current_log = np.log(data["id_per_w"])
    if np.any(np.diff(current_log) <= 0):
        raise SimulationError("drain current is not monotonic in VGS")
    return float(np.interp(np.log(current), current_log, data["gm_id"]))


def number(value, digits=3):
    return "n/a" if value is None else f"{value:.{digits}g}"


def threshold(out):
    header = ["corner"] + [f"{model} L={length:g}" for model in DEVICES for length in THRESHOLD_LENGTHS_UM]
    rows = []
    for corner in CORNERS:
        row = [corner.name]
        for model in DEVICES:
            for length in THRESHOLD_LENGTHS_UM:
                # zero current, so the series resistance shifts neither VDS nor VBS
                row.append(f"{sweep(out, model, corner.name, length)['vt'][0]:.3f}")
        rows.append(row)
    return rst_table("Threshold voltage |VT| (V) at |VDS| = 0.9 V, W = 5 um", header, rows)


def operating_points(out):
    header = ["device", "L (um)", "corner", "gm/ID at 1 uA/um (1/V)",
              "ID/W at gm/ID 15 (uA/um)", "VDS,sat at gm/ID 15 (mV)", "VDS,sat at gm/ID 20 (mV)"]
    rows = []
    for model in DEVICES:
        length = REFERENCE_LENGTH_UM[model]
        for corner in CORNERS:
            data = sweep(out, model, corner.name, length)
            saturation = [at_gm_id(data, target, "vdsat") for target in GM_ID_TARGETS]
            rows.append([
                model, f"{length:g}", corner.name,
                f"{gm_id_at_current(data, REFERENCE_CURRENT_UA_PER_UM):.1f}",
                number(at_gm_id(data, GM_ID_TARGETS[0], "id_per_w")),
                *[number(None if value is None else value * 1e3) for value in saturation],
            ])
    return rst_table("Operating points at |VDS| = 0.9 V", header, rows)


def switch(out):
    table = read_table(out / "ron_summary.csv")
    rows = []
    for index, corner in enumerate(table["corner"]):
        rows.append([
            corner,
            f"{table['window_low_v'][index]:.2f} to {table['window_high_v'][index]:.2f}",
            f"{table['ron_max_ohm'][index]:.0f}",
            f"{table['vnode_at_max_v'][index]:.2f}",
        ])
    return rst_table("Sampling switch on-resistance in the hold-node window",
                     ["corner", "window (V)", "max Ron (ohm)", "at node (V)"], rows)


def inverter(out):
    rows = []
    for corner in CORNERS:
        table = read_table(out / f"delay_{corner.name}.csv")
        row = [corner.name]
        for supply in (corner.vdd, min(table["supply_v"])):
            chosen = np.isclose(table["supply_v"], supply) & np.isclose(table["load_ff"], DELAY_LOAD_FF)
            if np.count_nonzero(chosen) != 1:
                raise SimulationError(f"delay_{corner.name}.csv lacks {DELAY_LOAD_FF:g} fF at {supply:g} V")
            row += [f"{table['rise_delay_ps'][chosen][0]:.0f}", f"{table['fall_delay_ps'][chosen][0]:.0f}"]
        rows.append(row)
    header = ["corner", "rise at VDD (ps)", "fall at VDD (ps)", "rise at 1.3 V (ps)", "fall at 1.3 V (ps)"]
    return rst_table(f"Clock inverter delay into {DELAY_LOAD_FF:g} fF", header, rows)


def report(out):
    return "\n".join([threshold(out), operating_points(out), switch(out), inverter(out)])


def main(argv=None):
    options = arguments("print the key sizing numbers from the tables", argv)
    try:
        print(report(options.out))
    except SimulationError as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
