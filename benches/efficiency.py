#!/usr/bin/env python3
"""Efficiency bench: 40 us transistor run at 1.2 V, 20 mA, heavy range"""
import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

RUN_US = 40
START_US = 2.5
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
        handle.write("save v(VOUT) v(LX1) v(LX2) v(VIN) v(VDDL) v(xdut.vmax) v(xdut.g3) v(xdut.g4n) v(xdut.g4p) v(ref_src) "
                     + " ".join(f"v(xdut.st_{state})" for state in measure.STATES)
                     + " i(lcoil) i(vin_meter) i(vddl_meter)\n")
        handle.write(f"tran 1n {START_US + RUN_US}u 0 2n\nrusage time\nwrite wave.raw\n.endc\n.end\n")
    return deck


def main():
    root = os.getcwd()
    folder = required("SIGNOFF_DIR")
    vddl = float(required("SIGNOFF_VDDL"))
    deck = write_deck(root, folder)
    print(f"efficiency.py: running {RUN_US} us transient in {folder}", file=sys.stderr)
    log = os.path.join(folder, "efficiency.log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        sys.exit(f"efficiency.py: ngspice exited with {result.returncode}, see efficiency.log")
    try:
        waves = measure.read_raw(os.path.join(folder, "wave.raw"))
        figures = measure.bench_figures("efficiency", waves, vddl, iload=ILOAD, start=START_US * 1e-6)
        figures["cpu_s_per_us"] = measure.cpu_per_us(log, waves["time"][-1])
    except measure.MeasureError as error:
        sys.exit(f"efficiency.py: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
