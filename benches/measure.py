#!/usr/bin/env python3
"""Converter figures from an ngspice transient"""
import argparse
import os
import re
import sys

import numpy as np

STATES = ("idle", "chgl", "ltoc", "ltov", "ctol", "disl")
LOGIC_THRESHOLD = 0.5        # share of VDDL for a state signal
PEAK_A = {"heavy": 0.12, "light": 0.04}
SHORT_CHARGE = 0.6           # a ChgL that ends below this share of the peak is stale
FAR_FROM_ZERO = 0.25         # an exit at zero current beyond this share of the peak is stale
VALLEY_SHARE = (0.5, 0.9)    # an LtoC that returns to ChgL within this share of the peak ended at its valley
BAND_V = 0.05                # step settling band
RELEASE_S = 2.5e-6           # board.inc presets the output until t_release
SWITCH_VT = 0.6              # hv MOS threshold at tt, 0.62 V (n) and 0.65 V (p) at 0.22 uA a square
HANDOVER_S = 20e-9           # widest gate-to-gate interval taken as one handover
IDLE_SETTLE_S = 100e-9       # the Idle ring and comparator edges count from this long after the entry
COMPARATORS = ("hsc", "lsc")
# Switches that hand over between ChgL and LtoC: (outgoing, incoming), both ways
HANDOVERS = (("m3", "m4"), ("m1", "m2"), ("m4", "m3"), ("m2", "m1"))

# Bench conditions: range, reference step (from, to) and the span of the mean output
BENCHES = {
    "efficiency": {"range": "heavy", "idle": True},
    "step": {"range": "heavy", "step": (0.9, 3.0)},
    "downstep": {"range": "heavy", "step": (3.0, 1.2)},
    "downstep_light": {"range": "light", "step": (3.3, 0.8)},
    "ripple": {"range": "light"},
    "track": {"range": "heavy", "mean": (4e-6, 10e-6)},
    "light": {"range": "light", "mean": (4e-6, 10e-6)},
    "ring": {"range": "light", "mean": (4e-6, 10e-6), "idle": True},
    "psrr": {"range": "heavy", "tone": (200e3, 6e-6, 4)},
    "load_heavy_12": {"range": "heavy", "mean": (4e-6, 8e-6), "extremes": RELEASE_S},
    "load_heavy_33": {"range": "heavy", "mean": (4e-6, 8e-6), "extremes": RELEASE_S},
    "load_light_25": {"range": "light", "mean": (4e-6, 8e-6), "extremes": RELEASE_S},
    "load_light_33": {"range": "light", "mean": (4e-6, 8e-6), "extremes": RELEASE_S},
    "load_step": {"range": "heavy", "mean": (6e-6, 10e-6), "extremes": 4e-6},
    "steady_08": {"range": "heavy", "mean": (4e-6, 10e-6)},
    "steady_12": {"range": "heavy", "mean": (4e-6, 10e-6)},
    "steady_30": {"range": "heavy", "mean": (4e-6, 10e-6)},
}
TONE_MIN_V = 1e-3            # an input tone below this was not applied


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


def state_spans(waves, vddl, state):
    """Start and end of every stay in a state, with the state that follows."""
    time = wave(waves, "time")
    signal = wave(waves, f"v(xdut.st_{state})")
    starts = rising_edges(time, signal, LOGIC_THRESHOLD * vddl)
    spans = []
    for stop in falling_edges(time, signal, LOGIC_THRESHOLD * vddl):
        earlier = starts[starts < stop]
        if earlier.size == 0:
            continue
        following = None
        for other in STATES:
            if other != state and np.interp(stop, time, wave(waves, f"v(xdut.st_{other})")) > LOGIC_THRESHOLD * vddl:
                following = other
        spans.append((float(earlier[-1]), float(stop), following))
    return spans


def stale_exits(waves, vddl, peak, after=0.0):
    """ChgL ended well short of the peak, or LtoC, LtoV, DisL ended well away from zero, after a time. An LtoC
    that returns to ChgL near its valley current is not stale."""
    time = wave(waves, "time")
    coil = wave(waves, "i(lcoil)")
    count = 0
    for state in ("chgl", "ltoc", "ltov", "disl"):
        for _, stop, following in state_spans(waves, vddl, state):
            if stop < after:
                continue
            current = float(np.interp(stop, time, coil))
            if state == "chgl":
                count += current < SHORT_CHARGE * peak
            elif state == "ltoc" and following == "ltov":
                continue
            elif state == "ltoc" and following == "chgl" and \
                    VALLEY_SHARE[0] * peak <= current <= VALLEY_SHARE[1] * peak:
                continue
            else:
                count += abs(current) > FAR_FROM_ZERO * peak
    return int(count)


def longest_stay(waves, vddl, state, after):
    """Longest stay in a state that ends after a time, a stay still open at the end running to the end, in
    seconds, or None."""
    time = wave(waves, "time")
    signal = wave(waves, f"v(xdut.st_{state})")
    threshold = LOGIC_THRESHOLD * vddl
    starts = rising_edges(time, signal, threshold)
    if signal[0] > threshold:
        starts = np.concatenate(([time[0]], starts))
    stops = falling_edges(time, signal, threshold)
    longest = None
    for start in starts:
        later = stops[stops > start]
        stop = float(later[0]) if later.size else float(time[-1])
        if stop > after and (longest is None or stop - start > longest):
            longest = stop - float(start)
    return longest


def shortest_state(waves, vddl, after=0.0):
    """Shortest stay in any state but Idle after a time, in seconds, or None."""
    durations = [stop - start for state in STATES[1:] for start, stop, _ in state_spans(waves, vddl, state)
                 if start >= after]
    return min(durations) if durations else None


def exit_currents(waves, vddl, state, after=0.0):
    """Coil current at every exit from a state after a time."""
    time = wave(waves, "time")
    coil = wave(waves, "i(lcoil)")
    return np.array([np.interp(stop, time, coil) for _, stop, _ in state_spans(waves, vddl, state)
                     if stop >= after])


def stress(waves):
    """Peak of LX2, and peak of VMAX above max(VIN, VOUT)."""
    lx2 = wave(waves, "v(lx2)")
    vmax = wave(waves, "v(xdut.vmax)")
    rail = np.maximum(wave(waves, "v(vin)"), wave(waves, "v(vout)"))
    return float(lx2.max()), float((vmax - rail).max())


def switch_nodes(waves):
    """Extremes of LX1 and LX2, the worst drain-source voltage of M1 to M5 and of the damper, and the excursion
    beyond the rails."""
    lx1 = wave(waves, "v(lx1)")
    lx2 = wave(waves, "v(lx2)")
    vin = wave(waves, "v(vin)")
    vout = wave(waves, "v(vout)")
    drain_source = np.max(np.abs(np.vstack([vin - lx1, lx1, lx2, lx2 - vout, lx2 - vin])), axis=0)
    damper = np.max(np.abs(np.vstack([lx1 - wave(waves, "v(xdut.xdamper.mida)"),
                                      lx2 - wave(waves, "v(xdut.xdamper.midb)")])), axis=0)
    beyond = np.maximum(np.maximum(lx1, lx2) - np.maximum(vin, vout), -np.minimum(lx1, lx2))
    return {"lx1_min_v": float(lx1.min()), "lx1_max_v": float(lx1.max()),
            "lx2_min_v": float(lx2.min()), "lx2_max_v": float(lx2.max()),
            "damper_vds_max_v": float(damper.max()),
            "vds_max_v": float(max(drain_source.max(), damper.max())), "lx_beyond_v": float(beyond.max())}


def idle_windows(waves, vddl, after=0.0):
    """Every stay in Idle that starts after a time, from IDLE_SETTLE_S after its entry to its end."""
    return [(start + IDLE_SETTLE_S, stop) for start, stop, _ in state_spans(waves, vddl, "idle")
            if start >= after and stop - start > IDLE_SETTLE_S]


def idle_figures(waves, vddl, after=0.0):
    """Ring across the coil (LX1 minus LX2, peak to peak) and comparator edges in Idle after its first
    IDLE_SETTLE_S, the worst ring and the sum of edges over every such Idle, or None without one."""
    windows = idle_windows(waves, vddl, after)
    if not windows:
        return None
    time = wave(waves, "time")
    across = wave(waves, "v(lx1)") - wave(waves, "v(lx2)")
    figures = {"ring_mvpp": 1000.0 * max(peak_to_peak(time, across, start, stop) for start, stop in windows),
               "idle_windows": len(windows)}
    for comparator in COMPARATORS:
        signal = wave(waves, f"v(xdut.{comparator})")
        edges = np.concatenate([rising_edges(time, signal, 0.5 * vddl), falling_edges(time, signal, 0.5 * vddl)])
        figures[f"idle_edges_{comparator}"] = int(sum(np.sum((edges > start) & (edges <= stop))
                                                      for start, stop in windows))
    return figures


def run_figures(bench, folder, log_name, vddl, cpu_seconds, **options):
    """The bench's figures from folder/wave.raw, with ngspice's analysis time and the CPU time per simulated us."""
    waves = read_raw(os.path.join(folder, "wave.raw"))
    figures = bench_figures(bench, waves, vddl, **options)
    simulated = waves["time"][-1]
    figures["analysis_s_per_us"] = analysis_per_us(os.path.join(folder, log_name), simulated)
    figures["cpu_s_per_us"] = cpu_seconds / (simulated * 1e6)
    return figures


def analysis_per_us(log_path, simulated):
    """Seconds of ngspice's analysis per simulated microsecond, from its log with rusage time.

    ngspice reports elapsed time here, so the figure equals the CPU time only on an unloaded core."""
    if not os.path.exists(log_path):
        raise MeasureError(f"{log_path} is missing")
    with open(log_path, errors="replace") as handle:
        found = re.findall(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", handle.read())
    if not found:
        raise MeasureError(f"{log_path} holds no analysis time")
    return float(found[-1]) / (simulated * 1e6)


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


def gate_overdrives(waves, threshold=SWITCH_VT):
    """Gate drive of each switch beyond its threshold, from the nodes at its terminals; above zero is on."""
    lx1 = wave(waves, "v(lx1)")
    lx2 = wave(waves, "v(lx2)")
    vin = wave(waves, "v(vin)")
    vout = wave(waves, "v(vout)")
    m4n = wave(waves, "v(xdut.g4n)") - np.minimum(lx2, vout) - threshold
    m4p = np.maximum(lx2, vout) - wave(waves, "v(xdut.g4p)") - threshold
    return {"m1": np.maximum(vin, lx1) - wave(waves, "v(xdut.g1)") - threshold,
            "m2": wave(waves, "v(xdut.g2)") - np.minimum(lx1, 0.0) - threshold,
            "m3": wave(waves, "v(xdut.g3)") - np.minimum(lx2, 0.0) - threshold,
            "m4": np.maximum(m4n, m4p)}


def crossings(time, values, rising):
    """Times at which values cross zero upwards (or downwards), interpolated between points."""
    above = values > 0.0
    index = np.nonzero((above[1:] & ~above[:-1]) if rising else (~above[1:] & above[:-1]))[0]
    before, after = values[index], values[index + 1]
    return time[index] + (time[index + 1] - time[index]) * before / (before - after)


def gate_dead_times(waves, after=0.0):
    """Gate-to-gate dead time of every handover between ChgL (M1, M3) and LtoC (M2, M4) after a time, in seconds.

    Each outgoing switch that turns off is paired with the incoming switch that turns on nearest to it, within
    HANDOVER_S, so an overlap gives a negative dead time. Returns {edge: array}."""
    time = wave(waves, "time")
    drives = gate_overdrives(waves)
    deads = {}
    for outgoing, incoming in HANDOVERS:
        offs = crossings(time, drives[outgoing], rising=False)
        ons = crossings(time, drives[incoming], rising=True)
        found = []
        for start in offs[offs >= after]:
            near = ons[np.abs(ons - start) <= HANDOVER_S]
            if near.size:
                found.append(near[np.argmin(np.abs(near - start))] - start)
        deads[f"{outgoing}_{incoming}"] = np.array(found)
    if not (deads["m3_m4"].size and deads["m1_m2"].size):
        raise MeasureError("no ChgL to LtoC handover")
    return deads


def gate_dead_figures(waves, after=0.0):
    """Shortest and longest gate-to-gate dead time over every handover, and per edge, in ns, with the counts."""
    deads = gate_dead_times(waves, after)
    every = np.concatenate(list(deads.values()))
    figures = {"dead_gate_min_ns": 1e9 * float(every.min()), "dead_gate_max_ns": 1e9 * float(every.max())}
    for edge, values in deads.items():
        if values.size:
            figures[f"dead_{edge}_min_ns"] = 1e9 * float(values.min())
            figures[f"dead_{edge}_max_ns"] = 1e9 * float(values.max())
        figures[f"handovers_{edge}"] = len(values)
    return figures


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


def common_figures(waves, vddl, peak, count_after, needs_idle=False):
    lx2_peak, vmax_over = stress(waves)
    figures = {"lx2_peak_v": lx2_peak, "vmax_over_v": vmax_over,
               "stale_exits": stale_exits(waves, vddl, peak, after=RELEASE_S)}
    figures.update(switch_nodes(waves))
    shortest = shortest_state(waves, vddl, after=RELEASE_S)
    if shortest is None:
        raise MeasureError("no state after the release")
    figures["shortest_state_ns"] = 1e9 * shortest
    for state, count in state_entries(waves, vddl, count_after).items():
        figures[f"entries_{state}"] = count
    figures["entries_guard"] = sum(figures[f"entries_{state}"] for state in ("ltov", "ctol", "disl"))
    idle = idle_figures(waves, vddl, after=count_after)
    if idle is None and needs_idle:
        raise MeasureError(f"no Idle longer than {1e9 * IDLE_SETTLE_S:.0f} ns after {1e6 * count_after:.3g} us")
    figures.update(idle or {})
    return figures


def tone_amplitude(time, values, frequency, start, periods):
    """Amplitude at one frequency over exactly a whole number of periods from start, on any time grid."""
    stop = start + periods / frequency
    window(time, start, stop)
    grid = np.union1d(time[(time > start) & (time < stop)], [start, stop])
    sampled = np.interp(grid, time, values)
    if not np.all(np.isfinite(sampled)):
        raise MeasureError("the tone window holds values that are not numbers")
    sampled = sampled - np.trapezoid(sampled, grid) / (stop - start)
    phase = 2.0 * np.pi * frequency * grid
    cosine = np.trapezoid(sampled * np.cos(phase), grid)
    sine = np.trapezoid(sampled * np.sin(phase), grid)
    return 2.0 * float(np.hypot(cosine, sine)) / (stop - start)


def tone_rejection(time, vin, vout, frequency, start, periods):
    """The tone on VIN and on VOUT over whole periods from start, in V, and the rejection between them in dB."""
    vin_tone = tone_amplitude(time, vin, frequency, start, periods)
    vout_tone = tone_amplitude(time, vout, frequency, start, periods)
    if vin_tone < TONE_MIN_V:
        raise MeasureError(f"the input tone is {1e3 * vin_tone:.3g} mV, so it was not applied")
    if vout_tone <= 0.0:
        raise MeasureError("the output holds no tone at all")
    return vin_tone, vout_tone, 20.0 * float(np.log10(vin_tone / vout_tone))


def tone_figures(waves, frequency, start, periods):
    """Rejection of the input tone at the output over the whole window, and the worse of its two halves."""
    time = wave(waves, "time")
    vin = wave(waves, "v(vin)")
    vout = wave(waves, "v(vout)")
    half = periods // 2
    vin_tone, vout_tone, rejection = tone_rejection(time, vin, vout, frequency, start, periods)
    first = tone_rejection(time, vin, vout, frequency, start, half)[2]
    second = tone_rejection(time, vin, vout, frequency, start + half / frequency, periods - half)[2]
    return {"vin_tone_mv": 1e3 * vin_tone, "vout_tone_mv": 1e3 * vout_tone, "psrr_db": rejection,
            "psrr_half_min_db": min(first, second)}


def bench_figures(bench, waves, vddl, iload=None, start=0.0):
    if bench not in BENCHES and bench != "idle":
        raise MeasureError(f"unknown bench {bench}")
    time = wave(waves, "time")
    vout = wave(waves, "v(vout)")
    if bench == "idle":
        supply = wave(waves, "i(vin_meter)") + wave(waves, "i(vddl_meter)")
        return {"idle_ua": 1e6 * mean_over(time, supply, 3e-6, 6e-6)}
    condition = BENCHES[bench]
    peak = PEAK_A[condition["range"]]
    figures = {}
    count_after = RELEASE_S
    if "tone" in condition:
        figures.update(tone_figures(waves, *condition["tone"]))
        count_after = condition["tone"][1]
    elif "mean" in condition:
        first, last = condition["mean"]
        reference = 4.0 * mean_over(time, wave(waves, "v(ref_src)"), first, last)
        figures["error_mv"] = 1000.0 * abs(mean_over(time, vout, first, last) - reference)
        figures["vout_mean_v"] = mean_over(time, vout, first, last)
        count_after = first
        if "extremes" in condition:
            selected = window(time, condition["extremes"], last)
            figures["vout_min_v"] = float(vout[selected].min())
            figures["vout_max_v"] = float(vout[selected].max())
    elif "step" in condition:
        before, after = condition["step"]
        reference = 4.0 * wave(waves, "v(ref_src)")
        middle = 0.5 * (before + after)
        crossing = (rising_edges if after > before else falling_edges)(time, reference, middle)
        if crossing.size != 1:
            raise MeasureError("expected one reference step")
        target = float(reference[-1])
        if abs(target - after) > 0.01:
            raise MeasureError(f"reference ends at {target:.3f} V, not {after} V")
        settled = settle_time(time, vout, target, BAND_V, float(crossing[0]))
        figures["settle_us"] = 999.0 if settled is None else settled * 1e6
        if after > before:
            longest = longest_stay(waves, vddl, "chgl", float(crossing[0]))
            if longest is None:
                raise MeasureError("no ChgL after the step")
            figures["chgl_max_ns"] = 1e9 * longest
        if bench == "downstep":
            ends = exit_currents(waves, vddl, "disl", after=float(crossing[0]))
            if ends.size == 0:
                raise MeasureError("no DisL after the step")
            figures["disl_end_ma"] = 1e3 * float(np.abs(ends).max())
    elif bench == "ripple":
        figures["ripple_mvpp"] = 1000.0 * peak_to_peak(time, vout, 10e-6, 30e-6)
        count_after = 10e-6
    elif bench == "efficiency":
        if iload is None:
            raise MeasureError("efficiency needs the load current")
        figures["eta_pct"] = efficiency(waves, 100e-9, 2.2e-6, iload, start)
        figures["coil_loss_mw"] = 1e3 * 2.07 * mean_over(time, wave(waves, "i(lcoil)") ** 2, start, time[-1])
        deads = dead_times(waves, after=start)
        figures["dead_min_ns"] = 1e9 * float(deads.min())
        figures["dead_max_ns"] = 1e9 * float(deads.max())
        figures.update(gate_dead_figures(waves, after=start))
        figures["vout_mean_v"] = mean_over(time, vout, start + 10e-6, time[-1])
        count_after = start + 10e-6
    figures.update(common_figures(waves, vddl, peak, count_after, condition.get("idle", False)))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench")
    parser.add_argument("--raw", default=None, help="raw file (default: wave.raw in $SIGNOFF_DIR)")
    parser.add_argument("--vddl", type=float, default=None)
    parser.add_argument("--log", default=None, help="ngspice log (default: run.log beside the raw file)")
    args = parser.parse_args(argv)
    raw = args.raw or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "wave.raw")
    vddl = args.vddl if args.vddl is not None else float(os.environ.get("SIGNOFF_VDDL", "nan"))
    try:
        if not np.isfinite(vddl):
            raise MeasureError("VDDL is unknown")
        waves = read_raw(raw)
        figures = bench_figures(args.bench, waves, vddl)
        if args.bench != "idle":
            log = args.log or os.path.join(os.path.dirname(raw), "run.log")
            figures["analysis_s_per_us"] = analysis_per_us(log, waves["time"][-1])
    except MeasureError as error:
        print(f"measure.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
