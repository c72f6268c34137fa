#!/usr/bin/env python3
"""Converter bench: runs benches/BENCH.sp on the netlist that signoff gives and prints its figures"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import transient  # noqa: E402


def main(argv):
    if len(argv) != 1:
        sys.exit("usage: converter.py BENCH")
    bench = argv[0]
    root = os.getcwd()
    deck = os.path.join(root, "benches", f"{bench}.sp")
    if not os.path.exists(deck):
        sys.exit(f"converter.py: no deck {deck}")
    folder = transient.required("SIGNOFF_DIR")
    vddl = float(transient.required("SIGNOFF_VDDL"))
    try:
        header, netlist = transient.required("SIGNOFF_HEADER"), transient.required("SIGNOFF_NETLIST")
        attempts, cpu = transient.run(root, deck, header, netlist, folder)
        figures = measure.run_figures(bench, folder, "run.log", vddl, cpu)
        figures["attempts"] = attempts
    except (transient.TransientError, measure.MeasureError) as error:
        sys.exit(f"converter.py: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv[1:])
