#!/usr/bin/env python3
"""Efficiency bench: 40 us transistor run at 1.2 V, 20 mA, heavy range"""
import os
import subprocess
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

RUN_US = 40
START_US = 2
VREF = 1.2
ILOAD = 20e-3


def required(name):
    value = os.environ.get(name)
    if not value:
        sys.exit(f"efficiency.py: {name} is not set")
    return value


def write_deck(root, folder):
    with open(os.path.join(root, "benches", "board.inc")) as handle:
        board = handle.read().replace("$ROOT", root).replace(".include spice/", f".include {root}/spice/")
    deck = os.path.join(folder, "efficiency.sp")
    with open(deck, "w") as handle:
        handle.write("Varirail efficiency, 1.2 V out, 20 mA, heavy range\n")
        handle.write(f".include {required('SIGNOFF_HEADER')}\n")
        handle.write(f".include {required('SIGNOFF_NETLIST')}\n")
        handle.write(f".param vin_v={{vdd}} iload={ILOAD} vout_start={VREF} vref={VREF}\n")
        handle.write(".param heavy=1 en=1\nVref ref_src 0 {vref/4}\n")
        handle.write(board)
        handle.write(".control\nset num_threads=1\nset filetype=binary\n")
        handle.write("save v(VOUT) v(LX2) v(VIN) v(VDDL) v(xdut.vmax) v(xdut.g3) v(xdut.g4n) v(xdut.g4p) v(ref_src) "
                     + " ".join(f"v(xdut.st_{state})" for state in measure.STATES)
                     + " i(lcoil) i(vin_meter) i(vddl_meter)\n")
        handle.write(f"tran 0.2n {START_US + RUN_US}u 0 0.5n\nwrite wave.raw\n.endc\n.end\n")
    return deck


def main():
    root = os.getcwd()
    folder = required("SIGNOFF_DIR")
    vddl = float(required("SIGNOFF_VDDL"))
    deck = write_deck(root, folder)
    print(f"efficiency.py: running {RUN_US} us transient in {folder}", file=sys.stderr)
    started = time.process_time()
    with open(os.path.join(folder, "efficiency.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    cpu = time.process_time() - started
    child = os.times()
    cpu_seconds = child.children_user + child.children_system
    if result.returncode != 0:
        sys.exit(f"efficiency.py: ngspice exited with {result.returncode}, see efficiency.log")
    try:
        waves = measure.read_raw(os.path.join(folder, "wave.raw"))
        figures = measure.bench_figures("efficiency", waves, vddl, iload=ILOAD, start=START_US * 1e-6)
    except measure.MeasureError as error:
        sys.exit(f"efficiency.py: {error}")
    figures["cpu_s_per_us"] = (cpu_seconds + cpu) / (START_US + RUN_US)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
