"""Measurement code of the converter benches"""
import os

import numpy as np
import pytest

import measure
from rawfile import write_raw

VDDL = 1.2


def quiet_nodes(time, lx1=None, lx2=None):
    """Damper middles at their switch nodes and quiet comparator outputs, for waves that need no such detail."""
    lx1 = np.zeros_like(time) if lx1 is None else lx1
    lx2 = np.zeros_like(time) if lx2 is None else lx2
    return {"v(xdut.xdamper.mida)": lx1, "v(xdut.xdamper.midb)": lx2,
            "v(xdut.hsc)": np.zeros_like(time), "v(xdut.lsc)": np.zeros_like(time)}


def state_waves(time, spans):
    """One-hot state signals, spans as (state, start, stop)."""
    waves = {}
    for state in measure.STATES:
        signal = np.zeros_like(time)
        for name, start, stop in spans:
            if name == state:
                signal[(time >= start) & (time < stop)] = VDDL
        waves[f"v(xdut.st_{state})"] = signal
    return waves


def test_raw_binary_and_ascii_agree(tmp_path):
    print("reading a binary and an ASCII raw file of the same sine")
    time = np.linspace(0, 1e-6, 201)
    values = 0.3 * np.sin(2 * np.pi * 2e6 * time) + 1.2
    for binary in (True, False):
        path = tmp_path / f"sine_{binary}.raw"
        write_raw(path, {"time": time, "v(vout)": values}, binary=binary)
        waves = measure.read_raw(str(path))
        assert np.allclose(waves["v(vout)"], values)


def test_raw_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_raw(str(tmp_path / "none.raw"))


def test_raw_cut_short_fails(tmp_path):
    path = tmp_path / "cut.raw"
    time = np.linspace(0, 1e-6, 101)
    write_raw(path, {"time": time, "v(vout)": time})
    data = path.read_bytes()
    path.write_bytes(data[:-40])
    with pytest.raises(measure.MeasureError):
        measure.read_raw(str(path))


def test_raw_garbled_header_fails(tmp_path):
    path = tmp_path / "garbled.raw"
    path.write_bytes(b"Title: x\nNo. Variables: 2\nNo. Points: 3\nVariables:\n\t0\n")
    with pytest.raises(measure.MeasureError):
        measure.read_raw(str(path))


def test_raw_case_file():
    print("reading the committed ASCII case")
    here = os.path.dirname(os.path.abspath(__file__))
    waves = measure.read_raw(os.path.join(here, "cases", "ramp_ascii_raw.txt"))
    assert waves["v(vout)"][-1] == pytest.approx(2.0)
    assert measure.mean_over(waves["time"], waves["v(vout)"], 0.0, 1e-6) == pytest.approx(1.0)


def test_mean_over_sine_with_offset():
    time = np.linspace(0, 4e-6, 4001)
    values = 1.2 + 0.1 * np.sin(2 * np.pi * 1e6 * time)
    assert measure.mean_over(time, values, 1e-6, 3e-6) == pytest.approx(1.2, abs=1e-6)
    # half a period above the offset
    assert measure.mean_over(time, values, 0.0, 0.5e-6) == pytest.approx(1.2 + 0.2 / np.pi, rel=1e-4)


def test_mean_over_uneven_steps():
    time = np.array([0.0, 1e-6, 1.1e-6, 1.2e-6, 4e-6])
    values = np.array([0.0, 0.0, 1.0, 1.0, 1.0])
    # the dense points must not weigh more than the sparse ones
    assert measure.mean_over(time, values, 0.0, 4e-6) == pytest.approx((0.05 + 2.9) / 4.0, rel=1e-6)


def test_window_outside_run_fails():
    time = np.linspace(0, 5e-6, 11)
    with pytest.raises(measure.MeasureError):
        measure.mean_over(time, time, 4e-6, 10e-6)


def test_peak_to_peak():
    time = np.linspace(0, 30e-6, 3001)
    values = 1.2 + 0.02 * np.sin(2 * np.pi * 1e6 * time)
    values[10] = 5.0   # before the window, ignored
    assert measure.peak_to_peak(time, values, 10e-6, 30e-6) == pytest.approx(0.04, rel=1e-3)


def test_edges_are_not_swapped():
    time = np.linspace(0, 10e-9, 11)
    values = np.array([0, 0, 1, 1, 1, 0, 0, 1, 1, 0, 0], dtype=float)
    assert np.allclose(measure.rising_edges(time, values, 0.5), [2e-9, 7e-9])
    assert np.allclose(measure.falling_edges(time, values, 0.5), [5e-9, 9e-9])


def test_state_entries_after_time():
    time = np.linspace(0, 20e-6, 20001)
    spans = [("chgl", 1e-6, 2e-6), ("ltoc", 2e-6, 3e-6), ("chgl", 12e-6, 13e-6),
             ("ltoc", 13e-6, 14e-6), ("chgl", 15e-6, 16e-6), ("ltov", 16e-6, 17e-6)]
    waves = {"time": time}
    waves.update(state_waves(time, spans))
    counts = measure.state_entries(waves, VDDL, 10e-6)
    assert counts["chgl"] == 2
    assert counts["ltoc"] == 1
    assert counts["ltov"] == 1
    assert counts["disl"] == 0


def test_stale_exit_relative_to_the_range():
    time = np.linspace(0, 2e-6, 200001)
    spans = [("chgl", 100e-9, 180e-9), ("ltoc", 180e-9, 400e-9), ("chgl", 500e-9, 520e-9),
             ("ltoc", 520e-9, 540e-9), ("disl", 1000e-9, 1005e-9)]
    waves = {"time": time}
    waves.update(state_waves(time, spans))
    coil = np.zeros_like(time)
    coil[(time > 170e-9) & (time < 185e-9)] = 0.12    # full heavy charge
    coil[(time > 510e-9) & (time < 525e-9)] = 0.02    # ChgL ends at a sixth of the heavy peak
    coil[(time > 535e-9) & (time < 545e-9)] = 0.012   # LtoC leaves 12 mA behind
    waves["i(lcoil)"] = coil
    # heavy: only the short ChgL; light: the short ChgL and the 12 mA LtoC exit, and the full charge is fine
    assert measure.stale_exits(waves, VDDL, 0.12) == 1
    assert measure.stale_exits(waves, VDDL, 0.04) == 2


def test_ltoc_into_ltov_is_not_stale():
    time = np.linspace(0, 1e-6, 100001)
    spans = [("ltoc", 100e-9, 200e-9), ("ltov", 199e-9, 300e-9), ("chgl", 400e-9, 420e-9)]
    waves = {"time": time}
    waves.update(state_waves(time, spans))
    coil = np.where((time > 150e-9) & (time < 250e-9), 0.08, 0.0)
    coil = np.where((time > 410e-9) & (time < 430e-9), 0.1, coil)
    waves["i(lcoil)"] = coil
    assert measure.stale_exits(waves, VDDL, 0.12) == 0
    waves["v(xdut.st_ltov)"] = np.zeros_like(time)
    assert measure.stale_exits(waves, VDDL, 0.12) == 1


def test_shortest_state_and_exit_currents():
    time = np.linspace(0, 1e-6, 100001)
    spans = [("idle", 0, 100e-9), ("ctol", 100e-9, 160e-9), ("disl", 160e-9, 167e-9), ("ctol", 167e-9, 300e-9),
             ("disl", 300e-9, 400e-9)]
    waves = {"time": time}
    waves.update(state_waves(time, spans))
    waves["i(lcoil)"] = np.where(time < 200e-9, 0.015, -0.004)
    assert measure.shortest_state(waves, VDDL) == pytest.approx(7e-9, abs=2e-11)
    ends = measure.exit_currents(waves, VDDL, "disl")
    assert np.allclose(ends, [0.015, -0.004])


def test_switch_nodes_pick_the_worst_in_both_orders():
    time = np.linspace(0, 1e-6, 4)
    for lx1, lx2 in (([2.8, -0.4, 0.0, 0.1], [0.0, 3.3, 1.2, 1.3]), ([-0.4, 2.8, 0.1, 0.0], [3.3, 0.0, 1.3, 1.2])):
        waves = {"time": time, "v(lx1)": np.array(lx1), "v(lx2)": np.array(lx2),
                 "v(vin)": np.full(4, 2.8), "v(vout)": np.full(4, 1.2)}
        waves.update(quiet_nodes(time, waves["v(lx1)"], waves["v(lx2)"]))
        figures = measure.switch_nodes(waves)
        assert figures["lx1_min_v"] == pytest.approx(-0.4)
        assert figures["lx2_max_v"] == pytest.approx(3.3)
        # M1 sees 2.8 + 0.4 V, more than M3 at 3.3 V would not be
        assert figures["vds_max_v"] == pytest.approx(3.3)
        assert figures["lx_beyond_v"] == pytest.approx(0.5)


def test_analysis_per_us_reads_the_last_analysis_time(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Total analysis time (seconds) = 3.0\nmore\nTotal analysis time (seconds) = 120.5\n")
    assert measure.analysis_per_us(str(log), 10e-6) == pytest.approx(12.05)
    log.write_text("no timing here\n")
    with pytest.raises(measure.MeasureError):
        measure.analysis_per_us(str(log), 10e-6)
    with pytest.raises(measure.MeasureError):
        measure.analysis_per_us(str(tmp_path / "none.log"), 10e-6)


def test_stress_picks_the_worst_in_both_orders():
    time = np.linspace(0, 1e-6, 5)
    for lx2 in ([3.1, 3.6, 3.0, 2.0, 0.0], [3.6, 3.1, 3.0, 2.0, 0.0]):
        waves = {"time": time, "v(lx2)": np.array(lx2), "v(vin)": np.full(5, 2.8),
                 "v(vout)": np.array([1.2, 1.2, 3.0, 1.2, 1.2]),
                 "v(xdut.vmax)": np.array([2.8, 3.0, 3.1, 2.8, 2.8])}
        peak, over = measure.stress(waves)
        assert peak == pytest.approx(3.6)
        assert over == pytest.approx(0.2)


def test_settle_time_uses_the_last_entry():
    time = np.linspace(0, 25e-6, 25001)
    values = np.where(time < 12e-6, 0.9 + 0.2e6 * time, 3.0)
    values = np.where((time > 16e-6) & (time < 17e-6), 2.9, values)
    settled = measure.settle_time(time, values, 3.0, 0.05, 2e-6)
    assert settled == pytest.approx(15e-6, abs=2e-9)


def test_settle_time_fails_when_the_output_leaves_for_good():
    time = np.linspace(0, 25e-6, 25001)
    values = np.where(time < 12e-6, 2.0, 3.0)
    values = np.where(time > 16e-6, 2.9, values)
    assert measure.settle_time(time, values, 3.0, 0.05, 2e-6) is None


def test_efficiency_known_answer():
    time = np.linspace(0, 40e-6, 4001)
    waves = {"time": time, "v(vin)": np.full_like(time, 2.0), "i(vin_meter)": np.full_like(time, 0.1),
             "v(vddl)": np.full_like(time, 1.2), "i(vddl_meter)": np.zeros_like(time),
             "v(vout)": np.full_like(time, 1.0), "i(lcoil)": np.zeros_like(time)}
    assert measure.efficiency(waves, 100e-9, 2.2e-6, 0.15) == pytest.approx(75.0)


def test_efficiency_counts_stored_energy_with_its_sign():
    time = np.linspace(0, 40e-6, 4001)
    vout = np.linspace(1.0, 2.0, time.size)
    waves = {"time": time, "v(vin)": np.full_like(time, 2.0), "i(vin_meter)": np.full_like(time, 0.1),
             "v(vddl)": np.full_like(time, 1.2), "i(vddl_meter)": np.full_like(time, 1e-3),
             "v(vout)": vout, "i(lcoil)": np.zeros_like(time)}
    energy_in = 2.0 * 0.1 * 40e-6 + 1.2e-3 * 40e-6
    energy_out = 0.1 * 1.5 * 40e-6 + 0.5 * 1e-6 * (4.0 - 1.0)
    assert measure.efficiency(waves, 1e-6, 2.2e-6, 0.1) == pytest.approx(100 * energy_out / energy_in, rel=1e-6)


def test_track_error_is_absolute(tmp_path):
    time = np.linspace(0, 10e-6, 10001)
    spans = [("idle", 0, 5e-6), ("chgl", 5e-6, 5.1e-6), ("ltoc", 5.1e-6, 5.3e-6), ("idle", 5.3e-6, 10e-6)]
    base = {"time": time, "v(ref_src)": np.full_like(time, 3.3 / 4), "v(lx1)": np.zeros_like(time),
            "v(lx2)": np.zeros_like(time),
            "v(vin)": np.full_like(time, 2.8), "v(xdut.vmax)": np.full_like(time, 3.3),
            "i(lcoil)": np.zeros_like(time)}
    base.update(state_waves(time, spans))
    base.update(quiet_nodes(time))
    for offset in (-0.7, 0.7):
        waves = dict(base, **{"v(vout)": np.full_like(time, 3.3 + offset)})
        figures = measure.bench_figures("track", waves, VDDL)
        assert figures["error_mv"] == pytest.approx(700.0, rel=1e-6)


def test_unknown_bench_fails():
    time = np.linspace(0, 1e-6, 3)
    with pytest.raises(measure.MeasureError):
        measure.bench_figures("nothing", {"time": time, "v(vout)": time}, VDDL)


def test_command_line_fails_without_file(tmp_path, capsys):
    assert measure.main(["track", "--raw", str(tmp_path / "none.raw"), "--vddl", "1.2"]) == 1


def test_dead_time_from_m3_off_to_first_m4_gate():
    time = np.linspace(0, 100e-9, 100001)
    vin = np.full_like(time, 2.8)
    vmax = np.full_like(time, 2.8)
    g3 = np.where((time > 10e-9) & (time < 40e-9), 2.8, 0.0)
    # M4P turns on 1.5 ns after M3 is off, M4N 0.5 ns later still
    g4p = np.where((time > 41.5e-9) & (time < 80e-9), 0.0, 2.8)
    g4n = np.where((time > 42.0e-9) & (time < 80e-9), 2.8, 0.0)
    waves = {"time": time, "v(vin)": vin, "v(xdut.vmax)": vmax, "v(xdut.g3)": g3,
             "v(xdut.g4n)": g4n, "v(xdut.g4p)": g4p}
    deads = measure.dead_times(waves)
    assert deads.size == 1
    assert deads[0] == pytest.approx(1.5e-9, abs=2e-12)


def test_dead_time_fails_without_a_handover():
    time = np.linspace(0, 100e-9, 1001)
    flat = np.zeros_like(time)
    waves = {"time": time, "v(vin)": flat + 2.8, "v(xdut.vmax)": flat + 2.8, "v(xdut.g3)": flat,
             "v(xdut.g4n)": flat, "v(xdut.g4p)": flat + 2.8}
    with pytest.raises(measure.MeasureError):
        measure.dead_times(waves)


def test_efficiency_ignores_the_preset_interval():
    time = np.linspace(0, 42e-6, 4201)
    before = time < 2e-6
    waves = {"time": time, "v(vin)": np.full_like(time, 2.0),
             "i(vin_meter)": np.where(before, 5.0, 0.1),
             "v(vddl)": np.full_like(time, 1.2), "i(vddl_meter)": np.zeros_like(time),
             "v(vout)": np.where(before, 0.0, 1.0), "i(lcoil)": np.zeros_like(time)}
    assert measure.efficiency(waves, 100e-9, 2.2e-6, 0.15, start=2.1e-6) == pytest.approx(75.0, rel=1e-6)
    with pytest.raises(measure.MeasureError):
        measure.efficiency(waves, 100e-9, 2.2e-6, 0.15, start=50e-6)


def test_valley_exit_into_chgl_is_not_stale():
    time = np.linspace(0, 1e-6, 100001)
    spans = [("ltoc", 100e-9, 200e-9), ("chgl", 199e-9, 230e-9), ("ltoc", 300e-9, 400e-9), ("idle", 399e-9, 500e-9)]
    waves = {"time": time}
    waves.update(state_waves(time, spans))
    coil = np.where((time > 190e-9) & (time < 240e-9), 0.09, 0.0)
    coil = np.where((time > 390e-9) & (time < 410e-9), 0.09, coil)
    waves["i(lcoil)"] = coil
    # 90 mA into ChgL is the heavy valley; 90 mA into Idle is stale, and so is 90 mA into ChgL in the light range
    assert measure.stale_exits(waves, VDDL, 0.12) == 1
    assert measure.stale_exits(waves, VDDL, 0.04) == 2


def test_stale_exit_before_the_release_is_not_counted():
    time = np.linspace(0, 3e-6, 300001)
    spans = [("disl", 1200e-9, 1208e-9), ("ltoc", 2500e-9, 2508e-9)]
    waves = {"time": time}
    waves.update(state_waves(time, spans))
    waves["i(lcoil)"] = np.full_like(time, 0.05)
    assert measure.stale_exits(waves, VDDL, 0.12) == 2
    assert measure.stale_exits(waves, VDDL, 0.12, after=2e-6) == 1


def converter_waves(time, vout, reference, spans, coil):
    waves = {"time": time, "v(vout)": vout, "v(ref_src)": reference / 4.0, "v(lx1)": np.zeros_like(time),
             "v(lx2)": np.zeros_like(time), "v(vin)": np.full_like(time, 2.8),
             "v(xdut.vmax)": np.full_like(time, 3.0), "i(lcoil)": coil}
    waves.update(state_waves(time, spans))
    waves.update(quiet_nodes(time))
    return waves


def test_downstep_settles_and_reports_the_disl_exit():
    time = np.linspace(0, 25e-6, 250001)
    reference = np.where(time < 3e-6, 3.0, 1.2)
    vout = np.where(time < 3e-6, 3.0, np.maximum(1.2, 3.0 - 0.2e6 * (time - 3e-6)))
    spans = [("idle", 0, 3e-6), ("ctol", 3e-6, 3.2e-6), ("disl", 3.2e-6, 3.3e-6), ("idle", 3.3e-6, 25e-6)]
    coil = np.where((time > 3.29e-6) & (time < 3.31e-6), -0.006, 0.0)
    figures = measure.bench_figures("downstep", converter_waves(time, vout, reference, spans, coil), VDDL)
    # 1.8 V at 0.2 V/us reaches the 50 mV band 8.75 us after the step
    assert figures["settle_us"] == pytest.approx(8.75, abs=0.01)
    assert figures["disl_end_ma"] == pytest.approx(6.0)


def test_step_reports_the_longest_chgl_after_the_step():
    print("longest ChgL after the step, the one before the step and a shorter one left out")
    time = np.linspace(0, 25e-6, 250001)
    reference = np.where(time < 3e-6, 0.9, 3.0)
    spans = [("chgl", 1e-6, 2.5e-6), ("idle", 2.5e-6, 3.1e-6), ("chgl", 3.1e-6, 3.3e-6), ("ltoc", 3.3e-6, 3.4e-6),
             ("chgl", 3.4e-6, 3.45e-6), ("idle", 3.45e-6, 25e-6)]
    waves = converter_waves(time, np.full_like(time, 3.0), reference, spans, np.zeros_like(time))
    figures = measure.bench_figures("step", waves, VDDL)
    assert figures["chgl_max_ns"] == pytest.approx(200.0, abs=0.5)
    assert figures["settle_us"] == pytest.approx(0.0)


def test_step_counts_a_chgl_still_open_at_the_end():
    time = np.linspace(0, 25e-6, 250001)
    reference = np.where(time < 3e-6, 0.9, 3.0)
    vout = np.where(time < 4e-6, 0.9 + 1e6 * (time - 3e-6).clip(0), 2.46)
    spans = [("idle", 0, 3.1e-6), ("chgl", 3.1e-6, 3.2e-6), ("ltoc", 3.2e-6, 4.4e-6), ("chgl", 4.4e-6, 25.1e-6)]
    waves = converter_waves(time, vout, reference, spans, np.zeros_like(time))
    figures = measure.bench_figures("step", waves, VDDL)
    assert figures["chgl_max_ns"] == pytest.approx(20600.0, abs=1.0)
    assert figures["settle_us"] == 999.0


def test_step_without_chgl_fails():
    time = np.linspace(0, 25e-6, 25001)
    reference = np.where(time < 3e-6, 0.9, 3.0)
    spans = [("chgl", 1e-6, 2e-6), ("idle", 2e-6, 25.1e-6)]
    waves = converter_waves(time, np.full_like(time, 3.0), reference, spans, np.zeros_like(time))
    with pytest.raises(measure.MeasureError):
        measure.bench_figures("step", waves, VDDL)


def test_downstep_without_disl_fails():
    time = np.linspace(0, 25e-6, 25001)
    reference = np.where(time < 3e-6, 3.0, 1.2)
    spans = [("idle", 0, 3e-6), ("ctol", 3e-6, 25e-6)]
    waves = converter_waves(time, np.full_like(time, 1.2), reference, spans, np.zeros_like(time))
    with pytest.raises(measure.MeasureError):
        measure.bench_figures("downstep", waves, VDDL)


def test_light_bench_uses_the_light_peak():
    time = np.linspace(0, 10e-6, 100001)
    spans = [("idle", 0, 5e-6), ("chgl", 5e-6, 5.03e-6), ("ltoc", 5.03e-6, 5.1e-6), ("idle", 5.1e-6, 10e-6)]
    coil = np.where((time > 5.02e-6) & (time < 5.04e-6), 0.03, 0.0)
    waves = converter_waves(time, np.full_like(time, 1.17), np.full_like(time, 1.2), spans, coil)
    figures = measure.bench_figures("light", waves, VDDL)
    assert figures["error_mv"] == pytest.approx(30.0)
    assert figures["stale_exits"] == 0
    # the same 30 mA charge is stale in the heavy range
    assert measure.bench_figures("track", waves, VDDL)["stale_exits"] == 1


def test_load_step_reports_mean_and_lowest_output_after_the_step():
    time = np.linspace(0, 10e-6, 100001)
    spans = [("idle", 0, 5e-6), ("chgl", 5e-6, 5.1e-6), ("ltoc", 5.1e-6, 5.3e-6), ("idle", 5.3e-6, 10e-6)]
    coil = np.where((time > 5.09e-6) & (time < 5.11e-6), 0.12, 0.0)
    # 2.5 V, a 90 mV dip at 5 us that recovers by 6 us, then 2.47 V; the 2.3 V before 4 us is not counted
    vout = np.full_like(time, 2.47)
    vout[time < 4e-6] = 2.3
    dip = (time >= 5e-6) & (time < 6e-6)
    vout[dip] = 2.41 + 0.06 * (time[dip] - 5e-6) / 1e-6
    vout[time >= 6e-6] = 2.47
    waves = converter_waves(time, vout, np.full_like(time, 2.5), spans, coil)
    figures = measure.bench_figures("load_step", waves, VDDL)
    assert figures["error_mv"] == pytest.approx(30.0, abs=0.01)
    assert figures["vout_min_v"] == pytest.approx(2.41, abs=1e-3)
    assert figures["vout_max_v"] == pytest.approx(2.47, abs=1e-3)


def test_schematic_copy_replaces_extracted_cells(tmp_path, monkeypatch):
    print("swapping an extracted cell for its schematic")
    import efficiency
    root = tmp_path / "root"
    (root / "spice").mkdir(parents=True)
    (root / "spice" / "drv.sp").write_text("* drv\n.subckt drv A Y\nXN Y A 0 0 sg13_hv_nmos w=1u l=0.45u\n.ends drv\n")
    netlist = tmp_path / "cells.spice"
    (root / "spice" / "cmp.sp").write_text("* cmp\n.subckt cmp A Y\nRL A Y VSS rhigh w=1u l=2u\n.ends\n")
    netlist.write_text("* kit\n.subckt inv A Y\nXP Y A 1 1 p\n.ends inv\n"
                       "* cmp as signoff writes it\n.subckt cmp A Y\nXRL A Y 0 rhigh w=1u l=2u\n.ends cmp\n"
                       "* drv, extracted\n.subckt drv A Y\nXM0 Y A 0 0 sg13_hv_nmos w=1u l=0.45u ng=1 pre_layout=0\n"
                       "Cw0 A Y 1f\n.ends drv\n")
    copy = efficiency.schematic_netlist(str(root), str(netlist), str(tmp_path))
    text = open(copy).read()
    # only the extracted cell is swapped, the others stay as signoff wrote them
    assert "Cw0" not in text and "XN Y A 0 0" in text
    assert "XRL A Y 0 rhigh" in text and "RL A Y VSS" not in text
    assert ".subckt inv A Y" in text and text.count(".subckt") == 3
    netlist.write_text(".subckt drv A Y\nXM0 Y A 0 0 n pre_layout=0\n")
    with pytest.raises(SystemExit):
        efficiency.schematic_netlist(str(root), str(netlist), str(tmp_path))


def ramp(time, points):
    """Piecewise-linear wave through (time, value) points, flat outside them."""
    return np.interp(time, [t for t, _ in points], [v for _, v in points])


def handover_waves(dead_m3_m4, dead_m1_m2, reverse=None):
    """ChgL to LtoC at 20 ns, gates slewing 2.8 V/ns, LX1 held at -0.45 V and LX2 at 3.25 V as by the clamps;
    optionally LtoC back to ChgL at 200 ns with the dead times (M4 to M3, M2 to M1) given in reverse."""
    time = np.linspace(0, 300e-9, 300001)
    n = 1e-9
    # M3 off (G3 below 0.6 V) and M1 off (G1 above 2.2 V) at 20 + 2.2 / 2.8 ns
    off = 20 * n + 2.2 / 2.8 * n
    # M4P is on once G4P is 0.6 V below LX2, M2 once G2 is 0.6 V above LX1: 0.15 V from the start of the edge
    start4 = off + dead_m3_m4 - 0.15 / 2.8 * n
    start2 = off + dead_m1_m2 - 0.15 / 2.8 * n
    g3 = [(0, 2.8), (20 * n, 2.8), (21 * n, 0.0)]
    g1 = [(0, 0.0), (20 * n, 0.0), (21 * n, 2.8)]
    g4p = [(0, 2.8), (start4, 2.8), (start4 + n, 0.0)]
    g2 = [(0, 0.0), (start2, 0.0), (start2 + n, 2.8)]
    if reverse:
        # M4P and M2 off 2.65 / 2.8 ns after 200 ns, M3 and M1 on 0.6 / 2.8 ns after their edges start
        back = 200 * n + 2.65 / 2.8 * n
        start3 = back + reverse[0] - 0.6 / 2.8 * n
        start1 = back + reverse[1] - 0.6 / 2.8 * n
        g4p += [(200 * n, 0.0), (201 * n, 2.8)]
        g2 += [(200 * n, 2.8), (201 * n, 0.0)]
        g3 += [(start3, 0.0), (start3 + n, 2.8)]
        g1 += [(start1, 2.8), (start1 + n, 0.0)]
    return {"time": time, "v(vin)": np.full_like(time, 2.8), "v(vout)": np.full_like(time, 1.2),
            "v(lx1)": np.full_like(time, -0.45), "v(lx2)": np.full_like(time, 3.25),
            "v(xdut.g1)": ramp(time, g1), "v(xdut.g2)": ramp(time, g2), "v(xdut.g3)": ramp(time, g3),
            "v(xdut.g4p)": ramp(time, g4p), "v(xdut.g4n)": np.zeros_like(time)}


def test_gate_dead_time_from_threshold_to_threshold():
    deads = measure.gate_dead_times(handover_waves(1.3e-9, 0.9e-9))
    assert deads["m3_m4"] == pytest.approx([1.3e-9], abs=3e-12)
    assert deads["m1_m2"] == pytest.approx([0.9e-9], abs=3e-12)
    assert deads["m4_m3"].size == 0 and deads["m2_m1"].size == 0


def test_gate_dead_time_counts_the_reverse_edges_and_an_overlap():
    deads = measure.gate_dead_times(handover_waves(1.3e-9, 0.9e-9, reverse=(1.7e-9, -0.4e-9)))
    assert deads["m4_m3"] == pytest.approx([1.7e-9], abs=3e-12)
    assert deads["m2_m1"] == pytest.approx([-0.4e-9], abs=3e-12)


@pytest.mark.parametrize("order", [(1.3e-9, 0.9e-9), (0.9e-9, 1.3e-9)])
def test_gate_dead_figures_pick_the_worst_in_both_orders(order):
    figures = measure.gate_dead_figures(handover_waves(*order))
    assert figures["dead_gate_min_ns"] == pytest.approx(0.9, abs=0.005)
    assert figures["dead_gate_max_ns"] == pytest.approx(1.3, abs=0.005)
    assert figures["handovers_m3_m4"] == 1 and figures["handovers_m4_m3"] == 0


def test_gate_dead_time_fails_without_a_gate_or_a_handover():
    waves = handover_waves(1.3e-9, 0.9e-9)
    del waves["v(xdut.g1)"]
    with pytest.raises(measure.MeasureError):
        measure.gate_dead_times(waves)
    waves = handover_waves(1.3e-9, 0.9e-9)
    waves["v(xdut.g4p)"] = np.full_like(waves["time"], 2.8)
    with pytest.raises(measure.MeasureError):
        measure.gate_dead_times(waves)


def test_damper_devices_count_in_the_worst_drain_source_voltage():
    time = np.linspace(0, 1e-6, 4)
    lx1, lx2 = np.array([-0.4, 0.0, 0.5, 0.5]), np.array([3.2, 1.2, 0.5, 0.5])
    # the LX1 switch holds 1.8 V, the LX2 switch 1.8 V or 3.4 V; M3 alone holds 3.2 V
    for mida, midb in (([1.4, 0.0, 0.5, 0.5], [1.4, 1.2, 0.5, 0.5]), ([1.4, 0.0, 0.5, 0.5], [-0.2, 1.2, 0.5, 0.5])):
        waves = {"time": time, "v(lx1)": lx1, "v(lx2)": lx2, "v(vin)": np.full(4, 2.8), "v(vout)": np.full(4, 1.2),
                 "v(xdut.xdamper.mida)": np.array(mida), "v(xdut.xdamper.midb)": np.array(midb)}
        figures = measure.switch_nodes(waves)
        damper = max(1.8, abs(3.2 - midb[0]))
        assert figures["damper_vds_max_v"] == pytest.approx(damper)
        assert figures["vds_max_v"] == pytest.approx(max(3.2, damper))
    waves["v(xdut.xdamper.midb)"] = np.array([-0.4, 1.2, 0.5, 0.5])
    assert measure.switch_nodes(waves)["vds_max_v"] == pytest.approx(3.6)
    del waves["v(xdut.xdamper.mida)"]
    with pytest.raises(measure.MeasureError):
        measure.switch_nodes(waves)


def idle_ring_waves(amplitudes, edge_times):
    """Two Idles of 400 ns after pulses, each ringing at 33 MHz with its own amplitude, comparator edges at times."""
    time = np.linspace(0, 2e-6, 200001)
    spans = [("chgl", 0, 0.1e-6), ("ltoc", 0.1e-6, 0.2e-6), ("idle", 0.2e-6, 0.6e-6),
             ("chgl", 0.6e-6, 0.7e-6), ("ltoc", 0.7e-6, 0.8e-6), ("idle", 0.8e-6, 1.2e-6), ("chgl", 1.2e-6, 2e-6)]
    across = np.zeros_like(time)
    for start, amplitude in zip((0.2e-6, 0.8e-6), amplitudes):
        inside = (time >= start) & (time < start + 0.4e-6)
        across[inside] = 0.5 * amplitude * np.sin(2 * np.pi * 33e6 * (time[inside] - start))
    waves = {"time": time, "v(lx1)": 0.6 + across, "v(lx2)": np.full_like(time, 0.6)}
    waves.update(state_waves(time, spans))
    comparator = np.zeros_like(time)
    for edge in edge_times:
        comparator = np.where(time >= edge, VDDL - comparator[np.searchsorted(time, edge)], comparator)
    waves["v(xdut.hsc)"] = comparator
    waves["v(xdut.lsc)"] = np.zeros_like(time)
    return waves


def test_idle_ring_is_the_worst_peak_to_peak_after_the_first_100_ns():
    print("measuring a 33 MHz ring in two Idles, 40 mV and 120 mV peak to peak, in both orders")
    for amplitudes in ((0.04, 0.12), (0.12, 0.04)):
        figures = measure.idle_figures(idle_ring_waves(amplitudes, []), VDDL)
        assert figures["ring_mvpp"] == pytest.approx(120.0, rel=0.01)
        assert figures["idle_windows"] == 2
        assert figures["idle_edges_hsc"] == 0 and figures["idle_edges_lsc"] == 0


def test_idle_ring_ignores_the_first_100_ns_and_the_pulses():
    waves = idle_ring_waves((0.0, 0.0), [])
    # a swing in the first 100 ns of an Idle and a larger one in ChgL do not count
    early = (waves["time"] > 0.22e-6) & (waves["time"] < 0.28e-6)
    waves["v(lx1)"] = np.where(early, 1.6, waves["v(lx1)"])
    waves["v(lx1)"] = np.where(waves["time"] > 1.3e-6, 3.0, waves["v(lx1)"])
    assert measure.idle_figures(waves, VDDL)["ring_mvpp"] == pytest.approx(0.0, abs=1e-9)


def test_idle_edges_count_both_directions_inside_the_counted_span():
    # edges at 0.25 us fall in the first 100 ns, 0.35 and 0.45 us count, 0.65 us is in ChgL, 0.95 us counts
    waves = idle_ring_waves((0.0, 0.0), [0.25e-6, 0.35e-6, 0.45e-6, 0.65e-6, 0.95e-6, 1.0e-6])
    assert measure.idle_figures(waves, VDDL)["idle_edges_hsc"] == 4


def test_idle_figures_need_an_idle_and_the_comparator_outputs():
    waves = idle_ring_waves((0.1, 0.1), [])
    assert measure.idle_figures(waves, VDDL, after=1.5e-6) is None
    del waves["v(xdut.lsc)"]
    with pytest.raises(measure.MeasureError):
        measure.idle_figures(waves, VDDL)
