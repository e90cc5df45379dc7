import argparse
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from risetrack import measure, model, post

ROOT = Path(__file__).resolve().parent.parent
RECORDS = {"sfdr": ROOT / "benches" / "sfdr.sp", "undersampled": ROOT / "benches" / "undersampled.sp"}

LEVELS = [-0.4, -0.3, -0.2, -0.1, 0.0, 0.1, 0.2, 0.3, 0.4]
STAIRCASE = [0.1, -0.3, 0.4, -0.1, -0.4, 0.2, 0.0, 0.3, -0.2]
PROBE_FREQUENCY = model.SIGNAL_BIN / model.RECORD_POINTS * model.SAMPLE_RATE
FEEDTHROUGH_FREQUENCY = 100e3
CM = 1.0

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

# ngspice keeps going after most failures, so its log is searched for them
FAILURES = re.compile(r"^.*(error|timestep too small|singular matrix|failed|fatal|no such vector|aborted).*$",
                      re.IGNORECASE | re.MULTILINE)


class BenchError(RuntimeError):
    pass


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}")
    return {name: os.environ[name] for name in names}


# block decks

def common(env, title):
    return f"""* {title}
.include {env['SIGNOFF_HEADER']}
.include {env['SIGNOFF_NETLIST']}
.param cm={CM}

vdd vdd 0 {{vdd}}
vss vss 0 0
iref vdd ibias 1u
vbiasen bias_en 0 {{vdd}}
vclamp clamp 0 0
xbias vbn vbp vbpc vbt vref ibias bias_en clamp vdd vss bias

* buffers into the sar dac stand-in, wire loads as in the macro
xbufferp outp holdp outp vbn vbp vbpc bias_en vdd vss buffer
xbuffern outn holdn outn vbn vbp vbpc bias_en vdd vss buffer
xloadp outp vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xloadn outn vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
cwoutp outp vss 30f
cwoutn outn vss 30f
cwvbn vbn vss 30f
cwvbp vbp vss 20f
cwvbpc vbpc vss 20f
"""

# wire loads of the clock and hold nets, as in the macro
CORE_LOADS = """
cwtrack track vss 50f
cwtrackb track_b vss 50f
cwmute mute vss 50f
cwmuteb mute_b vss 50f
cwholdp holdp vss 20f
cwholdn holdn vss 20f
"""


def core_deck(env):
    vdd = float(env["SIGNOFF_VDD"])
    # every dc point of these cells takes gmin stepping, about 2 s each, so the sweeps are coarse
    lines = [common(env, "model: core at dc, in small signal and noise, switch and mute held by sources"), CORE_LOADS, f"""
vtrack track 0 {{vdd}}
vtrackb track_b 0 0
vmute mute 0 0
vmuteb mute_b 0 {{vdd}}

* differential input about cm through the source resistance of the benches
vcm common 0 {{cm}}
* vdiff is half the difference, the input sweeps and levels are halved to match
vdiff drive_p common dc 0 ac 0.5
ediff common drive_n drive_p common 1
rsourcep drive_p inp 1k
rsourcen drive_n inn 1k
xcore holdp holdn inp inn track track_b mute mute_b clamp vbt vref sense trim bias_en vdd vss core

* the cm loop is closed for the operating point, then its trim is frozen there, because the loop is
* far too slow to follow the signal and would otherwise take part in the dc transfer
rclose sense trim 1
rfreeze frozen trim 1e12
vfreeze frozen 0 0

* open switches leave the hold nodes without a dc path; 1 gohm keeps them at the track level and is far
* above the capacitors' impedance at the probe frequencies
rkeepp holdp keep 1g
rkeepn holdn keep 1g
vkeep keep 0 {0.79 * vdd}
iprobe 0 holdp dc 0 ac 0

.control
set num_threads=1
option sparse
set wr_singlescale
set wr_vecnames
rusage time

op
let trim_level = v(trim)
alter vfreeze dc=$&trim_level
alter rclose = 1e12
alter rfreeze = 1

dc vdiff -0.22 0.22 0.02
let held_diff = v(holdp) - v(holdn)
let held_cm = (v(holdp) + v(holdn)) / 2
wrdata track_dc.txt held_diff held_cm

alter vmute dc={vdd}
alter vmuteb dc=0
dc vdiff -0.2 0.2 0.05
let held_diff = v(holdp) - v(holdn)
wrdata mute_dc.txt held_diff
alter vmute dc=0
alter vmuteb dc={vdd}
"""]
    for index, level in enumerate(LEVELS):
        lines.append(f"""alter vdiff dc={level / 2}
ac lin 1 {PROBE_FREQUENCY} {PROBE_FREQUENCY}
let phase = cph(v(holdp) - v(holdn))
wrdata track_ac_{index}.txt phase
""")
    lines.append(f"""alter vdiff dc=0
noise v(holdp, holdn) vdiff dec 20 1k 1g
print onoise_total > noise_track.txt

alter vtrack dc=0
alter vtrackb dc={vdd}
alter vmute dc={vdd}
alter vmuteb dc=0
ac lin 1 {FEEDTHROUGH_FREQUENCY} {FEEDTHROUGH_FREQUENCY}
let feedthrough = mag(v(holdp) - v(holdn))
wrdata feedthrough_ac.txt feedthrough
alter vdiff acmag=0
alter iprobe acmag=1
ac lin 1 {FEEDTHROUGH_FREQUENCY} {FEEDTHROUGH_FREQUENCY}
let impedance = mag(v(holdp))
wrdata impedance_ac.txt impedance
rusage time
.endc

.end
""")
    return "".join(lines)


def pedestal_deck(env):
    # holds end just after their centre, to keep the run short
    hold = model.CENTRE + 0.2e-6
    period = model.TRACK_TIME + hold
    points_p, points_n = [], []

    def point(t, level):
        points_p.append(f"{t:.9g} {CM + level / 2:.9g}")
        points_n.append(f"{t:.9g} {CM - level / 2:.9g}")

    # each level is crossed by a ramp at the record's largest slope, once rising and once falling, so
    # that the mean of a pair gives the pedestal and their difference the instant of sampling
    point(period - 5e-9, 0.0)
    for index, (level, sign) in enumerate(model.ramp_levels(STAIRCASE), start=1):
        edge = index * period + model.TRACK_TIME
        slope = sign * model.RAMP_SLOPE
        point(index * period + 5e-9, level - slope * model.RAMP_LEAD)
        point(edge - model.RAMP_LEAD, level - slope * model.RAMP_LEAD)
        point(edge + model.RAMP_TAIL, level + slope * model.RAMP_TAIL)
        point((index + 1) * period - 5e-9, level + slope * model.RAMP_TAIL)
    stop = (1 + 2 * len(STAIRCASE)) * period
    return common(env, "model: pedestal and sampling instant of the core, ramps through a staircase of levels") + CORE_LOADS + f"""
* clock as in the benches, track first; the clock driver gives the switch and mute edges
vclk clk_drive 0 pulse({{vdd}} 0 {model.TRACK_TIME} 2n 2n {hold:.9g} {period:.9g})
rclock clk_drive clk 200
xclock track track_b mute mute_b clk bias_en vdd vss clock_driver

vinp drive_p 0 pwl(0 {CM} {' '.join(points_p)})
vinn drive_n 0 pwl(0 {CM} {' '.join(points_n)})
rsourcep drive_p inp 1k
rsourcen drive_n inn 1k
xcore holdp holdn inp inn track track_b mute mute_b clamp vbt vref sense sense bias_en vdd vss core

.control
set num_threads=1
option klu
set wr_singlescale
set wr_vecnames
save holdp holdn track
tran 5n {stop:.9g} 0 100n
let held_diff = v(holdp) - v(holdn)
let track_level = v(track)
wrdata pedestal.txt held_diff track_level
.endc

.end
"""


def buffer_deck(env):
    vdd = float(env["SIGNOFF_VDD"])
    cm = 0.79 * vdd
    at = model.STEP_AT
    return common(env, "model: hold buffers, dc transfer, differential step and noise") + f"""
vinp holdp 0 dc {cm} ac 1 pwl(0 {cm - 0.2} {at} {cm - 0.2} {at + 1e-9} {cm + 0.2})
vinn holdn 0 dc {cm} pwl(0 {cm + 0.2} {at} {cm + 0.2} {at + 1e-9} {cm - 0.2})

.control
set num_threads=1
option sparse
set wr_singlescale
set wr_vecnames
rusage time

noise v(outp) vinp dec 20 1k 1g
print onoise_total > noise_buffer.txt

dc vinp {cm - 0.3} {min(cm + 0.3, vdd - 0.02)} 0.02
let out = v(outp)
wrdata buffer_dc.txt out

tran 0.5n 2.2u
let out_diff = v(outp) - v(outn)
wrdata buffer_step.txt out_diff
rusage time
.endc

.end
"""


# the transistor record: the sfdr deck as it stands, on the cells of this run

INCLUDE = re.compile(r"^\s*\.inc(?:lude)?\s+(\S+)", re.IGNORECASE)
LIB = re.compile(r"^\s*\.lib\s+(\S+)", re.IGNORECASE)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
ENDS = re.compile(r"^\s*\.ends\b", re.IGNORECASE)
END = re.compile(r"^\s*\.end\s*$", re.IGNORECASE)


def defines(path):
    return {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", path.read_text(), re.IGNORECASE | re.MULTILINE)}


def expand(path, cells, taken, depth=0):
    """Text of a deck with its includes in place, less the files and subcircuits of the netlist's cells."""
    if depth > 10:
        raise BenchError(f"{path}: includes nest too deep")
    out = []
    skipping = None
    for line in path.read_text().replace("$ROOT", str(ROOT)).splitlines():
        if skipping:
            if ENDS.match(line):
                skipping = None
            continue
        subckt = SUBCKT.match(line)
        if subckt and subckt.group(1).lower() in cells:
            skipping = subckt.group(1)
            taken.add(subckt.group(1).lower())
            continue
        # the header brings the kit's models for the corner
        if LIB.match(line):
            if "sky130.lib.spice" not in line:
                raise BenchError(f"{path}: unexpected .lib line: {line.strip()}")
            continue
        include = INCLUDE.match(line)
        if include:
            name = os.path.expandvars(include.group(1).strip("\"'"))
            target = (path.parent / name).resolve()
            if not target.is_file():
                raise BenchError(f"{path}: included file {name} not found")
            # files outside the project, such as the kit's libraries, stay included as they are
            if not target.is_relative_to(ROOT):
                out.append(f".include {target}")
                continue
            listed = defines(target) & cells
            if listed:
                taken.update(listed)
                continue
            out.append(f"* from {target.relative_to(ROOT)}")
            out.extend(expand(target, cells, taken, depth + 1))
            continue
        out.append(line)
    return out


def transistor_deck(env, cells, deck):
    taken = set()
    lines = expand(deck, cells, taken)
    title = lines[0]
    body = [line for line in lines[1:] if not END.match(line)]
    if "core" not in taken:
        raise BenchError(f"{deck.name} does not reach the core through its includes")
    # the deck's own .param vdd is overridden by the corner's, as signoff does for plain decks
    text = "\n".join([f"{title} (model bench copy)", f".include {env['SIGNOFF_HEADER']}",
                      f".include {env['SIGNOFF_NETLIST']}"] + body + [f".param vdd={env['SIGNOFF_VDD']}", ".end", ""])
    return text, sorted(taken)


# running

def start(folder, deck_text, name):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / f"{name}.sp").write_text(deck_text)
    log = open(folder / f"{name}.log", "w")
    process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    return process, log


def finish(folder, name, process, log):
    try:
        code = process.wait()
    finally:
        log.close()
    text = (folder / f"{name}.log").read_text(errors="replace")
    failures = [line for line in FAILURES.findall(text) if "warning" not in line.lower()]
    if code != 0 or failures:
        detail = failures[0].strip() if failures else f"exit {code}"
        raise BenchError(f"{name}: ngspice failed ({detail}), see {folder / (name + '.log')}")


def figure(name, value):
    text = np.format_float_positional(value, precision=6, unique=False, fractional=False, trim="0")
    print(f"{name} = {text}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m risetrack.model_bench",
                                     description="Fit the macro model at one corner and compare its sfdr3 with the transistors.")
    parser.parse_args(argv)
    began = time.monotonic()
    record_runs = {}

    try:
        env = environment()
        directory = Path(env["SIGNOFF_DIR"])
        cells = defines(Path(env["SIGNOFF_NETLIST"]))
        needed = {"core", "buffer", "bias", "clock_driver"} - cells
        if needed:
            raise BenchError(f"the netlist lacks {', '.join(sorted(needed))}")

        # the long transistor records of both zones run beside the block runs
        record_folder = directory / "transistors"
        for name, path in RECORDS.items():
            deck, taken = transistor_deck(env, cells, path)
            record_runs[name] = start(record_folder, deck, name)
        print(f"note: transistor records from the sfdr and undersampled decks, cells from the run's netlist: "
              f"{', '.join(taken)}", file=sys.stderr)

        blocks = directory / "blocks"
        for name, text in (("core", core_deck(env)), ("buffer", buffer_deck(env)), ("pedestal", pedestal_deck(env))):
            process, log = start(blocks, text, name)
            finish(blocks, name, process, log)

        parameters = model.fit(blocks, LEVELS, PROBE_FREQUENCY, FEEDTHROUGH_FREQUENCY,
                               float(env["SIGNOFF_TEMP"]) + 273.15)
        (directory / "model_parameters.json").write_text(parameters.to_json() + "\n")

        model_sfdr3 = model.sfdr3_record_dbc(parameters)
        model_undersampled = model.undersampled_record_dbc(parameters)
        model.write_sweep(directory / "model_frequency_sweep.csv", model.frequency_sweep(parameters))
        model.write_sweep(directory / "model_amplitude_sweep.csv", model.amplitude_sweep(parameters))

        transistor = {}
        for name in RECORDS:
            finish(record_folder, name, *record_runs[name])
            run, skip = post.BENCHES[name]
            transistor[name] = run(record_folder, skip)["sfdr3_dbc"]
        transistor_sfdr3 = transistor["sfdr"]
    except (BenchError, model.FitError, measure.MeasureError, measure.WaveformError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    finally:
        # a failed block run must not leave a transistor record running
        for process, _ in record_runs.values():
            if process.poll() is None:
                process.kill()
                process.wait()

    figures = {
        "sfdr3_error_db": abs(model_sfdr3 - transistor_sfdr3),
        "model_sfdr3_dbc": model_sfdr3,
        "transistor_sfdr3_dbc": transistor_sfdr3,
        "undersampled_error_db": abs(model_undersampled - transistor["undersampled"]),
        "model_undersampled_dbc": model_undersampled,
        "transistor_undersampled_dbc": transistor["undersampled"],
        "model_gain_error_pct": model.gain_error_pct(parameters),
        "model_feedthrough_db": model.feedthrough_db(parameters),
        "model_muted_gain": parameters.muted_gain,
        "model_settling_error_pct": model.settling_error_pct(parameters),
        "model_input_noise_uvrms": model.input_noise_vrms(parameters) * 1e6,
        "model_ktc_uvrms": model.differential_ktc_vrms(parameters.hold_capacitance_f, parameters.temperature_k) * 1e6,
        "model_track_tau_ns": parameters.track_tau_s * 1e9,
        "model_aperture_square_ns_per_v2": parameters.aperture_square_s_per_v2 * 1e9,
    }
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"model bench: {name} is not finite", file=sys.stderr)
            return 1
    for name, value in figures.items():
        figure(name, value)
    print(f"note: model bench took {time.monotonic() - began:.0f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
