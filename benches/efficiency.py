#!/usr/bin/env python3
"""Efficiency bench: 40 us transistor run at 1.2 V, 20 mA, heavy range"""
import argparse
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


def offset_top(root, offset_mv, folder):
    """Copy of the top with a series source at the sense input of ls_cmp, which shifts its trip by offset_mv."""
    with open(os.path.join(root, "spice", "varirail.sp")) as handle:
        lines = handle.read().split("\n")
    found = [index for index, line in enumerate(lines) if re.match(r"Xls\s+SNSL\s", line)]
    if len(found) != 1:
        sys.exit("efficiency.py: the top has no single ls_cmp instance Xls on SNSL")
    index = found[0]
    lines[index] = re.sub(r"^Xls\s+SNSL\s", "Xls SNSL_OFFSET ", lines[index])
    # A positive source lifts the comparator input above SNSL, so the comparator trips while SNSL is lower
    lines.insert(index, f"Vls_offset SNSL_OFFSET SNSL {-offset_mv:g}m")
    copy = os.path.join(folder, "varirail_offset.sp")
    with open(copy, "w") as handle:
        handle.write("\n".join(lines))
    return copy


def figures_of(folder, vddl, cpu_seconds):
    return measure.run_figures("efficiency", folder, "efficiency.log", vddl, cpu_seconds, iload=ILOAD,
                               start=START_US * 1e-6)


def arguments(argv):
    parser = argparse.ArgumentParser(description="efficiency bench on the netlist that signoff gives")
    parser.add_argument("--views", default=",".join(VIEWS),
                        help="comma-separated views to run (extracted, schematic)")
    parser.add_argument("--ls-offset-mv", type=float, default=None,
                        help="move the ls_cmp trip by this much (negative: earlier zero), for a mismatch sample")
    options = parser.parse_args(argv)
    views = tuple(view for view in options.views.split(",") if view)
    if not views or any(view not in VIEWS for view in views) or len(set(views)) != len(views):
        parser.error(f"--views takes a list of {', '.join(VIEWS)}")
    return views, options.ls_offset_mv


def main(argv=None):
    views, offset_mv = arguments(sys.argv[1:] if argv is None else argv)
    root = os.getcwd()
    top = transient.required("SIGNOFF_DIR")
    vddl = float(transient.required("SIGNOFF_VDDL"))
    netlist = transient.required("SIGNOFF_NETLIST")

    # Run the netlist as signoff gives it (the drawn core extracted) and its schematic copy side by side
    netlists = {"extracted": netlist}
    for view in views:
        os.makedirs(os.path.join(top, view), exist_ok=True)
    if "schematic" in views:
        netlists["schematic"] = schematic_netlist(root, netlist, os.path.join(top, "schematic"))
    deck = os.path.join(root, "benches", "efficiency.sp")
    header = transient.required("SIGNOFF_HEADER")
    varirail = None
    if offset_mv is not None:
        varirail = offset_top(root, offset_mv, top)
        print(f"efficiency.py: ls_cmp trip moved by {offset_mv:g} mV", file=sys.stderr)

    def run_view(view):
        print(f"efficiency.py: running the {view} view", file=sys.stderr)
        return transient.run(root, deck, header, netlists[view], os.path.join(top, view), log_name="efficiency.log",
                             top=varirail)

    with ThreadPoolExecutor(max_workers=len(views)) as pool:
        futures = {view: pool.submit(run_view, view) for view in views}
        outcomes = {}
        for view, future in futures.items():
            try:
                outcomes[view] = future.result()
            except transient.TransientError as error:
                sys.exit(f"efficiency.py: {view} view: {error}")
    figures = {}
    try:
        for view in views:
            figures[view] = figures_of(os.path.join(top, view), vddl, outcomes[view][1])
            figures[view]["attempts"] = outcomes[view][0]
    except measure.MeasureError as error:
        sys.exit(f"efficiency.py: {error}")

    # The first view gives the plain figures, the schematic beside the extracted one its prefixed few
    first = views[0]
    for name, value in figures[first].items():
        print(f"{name} = {value:.6g}")
    if first != "schematic" and "schematic" in figures:
        for name in ("eta_pct", "dead_min_ns", "dead_max_ns", "dead_gate_min_ns", "dead_gate_max_ns", "stale_exits",
                     "vds_max_v", "cpu_s_per_us", "attempts"):
            print(f"schematic_{name} = {figures['schematic'][name]:.6g}")


if __name__ == "__main__":
    main()
