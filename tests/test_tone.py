"""Input tone rejection of the psrr bench"""
import numpy as np
import pytest

import measure

FREQUENCY = 200e3
START = 6e-6
PERIODS = 4


def uneven_time(stop=26e-6, seed=7):
    """A time grid with steps from 0.2 to 20 ns, like an ngspice transient."""
    steps = np.random.default_rng(seed).uniform(0.2e-9, 20e-9, size=int(stop / 5e-9))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(time[time < stop], stop)


def tone_waves(time, vin_tone, vout_tone, vout_phase=0.0):
    """A 2.8 V input and a 1.2 V output, each with the tone and a 1.5 MHz switching ripple."""
    phase = 2 * np.pi * FREQUENCY * time
    ripple = 0.01 * np.sin(2 * np.pi * 1.5e6 * time)
    return {"time": time,
            "v(vin)": 2.8 + vin_tone * np.sin(phase) + ripple,
            "v(vout)": 1.2 + vout_tone(time) * np.sin(phase + vout_phase) + ripple}


def test_tone_amplitude_on_an_uneven_grid():
    print("finding a 47 mV tone beside a larger ripple and an offset")
    time = uneven_time()
    values = 2.8 + 0.047 * np.cos(2 * np.pi * FREQUENCY * time + 1.0) + 0.02 * np.sin(2 * np.pi * 3e6 * time)
    assert measure.tone_amplitude(time, values, FREQUENCY, START, PERIODS) == pytest.approx(0.047, rel=2e-3)


def test_rejection_of_a_known_tone():
    print("rejection of 47 mV to 4.7 mV in antiphase, which must be +20 dB")
    time = uneven_time()
    waves = tone_waves(time, 0.047, lambda t: 0.0047 + 0 * t, vout_phase=np.pi)
    figures = measure.tone_figures(waves, FREQUENCY, START, PERIODS)
    assert figures["psrr_db"] == pytest.approx(20.0, abs=0.05)
    assert figures["vin_tone_mv"] == pytest.approx(47.0, rel=2e-3)
    assert figures["vout_tone_mv"] == pytest.approx(4.7, rel=5e-3)


@pytest.mark.parametrize("worse_half", ["first", "second"])
def test_worse_half_is_taken(worse_half):
    print(f"the {worse_half} half carries four times the output tone")
    time = uneven_time()
    middle = START + 2 / FREQUENCY
    if worse_half == "first":
        def vout_tone(t):
            return np.where(t < middle, 0.0188, 0.0047)
    else:
        def vout_tone(t):
            return np.where(t < middle, 0.0047, 0.0188)
    figures = measure.tone_figures(tone_waves(time, 0.047, vout_tone), FREQUENCY, START, PERIODS)
    assert figures["psrr_half_min_db"] == pytest.approx(20.0 * np.log10(0.047 / 0.0188), abs=0.05)
    assert figures["psrr_db"] > figures["psrr_half_min_db"] + 3.0


def test_psrr_bench_figures():
    print("the psrr entry of the bench table reaches the tone figures")
    time = uneven_time()
    waves = tone_waves(time, 0.047, lambda t: 0.00047 + 0 * t)
    zero = np.zeros_like(time)
    waves.update({"v(lx1)": zero, "v(lx2)": zero, "v(xdut.vmax)": zero + 3.0, "v(ref_src)": zero + 0.3,
                  "i(lcoil)": zero, "v(xdut.hsc)": zero, "v(xdut.lsc)": zero, "v(xdut.xdamper.mida)": zero,
                  "v(xdut.xdamper.midb)": zero})
    pulse = (time > 10e-6) & (time < 10.2e-6)
    for state in measure.STATES:
        waves[f"v(xdut.st_{state})"] = zero
    waves["v(xdut.st_chgl)"] = np.where(pulse, 1.2, 0.0)
    waves["v(xdut.st_idle)"] = np.where(pulse, 0.0, 1.2)
    figures = measure.bench_figures("psrr", waves, 1.2)
    assert figures["psrr_db"] == pytest.approx(40.0, abs=0.1)
    assert figures["entries_chgl"] == 1 and "vds_max_v" in figures


def test_missing_output_fails():
    time = uneven_time()
    waves = tone_waves(time, 0.047, lambda t: 0.0047 + 0 * t)
    del waves["v(vout)"]
    with pytest.raises(measure.MeasureError):
        measure.bench_figures("psrr", waves, 1.2)


def test_short_run_fails():
    time = uneven_time(stop=20e-6)
    waves = tone_waves(time, 0.047, lambda t: 0.0047 + 0 * t)
    with pytest.raises(measure.MeasureError):
        measure.bench_figures("psrr", waves, 1.2)


def test_garbled_values_fail():
    time = uneven_time()
    waves = tone_waves(time, 0.047, lambda t: 0.0047 + 0 * t)
    waves["v(vout)"][len(time) // 2] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.bench_figures("psrr", waves, 1.2)


def test_input_without_tone_fails():
    time = uneven_time()
    waves = tone_waves(time, 0.0, lambda t: 0.0047 + 0 * t)
    with pytest.raises(measure.MeasureError):
        measure.bench_figures("psrr", waves, 1.2)
