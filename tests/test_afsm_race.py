"""afsm cases in Icarus, on the RTL and on the mapped netlist"""
import os
import subprocess

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
# Each case prints its name, then PASS or FAIL
CASES = {
    # leaves Idle when LO rises in the dead time that enters it
    "afsm_idle_race": "Idle race",
    # a direct buck charge ends when ROOM falls, and the next charge is buck-boost
    "afsm_room_exit": "ROOM exit",
}
CELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "verilog")
VIEWS = {
    "rtl": [os.path.join(ROOT, "rtl", "afsm.sv")],
    "mapped": [os.path.join(ROOT, "build", "rtl", "afsm_mapped.v"), os.path.join(ROOT, "build", "rtl", "sg13g2_cells.v"),
               os.path.join(CELLS, "sg13g2_udp.v")],
}


@pytest.mark.parametrize("case", sorted(CASES))
@pytest.mark.parametrize("view", sorted(VIEWS))
def test_afsm_case(case, view, tmp_path):
    sources = VIEWS[view]
    missing = [path for path in sources if not os.path.exists(path)]
    assert not missing, f"missing {missing}; make rtl builds the mapped netlist"
    print(f"running the {CASES[case]} case on the {view} view")
    binary = tmp_path / case
    cases = os.path.join(HERE, "cases")
    subprocess.run(["iverilog", "-g2012", "-I", cases, "-o", str(binary), os.path.join(cases, f"{case}.sv"), *sources],
                   check=True)
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=60)
    print(result.stdout)
    assert result.returncode == 0
    assert f"{case}: PASS" in result.stdout
    assert "FAIL" not in result.stdout
