"""Icarus copy of the kit's cell models"""
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(os.path.dirname(HERE), "scripts", "icarus_cells.py")
sys.path.insert(0, os.path.dirname(SCRIPT))

import icarus_cells  # noqa: E402

LATCH = """module cell_dl (Q, D, GATE);
\toutput Q;
\tinput D, GATE;
\treg notifier;
\twire delayed_D, delayed_GATE;
\tlatch_udp (Q, notifier, delayed_GATE, delayed_D);
\tspecify
\t\tifnone (posedge D => (Q : D)) = (0.0,0.0);
\t\t$setuphold (negedge GATE, posedge D, 0, 0, notifier,,, delayed_GATE, delayed_D);
\tendspecify
endmodule
"""


def test_specify_dropped_and_delayed_nets_tied():
    print("converting a latch model")
    out = icarus_cells.convert(LATCH)
    assert "specify" not in out
    assert "assign delayed_D = D;" in out
    assert "assign delayed_GATE = GATE;" in out
    assert "latch_udp" in out


def test_unterminated_specify_is_refused(tmp_path):
    source = tmp_path / "bad.v"
    source.write_text(LATCH.replace("\tendspecify\n", ""))
    result = subprocess.run([sys.executable, SCRIPT, str(source), str(tmp_path / "out.v")],
                            capture_output=True, text=True)
    assert result.returncode != 0


def test_missing_input_fails(tmp_path):
    result = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "none.v"), str(tmp_path / "out.v")],
                            capture_output=True, text=True)
    assert result.returncode != 0
