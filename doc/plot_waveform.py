#!/usr/bin/env python3
# ============================================================================
# plot_waveform.py  plots the macro's node waveforms for the datasheet
# ============================================================================
"""Writes doc/waveform_tt.png from the waveform.txt of the waveform bench.

Run through ``make plots``, which runs ``signoff sim signoff/asdm.toml
waveform --corner tt`` first.
"""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def read_wrdata(path):
    with open(path) as handle:
        names = handle.readline().split()
        columns = {name: [] for name in names}
        for line in handle:
            fields = line.split()
            if len(fields) != len(names):
                raise SystemExit(f"{path}: a line has {len(fields)} fields, not {len(names)}")
            for name, field in zip(names, fields):
                columns[name].append(float(field))
    if not columns.get("time"):
        raise SystemExit(f"{path}: no samples")
    return columns


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_waveform.py WAVEFORM.txt OUT.png")
    columns = read_wrdata(sys.argv[1])
    time_us = [t * 1e6 for t in columns["time"]]

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.4), sharex=True)
    top.plot(time_us, columns["v(xdut.p)"], label="p")
    top.plot(time_us, columns["v(xdut.xosc.nu)"], label="up source drain")
    top.plot(time_us, columns["v(xdut.xosc.nd)"], label="down source drain")
    top.set_ylabel("V")
    top.legend(loc="upper right", fontsize=7)
    top.grid(alpha=0.3)

    bottom.plot(time_us, columns["v(xdut.xosc.kick)"], label="C3 bottom plate")
    bottom.plot(time_us, columns["v(y)"], label="y", linestyle="--")
    bottom.set_xlabel("time (us)")
    bottom.set_ylabel("V")
    bottom.legend(loc="upper right", fontsize=7)
    bottom.grid(alpha=0.3)

    figure.suptitle("Zero input at tt, 0.6 V, 27 C, FREQ 6, BAL 16", fontsize=9)
    figure.tight_layout()
    figure.savefig(sys.argv[2], dpi=90)


if __name__ == "__main__":
    main()
