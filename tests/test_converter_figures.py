import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import converter_figures as figures  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def write(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, data)
    return str(path)


def square(time, period, high_time, level, delay=0.0):
    phase = np.mod(time - delay, period)
    return np.where((phase < high_time) & (time >= delay), level, 0.0)


def steady(duration=40e-6, efficiency=0.8, ripple=0.008, pwm_edges=()):
    time = np.linspace(0, duration, 400001)
    vout = 3.0 + ripple / 2 * np.sin(2 * np.pi * 2e6 * time)
    load = np.full_like(time, 0.02)
    vin = np.full_like(time, 1.8)
    i_vin = np.full_like(time, 3.0 * 0.02 / 1.8 / efficiency)
    # mode PWM is bits 1 0, PFM 1 1
    pfm_bit = np.zeros_like(time)
    for edge in pwm_edges:
        pfm_bit = np.where(time >= edge, 1.2 - pfm_bit, pfm_bit)
    return {
        "time": time, "vout": vout, "lx": 3.0 + 0.7 * square(time, 500e-9, 50e-9, 1.0),
        "vin": vin, "i_vin": i_vin, "vddl": np.full_like(time, 1.2), "i_vddl": np.zeros_like(time),
        "vref": np.full_like(time, 1.2), "i_vref": np.zeros_like(time), "clk": np.full_like(time, 1.2),
        "i_clk": np.zeros_like(time), "i_out": load, "i_inductor": np.full_like(time, 0.1),
        "n_on": square(time, 500e-9, 150e-9, 1.2, delay=10e-9),
        "mode_1": np.full_like(time, 1.2), "mode_0": pfm_bit,
    }


def test_crossings_direction_and_time():
    time = np.linspace(10e-9, 1e-6, 9901)
    signal = np.sin(2 * np.pi * 2e6 * time)
    rising = figures.crossings(time, signal, 0.0, +1)
    falling = figures.crossings(time, signal, 0.0, -1)
    assert np.allclose(rising, [500e-9], atol=1e-11)
    assert np.allclose(falling, [250e-9, 750e-9], atol=1e-11)


def test_average_of_a_ramp():
    time = np.linspace(0, 1, 11)
    assert figures.average(time, 2 * time, 0.25, 0.75) == pytest.approx(1.0)
    with pytest.raises(figures.MeasurementError):
        figures.average(time, time, 0.5, 1.5)


def test_regulation_known_answers():
    result = figures.regulation(steady(), 10e-6, 0.6)
    assert result["efficiency_pct"] == pytest.approx(80.0, rel=2e-3)
    assert result["fsw_khz"] == pytest.approx(2000, rel=1e-3)
    assert result["ripple_mv"] == pytest.approx(8.0, rel=1e-2)
    assert result["vout_v"][0] == pytest.approx(2.996, abs=1e-4)
    assert result["vout_v"][1] == pytest.approx(3.004, abs=1e-4)
    assert result["lx_peak_v"] == pytest.approx(3.7)
    assert result["mode_changes"] == 0


def test_regulation_counts_mode_changes_both_ways():
    result = figures.regulation(steady(pwm_edges=(20e-6, 25e-6, 30e-6)), 10e-6, 0.6)
    assert result["mode_changes"] == 3


def test_regulation_counts_every_supply():
    waveform = steady(efficiency=0.8)
    waveform["i_vddl"] = np.full_like(waveform["time"], 0.01 * 0.06 / 1.2)
    result = figures.regulation(waveform, 10e-6, 0.6)
    assert result["efficiency_pct"] == pytest.approx(100 * 0.06 / (0.075 + 0.0006), rel=2e-3)


def test_regulation_needs_cycles():
    waveform = steady()
    waveform["n_on"] = np.zeros_like(waveform["time"])
    with pytest.raises(figures.MeasurementError):
        figures.regulation(waveform, 10e-6, 0.6)


def triangle_on_ramp(slope):
    # VOUT falls 7 mV in the first 100 ns of each 500 ns period and climbs back, on a ramp
    time = np.linspace(0, 40e-6, 400001)
    phase = np.mod(time - 10e-9, 500e-9)
    triangle = np.where(phase < 100e-9, -0.007 * phase / 100e-9, -0.007 * (500e-9 - phase) / 400e-9)
    waveform = steady()
    waveform["vout"] = 3.0 + triangle + slope * time
    return waveform


@pytest.mark.parametrize("slope", [500.0, -500.0])
def test_ripple_is_taken_within_one_period(slope):
    result = figures.regulation(triangle_on_ramp(slope), 10e-6, 0.6)
    # 7 mV plus what the ramp adds over the 400 ns of climb
    assert result["ripple_mv"] == pytest.approx(7.0 + 1e3 * abs(slope) * (400e-9 if slope > 0 else 100e-9), rel=2e-3)


@pytest.mark.parametrize("slope", [500.0, -500.0])
def test_drift_of_the_mean(slope):
    result = figures.regulation(triangle_on_ramp(slope), 10e-6, 0.6)
    # 0.5 mV/us over the 29.5 us from the first to the last edge after 10 us
    assert result["drift_mv"] == pytest.approx(0.5 * 29.5, rel=2e-2)
    assert figures.regulation(steady(), 10e-6, 0.6)["drift_mv"] < 0.001


def pfm_waveform(idle_vin_current):
    # one pulse a microsecond in runs of two, 9 us apart, with 30 mA through each pulse
    time = np.linspace(0, 60e-6, 600001)
    waveform = steady(duration=60e-6)
    waveform["time"] = time
    for name in ("vout", "vin", "vddl", "vref", "clk", "i_vddl", "i_vref", "i_clk"):
        waveform[name] = np.resize(waveform[name], time.shape)
    waveform["vout"] = np.full_like(time, 3.0)
    starts = np.array([start + k * 500e-9 for start in np.arange(2e-6, 58e-6, 10e-6) for k in (0, 1)])
    pulse = np.zeros_like(time, dtype=bool)
    for start in starts:
        pulse |= (time >= start) & (time < start + 200e-9)
    waveform["n_on"] = np.where(pulse, 1.2, 0.0)
    waveform["i_vin"] = np.where(pulse, 0.03, idle_vin_current)
    waveform["i_vddl"] = np.full_like(time, 3e-6)
    waveform["i_vref"] = np.zeros_like(time)
    waveform["i_clk"] = np.zeros_like(time)
    # 1 mA into the load and 5 uA from the pin into the IP's VOUT circuits
    waveform["i_out"] = np.where(pulse, 0.02, -5e-6)
    waveform["mode_1"] = np.full_like(time, 1.2)
    waveform["mode_0"] = np.full_like(time, 1.2)
    waveform["lx"] = np.full_like(time, 3.0)
    waveform["i_inductor"] = np.where(pulse, 0.03, 0.0)
    return waveform


def add_ring(waveform, amplitude=0.012, frequency=8.1e6, decay=3.2e-6):
    """A decaying LC ring after the last pulse of each run, in the inductor and both meters."""
    time = waveform["time"]
    ring = np.zeros_like(time)
    falls = figures.crossings(time, waveform["n_on"], 0.6, -1)
    for fall, following in zip(falls[1::2], np.append(falls[2::2], time[-1])):
        after = (time >= fall) & (time < following)
        ring[after] = amplitude * np.exp(-(time[after] - fall) / decay) * np.sin(2 * np.pi * frequency * (time[after] - fall))
    waveform["i_inductor"] = waveform["i_inductor"] + ring
    waveform["i_vin"] = waveform["i_vin"] + ring
    waveform["i_out"] = waveform["i_out"] + ring
    return waveform


@pytest.mark.parametrize("idle", [20e-6, 220e-6])
def test_idle_current_between_pulses(idle):
    result = figures.regulation(pfm_waveform(idle), 1e-6, 0.6)
    assert result["idle_ua"] == pytest.approx(1e6 * (1.8 * idle + 1.2 * 3e-6 + 3.0 * 5e-6) / 1.8, rel=1e-3)
    assert result["mode_changes"] == 0


@pytest.mark.parametrize("idle", [20e-6, 220e-6])
def test_idle_current_through_a_ring(idle):
    # a 12 mA ring would move a plain average by tens of microamperes
    result = figures.regulation(add_ring(pfm_waveform(idle)), 1e-6, 0.6)
    assert result["idle_ua"] == pytest.approx(1e6 * (1.8 * idle + 1.2 * 3e-6 + 3.0 * 5e-6) / 1.8, rel=2e-2)


def test_no_idle_current_in_pwm():
    assert "idle_ua" not in figures.regulation(steady(), 10e-6, 0.6)


def test_mode_bits_changing_apart_count_once():
    time = np.array([0, 1e-6, 1e-6 + 2e-12, 2e-6, 3e-6, 3e-6 + 5e-12, 4e-6])
    # start-up 0 1, then PWM 1 0 with the bits 2 ps apart, then PFM 1 1
    mode_1 = np.array([0, 0, 1.2, 1.2, 1.2, 1.2, 1.2])
    mode_0 = np.array([1.2, 0, 0, 0, 0, 1.2, 1.2])
    mode = figures.mode_of({"mode_1": mode_1, "mode_0": mode_0}, 0.6)
    assert figures.mode_changes(time, mode, 0, 4e-6) == 2
    assert figures.mode_changes(time, mode, 2e-6, 4e-6) == 1


def test_settle_time_of_an_exponential():
    time = np.linspace(0, 50e-6, 50001)
    vout = 3.0 - 3.0 * np.exp(-(time - 1e-6).clip(0) / 5e-6)
    # 3.0 * exp(-t / 5 us) = 0.06 at t = 5 us * ln(50)
    assert figures.settle_time(time, vout, 1e-6, 3.0, 0.06) == pytest.approx(5e-6 * np.log(50), rel=1e-3)


def test_settle_time_when_never_settled():
    time = np.linspace(0, 10e-6, 1001)
    assert figures.settle_time(time, np.full_like(time, 2.5), 1e-6, 3.0, 0.06) == pytest.approx(9e-6)


def startup_waveform(decision=3.25e-6, tau=0.5e-6):
    # enable at 1 us, one bias output rising to 1 uA, the start-up mode (bits 0 1) from the decision
    time = np.linspace(0, 50e-6, 50001)
    en = np.where(time > 1e-6, 1.2, 0.0)
    ramp = np.clip((time - 1e-6) / 20e-6, 0, 1) * 3.2
    vout = np.where(time < 21e-6, ramp, 3.0 + 0.2 * np.exp(-(time - 21e-6) / 2e-6))
    bias = 1e-6 * (1 - np.exp(-(time - 1e-6).clip(0) / tau))
    return {
        "time": time, "vout": vout, "en": en, "bias_current": bias,
        "mode_1": np.zeros_like(time), "mode_0": np.where(time >= decision, 1.2, 0.0),
    }


def test_startup_peak_and_settle():
    result = figures.startup(startup_waveform(), 0.6)
    assert result["vout_peak_v"] == pytest.approx(3.2, abs=1e-3)
    # above 3.06 until 2 us * ln(0.2 / 0.06) after the peak
    assert result["settle_us"] == pytest.approx(20 + 2 * np.log(0.2 / 0.06), abs=0.01)


@pytest.mark.parametrize("decision", [3.25e-6, 1.5e-6])
def test_bias_at_decision_known_answer(decision):
    result = figures.startup(startup_waveform(decision=decision), 0.6)
    # 1 - exp(-(decision - 1 us) / 0.5 us) of the settled 1 uA
    assert result["bias_at_decision_pct"] == pytest.approx(100 * (1 - np.exp(-(decision - 1e-6) / 0.5e-6)), abs=0.05)


def test_bias_at_decision_against_the_settled_current():
    # half the settled current until 5 us, so a factor of 2 in either reading shows
    waveform = startup_waveform(decision=2.25e-6)
    waveform["bias_current"] = np.where(waveform["time"] < 5e-6, 1e-6, 2e-6)
    assert figures.startup(waveform, 0.6)["bias_at_decision_pct"] == pytest.approx(50.0, rel=1e-6)


def test_bias_at_decision_takes_the_first_change_from_off():
    waveform = startup_waveform(decision=1.5e-6)
    time = waveform["time"]
    # unknown bits before enable, then start-up, PWM from 20 us (1 0) and PFM from 30 us (1 1)
    waveform["mode_0"] = np.where((time < 0.5e-6) | ((time >= 1.5e-6) & (time < 20e-6)) | (time >= 30e-6), 1.2, 0.0)
    waveform["mode_1"] = np.where((time < 0.5e-6) | (time >= 20e-6), 1.2, 0.0)
    assert figures.startup(waveform, 0.6)["bias_at_decision_pct"] == pytest.approx(100 * (1 - np.exp(-1)), abs=0.05)


def test_bias_at_decision_needs_a_decision():
    waveform = startup_waveform()
    waveform["mode_0"] = np.zeros_like(waveform["time"])
    with pytest.raises(figures.MeasurementError):
        figures.startup(waveform, 0.6)


def test_bias_at_decision_needs_a_settled_span_after_it():
    with pytest.raises(figures.MeasurementError):
        figures.startup(startup_waveform(decision=48e-6), 0.6)


def test_bias_at_decision_needs_a_running_bias():
    waveform = startup_waveform()
    waveform["bias_current"] = np.zeros_like(waveform["time"])
    with pytest.raises(figures.MeasurementError):
        figures.startup(waveform, 0.6)


def dip(time, at, depth, tau):
    after = (time - at).clip(0)
    return np.where(time >= at, -depth * (after / tau) * np.exp(1 - after / tau), 0.0)


@pytest.mark.parametrize("first,second", [(0.05, 0.09), (0.09, 0.05)])
def test_load_steps_in_both_orders(first, second):
    time = np.linspace(0, 60e-6, 60001)
    load = np.where((time > 10e-6) & (time < 25e-6), 0.025, 0.0005)
    load = np.where(time > 40e-6, 0.025, load)
    vout = 3.0 + dip(time, 10e-6, first, 1e-6) + dip(time, 40e-6, second, 1e-6)
    result = figures.load_steps({"time": time, "vout": vout, "i_load": load}, 0.5e-3, 25e-3)
    assert result["droop_mv"] == pytest.approx([1e3 * first, 1e3 * second], rel=1e-3)
    # the second step follows the first burst with only the low load between
    assert result["droop_after_burst_mv"] == pytest.approx([1e3 * second], rel=1e-3)
    # recovery: depth * x * e^(1-x) = 0.03 beyond the peak
    for depth, recovery in zip((first, second), result["recovery_us"]):
        x = np.linspace(1, 20, 200001)
        expected = x[np.nonzero(depth * x * np.exp(1 - x) > 0.03)[0][-1] + 1]
        assert recovery == pytest.approx(expected, rel=2e-3)


def test_recovery_is_taken_against_the_level_before_the_step():
    # VOUT sits at 3.02 V before the step and creeps back towards 3.01 V after it
    time = np.linspace(0, 40e-6, 40001)
    load = np.where(time > 10e-6, 0.025, 0.0005)
    vout = np.where(time < 10e-6, 3.02, 3.01 - 0.09 * np.exp(-(time - 10e-6).clip(0) / 2e-6))
    result = figures.load_steps({"time": time, "vout": vout, "i_load": load}, 0.5e-3, 25e-3)
    assert result["droop_mv"] == pytest.approx([100.0], rel=1e-3)
    # 0.01 + 0.09 * exp(-t / 2 us) = 0.0302 at t = 2 us * ln(0.09 / 0.0202)
    assert result["recovery_us"] == pytest.approx([2 * np.log(0.09 / 0.0202)], rel=2e-3)


def test_recovery_never_reached_reads_the_whole_span():
    time = np.linspace(0, 40e-6, 40001)
    load = np.where(time > 10e-6, 0.025, 0.0005)
    vout = np.where(time < 10e-6, 3.04, 3.0)
    result = figures.load_steps({"time": time, "vout": vout, "i_load": load}, 0.5e-3, 25e-3)
    assert result["recovery_us"] == pytest.approx([30.0], abs=0.01)


@pytest.mark.parametrize("burst_first", [True, False])
def test_only_a_step_straight_after_a_burst_counts(burst_first):
    # one step follows 25 mA then 0.5 mA, the other 25 mA then 5 mA then 0.5 mA
    time = np.linspace(0, 80e-6, 80001)
    load = np.full_like(time, 0.5e-3)
    load = np.where((time > 5e-6) & (time < 20e-6), 25e-3, load)
    load = np.where((time > 20e-6) & (time < 30e-6) & (not burst_first), 5e-3, load)
    load = np.where((time > 36e-6) & (time < 50e-6), 25e-3, load)
    load = np.where((time > 50e-6) & (time < 60e-6) & burst_first, 5e-3, load)
    load = np.where(time > 66e-6, 25e-3, load)
    vout = 3.0 + dip(time, 36e-6, 0.07, 1e-6) + dip(time, 66e-6, 0.11, 1e-6)
    result = figures.load_steps({"time": time, "vout": vout, "i_load": load}, 0.5e-3, 25e-3)
    assert result["droop_mv"][1:] == pytest.approx([70.0, 110.0], rel=1e-3)
    assert result["droop_after_burst_mv"] == pytest.approx([70.0 if burst_first else 110.0], rel=1e-3)


def test_load_steps_need_a_step():
    time = np.linspace(0, 10e-6, 101)
    with pytest.raises(figures.MeasurementError):
        figures.load_steps({"time": time, "vout": np.full_like(time, 3.0), "i_load": np.full_like(time, 1e-3)}, 0.5e-3, 25e-3)


def step_sequence(time):
    load = np.full_like(time, 0.5e-3)
    load = np.where((time > 10e-6) & (time < 22.5e-6), 25e-3, load)
    return np.where((time >= 22.5e-6) & (time < 40e-6), 5e-3, load)


@pytest.mark.parametrize("high,low", [(3.000, 3.012), (3.012, 3.000)])
def test_segment_shift_in_both_orders(high, low):
    time = np.linspace(0, 45e-6, 45001)
    load = step_sequence(time)
    # each level only over the last 2 us of its segment, something else before it
    vout = np.full_like(time, 2.9)
    vout = np.where((time > 20.5e-6) & (time < 22.5e-6), high, vout)
    vout = np.where((time > 38e-6) & (time < 40e-6), low, vout)
    shift = figures.segment_shift({"time": time, "vout": vout, "i_load": load}, 25e-3, 5e-3)
    assert shift == pytest.approx(0.012, abs=2e-5)


def test_segment_shift_needs_the_sequence():
    time = np.linspace(0, 45e-6, 45001)
    load = np.where(time > 10e-6, 25e-3, 0.5e-3)
    with pytest.raises(figures.MeasurementError):
        figures.segment_shift({"time": time, "vout": np.full_like(time, 3.0), "i_load": load}, 25e-3, 5e-3)


def test_reverse_current_only_while_mp_conducts():
    time = np.linspace(0, 45e-6, 45001)
    load = step_sequence(time)
    vout = np.full_like(time, 3.0)
    # MP on for 100 ns in each 500 ns, with the current falling to -4 mA at its end; a deeper
    # dip while MP is off, and one outside the 5 mA segment, must not count
    phase = np.mod(time, 500e-9)
    gate_p = np.where(phase < 100e-9, 0.0, 3.0)
    current = np.where(phase < 100e-9, 20e-3 - 0.24e6 * phase, 0.0)
    current = np.where((phase > 200e-9) & (phase < 300e-9), -30e-3, current)
    current = np.where((time > 10e-6) & (time < 11e-6) & (phase < 100e-9), -50e-3, current)
    w = {"time": time, "vout": vout, "i_load": load, "gate_p": gate_p, "i_inductor": current}
    assert figures.reverse_current(w, 5e-3) == pytest.approx(-4e-3, abs=0.3e-3)


def test_reverse_current_needs_mp_on():
    time = np.linspace(0, 45e-6, 4501)
    w = {"time": time, "vout": np.full_like(time, 3.0), "i_load": step_sequence(time),
         "gate_p": np.full_like(time, 3.0), "i_inductor": np.zeros_like(time)}
    with pytest.raises(figures.MeasurementError):
        figures.reverse_current(w, 5e-3)


def test_quiescent_current():
    time = np.linspace(0, 30e-6, 3001)
    waveform = {
        "time": time, "vin": np.full_like(time, 1.8), "i_vin": np.full_like(time, 20e-6),
        "vout": np.full_like(time, 3.03), "i_hold": np.full_like(time, 6e-6),
        "vddl": np.full_like(time, 1.2), "i_vddl": np.full_like(time, 3e-6),
        "n_on": np.zeros_like(time), "mode_1": np.full_like(time, 1.2), "mode_0": np.full_like(time, 1.2),
    }
    result = figures.quiescent(waveform, 10e-6, 0.6)
    assert result["iq_ua"] == pytest.approx(20 + 6 * 3.03 / 1.8 + 3 * 1.2 / 1.8, rel=1e-6)
    assert result["pwm_mode"] == 0
    assert result["switching_cycles"] == 0


def loop_waveform(gains, phases_deg, sign=-1):
    time = np.linspace(0, 120e-6, 240001)
    x = 0.005 * np.sin(2 * np.pi * 25e3 * time) + 0.005 * np.sin(2 * np.pi * 100e3 * time)
    y = np.zeros_like(time)
    for frequency, gain, phase in zip((25e3, 100e3), gains, phases_deg):
        y += sign * gain * 0.005 * np.sin(2 * np.pi * frequency * time + np.radians(phase))
    return {"time": time, "vout": 3.0 + y, "divider_top": 3.0 + x}


def test_phase_margin_known_answer():
    # |T| 4 and 0.5 a factor 4 apart in frequency: crossover at 25 kHz * 4^(2/3)
    result = figures.phase_margin(loop_waveform((4.0, 0.5), (-100.0, -140.0)), [25e3, 100e3], 40e-6, [2, 8])
    assert result["crossover_khz"] == pytest.approx(25 * 4 ** (2 / 3), rel=1e-3)
    assert result["phase_margin_deg"] == pytest.approx(180 - 100 - 40 * 2 / 3, abs=0.2)


def test_phase_margin_sign():
    # a loop of the wrong sign reads 180 degrees away
    right = figures.phase_margin(loop_waveform((4.0, 0.5), (-100.0, -140.0)), [25e3, 100e3], 40e-6, [2, 8])
    wrong = figures.phase_margin(loop_waveform((4.0, 0.5), (-100.0, -140.0), sign=+1), [25e3, 100e3], 40e-6, [2, 8])
    assert abs(abs(right["phase_margin_deg"] - wrong["phase_margin_deg"]) - 180) < 1


def test_phase_margin_needs_a_bracket():
    with pytest.raises(figures.MeasurementError):
        figures.phase_margin(loop_waveform((4.0, 2.0), (-100.0, -140.0)), [25e3, 100e3], 40e-6, [2, 8])


def test_missing_file_fails(tmp_path):
    with pytest.raises(figures.MeasurementError):
        figures.load(str(tmp_path / "none.dat"), ["vout"])


def test_missing_column_fails(tmp_path):
    path = write(tmp_path / "a.dat", {"time": np.arange(5.0), "vout": np.ones(5)})
    with pytest.raises(figures.MeasurementError):
        figures.load(path, ["vout", "en"])


@pytest.mark.parametrize("case", ["garbled.dat", "truncated.dat", "no_time.dat"])
def test_garbled_inputs_fail(case):
    with pytest.raises(figures.MeasurementError):
        figures.load(os.path.join(CASES, case), ["vout", "en"])


def test_repeated_time_points_are_merged(tmp_path):
    path = write(tmp_path / "a.dat", {"time": np.array([0, 1, 1, 2.0]), "vout": np.array([0, 1, 2, 3.0])})
    waveform = figures.load(path, ["vout"])
    assert list(waveform["time"]) == [0, 1, 2]
    assert list(waveform["vout"]) == [0, 2, 3]


def test_command_fails_without_environment(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF")}
    script = os.path.join(os.path.dirname(__file__), "..", "scripts", "converter_figures.py")
    result = subprocess.run([sys.executable, script, "startup"], env=environment, capture_output=True, text=True)
    assert result.returncode != 0


def test_command_prints_figures(tmp_path):
    time = np.linspace(0, 50e-6, 5001)
    write(tmp_path / "startup.dat", {
        "time": time, "vout": np.where(time > 10e-6, 3.0, 1.7), "en": np.where(time > 1e-6, 1.2, 0.0),
        "mode_1": np.zeros_like(time), "mode_0": np.where(time > 2e-6, 1.2, 0.0),
        "bias_current": np.where(time > 3e-6, 1e-6, 0.8e-6),
    })
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VLOGIC="1.2")
    script = os.path.join(os.path.dirname(__file__), "..", "scripts", "converter_figures.py")
    result = subprocess.run([sys.executable, script, "startup"], env=environment, capture_output=True, text=True)
    assert result.returncode == 0
    lines = dict(line.split(" = ") for line in result.stdout.strip().splitlines())
    assert float(lines["settle_us"]) == pytest.approx(9.0, abs=0.02)
    assert float(lines["vout_peak_v"]) == pytest.approx(3.0)
    assert float(lines["bias_at_decision_pct"]) == pytest.approx(80.0)


def test_startup_command_fails_without_the_bias_current(tmp_path):
    time = np.linspace(0, 50e-6, 5001)
    write(tmp_path / "startup.dat", {
        "time": time, "vout": np.full_like(time, 3.0), "en": np.where(time > 1e-6, 1.2, 0.0),
        "mode_1": np.zeros_like(time), "mode_0": np.where(time > 2e-6, 1.2, 0.0),
    })
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VLOGIC="1.2")
    script = os.path.join(os.path.dirname(__file__), "..", "scripts", "converter_figures.py")
    result = subprocess.run([sys.executable, script, "startup"], env=environment, capture_output=True, text=True)
    assert result.returncode != 0


def step_bench_waveform(burst_at_end):
    # the deck's load sequence, with or without its last burst
    time = np.linspace(0, 82e-6, 82001)
    load = step_sequence(time)
    load = np.where(time > 45.5e-6, 25e-3, load)
    if burst_at_end:
        load = np.where((time > 62e-6) & (time < 68e-6), 0.5e-3, load)
    vout = 3.0 + dip(time, 10e-6, 0.08, 1e-6) + dip(time, 45.5e-6, 0.06, 1e-6) + dip(time, 68e-6, 0.125, 1e-6)
    return {"time": time, "vout": vout, "i_load": load, "i_inductor": np.full_like(time, 0.01),
            "gate_p": np.zeros_like(time)}


@pytest.mark.parametrize("burst_at_end", [True, False])
def test_step_command_needs_a_step_after_a_burst(tmp_path, burst_at_end):
    write(tmp_path / "step.dat", step_bench_waveform(burst_at_end))
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VLOGIC="1.2")
    script = os.path.join(os.path.dirname(__file__), "..", "scripts", "converter_figures.py")
    result = subprocess.run([sys.executable, script, "step"], env=environment, capture_output=True, text=True)
    if not burst_at_end:
        assert result.returncode != 0
        return
    assert result.returncode == 0
    lines = [line.split(" = ") for line in result.stdout.strip().splitlines()]
    droops = [float(value) for name, value in lines if name == "droop_mv"]
    after_burst = [float(value) for name, value in lines if name == "droop_after_burst_mv"]
    assert droops == pytest.approx([80.0, 60.0, 125.0], rel=1e-3)
    assert after_burst == pytest.approx([125.0], rel=1e-3)
