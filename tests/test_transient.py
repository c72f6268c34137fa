"""Tests of the converter transient runner"""
import os
import stat
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import transient  # noqa: E402

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))

DECK = """Test deck
.param vref=0.8
.include benches/board.inc
.control
tran 1n 10u 0 2n
.endc
.end
"""


def write(path, text):
    with open(path, "w") as handle:
        handle.write(text)
    return str(path)


def test_deck_takes_the_attempt_settings_and_the_header_params(tmp_path):
    deck = write(tmp_path / "deck.sp", DECK)
    header = write(tmp_path / "header.spice", "* header\n.temp 27\n.param vdd=2.5\n.param vref=3.3\n")
    text = transient.deck_text(ROOT, deck, header, "/cells.spice", 1.9, 1e-4)
    lines = text.split("\n")
    assert lines[0] == "Test deck"
    assert lines[1] == f".include {header}"
    assert lines[2] == ".include /cells.spice"
    assert "tran 1n 10u 0 1.9n" in lines
    assert "tran 1n 10u 0 2n" not in lines
    assert ".options method=gear reltol=0.0001 " in text and "reltol=1e-3" not in text
    assert f".include {ROOT}/spice/varirail.sp" in text
    # the bench setting of the header comes after the deck's default
    assert text.rindex(".param vref=3.3") > text.index(".param vref=0.8")
    assert lines[-2] == ".end"


def test_deck_without_a_full_tran_line_fails(tmp_path):
    deck = write(tmp_path / "deck.sp", DECK.replace("tran 1n 10u 0 2n", "tran 1n 10u"))
    header = write(tmp_path / "header.spice", ".param vdd=2.5\n")
    with pytest.raises(transient.TransientError):
        transient.deck_text(ROOT, deck, header, "/cells.spice", 2.0, 1e-3)


def test_deck_with_two_tran_lines_fails(tmp_path):
    deck = write(tmp_path / "deck.sp", DECK.replace("tran 1n 10u 0 2n", "tran 1n 10u 0 2n\ntran 1n 20u 0 2n"))
    header = write(tmp_path / "header.spice", ".param vdd=2.5\n")
    with pytest.raises(transient.TransientError):
        transient.deck_text(ROOT, deck, header, "/cells.spice", 2.0, 1e-3)


def fake_ngspice(folder, script):
    """An ngspice on PATH that writes the given shell lines' output as its log."""
    path = folder / "ngspice"
    write(path, "#!/bin/sh\n" + script)
    path.chmod(path.stat().st_mode | stat.S_IEXEC)
    return str(folder)


@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    deck = write(tmp_path / "deck.sp", DECK)
    header = write(tmp_path / "header.spice", ".param vdd=2.5\n")
    folder = tmp_path / "run"
    folder.mkdir()
    tools = tmp_path / "tools"
    tools.mkdir()
    return deck, header, folder, tools, monkeypatch


def run_with(run_folder, script):
    """Run the deck with a fake ngspice that runs script."""
    deck, header, folder, tools, monkeypatch = run_folder
    fake_ngspice(tools, script)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    return transient.run(ROOT, deck, header, "/cells.spice", str(folder))


END = 'echo "time[length(time)-1] = 1.000000e-05"'


def test_a_time_step_stop_is_run_again_with_a_window_around_it(run_folder):
    folder = run_folder[2]
    # stop on the first call only, as ngspice does when it exits normally after an aborted tran
    attempts, cpu = run_with(run_folder, f'if [ -f first ]; then echo done; {END}; else touch first; '
                                         'echo "doAnalyses: TRAN:  Timestep too small; time = 1e-06, timestep = 2.5e-21"; fi\n')
    assert attempts == 2
    assert cpu >= 0.0
    deck = open(folder / "run.sp").read().split("\n")
    assert ".options method=gear reltol=0.001 " in "\n".join(deck)
    start = deck.index("stop when time > 9e-07")
    assert deck[start:start + 10] == [
        "stop when time > 9e-07", "tran 1n 10u 0 2.0n", "delete all", "option reltol=0.0001",
        "stop when time > 1.2e-06", "resume", "delete all", "option reltol=0.001", "resume",
        "print time[length(time)-1]"]
    assert "Timestep too small" in open(folder / "run.log.attempt1").read()
    assert open(folder / "run.log").read().startswith("done\n")


def test_a_windowed_run_that_ends_early_fails(run_folder):
    with pytest.raises(transient.TransientError, match="before"):
        run_with(run_folder, 'if [ -f first ]; then echo "time[length(time)-1] = 1.2e-06"; else touch first; '
                             'echo "doAnalyses: TRAN:  Timestep too small; time = 1e-06"; fi\n')


def test_a_windowed_run_without_its_end_time_fails(run_folder):
    with pytest.raises(transient.TransientError, match="last time point"):
        run_with(run_folder, 'if [ -f first ]; then echo done; else touch first; '
                             'echo "doAnalyses: TRAN:  Timestep too small; time = 1e-06"; fi\n')


def test_a_stop_inside_its_window_takes_the_whole_run_tighter(run_folder):
    folder = run_folder[2]
    attempts, _ = run_with(run_folder, 'if [ -f second ]; then echo done; elif [ -f first ]; then touch second; '
                                       'echo "doAnalyses: TRAN:  Timestep too small; time = 1.1e-06"; '
                                       'else touch first; echo "doAnalyses: TRAN:  Timestep too small; time = 1e-06"; fi\n')
    assert attempts == 3
    deck = open(folder / "run.sp").read()
    assert ".options method=gear reltol=0.0001 " in deck
    assert "stop when" not in deck and "tran 1n 10u 0 2.0n" in deck.split("\n")


def test_a_fourth_stop_takes_the_whole_run_tighter(run_folder):
    folder = run_folder[2]
    script = ('n=$(cat count 2>/dev/null || echo 0); n=$((n+1)); echo $n > count; '
              'if [ $n -le 4 ]; then echo "doAnalyses: TRAN:  Timestep too small; time = ${n}e-06"; '
              'else echo done; fi\n')
    attempts, _ = run_with(run_folder, script)
    assert attempts == 5
    assert "stop when" not in open(folder / "run.sp").read()
    attempt4 = open(folder / "run.log.attempt4").read()
    assert "4e-06" in attempt4


def test_stops_in_every_attempt_fail(run_folder):
    with pytest.raises(transient.TransientError, match="every attempt"):
        run_with(run_folder, 'echo "doAnalyses: TRAN:  Timestep too small; time = 1e-06"\n')
    assert os.path.exists(run_folder[2] / "run.log.attempt3")


def test_a_run_held_to_one_attempt_fails_on_its_stop(run_folder):
    deck, header, folder, tools, monkeypatch = run_folder
    fake_ngspice(tools, 'echo "doAnalyses: TRAN:  Timestep too small; time = 1e-06"\n')
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(transient.TransientError, match="every attempt"):
        transient.run(ROOT, deck, header, "/cells.spice", str(folder), max_attempts=1)
    assert not os.path.exists(folder / "run.log.attempt2")


def test_another_ngspice_failure_is_not_run_again(run_folder):
    with pytest.raises(transient.TransientError, match="failed"):
        run_with(run_folder, 'echo "Error: unknown subckt"; exit 1\n')
    assert "tran 1n 10u 0 2.0n" in open(run_folder[2] / "run.sp").read()


def test_a_stop_without_its_time_fails(run_folder):
    with pytest.raises(transient.TransientError, match="without its time"):
        run_with(run_folder, 'echo "Timestep too small"\n')


def test_windows_merge_and_stay_inside_the_run():
    assert transient.add_window([], 1e-6, 10e-6) == [(pytest.approx(0.9e-6), pytest.approx(1.2e-6))]
    merged = transient.add_window([(0.9e-6, 1.2e-6)], 1.25e-6, 10e-6)
    assert merged == [(pytest.approx(0.9e-6), pytest.approx(1.45e-6))]
    apart = transient.add_window([(4.9e-6, 5.2e-6)], 1e-6, 10e-6)
    assert [start for start, _ in apart] == [pytest.approx(0.9e-6), pytest.approx(4.9e-6)]
    assert transient.add_window([], 9.9e-6, 10e-6)[0][1] == pytest.approx(10e-6)
    assert transient.add_window([], 50e-9, 10e-6)[0][0] == pytest.approx(25e-9)


def test_a_window_at_the_end_runs_to_the_end_at_the_tighter_reltol():
    lines = transient.windowed("tran 1n 10u 0 2n", 10e-6, 1e-3, [(9.7e-6, 10e-6)])
    assert lines == ["stop when time > 9.7e-06", "tran 1n 10u 0 2n", "delete all", "option reltol=0.0001",
                     "print time[length(time)-1]"]
    assert transient.windowed("tran 1n 10u 0 2n", 10e-6, 1e-3, []) == ["tran 1n 10u 0 2n"]
    with pytest.raises(transient.TransientError):
        transient.windowed("tran 1n 10u 0 2n", 10e-6, 1e-3, [(2e-6, 3e-6), (2.5e-6, 4e-6)])
    with pytest.raises(transient.TransientError):
        transient.windowed("tran 1n 10u 0 2n", 10e-6, 1e-3, [(9e-6, 11e-6)])


def test_deck_takes_another_top_where_given(tmp_path):
    deck = write(tmp_path / "deck.sp", DECK)
    header = write(tmp_path / "header.spice", ".param vdd=2.5\n")
    text = transient.deck_text(ROOT, deck, header, "/cells.spice", 2.0, 1e-3, top="/run/varirail_offset.sp")
    assert ".include /run/varirail_offset.sp" in text
    assert f".include {ROOT}/spice/varirail.sp" not in text


def test_spice_numbers_take_their_suffix():
    assert transient.spice_number("2.5u") == pytest.approx(2.5e-6)
    assert transient.spice_number("1e-9") == pytest.approx(1e-9)
    with pytest.raises(transient.TransientError):
        transient.spice_number("1meg")
    with pytest.raises(transient.TransientError):
        transient.spice_number("fast")


def test_the_cosimulator_is_named_by_a_lowercase_link(run_folder):
    folder = run_folder[2]
    attempts, _ = run_with(run_folder, "echo done\n")
    assert attempts == 1
    text = open(folder / "run.sp").read()
    assert 'sim_args=["./cosim_afsm_cosim"]' in text
    assert "$ROOT" not in text and f"{ROOT}/build/rtl/afsm_cosim" not in text
    link = folder / "cosim_afsm_cosim"
    assert os.path.islink(link) and os.readlink(link) == os.path.join(ROOT, "build", "rtl", "afsm_cosim")


def test_a_cosimulator_that_does_not_load_stops_the_run_at_once(run_folder):
    print("running a fake ngspice that reports a missing co-simulator and then hangs")
    with pytest.raises(transient.TransientError, match="co-simulator"):
        run_with(run_folder, 'echo "/x/cosim: Unable to open input file."\nexec sleep 600\n')
    assert not os.path.exists(run_folder[2] / "run.log.attempt1")


def test_mismatched_cosimulator_ports_stop_the_run(run_folder):
    with pytest.raises(transient.TransientError, match="co-simulator"):
        run_with(run_folder, 'echo "Warning: mismatched XSPICE/co-simulator input counts: 10/0."\nexec sleep 600\n')


def test_a_missing_cosimulator_fails_before_ngspice(run_folder, tmp_path):
    deck, header, folder, tools, monkeypatch = run_folder
    root = tmp_path / "Root"
    (root / "benches").mkdir(parents=True)
    write(root / "benches" / "board.inc", '.model afsm_model d_cosim sim_args=["$ROOT/build/rtl/afsm_cosim"]\n')
    with pytest.raises(transient.TransientError, match="missing"):
        transient.run(str(root), deck, header, "/cells.spice", str(folder))
