import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

F0 = measure.F0
CASES = Path(__file__).resolve().parent / "cases"


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[n] for n in names])
    lines = [" ".join(names)] + [" ".join(f"{x:.9e}" for x in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def uneven_time(stop, step=2e-12, seed=3):
    # ngspice's steps are uneven, so the tests are too
    rng = np.random.default_rng(seed)
    steps = step * (0.5 + rng.random(int(stop / step) * 2))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop]


# pa

def pa_table(tmp_path, amplitude=2.0, second=0.02, i_pa=-0.1, i_core=-0.01, drift=0.0, extra=None):
    t = uneven_time(30e-9)
    w = 2 * math.pi * F0
    envelope = amplitude * (1 + drift * t / 10e-9)
    v = envelope * np.cos(w * t + 0.3) + second * np.sin(2 * w * t)
    columns = {
        "time": t, "v(rf_out)": v,
        "v(vdd_pa)": np.full_like(t, 1.0), "i(vpa)": np.full_like(t, i_pa),
        "v(vdd)": np.full_like(t, 1.2), "i(vcore)": np.full_like(t, i_core),
    }
    for name, make in (extra or {}).items():
        columns[name] = make(t)
    return write_table(tmp_path / "pa.txt", columns)


SUPPLIES = ["--supply", "v(vdd_pa),i(vpa)", "--supply", "v(vdd),i(vcore)"]


def run(capsys, argv):
    code = measure.main(argv)
    out = capsys.readouterr().out
    figures = {}
    for line in out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name.strip()] = float(value)
    return code, figures


def test_pa_known_answer(tmp_path, capsys):
    code, f = run(capsys, ["pa", str(pa_table(tmp_path))] + SUPPLIES)
    assert code == 0
    # 2 V peak into 50 ohm is 40 mW
    assert f["pout_dbm"] == pytest.approx(16.02, abs=0.02)
    assert f["pdc_mw"] == pytest.approx(112.0, abs=0.1)
    assert f["pae_pct"] == pytest.approx(100 * 39 / 112, abs=0.05)
    assert f["h2_supp_db"] == pytest.approx(40.0, abs=0.05)


def test_pa_half_amplitude_is_six_db_down(tmp_path, capsys):
    _, f = run(capsys, ["pa", str(pa_table(tmp_path, amplitude=1.0))] + SUPPLIES)
    assert f["pout_dbm"] == pytest.approx(16.02 - 6.02, abs=0.02)


def test_pa_refuses_a_run_still_settling(tmp_path, capsys):
    # 1% of amplitude over 10 ns is about 0.17 dB between windows 20 ns apart
    code, _ = run(capsys, ["pa", str(pa_table(tmp_path, drift=0.01))] + SUPPLIES)
    assert code == 1


def test_pa_settling_window_is_twenty_ns_back(tmp_path, capsys):
    # a slow drift of 0.1% per 10 ns passes the 0.05 dB guard at 20 ns
    code, _ = run(capsys, ["pa", str(pa_table(tmp_path, drift=0.001))] + SUPPLIES)
    assert code == 0
    code, _ = run(capsys, ["pa", str(pa_table(tmp_path, drift=0.001)), "--gap-ns", "25",
                           "--settled-db", "0.01"] + SUPPLIES)
    assert code == 1


def square(duty, low=0.0, high=1.0, phase=0.0):
    def make(t):
        position = (t * F0 + phase) % 1.0
        return np.where(position < duty, high, low)
    return make


def test_pa_driver_power_known_answer(tmp_path, capsys):
    extra = {"v(pin)": lambda t: np.full_like(t, 1.0), "v(far)": lambda t: np.full_like(t, 0.998)}
    code, f = run(capsys, ["pa", str(pa_table(tmp_path, extra=extra)), "--driver", "v(pin),v(far),0.02"]
                  + SUPPLIES)
    assert code == 0
    # 2 mV over 20 mohm is 0.1 A, delivered at 0.998 V
    assert f["drv_mw"] == pytest.approx(99.8, abs=0.05)
    code, _ = run(capsys, ["pa", str(pa_table(tmp_path, extra=extra)), "--driver", "v(far),v(pin),0.02"]
                  + SUPPLIES)
    assert code == 1


@pytest.mark.parametrize("swap", [False, True])
def test_pa_duty_reports_the_worse_gate(tmp_path, capsys, swap):
    duties = [0.47, 0.54]
    if swap:
        duties.reverse()
    extra = {"v(gp)": square(duties[0]), "v(gn)": square(duties[1], phase=0.5)}
    code, f = run(capsys, ["pa", str(pa_table(tmp_path, extra=extra)), "--duty", "v(gp),v(gn)"] + SUPPLIES)
    assert code == 0
    assert f["duty_pct"] == pytest.approx(54.0, abs=0.3)


def test_pa_duty_needs_a_swing(tmp_path, capsys):
    extra = {"v(gp)": lambda t: np.full_like(t, 0.5), "v(gn)": square(0.5)}
    code, _ = run(capsys, ["pa", str(pa_table(tmp_path, extra=extra)), "--duty", "v(gp),v(gn)"] + SUPPLIES)
    assert code == 1


def test_pa_cascode_levels_follow_the_gate(tmp_path, capsys):
    gate = square(0.5, 0.0, 1.0)
    extra = {"v(gate)": gate, "v(casc)": lambda t: 1.05 + 0.65 * gate(t),
             "v(tap)": lambda t: np.full_like(t, 1.06)}
    code, f = run(capsys, ["pa", str(pa_table(tmp_path, extra=extra)), "--levels", "v(casc),v(gate),v(tap)"]
                  + SUPPLIES)
    assert code == 0
    assert f["casc_on_v"] == pytest.approx(1.70, abs=0.002)
    assert f["casc_off_v"] == pytest.approx(1.05, abs=0.002)
    assert f["tap_v"] == pytest.approx(1.06, abs=0.002)


def test_pa_ripple_is_the_second_harmonic(tmp_path, capsys):
    w = 2 * math.pi * F0
    extra = {"v(centre)": lambda t: 1.0 + 0.03 * np.cos(w * t) + 0.02 * np.sin(2 * w * t)}
    code, f = run(capsys, ["pa", str(pa_table(tmp_path, extra=extra)), "--ripple", "v(centre)"] + SUPPLIES)
    assert code == 0
    assert f["ripple_mv"] == pytest.approx(20.0, abs=0.1)


def test_pa_extra_figures_need_their_columns(tmp_path, capsys):
    table = str(pa_table(tmp_path))
    assert measure.main(["pa", table, "--ripple", "v(nowhere)"] + SUPPLIES) == 1
    assert measure.main(["pa", table, "--duty", "v(rf_out)"] + SUPPLIES) == 1
    assert measure.main(["pa", table, "--levels", "v(rf_out),v(vdd)"] + SUPPLIES) == 1


def test_pa_supply_sign_is_checked(tmp_path, capsys):
    # a supply that sinks current gives no positive DC power
    code, _ = run(capsys, ["pa", str(pa_table(tmp_path, i_pa=0.1, i_core=0.01))] + SUPPLIES)
    assert code == 1


def test_pa_missing_and_garbled_input(tmp_path, capsys):
    assert measure.main(["pa", str(tmp_path / "none.txt")] + SUPPLIES) == 1
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(rf_out)\n0 1\n1e-12 x\n2e-12 3\n")
    assert measure.main(["pa", str(garbled)] + SUPPLIES) == 1
    short = pa_table(tmp_path)
    short.write_text("\n".join(short.read_text().splitlines()[:50]) + "\n")
    assert measure.main(["pa", str(short)] + SUPPLIES) == 1
    assert measure.main(["pa", str(CASES / "wrdata_no_header.txt")] + SUPPLIES) == 1
    assert measure.main(["pa", str(pa_table(tmp_path)), "--out", "v(nowhere)"] + SUPPLIES) == 1


def test_repeated_time_is_kept_once_and_backwards_time_fails(tmp_path):
    path = tmp_path / "times.txt"
    path.write_text("time v(a)\n0 1\n1e-12 2\n1e-12 3\n2e-12 4\n")
    table = measure.read_table(path)
    assert list(table["v(a)"]) == [1, 3, 4]
    path.write_text("time v(a)\n0 1\n2e-12 2\n1e-12 3\n3e-12 4\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(path)


# settle and wake

def settle_table(tmp_path, rising=True, tau=10e-9, start=5e-9):
    t = uneven_time(120e-9, step=5e-12)
    step = np.where(t > start, 1 - np.exp(-(t - start) / tau), 0.0)
    level = 0.5 * step if rising else 0.5 - 0.5 * step
    ripple = 0.2 * np.sin(2 * math.pi * F0 * t)
    return write_table(tmp_path / "settle.txt", {"time": t, "v(bias)": level + ripple})


@pytest.mark.parametrize("rising", [True, False])
def test_settle_known_answer_both_edges(tmp_path, capsys, rising):
    code, f = run(capsys, ["settle", str(settle_table(tmp_path, rising)), "--start-ns", "5"])
    assert code == 0
    # 10 mV of a 0.5 V step: tau * ln(50)
    assert f["settle_ns"] == pytest.approx(10 * math.log(50), abs=0.6)


def test_settle_counts_from_the_start(tmp_path, capsys):
    _, f = run(capsys, ["settle", str(settle_table(tmp_path, start=20e-9)), "--start-ns", "20"])
    assert f["settle_ns"] == pytest.approx(10 * math.log(50), abs=0.6)


def test_settle_still_moving_fails(tmp_path, capsys):
    path = settle_table(tmp_path, tau=200e-9)
    assert measure.main(["settle", str(path), "--start-ns", "5"]) == 1


def wake_table(tmp_path, final=2.0, ramp=50e-9, stop=260e-9):
    w = 2 * math.pi * F0
    t = uneven_time(stop, step=8e-12)
    envelope = final * np.clip((t - 10e-9) / ramp, 0, 1)
    return write_table(tmp_path / "wake.txt", {"time": t, "v(rf_out)": envelope * np.cos(w * t)})


def test_wake_known_answer(tmp_path, capsys):
    code, f = run(capsys, ["wake", str(wake_table(tmp_path)), "--start-ns", "10"])
    assert code == 0
    assert f["final_dbm"] == pytest.approx(16.02, abs=0.02)
    # within 1 dB once the amplitude passes 10^(-1/20) of final
    assert f["wake_ns"] == pytest.approx(50 * 10 ** (-1 / 20), abs=1.0)


def test_wake_counts_from_the_start(tmp_path, capsys):
    path = wake_table(tmp_path)
    _, f = run(capsys, ["wake", str(path), "--start-ns", "5"])
    assert f["wake_ns"] == pytest.approx(5 + 50 * 10 ** (-1 / 20), abs=1.0)


def test_wake_still_rising_at_the_end_fails(tmp_path, capsys):
    # the envelope still grows over the settling check's 20 ns, so there is no final value
    path = wake_table(tmp_path, ramp=500e-9)
    assert measure.main(["wake", str(path), "--start-ns", "10"]) == 1


def test_wake_record_shorter_than_the_check_fails(tmp_path, capsys):
    path = wake_table(tmp_path, ramp=1e-9, stop=15e-9)
    assert measure.main(["wake", str(path), "--start-ns", "10"]) == 1


def test_wake_missing_file_fails(tmp_path, capsys):
    assert measure.main(["wake", str(tmp_path / "none.txt"), "--start-ns", "10"]) == 1


# sleep

def test_sleep_adds_both_supplies(tmp_path, capsys):
    t = np.linspace(0, 100e-9, 1001)
    path = write_table(tmp_path / "sleep.txt", {
        "time": t, "v(vdd_pa)": np.full_like(t, 1.1), "i(vpa)": np.full_like(t, -2e-6),
        "v(vdd)": np.full_like(t, 1.32), "i(vcore)": np.where(t < 50e-9, -1e-3, -0.5e-6),
    })
    code, f = run(capsys, ["sleep", str(path), "--from-ns", "60"] + SUPPLIES)
    assert code == 0
    assert f["ipd_ua"] == pytest.approx(2.5, abs=0.01)


# device peaks

NETLIST = """* peaks test
.subckt pair d1 d2 g cg vss
xlow1 s1 g vss vss sg13_lv_nmos w=1u l=0.13u
xcas1 d1 cg s1 vss sg13_hv_nmos w=1u l=0.45u
xlow2 s2 g vss vss sg13_lv_nmos w=1u
+ l=0.13u
xcas2 d2 cg s2 vss sg13_hv_nmos w=1u l=0.45u
.ends
xdut a b gate casc 0 pair
"""


def raw_header(nodes, body_word):
    names = ["time"] + list(nodes)
    points = len(nodes[names[1]])
    lines = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{i}\t{'time' if n == 'time' else f'v({n})'}\tvoltage" for i, n in enumerate(names)]
    lines.append(body_word)
    return names, points, lines


def write_raw(path, nodes):
    names, points, lines = raw_header(nodes, "Values:")
    for p in range(points):
        lines.append(f" {p}\t{p * 1e-12:.6e}")
        lines += [f"\t{nodes[n][p]:.6e}" for n in names[1:]]
    path.write_text("\n".join(lines) + "\n")
    return path


def write_binary_raw(path, nodes):
    names, points, lines = raw_header(nodes, "Binary:")
    columns = [np.arange(points) * 1e-12] + [np.asarray(nodes[n], dtype=float) for n in names[1:]]
    body = np.column_stack(columns).astype("<f8").tobytes()
    path.write_bytes(("\n".join(lines) + "\n").encode() + body)
    return path


def peak_nodes(first_worse):
    big, small = [0.0, 3.1, 0.2], [0.0, 2.5, 0.1]
    return {
        "a": big if first_worse else small, "b": small if first_worse else big,
        "gate": [1.0, 0.0, 1.0], "casc": [1.1, 1.1, 1.8],
        "xdut.s1": [0.0, 0.6, 0.1] if first_worse else [0.0, 0.5, 0.1],
        "xdut.s2": [0.0, 0.5, 0.1] if first_worse else [0.0, 0.6, 0.1],
    }


@pytest.mark.parametrize("first_worse", [True, False])
@pytest.mark.parametrize("writer", [write_raw, write_binary_raw], ids=["ascii", "binary"])
def test_peaks_worst_in_either_order(tmp_path, capsys, first_worse, writer):
    net = tmp_path / "run.sp"
    net.write_text(NETLIST)
    raw = writer(tmp_path / "run.raw", peak_nodes(first_worse))
    code, f = run(capsys, ["peaks", str(raw), str(net)])
    assert code == 0
    # hv: drain 3.1 V over source 0.6 V is 2.5 V, but gate-drain is 3.1 - 1.1 = 2.0 V
    assert f["hv_peak_v"] == pytest.approx(2.5, abs=1e-3)
    # lv: gate 1.0 V over a drain at 0.0 V, against Vds 0.6 V
    assert f["lv_peak_v"] == pytest.approx(1.0, abs=1e-3)


def test_peaks_truncated_binary_raw_fails(tmp_path, capsys):
    net = tmp_path / "run.sp"
    net.write_text(NETLIST)
    raw = write_binary_raw(tmp_path / "run.raw", peak_nodes(True))
    raw.write_bytes(raw.read_bytes()[:-8])
    assert measure.main(["peaks", str(raw), str(net)]) == 1


def test_peaks_gate_to_drain_counts(tmp_path, capsys):
    nodes = peak_nodes(True)
    nodes["casc"] = [3.5, 1.1, 1.8]
    net = tmp_path / "run.sp"
    net.write_text(NETLIST)
    raw = write_raw(tmp_path / "run.raw", nodes)
    _, f = run(capsys, ["peaks", str(raw), str(net)])
    assert f["hv_peak_v"] == pytest.approx(3.5, abs=1e-3)


def test_peaks_missing_node_or_garbled_raw_fails(tmp_path, capsys):
    net = tmp_path / "run.sp"
    net.write_text(NETLIST)
    nodes = peak_nodes(True)
    del nodes["xdut.s2"]
    assert measure.main(["peaks", str(write_raw(tmp_path / "a.raw", nodes)), str(net)]) == 1
    bad = tmp_path / "b.raw"
    bad.write_text("Title: nothing here\n")
    assert measure.main(["peaks", str(bad), str(net)]) == 1
    assert measure.main(["peaks", str(tmp_path / "none.raw"), str(net)]) == 1
    open_subckt = tmp_path / "open.sp"
    open_subckt.write_text(".subckt pair a b\nx1 a b 0 0 sg13_lv_nmos\n")
    raw = write_raw(tmp_path / "c.raw", peak_nodes(True))
    assert measure.main(["peaks", str(raw), str(open_subckt)]) == 1
