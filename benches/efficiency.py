#!/usr/bin/env python3
"""Efficiency bench: 40 us transistor run at 1.2 V, 20 mA, heavy range"""
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import transient  # noqa: E402

START_US = 2.5
ILOAD = 20e-3
VIEWS = ("extracted", "schematic")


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


def figures_of(folder, vddl, cpu_seconds):
    return measure.run_figures("efficiency", folder, "efficiency.log", vddl, cpu_seconds, iload=ILOAD,
                               start=START_US * 1e-6)


def main():
    root = os.getcwd()
    top = transient.required("SIGNOFF_DIR")
    vddl = float(transient.required("SIGNOFF_VDDL"))
    netlist = transient.required("SIGNOFF_NETLIST")

    # Run the netlist as signoff gives it (the drawn core extracted) and its schematic copy side by side
    netlists = {"extracted": netlist}
    for view in VIEWS:
        os.makedirs(os.path.join(top, view), exist_ok=True)
    netlists["schematic"] = schematic_netlist(root, netlist, os.path.join(top, "schematic"))
    deck = os.path.join(root, "benches", "efficiency.sp")
    header = transient.required("SIGNOFF_HEADER")

    def run_view(view):
        print(f"efficiency.py: running the {view} view", file=sys.stderr)
        return transient.run(root, deck, header, netlists[view], os.path.join(top, view), log_name="efficiency.log")

    with ThreadPoolExecutor(max_workers=len(VIEWS)) as pool:
        futures = {view: pool.submit(run_view, view) for view in VIEWS}
        outcomes = {}
        for view, future in futures.items():
            try:
                outcomes[view] = future.result()
            except transient.TransientError as error:
                sys.exit(f"efficiency.py: {view} view: {error}")
    attempts = {view: outcomes[view][0] for view in VIEWS}
    cpu = {view: outcomes[view][1] for view in VIEWS}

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
