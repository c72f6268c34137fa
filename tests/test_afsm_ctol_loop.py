"""afsm settles when the CtoL blank ends as ls_cmp recovers"""
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
BENCH = os.path.join(HERE, "cases", "afsm_ctol_loop.sv")
EVENTS = os.path.join(HERE, "cases", "afsm_ctol_loop.txt")
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "verilog")
MAPPED = os.path.join(ROOT, "build", "rtl", "afsm_mapped.v")
UDP = os.path.join(KIT, "sg13g2_udp.v")


def sources(view, tmp_path):
    if view == "rtl":
        return [os.path.join(ROOT, "rtl", "afsm.sv")]
    if view == "mapped":
        return [MAPPED, os.path.join(ROOT, "build", "rtl", "sg13g2_cells.v"), UDP]

    # Rebuild the cell models without delays, as the co-simulation once ran them
    cells = tmp_path / "sg13g2_cells_zero.v"
    subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "icarus_cells.py"), "--zero-delay",
                    os.path.join(KIT, "sg13g2_stdcell.v"), str(cells)], check=True)
    return [MAPPED, str(cells), UDP]


@pytest.mark.parametrize("view", ["rtl", "mapped", "mapped_zero_delay"])
def test_ctol_blank_race_settles(view, tmp_path):
    files = sources(view, tmp_path)
    missing = [path for path in files if not os.path.exists(path)]
    assert not missing, f"missing {missing}; make rtl builds the mapped netlist"
    print(f"replaying the ss_cold CtoL inputs on the {view} view")
    binary = tmp_path / "ctol_loop"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), BENCH, *files], check=True)
    result = subprocess.run(["vvp", "-n", str(binary), f"+events={EVENTS}"], capture_output=True, text=True,
                            timeout=60)
    print(result.stdout)
    assert result.returncode == 0
    assert "afsm_ctol_loop: PASS" in result.stdout
    assert "FAIL" not in result.stdout
