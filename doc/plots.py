#!/usr/bin/env python3
"""Datasheet plots from a signoff run's pa and wake folders (needs matplotlib)."""

import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402


def waveforms(pa_file, out, label):
    table = measure.read_table(pa_file)
    time = table["time"]
    start = time[-1] - 3 / measure.F0
    keep = time >= start
    t_ps = (time[keep] - start) * 1e12
    fig, ax = plt.subplots(figsize=(6, 3.2), dpi=100)
    ax.plot(t_ps, table["v(xdut.drain_p)"][keep], label="drain_p")
    ax.plot(t_ps, table["v(xdut.drain_n)"][keep], label="drain_n")
    ax.plot(t_ps, table["v(rf_out)"][keep], label="rf_out")
    ax.set_xlabel("time (ps)")
    ax.set_ylabel("V")
    ax.set_title(f"Drain and output waveforms, code 16, {label}")
    ax.grid(True, alpha=0.3)
    ax.legend(loc="upper right", fontsize=8)
    fig.tight_layout()
    fig.savefig(out)


def wake(wake_file, out, label):
    table = measure.read_table(wake_file)
    ends, power = measure.cycle_power_db(table["time"], table["v(rf_out)"], 10e-9, measure.F0, 50.0)
    fig, ax = plt.subplots(figsize=(6, 3.2), dpi=100)
    ax.plot((ends - 10e-9) * 1e9, power)
    ax.set_xlabel("time from en (ns)")
    ax.set_ylabel("output power per cycle (dBm)")
    ax.set_ylim(max(power.min(), 0), power.max() + 1)
    ax.set_title(f"Wake from power-down, code 16, {label}")
    ax.grid(True, alpha=0.3)
    fig.tight_layout()
    fig.savefig(out)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", help="a run's spec folder, such as build/signoff/korbal/spec")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--label", required=True, help="the run that made the data, printed in each title")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args()
    spec = Path(args.spec)
    label = f"{args.corner}, {args.label}"
    waveforms(spec / "pa" / args.corner / "pa.txt", Path(args.out) / "pa_waveforms.png", label)
    wake(spec / "wake" / args.corner / "wake.txt", Path(args.out) / "wake.png", label)
    return 0


if __name__ == "__main__":
    sys.exit(main())
