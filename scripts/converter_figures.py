#!/usr/bin/env python3
"""Figures of the whole-converter benches, from the waveforms a deck writes with wrdata."""
import os
import sys

import numpy as np


class MeasurementError(Exception):
    pass


def load(path, columns):
    """Read a wrdata file with vector names in its first line; every column must be present and finite."""
    if not os.path.isfile(path):
        raise MeasurementError(f"no waveform file {path}")
    with open(path) as handle:
        header = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise MeasurementError(f"{path}: unreadable row ({error})") from None
    if not header or header[0] != "time":
        raise MeasurementError(f"{path}: first column is not time")
    missing = [name for name in columns if name not in header]
    if missing:
        raise MeasurementError(f"{path}: missing columns {missing}")
    if data.shape[0] < 3 or data.shape[1] != len(header):
        raise MeasurementError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns for {len(header)} names")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: values that are not finite")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasurementError(f"{path}: time runs backwards")
    # ngspice repeats a time point at breakpoints; keep the later sample
    keep = np.append(np.diff(time) > 0, True)
    return {name: data[keep, header.index(name)] for name in ["time"] + list(columns)}


def crossings(time, signal, threshold, direction):
    """Interpolated times where signal crosses threshold upwards (+1) or downwards (-1)."""
    above = signal > threshold
    if direction > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    s0, s1 = signal[index], signal[index + 1]
    return t0 + (threshold - s0) * (t1 - t0) / (s1 - s0)


def average(time, signal, start, stop):
    """Time average over [start, stop] by the trapezoid rule, interpolated at both ends."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"window {start:.4g} to {stop:.4g} s outside the data")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    y = np.concatenate(([np.interp(start, time, signal)], signal[inside], [np.interp(stop, time, signal)]))
    return float(np.sum((y[1:] + y[:-1]) * np.diff(t)) / 2 / (stop - start))


def window(time, lower, upper=None):
    upper = time[-1] if upper is None else upper
    return (time >= lower) & (time <= upper)


def mode_of(w, logic_threshold):
    """Controller mode from its two status bits: 1 start-up, 2 PWM, 3 PFM."""
    return 2 * (w["mode_1"] > logic_threshold) + (w["mode_0"] > logic_threshold)


def mode_changes(time, mode, start, stop, shortest=10e-9):
    """Changes of the mode over [start, stop]. A state held for less than shortest is the two bits
    settling a few picoseconds apart, and is not counted."""
    inside = (time >= start) & (time <= stop)
    t, m = time[inside], mode[inside]
    if len(t) == 0:
        raise MeasurementError("no samples in the mode window")
    changes = np.nonzero(np.diff(m))[0] + 1
    starts = np.concatenate(([t[0]], t[changes]))
    values = np.concatenate(([m[0]], m[changes]))
    ends = np.append(starts[1:], t[-1])
    kept = values[(ends - starts >= shortest) | (np.arange(len(values)) == len(values) - 1)]
    return int(np.count_nonzero(np.diff(kept)))


def ripple(time, vout, edges):
    """Largest peak-to-peak of VOUT within one switching period, periods from the MN edges."""
    worst = 0.0
    for start, stop in zip(edges[:-1], edges[1:]):
        inside = (time >= start) & (time <= stop)
        period = np.concatenate(([np.interp(start, time, vout)], vout[inside], [np.interp(stop, time, vout)]))
        worst = max(worst, float(period.max() - period.min()))
    return worst


def drift(time, signal, edges):
    """Change of the signal's mean across the window, from a least-squares line through its mean
    over each switching period, so that the ripple itself adds nothing."""
    middles = (edges[:-1] + edges[1:]) / 2
    means = [average(time, signal, start, stop) for start, stop in zip(edges[:-1], edges[1:])]
    slope = np.polyfit(middles - middles[0], means, 1)[0]
    return float(abs(slope) * (edges[-1] - edges[0]))


def idle_current(w, edges, guard_after=1e-6, guard_before=50e-9):
    """Mean current drawn at every supply terminal of the IP between PFM pulses, divided by VIN.
    A gap counts from one tick after a pulse, where the controller has decided that the run has
    ended, to just before the next pulse. None when no gap is longer than three ticks."""
    time = w["time"]
    power = w["vin"] * w["i_vin"] + w["vddl"] * w["i_vddl"] + w["vref"] * w["i_vref"] + w["clk"] * w["i_clk"]
    # the output pin feeds the IP's own VOUT circuits between pulses, so that current counts too
    power = power - w["vout"] * w["i_out"]
    # The inductor rings with LX's capacitance for microseconds after a pulse, and its current
    # passes both the input and the output meter. Each gap is cut to whole ring periods from a
    # crest, where a decaying ring averages to zero; from a zero crossing it would not.
    rises = crossings(time, w["i_inductor"], 0.0, +1)
    falls = crossings(time, w["i_inductor"], 0.0, -1)
    energy, charge_time, vin_time = 0.0, 0.0, 0.0
    for previous, following in zip(edges[:-1], edges[1:]):
        if following - previous < 1.5e-6:
            continue
        start, stop = previous + guard_after, following - guard_before
        periods = rises[(rises >= start) & (rises <= stop)]
        if len(periods) >= 3:
            crest = (periods[0] + falls[falls > periods[0]][0]) / 2
            start, stop = crest, crest + periods[-2] - periods[0]
        energy += average(time, power, start, stop) * (stop - start)
        vin_time += average(time, w["vin"], start, stop) * (stop - start)
        charge_time += stop - start
    if charge_time == 0:
        return None
    return energy / (vin_time / charge_time) / charge_time


def regulation(w, settle, logic_threshold):
    """Steady-state figures over a whole number of switching periods after settle. The output power
    is metered at the IP's pin, so energy that goes into the output capacitor while VOUT still moves
    counts as delivered."""
    time = w["time"]
    edges = crossings(time, w["n_on"], logic_threshold, +1)
    edges = edges[edges >= settle]
    if len(edges) < 3:
        raise MeasurementError(f"only {len(edges)} switching cycles after {settle:.3g} s")
    start, stop = edges[0], edges[-1]
    power_in = average(time, w["vin"] * w["i_vin"], start, stop)
    power_in += average(time, w["vddl"] * w["i_vddl"], start, stop)
    power_in += average(time, w["vref"] * w["i_vref"], start, stop)
    power_in += average(time, w["clk"] * w["i_clk"], start, stop)
    power_out = average(time, w["vout"] * w["i_out"], start, stop)
    if power_in <= 0:
        raise MeasurementError("input power is not positive")
    inside = window(time, start, stop)
    vout = w["vout"][inside]
    figures = {
        "vout_v": [float(vout.min()), float(vout.max())],
        "fsw_khz": (len(edges) - 1) / (stop - start) / 1e3,
        "efficiency_pct": 100 * power_out / power_in,
        "ripple_mv": 1e3 * ripple(time, w["vout"], edges),
        "drift_mv": 1e3 * drift(time, w["vout"], edges),
        "lx_peak_v": float(w["lx"][inside].max()),
        "mode_changes": mode_changes(time, mode_of(w, logic_threshold), start, stop),
        "cycles": len(edges) - 1,
    }
    idle = idle_current(w, edges)
    if idle is not None:
        figures["idle_ua"] = 1e6 * idle
    return figures


def settle_time(time, signal, start, target, tolerance):
    """Time from start until signal enters target +- tolerance for good; the whole span if it never does."""
    after = time >= start
    t, y = time[after], signal[after]
    outside = np.abs(y - target) > tolerance
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    if last == len(t) - 1:
        return float(t[-1] - start)
    return float(t[last + 1] - start)


def first_decision(time, mode, start):
    """Time of the controller's first decision after start, where its mode first leaves off."""
    decided = np.nonzero((time > start) & (mode != 0))[0]
    if len(decided) == 0:
        raise MeasurementError("the mode never leaves off after enable")
    return float(time[decided[0]])


def startup(w, logic_threshold, settled_span=5e-6):
    """VOUT's settling and peak from enable, and one bias output's current at the controller's
    first decision as a share of its mean over the last settled_span of the run."""
    time = w["time"]
    enable = crossings(time, w["en"], logic_threshold, +1)
    if len(enable) != 1:
        raise MeasurementError(f"{len(enable)} enable edges, expected one")
    decision = first_decision(time, mode_of(w, logic_threshold), enable[0])
    if decision > time[-1] - settled_span:
        raise MeasurementError(f"first decision at {decision:.4g} s leaves no settled bias span")
    settled = average(time, w["bias_current"], time[-1] - settled_span, time[-1])
    if settled <= 0:
        raise MeasurementError("the bias current is not positive at the end of the run")
    return {
        "settle_us": 1e6 * settle_time(time, w["vout"], enable[0], 3.0, 0.02 * 3.0),
        "vout_peak_v": float(w["vout"].max()),
        "bias_at_decision_pct": 100 * float(np.interp(decision, time, w["bias_current"])) / settled,
    }


def follows_burst(w, rise, falls, low, high, tolerance=0.2, edge=100e-9):
    """Whether the load fell straight from high to low before this rising step and stayed low."""
    time, load = w["time"], w["i_load"]
    earlier = falls[falls < rise]
    if len(earlier) == 0:
        return False
    fall = earlier[-1]
    before = float(np.interp(fall - edge, time, load))
    between = load[window(time, fall + edge, rise - edge)]
    return (abs(before - high) <= tolerance * high and len(between) > 0
            and bool(np.all(np.abs(between - low) <= tolerance * low)))


def load_steps(w, low, high):
    """Droop below the level before each rising load step, and the time until VOUT stays within 1%
    of that level, which an integrating loop returns to. The droops of steps that follow a burst
    with only the low load between are also given apart."""
    time = w["time"]
    midpoint = (low + high) / 2
    rises = crossings(time, w["i_load"], midpoint, +1)
    falls = crossings(time, w["i_load"], midpoint, -1)
    if len(rises) == 0:
        raise MeasurementError("no load step found")
    droops, recoveries, after_burst = [], [], []
    for rise in rises:
        later = falls[falls > rise]
        end = later[0] if len(later) else time[-1]
        if rise - 2e-6 < time[0] or end - rise < 12e-6:
            raise MeasurementError("less than 2 us before or 12 us after a step")
        before = average(time, w["vout"], rise - 2e-6, rise)
        during = window(time, rise, end)
        droops.append(1e3 * (before - float(w["vout"][during].min())))
        if follows_burst(w, rise, falls, low, high):
            after_burst.append(droops[-1])
        recovery = settle_time(time[during], w["vout"][during], rise, before, 0.01 * before)
        recoveries.append(1e6 * recovery)
    return {"droop_mv": droops, "recovery_us": recoveries, "droop_after_burst_mv": after_burst}


def segment_shift(w, earlier, later, tolerance=0.2, span=2e-6):
    """Difference of VOUT's mean over the last span of a later load segment from that of the
    earlier segment it directly follows. A segment is a run of samples within tolerance of its
    load level."""
    time, load = w["time"], w["i_load"]
    ends = []
    for level in (earlier, later):
        inside = np.abs(load - level) <= tolerance * level
        edges = np.diff(inside.astype(int))
        stops = np.nonzero(edges == -1)[0]
        starts = np.nonzero(edges == 1)[0] + 1
        if inside[0]:
            starts = np.concatenate(([0], starts))
        if inside[-1]:
            stops = np.append(stops, len(time) - 1)
        ends.append(list(zip(time[starts], time[stops])))
    for later_start, later_stop in ends[1]:
        before = [(a, b) for a, b in ends[0] if 0 <= later_start - b <= 1e-6]
        if before and later_stop - later_start >= span and before[0][1] - before[0][0] >= span:
            earlier_stop = before[0][1]
            return abs(average(time, w["vout"], later_stop - span, later_stop)
                       - average(time, w["vout"], earlier_stop - span, earlier_stop))
    raise MeasurementError(f"no {later * 1e3:g} mA segment right after a {earlier * 1e3:g} mA one")


def reverse_current(w, level, tolerance=0.2, on_drive=1.0):
    """Most negative inductor current while MP's gate is driven at least on_drive below VOUT, over
    the segments at one load level."""
    time, load = w["time"], w["i_load"]
    segment = np.abs(load - level) <= tolerance * level
    conducting = segment & (w["vout"] - w["gate_p"] >= on_drive)
    if not conducting.any():
        raise MeasurementError(f"MP never conducts at {level * 1e3:g} mA")
    return float(w["i_inductor"][conducting].min())


def quiescent(w, settle, logic_threshold):
    time = w["time"]
    stop = time[-1]
    if settle >= stop:
        raise MeasurementError("no data after settling")
    power = average(time, w["vin"] * w["i_vin"], settle, stop)
    power += average(time, w["vout"] * w["i_hold"], settle, stop)
    power += average(time, w["vddl"] * w["i_vddl"], settle, stop)
    vin = average(time, w["vin"], settle, stop)
    inside = window(time, settle, stop)
    cycles = len(crossings(time[inside], w["n_on"][inside], logic_threshold, +1))
    return {
        "iq_ua": 1e6 * power / vin,
        "pwm_mode": int(mode_of(w, logic_threshold)[-1] == 2),
        "switching_cycles": cycles,
    }


def tone(time, signal, frequency, start, periods):
    """Complex amplitude of one tone over a whole number of its periods."""
    stop = start + periods / frequency
    if stop > time[-1] + 1e-12:
        raise MeasurementError(f"{periods} periods at {frequency:.4g} Hz run past the data")
    grid = np.linspace(start, stop, 64 * periods * 16 + 1)
    values = np.interp(grid, time, signal)
    values = values - values.mean()
    kernel = np.exp(-2j * np.pi * frequency * (grid - start))
    integrand = values * kernel
    return 2 * np.sum((integrand[1:] + integrand[:-1]) / 2 * np.diff(grid)) / (stop - start)


def phase_margin(w, frequencies, start, periods):
    """Loop gain -vout/divider_top at each injected tone, crossover by log interpolation."""
    time = w["time"]
    gains = []
    for frequency, count in zip(frequencies, periods):
        x = tone(time, w["divider_top"], frequency, start, count)
        y = tone(time, w["vout"], frequency, start, count)
        if abs(x) == 0:
            raise MeasurementError("no injected signal at the divider")
        gains.append(-y / x)
    magnitude = np.abs(gains)
    phase = np.unwrap(np.angle(gains))
    phase = np.where(phase > 0, phase - 2 * np.pi, phase)
    if not (magnitude[0] > 1 > magnitude[1]):
        raise MeasurementError(f"crossover not between the tones, gains {magnitude[0]:.3g} and {magnitude[1]:.3g}")
    logf = np.log10(frequencies)
    fraction = np.log10(magnitude[0]) / (np.log10(magnitude[0]) - np.log10(magnitude[1]))
    crossover = 10 ** (logf[0] + fraction * (logf[1] - logf[0]))
    phase_at = phase[0] + fraction * (phase[1] - phase[0])
    return {
        "crossover_khz": crossover / 1e3,
        "phase_margin_deg": 180 + np.degrees(phase_at),
        "gain_low_db": 20 * np.log10(magnitude[0]),
        "gain_high_db": 20 * np.log10(magnitude[1]),
    }


def report(figures):
    for name, value in figures.items():
        for item in value if isinstance(value, list) else [value]:
            print(f"{name} = {item:.6g}")


REGULATION_COLUMNS = ["vout", "lx", "vin", "i_vin", "vddl", "i_vddl", "vref", "i_vref", "clk", "i_clk", "i_out", "i_inductor", "n_on", "mode_1", "mode_0"]


def main(argv):
    if len(argv) != 2:
        raise MeasurementError("usage: converter_figures.py regulation|startup|step|quiescent|loop")
    bench = argv[1]
    if "SIGNOFF_DIR" not in os.environ or "SIGNOFF_VLOGIC" not in os.environ:
        raise MeasurementError("SIGNOFF_DIR and SIGNOFF_VLOGIC must be set")
    folder = os.environ["SIGNOFF_DIR"]
    logic = float(os.environ["SIGNOFF_VLOGIC"]) / 2
    path = os.path.join(folder, f"{bench}.dat")
    if bench == "regulation":
        # the deck saves its settled window alone
        data = load(path, REGULATION_COLUMNS)
        report(regulation(data, data["time"][0], logic))
    elif bench == "startup":
        report(startup(load(path, ["vout", "en", "mode_1", "mode_0", "bias_current"]), logic))
    elif bench == "step":
        data = load(path, ["vout", "i_load", "i_inductor", "gate_p"])
        figures = load_steps(data, 0.5e-3, 25e-3)
        if not figures["droop_after_burst_mv"]:
            raise MeasurementError("no load step follows a burst")
        figures["segment_shift_mv"] = 1e3 * segment_shift(data, 25e-3, 5e-3)
        figures["mp_current_min_ma"] = 1e3 * reverse_current(data, 5e-3)
        report(figures)
    elif bench == "quiescent":
        report(quiescent(load(path, ["vin", "i_vin", "vout", "i_hold", "vddl", "i_vddl", "n_on", "mode_1", "mode_0"]), 10e-6, logic))
    elif bench == "loop":
        report(phase_margin(load(path, ["vout", "divider_top"]), [40e3, 120e3], 26e-6, [1, 3]))
    else:
        raise MeasurementError(f"unknown bench {bench}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except MeasurementError as error:
        print(f"converter_figures: {error}", file=sys.stderr)
        sys.exit(1)
