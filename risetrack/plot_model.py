import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from risetrack import model  # noqa: E402

SOURCE = "risetrack.plot_model, from the model bench's sweeps (model fitted to the extracted core)"


def sweep_file(folder, name):
    found = sorted(Path(folder).glob(f"spec/model/*/{name}"))
    if len(found) != 1:
        raise model.FitError(f"{folder}: expected one {name} under spec/model/, found {len(found)}")
    return found[0]


def corner_of(path):
    return path.parent.name


def draw(runs, column, label, name, doc, zone_edge=None):
    figure, axes = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    for corner, table in runs:
        axes.plot(table[column], table["sfdr3_dbc"], marker="o", markersize=3, label=corner)
    axes.axhline(60, color="grey", linestyle="--", linewidth=0.8)
    if zone_edge is not None:
        axes.axvline(zone_edge, color="grey", linestyle=":", linewidth=0.8)
    axes.set_xlabel(label)
    axes.set_ylabel("SFDR3 (dBc), model")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    figure.text(0.01, 0.01, SOURCE, fontsize=5, color="grey")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    path = Path(doc) / name
    figure.savefig(path, metadata={"Software": SOURCE})
    plt.close(figure)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m risetrack.plot_model",
                                     description="Plot the model's 1024-sample SFDR3 sweeps, one curve a corner.")
    parser.add_argument("runs", nargs="+", help="out folders of 'signoff sim ... model --out FOLDER'")
    parser.add_argument("--doc", default="doc", help="folder for the PNG files")
    args = parser.parse_args(argv)

    try:
        frequency, amplitude = [], []
        for folder in args.runs:
            path = sweep_file(folder, "model_frequency_sweep.csv")
            frequency.append((corner_of(path), model.read_sweep(path)))
            path = sweep_file(folder, "model_amplitude_sweep.csv")
            amplitude.append((corner_of(path), model.read_sweep(path)))
    except model.FitError as error:
        print(f"plot_model: {error}", file=sys.stderr)
        return 1

    for corner, table in frequency:
        table["frequency_khz"] = table["frequency_hz"] / 1e3
    written = [
        draw(frequency, "frequency_khz", "input frequency (kHz), full scale, fs 250 kHz, both zones",
             "model_sfdr3_frequency.png", args.doc, zone_edge=model.SAMPLE_RATE / 2e3),
        draw(amplitude, "amplitude_dbfs", "input amplitude (dBFS) near 117 kHz", "model_sfdr3_amplitude.png",
             args.doc),
    ]
    for path in written:
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
