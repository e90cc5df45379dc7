"""Write the generated tables and figures of doc/datasheet.rst from a sign-off run."""

import argparse
import csv
import json
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

from risetrack import measure, netlist, post

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
SOURCE = "python3 -m risetrack.datasheet"
MARKER = re.compile(r"^\.\. begin generated (\w+)\n.*?^\.\. end generated \1\n", re.M | re.S)

# rows of the electrical characteristics, in the order of the table, with the configuration that holds them
ROWS = [
    ("risetrack", "function_typical", "Held-sample error, tt"),
    ("risetrack", "function", "Held-sample error"),
    ("risetrack", "sfdr3", "Hold-mode SFDR3"),
    ("risetrack", "sfdr3_mismatch", "Hold-mode SFDR3, mismatch"),
    ("risetrack", "sfdr_floor", "Floor of the SFDR3 record"),
    ("risetrack", "sfdr3_cm_low", "Hold-mode SFDR3, input CM 0.9 V"),
    ("risetrack", "sfdr3_cm_high", "Hold-mode SFDR3, input CM 1.1 V"),
    ("risetrack", "sfdr3_undersampled", "Hold-mode SFDR3, 29/32 of fs"),
    ("risetrack", "undersampled_floor", "Floor of the undersampled record"),
    ("risetrack", "switch_ron", "Switch on-resistance over the hold window"),
    ("risetrack", "tail_headroom", "Tail VDS - VDSAT, input CM 0.9 V"),
    ("risetrack", "input_headroom", "Input-device VDS - VDSAT, input CM 1.1 V"),
    ("core", "core_sfdr3", "SFDR3 of the core alone"),
    ("risetrack", "model_sfdr3", "Model SFDR3 against transistors"),
    ("risetrack", "feedthrough", "Hold-mode feedthrough"),
    ("risetrack", "feedthrough_mismatch", "Hold-mode feedthrough, mismatch"),
    ("risetrack", "settling", "Settling error 600 ns after the hold edge"),
    ("risetrack", "late_step_settling", "Settling error after a step late in track"),
    ("risetrack", "power", "Mean supply power"),
    ("risetrack", "powerdown", "Power-down current"),
    ("risetrack", "wakeup", "Wake-up time"),
    ("risetrack", "wakeup_ready_valid", "Differential output error from ready onward"),
    ("risetrack", "powerdown_outputs", "Margin of the outputs below vdd in power-down"),
    ("risetrack", "stability", "Phase margin"),
    ("risetrack", "mute_lag_hold", "Switch open to mute"),
    ("risetrack", "mute_lag_track", "Switch closed to unmute"),
    ("risetrack", "noise", "Input-referred noise (estimate)"),
    ("risetrack", "offset", "Offset before trim"),
    ("risetrack", "sequencer_bench", "Sequencer testbench failures"),
    ("risetrack", "sequencer_slack_slow", "Sequencer slack, slow corner"),
    ("risetrack", "sequencer_slack_fast", "Sequencer slack, fast corner"),
    ("risetrack", "sequencer_routing", "Sequencer routing violations"),
]

# what each configuration simulates, since values.csv calls a mixed netlist a schematic
NETLISTS = {
    "risetrack": "core extracted, other blocks schematic",
    "core": "core extracted",
}
# rows whose bench simulates something else than its configuration's netlists
BENCH_ROWS = {"model_sfdr3": "model against core extracted", "sequencer_bench": "RTL",
              "sequencer_slack_slow": "routed gates", "sequencer_slack_fast": "routed gates",
              "sequencer_routing": "routed gates", "switch_ron": "schematic sampler, a child of the core",
              "tail_headroom": "schematic preamp and bias", "input_headroom": "schematic preamp and bias"}


# the extracted sign-off run of each configuration, and the schematic run of make schematic
EXTRACTED = {"risetrack": "core extracted", "core": "core extracted"}
SCHEMATIC_RUN = "make schematic"

FULL_SCALE = 0.8
LSB = FULL_SCALE / 1024
QUANTISATION = LSB / math.sqrt(12)

# frame around each device, in um, for its diffusion ends, contacts and spacing
FRAME = 1.0


class DatasheetError(ValueError):
    pass


def read_values(path):
    values = {}
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise DatasheetError(f"{path}: unexpected header {reader.fieldnames}")
        for record in reader:
            value = float(record["value"])
            if not math.isfinite(value):
                raise DatasheetError(f"{path}: row {record['row']} is not finite")
            values.setdefault(record["row"], []).append((record["where"], value, record["unit"]))
    return values


def read_figure(report, name):
    figures = json.loads(Path(report).read_text())["figures"]
    if name not in figures:
        raise DatasheetError(f"{report}: no figure {name}")
    return float(figures[name])


def read_rows(config):
    """Spec rows of a configuration and of the files it includes."""
    data = tomllib.loads(config.read_text())
    rows = {}
    if "include" in data:
        rows.update(read_rows(Path(data["include"])))
    for row in data.get("spec", []):
        rows[row["name"]] = row
    return rows


def limit_text(row):
    unit = row.get("unit", "")
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    text = " and ".join(parts) + (f" {unit}" if unit else "")
    if row.get("statistic"):
        text += f" ({row['statistic']})"
    if row.get("stretch"):
        text += ", stretch"
    return text


def number(value):
    return f"{value:.4g}"


def split_entries(entries):
    """Figures of one row by corner, by mismatch sample and as statistic bounds."""
    # a row run at a parameter value reads "corner name=value"
    corners = {where: value for where, value, _ in entries if re.split(r"[ ,]", where)[0] in CORNERS and " sample " not in where and "sigma" not in where}
    samples = [value for where, value, _ in entries if " sample " in where]
    statistic = [value for where, value, _ in entries if "sigma" in where]
    return corners, samples, statistic


def statistic_count(entries):
    match = re.search(r"of (\d+) samples", entries[0][0])
    return match[1] if match else "?"


def limit_cells(row):
    return (number(row["min"]) if "min" in row else "", number(row["max"]) if "max" in row else "")


def grid_row(parameter, figure, low, typical, high, run):
    return [f"   * - {parameter}", f"     - {figure}", f"     - {low}", f"     - {typical}", f"     - {high}",
            f"     - {run}"]


def corner_cells(corners):
    return (number(min(corners.values())), number(corners["tt"]) if "tt" in corners else "",
            number(max(corners.values())))


def characteristics(values, rows, schematic, locked):
    """Results grid: the limit, then the schematic and the extracted figures of each row, each naming its run."""
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 30 22 10 10 10 18", "",
             *grid_row("Parameter", "Figure", "Min", "Typ (tt)", "Max", "Run")]
    for config, name, label in ROWS:
        row = rows[config].get(name)
        if row is None:
            raise DatasheetError(f"row {name} is not in the {config} configuration")
        entries = values[config].get(name)
        if not entries:
            raise DatasheetError(f"row {name} has no value in the {config} run")
        unit = row.get("unit", "")
        parameter = label + (f" ({unit})" if unit else "")
        low, high = limit_cells(row)
        source = "specification" if name in locked[config] else "project row"
        if row.get("stretch"):
            source += ", stretch"
        lines += grid_row(parameter, "limit", low, "", high, source)

        run = f"signoff run signoff/{config}.toml"
        corners, samples, statistic = split_entries(entries)
        if name in BENCH_ROWS:
            lines += grid_row("", BENCH_ROWS[name], *corner_cells(corners), run)
            continue

        schematic_entries = schematic.get(config, {}).get(name)
        if corners:
            if schematic_entries:
                lines += grid_row("", "schematic", *corner_cells(split_entries(schematic_entries)[0]), SCHEMATIC_RUN)
            else:
                lines += grid_row("", "schematic", "not run", "", "", SCHEMATIC_RUN)
            lines += grid_row("", EXTRACTED[config], *corner_cells(corners), run)
        if samples:
            mean, sigma = float(np.mean(samples)), float(np.std(samples, ddof=1))
            lines += grid_row("", f"{EXTRACTED[config]}, {len(samples)} samples at tt", number(min(samples)),
                              number(mean), number(max(samples)), run)
            lines += grid_row("", "mean +- 3-sigma", number(mean - 3 * sigma), number(mean),
                              number(mean + 3 * sigma), run)
        if len(statistic) == 2:
            bottom, top = sorted(statistic)
            lines += grid_row("", f"{EXTRACTED[config]}, mean +- 3-sigma of {statistic_count(entries)} samples at tt",
                              number(bottom), number((bottom + top) / 2), number(top), run)
    return lines


def function_gains(run):
    """Held gain error in % at each corner, from the function bench's own output."""
    gains = {}
    for corner in CORNERS:
        log = run / "function" / corner / "post.log"
        found = re.findall(r"^gain_error_pct = (\S+)$", log.read_text(), re.M)
        if len(found) != 1:
            raise DatasheetError(f"{log}: expected one gain_error_pct, found {len(found)}")
        gains[corner] = float(found[0])
    return gains


def snr_db(noise):
    """SNR of a full-scale sine with this input noise and 10-bit quantisation, in dB."""
    signal = FULL_SCALE / 2 / math.sqrt(2)
    return 20 * math.log10(signal / math.hypot(noise, QUANTISATION))


def enob(noise):
    return (snr_db(noise) - 1.76) / 6.02


def accuracy(values, gains):
    """Offset, gain error and noise of the sign-off run in volts and in LSB, and the ENOB that noise leaves."""
    macro = values["risetrack"]
    _, _, statistic = figures_of(macro, "offset")
    if len(statistic) != 2:
        raise DatasheetError("the offset row has no 3-sigma bounds")
    bottom, top = sorted(statistic)
    offset_mean, offset_spread = (bottom + top) / 2 * 1e-3, (top - bottom) / 2 * 1e-3
    noise, _, _ = figures_of(macro, "noise")
    noise = {corner.split(",")[0]: value * 1e-6 for corner, value in noise.items()}
    if "tt" not in noise or "tt" not in gains:
        raise DatasheetError("the run has no noise or gain at tt")
    quiet, loud = min(noise, key=noise.get), max(noise, key=noise.get)
    low, high = min(gains, key=gains.get), max(gains, key=gains.get)

    def gain_row(condition, corner):
        error = gains[corner] / 100
        return [f"   * - Held gain error, {condition}", f"     - {corner}", f"     - {gains[corner]:.2f} %",
                f"     - {error * FULL_SCALE / LSB:.1f}"]

    def noise_rows(condition, corner):
        value = noise[corner]
        return [f"   * - Input-referred noise, {condition}", f"     - {corner}", f"     - {value * 1e6:.0f} uV rms",
                f"     - {value / LSB:.2f} rms",
                f"   * - SNR and ENOB with 10-bit quantisation, {condition}", f"     - {corner}",
                f"     - {snr_db(value):.1f} dB", f"     - {enob(value):.2f} bits"]

    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 40 20 20 20", "",
             "   * - Quantity", "     - Condition", "     - Value", "     - LSB",
             "   * - LSB of a 10-bit conversion of 0.8 Vpp", "     - ", f"     - {LSB * 1e6:.2f} uV", "     - 1",
             "   * - Quantisation noise", "     - ", f"     - {QUANTISATION * 1e6:.1f} uV rms",
             f"     - {QUANTISATION / LSB:.3f} rms",
             "   * - Offset before trim, mean", f"     - {statistic_count(macro['offset'])} samples at tt",
             f"     - {offset_mean * 1e3:.2f} mV", f"     - {offset_mean / LSB:.1f}",
             "   * - Offset before trim, 3-sigma", f"     - {statistic_count(macro['offset'])} samples at tt",
             f"     - {offset_spread * 1e3:.2f} mV", f"     - {offset_spread / LSB:.1f}"]
    lines += gain_row("typical", "tt") + gain_row("lowest", low) + gain_row("highest", high)
    lines += noise_rows("typical", "tt") + noise_rows("least", quiet) + noise_rows("largest", loud)
    return lines


def at_least(value, digits=1):
    scale = 10 ** digits
    return f"{math.floor(value * scale) / scale:.{digits}f}"


def at_most(value, digits=1):
    scale = 10 ** digits
    return f"{math.ceil(value * scale) / scale:.{digits}f}"


def figures_of(values, name):
    entries = values.get(name)
    if not entries:
        raise DatasheetError(f"row {name} has no value in the run")
    return split_entries(entries)


def worst_corner(corners, low):
    where = (min if low else max)(corners, key=corners.get)
    return where.split(",")[0].split()[0], corners[where]


def features(values, rows):
    """Feature lines of the datasheet, each from the figures of the rows that it quotes."""
    macro = values["risetrack"]
    sfdr, _, _ = figures_of(macro, "sfdr3")
    undersampled, _, _ = figures_of(macro, "sfdr3_undersampled")
    _, mismatch, _ = figures_of(macro, "sfdr3_mismatch")
    feedthrough, _, _ = figures_of(macro, "feedthrough")
    _, feedthrough_mismatch, _ = figures_of(macro, "feedthrough_mismatch")
    power, _, _ = figures_of(macro, "power")
    powerdown, _, _ = figures_of(macro, "powerdown")
    wakeup, _, _ = figures_of(macro, "wakeup")
    valid, _, _ = figures_of(macro, "wakeup_ready_valid")
    if not (mismatch and feedthrough_mismatch and "tt" in power):
        raise DatasheetError("the run has no mismatch samples or no power at tt")

    lines = [f"- Hold-mode SFDR3 of {at_least(min(sfdr.values()))} dBc or more at 15/32 of fs and "
             f"{at_least(min(undersampled.values()))} dBc or more at 29/32 of fs, at every sign-off corner "
             f"with the input common mode at 1.0 V and the drawn core extracted",
             f"- Hold-mode SFDR3 of {at_least(min(mismatch))} dBc or more over {len(mismatch)} mismatch samples at tt",
             f"- Hold-mode feedthrough of {at_most(max(feedthrough.values()))} dB or less, and "
             f"{at_most(max(feedthrough_mismatch))} dB or less over {len(feedthrough_mismatch)} mismatch samples at tt",
             f"- {power['tt']:.0f} uW at 250 kS/s (tt), and {at_most(max(powerdown.values()), 0)} nA or less "
             f"in power-down with the clock running"]
    wake = f"- Wake-up from enable to a valid differential output in {at_most(max(wakeup.values()), 2)} us at most"
    if max(valid.values()) <= rows["wakeup_ready_valid"]["max"]:
        wake += ", with ready raised only once it is valid"
    lines.append(wake)

    # the window's edges, met or not
    edges = []
    for name, level in (("sfdr3_cm_low", "0.9 V"), ("sfdr3_cm_high", "1.1 V")):
        corners, _, _ = figures_of(macro, name)
        corner, value = worst_corner(corners, low=True)
        edges.append((value, level, corner, rows[name]["min"]))
    if all(value >= limit for value, _, _, limit in edges):
        lines.append(f"- Input common mode from 0.9 V to 1.1 V, with SFDR3 of "
                     f"{at_least(min(value for value, *_ in edges))} dBc or more at its edges")
    else:
        quoted = " and ".join(f"{value:.1f} dBc at {level} ({corner})" for value, level, corner, _ in edges)
        lines.append(f"- Input common mode of 0.9 V to 1.1 V not yet held: SFDR3 reads {quoted}, "
                     f"against {edges[0][3]:g} dBc")
    noise, _, _ = figures_of(macro, "noise")
    _, _, offset = figures_of(macro, "offset")
    if "tt" not in noise or len(offset) != 2:
        raise DatasheetError("the run has no noise at tt or no offset bounds")
    spread = (max(offset) - min(offset)) / 2
    lines.append(f"- {noise['tt']:.0f} uV rms of input-referred noise at tt, an ENOB of {enob(noise['tt'] * 1e-6):.2f} "
                 f"bits with 10-bit quantisation, and an offset of {spread:.1f} mV 3-sigma before trim "
                 f"({spread * 1e-3 / LSB:.0f} LSB)")
    lines.append("- 1.7 V to 1.9 V supply, -40 C to 85 C, one 1 uA reference current")
    return lines


def wakeup_events(path):
    """Enable, bias_en, clamp release, ready and valid differential output of each wake-up in a wakeup record."""
    waves = measure.read_waveforms(path, ("time", "vdiff", "clk", "enable", "ready", "bias_en", "clamp"))
    time = waves["time"]
    threshold = post.clock_threshold(waves)
    episodes = post.enable_episodes(waves, threshold)
    steady = post.steady_held_value(episodes, threshold)
    events = []
    for episode in episodes:
        rise = measure.crossings(episode["time"], episode["enable"], threshold, rising=True)[0]
        result = post.wake(episode, steady, threshold)
        bias = measure.crossings(episode["time"], episode["bias_en"], threshold, rising=True)
        release = measure.crossings(episode["time"], episode["clamp"], threshold, rising=False)
        if bias.size == 0 or release.size == 0:
            raise DatasheetError(f"{path}: bias_en never rises or clamp never falls after enable")
        track = measure.crossings(time, waves["clk"], threshold, rising=True)
        following = track[track > rise]
        events.append({
            "enable_to_track_ns": (following[0] - rise) * 1e9 if following.size else float("nan"),
            "bias_ns": (bias[0] - rise) * 1e9,
            "release_us": (release[0] - rise) * 1e6,
            "ready_us": (result.ready_time - rise) * 1e6,
            "valid_us": (result.settled_time - rise) * 1e6,
            "wakeup_us": result.seconds * 1e6,
        })
    if len(events) != 2:
        raise DatasheetError(f"{path}: {len(events)} wake-ups, the bench makes 2")
    return events


def wakeup_table(run):
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Corner", "     - Enable to next track edge",
             "     - bias_en (ns)", "     - clamp release (us)", "     - ready (us)", "     - differential output valid (us)",
             "     - wake-up (us)"]
    for corner in CORNERS:
        for event in wakeup_events(run / "wakeup" / corner / "wakeup.txt"):
            lines += [f"   * - {corner}", f"     - {event['enable_to_track_ns']:.0f} ns",
                      f"     - {event['bias_ns']:.1f}", f"     - {event['release_us']:.2f}",
                      f"     - {event['ready_us']:.2f}", f"     - {event['valid_us']:.2f}",
                      f"     - {event['wakeup_us']:.2f}"]
    return lines


def device_area(path):
    """Area of the kit devices of a netlist in um2, each with a small frame, and its subckt calls."""
    area, calls = 0.0, []
    sizes = netlist.parameters(Path(path).parent)
    for line in Path(path).read_text().splitlines():
        fields = line.split("$")[0].split()
        if not fields or not fields[0].lower().startswith("x"):
            continue
        model = fields[-1] if "=" not in fields[-1] else next(f for f in fields if f.startswith("sky130_fd_pr__"))
        params = dict(field.split("=", 1) for field in fields if "=" in field)
        if not model.startswith("sky130_fd_pr__"):
            calls.append(model)
            continue
        width, length = netlist.evaluate(params["w"], sizes), netlist.evaluate(params["l"], sizes)
        fingers = int(params.get("nf", 1))
        if "cap_mim" in model:
            area += (width + FRAME) * (length + FRAME)
        elif "res_" in model:
            area += (width + FRAME) * length
        else:
            area += (width / fingers + FRAME) * fingers * (length + FRAME)
    return area, calls


def block_area(cell):
    area, calls = device_area(Path("spice") / f"{cell}.spice")
    for call in calls:
        area += block_area(call)
    return area


def flow_area(flow):
    """Die and standard-cell area of the routed sequencer, from the flow's final DEF and report."""
    design = Path(flow) / "results" / "sky130hd" / "sequencer" / "base" / "6_final.def"
    report = Path(flow) / "logs" / "sky130hd" / "sequencer" / "base" / "6_report.log"
    text = design.read_text()
    units = re.search(r"^UNITS DISTANCE MICRONS (\d+) ;", text, re.M)
    die = re.search(r"^DIEAREA \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \) ;", text, re.M)
    cells = re.findall(r"Design area ([\d.]+) um\^2", report.read_text())
    if not (units and die and cells):
        raise DatasheetError(f"{design} or {report}: no units, die or design area")
    scale = float(units[1])
    width = (int(die[3]) - int(die[1])) / scale
    height = (int(die[4]) - int(die[2])) / scale
    return width, height, float(cells[-1])


def area_table(core_area, sequencer):
    """Drawn core and routed sequencer as measured, the other blocks scaled from their devices as the core is."""
    scale = core_area / block_area("core")
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Block", "     - Area (um2)", "     - Source"]
    lines += ["   * - core (preamp, switches, hold capacitors)", f"     - {core_area:,.0f}", "     - drawn"]
    width, height, cells = sequencer
    lines += ["   * - sequencer", f"     - {width * height:,.0f}",
              f"     - routed by the flow, {width:g} um by {height:g} um with {cells:,.0f} um2 of cells"]
    total = core_area + width * height
    for cell, count in [("buffer", 2), ("clock_driver", 1), ("bias", 1)]:
        estimate = count * block_area(cell) * scale
        total += estimate
        label = f"{cell} x {count}" if count > 1 else cell
        lines += [f"   * - {label}", f"     - {estimate:,.0f}",
                  f"     - estimate, device area times {scale:.1f} as in the drawn core"]
    lines += ["   * - total", f"     - {total:,.0f}", "     - drawn, routed and estimated parts together"]
    return lines


def replace_blocks(text, blocks, origin):
    found = {match[1] for match in MARKER.finditer(text)}
    missing = set(blocks) - found
    if missing:
        raise DatasheetError(f"no generated block named {', '.join(sorted(missing))}")

    def body(match):
        name = match[1]
        if name not in blocks:
            return match[0]
        return "\n".join([f".. begin generated {name}", f".. written by {SOURCE} from {origin}", "",
                          *blocks[name], "", f".. end generated {name}"]) + "\n"

    return MARKER.sub(body, text)


def draw_wakeup(path, output):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    waves = measure.read_waveforms(path, ("time", "vdiff", "clk", "enable", "ready", "bias_en", "clamp"))
    time = waves["time"] * 1e6
    stop = time <= 30
    figure, axes = pyplot.subplots(6, 1, sharex=True, figsize=(6.4, 4.2), dpi=100,
                                   gridspec_kw={"height_ratios": [1, 1, 1, 1, 1, 2.5]})
    for axis, name in zip(axes, ["clk", "enable", "bias_en", "clamp", "ready"]):
        axis.plot(time[stop], waves[name][stop], linewidth=0.8)
        axis.set_yticks([])
        axis.set_ylabel(name, rotation=0, ha="right", va="center", fontsize=8)
    axes[-1].plot(time[stop], waves["vdiff"][stop], linewidth=0.8)
    axes[-1].set_ylabel("outp - outn (V)", fontsize=8)
    axes[-1].set_xlabel("time (us)", fontsize=8)
    for axis in axes:
        axis.tick_params(labelsize=7)
    figure.tight_layout(h_pad=0.2)
    figure.savefig(output)
    pyplot.close(figure)


def draw_spectrum(path, output):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    waves = measure.read_waveforms(path, ("time", "vdiff", "clk"))
    samples = measure.hold_centre_samples(waves["time"], waves["clk"], waves["vdiff"], post.clock_threshold(waves),
                                          offset=post.CENTRE, skip=post.BENCHES["sfdr"][1], count=post.SFDR_POINTS)
    spectrum = measure.spectrum_db(samples)
    figure, axis = pyplot.subplots(figsize=(6.4, 2.6), dpi=100)
    axis.vlines(np.arange(spectrum.size), -160, spectrum, linewidth=2)
    axis.set_ylim(-160, 5)
    axis.set_xlabel("bin (fs / 32)", fontsize=8)
    axis.set_ylabel("dBc", fontsize=8)
    axis.annotate("third harmonic", (13, spectrum[13]), xytext=(6, spectrum[13] + 15), fontsize=7,
                  arrowprops={"arrowstyle": "->", "linewidth": 0.6})
    axis.tick_params(labelsize=7)
    axis.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output)
    pyplot.close(figure)


def draw_settling(path, output):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    waves = measure.read_waveforms(path, ("time", "vdiff", "clk"))
    time, vdiff = waves["time"], waves["vdiff"]
    intervals = measure.hold_intervals(time, waves["clk"], post.clock_threshold(waves))
    figure, axis = pyplot.subplots(figsize=(6.4, 2.6), dpi=100)
    for hold in intervals[post.BENCHES["settling"][1]:]:
        if not hold.complete:
            continue
        final = measure.value_at(time, vdiff, [hold.end - post.FINAL_LEAD])[0]
        keep = (time >= hold.start) & (time <= hold.start + 1.5e-6)
        error = np.abs(vdiff[keep] - final) / abs(final) * 100
        axis.semilogy((time[keep] - hold.start) * 1e9, np.maximum(error, 1e-5), linewidth=0.8,
                      label="rising" if final > 0 else "falling")
    axis.axhline(0.05, color="black", linewidth=0.6, linestyle="--")
    axis.axvline(600, color="black", linewidth=0.6, linestyle=":")
    axis.set_xlabel("time after the hold edge (ns)", fontsize=8)
    axis.set_ylabel("error (% of final)", fontsize=8)
    handles, labels = axis.get_legend_handles_labels()
    unique = dict(zip(labels, handles))
    axis.legend(unique.values(), unique.keys(), fontsize=7)
    axis.tick_params(labelsize=7)
    axis.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output)
    pyplot.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=SOURCE, description=__doc__)
    parser.add_argument("--run", type=Path, default=Path("build/signoff"),
                        help="folder of the signoff runs (default: build/signoff)")
    parser.add_argument("--datasheet", type=Path, default=Path("doc/datasheet.rst"))
    parser.add_argument("--figures", type=Path, default=Path("doc"))
    parser.add_argument("--flow", type=Path, default=Path("build/flow"), help="folder of the sequencer's flow run")
    parser.add_argument("--schematic", type=Path, default=Path("build/schematic"),
                        help="folder of the schematic runs of make schematic (default: build/schematic)")
    args = parser.parse_args(argv)

    try:
        values = {config: read_values(args.run / config / "spec" / "values.csv") for config in NETLISTS}
        schematic = {config: read_values(args.schematic / config / "spec" / "values.csv") for config in NETLISTS}
        rows = {config: read_rows(Path("signoff") / f"{config}.toml") for config in NETLISTS}
        locked = {config: set(read_rows(Path("signoff") / f"{config}.limits.toml")) for config in NETLISTS}
        spec = args.run / "risetrack" / "spec"
        core_area = read_figure(args.run / "core" / "report.json", "core.area_um2")
        blocks = {"features": features(values, rows["risetrack"]),
                  "characteristics": characteristics(values, rows, schematic, locked),
                  "accuracy": accuracy(values, function_gains(spec)), "wakeup": wakeup_table(spec),
                  "area": area_table(core_area, flow_area(args.flow))}
        origin = f"{args.run}/*/spec, {args.schematic}/*/spec, {args.flow} and spice/"
        text = replace_blocks(args.datasheet.read_text(), blocks, origin)
        draw_wakeup(spec / "wakeup" / "tt" / "wakeup.txt", args.figures / "wakeup_timing.png")
        draw_spectrum(spec / "sfdr" / "tt" / "sfdr.txt", args.figures / "held_spectrum.png")
        draw_settling(spec / "settling" / "tt" / "settling.txt", args.figures / "settling.png")
    except (ValueError, OSError, KeyError) as error:
        print(f"{SOURCE}: {error}", file=sys.stderr)
        return 1
    args.datasheet.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
