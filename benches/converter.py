#!/usr/bin/env python3
"""Converter bench: runs benches/BENCH.sp on the netlist that signoff gives and prints its figures"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import transient  # noqa: E402


def required(name):
    value = os.environ.get(name)
    if not value:
        sys.exit(f"converter.py: {name} is not set")
    return value


def main(argv):
    if len(argv) != 1:
        sys.exit("usage: converter.py BENCH")
    bench = argv[0]
    root = os.getcwd()
    deck = os.path.join(root, "benches", f"{bench}.sp")
    if not os.path.exists(deck):
        sys.exit(f"converter.py: no deck {deck}")
    folder = required("SIGNOFF_DIR")
    vddl = float(required("SIGNOFF_VDDL"))
    try:
        attempts, cpu = transient.run(root, deck, required("SIGNOFF_HEADER"), required("SIGNOFF_NETLIST"), folder)
        waves = measure.read_raw(os.path.join(folder, "wave.raw"))
        figures = measure.bench_figures(bench, waves, vddl)
        simulated_us = waves["time"][-1] * 1e6
        figures["analysis_s_per_us"] = measure.analysis_per_us(os.path.join(folder, "run.log"), waves["time"][-1])
        figures["cpu_s_per_us"] = cpu / simulated_us
        figures["reruns"] = attempts - 1
    except (transient.TransientError, measure.MeasureError) as error:
        sys.exit(f"converter.py: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv[1:])
