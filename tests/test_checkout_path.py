"""Converter deck run from a checkout whose path holds capital letters"""
import os
import re
import shutil
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402
import transient  # noqa: E402

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
MODELS = os.path.join(KIT, "libs.tech", "ngspice", "models")
CORNER_LIBS = (("cornerMOSlv.lib", "mos_tt"), ("cornerMOShv.lib", "mos_tt"), ("cornerRES.lib", "res_typ"),
               ("cornerCAP.lib", "cap_typ"), ("cornerHBT.lib", "hbt_typ"), ("cornerDIO.lib", "dio_tt"))
CELLS = os.path.join(KIT, "libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")
COSIM = os.path.join("build", "rtl", "afsm_cosim")
KIT_RESISTOR = re.compile(r"^R(\S+\s+\S+\s+\S+\s+\S+\s+(?:rhigh|rppd|rsil)\b)", flags=re.M | re.I)


def copy_checkout(target):
    """Copy the files that git tracks, and the built co-simulator, into target."""
    listed = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, check=True).stdout
    for name in listed.decode().split("\0"):
        if name and os.path.exists(os.path.join(ROOT, name)):
            os.makedirs(os.path.join(target, os.path.dirname(name)), exist_ok=True)
            shutil.copy2(os.path.join(ROOT, name), os.path.join(target, name))
    os.makedirs(os.path.join(target, os.path.dirname(COSIM)), exist_ok=True)
    shutil.copy2(os.path.join(ROOT, COSIM), os.path.join(target, COSIM))


def typical_header(path):
    lines = [f".lib {os.path.join(MODELS, name)} {section}" for name, section in CORNER_LIBS]
    lines += [".temp 27", ".param vdd=2.8", ".param vddl=1.2", f'.include "{CELLS}"']
    with open(path, "w") as handle:
        handle.write("* typical corner\n" + "\n".join(lines) + "\n")


def schematic_netlist(root, path):
    """Every block of spice/ but the top, as its schematic, with the kit's resistor subcircuits called as such."""
    with open(path, "w") as handle:
        for name in sorted(os.listdir(os.path.join(root, "spice"))):
            if name.endswith(".sp") and name != "varirail.sp":
                with open(os.path.join(root, "spice", name)) as block:
                    handle.write(KIT_RESISTOR.sub(r"XR\1", block.read()) + "\n")


def test_the_machine_leaves_idle_in_a_checkout_with_capitals(tmp_path, monkeypatch):
    assert os.path.exists(os.path.join(ROOT, COSIM)), "make rtl builds the co-simulator"
    root = str(tmp_path / "CapitalCheckout" / "Varirail")
    print(f"copying the checkout to {root}")
    copy_checkout(root)
    folder = tmp_path / "CapitalCheckout" / "Run"
    folder.mkdir()

    # Load the kit's compact models as its own ngspice set-up does
    shutil.copy(os.path.join(KIT, "libs.tech", "ngspice", ".spiceinit"), folder / ".spiceinit")
    monkeypatch.setenv("PDK_ROOT", os.path.dirname(KIT))
    monkeypatch.setenv("PDK", "ihp-sg13g2")
    header, netlist = str(folder / "header.spice"), str(folder / "cells.spice")
    typical_header(header)
    schematic_netlist(root, netlist)
    deck = os.path.join(root, "tests", "cases", "checkout_deck.sp")

    print("running 2.8 us of the light range at tt on the schematic")
    attempts, cpu = transient.run(root, deck, header, netlist, str(folder), max_attempts=1)
    print(f"finished in {attempts} attempt, {cpu:.0f} s of CPU")
    waves = measure.read_raw(str(folder / "wave.raw"))
    time = waves["time"]
    charges = measure.rising_edges(time, waves["v(xdut.st_chgl)"], 0.6)
    assert np.any(charges > measure.RELEASE_S), "the machine never left Idle after the release"
