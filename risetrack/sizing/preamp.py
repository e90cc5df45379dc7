import os
import sys
from pathlib import Path

import numpy as np

from .spice import CORNERS, SimulationError, main_wrapper, read_wrdata, run, write_table

SPICE = Path(__file__).resolve().parents[2] / "spice"
BLOCKS = ("transconductor", "preamp", "sampler", "core", "bias")
INPUT_CM_V = 1.0
SWEEP_V = 0.44
STEP_V = 0.01
AMPLITUDE_V = 0.4
POINTS = 1024
TONE_BIN = 15

# resistor and capacitor corners as the sign-off applies them
RESCAP = {"tt": ("typical", "nom"), "ss": ("high", "high"), "ff": ("low", "low")}

INPUT = "@m.xcore.xpreamp.{transconductor}.{device}.msky130_fd_pr__nfet_01v8_lvt[{quantity}]"
PROBES = {f"{quantity}_{transconductor}": INPUT.format(transconductor=transconductor, device="xinp", quantity=quantity)
          for transconductor in ("xa", "xb") for quantity in ("vds", "vdsat")}
COLUMNS = ("corner", "gain", "hd3_dbc", "hd5_dbc", "output_cm_v", "input_vds_v", "input_vdsat_v", "input_margin_v")


def header(corner):
    combined = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.tech" / "combined"
    if not combined.is_dir():
        raise SimulationError(f"model folder not found: {combined}")
    resistor, parameter = RESCAP[corner.section]
    files = [f"continuous/parameters_fet_{corner.section}.spice", f"continuous/parameters_res_{parameter}.spice",
             f"continuous/parameters_cap_{parameter}.spice", "continuous/models_global.spice",
             "continuous/models_fet.spice", "continuous/models_bjt.spice", "continuous/models_diodes.spice",
             "continuous/models_resistors.spice", "continuous/models_capacitors.spice",
             f"corners/{corner.section}.spice", f"corners/{corner.section}/specialized_cells.spice",
             f"rescap/res_{resistor}__cap_{resistor}.spice", f"rescap/res_{resistor}__cap_{resistor}__lin.spice"]
    lines = [f"* preamp transfer at {corner.name}"]
    lines += [f".param {name}={value}" for name, value in (("MC_MM_SWITCH", 0), ("MC_PR_SWITCH", 0),
                                                            ("corner_factor", 1), ("process_mc_factor", 1),
                                                            ("mismatch_factor", 1))]
    lines += [f".include {combined / name}" for name in files]
    lines += [".option reltol=1e-4 vntol=1e-8 abstol=1e-14", f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    return lines


def cells():
    lines = []
    for block in BLOCKS:
        text = (SPICE / f"{block}.spice").read_text()
        lines += [line for line in text.splitlines() if not line.lower().startswith(".include")]
    return lines


def build(corner):
    # track state: switch closed, quad straight, cm loop closed at the core pins
    body = header(corner) + cells() + [
        "vdd vdd 0 {vdd}",
        "vss vss 0 0",
        "iref vdd ibias 1u",
        "venable bias_en 0 {vdd}",
        "xbias vbn vbp vbpc vbt vref ibias bias_en clamp vdd vss bias",
        "vdifference difference 0 0",
        f"einp inp 0 vol='{INPUT_CM_V} + v(difference) / 2'",
        f"einn inn 0 vol='{INPUT_CM_V} - v(difference) / 2'",
        "xcore holdp holdn inp inn track track_b mute mute_b clamp vbt vref sense sense bias_en vdd vss core",
        "vtrack track 0 {vdd}",
        "vtrackb track_b 0 0",
        "vmute mute 0 0",
        "vmuteb mute_b 0 {vdd}",
        "vclamp clamp 0 0",
    ]
    vectors = ["v(holdp)", "v(holdn)"] + list(PROBES.values())
    control = [f"save {' '.join(vectors)}", f"dc vdifference {-SWEEP_V} {SWEEP_V} {STEP_V}",
               f"wrdata preamp.dat {' '.join(vectors)}"]
    lines = [body[0]] + body[1:] + [".control", "set wr_singlescale", "set wr_vecnames"] + control
    lines += ["echo sizing run complete", ".endc", ".end", ""]
    return "\n".join(lines), vectors


def harmonics(difference, output):
    # static harmonics of a full-scale tone passed through the dc transfer
    phase = 2 * np.pi * TONE_BIN * np.arange(POINTS) / POINTS
    tone = np.interp(AMPLITUDE_V * np.sin(phase), difference, output)
    spectrum = np.abs(np.fft.rfft(tone))
    return (20 * np.log10(spectrum[3 * TONE_BIN] / spectrum[TONE_BIN]),
            20 * np.log10(spectrum[5 * TONE_BIN] / spectrum[TONE_BIN]))


def characterise(corner, workdir):
    text, vectors = build(corner)
    run(text, Path(workdir) / corner.name, "preamp")
    data = read_wrdata(Path(workdir) / corner.name / "preamp.dat", vectors)
    difference = data["scale"]
    output = data["v(holdp)"] - data["v(holdn)"]
    inside = np.abs(difference) <= AMPLITUDE_V + 1e-9
    gain = np.polyfit(difference[inside], output[inside], 1)[0]
    hd3, hd5 = harmonics(difference, output)

    # at the top of the range the positive input device of each transconductor carries the most current
    top = int(np.argmin(np.abs(difference - AMPLITUDE_V)))
    middle = int(np.argmin(np.abs(difference)))
    margins = {name: data[PROBES[f"vds_{name}"]][top] - data[PROBES[f"vdsat_{name}"]][top] for name in ("xa", "xb")}
    worst = min(margins, key=margins.get)
    vds = data[PROBES[f"vds_{worst}"]][top]
    vdsat = data[PROBES[f"vdsat_{worst}"]][top]
    cm = (data["v(holdp)"][middle] + data["v(holdn)"][middle]) / 2
    return (corner.name, gain, hd3, hd5, cm, vds, vdsat, vds - vdsat)


def generate(out, workdir):
    rows = [characterise(corner, workdir) for corner in CORNERS]
    write_table(Path(out) / "preamp.csv", "preamp", COLUMNS, rows)
    return rows


def body(out, workdir):
    for row in generate(out, workdir):
        print("  ".join(f"{name}={value:.4g}" if not isinstance(value, str) else f"{name}={value}"
                        for name, value in zip(COLUMNS, row)))


if __name__ == "__main__":
    sys.exit(main_wrapper(body, "dc transfer of the preamp in track, all corners"))
