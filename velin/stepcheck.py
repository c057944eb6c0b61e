import os
import sys

import numpy as np

from velin import acrun, post
from velin.decompose import NetlistError, find_subckt
from velin.rawfile import find_plot, read_raw

TITLE = "* velin-ref amplifier loop, step of 0.2 mV at the OTA input"

CORE_PORTS = ("VDD", "VSS", "GP", "GC", "A", "B", "Y", "YG", "ISNK", "IBIAS", "VREF", "RSEL")

STEP_V = 0.2e-3
STEP_AT = 150e-6
EDGE = 10e-9
RECORD_FROM = 140e-6
RECORD_TO = 180e-6
FINE_STEP = 2e-9
FINE_UNTIL = 160e-6
SETTLED = (20e-6, 30e-6)    # after the step, past a slow tail at fast_hot
COMPARE_FROM = 0.1e-6       # past the edge and the spike through the input pair, above 40 MHz
DRIFT_LIMIT = 0.02          # of the step, over the record after it
POINT_TOLERANCE_V = 5e-3

AC_POINTS = 4000
AC_SPACING = 10e3


# NETLIST

def core_with_inp(core_text, ota_text):
    """velin_core with the OTA's INP pin cut from B and brought out as a port."""
    ports, body = find_subckt(core_text, "velin_core")
    if tuple(port.upper() for port in ports) != CORE_PORTS:
        raise NetlistError(f"velin_core has ports {' '.join(ports)}, this bench places {' '.join(CORE_PORTS)}")
    ota_ports, _ = find_subckt(ota_text, "ota")
    pin = [port.upper() for port in ota_ports].index("INP") + 1
    lines, found = [], 0
    for line in body:
        words = line.split()
        if words and words[0].upper() == "XOTA":
            words[pin] = "INP"
            found += 1
        lines.append(" ".join(words))
    if found != 1:
        raise NetlistError(f"velin_core holds {found} instances named XOTA, one expected")
    return "\n".join([" ".join([".subckt velin_core_inp", *ports, "INP"]), *lines, ".ends velin_core_inp", ""])


def core_source(netlist_path):
    """The velin_core that the other benches simulate, extracted or from cells/."""
    netlist = open(netlist_path).read()
    try:
        find_subckt(netlist, "velin_core")
        core = netlist
    except NetlistError:
        core = open(os.path.join(os.getcwd(), "cells", "velin_core.spice")).read()
    return core, netlist


def step_source(waveform):
    return f"VSTEP inp b dc 0 {waveform}"


def step_waveform():
    """The step, with corners every 2 ns after it. Each PWL corner is a
    breakpoint, so the time step stays fine there and coarse before."""
    times = np.arange(STEP_AT + EDGE, FINE_UNTIL + FINE_STEP / 2, FINE_STEP)
    points = ["0 0", f"{STEP_AT:.9g} 0"] + [f"{time:.9g} {STEP_V:g}" for time in times]
    rows = [" ".join(points[start:start + 8]) for start in range(0, len(points), 8)]
    return "pwl(\n+ " + "\n+ ".join(rows) + ")"


def circuit(core_copy, source, supply_dc):
    """The AC run takes its operating point at full supply, the transient
    starts from the ramp at zero as the startup bench does."""
    ramp = ("dc {vdd} " if supply_dc else "") + "pwl(0 0 10u {vdd})"
    return f"""\
* CORE WITH INP BROUGHT OUT
{core_copy}
* SUPPLY AND PINS
VSUP sup 0 {ramp}
RSUP sup vdd 10
VEN en_drive 0 {ramp}
REN en_drive en 1k

* TOP LEVEL
XCORE vdd 0 gp gc a b y y isnk ibias vref 0 inp velin_core_inp
{source}
XMIR gp gc cas db a b y sns ibias isnk vref vdd 0 mirror
XSRV db vref cas free ibias vdd 0 servo
XSU en gp gc cas free y sns isnk vdd 0 startup
XWIRE vdd 0 gp gc cas a b y isnk ibias sns free vref velin_wires

* LOAD
CLOAD vref 0 10p
RLOAD vref 0 1meg
"""


TRAN_CONTROL = f"""\
.options method=gear reltol=1e-4
.control
set num_threads=1
save v(a) v(b)
tran 100n {RECORD_TO:g} {RECORD_FROM:g}
write step_tran.raw v(a) v(b)
.endc
"""

AC_CONTROL = f"""\
.options method=gear reltol=1e-4 abstol=1e-14 vntol=1e-7 gminsteps=0
.control
set num_threads=1
op
write step_op.raw all
ac lin {AC_POINTS} {AC_SPACING:g} {AC_POINTS * AC_SPACING:g}
write step_ac.raw v(a) v(b)
.endc
"""


# STEP RESPONSE

def step_from_ac(freq, response, edge=0.0, oversample=8):
    """Response to a unit step with a linear edge of the given length, from
    a closed-loop response on the grid df, 2 df, ... N df. The grid spacing
    sets the period 1/df that the step response must settle within."""
    freq = np.real(np.asarray(freq)).astype(float)
    response = np.asarray(response).astype(complex)
    if freq.ndim != 1 or freq.size < 3 or freq.size != response.size:
        raise ValueError("step_from_ac needs matching frequency and response vectors of three points or more")
    spacing = freq[0]
    if spacing <= 0 or not np.allclose(np.diff(freq), spacing, rtol=1e-6, atol=0):
        raise ValueError("the frequencies must lie on the grid df, 2 df, 3 df and so on")
    if not np.all(np.isfinite(response)):
        raise ValueError("the response holds NaN or infinite values")

    # The gate capacitance of the input pair passes the step straight to B, so
    # the response need not fall off at the top of the grid. That part is taken
    # as flat from there on and added as an instant step, because a spectrum
    # cut off at a finite value would leave a large error at t = 0.
    through = response[-1].real
    dc = (4 * response[0].real - response[1].real) / 3 - through
    spectrum = np.concatenate(([dc], response - through))
    if edge > 0:
        omega = 2j * np.pi * freq * edge
        spectrum[1:] *= (1 - np.exp(-omega)) / omega

    # Zero padding above the grid only refines the time axis.
    count = 2 * (spectrum.size - 1) * oversample
    step_time = 1 / (count * spacing)
    t = np.arange(count) * step_time
    impulse = np.fft.irfft(spectrum, n=count) * count * spacing
    step = np.cumsum(impulse) * step_time - 0.5 * (impulse[0] + impulse) * step_time
    ramp = np.clip(t / edge, 0, 1) if edge > 0 else np.ones_like(t)
    return t, step + through * ramp


def peak_of(t, response, settled=SETTLED):
    """Overshoot in percent of the settled value, the time of the peak and
    the peak itself."""
    t = np.asarray(t, dtype=float)
    response = np.asarray(response, dtype=float)
    keep = (t >= settled[0]) & (t <= settled[1])
    if np.count_nonzero(keep) < 2:
        raise ValueError(f"fewer than two samples in the settled window {settled[0]:g} to {settled[1]:g} s")
    final = float(np.mean(response[keep]))
    if final == 0:
        raise ValueError("the response settles at zero")
    # The step reaches B through the input pair's gate capacitance at once and
    # decays, so the peak is sought from the loop's last rise through half the
    # final value.
    before = np.flatnonzero(t < settled[0])
    low = before[response[before] / final < 0.5]
    if low.size:
        before = before[before >= low[-1]]
    index = before[np.argmax(response[before] / final)]
    peak, when = response[index], t[index]
    if 0 < index < before[-1]:
        window = slice(index - 1, index + 2)
        curve = np.polyfit(t[window] - t[index], response[window], 2)
        if curve[0] != 0:
            offset = -curve[1] / (2 * curve[0])
            if abs(offset) <= max(t[index + 1] - t[index], t[index] - t[index - 1]):
                when = t[index] + offset
                peak = np.polyval(curve, offset)
    return float((peak / final - 1) * 100), float(when), float(peak)


def waveform_difference(t, response, predicted_t, predicted, start=COMPARE_FROM, stop=SETTLED[1]):
    """Largest difference between two step responses over the window, in
    units of the step. It still compares a response without overshoot."""
    keep = (t >= start) & (t <= stop)
    if np.count_nonzero(keep) < 2 or predicted_t[-1] < stop:
        raise ValueError(f"the responses do not both cover {start:g} to {stop:g} s")
    return float(np.max(np.abs(response[keep] - np.interp(t[keep], predicted_t, predicted))))


# RUNS

def transient_response(raw_path):
    """(V(B) - V(A)) per volt of step, against the time after the step."""
    plot = find_plot(read_raw(raw_path), "transient")
    t = plot.scale.real
    difference = plot.vector("v(b)").real - plot.vector("v(a)").real
    if t[0] > RECORD_FROM + 1e-6 or t[-1] < RECORD_TO - 1e-9:
        raise ValueError(f"{raw_path} covers {t[0]:g} to {t[-1]:g} s, not {RECORD_FROM:g} to {RECORD_TO:g} s")
    fine = (t > STEP_AT + EDGE) & (t < FINE_UNTIL)
    if np.diff(t[fine]).max() > 1.5 * FINE_STEP:
        raise ValueError(f"the time step reaches {np.diff(t[fine]).max():.3g} s after the step")

    # Straight-line baseline from the record before the step
    before = t < STEP_AT
    if np.count_nonzero(before) < 10:
        raise ValueError(f"{raw_path} holds too few points before the step")
    slope, offset = np.polyfit(t[before] - STEP_AT, difference[before], 1)
    drift = abs(slope) * (RECORD_TO - STEP_AT)
    if drift > DRIFT_LIMIT * STEP_V:
        raise post.NotStarted(f"V(B) - V(A) drifts by {drift * 1e6:.3g} uV over the record, "
                              "so the loop has not settled before the step")
    after = t >= STEP_AT
    return t[after] - STEP_AT, (difference[after] - offset) / STEP_V, plot


def check_same_point(plot, point):
    """The transient before the step sits where the hinted Newton point does."""
    t = plot.scale.real
    for node in ("v(a)", "v(b)"):
        settled = post.value_at(t, plot.vector(node).real, STEP_AT)
        newton = float(point.vector(node).real[0])
        if abs(settled - newton) > POINT_TOLERANCE_V:
            raise post.NotStarted(f"{node} is {settled:.4f} V before the step and {newton:.4f} V at the "
                                  "Newton point, so the transient sits elsewhere")


def step():
    folder = acrun.environment("SIGNOFF_DIR")
    core, netlist = core_source(acrun.environment("SIGNOFF_NETLIST"))
    core_copy = core_with_inp(core, netlist)

    ac_circuit = circuit(core_copy, step_source("ac 1"), supply_dc=True)
    _, hints = acrun.run_hinted("step", TITLE, ac_circuit, AC_CONTROL, [("gp", "vdd")])
    point = acrun.check_against_hints(os.path.join(folder, "step_op.raw"), hints)
    post.check_started("operating point", float(post.r1_drop_of(point, "")[0]),
                       float(point.vector("v(vref)").real[0]), post.corner_temp(), post.WINDOW_075)
    ac = find_plot(read_raw(os.path.join(folder, "step_ac.raw")), "ac")
    closed_loop = ac.vector("v(b)") - ac.vector("v(a)")
    predicted_t, predicted = step_from_ac(ac.scale, closed_loop, edge=EDGE)
    ac_overshoot, ac_peak, ac_value = peak_of(predicted_t, predicted)

    acrun.write_deck(os.path.join(folder, "step_tran.sp"), TITLE, acrun.signoff_includes(),
                     circuit(core_copy, step_source(step_waveform()), supply_dc=False), TRAN_CONTROL)
    acrun.run_ngspice(folder, "step_tran.sp")
    tran_t, tran, plot = transient_response(os.path.join(folder, "step_tran.raw"))
    check_same_point(plot, point)
    tran_overshoot, tran_peak, tran_value = peak_of(tran_t, tran)

    post.figure("tran_peak", tran_value)
    post.figure("tran_peak_us", tran_peak * 1e6)
    post.figure("tran_overshoot_pct", tran_overshoot)
    post.figure("ac_peak", ac_value)
    post.figure("ac_peak_us", ac_peak * 1e6)
    post.figure("ac_overshoot_pct", ac_overshoot)
    post.figure("overshoot_difference_pct", tran_overshoot - ac_overshoot)
    post.figure("peak_time_difference_pct", (tran_peak - ac_peak) / tran_peak * 100)
    post.figure("waveform_difference_pct", waveform_difference(tran_t, tran, predicted_t, predicted) * 100)


def main(argv):
    if len(argv) == 1:
        argv = [argv[0], "step"]
    return post.dispatch("velin.stepcheck", {"step": step}, argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
