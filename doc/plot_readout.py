#!/usr/bin/env python3
# ============================================================================
# plot_readout.py  read-out figures against its clock
# ============================================================================
"""Usage: plot_readout.py CLOCK_RUNS POWER_TXT OUT_PNG

CLOCK_RUNS is the spec folder of ``make readout-clocks`` and POWER_TXT the
output of ``make readout-power``.
"""

import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = ("tt", "ss_cold", "ff_hot")
COLORS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
BENCHES = ("readout_2mhz", "readout", "readout_8mhz")
SNDR_LIMIT_DB = 50.0
SNDR_GOAL_DB = 54.0
ERROR_GOAL_UV = 8.0
POWER_BUDGET_UW = 2.5

FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)


class InputError(Exception):
    pass


# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------

def figures(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise InputError(f"{path}: cannot read ({error.strerror})")
    values = {}
    for name, text_value in FIGURE.findall(text):
        try:
            value = float(text_value)
        except ValueError:
            raise InputError(f"{path}: {name} = '{text_value}' is not a number")
        if not math.isfinite(value):
            raise InputError(f"{path}: {name} is not finite")
        values[name] = value
    return values


def need(values, name, path):
    if name not in values:
        raise InputError(f"{path}: no figure {name}")
    return values[name]


def clock_runs(folder):
    runs = {corner: [] for corner in CORNERS}
    for bench in BENCHES:
        for corner in CORNERS:
            path = Path(folder) / bench / corner / "command.log"
            values = figures(path)
            runs[corner].append((need(values, "clock_mhz", path),
                                 need(values, "sndr_db", path),
                                 need(values, "dc_error_uv", path)))
    return runs


def power(path):
    values = figures(path)
    points = []
    for name, value in values.items():
        match = re.fullmatch(r"power_(\d+)_(\d+)mhz_uw", name)
        if match:
            points.append((float(f"{match.group(1)}.{match.group(2)}"), value))
    # the bench prints its reference clock, 4.096 MHz, as power_uw alone
    if "power_uw" in values and all(clock != 4.096 for clock, _ in points):
        points.append((4.096, values["power_uw"]))
    if len(points) < 2:
        raise InputError(f"{path}: fewer than two clocks of power")
    return sorted(points)


# ----------------------------------------------------------------------------
# Plot
# ----------------------------------------------------------------------------

def main(argv):
    if len(argv) != 4:
        raise InputError("usage: plot_readout.py CLOCK_RUNS POWER_TXT OUT_PNG")
    runs = clock_runs(argv[1])
    power_points = power(argv[2])

    figure, axes = plt.subplots(1, 3, figsize=(11.0, 3.6), dpi=100)
    sndr_axis, error_axis, power_axis = axes

    for corner in CORNERS:
        clocks = [point[0] for point in runs[corner]]
        sndr_axis.plot(clocks, [point[1] for point in runs[corner]], "o-",
                       color=COLORS[corner], label=corner)
        error_axis.plot(clocks, [point[2] for point in runs[corner]], "o-",
                        color=COLORS[corner], label=corner)
    sndr_axis.axhline(SNDR_LIMIT_DB, color="black", linewidth=0.8)
    sndr_axis.axhline(SNDR_GOAL_DB, color="black", linewidth=0.8, linestyle="--")
    sndr_axis.set_ylabel("SNDR in 30 Hz (dB)")
    error_axis.axhline(ERROR_GOAL_UV, color="black", linewidth=0.8, linestyle="--")
    error_axis.set_ylabel("error at lock points (uV rms)")

    power_axis.plot([point[0] for point in power_points],
                    [point[1] for point in power_points], "o-", color="black")
    power_axis.axhline(POWER_BUDGET_UW, color="black", linewidth=0.8, linestyle="--")
    power_axis.set_ylabel("power at 1.2 V, 25 C (uW)")

    for axis in axes:
        axis.set_xscale("log", base=2)
        axis.set_xticks([2.048, 4.096, 8.192])
        axis.set_xticklabels(["2.048", "4.096", "8.192"])
        axis.set_xlabel("clock (MHz)")
        axis.grid(True, linewidth=0.3)
    sndr_axis.legend(fontsize=8)

    figure.tight_layout()
    figure.savefig(argv[3])
    print(f"wrote {argv[3]}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except InputError as error:
        print(f"plot_readout: {error}", file=sys.stderr)
        sys.exit(1)
