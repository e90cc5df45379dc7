import argparse
import math
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from risetrack import netlist

ROOT = Path(__file__).resolve().parent.parent
SPICE = ROOT / "spice"
HARNESS = ROOT / "benches" / "harness.spice"
SIZES = netlist.parameters(SPICE)
CONFIG = ROOT / "signoff" / "risetrack.toml"
PREFIX = "xbench.xdut"
STOP = 3e-6
HOLD_EDGE = 1e-6
CENTRE = 1.5e-6
JOBS = 2

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

# kit matching constants (models_global.spice), per device, over sqrt(w l mult) in um
THRESHOLD_SIGMA = {
    "nfet_01v8": 3.356e-3,
    "nfet_01v8_lvt": 5.456e-3,
    "pfet_01v8": 5.856e-3,
}
BODY_SIGMA = {"res_high_po": 2.06e-2}
HEAD_SIGMA = 6.3e-2
MIM_SIGMA = 4.7e-3

# first match wins; paths are below the analog level
GROUPS = (
    ("bleeds, trimmed part", r"xcore\.xpreamp\.xbleed(a|b)"),
    ("bleeds, fixed part", r"xcore\.xpreamp\.xbleedfixed(a|b)"),
    ("cm pair and bleed mirrors", r"xcore\.xpreamp\.x(cm|bleeddiode|bleedoff|bleedref|bleedfixed|senseoff|sensecap)"),
    ("cm sense resistors", r"xcore\.xpreamp\.xsense"),
    ("preamp input pairs", r"xcore\.xpreamp\.x(a|b)\.xin"),
    ("preamp tails", r"xcore\.xpreamp\.x(a|b)\.xtail"),
    ("RE", r"xcore\.xpreamp\.x(a|b)\.xre"),
    ("RL", r"xcore\.xpreamp\.xrl"),
    ("cascodes", r"xcore\.xpreamp\.xcas"),
    ("quad", r"xcore\.xpreamp\.x(straight|cross)"),
    ("TG, dummies, hold capacitors", r"xcore\.xsampler\.x(sw|dum|hold)"),
    ("sampler clamp", r"xcore\.xsampler\."),
    ("buffer input pairs", r"xbuffer(p|n)\.xin"),
    ("buffer source bias", r"xbuffer(p|n)\.xsource(sink|diode|off)"),
    ("buffer folding sources", r"xbuffer(p|n)\.xsource"),
    ("buffer tails", r"xbuffer(p|n)\.xtail"),
    ("buffer cascodes", r"xbuffer(p|n)\.xcasc"),
    ("buffer mirror loads", r"xbuffer(p|n)\.xmirror"),
    ("buffer output stages", r"xbuffer(p|n)\.x(drive|sink|null|off)"),
    ("bias mirrors", r"xbias\."),
    ("clock driver", r"xclock\."),
)


@dataclass
class Element:
    path: str
    kind: str
    model: str
    width: float
    length: float
    mult: float = 1.0

    @property
    def group(self):
        for name, pattern in GROUPS:
            if re.match(pattern, self.path):
                return name
        return "other"

    @property
    def vector(self):
        full = f"{PREFIX}.{self.path}"
        if self.kind == "mos":
            return f"@m.{full}.msky130_fd_pr__{self.model}[delvto]"
        if self.kind == "body":
            return f"@r.{full}.rbody[resistance]"
        if self.kind == "head":
            return f"@r.{full}.rhead[resistance]"
        return f"@c.{full}.c1[capacitance]"

    @property
    def label(self):
        return self.path if self.kind in ("mos", "body", "mim") else f"{self.path} (head)"

    @property
    def sigma(self):
        # threshold in V; resistors and capacitors relative
        area = self.width * self.length * self.mult
        if self.kind == "mos":
            sigma = THRESHOLD_SIGMA[self.model] / math.sqrt(area)
            if self.model == "nfet_01v8":
                # the kit scales this model's whole threshold shift, mismatch included, by its geometry terms
                sigma *= ((0.008 * 8 / self.length + 0.992) * (0.035 * 7 / self.width + 0.965)
                          * (0.001 * 56 / area + 0.999))
            return sigma
        if self.kind == "body":
            return BODY_SIGMA[self.model] / math.sqrt(area)
        if self.kind == "head":
            return HEAD_SIGMA / math.sqrt(self.width * self.mult)
        return MIM_SIGMA / math.sqrt(area)


def strip(line):
    return line.split("$", 1)[0].strip()


def read_subcircuits(paths):
    subcircuits = {}
    current = None
    for path in paths:
        for raw in Path(path).read_text().splitlines():
            line = strip(raw)
            if not line or line.startswith("*"):
                continue
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = subcircuits.setdefault(words[1], [])
            elif keyword == ".ends":
                current = None
            elif current is not None and keyword.startswith("x"):
                current.append(words)
    return subcircuits


def parameters(words):
    values = {}
    for word in words:
        if "=" in word:
            key, value = word.split("=", 1)
            values[key.lower()] = value
    return values


def flatten(subcircuits, cell, prefix=""):
    elements = []
    for words in subcircuits[cell]:
        name = words[0].lower()
        positional = [word for word in words[1:] if "=" not in word]
        master = positional[-1]
        path = f"{prefix}{name}"
        if master in subcircuits:
            elements += flatten(subcircuits, master, path + ".")
            continue
        if not master.startswith("sky130_fd_pr__"):
            raise ValueError(f"{path}: unknown master {master}")
        model = master[len("sky130_fd_pr__"):]
        values = parameters(words)
        width, length = netlist.evaluate(values["w"], SIZES), netlist.evaluate(values["l"], SIZES)
        mult = float(values.get("mult", values.get("m", 1)))
        if model in THRESHOLD_SIGMA:
            elements.append(Element(path, "mos", model, width, length, mult))
        elif model in BODY_SIGMA:
            elements.append(Element(path, "body", model, width, length, mult))
            elements.append(Element(path, "head", model, width, length, mult))
        elif model.startswith("cap_mim"):
            # only the hold capacitors carry a charge that depends on their value at dc
            if re.search(r"xsampler\.xhold", path):
                elements.append(Element(path, "mim", model, width, length, mult))
        else:
            raise ValueError(f"{path}: no mismatch rule for {model}")
    return elements


def spice_options():
    with open(CONFIG, "rb") as handle:
        return tomllib.load(handle)["spice"]["options"]


def kit_library():
    return Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"


def header(title):
    # the offset bench's sources; one hold period is enough, because the operating point starts
    # in track at its steady state and the first hold holds what the fourth does
    return f"""* {title}
.lib {kit_library()} tt
.include {HARNESS}
.option {spice_options()}
.param vdd=1.8
.param cm=1.0
vdd vdd 0 {{vdd}}
vddref vdd_ref 0 {{vdd}}
vss vss 0 0
vibias ref_out ibias 0
vclk clk_drive 0 pulse({{vdd}} 0 {HOLD_EDGE:g} 2n 2n 3u 4u)
vbias bias_drive 0 {{vdd}}
vclamp clamp_drive 0 0
vin drive 0 {{cm}}
xbench vdd vdd_ref vss drive drive clk_drive bias_drive clamp_drive outp outn ibias ref_out harness_analog
"""


def held(tag):
    return [
        f"tran 5n {STOP:g}",
        "let vdiff = v(outp) - v(outn)",
        f"meas tran held_{tag} find vdiff at={HOLD_EDGE + CENTRE:g}",
    ]


def probe_deck(elements, title):
    lines = [header(title), ".control", "set num_threads=1", "op"]
    lines += [f"print {element.vector}" for element in elements]
    lines += ["echo breakdown done", ".endc", ".end", ""]
    return "\n".join(lines)


def probed(log, elements):
    values = []
    for element in elements:
        match = re.search(re.escape(element.vector) + r"\s*=\s*(\S+)", log, re.IGNORECASE)
        if match is None:
            raise RuntimeError(f"{element.vector} not in the log")
        values.append(float(match.group(1)))
    return np.array(values)


def shift_deck(elements, nominals, title):
    lines = [header(title), ".control", "set num_threads=1", "save outp outn"]
    lines += held("nominal")
    for index, (element, nominal) in enumerate(zip(elements, nominals)):
        if element.kind == "mos":
            shifted = nominal + element.sigma
        else:
            shifted = nominal * (1 + element.sigma)
        lines.append(f"alter {element.vector} = {shifted:.9e}")
        lines += held(f"e{index}")
        lines.append(f"alter {element.vector} = {nominal:.9e}")
    lines += ["echo breakdown done", ".endc", ".end", ""]
    return "\n".join(lines)


def run(deck, folder, stem):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / f"{stem}.sp").write_text(deck)
    process = subprocess.run(["ngspice", "-b", f"{stem}.sp"], cwd=folder, capture_output=True, text=True)
    log = process.stdout + process.stderr
    (folder / f"{stem}.log").write_text(log)
    if process.returncode != 0 or "breakdown done" not in log:
        raise RuntimeError(f"{stem}: ngspice failed, see {folder / stem}.log")
    return log


def measured(log, name):
    match = re.search(rf"^{name}\s*=\s*(\S+)", log, re.MULTILINE)
    if match is None:
        raise RuntimeError(f"{name} not in the log")
    return float(match.group(1))


def sensitivities(elements, folder):
    nominals = probed(run(probe_deck(elements, "offset breakdown, nominal values"), folder, "nominal"), elements)
    chunks = [list(range(start, len(elements), JOBS)) for start in range(JOBS)]
    decks = [shift_deck([elements[index] for index in chunk], nominals[chunk], f"offset breakdown, part {number}")
             for number, chunk in enumerate(chunks)]
    with ThreadPoolExecutor(JOBS) as pool:
        logs = list(pool.map(lambda item: run(item[1], folder, f"shift{item[0]}"), enumerate(decks)))

    result = np.zeros(len(elements))
    for chunk, log in zip(chunks, logs):
        base = measured(log, "held_nominal")
        for position, index in enumerate(chunk):
            result[index] = (measured(log, f"held_e{position}") - base) * 1e3
    return base * 1e3, result, nominals


def draws_deck(sample_deck, elements):
    # the sample's deck includes its cells by a relative path
    text = sample_deck.read_text().replace(".include cells.spice", f".include {sample_deck.parent.resolve() / 'cells.spice'}")
    start = text.index(".control")
    end = text.index(".endc") + len(".endc")
    probes = [".control", "set num_threads=1", "op"]
    probes += [f"print {element.vector}" for element in elements]
    probes += ["echo breakdown done", ".endc"]
    return text[:start] + "\n".join(probes) + text[end:]


def sample_draws(elements, nominals, sample_folder, folder):
    samples = sorted(Path(sample_folder).glob("*_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not samples:
        raise RuntimeError(f"no sample folders in {sample_folder}")

    def one(sample):
        log = (sample / "run.log").read_text()
        offset = float(re.search(r"^offset_mv\s*=\s*(\S+)", log, re.MULTILINE).group(1))
        values = probed(run(draws_deck(sample / "run.sp", elements), folder / sample.name, "draws"), elements)
        return offset, values

    with ThreadPoolExecutor(JOBS) as pool:
        results = list(pool.map(one, samples))

    offsets = np.array([offset for offset, _ in results])
    normalised = np.zeros((len(samples), len(elements)))
    for row, (_, values) in enumerate(results):
        for column, (element, value) in enumerate(zip(elements, values)):
            if element.kind == "mos":
                normalised[row, column] = (value - nominals[column]) / element.sigma
            else:
                normalised[row, column] = (value / nominals[column] - 1) / element.sigma
    return [sample.name for sample in samples], offsets, normalised


def group_table(elements, shifts):
    names = [name for name, _ in GROUPS] + ["other"]
    rows = []
    for name in names:
        members = [index for index, element in enumerate(elements) if element.group == name]
        if not members:
            continue
        sigma = math.sqrt(sum(shifts[index] ** 2 for index in members))
        largest = max(members, key=lambda index: abs(shifts[index]))
        rows.append((name, len(members), 3 * sigma, elements[largest].label, shifts[largest]))
    return sorted(rows, key=lambda row: -row[2])


def report(elements, base, shifts, draws):
    lines = [f"nominal held offset {base:+.3f} mV, mismatch off", "",
             f"{'group':32s} {'elements':>8s} {'3-sigma mV':>10s}  largest element (mV per sigma)"]
    rows = group_table(elements, shifts)
    for name, count, three_sigma, label, value in rows:
        lines.append(f"{name:32s} {count:8d} {three_sigma:10.2f}  {label} ({value:+.3f})")
    total = 3 * math.sqrt(float(np.sum(shifts ** 2)))
    lines.append(f"{'total':32s} {len(elements):8d} {total:10.2f}")

    if draws is not None:
        names, offsets, normalised = draws
        predicted = base + normalised @ shifts
        correlation = float(np.corrcoef(offsets, predicted)[0, 1])
        lines += ["", f"{len(names)} samples: simulated mean {np.mean(offsets):+.2f} mV, 3-sigma "
                  f"{3 * np.std(offsets, ddof=1):.2f} mV; predicted mean {np.mean(predicted):+.2f} mV, "
                  f"3-sigma {3 * np.std(predicted, ddof=1):.2f} mV; correlation {correlation:.4f}", "",
                  f"{'group':32s} {'3-sigma of its share over the samples, mV':>10s}"]
        for name, *_ in rows:
            members = [index for index, element in enumerate(elements) if element.group == name]
            share = normalised[:, members] @ shifts[members]
            lines.append(f"{name:32s} {3 * np.std(share, ddof=1):10.2f}")
        lines += ["", f"{'sample':16s} {'simulated mV':>12s} {'predicted mV':>12s}"]
        for name, offset, guess in zip(names, offsets, predicted):
            lines.append(f"{name:16s} {offset:12.3f} {guess:12.3f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="held offset at tt by device group, schematic core")
    parser.add_argument("--out", default=str(ROOT / "build" / "offset_breakdown"))
    parser.add_argument("--samples", help="signoff sample folders of the offset bench (spec/offset) to check against")
    options = parser.parse_args(argv)
    folder = Path(options.out)

    subcircuits = read_subcircuits(sorted(SPICE.glob("*.spice")))
    elements = flatten(subcircuits, "analog")
    base, shifts, nominals = sensitivities(elements, folder)
    draws = sample_draws(elements, nominals, options.samples, folder / "draws") if options.samples else None

    text = report(elements, base, shifts, draws)
    per_element = "\n".join(f"{element.group}\t{element.label}\t{element.sigma:.4e}\t{shift:+.4f}"
                            for element, shift in zip(elements, shifts))
    (folder / "table.txt").write_text(text + "\n")
    (folder / "elements.tsv").write_text("group\telement\tsigma\tmv_per_sigma\n" + per_element + "\n")
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
