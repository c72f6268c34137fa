#!/usr/bin/env python3
"""Efficiency bench: 40 us transistor run at 1.2 V, 20 mA, heavy range"""
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

RUN_US = 40
START_US = 2.5
VREF = 1.2
ILOAD = 20e-3
VIEWS = ("extracted", "schematic")
MAX_STEPS_NS = (2, 1.9)


def required(name):
    value = os.environ.get(name)
    if not value:
        sys.exit(f"efficiency.py: {name} is not set")
    return value


def schematic_netlist(root, netlist, folder):
    """Copy of the netlist with every extracted cell (devices marked pre_layout=0) as its schematic."""
    with open(netlist) as handle:
        text = handle.read()
    for name in re.findall(r"^\.subckt\s+(\S+)", text, flags=re.M | re.I):
        pattern = re.compile(r"^\.subckt\s+%s\s.*?^\.ends[^\n]*\n" % re.escape(name), flags=re.M | re.S | re.I)
        found = pattern.search(text)
        if not found:
            sys.exit(f"efficiency.py: no end to the subcircuit {name} in {netlist}")
        if "pre_layout=0" not in found.group(0):
            continue
        source = os.path.join(root, "spice", f"{name}.sp")
        if not os.path.exists(source):
            sys.exit(f"efficiency.py: the extracted cell {name} has no schematic {source}")
        with open(source) as handle:
            schematic = handle.read()
        text = text[:found.start()] + schematic + "\n" + text[found.end():]
    copy = os.path.join(folder, "cells_schematic.spice")
    with open(copy, "w") as handle:
        handle.write(text)
    return copy


def write_deck(root, folder, netlist, step_ns):
    with open(os.path.join(root, "benches", "board.inc")) as handle:
        board = handle.read().replace("$ROOT", root).replace(".include spice/", f".include {root}/spice/")
    deck = os.path.join(folder, "efficiency.sp")
    with open(deck, "w") as handle:
        handle.write("Varirail efficiency, 1.2 V out, 20 mA, heavy range\n")
        handle.write(f".include {required('SIGNOFF_HEADER')}\n")
        handle.write(f".include {netlist}\n")
        handle.write(f".param vin_v={{vdd}} iload={ILOAD} vout_start={VREF} vref={VREF}\n")
        handle.write(".param heavy=1 en=1\nVref ref_src 0 {vref/4}\n")
        handle.write(board)
        handle.write(".control\nset num_threads=1\nset filetype=binary\n")
        handle.write("save v(VOUT) v(LX1) v(LX2) v(VIN) v(VDDL) v(xdut.vmax) v(xdut.g3) v(xdut.g4n) v(xdut.g4p) v(ref_src) "
                     + " ".join(f"v(xdut.st_{state})" for state in measure.STATES)
                     + " i(lcoil) i(vin_meter) i(vddl_meter)\n")
        handle.write(f"tran 1n {START_US + RUN_US}u 0 {step_ns}n\nrusage time\nwrite wave.raw\n.endc\n.end\n")
    return deck


def start_view(root, top, view, netlist, step_ns, running):
    folder = os.path.join(top, view)
    deck = write_deck(root, folder, netlist, step_ns)
    print(f"efficiency.py: running {RUN_US} us transient of the {view} view, {step_ns} ns maximum step", file=sys.stderr)
    log = open(os.path.join(folder, "efficiency.log"), "w")
    process = subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    running[process.pid] = (view, log, process)


def figures_of(folder, vddl, cpu_seconds):
    waves = measure.read_raw(os.path.join(folder, "wave.raw"))
    figures = measure.bench_figures("efficiency", waves, vddl, iload=ILOAD, start=START_US * 1e-6)
    simulated_us = waves["time"][-1] * 1e6
    figures["analysis_s_per_us"] = measure.analysis_per_us(os.path.join(folder, "efficiency.log"), waves["time"][-1])
    figures["cpu_s_per_us"] = cpu_seconds / simulated_us
    return figures


def main():
    root = os.getcwd()
    top = required("SIGNOFF_DIR")
    vddl = float(required("SIGNOFF_VDDL"))
    netlist = required("SIGNOFF_NETLIST")

    # Run the netlist as signoff gives it (the drawn core extracted) and its schematic copy side by side
    netlists = {"extracted": netlist}
    for view in VIEWS:
        os.makedirs(os.path.join(top, view), exist_ok=True)
    netlists["schematic"] = schematic_netlist(root, netlist, os.path.join(top, "schematic"))
    cpu = {view: 0.0 for view in VIEWS}
    attempts = {view: 0 for view in VIEWS}
    running = {}
    for view in VIEWS:
        start_view(root, top, view, netlists[view], MAX_STEPS_NS[0], running)
    while running:
        pid, status, usage = os.wait4(-1, 0)
        if pid not in running:
            continue
        view, log, _ = running.pop(pid)
        log.close()
        cpu[view] += usage.ru_utime + usage.ru_stime
        attempts[view] += 1
        code = os.waitstatus_to_exitcode(status)
        if code == 0:
            continue
        with open(os.path.join(top, view, "efficiency.log"), errors="replace") as handle:
            stalled = "Timestep too small" in handle.read()
        if not stalled or attempts[view] == len(MAX_STEPS_NS):
            for _, other_log, other in running.values():
                other.kill()
                other_log.close()
            sys.exit(f"efficiency.py: ngspice failed for the {view} view (exit {code}, see {view}/efficiency.log)")
        # Rerun once with another maximum step when ngspice stops on its time step in the clamps
        print(f"efficiency.py: the {view} view stopped on its time step; running it again", file=sys.stderr)
        start_view(root, top, view, netlists[view], MAX_STEPS_NS[attempts[view]], running)

    try:
        extracted = figures_of(os.path.join(top, "extracted"), vddl, cpu["extracted"])
        schematic = figures_of(os.path.join(top, "schematic"), vddl, cpu["schematic"])
        extracted["reruns"] = attempts["extracted"] - 1
        schematic["reruns"] = attempts["schematic"] - 1
    except measure.MeasureError as error:
        sys.exit(f"efficiency.py: {error}")
    for name, value in extracted.items():
        print(f"{name} = {value:.6g}")
    for name in ("eta_pct", "dead_min_ns", "dead_max_ns", "stale_exits", "vds_max_v", "cpu_s_per_us", "reruns"):
        print(f"schematic_{name} = {schematic[name]:.6g}")


if __name__ == "__main__":
    main()
