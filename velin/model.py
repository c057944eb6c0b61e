import math
import os
import re
import sys
import time

import numpy as np

from velin import acrun, post
from velin.rawfile import RawFileError, read_raw

DECK = "benches/model.sp"
OSDI_PATH = "build/osdi/velin_ref.osdi"
MODEL_NAME = "velin_model"
PROBED = "velin_ref_probed"

T_MIN_C, T_MAX_C = -20.0, 85.0
TNOM_C = 27.0
STEP_C = 2.5            # largest step of the temperature sweeps
STOP_MARGIN_C = 1e-6

# suffix of the copy, range, VREF window
RANGES = (("low", "075", post.WINDOW_075), ("high", "045", post.WINDOW_045))

# The settle and the Newton point are taken at 27 °C at every corner. At
# fast_hot, Newton failed from the hints at 85 °C and source stepping took a
# minute, while at 27 °C it converges at once and the sweep reaches 85 °C by
# continuation. KLU runs the settle five times faster than the default
# solver, but it refuses .nodeset, so the Newton run keeps the default.
SETTLE_CONTROL = f"""\
.options method=gear reltol=1e-4 klu
.control
set num_threads=1
option temp={TNOM_C:g}
tran 200n 60u 59u
write settle.raw all
.endc
"""

_INSTANCE = re.compile(rf"^X(\S+\s.*\s){PROBED}[ \t]*$", re.IGNORECASE | re.MULTILINE)
_PROBED_SUBCKT = re.compile(rf"^\.subckt\s+{PROBED}\b.*?^\.ends\b[^\n]*\n",
                            re.IGNORECASE | re.MULTILINE | re.DOTALL)


# SWEEPS

def sweep_commands(raw):
    """dc temp sweeps from tnom to each end of the range, in equal steps of
    at most STEP_C, each written to raw."""
    lines = []
    for end in (T_MAX_C, T_MIN_C):
        span = end - TNOM_C
        steps = math.ceil(abs(span) / STEP_C - 1e-9)
        # ngspice stops at the first sum of steps past the stop value, and
        # rounding can put the last point a hair past the end.
        stop = end + math.copysign(STOP_MARGIN_C, span)
        lines += [f"dc temp {TNOM_C:g} {stop:.12g} {span / steps:.12g}", f"write {raw} all", "set appendwrite"]
    return lines + ["unset appendwrite"]


def with_commands(control, lines):
    head, endc, tail = control.rpartition(".endc")
    if not endc:
        raise acrun.RunError("control block has no .endc")
    return head + "".join(line + "\n" for line in lines) + endc + tail


class Curves:
    """The temperature sweeps of a raw file as one record, sorted by
    temperature, with the point where two sweeps meet kept once."""

    def __init__(self, path):
        plots = [plot for plot in read_raw(path) if plot.plotname.lower().startswith("dc transfer")]
        if not plots:
            raise RawFileError(f"{path}: no DC sweep")
        names = [name.lower() for name in plots[0].names]
        if any([name.lower() for name in plot.names] != names for plot in plots[1:]):
            raise RawFileError(f"{path}: the sweeps do not hold the same vectors")
        self.path = path
        self.plotname = f"temperature sweep of {os.path.basename(path)}"

        temps = np.concatenate([plot.scale.real for plot in plots])
        _, first = np.unique(np.round(temps, 6), return_index=True)
        order = first[np.argsort(temps[first])]
        self.temps = temps[order]
        self.data = {name: np.concatenate([plot.data[stored].real for plot in plots])[order]
                     for name, stored in zip(names, plots[0].names)}
        if self.temps[0] > T_MIN_C + 1e-6 or self.temps[-1] < T_MAX_C - 1e-6:
            raise RawFileError(f"{path}: the sweeps cover {self.temps[0]:g} to {self.temps[-1]:g} C, "
                               f"not {T_MIN_C:g} to {T_MAX_C:g} C")

    def vector(self, name):
        key = name.strip().lower()
        if key not in self.data:
            raise KeyError(f"no vector {name!r} in {self.path}")
        return self.data[key]

    def __contains__(self, name):
        return name.strip().lower() in self.data

    def at_tnom(self, name):
        hits = np.flatnonzero(np.abs(self.temps - TNOM_C) < 1e-6)
        if hits.size != 1:
            raise ValueError(f"{self.path} holds {hits.size} points at {TNOM_C:g} C, one expected")
        return float(self.vector(name)[hits[0]])

    def same_temperatures(self, other):
        if self.temps.shape != other.temps.shape or np.max(np.abs(self.temps - other.temps)) > 1e-6:
            raise ValueError(f"{self.path} and {other.path} are not swept at the same temperatures")


def check_all_started(curves):
    for suffix, _, window in RANGES:
        r1_drop = post.r1_drop_of(curves, f"xdut_{suffix}.")
        vref = curves.vector(f"v(vref_{suffix})")
        for temp, drop, value in zip(curves.temps, r1_drop, vref):
            post.check_started(f"{suffix} copy at {temp:.4g} C", drop, value, temp, window)


# BLOCK VALUES

def feed_current(curves, copy, name):
    return curves.vector(f"i(v.{copy}.vfeed_{name})")


def block_values(curves):
    """Per temperature: I_P and I_C of a GP unit in the 0.75 V copy, and the
    string resistance and output ratio k of each range. Also returns the
    share of I_C that reaches the core's sink gate, for the log.

    I_P is the B unit's current less the ctat's current I_C, so it holds
    the small error of the copies of I_C into the unit as well."""
    unit = feed_current(curves, "xdut_low", "b")
    ctat = feed_current(curves, "xdut_low", "gc")
    values = {"ip": unit - ctat, "ic": ctat}
    for suffix, label, _ in RANGES:
        copy = f"xdut_{suffix}"
        string = feed_current(curves, copy, "string")
        if np.any(string <= 0):
            raise ValueError(f"the string of {copy} carries no current at some temperature")
        values[f"r{label}"] = curves.vector(f"v({copy}.vstring)") / string
        values[f"k{label}"] = feed_current(curves, copy, "out") / unit
    return values, feed_current(curves, "xdut_low", "isnk") / ctat


# FITS

def fit_quadratic(temps_c, values, tnom_c=TNOM_C):
    """(c0, c1, c2) of values = c0 + c1 (T - tnom) + c2 (T - tnom)^2, by least squares."""
    temps_c = np.asarray(temps_c, dtype=float)
    values = np.asarray(values, dtype=float)
    if temps_c.ndim != 1 or temps_c.shape != values.shape:
        raise ValueError(f"{temps_c.size} temperatures against {values.size} values")
    if np.unique(temps_c).size < 3:
        raise ValueError("a quadratic needs three temperatures or more")
    if not (np.all(np.isfinite(temps_c)) and np.all(np.isfinite(values))):
        raise ValueError("the values to fit are not all finite")
    c2, c1, c0 = np.polyfit(temps_c - tnom_c, values, 2)
    return float(c0), float(c1), float(c2)


def quadratic(coefficients, temps_c, tnom_c=TNOM_C):
    dt = np.asarray(temps_c, dtype=float) - tnom_c
    c0, c1, c2 = coefficients
    return c0 + c1 * dt + c2 * dt * dt


def fit_blocks(temps_c, values):
    """The fit of each block value, and its largest residual relative to the value."""
    fits, residuals = {}, {}
    for name, series in values.items():
        fits[name] = fit_quadratic(temps_c, series)
        residuals[name] = float(np.max(np.abs(quadratic(fits[name], temps_c) / series - 1)))
    return fits, residuals


def model_card(fits):
    words = [f".model {MODEL_NAME} velin_ref", f"tnom={TNOM_C:g}"]
    for name in ("ip", "ic"):
        words += [f"{name}{order}={value:.12g}" for order, value in enumerate(fits[name])]
    for _, label, _ in RANGES:
        for name in ("k", "r"):
            words += [f"{name}{label}_{order}={value:.12g}" for order, value in enumerate(fits[name + label])]
    return "\n+ ".join(words) + "\n"


# RUNS

def remove_stale(folder, *names):
    for name in names:
        path = os.path.join(folder, name)
        if os.path.exists(path):
            os.remove(path)


def transistor_run():
    folder = acrun.environment("SIGNOFF_DIR")
    remove_stale(folder, "settle.raw", "model_op.raw", "model_ref.raw")
    title, circuit, control = acrun.bench_body(os.path.join(os.getcwd(), DECK))
    control = with_commands(control, [f"option temp={TNOM_C:g}", "op", "write model_op.raw all",
                                      *sweep_commands("model_ref.raw")])
    folder, hints = acrun.run_hinted("model_ref", title, circuit, control, [], settle=SETTLE_CONTROL)
    acrun.check_against_hints(os.path.join(folder, "model_op.raw"), hints)
    curves = Curves(os.path.join(folder, "model_ref.raw"))
    check_all_started(curves)
    return curves


def model_run(card):
    """The compiled model in place of the transistor copies, same supply, pins, load and temperatures."""
    folder = acrun.environment("SIGNOFF_DIR")
    remove_stale(folder, "model.raw")
    osdi = os.path.join(os.getcwd(), OSDI_PATH)
    if not os.path.isfile(osdi):
        raise acrun.RunError(f"{OSDI_PATH} is missing, make osdi compiles it")
    with open(os.path.join(folder, f"{MODEL_NAME}.spice"), "w") as handle:
        handle.write(card)

    title, circuit, _ = acrun.bench_body(os.path.join(os.getcwd(), DECK))
    circuit, count = _INSTANCE.subn(rf"N\1{MODEL_NAME}", _PROBED_SUBCKT.sub("", circuit))
    if count != len(RANGES):
        raise acrun.RunError(f"{DECK} places {PROBED} {count} times, {len(RANGES)} expected")
    control = "\n".join([".control", "set num_threads=1", f"pre_osdi {osdi}", *sweep_commands("model.raw"), ".endc"])
    includes = [f".include {acrun.environment('SIGNOFF_HEADER')}", f".include {MODEL_NAME}.spice"]
    acrun.write_deck(os.path.join(folder, "model.sp"), title, includes, circuit, control)
    acrun.run_ngspice(folder, "model.sp")
    return Curves(os.path.join(folder, "model.raw"))


# BENCH

def model():
    start = time.monotonic()
    reference = transistor_run()
    middle = time.monotonic()

    values, sink_share = block_values(reference)
    fits, residuals = fit_blocks(reference.temps, values)
    print("note: largest fit residuals " + ", ".join(f"{name} {value * 100:.3g} %" for name, value in residuals.items()))
    print(f"note: the core's sink gate takes {np.min(sink_share):.5f} to {np.max(sink_share):.5f} of I_C")

    curves = model_run(model_card(fits))
    curves.same_temperatures(reference)
    worst = 0.0
    for suffix, label, _ in RANGES:
        error = curves.vector(f"v(vref_{suffix})") - reference.vector(f"v(vref_{suffix})")
        at = int(np.argmax(np.abs(error)))
        print(f"note: {label} range, model less transistors {error[at] * 1e3:+.4f} mV at {reference.temps[at]:.4g} C, "
              f"the largest of {error.size} temperatures")
        worst = max(worst, abs(float(error[at])))
    print(f"note: transistor run {middle - start:.0f} s, fits and model run {time.monotonic() - middle:.0f} s")

    post.figure("err_mv", worst * 1e3)
    post.figure("vref_model_v", curves.at_tnom("v(vref_low)"))


BENCHES = {"model": model}


def main(argv):
    return post.dispatch("velin.model", BENCHES, argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
