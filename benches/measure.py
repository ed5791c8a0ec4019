#!/usr/bin/env python3
"""Figures for the korbal benches from ngspice's wrdata and raw files.

Each subcommand prints `name = value` lines for signoff and exits non-zero on
any input that it cannot read completely.
"""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

F0 = 2.44e9
POINTS_PER_CYCLE = 256

LV_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
HV_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")


class MeasureError(Exception):
    pass


# wrdata tables

def read_table(path):
    """A wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two data rows")
    names = lines[0].split()
    if names[0] != "time":
        raise MeasureError(f"{path}: the first column is not time (wr_vecnames and wr_singlescale set?)")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    steps = np.diff(data[:, 0])
    if np.any(steps < 0):
        raise MeasureError(f"{path}: time goes backwards")
    # ngspice can print two points at one breakpoint; keep the later one
    data = data[np.append(steps > 0, True)]
    return {name.lower(): data[:, index] for index, name in enumerate(names)}


def column(table, name):
    key = name.lower()
    if key not in table:
        raise MeasureError(f"no column {name}; have {', '.join(sorted(table))}")
    return table[key]


def resample(time, value, start, cycles, freq):
    """Uniform samples of whole cycles from start, for rectangle-rule integrals."""
    period = 1 / freq
    stop = start + cycles * period
    if start < time[0] - 1e-15 or stop > time[-1] + 1e-15:
        raise MeasureError(
            f"window {start*1e9:.3f}..{stop*1e9:.3f} ns lies outside the data "
            f"{time[0]*1e9:.3f}..{time[-1]*1e9:.3f} ns")
    count = int(round(cycles * POINTS_PER_CYCLE))
    grid = start + np.arange(count) * (period / POINTS_PER_CYCLE)
    return grid, np.interp(grid, time, value)


def last_cycles(time, cycles, freq):
    return time[-1] - cycles / freq


def harmonic(time, value, start, cycles, freq, order):
    """Complex peak amplitude of one harmonic, from Fourier integrals over whole cycles."""
    grid, samples = resample(time, value, start, cycles, freq)
    phase = np.exp(-2j * math.pi * order * freq * grid)
    return 2 * np.mean(samples * phase)


def mean_over(time, value, start, cycles, freq):
    _, samples = resample(time, value, start, cycles, freq)
    return float(np.mean(samples))


def supply_power(table, supplies, start, cycles, freq):
    """DC power drawn from each supply: ngspice's source current flows into the + pin."""
    total = 0.0
    for volt_name, current_name in supplies:
        time = column(table, "time")
        power = -column(table, volt_name) * column(table, current_name)
        total += mean_over(time, power, start, cycles, freq)
    return total


def dbm(watts):
    if watts <= 0:
        raise MeasureError(f"power {watts} W is not positive")
    return 10 * math.log10(watts / 1e-3)


def settled_fundamental(time, value, cycles, freq, settled_db, gap):
    """Fundamental amplitude of the last cycles and their start.

    A window a gap earlier must give the same power, or the run was still drifting.
    """
    start = last_cycles(time, cycles, freq)
    earlier = start - round(gap * freq) / freq
    last = abs(harmonic(time, value, start, cycles, freq, 1))
    before = abs(harmonic(time, value, earlier, cycles, freq, 1))
    if last <= 0 or before <= 0 or abs(20 * math.log10(last / before)) > settled_db:
        raise MeasureError(
            f"output not settled: the last {cycles} cycles and those {gap*1e9:.0f} ns earlier "
            f"differ by more than {settled_db} dB")
    return last, start


def pa_figures(table, out, supplies, cycles, freq, load, pin_mw, settled_db=0.05, gap=20e-9):
    time = column(table, "time")
    v_out = column(table, out)
    first, start = settled_fundamental(time, v_out, cycles, freq, settled_db, gap)
    second = abs(harmonic(time, v_out, start, cycles, freq, 2))
    pout = first ** 2 / (2 * load)
    p2 = second ** 2 / (2 * load)
    pdc = supply_power(table, supplies, start, cycles, freq)
    if pdc <= 0:
        raise MeasureError(f"DC power {pdc} W is not positive")
    figures = {
        "pout_dbm": round(dbm(pout), 2),
        "pdc_mw": round(pdc * 1e3, 2),
        "pae_pct": round(100 * (pout - pin_mw * 1e-3) / pdc, 2),
        "h2_supp_db": round(10 * math.log10(pout / p2), 2) if p2 > 0 else 200.0,
    }
    return figures, start


def wire_power(table, volt_name, far_name, ohms, start, cycles, freq):
    """Power delivered through a wire of known resistance, read at its far end."""
    time = column(table, "time")
    near = column(table, volt_name)
    far = column(table, far_name)
    return mean_over(time, far * (near - far) / ohms, start, cycles, freq)


def duty_cycle(time, value, start, cycles, freq):
    """Share of each cycle above the midpoint of the signal's own swing."""
    _, samples = resample(time, value, start, cycles, freq)
    low, high = float(np.min(samples)), float(np.max(samples))
    if high - low < 0.1:
        raise MeasureError(f"swing of {high - low:.3f} V is too small for a duty cycle")
    return float(np.mean(samples > (low + high) / 2))


def phase_levels(time, value, gate, start, cycles, freq):
    """Median of value while gate is above and below the midpoint of its swing."""
    _, samples = resample(time, value, start, cycles, freq)
    _, gates = resample(time, gate, start, cycles, freq)
    middle = (np.min(gates) + np.max(gates)) / 2
    on = gates > middle
    if not on.any() or on.all():
        raise MeasureError("the gate never crosses its midpoint")
    return float(np.median(samples[on])), float(np.median(samples[~on]))


def cycle_means(time, value, start, freq):
    """Mean over each whole cycle from start to the end of the data."""
    cycles = int(math.floor((time[-1] - start) * freq + 1e-9))
    if cycles < 2:
        raise MeasureError("fewer than two whole cycles after the start")
    grid, samples = resample(time, value, start, cycles, freq)
    means = samples.reshape(cycles, POINTS_PER_CYCLE).mean(axis=1)
    ends = start + (np.arange(cycles) + 1) / freq
    return ends, means


def last_exit(ends, error, tolerance, start):
    """Time from start to the end of the last cycle whose error exceeds tolerance.

    The last fifth of the record must lie within half the tolerance, or the
    record ended before the signal settled.
    """
    tail = max(2, len(error) // 5)
    if np.any(error[-tail:] > tolerance / 2):
        raise MeasureError("still moving over the last fifth of the data")
    outside = np.nonzero(error > tolerance)[0]
    if outside.size == 0:
        return ends[0] - start
    return ends[outside[-1]] - start


def settle_time(time, value, start, freq, tolerance):
    """Time from start until the per-cycle mean stays within tolerance of its last value."""
    ends, means = cycle_means(time, value, start, freq)
    return last_exit(ends, np.abs(means - means[-1]), tolerance, start)


def cycle_power_db(time, value, start, freq, load):
    """Fundamental power of each whole cycle, in dBm."""
    cycles = int(math.floor((time[-1] - start) * freq + 1e-9))
    if cycles < 2:
        raise MeasureError("fewer than two whole cycles after the start")
    grid, samples = resample(time, value, start, cycles, freq)
    phase = np.exp(-2j * math.pi * freq * grid).reshape(cycles, POINTS_PER_CYCLE)
    amplitude = np.abs(2 * np.mean(samples.reshape(cycles, POINTS_PER_CYCLE) * phase, axis=1))
    power = amplitude ** 2 / (2 * load)
    floor = 1e-15
    ends = start + (np.arange(cycles) + 1) / freq
    return ends, 10 * np.log10(np.maximum(power, floor) / 1e-3)


def wake_time(time, value, start, freq, load, final_dbm, window_db):
    """Time from start until every later cycle's power lies within window_db of final_dbm."""
    ends, power = cycle_power_db(time, value, start, freq, load)
    return last_exit(ends, np.abs(power - final_dbm), window_db, start)


# raw files and netlists for device peaks

def read_raw(path, wanted=None):
    """Node voltages of an ngspice raw file, ASCII or binary, real data only.

    With wanted, only those nodes are read, so that a binary file of a long
    run need not fit in memory as a whole.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    header = []
    with path.open("rb") as handle:
        while True:
            line = handle.readline()
            if not line:
                raise MeasureError(f"{path}: no Values: or Binary: section")
            text = line.decode("latin-1").rstrip("\n")
            if text in ("Values:", "Binary:"):
                body_at = handle.tell()
                break
            header.append(text)
    try:
        count = int(next(l for l in header if l.startswith("No. Variables:")).split(":")[1])
        points = int(next(l for l in header if l.startswith("No. Points:")).split(":")[1])
        flags = next(l for l in header if l.startswith("Flags:")).split(":")[1].split()
        var_at = header.index("Variables:")
    except (StopIteration, ValueError, IndexError):
        raise MeasureError(f"{path}: not an ngspice raw file") from None
    if "complex" in flags:
        raise MeasureError(f"{path}: complex data")
    names = []
    for line in header[var_at + 1:var_at + 1 + count]:
        fields = line.split()
        if len(fields) < 3:
            raise MeasureError(f"{path}: bad variable line {line!r}")
        match = re.fullmatch(r"v\((.*)\)", fields[1].lower())
        names.append(match.group(1) if match else fields[1].lower())
    if len(names) != count or points < 1:
        raise MeasureError(f"{path}: {len(names)} variables listed, {count} declared, {points} points")
    index = {name: column for column, name in enumerate(names)}
    keep = list(index) if wanted is None else [name for name in wanted if name in index]
    if text == "Binary:":
        expected = body_at + 8 * count * points
        if path.stat().st_size != expected:
            raise MeasureError(f"{path}: {path.stat().st_size} bytes, expected {expected}")
        data = np.memmap(path, dtype="<f8", mode="r", offset=body_at, shape=(points, count))
        columns = np.asarray(data[:, [index[name] for name in keep]])
    else:
        numbers = []
        with path.open("rb") as handle:
            handle.seek(body_at)
            for raw in handle:
                fields = raw.decode("latin-1").split()
                if not fields:
                    continue
                try:
                    numbers.append(float(fields[-1]))
                except ValueError:
                    raise MeasureError(f"{path}: bad value line {raw!r}") from None
        if len(numbers) != count * points:
            raise MeasureError(f"{path}: {len(numbers)} values, expected {count} x {points}")
        columns = np.array(numbers).reshape(points, count)[:, [index[name] for name in keep]]
    if not np.all(np.isfinite(columns)):
        raise MeasureError(f"{path}: a value is not finite")
    return {name: columns[:, position] for position, name in enumerate(keep)}


def logical_lines(text):
    """SPICE lines with comments dropped and continuations joined, lower case."""
    joined = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise MeasureError(f"continuation with nothing before it: {raw!r}")
            joined[-1] += " " + stripped[1:]
        else:
            joined.append(stripped)
    return [line.lower() for line in joined]


def parse_netlist(texts):
    """Subcircuit bodies and the top level's instance lines."""
    subckts = {}
    top = []
    current = None
    for text in texts:
        for line in logical_lines(text):
            words = line.split()
            if words[0] == ".subckt":
                if current is not None:
                    raise MeasureError(f"nested .subckt {words[1]}")
                ports = [w for w in words[2:] if "=" not in w and w != "params:"]
                current = (words[1], ports, [])
            elif words[0] == ".ends":
                if current is None:
                    raise MeasureError(".ends without .subckt")
                subckts[current[0]] = (current[1], current[2])
                current = None
            elif words[0].startswith("x"):
                (current[2] if current is not None else top).append(words)
    if current is not None:
        raise MeasureError(f".subckt {current[0]} has no .ends")
    return subckts, top


def instance_nodes(words):
    """Node names and subcircuit name of an X line (the last word before parameters)."""
    plain = [w for w in words[1:] if "=" not in w]
    if len(plain) < 2:
        raise MeasureError(f"bad instance line {' '.join(words)}")
    return plain[:-1], plain[-1]


def flatten_devices(subckts, top):
    """Every kit MOS with its flattened terminal nodes, as (path, model, d, g, s)."""
    devices = []

    def walk(lines, prefix, mapping):
        for words in lines:
            nodes, name = instance_nodes(words)
            path = prefix + words[0]
            mapped = [mapping.get(n, n if n in ("0", "gnd") or not prefix else prefix + n)
                      for n in nodes]
            if name in LV_MODELS + HV_MODELS:
                if len(mapped) != 4:
                    raise MeasureError(f"{path}: {name} needs 4 nodes")
                devices.append((path, name, mapped[0], mapped[1], mapped[2]))
            elif name in subckts:
                ports, body = subckts[name]
                if len(ports) != len(mapped):
                    raise MeasureError(f"{path}: {len(mapped)} nodes for {name}, which has {len(ports)}")
                walk(body, path + ".", dict(zip(ports, mapped)))

    walk(top, "", {})
    return devices


def device_peaks(devices, voltages):
    """Largest |Vds| and |Vgd| over the lv and over the hv devices."""
    if not devices:
        raise MeasureError("no kit MOS device in the netlist")

    def node(name):
        if name in ("0", "gnd"):
            return 0.0
        if name not in voltages:
            raise MeasureError(f"node {name} was not saved")
        return voltages[name]

    peaks = {"lv": None, "hv": None}
    worst = {"lv": "", "hv": ""}
    for path, model, drain, gate, source in devices:
        kind = "lv" if model in LV_MODELS else "hv"
        vd, vg, vs = node(drain), node(gate), node(source)
        peak = float(max(np.max(np.abs(vd - vs)), np.max(np.abs(vg - vd))))
        if peaks[kind] is None or peak > peaks[kind]:
            peaks[kind] = peak
            worst[kind] = path
    return peaks, worst


# command line

def supply_pairs(values):
    pairs = []
    for value in values or []:
        parts = value.split(",")
        if len(parts) != 2:
            raise MeasureError(f"--supply wants VOLTAGE,CURRENT, got {value}")
        pairs.append((parts[0], parts[1]))
    if not pairs:
        raise MeasureError("no --supply given")
    return pairs


def split_names(value, count):
    parts = value.split(",")
    if len(parts) != count or not all(parts):
        raise MeasureError(f"expected {count} comma-separated names, got {value!r}")
    return parts


def emit(figures):
    for name, value in figures.items():
        print(f"{name} = {value}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--freq", type=float, default=F0)
    commands = parser.add_subparsers(dest="command", required=True)

    pa = commands.add_parser("pa", help="output power, DC power, PAE, second harmonic")
    pa.add_argument("file")
    pa.add_argument("--out", default="v(rf_out)")
    pa.add_argument("--supply", action="append", help="VOLTAGE,CURRENT columns")
    pa.add_argument("--cycles", type=int, default=10)
    pa.add_argument("--load", type=float, default=50.0)
    pa.add_argument("--pin-mw", type=float, default=1.0)
    pa.add_argument("--settled-db", type=float, default=0.05)
    pa.add_argument("--gap-ns", type=float, default=20.0, help="distance of the settling check's window")
    pa.add_argument("--driver", help="PIN,FAR,OHMS: the driver's supply wire")
    pa.add_argument("--duty", help="GATE_P,GATE_N: the switch gates")
    pa.add_argument("--levels", help="CASC,GATE,TAP: a cascode gate, its switch gate and the divider tap")
    pa.add_argument("--ripple", help="a supply node whose second harmonic is printed in mV")

    settle = commands.add_parser("settle", help="settling of a per-cycle mean")
    settle.add_argument("file")
    settle.add_argument("--column", default=None, help="default: the second column")
    settle.add_argument("--start-ns", type=float, required=True)
    settle.add_argument("--tol-mv", type=float, default=10.0)
    settle.add_argument("--name", default="settle_ns")

    wake = commands.add_parser("wake", help="time until output power is within a window of its final value")
    wake.add_argument("wake", help="one run from power-down; its last cycles give the final value")
    wake.add_argument("--out", default="v(rf_out)")
    wake.add_argument("--start-ns", type=float, required=True)
    wake.add_argument("--cycles", type=int, default=10)
    wake.add_argument("--load", type=float, default=50.0)
    wake.add_argument("--window-db", type=float, default=1.0)
    wake.add_argument("--settled-db", type=float, default=0.05)
    wake.add_argument("--gap-ns", type=float, default=20.0, help="distance of the settling check's window")

    sleep = commands.add_parser("sleep", help="mean current drawn from the supplies")
    sleep.add_argument("file")
    sleep.add_argument("--supply", action="append", help="VOLTAGE,CURRENT columns")
    sleep.add_argument("--from-ns", type=float, required=True)

    peaks = commands.add_parser("peaks", help="largest |Vds| and |Vgd| of lv and hv devices")
    peaks.add_argument("raw")
    peaks.add_argument("netlist", nargs="+")

    args = parser.parse_args(argv)
    try:
        if args.command == "pa":
            table = read_table(args.file)
            figures, start = pa_figures(table, args.out, supply_pairs(args.supply), args.cycles,
                                        args.freq, args.load, args.pin_mw, args.settled_db,
                                        args.gap_ns * 1e-9)
            time = column(table, "time")
            if args.driver:
                pin, far, ohms = split_names(args.driver, 3)
                power = wire_power(table, pin, far, float(ohms), start, args.cycles, args.freq)
                if power <= 0:
                    raise MeasureError(f"driver power {power} W is not positive")
                figures["drv_mw"] = round(power * 1e3, 2)
            if args.duty:
                duties = [100 * duty_cycle(time, column(table, name), start, args.cycles, args.freq)
                          for name in split_names(args.duty, 2)]
                figures["duty_pct"] = round(max(duties, key=lambda d: abs(d - 50)), 2)
            if args.levels:
                casc, gate, tap = split_names(args.levels, 3)
                on, off = phase_levels(time, column(table, casc), column(table, gate),
                                       start, args.cycles, args.freq)
                tap_v = mean_over(time, column(table, tap), start, args.cycles, args.freq)
                figures["casc_on_v"] = round(on, 3)
                figures["casc_off_v"] = round(off, 3)
                figures["tap_v"] = round(tap_v, 3)
            if args.ripple:
                ripple = abs(harmonic(time, column(table, args.ripple), start, args.cycles, args.freq, 2))
                figures["ripple_mv"] = round(ripple * 1e3, 1)
            emit(figures)
        elif args.command == "settle":
            table = read_table(args.file)
            names = [n for n in table if n != "time"]
            value = column(table, args.column) if args.column else table[names[0]]
            seconds = settle_time(table["time"], value, args.start_ns * 1e-9, args.freq,
                                  args.tol_mv * 1e-3)
            emit({args.name: round(seconds * 1e9, 2)})
        elif args.command == "wake":
            run = read_table(args.wake)
            time, v_out = column(run, "time"), column(run, args.out)
            amplitude, _ = settled_fundamental(time, v_out, args.cycles, args.freq,
                                               args.settled_db, args.gap_ns * 1e-9)
            final = dbm(amplitude ** 2 / (2 * args.load))
            seconds = wake_time(time, v_out, args.start_ns * 1e-9,
                                args.freq, args.load, final, args.window_db)
            emit({"final_dbm": round(final, 2), "wake_ns": round(seconds * 1e9, 2)})
        elif args.command == "sleep":
            table = read_table(args.file)
            time = column(table, "time")
            keep = time >= args.from_ns * 1e-9
            if np.count_nonzero(keep) < 10:
                raise MeasureError("fewer than 10 points after --from-ns")
            total = 0.0
            for volt_name, current_name in supply_pairs(args.supply):
                current = -column(table, current_name)[keep]
                span = time[keep]
                area = np.sum((current[1:] + current[:-1]) * np.diff(span)) / 2
                drawn = float(area / (span[-1] - span[0]))
                total += abs(drawn)
            emit({"ipd_ua": round(total * 1e6, 3)})
        elif args.command == "peaks":
            texts = []
            for name in args.netlist:
                if not Path(name).is_file():
                    raise MeasureError(f"{name}: no such file")
                texts.append(Path(name).read_text())
            subckts, top = parse_netlist(texts)
            devices = flatten_devices(subckts, top)
            wanted = {node for device in devices for node in device[2:]}
            values, worst = device_peaks(devices, read_raw(args.raw, wanted))
            counts = {kind: sum(1 for d in devices if (d[1] in LV_MODELS) == (kind == "lv"))
                      for kind in ("lv", "hv")}
            print(f"* {counts['lv']} lv devices, worst {worst['lv']}; "
                  f"{counts['hv']} hv devices, worst {worst['hv']}")
            figures = {}
            for kind in ("lv", "hv"):
                if values[kind] is None:
                    raise MeasureError(f"no {kind} device in the netlist")
                figures[f"{kind}_peak_v"] = round(values[kind], 3)
            emit(figures)
    except MeasureError as error:
        print(f"measure.py {args.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
