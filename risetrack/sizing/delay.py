import sys

import numpy as np

from . import summary
from .spice import CORNERS, SimulationError, deck, main_wrapper, mos, read_wrdata, run, write_table

LOADS_FF = (10, 50, 200, 1000)
LOW_SUPPLY = 1.3
PFET_WIDTH_UM = 2.0
NFET_WIDTH_UM = 1.0
LENGTH_UM = 0.15
RAMP_S = 50e-12
FIRST_EDGE_S = 1e-9
HALF_PERIOD_S = 100e-9
MAX_STEP_S = 5e-12
SETTLED = 0.01
COLUMNS = ("supply_v", "load_ff", "rise_delay_ps", "fall_delay_ps", "rise_slew_ps", "fall_slew_ps")


def supplies(corner):
    return (("main", corner.vdd), ("low", LOW_SUPPLY))


def build(corner):
    second_edge = FIRST_EDGE_S + HALF_PERIOD_S
    stop = second_edge + HALF_PERIOD_S
    body = []
    saved = []
    for tag, supply in supplies(corner):
        body.append(f"vsupply_{tag} supply_{tag} 0 {supply}")
        body.append(f"vin_{tag} in_{tag} 0 pwl(0 0 {FIRST_EDGE_S:g} 0 {FIRST_EDGE_S + RAMP_S:g} {supply} "
                    f"{second_edge:g} {supply} {second_edge + RAMP_S:g} 0)")
        saved.append(f"v(in_{tag})")
        for index, load in enumerate(LOADS_FF):
            out = f"out_{tag}_{index}"
            body.append(mos(f"p_{tag}_{index}", "pfet_01v8", out, f"in_{tag}", f"supply_{tag}", f"supply_{tag}",
                            PFET_WIDTH_UM, LENGTH_UM))
            body.append(mos(f"n_{tag}_{index}", "nfet_01v8", out, f"in_{tag}", "0", "0",
                            NFET_WIDTH_UM, LENGTH_UM))
            body.append(f"c_{tag}_{index} {out} 0 {load}f")
            saved.append(f"v({out})")
    body.append(".save " + " ".join(saved))

    control = [f"tran 1p {stop:g} 0 {MAX_STEP_S:g}", "wrdata delay.dat " + " ".join(saved)]
    return deck(f"inverter delay, corner {corner.name}", corner, body, control), saved


def crossing(time, signal, level, rising, after):
    start = np.searchsorted(time, after)
    above = signal[start:] >= level
    changes = np.nonzero(above[1:] != above[:-1])[0]
    for change in changes:
        if above[change + 1] == rising:
            index = start + change
            fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
            return time[index] + fraction * (time[index + 1] - time[index])
    raise SimulationError(f"no {'rising' if rising else 'falling'} crossing of {level:g} V after {after:g} s")


def edge(time, signal_in, signal_out, supply, rising_out, after):
    start = crossing(time, signal_in, supply / 2, not rising_out, after)
    middle = crossing(time, signal_out, supply / 2, rising_out, start)
    low = crossing(time, signal_out, 0.1 * supply, rising_out, after)
    high = crossing(time, signal_out, 0.9 * supply, rising_out, after)
    return middle - start, abs(high - low)


def measure(corner, data):
    time = data["scale"]
    second_edge = FIRST_EDGE_S + HALF_PERIOD_S
    before_second = np.searchsorted(time, second_edge) - 1
    rows = []
    for tag, supply in supplies(corner):
        signal_in = data[f"v(in_{tag})"]
        for index, load in enumerate(LOADS_FF):
            signal_out = data[f"v(out_{tag}_{index})"]
            if signal_out[before_second] > SETTLED * supply or signal_out[-1] < (1 - SETTLED) * supply:
                raise SimulationError(f"{corner.name}: output into {load} fF at {supply:g} V does not settle")
            fall_delay, fall_slew = edge(time, signal_in, signal_out, supply, False, 0.0)
            rise_delay, rise_slew = edge(time, signal_in, signal_out, supply, True, second_edge)
            rows.append((supply, load, rise_delay * 1e12, fall_delay * 1e12, rise_slew * 1e12, fall_slew * 1e12))
    return rows


def simulate(corner, workdir):
    folder = workdir / f"delay_{corner.name}"
    text, saved = build(corner)
    run(text, folder, "delay")
    return measure(corner, read_wrdata(folder / "delay.dat", saved))


def generate(out, workdir):
    results = {corner.name: simulate(corner, workdir) for corner in CORNERS}
    for corner, rows in results.items():
        write_table(out / f"delay_{corner}.csv", "delay", COLUMNS, rows)


def body(out, workdir):
    generate(out, workdir)
    print(summary.inverter(out))


def main(argv=None):
    return main_wrapper(body, "clock inverter delay tables", argv)


if __name__ == "__main__":
    sys.exit(main())
