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
    result = subprocess.run([sys.executable, SCRIPT, "--zero-delay", str(source), str(tmp_path / "out.v")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "specify" in result.stderr


def test_missing_liberty_fails(tmp_path):
    source = tmp_path / "inv.v"
    source.write_text(LATCH)
    result = subprocess.run([sys.executable, SCRIPT, str(source), str(tmp_path / "out.v")],
                            capture_output=True, text=True)
    assert result.returncode != 0


def test_missing_input_fails(tmp_path):
    result = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "none.v"), str(tmp_path / "out.v")],
                            capture_output=True, text=True)
    assert result.returncode != 0


INVERTER = """module cell_inv (Y, A);
\toutput Y;
\tinput A;
\tnot (Y, A);
\tspecify
\t\t(A => Y) = (0.0,0.0);
\tendspecify
endmodule
"""

LIBERTY = """library (tiny) {
  cell (cell_inv) {
    pin (A) { direction : input; }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (table) {
          index_1 ("0.0, 0.2");
          index_2 ("0.0, 0.01");
          values ( \\
            "0.02, 0.06", \\
            "0.04, 0.08" \\
          );
        }
        cell_fall (table) {
          index_1 ("0.0, 0.2");
          index_2 ("0.0, 0.01");
          values ("0.01, 0.03", "0.03, 0.05");
        }
      }
    }
  }
}
"""


def test_liberty_delay_read_at_the_nominal_point():
    print("reading the inverter's delay tables")
    delays = icarus_cells.liberty_delays(LIBERTY)
    rise, fall = delays["cell_inv"]["Y"]
    # 0.1 ns slew and 5 fF load sit in the middle of both tables
    assert rise == pytest.approx(0.05)
    assert fall == pytest.approx(0.03)


def test_output_primitive_gets_the_delay():
    print("converting an inverter with its delay")
    out = icarus_cells.convert(INVERTER, icarus_cells.liberty_delays(LIBERTY))
    assert "not #(0.050, 0.030) (Y, A);" in out
    assert "specify" not in out


def test_output_without_driver_is_refused():
    print("converting a cell whose output has no primitive")
    broken = INVERTER.replace("\tnot (Y, A);\n", "\tassign Y = ~A;\n")
    with pytest.raises(icarus_cells.CellError):
        icarus_cells.convert(broken, icarus_cells.liberty_delays(LIBERTY))


def test_zero_delay_option(tmp_path):
    source = tmp_path / "inv.v"
    source.write_text(INVERTER)
    print("converting without delays")
    result = subprocess.run([sys.executable, SCRIPT, "--zero-delay", str(source), str(tmp_path / "out.v")],
                            capture_output=True, text=True)
    assert result.returncode == 0
    assert "not (Y, A);" in (tmp_path / "out.v").read_text()


@pytest.mark.parametrize("options, expected", [([], "not #(0.050, 0.030)"),
                                              (["--unit-delay", "0.001"], "not #(0.001, 0.001)")])
def test_liberty_option(tmp_path, options, expected):
    source = tmp_path / "inv.v"
    source.write_text(INVERTER)
    liberty = tmp_path / "tiny.lib"
    liberty.write_text(LIBERTY)
    print(f"converting with a given Liberty and options {options}")
    result = subprocess.run([sys.executable, SCRIPT, "--liberty", str(liberty), *options, str(source),
                             str(tmp_path / "out.v")], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert expected in (tmp_path / "out.v").read_text()


def test_unit_delay_must_be_positive(tmp_path):
    source = tmp_path / "inv.v"
    source.write_text(INVERTER)
    liberty = tmp_path / "tiny.lib"
    liberty.write_text(LIBERTY)
    result = subprocess.run([sys.executable, SCRIPT, "--liberty", str(liberty), "--unit-delay", "0", str(source),
                             str(tmp_path / "zero.v")], capture_output=True, text=True)
    assert result.returncode != 0
