import math
import os
import sys

import numpy as np

from velin import measure
from velin.rawfile import RawFileError, find_plot, read_raw

BOLTZMANN_OVER_Q = 8.617333e-5
PTAT_RATIO = 8
WINDOW_075 = (0.66, 0.84)
WINDOW_045 = (0.396, 0.504)

# The AC benches judge supply rejection and loop margins per mismatch
# sample, whose VREF may leave the nominal window that the startup and rsel
# benches hold. They prove a started circuit by the R1 drop and by VREF
# within 20 % of the range's value, which every other DC state misses by far:
# VREF sits near VDD in the railed state and near VSS with the core off.
STARTED_075 = (0.6, 0.9)
STARTED_045 = (0.36, 0.54)


class NotStarted(RuntimeError):
    pass


# STARTED-CIRCUIT CHECK

def nominal_r1_drop(temp_c):
    return BOLTZMANN_OVER_Q * (temp_c + 273.15) * math.log(PTAT_RATIO)


def check_started(label, r1_drop, vref, temp_c, window):
    """Raise NotStarted unless the R1 drop (the diode current times R1) lies
    between half and twice nominal and VREF lies inside its window."""
    nominal = nominal_r1_drop(temp_c)
    if not 0.5 * nominal <= r1_drop <= 2.0 * nominal:
        raise NotStarted(
            f"{label}: R1 drop {r1_drop * 1e3:.2f} mV is outside 0.5 to 2 x {nominal * 1e3:.2f} mV "
            f"at {temp_c:g} C, so the core diodes are not at their nominal current")
    low, high = window
    if not low <= vref <= high:
        raise NotStarted(f"{label}: VREF {vref:.4f} V is outside {low} to {high} V")


def corner_temp():
    value = os.environ.get("SIGNOFF_TEMP")
    if value is None:
        raise RuntimeError("SIGNOFF_TEMP is not set")
    return float(value)


def run_file(name):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    return os.path.join(folder, name)


def figure(name, value):
    if not np.isfinite(value):
        raise ValueError(f"{name} is not finite ({value})")
    print(f"{name} = {value:.6g}")


def mean_between(t, v, t0, t1):
    keep = (t >= t0) & (t <= t1)
    if np.count_nonzero(keep) < 2:
        raise ValueError(f"fewer than two samples between {t0} and {t1} s")
    return float(np.mean(v[keep]))


def value_at(t, v, when):
    # A stop time equal to the record's end may exceed it by rounding.
    if 0 < when - t[-1] < 1e-12:
        when = t[-1]
    if not t[0] <= when <= t[-1]:
        raise ValueError(f"t = {when} s is outside the record {t[0]} to {t[-1]} s")
    return float(np.interp(when, t, v))


def r1_drop_of(plot, prefix):
    """The voltage across R1, B to C, of the instance under prefix. C is
    xcore.xptat.c in the schematic and xcore.xptat_c in the extracted core."""
    for name in (f"v({prefix}xcore.xptat.c)", f"v({prefix}xcore.xptat_c)"):
        if name in plot:
            return plot.vector(f"v({prefix}b)").real - plot.vector(name).real
    raise KeyError(f"neither xptat.c nor xptat_c under {prefix!r} in plot {plot.plotname!r}")


def tran(path):
    plot = find_plot(read_raw(path), "transient")
    return plot, plot.scale.real


# BENCHES

def startup():
    plot, t = tran(run_file("startup.raw"))
    vref = plot.vector("v(vref)").real
    supply = -plot.vector("i(vsup)").real
    r1_drop = r1_drop_of(plot, "xdut.")
    end = t[-1]
    check_started("end of ramp run", r1_drop[-1], vref[-1], corner_temp(), WINDOW_075)
    figure("t_settle_us", measure.settle_time(t, vref, 0.01) * 1e6)
    figure("vref_v", mean_between(t, vref, end - 5e-6, end))
    figure("idd_ua", mean_between(t, supply, end - 10e-6, end) * 1e6)


def line():
    plot, t = tran(run_file("line.raw"))
    vref = plot.vector("v(vref)").real
    r1_drop = r1_drop_of(plot, "xdut.")
    temp = corner_temp()
    low_end, high_end = 150e-6, 250e-6
    check_started("at 1.08 V", value_at(t, r1_drop, low_end), value_at(t, vref, low_end), temp, WINDOW_075)
    check_started("at 1.2 V", value_at(t, r1_drop, high_end), value_at(t, vref, high_end), temp, WINDOW_075)
    at_low = mean_between(t, vref, low_end - 5e-6, low_end)
    at_high = mean_between(t, vref, high_end - 5e-6, high_end)
    figure("lowv_dev_pct", abs(at_low - at_high) / at_high * 100)


def tc_curves(path, windows=(WINDOW_075, WINDOW_045)):
    """Temperatures and the settled VREF of each range at each, from the tc
    bench's raw file, keyed as its figures. VREF of each range must lie
    inside its window (0.75 V range first) at every temperature."""
    temps = []
    curves = {"tc_ppm": [], "tc_045_ppm": []}
    for plot in read_raw(path):
        words = plot.title.split()
        if len(words) != 2 or words[0] != "temp":
            raise ValueError(f"plot title {plot.title!r} does not give the temperature")
        temp = float(words[1])
        temps.append(temp)
        t = plot.scale.real
        for label, suffix, window in zip(("tc_ppm", "tc_045_ppm"), ("low", "high"), windows):
            vref = plot.vector(f"v(vref_{suffix})").real
            r1_drop = r1_drop_of(plot, f"xdut_{suffix}.")
            check_started(f"{label} at {temp:g} C", r1_drop[-1], vref[-1], temp, window)
            # Raises if VREF is still moving at the end of the record.
            measure.settle_time(t, vref, 1e-4)
            curves[label].append(mean_between(t, vref, t[-1] - 5e-6, t[-1]))
    if not temps or min(temps) > -20 or max(temps) < 85:
        raise ValueError(f"the sweep in {path} does not cover -20 to 85 C")
    return temps, curves


def tc():
    temps, curves = tc_curves(run_file("tc.raw"))
    for label, values in curves.items():
        figure(label, measure.box_tc_ppm(temps, values))


# PER-PART RECORDS
# A mismatch sample may leave the nominal VREF window, so these records
# prove a started circuit by the wider bands of the AC benches.

def tc_parts():
    temps, curves = tc_curves(run_file("tc.raw"), windows=(STARTED_075, STARTED_045))
    for label, values in curves.items():
        figure(label, measure.box_tc_ppm(temps, values))
        figure(label.replace("tc", "vref_min", 1).replace("_ppm", "_v"), min(values))
        figure(label.replace("tc", "vref_max", 1).replace("_ppm", "_v"), max(values))


def vref_parts():
    plot, t = tran(run_file("vref.raw"))
    temp = corner_temp()
    for label, vector, prefix in range_copies(None):
        vref = plot.vector(vector).real
        check_started(label, r1_drop_of(plot, prefix)[-1], vref[-1], temp, STARTED[label])
        measure.settle_time(t, vref, 1e-4)
        figure(f"vref_{label}_v", mean_between(t, vref, t[-1] - 5e-6, t[-1]))


def rsel():
    plot, t = tran(run_file("rsel.raw"))
    vref = plot.vector("v(vref)").real
    r1_drop = r1_drop_of(plot, "xdut.")
    temp = corner_temp()
    to_low_range, to_high_range = 60e-6, 100e-6
    check_started("before the toggle", value_at(t, r1_drop, to_low_range), value_at(t, vref, to_low_range),
                  temp, WINDOW_075)
    check_started("in the 0.45 V range", value_at(t, r1_drop, to_high_range),
                  value_at(t, vref, to_high_range), temp, WINDOW_045)
    check_started("after the toggle back", r1_drop[-1], vref[-1], temp, WINDOW_075)
    first = t <= to_high_range
    settle_down = measure.settle_time(t[first], vref[first], 1e-3, t_start=to_low_range)
    settle_up = measure.settle_time(t, vref, 1e-3, t_start=to_high_range)
    figure("settle_to_045_us", settle_down * 1e6)
    figure("settle_to_075_us", settle_up * 1e6)
    figure("settle_us", max(settle_down, settle_up) * 1e6)
    figure("vref_045_v", mean_between(t, vref, to_high_range - 5e-6, to_high_range))


def restart():
    plot, t = tran(run_file("restart.raw"))
    vref = plot.vector("v(vref)").real
    r1_drop = r1_drop_of(plot, "")
    temp = corner_temp()
    events = (("restart_gp", 30e-6, 150e-6), ("restart_en", 180e-6, 300e-6),
              ("restart_dip", 320e-6, 440e-6), ("restart_cas", 460e-6, 580e-6))
    for label, start, stop in events:
        check_started(f"{label} end", value_at(t, r1_drop, stop), value_at(t, vref, stop), temp, WINDOW_075)
        keep = t <= stop + 1e-12
        figure(f"{label}_us", measure.settle_time(t[keep], vref[keep], 0.01, t_start=start) * 1e6)
        during = keep & (t >= start)
        figure(f"{label}_peak_pct", measure.overshoot_pct(vref[during], value_at(t, vref, stop)))


def skew():
    plot, t = tran(run_file("skew.raw"))
    temp = corner_temp()
    events = (("start-up", 0.0, 120e-6), ("GP release", 140e-6, 230e-6),
              ("EN restart", 250e-6, 340e-6), ("supply dip", 340e-6, 450e-6), ("CAS release", 470e-6, 570e-6))
    for label, suffix in (("skew_a", "a"), ("skew_b", "b")):
        vref = plot.vector(f"v(vref_{suffix})").real
        r1_drop = r1_drop_of(plot, f"xdut_{suffix}.")
        settle, peak = 0.0, 0.0
        for event, start, stop in events:
            check_started(f"{label} after the {event}", value_at(t, r1_drop, stop), value_at(t, vref, stop),
                          temp, WINDOW_075)
            keep = t <= stop + 1e-12
            settle = max(settle, measure.settle_time(t[keep], vref[keep], 0.01, t_start=start))
            during = keep & (t >= start)
            peak = max(peak, measure.overshoot_pct(vref[during], value_at(t, vref, stop)))
        figure(f"{label}_us", settle * 1e6)
        figure(f"{label}_peak_pct", peak)


RANGES = (("075", "low", WINDOW_075), ("045", "high", WINDOW_045))
STARTED = {"075": STARTED_075, "045": STARTED_045}

# VREF back from a sag must match its value before the sag this closely.
SAME_POINT = 1e-3


def range_copies(copy):
    """(label, VREF vector, instance prefix) for each range of a bench's
    copy: XCOPY_LOW and XCOPY_HIGH, or XDUT_LOW and XDUT_HIGH with VREF at
    vref_low and vref_high for copy None."""
    if copy is None:
        return [(label, f"v(vref_{suffix})", f"xdut_{suffix}.") for label, suffix, _ in RANGES]
    return [(label, f"v(vref_{copy}_{suffix})", f"x{copy}_{suffix}.") for label, suffix, _ in RANGES]


def recovery(plot, t, copy, start, stop, temp, peak_from=0.0):
    """Per range, from the record up to stop: the settling to 1 % after
    start, the peak over the final value from peak_from on, and the final
    value, once the cell is shown started at stop. The ramp and sag benches
    also run over mismatch samples, so the started check takes the AC
    benches' band, not the nominal window."""
    keep = t <= stop + 1e-12
    peak_part = keep & (t >= peak_from)
    figures = {}
    for label, vector, prefix in range_copies(copy):
        vref = plot.vector(vector).real
        check_started(f"{label} at {stop * 1e6:g} us", value_at(t, r1_drop_of(plot, prefix), stop),
                      value_at(t, vref, stop), temp, STARTED[label])
        final = mean_between(t, vref, stop - 5e-6, stop)
        figures[f"settle_{label}_us"] = measure.settle_time(t[keep], vref[keep], 0.01, t_start=start) * 1e6
        figures[f"peak_{label}_pct"] = measure.overshoot_pct(vref[peak_part], final)
        figures[f"final_{label}_v"] = final
    return figures


def same_point(before, after, what):
    """Raise NotStarted unless each range's final VREF after matches before."""
    for label, _, _ in RANGES:
        reference, value = before[f"final_{label}_v"], after[f"final_{label}_v"]
        if abs(value - reference) > SAME_POINT * reference:
            raise NotStarted(f"{label}: VREF {value:.4f} V {what} differs from {reference:.4f} V before it")


def worst(figures, name):
    return max(value for key, value in figures.items() if key.startswith(f"{name}_"))


# Slow ramp ends at 1 ms and settles to 1.3 ms; the sag then starts and is
# back at 2.5 ms. The fast copies start by 300 us, and EN then restarts them
# after 50 us, 200 us and 1 ms low, each until EN next falls.
RAMP_END, RAMP_WINDOW_END = 1e-3, 1.3e-3
SAG_END = 2.5e-3
FAST_WINDOW_END = 300e-6
EN_RESTARTS = (("en50", 350e-6, 700e-6), ("en200", 900e-6, 1.3e-3), ("en1000", 2.3e-3, None))


def ramp():
    plot, t = tran(run_file("ramp.raw"))
    temp = corner_temp()
    slow = recovery(plot, t, "slow", RAMP_END, RAMP_WINDOW_END, temp)
    fast = recovery(plot, t, "fast", 0.0, FAST_WINDOW_END, temp)
    sag = recovery(plot, t, "slow", SAG_END, t[-1], temp, peak_from=RAMP_WINDOW_END)
    same_point(slow, sag, "after the sag")
    restarts = {}
    for event, start, stop in EN_RESTARTS:
        restarts[event] = recovery(plot, t, "fast", start, stop or t[-1], temp, peak_from=start)
        same_point(fast, restarts[event], f"after the {event} restart")
    for label, _, _ in RANGES:
        figure(f"ramp_settle_{label}_us", slow[f"settle_{label}_us"])
        figure(f"sag_settle_{label}_us", sag[f"settle_{label}_us"])
        figure(f"peak_slow_{label}_pct", slow[f"peak_{label}_pct"])
        figure(f"peak_fast_{label}_pct", fast[f"peak_{label}_pct"])
        figure(f"peak_sag_{label}_pct", sag[f"peak_{label}_pct"])
        for event, figures in restarts.items():
            figure(f"peak_{event}_{label}_pct", figures[f"peak_{label}_pct"])
    figure("ramp_settle_us", worst(slow, "settle"))
    figure("sag_settle_us", worst(sag, "settle"))
    figure("restart_settle_us", max(worst(figures, "settle") for figures in restarts.values()))
    figure("overshoot_pct", max(worst(figures, "peak") for figures in (slow, fast, *restarts.values())))


def ramps():
    """The ramps sweep: settling after a ramp of $SIGNOFF_RAMP."""
    plot, t = tran(run_file("ramps.raw"))
    ramp_end = parameter_seconds("SIGNOFF_RAMP")
    figures = recovery(plot, t, None, ramp_end, t[-1], corner_temp())
    for name, value in figures.items():
        figure(name, value)
    figure("settle_us", worst(figures, "settle"))
    figure("peak_pct", worst(figures, "peak"))


SAG_START, SAG_BACK = 200e-6, 1.4e-3


def sags():
    """The sags sweep: settling after the supply is back from $SIGNOFF_SAG."""
    plot, t = tran(run_file("sags.raw"))
    before = recovery(plot, t, None, 0.0, SAG_START, corner_temp())
    figures = recovery(plot, t, None, SAG_BACK, t[-1], corner_temp(), peak_from=SAG_START)
    same_point(before, figures, "after the sag")
    for name, value in figures.items():
        figure(name, value)
    figure("settle_us", worst(figures, "settle"))
    figure("peak_pct", worst(figures, "peak"))


def settled():
    """The started point: the gate current that the NMOS gates on ISNK draw
    from the sink diode line, from replicas, against the sink current, and
    the start-up's KICK and FREE, which must sit at their idle rails, and how
    far the servo leaves DB from VREF."""
    plot, t = tran(run_file("settled.raw"))
    vref = plot.vector("v(vref)").real
    stop = t[-1]
    check_started("end of run", value_at(t, r1_drop_of(plot, "xdut."), stop), value_at(t, vref, stop),
                  corner_temp(), WINDOW_075)

    def final(name):
        return mean_between(t, plot.vector(name).real, stop - 5e-6, stop)

    # A source that delivers current reads negative.
    gate, limiter, sink = (-final(f"i({name})") for name in ("egate", "elimiter", "edrain_d"))
    if not sink > 0:
        raise ValueError(f"sink current {sink:g} A is not positive")
    figure("gate_na", gate * 1e9)
    figure("limiter_na", limiter * 1e9)
    figure("sink_ua", sink * 1e6)
    figure("gate_ppm", gate / sink * 1e6)
    figure("kick_mv", final("v(xdut.xsu.kick)") * 1e3)
    figure("free_drop_mv", (final("v(vdd)") - final("v(xdut.free)")) * 1e3)
    figure("db_error_mv", (final("v(xdut.db)") - final("v(vref)")) * 1e3)


SUFFIXES = {"m": 1e-3, "u": 1e-6, "n": 1e-9}


def parameter_seconds(name):
    """A time parameter that signoff passes in the environment, such as 10u."""
    value = os.environ.get(name)
    if value is None:
        raise RuntimeError(f"{name} is not set")
    text = value.strip().lower()
    scale = SUFFIXES.get(text[-1:], None)
    number = float(text[:-1]) if scale else float(text)
    return number * (scale or 1.0)


# DATASHEET BENCHES

SUPPLY_RANGE = (1.08, 1.32)
EN_FALLS = 100e-6
POWERDOWN_WINDOW = 1e-3
POWERDOWN_BAND = 0.1


def powerdown():
    plot, t = tran(run_file("powerdown.raw"))
    temp = corner_temp()
    end = t[-1]
    for label, suffix, window in RANGES:
        vref = plot.vector(f"v(vref_{suffix})").real
        supply = -plot.vector(f"i(vsup_{suffix})").real
        r1_drop = r1_drop_of(plot, f"xdut_{suffix}.")
        check_started(f"{label} before EN falls", value_at(t, r1_drop, EN_FALLS), value_at(t, vref, EN_FALLS),
                      temp, window)
        figure(f"idd_pd_{label}_1ms_na", value_at(t, supply, EN_FALLS + 1e-3) * 1e9)
        figure(f"idd_pd_{label}_na", mean_between(t, supply, end - POWERDOWN_WINDOW, end) * 1e9)
        figure(f"vref_pd_{label}_mv", mean_between(t, vref, end - POWERDOWN_WINDOW, end) * 1e3)
        # Raises if the current still moves by 5 % over the last tenth of the record.
        figure(f"pd_settle_{label}_ms", measure.settle_time(t, supply, POWERDOWN_BAND, t_start=EN_FALLS) * 1e3)


def supply_sweep(path, temp_c):
    """For each supply level of the idd_vdd bench: the level, and per range
    the settled supply current, VREF, and whether the cell started."""
    points = []
    for plot in read_raw(path):
        words = plot.title.split()
        if len(words) != 2 or words[0] != "vdd":
            raise ValueError(f"plot title {plot.title!r} does not give the supply level")
        t = plot.scale.real
        point = {"vdd": float(words[1])}
        for label, suffix, window in RANGES:
            vref = plot.vector(f"v(vref_{suffix})").real
            supply = -plot.vector(f"i(vsup_{suffix})").real
            point[f"vref_{label}"] = mean_between(t, vref, t[-1] - 5e-6, t[-1])
            point[f"idd_{label}"] = mean_between(t, supply, t[-1] - 10e-6, t[-1])
            try:
                check_started(label, r1_drop_of(plot, f"xdut_{suffix}.")[-1], vref[-1], temp_c, window)
                measure.settle_time(t, vref, 1e-4)
                point[f"started_{label}"] = True
            except (NotStarted, ValueError):
                point[f"started_{label}"] = False
        points.append(point)
    if not points:
        raise ValueError(f"{path} holds no supply level")
    return sorted(points, key=lambda point: point["vdd"])


def level_tag(level):
    return f"{level:.2f}".replace(".", "v")


def idd_vdd():
    points = supply_sweep(run_file("idd_vdd.raw"), corner_temp())
    levels = [point["vdd"] for point in points]
    for needed in (SUPPLY_RANGE[0], 1.2, SUPPLY_RANGE[1]):
        if not any(abs(level - needed) < 1e-9 for level in levels):
            raise ValueError(f"the sweep has no point at {needed} V")
    for label, _, _ in RANGES:
        for point in points:
            inside = SUPPLY_RANGE[0] - 1e-9 <= point["vdd"] <= SUPPLY_RANGE[1] + 1e-9
            if inside and not point[f"started_{label}"]:
                raise NotStarted(f"{label}: the cell has not started and settled at {point['vdd']:g} V")
        by_level = {round(point["vdd"], 6): point for point in points}
        for level in (SUPPLY_RANGE[0], 1.2, SUPPLY_RANGE[1]):
            figure(f"idd_{label}_{level_tag(level)}_ua", by_level[level][f"idd_{label}"] * 1e6)
            figure(f"vref_{label}_{level_tag(level)}_v", by_level[level][f"vref_{label}"])
        low, high = by_level[SUPPLY_RANGE[0]], by_level[SUPPLY_RANGE[1]]
        figure(f"line_{label}_mv_per_v", (high[f"vref_{label}"] - low[f"vref_{label}"])
               / (SUPPLY_RANGE[1] - SUPPLY_RANGE[0]) * 1e3)
        lowest = levels[-1]
        for point in reversed(points):
            if not point[f"started_{label}"]:
                break
            lowest = point["vdd"]
        figure(f"lowest_vdd_{label}_v", lowest)


# Copies of the load bench by name, with their load resistance; None is
# 10 pF only
LOADS = (("cap", None), ("500k", 500e3), ("900k", 900e3), ("1000k", 1e6), ("1100k", 1.1e6))
SPEC_LOAD = 1e6
STRING_OHMS = {"075": 180e3, "045": 99e3}  # R_s, VREF to VSS, nominal sheet
RAIL_MARGIN = 0.05


def parallel(first, second):
    if second is None:
        return first
    return first * second / (first + second)


def load_band(label, load, vdd):
    """The started band of a copy with this load. VREF follows the load as
    the string does, up to 0.97 V with 10 pF only and down to 0.58 V with
    500 kOhm in the 0.75 V range, so the AC benches' band is scaled by
    R_s || R_L over R_s || 1 MOhm. Its top stays 50 mV under VDD, because
    the railed state holds VREF a few millivolts under VDD and the scaled
    band of the unloaded copy would take it in."""
    string = STRING_OHMS[label]
    scale = parallel(string, load) / parallel(string, SPEC_LOAD)
    low, high = STARTED[label]
    return low * scale, min(high * scale, vdd - RAIL_MARGIN)


def norton(low_load, low_vref, high_load, high_vref):
    """Output resistance of the cell from VREF at two loads, by
    VREF = I_N (R_o || R_L), in which 1/VREF is linear in 1/R_L."""
    slope = (1 / low_vref - 1 / high_vref) / (1 / low_load - 1 / high_load)
    if slope <= 0:
        raise ValueError(f"VREF {low_vref:.4f} V at {low_load:g} Ohm and {high_vref:.4f} V at {high_load:g} Ohm "
                         "do not rise with the load")
    conductance = 1 / (slope * low_vref) - 1 / low_load
    if conductance <= 0:
        raise ValueError(f"VREF {low_vref:.4f} V at {low_load:g} Ohm and {high_vref:.4f} V at {high_load:g} Ohm "
                         "give no finite output resistance")
    return 1 / conductance


def load():
    plot, t = tran(run_file("load.raw"))
    temp = corner_temp()
    vdd = value_at(t, plot.vector("v(sup)").real, t[-1])
    settled = {}
    for copy, resistance in LOADS:
        for label, vector, prefix in range_copies(copy):
            vref = plot.vector(vector).real
            check_started(f"{label}, load {copy}", r1_drop_of(plot, prefix)[-1], vref[-1], temp,
                          load_band(label, resistance, vdd))
            measure.settle_time(t, vref, 1e-4)
            settled[label, copy] = mean_between(t, vref, t[-1] - 5e-6, t[-1])

    for label, _, _ in RANGES:
        for copy, _ in LOADS:
            figure(f"vref_{label}_{copy}_v", settled[label, copy])
        # Norton model from the two loads around 1 MOhm, not a current step
        output = norton(900e3, settled[label, "900k"], 1.1e6, settled[label, "1100k"])
        figure(f"rout_{label}_kohm", output / 1e3)
        figure(f"rout_1meg_{label}_kohm", parallel(output, SPEC_LOAD) / 1e3)


BENCHES = {function.__name__: function for function in (startup, line, tc, rsel, restart, skew, ramp, ramps, sags,
                                                          tc_parts, vref_parts, settled, powerdown, idd_vdd, load)}


def dispatch(module, benches, argv):
    """Run the bench named in argv; 2 for a bad call, 1 for any failure."""
    if len(argv) != 2 or argv[1] not in benches:
        print(f"usage: python3 -m {module} {{{','.join(benches)}}}", file=sys.stderr)
        return 2
    try:
        benches[argv[1]]()
    except (RawFileError, KeyError, ValueError, OSError, NotStarted, RuntimeError) as error:
        print(f"{argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


def main(argv):
    return dispatch("velin.post", BENCHES, argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
