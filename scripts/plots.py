#!/usr/bin/env python3
"""Datasheet plots from one signoff run folder of the channel."""
import argparse
import csv
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import readings  # noqa: E402

CORNERS = ("tt", "ss", "ff")
CORNER_COLOURS = {"tt": "tab:blue", "ss": "tab:orange", "ff": "tab:green"}
FIGURE_LINE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
EXTRACTED_LINE = re.compile(r"^\*\s*(\w+), extracted by Magic\s*$", re.MULTILINE)
SAMPLE_FOLDER = re.compile(r"^ss_sample_(\d+)$")
TRIM_NAMES = ("offset_before_mv", "offset_before_q_mv", "offset_after_i_mv", "offset_after_q_mv")


def read_figures(path):
    """Every "name = number" line of a log, as lists in the order printed."""
    figures = {}
    for line in Path(path).read_text(errors="replace").splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            try:
                value = float(match[2])
            except ValueError:
                continue
            figures.setdefault(match[1], []).append(value)
    return figures


def one_figure(figures, name, path):
    values = figures.get(name, [])
    if len(values) != 1:
        raise ValueError(f"{path}: {name} printed {len(values)} times, expected once")
    if not math.isfinite(values[0]):
        raise ValueError(f"{path}: {name} is {values[0]}")
    return values[0]


def bench_figure(folder, bench, point, name, log="run.log"):
    path = Path(folder) / "spec" / bench / point / log
    return one_figure(read_figures(path), name, path)


def row_values(values_path, row):
    """A row's value at each corner from spec/values.csv."""
    found = {}
    with open(values_path, newline="") as handle:
        table = csv.DictReader(handle)
        if table.fieldnames is None or not {"row", "where", "value"} <= set(table.fieldnames):
            raise ValueError(f"{values_path}: no row, where and value columns")
        for entry in table:
            if entry["row"] == row and entry["where"] in CORNERS:
                found[entry["where"]] = float(entry["value"])
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise ValueError(f"{values_path}: row {row} has no value at {', '.join(missing)}")
    return found


def netlist_label(cell_files):
    """Which blocks the runs simulated from an extraction, from the cells that signoff wrote for them."""
    paths = list(cell_files)
    if not paths:
        raise ValueError("no cells.spice to tell the netlist")
    extracted = set()
    for path in paths:
        extracted |= set(EXTRACTED_LINE.findall(Path(path).read_text(errors="replace")))
    if not extracted:
        return "schematic"
    return f"{', '.join(sorted(extracted))} extracted, other blocks schematic"


def step_fraction(values):
    """Each reading as a share of the step from the first reading to the last."""
    if len(values) < 2 or values[-1] == values[0]:
        raise ValueError("a step response needs two different end readings")
    step = values[-1] - values[0]
    return [(value - values[0]) / step for value in values]


def trim_offsets(folder):
    """Offsets before and after trim of each sample, in sample order."""
    samples = []
    for path in sorted((Path(folder) / "spec" / "trim").iterdir()):
        match = SAMPLE_FOLDER.match(path.name)
        if match:
            figures = read_figures(path / "run.log")
            samples.append((int(match[1]), *(one_figure(figures, name, path / "run.log") for name in TRIM_NAMES)))
    if not samples:
        raise ValueError(f"{folder}: no trim samples")
    samples.sort()
    numbers = [sample[0] for sample in samples]
    if numbers != list(range(1, len(numbers) + 1)):
        raise ValueError(f"{folder}: trim samples are not numbered 1 to {len(numbers)}")
    return samples


def within_limit(samples, limit_mv=2.0):
    """Samples whose I and Q both end within the limit after trim."""
    return sum(1 for sample in samples if abs(sample[3]) <= limit_mv and abs(sample[4]) <= limit_mv)


def cell_files(folder, bench):
    return sorted((Path(folder) / "spec" / bench).glob("*/cells.spice"))


def plot_magnitude(plt, folder, title):
    figure, axes = plt.subplots(figsize=(5.5, 3.6))
    for corner in CORNERS:
        magnitudes = [bench_figure(folder, "magnitude", corner, f"mag_{level}_mv", "post.log") for level in ("20n", "500n")]
        axes.plot([20, 500], magnitudes, "o-", color=CORNER_COLOURS[corner], label=corner)
    axes.axhline(30, color="black", linestyle="--", linewidth=1, label="limit 30 mV")
    axes.set_xscale("log")
    axes.set_xticks([20, 50, 100, 200, 500], ["20", "50", "100", "200", "500"])
    axes.set_xticks([], minor=True)
    axes.set_xlabel("DC photocurrent (nA)")
    axes.set_ylabel("magnitude at 1.5% depth (mV)")
    axes.set_ylim(0, None)
    axes.legend(fontsize=8)
    axes.set_title(f"Magnitude against DC light\n{title(cell_files(folder, 'magnitude'))}", fontsize=9)
    figure.tight_layout()
    return figure


def plot_settling(plt, folder, title):
    figure, axes = plt.subplots(figsize=(5.5, 3.6))
    for corner in CORNERS:
        log = Path(folder) / "spec" / "settling" / corner / "run.log"
        values = [row[1] for row in readings.settling_rows_from_log(log)]
        cycles = int(bench_figure(folder, "settling", corner, "cycles_5pct", "post.log"))
        axes.plot(range(len(values)), step_fraction(values), color=CORNER_COLOURS[corner],
                  linewidth=1.2, label=f"{corner}: {cycles} cycles")
        axes.axvline(cycles, color=CORNER_COLOURS[corner], linestyle=":", linewidth=1)
    axes.axhspan(0.95, 1.05, color="grey", alpha=0.2, label="within 5%")
    axes.set_xlabel("LO cycle after the modulation starts")
    axes.set_ylabel("I, share of its step")
    axes.legend(fontsize=8, loc="lower right")
    axes.set_title(f"Settling of I to 5%\n{title(cell_files(folder, 'settling'))}", fontsize=9)
    figure.tight_layout()
    return figure


def plot_trim(plt, folder, title):
    samples = trim_offsets(folder)
    numbers = [sample[0] for sample in samples]
    figure, axes = plt.subplots(figsize=(6.0, 3.6))
    axes.plot(numbers, [sample[1] for sample in samples], "o", markersize=3, color="tab:grey", label="I before")
    axes.plot(numbers, [sample[2] for sample in samples], "s", markersize=3, color="tab:brown", label="Q before")
    axes.plot(numbers, [sample[3] for sample in samples], "o", markersize=4, color="tab:blue", label="I after")
    axes.plot(numbers, [sample[4] for sample in samples], "s", markersize=4, color="tab:red", label="Q after")
    axes.axhspan(-2, 2, color="tab:green", alpha=0.15, label="within 2 mV")
    axes.axhline(0, color="black", linewidth=0.5)
    axes.set_xlabel("mismatch sample at ss, 1.62 V, 0 C")
    axes.set_ylabel("output offset from VREF (mV)")
    axes.legend(fontsize=7, ncol=5, loc="upper center", bbox_to_anchor=(0.5, -0.2))
    count = within_limit(samples)
    axes.set_title(f"Offset before and after trim, {count} of {len(samples)} within 2 mV\n"
                   f"{title(cell_files(folder, 'trim'))}", fontsize=9)
    figure.subplots_adjust(bottom=0.3)
    return figure


def plot_amplifier(plt, folder, title):
    values_path = Path(folder) / "spec" / "values.csv"
    closed_loop = {corner: bench_figure(folder, "amp_loop", corner, "gain_db") for corner in CORNERS}
    open_loop = row_values(values_path, "ota_gain")
    corner_hz = row_values(values_path, "highpass_corner")
    margin = row_values(values_path, "amplifier_phase_margin")
    positions = range(len(CORNERS))
    colours = [CORNER_COLOURS[corner] for corner in CORNERS]

    figure, (gain_axes, corner_axes, margin_axes) = plt.subplots(1, 3, figsize=(7.5, 3.2))
    width = 0.38
    gain_axes.bar([p - width / 2 for p in positions], [open_loop[c] for c in CORNERS], width,
                  color=colours, alpha=0.5, label="OTA open loop")
    gain_axes.bar([p + width / 2 for p in positions], [closed_loop[c] for c in CORNERS], width,
                  color=colours, label="amplifier")
    gain_axes.axhline(60, color="black", linestyle="--", linewidth=1, label="OTA limit")
    gain_axes.set_ylabel("gain (dB)")
    gain_axes.legend(fontsize=7, loc="lower right")

    corner_axes.bar(positions, [corner_hz[c] for c in CORNERS], color=colours)
    corner_axes.axhline(2, color="black", linestyle="--", linewidth=1)
    corner_axes.axhline(200, color="black", linestyle="--", linewidth=1)
    corner_axes.set_yscale("log")
    corner_axes.set_ylabel("high-pass corner (Hz)")

    margin_axes.bar(positions, [margin[c] for c in CORNERS], color=colours)
    margin_axes.axhline(50, color="black", linestyle="--", linewidth=1)
    margin_axes.set_ylabel("phase margin (deg)")

    for axes in (gain_axes, corner_axes, margin_axes):
        axes.set_xticks(list(positions), CORNERS)
    cells = cell_files(folder, "amp_loop") + cell_files(folder, "ota")
    figure.suptitle(f"Amplifier by corner, dashed lines are the limits\n{title(cells)}", fontsize=9)
    figure.tight_layout()
    return figure


PLOTS = {"magnitude": plot_magnitude, "settling": plot_settling,
         "trim_offset": plot_trim, "amplifier": plot_amplifier}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="signoff run folder, holding spec/values.csv and the benches' logs")
    parser.add_argument("--run", required=True, help="words that name the run in every title")
    parser.add_argument("--out", default="doc", help="folder for the PNGs")
    arguments = parser.parse_args(argv)

    folder, out = Path(arguments.folder), Path(arguments.out)
    if not (folder / "spec" / "values.csv").is_file():
        raise SystemExit(f"plots: {folder} has no spec/values.csv")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    out.mkdir(parents=True, exist_ok=True)

    def title(cells):
        return f"{arguments.run}, {netlist_label(cells)}"

    for name, plot in PLOTS.items():
        figure = plot(plt, folder, title)
        path = out / f"datasheet_{name}.png"
        figure.savefig(path, dpi=90)
        plt.close(figure)
        print(f"{path}: {path.stat().st_size // 1024} kB")


if __name__ == "__main__":
    main()
