#!/usr/bin/env python3
# ============================================================================
# plot_datasheet.py  datasheet plots from the model and sign-off runs
# ============================================================================
"""Usage: plot_datasheet.py MODEL_RUNS VALUES_CSV OUT_DIR

MODEL_RUNS holds one folder a corner from ``make model-params``, and
VALUES_CSV is the values.csv of ``signoff run signoff/asdm.toml``.
"""

import csv
import math
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.lines import Line2D
import numpy as np

CORNERS = ("tt", "ss_cold", "ff_hot")
COLORS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "asdm.limits.toml"

# The model bench averages y over 1 ms frames of a 10 Hz tone, and judges
# 0.5 Hz to 30 Hz.
FRAME_S = 1e-3
TONE_HZ = 10.0
BAND_HZ = (0.5, 30.0)

SIZE = (6.0, 4.0)
DPI = 100


class InputError(Exception):
    pass


# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------

def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise InputError(f"{path}: cannot read ({error.strerror})")


def number(text, path, line_number):
    try:
        value = float(text)
    except ValueError:
        raise InputError(f"{path} line {line_number}: '{text}' is not a number")
    if not math.isfinite(value):
        raise InputError(f"{path} line {line_number}: '{text}' is not finite")
    return value


def read_table(path, width):
    """Rows of width numbers, '#' lines skipped."""
    rows = []
    for line_number, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = line.split()
        if len(fields) != width:
            raise InputError(f"{path} line {line_number}: {len(fields)} fields, not {width}")
        rows.append([number(field, path, line_number) for field in fields])
    if not rows:
        raise InputError(f"{path}: no data")
    return rows


def code(value, path, name):
    if value != int(value) or value < 0:
        raise InputError(f"{path}: {name} {value} is not a code")
    return int(value)


def read_points(path):
    """{(freq, bal): {vin_mv: (duty_tr, khz_tr, duty_model, khz_model)}}"""
    points = {}
    for row in read_table(path, 7):
        pair = (code(row[0], path, "FREQ"), code(row[1], path, "BAL"))
        points.setdefault(pair, {})[row[2]] = tuple(row[3:])
    for values in points.values():
        for duty_tr, _, duty_model, _ in values.values():
            for duty in (duty_tr, duty_model):
                if not 0.0 < duty < 1.0:
                    raise InputError(f"{path}: duty {duty} outside 0 to 1")
    return points


def read_curve(path):
    text = read_text(path)
    match = re.search(r"^#.*\bFREQ (\d+), BAL (\d+)\s*$", text, re.MULTILINE)
    if not match:
        raise InputError(f"{path}: no 'FREQ n, BAL n' in its header")
    rows = read_table(path, 3)
    if len(rows) < 2:
        raise InputError(f"{path}: {len(rows)} point, too few for a curve")
    columns = np.array(rows).T
    if np.any(np.diff(columns[0]) <= 0):
        raise InputError(f"{path}: inputs do not rise")
    return (int(match.group(1)), int(match.group(2))), columns


def read_frames(path):
    frames = np.array([row[0] for row in read_table(path, 1)])
    tone_bin = len(frames) * FRAME_S * TONE_HZ
    if abs(tone_bin - round(tone_bin)) > 1e-9 or len(frames) * FRAME_S * BAND_HZ[0] < 1.0:
        raise InputError(f"{path}: {len(frames)} frames do not hold the tone on a bin")
    return frames


def read_figures(path):
    """'name = value' lines of a bench's command.log.

    The bench's own remarks on standard error, lines that start with
    'model: ', stand in the same log and are passed over.
    """
    figures = {}
    for line_number, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip() or line.startswith("model: "):
            continue
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise InputError(f"{path} line {line_number}: not 'name = value'")
        figures[match.group(1)] = number(match.group(2), path, line_number)
    return figures


def read_model_runs(folder):
    runs = {}
    for corner in CORNERS:
        base = Path(folder) / corner
        curve_codes, curve = read_curve(base / "curves.txt")
        points = read_points(base / "points.txt")
        if curve_codes not in points:
            raise InputError(f"{base / 'points.txt'}: no point at FREQ {curve_codes[0]},"
                             f" BAL {curve_codes[1]} of the curve")
        figures = read_figures(base / "command.log")
        if "sndr_db" not in figures:
            raise InputError(f"{base / 'command.log'}: no sndr_db")
        runs[corner] = {"codes": curve_codes, "curve": curve, "points": points,
                        "figures": figures, "frames": base / "tone" / "frames.txt"}
    return runs


def read_held(path):
    """Held frequency {corner: {(vdd, temp): kHz}} and trimmed {corner: kHz}."""
    text = read_text(path)
    reader = csv.DictReader(text.splitlines())
    if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
        raise InputError(f"{path}: header {reader.fieldnames} is not row,where,value,unit,netlist")
    held = {corner: {} for corner in CORNERS}
    trimmed = {}
    for line_number, record in enumerate(reader, 2):
        if record["row"] not in ("freq_held", "freq_trimmed"):
            continue
        if record["unit"] != "kHz":
            raise InputError(f"{path} line {line_number}: unit '{record['unit']}', not kHz")
        value = number(record["value"], path, line_number)
        if record["row"] == "freq_trimmed":
            if record["where"] not in CORNERS:
                raise InputError(f"{path} line {line_number}: corner '{record['where']}'")
            trimmed[record["where"]] = value
            continue
        match = re.fullmatch(r"(\w+) temp=(\S+) vdd=(\S+)", record["where"] or "")
        if not match or match.group(1) not in CORNERS:
            raise InputError(f"{path} line {line_number}: '{record['where']}' is no corner"
                             " with temp and vdd")
        key = (number(match.group(3), path, line_number), number(match.group(2), path, line_number))
        held[match.group(1)][key] = value
    for corner in CORNERS:
        if corner not in trimmed:
            raise InputError(f"{path}: no freq_trimmed at {corner}")
        for vdd in (0.55, 0.65):
            for temp in (0.0, 70.0):
                if (vdd, temp) not in held[corner]:
                    raise InputError(f"{path}: no freq_held at {corner}, {vdd} V, {temp:g} C")
    return held, trimmed


def read_limits(name):
    try:
        limits = tomllib.loads(read_text(LIMITS))
    except tomllib.TOMLDecodeError as error:
        raise InputError(f"{LIMITS}: {error}")
    for row in limits.get("spec", []):
        if row.get("name") == name and "min" in row and "max" in row:
            return row["min"], row["max"]
    raise InputError(f"{LIMITS}: no row {name} with min and max")


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------

def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}")


def transfer_plot(runs, column, ylabel, title, path):
    """Model curve per corner, transistor points on top; column 0 duty, 1 kHz."""
    figure, axes = plt.subplots(figsize=SIZE)
    markers = ["o", "^", "s", "D"]
    pairs = []
    for corner in CORNERS:
        run = runs[corner]
        curve = run["curve"]
        axes.plot(curve[0], curve[1 + column], color=COLORS[corner], linewidth=1.2)
        others = sorted(pair for pair in run["points"] if pair != run["codes"])
        for index, pair in enumerate([run["codes"]] + others):
            if pair not in pairs:
                pairs.append(pair)
            marker = markers[pairs.index(pair) % len(markers)]
            levels = sorted(run["points"][pair])
            values = [run["points"][pair][level] for level in levels]
            axes.plot(levels, [value[column] for value in values], linestyle="none",
                      marker=marker, markersize=5, color=COLORS[corner])
            if index > 0:
                axes.plot(levels, [value[2 + column] for value in values], linestyle="none",
                          marker="x", markersize=6, color="black", markeredgewidth=0.8)

    handles = [Line2D([], [], color=COLORS[corner], label=corner) for corner in CORNERS]
    curve_codes = runs[CORNERS[0]]["codes"]
    handles.append(Line2D([], [], color="gray",
                          label=f"model, FREQ {curve_codes[0]}, BAL {curve_codes[1]}"))
    for index, pair in enumerate(pairs):
        handles.append(Line2D([], [], color="gray", linestyle="none",
                              marker=markers[index % len(markers)],
                              label=f"transistors, FREQ {pair[0]}, BAL {pair[1]}"))
    if len(pairs) > 1:
        handles.append(Line2D([], [], color="black", linestyle="none", marker="x",
                              label="model at the other codes"))
    axes.legend(handles=handles, fontsize=7, loc="best")
    axes.set_xlabel("differential input (mV)")
    axes.set_ylabel(ylabel)
    axes.set_title(title, fontsize=9)
    axes.grid(alpha=0.3)
    save(figure, path)


def held_plot(held, trimmed, limits, path):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        for temp, style in ((0.0, "-"), (70.0, "--")):
            supplies = (0.55, 0.65)
            axes.plot(supplies, [held[corner][(vdd, temp)] for vdd in supplies],
                      linestyle=style, marker="o", markersize=4, color=COLORS[corner])
        axes.plot([0.6], [trimmed[corner]], marker="*", markersize=10, linestyle="none",
                  color=COLORS[corner])
    for limit in limits:
        axes.axhline(limit, color="black", linestyle=":", linewidth=1.0)
        axes.annotate(f"{limit:g} kHz", (0.6, limit), xytext=(0, 3), textcoords="offset points",
                      ha="center", fontsize=7)

    handles = [Line2D([], [], color=COLORS[corner], label=corner) for corner in CORNERS]
    handles += [Line2D([], [], color="gray", linestyle="-", marker="o", markersize=4,
                       label="held, 0 C"),
                Line2D([], [], color="gray", linestyle="--", marker="o", markersize=4,
                       label="held, 70 C"),
                Line2D([], [], color="gray", linestyle="none", marker="*", markersize=10,
                       label="trimmed, 0.6 V, 27 C")]
    axes.legend(handles=handles, fontsize=7, loc="lower center", ncol=3)
    axes.set_xlabel("supply (V)")
    axes.set_ylabel("frequency at zero input (kHz)")
    axes.set_xlim(0.53, 0.67)
    axes.set_ylim(limits[0] - 4.0, limits[1] + 1.0)
    axes.set_title("Trim from 0.6 V and 27 C held, blocks extracted", fontsize=9)
    axes.grid(alpha=0.3)
    save(figure, path)


def spectrum_plot(corner, frames, sndr_db, path):
    count = len(frames)
    power = np.abs(np.fft.rfft(frames - frames.mean())) ** 2
    frequencies = np.fft.rfftfreq(count, FRAME_S)
    tone_bin = int(round(count * FRAME_S * TONE_HZ))
    if power[tone_bin] <= 0.0:
        raise InputError(f"{corner}: no power at the {TONE_HZ:g} Hz bin")
    shown = (frequencies > 0) & (power > 0)
    relative = 10.0 * np.log10(power[shown] / power[tone_bin])

    figure, axes = plt.subplots(figsize=SIZE)
    axes.axvspan(*BAND_HZ, color="tab:orange", alpha=0.12,
                 label=f"band {BAND_HZ[0]:g} Hz to {BAND_HZ[1]:g} Hz")
    axes.semilogx(frequencies[shown], relative, color=COLORS[corner], linewidth=0.7,
                  label=f"model y, 1 ms frames, {corner}")
    axes.plot([TONE_HZ], [0.0], marker="v", color="black", linestyle="none",
              label=f"{TONE_HZ:g} Hz tone, 20 mVpp")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("power relative to the tone (dB)")
    axes.set_xlim(frequencies[1], frequencies[-1])
    axes.set_title(f"Output spectrum at {corner}, SNDR {sndr_db:.1f} dB with the"
                   " .noise estimate", fontsize=9)
    axes.legend(fontsize=7, loc="upper right")
    axes.grid(alpha=0.3, which="both")
    save(figure, path)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    if len(sys.argv) != 4:
        raise SystemExit(__doc__.strip())
    model_runs, values, out = sys.argv[1:]
    out = Path(out)
    if not out.is_dir():
        raise SystemExit(f"plot_datasheet: output folder {out} does not exist")

    try:
        runs = read_model_runs(model_runs)
        held, trimmed = read_held(values)
        limits = read_limits("freq_held")
        worst = min(CORNERS, key=lambda corner: runs[corner]["figures"]["sndr_db"])
        frames = read_frames(runs[worst]["frames"])

        transfer_plot(runs, 0, "duty cycle of y", "Duty against input, model and transistors",
                      out / "model_duty.png")
        transfer_plot(runs, 1, "frequency of y (kHz)",
                      "Frequency against input, model and transistors",
                      out / "model_freq.png")
        held_plot(held, trimmed, limits, out / "freq_held.png")
        spectrum_plot(worst, frames, runs[worst]["figures"]["sndr_db"],
                      out / "model_spectrum.png")
    except InputError as error:
        raise SystemExit(f"plot_datasheet: {error}")


if __name__ == "__main__":
    main()
