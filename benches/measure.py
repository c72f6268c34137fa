#!/usr/bin/env python3
"""Converter figures from an ngspice transient"""
import argparse
import os
import sys

import numpy as np

STATES = ("idle", "chgl", "ltoc", "ltov", "ctol", "disl")
LOGIC_THRESHOLD = 0.5        # share of VDDL for a state signal
BLANK_NS = 10.0              # blank delay at tt
STALE_CURRENT_A = 0.02       # coil current that a stale exit must not leave behind
BAND_V = 0.05                # step settling band
RELEASE_S = 2e-6             # board.inc presets the output until t_release


class MeasureError(Exception):
    pass


def read_raw(path):
    """Read a binary or ASCII ngspice raw file of one real transient."""
    if not os.path.exists(path):
        raise MeasureError(f"{path} is missing")
    with open(path, "rb") as handle:
        data = handle.read()
    names = []
    count_vars = count_points = None
    position = 0
    lines_seen = 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise MeasureError(f"{path}: no data section")
        line = data[position:end].decode("latin-1")
        position = end + 1
        lines_seen += 1
        key = line.split(":", 1)[0].strip().lower()
        if key == "no. variables":
            count_vars = int(line.split(":", 1)[1])
        elif key == "no. points":
            count_points = int(line.split(":", 1)[1])
        elif key == "flags" and "complex" in line:
            raise MeasureError(f"{path}: complex data is not a transient")
        elif key == "variables":
            if count_vars is None:
                raise MeasureError(f"{path}: variables before their count")
            for _ in range(count_vars):
                end = data.find(b"\n", position)
                fields = data[position:end].decode("latin-1").split()
                position = end + 1
                if len(fields) < 3:
                    raise MeasureError(f"{path}: garbled variable line")
                names.append(fields[1].lower())
        elif key == "binary":
            expected = count_vars * count_points * 8
            block = data[position:position + expected]
            if len(block) != expected:
                raise MeasureError(f"{path}: data cut short")
            values = np.frombuffer(block, dtype="<f8").reshape(count_points, count_vars)
            break
        elif key == "values":
            rows = data[position:].decode("latin-1").split()
            try:
                numbers = [float(item) for index, item in enumerate(rows)
                           if index % (count_vars + 1) != 0]
            except ValueError as error:
                raise MeasureError(f"{path}: garbled value ({error})")
            if len(numbers) != count_vars * count_points:
                raise MeasureError(f"{path}: data cut short")
            values = np.array(numbers).reshape(count_points, count_vars)
            break
        if lines_seen > 10000:
            raise MeasureError(f"{path}: no header end")
    if not names or names[0] != "time":
        raise MeasureError(f"{path}: not a transient")
    waves = {name: values[:, index] for index, name in enumerate(names)}
    time = waves["time"]
    if len(time) < 2 or np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time does not increase")
    return waves


def wave(waves, name):
    key = name.lower()
    if key not in waves:
        raise MeasureError(f"vector {name} was not saved")
    return waves[key]


def window(time, start, stop):
    slack = 1e-6 * (stop - start)
    if time[0] > start + slack or time[-1] < stop - slack:
        raise MeasureError(f"run covers {time[0]:.3g} to {time[-1]:.3g} s, not {start:.3g} to {stop:.3g} s")
    return (time >= start) & (time <= stop)


def mean_over(time, values, start, stop):
    """Time-weighted mean of values between start and stop."""
    window(time, start, stop)
    stop = min(stop, time[-1])
    grid = np.union1d(time[(time > start) & (time < stop)], [start, stop])
    sampled = np.interp(grid, time, values)
    return np.trapezoid(sampled, grid) / (stop - start)


def peak_to_peak(time, values, start, stop):
    selected = window(time, start, stop)
    return float(values[selected].max() - values[selected].min())


def rising_edges(time, values, threshold):
    above = values > threshold
    return time[1:][above[1:] & ~above[:-1]]


def falling_edges(time, values, threshold):
    above = values > threshold
    return time[1:][~above[1:] & above[:-1]]


def state_entries(waves, vddl, after):
    """Entries into each state after a time."""
    time = wave(waves, "time")
    counts = {}
    for state in STATES:
        edges = rising_edges(time, wave(waves, f"v(xdut.st_{state})"), LOGIC_THRESHOLD * vddl)
        counts[state] = int(np.sum(edges > after))
    return counts


def stale_exits(waves, vddl, after=0.0, blank_ns=BLANK_NS):
    """Exits of LtoC, LtoV or DisL within blank plus 5 ns with coil current left, after a time."""
    time = wave(waves, "time")
    coil = wave(waves, "i(lcoil)")
    count = 0
    for state in ("ltoc", "ltov", "disl"):
        signal = wave(waves, f"v(xdut.st_{state})")
        starts = rising_edges(time, signal, LOGIC_THRESHOLD * vddl)
        for stop in falling_edges(time, signal, LOGIC_THRESHOLD * vddl):
            if stop < after:
                continue
            earlier = starts[starts < stop]
            if earlier.size == 0:
                continue
            if stop - earlier[-1] < (blank_ns + 5.0) * 1e-9:
                if abs(np.interp(stop, time, coil)) > STALE_CURRENT_A:
                    count += 1
    return count


def stress(waves):
    """Peak of LX2, and peak of VMAX above max(VIN, VOUT)."""
    lx2 = wave(waves, "v(lx2)")
    vmax = wave(waves, "v(xdut.vmax)")
    rail = np.maximum(wave(waves, "v(vin)"), wave(waves, "v(vout)"))
    return float(lx2.max()), float((vmax - rail).max())


def dead_times(waves, after=0.0):
    """Gate dead time at each ChgL to LtoC handover after a time, M3 off to M4 on, in seconds."""
    time = wave(waves, "time")
    vin = wave(waves, "v(vin)")
    vmax = wave(waves, "v(xdut.vmax)")
    g3_off = falling_edges(time, wave(waves, "v(xdut.g3)") - 0.5 * vin, 0.0)
    m4n_on = rising_edges(time, wave(waves, "v(xdut.g4n)") - 0.5 * vmax, 0.0)
    m4p_on = falling_edges(time, wave(waves, "v(xdut.g4p)") - 0.5 * vmax, 0.0)
    deads = []
    for start in g3_off[g3_off >= after]:
        later = np.concatenate([m4n_on[m4n_on > start], m4p_on[m4p_on > start]])
        if later.size:
            deads.append(later.min() - start)
    if not deads:
        raise MeasureError("no M3 to M4 handover")
    return np.array(deads)


def settle_time(time, values, target, band, step_time):
    """Time from the step until the output enters the band for good, or None."""
    after = time >= step_time
    outside = np.abs(values - target) > band
    if outside[-1]:
        return None
    leaving = np.nonzero(after & outside)[0]
    if leaving.size == 0:
        return 0.0
    index = leaving[-1] + 1
    return float(time[index] - step_time)


def efficiency(waves, capacitance, inductance, iload, start=0.0):
    """Efficiency from start to the end of the run, stored energy corrected."""
    time = wave(waves, "time")
    stop = time[-1]
    window(time, start, stop)
    vin = wave(waves, "v(vin)")
    iin = wave(waves, "i(vin_meter)")
    vout = wave(waves, "v(vout)")
    coil = wave(waves, "i(lcoil)")
    span = stop - start
    power_in = vin * iin + wave(waves, "v(vddl)") * wave(waves, "i(vddl_meter)")
    energy_in = mean_over(time, power_in, start, stop) * span
    energy_out = mean_over(time, vout * iload, start, stop) * span
    vout_start, coil_start = np.interp(start, time, vout), np.interp(start, time, coil)
    stored = 0.5 * capacitance * (vout[-1] ** 2 - vout_start ** 2) + 0.5 * inductance * (coil[-1] ** 2 - coil_start ** 2)
    if energy_in <= 0:
        raise MeasureError("no input energy")
    return 100.0 * (energy_out + stored) / energy_in


def common_figures(waves, vddl, count_after):
    lx2_peak, vmax_over = stress(waves)
    figures = {"lx2_peak_v": lx2_peak, "vmax_over_v": vmax_over,
               "stale_exits": stale_exits(waves, vddl, after=RELEASE_S)}
    for state, count in state_entries(waves, vddl, count_after).items():
        figures[f"entries_{state}"] = count
    return figures


def bench_figures(bench, waves, vddl, iload=None, start=0.0):
    time = wave(waves, "time")
    vout = wave(waves, "v(vout)")
    figures = {}
    if bench == "track":
        reference = 4.0 * mean_over(time, wave(waves, "v(ref_src)"), 4e-6, 10e-6)
        figures["error_mv"] = 1000.0 * abs(mean_over(time, vout, 4e-6, 10e-6) - reference)
        figures["vout_mean_v"] = mean_over(time, vout, 4e-6, 10e-6)
        figures.update(common_figures(waves, vddl, 4e-6))
    elif bench == "step":
        reference = 4.0 * wave(waves, "v(ref_src)")
        crossing = rising_edges(time, reference, 1.95)
        if crossing.size != 1:
            raise MeasureError("expected one reference step")
        target = float(reference[-1])
        settled = settle_time(time, vout, target, BAND_V, float(crossing[0]))
        figures["settle_us"] = 999.0 if settled is None else settled * 1e6
        figures.update(common_figures(waves, vddl, RELEASE_S))
    elif bench == "ripple":
        figures["ripple_mvpp"] = 1000.0 * peak_to_peak(time, vout, 10e-6, 30e-6)
        figures.update(common_figures(waves, vddl, 10e-6))
    elif bench == "idle":
        supply = wave(waves, "i(vin_meter)") + wave(waves, "i(vddl_meter)")
        figures["idle_ua"] = 1e6 * mean_over(time, supply, 2e-6, 6e-6)
    elif bench == "efficiency":
        if iload is None:
            raise MeasureError("efficiency needs the load current")
        figures["eta_pct"] = efficiency(waves, 100e-9, 2.2e-6, iload, start)
        figures["coil_loss_mw"] = 1e3 * 2.07 * mean_over(time, wave(waves, "i(lcoil)") ** 2, start, time[-1])
        deads = dead_times(waves, after=start)
        figures["dead_min_ns"] = 1e9 * float(deads.min())
        figures["dead_max_ns"] = 1e9 * float(deads.max())
        figures["vout_mean_v"] = mean_over(time, vout, start + 10e-6, time[-1])
        figures.update(common_figures(waves, vddl, start + 10e-6))
    else:
        raise MeasureError(f"unknown bench {bench}")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench")
    parser.add_argument("--raw", default=None, help="raw file (default: wave.raw in $SIGNOFF_DIR)")
    parser.add_argument("--vddl", type=float, default=None)
    args = parser.parse_args(argv)
    raw = args.raw or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "wave.raw")
    vddl = args.vddl if args.vddl is not None else float(os.environ.get("SIGNOFF_VDDL", "nan"))
    try:
        if not np.isfinite(vddl):
            raise MeasureError("VDDL is unknown")
        figures = bench_figures(args.bench, read_raw(raw), vddl)
    except MeasureError as error:
        print(f"measure.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
