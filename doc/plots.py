#!/usr/bin/env python3
# ============================================================================
# plots.py                     datasheet plots from bench run folders
# ============================================================================

import argparse
import os
import re
import sys

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import measure  # noqa: E402

FAMILY_CHARGES = (1000, 2000, 4000, 6000, 8000, 10000)
PULSE_COLUMNS  = ("time", "v(out)", "i(vamm)")
CHANNEL_NAMES  = ("time", "v(vdd)", "i(vidd)", "v(clk)", "v(rst_n)", "v(done)", "v(hit)",
                  "v(csa_out)", "i(viq)", "vth_above_ref")

WIDTH_IN  = 8.0
HEIGHT_IN = 5.0
DPI       = 100


class PlotError(Exception):
    pass


# ----------------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------------

def run_label(folder, bench):
    """Bench, corner and netlist kind of one run, from its own deck and cells."""
    cells_path = os.path.join(folder, "cells.spice")
    deck_path = os.path.join(folder, "run.sp")
    for path in (cells_path, deck_path):
        if not os.path.isfile(path):
            raise PlotError(f"{path}: missing (is {folder} a signoff run folder?)")

    with open(cells_path) as handle:
        comments = [line[1:].strip() for line in handle if line.startswith("*")]
    named = [line for line in comments if line.startswith("The cells of bench ")]
    if not named:
        raise PlotError(f"{cells_path}: no line naming the bench")
    found = named[0].split()[-1]
    if found != bench:
        raise PlotError(f"{folder}: a run of bench {found}, not {bench}")
    extracted = [line.split(",")[0] for line in comments if line.endswith("extracted by Magic")]

    with open(deck_path) as handle:
        first = handle.readline().strip()
    match = re.match(r"^\*\s*run at\s+(.+)$", first)
    if not match:
        raise PlotError(f"{deck_path}:1: no corner line: {first[:60]}")
    corner = match.group(1)

    netlists = f"{' and '.join(extracted)} extracted" if extracted else "schematic"
    return f"{bench} bench, {corner}, {netlists}"


def read_columns(path, names):
    """Columns of a wrdata file by name, after checking the header. Names
    are compared in lower case, as ngspice treats them."""
    if not os.path.isfile(path):
        raise PlotError(f"{path}: missing")
    with open(path) as handle:
        header = handle.readline().lower().split()
    missing = [name for name in names if name not in header]
    if missing:
        raise PlotError(f"{path}: no column {', '.join(missing)} (header: {' '.join(header)})")
    try:
        table = measure.read_table(path, len(header))
    except measure.MeasureError as error:
        raise PlotError(str(error))
    print(f"read {path}")
    return {name: table[header.index(name)] for name in names}


# ----------------------------------------------------------------------------
# Pulse family
# ----------------------------------------------------------------------------

def aligned_response(time, out, pulses, index, lead=100e-9):
    """One pulse's csa_out from lead before its start to the next pulse, less
    its baseline, against the time from its start."""
    base, _, _, stop = measure.pulse_response(time, out, pulses, index)
    start = pulses[index][0]
    inside = (time >= start - lead) & (time < stop)
    return time[inside] - start, out[inside] - base


def pulse_family(time, out, pulses, charges=FAMILY_CHARGES):
    family = []
    for electrons in charges:
        index = measure.nearest_pulse(pulses, electrons)
        family.append((electrons, *aligned_response(time, out, pulses, index)))
    return family


def peak_line(time, out, pulses, charges=FAMILY_CHARGES):
    """Peaks, their least-squares line and the deviation in percent of the line."""
    heights = []
    for electrons in charges:
        index = measure.nearest_pulse(pulses, electrons)
        heights.append(measure.pulse_response(time, out, pulses, index)[1])
    charges, heights = np.array(charges, dtype=float), np.array(heights)
    slope, offset = np.polyfit(charges, heights, 1)
    line = slope * charges + offset
    deviation = (heights - line) / np.abs(line) * 100

    # Held to the bench's own figure, so that the plot shows what the row judges
    figure = measure.linearity_pct(time, out, pulses, points=tuple(int(q) for q in charges))
    if abs(np.max(np.abs(deviation)) - figure) > 1e-6 * max(figure, 1.0):
        raise PlotError(f"deviation {np.max(np.abs(deviation)):.4f} % against the bench's {figure:.4f} %")
    return charges, heights, slope, offset, deviation


# ----------------------------------------------------------------------------
# Calibration sequence
# ----------------------------------------------------------------------------

def sequence_events(data):
    """Release of rst_n, done, the threshold step and the hit, in seconds."""
    time, vdd = data["time"], data["vdd"]
    release = measure.first_after(measure.logic_edges(time, data["rst_n"], vdd), 0, "rst_n release")
    done = measure.first_after(measure.logic_edges(time, data["done"], vdd), release, "done")
    step = measure.step_time(data)
    hit = measure.find_pulses(time, data["iq"])[-1][0]
    if not release < done < step < hit:
        raise PlotError(f"events out of order: release {release * 1e6:.2f} us, done {done * 1e6:.2f} us, "
                        f"step {step * 1e6:.2f} us, hit {hit * 1e6:.2f} us")
    return {"release": release, "done": done, "step": step, "hit": hit}


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def caption(figure, label, folder):
    figure.text(0.01, 0.01, f"{label}  ({os.path.normpath(folder)})", fontsize=7, color="0.35")


def save(figure, path):
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}")


def plot_family(family, label, folder, path):
    figure, axes = plt.subplots(figsize=(WIDTH_IN, HEIGHT_IN))
    colours = plt.cm.viridis(np.linspace(0.0, 0.85, len(family)))
    for (electrons, offset, rise), colour in zip(family, colours):
        axes.plot(offset * 1e6, rise * 1e3, color=colour, lw=1.2, label=f"{electrons:,} e")
    axes.set_xlim(-0.1, 2.5)
    axes.set_xlabel("Time from pulse start (us)")
    axes.set_ylabel("csa_out above baseline (mV)")
    axes.set_title("Pulse response, 10 ns charge pulses, 100 fF and 100 pA")
    axes.grid(alpha=0.3)
    axes.legend(title="Charge", frameon=False)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    caption(figure, label, folder)
    save(figure, path)


def plot_linearity(line, label, folder, path):
    charges, heights, slope, offset, deviation = line
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(WIDTH_IN, HEIGHT_IN), sharex=True,
                                          gridspec_kw={"height_ratios": (2, 1)})
    span = np.array([0, charges[-1] * 1.05])
    upper.plot(span / 1e3, (slope * span + offset) * 1e3, color="0.5", lw=1,
               label=f"least-squares line, {slope * 1e6:.2f} mV/ke")
    upper.plot(charges / 1e3, heights * 1e3, "o", color="tab:blue", label="peak")
    upper.set_ylabel("Peak above baseline (mV)")
    upper.set_title(f"Peak amplitude against charge, largest deviation {np.max(np.abs(deviation)):.2f} %")
    upper.legend(frameon=False, loc="upper left")
    upper.grid(alpha=0.3)

    lower.axhline(0, color="0.5", lw=1)
    lower.plot(charges / 1e3, deviation, "o-", color="tab:red", lw=1)
    limit = max(1.0, 1.3 * np.max(np.abs(deviation)))
    lower.set_ylim(-limit, limit)
    lower.set_xlim(span / 1e3)
    lower.set_xlabel("Charge (ke)")
    lower.set_ylabel("Deviation (%)")
    lower.grid(alpha=0.3)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    caption(figure, label, folder)
    save(figure, path)


def plot_sequence(data, events, label, folder, path):
    time = data["time"] * 1e6
    figure, (logic, amplifier, threshold) = plt.subplots(
        3, 1, figsize=(WIDTH_IN, HEIGHT_IN), sharex=True, gridspec_kw={"height_ratios": (3, 2, 1.3)})

    # Logic traces, stacked
    supply = np.max(data["vdd"])
    traces = (("clk", "clk"), ("rst_n", "rst_n"), ("done", "done"), ("hit", "hit"))
    for row, (name, text) in enumerate(reversed(traces)):
        logic.plot(time, row * 1.4 + data[name] / supply, lw=0.5 if name == "clk" else 1,
                   color="0.55" if name == "clk" else "tab:blue")
    logic.set_yticks([row * 1.4 + 0.5 for row in range(len(traces))],
                     [text for _, text in reversed(traces)])
    logic.set_ylim(-0.2, 1.4 * len(traces))
    logic.set_title("Power-up, trim search, threshold step and one 2,800 e hit")

    amplifier.plot(time, data["csa_out"], color="tab:blue", lw=1)
    amplifier.set_ylabel("csa_out (V)")
    threshold.plot(time, data["vth"] * 1e3, color="tab:red", lw=1)
    threshold.set_ylabel("VTH over vref (mV)")
    threshold.set_xlabel("Time (us)")
    threshold.set_xlim(time[0], time[-1])

    # Phases
    marks = (("release", "rst_n released"), ("done", "done"), ("step", "VTH step"), ("hit", "hit"))
    for axes in (logic, amplifier, threshold):
        axes.grid(alpha=0.3, axis="x")
        for key, _ in marks:
            axes.axvline(events[key] * 1e6, color="0.3", lw=0.7, ls="--")
    for key, text in marks:
        amplifier.annotate(text, (events[key] * 1e6, 0.08), xycoords=("data", "axes fraction"),
                           xytext=(3, 0), textcoords="offset points", fontsize=8)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    caption(figure, label, folder)
    save(figure, path)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def pulse_plots(folder, out_folder):
    label = run_label(folder, "pulse")
    columns = read_columns(os.path.join(folder, "pulse_leak.data"), PULSE_COLUMNS)
    time, out, current = (columns[name] for name in PULSE_COLUMNS)
    pulses = measure.find_pulses(time, current)
    plot_family(pulse_family(time, out, pulses), label, folder,
                os.path.join(out_folder, "pulse_family.png"))
    plot_linearity(peak_line(time, out, pulses), label, folder,
                   os.path.join(out_folder, "peak_linearity.png"))


def channel_plots(folder, out_folder):
    label = run_label(folder, "channel")
    columns = read_columns(os.path.join(folder, "channel.data"), CHANNEL_NAMES)
    data = {key: columns[name] for key, name in zip(measure.CHANNEL_COLUMNS, CHANNEL_NAMES)}
    plot_sequence(data, sequence_events(data), label, folder,
                  os.path.join(out_folder, "calibration_sequence.png"))


def main(argv):
    parser = argparse.ArgumentParser(description="Datasheet plots from bench run folders")
    parser.add_argument("pulse_run", help="run folder of the pulse bench")
    parser.add_argument("channel_run", help="run folder of the channel bench")
    parser.add_argument("--out", default=os.path.dirname(os.path.abspath(__file__)),
                        help="folder for the PNG files (default: doc)")
    arguments = parser.parse_args(argv[1:])
    for folder in (arguments.pulse_run, arguments.channel_run, arguments.out):
        if not os.path.isdir(folder):
            print(f"plots.py: {folder}: no such folder", file=sys.stderr)
            return 1
    try:
        pulse_plots(arguments.pulse_run, arguments.out)
        channel_plots(arguments.channel_run, arguments.out)
    except (PlotError, measure.MeasureError) as error:
        print(f"plots.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
