import os
import re
import subprocess
import sys

import numpy as np

from velin import measure, post
from velin.rawfile import find_plot, read_raw

# The AC and loop benches take a Newton operating point hinted on every node
# by a settled start-up of the same circuit. An operating point from ngspice's
# transient method (optran) has the right node voltages, but the AC analysis
# that follows it gave a loop gain that a time-domain step into the loop does
# not reproduce (see the design notes), so it is refused here.

CELL_FILES = ("cells/velin_core.spice", "cells/velin_ref.spice")

# A capacitor on GP holds even an unstable amplifier loop still through the
# start-up. It changes no DC solution and is absent from the AC run.
DAMPED = {"stb": [("gp", "vdd")], "psrr": [("gp_low", "vdd_low"), ("gp_high", "vdd_high")]}

# With GP damped the amplifier brings GP in at a few mV/us once the
# injector lets go at a quarter of I_P, so VREF comes down from 15 % over its
# value at fast_hot and is within 0.1 mV only after about 1 ms. The step is
# capped at 0.2 us, because ngspice otherwise takes a fiftieth of the 2 us
# output window (40 ns) as its largest step over the whole settle.
SETTLE_CONTROL = """\
.options method=gear reltol=1e-4
.control
set num_threads=1
tran 200n 1.2m 1.198m 200n
write settle.raw all
.endc
"""

# At fast_hot Newton always needs a continuation from the hints, and
# whether ngspice's source stepping gets through turns on small things (the
# Miller fault alone stopped it). Each retry leaves out strict options of
# the bench deck, gmin stepping last because it takes minutes there. A
# point found so must still pass the hint and started checks.
RELAXED_OPTIONS = ((), (" abstol=1e-14", " vntol=1e-7"), (" gminsteps=0",),
                   (" gminsteps=0", " abstol=1e-14", " vntol=1e-7"))

def relaxed_decks(circuit):
    """The circuit with each set of RELAXED_OPTIONS left out, in order, with
    the options that were really removed. A set that changes nothing already
    tried is skipped, so no attempt runs twice."""
    seen = set()
    for relax in RELAXED_OPTIONS:
        deck, removed = circuit, []
        for strict in relax:
            if strict in deck:
                deck = deck.replace(strict, "")
                removed.append(strict.strip())
        if deck not in seen:
            seen.add(deck)
            yield deck, removed


# The settled start-up can still be a few millivolts from rest, on VREF in the
# 0.45 V range at fast_hot and on the OTA's high-gain nodes, while every other
# DC solution of the circuit lies tenths of a volt away.
HINT_TOLERANCE_V = 0.05

_SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)
_CONTROL = re.compile(r"^\.control\b.*?^\.endc\b[^\n]*\n?", re.IGNORECASE | re.MULTILINE | re.DOTALL)
_INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE | re.MULTILINE)
_DC_BEFORE_PWL = re.compile(r"\bdc\s+\S+\s+(?=(ac\s+\S+\s+)?pwl\()", re.IGNORECASE)
_OPTIONS = re.compile(r"^\.options?\b.*\n", re.IGNORECASE | re.MULTILINE)
_SIM_ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|doanalyses: .*fail", re.IGNORECASE | re.MULTILINE)


class RunError(RuntimeError):
    pass


# DECKS

def environment(name):
    value = os.environ.get(name)
    if not value:
        raise RunError(f"{name} is not set; this bench runs under signoff")
    return value


def project_includes(netlist_path, root):
    """The project's own levels above the listed cells, unless the netlist
    already defines them (an extracted velin_core, for example)."""
    with open(netlist_path) as handle:
        defined = {name.lower() for name in _SUBCKT.findall(handle.read())}
    lines = []
    for relative in CELL_FILES:
        path = os.path.join(root, relative)
        with open(path) as handle:
            names = {name.lower() for name in _SUBCKT.findall(handle.read())}
        if not names <= defined:
            lines.append(f".include {path}")
    return lines


def bench_body(deck_path):
    """The bench deck without its title line, cell includes, control block and .end."""
    with open(deck_path) as handle:
        text = handle.read()
    title, _, body = text.partition("\n")
    if not title.startswith("*"):
        raise RunError(f"{deck_path} has no title line")
    control = _CONTROL.search(body)
    if control is None:
        raise RunError(f"{deck_path} has no .control block")
    circuit = body[:control.start()]
    circuit = _INCLUDE.sub(lambda match: "" if match.group(1) in CELL_FILES else match.group(0), circuit)
    return title, circuit, control.group(0)


def write_deck(path, title, includes, circuit, tail):
    with open(path, "w") as handle:
        handle.write("\n".join([title, *includes, circuit.strip(), tail.strip(), ".end", ""]))


def run_ngspice(folder, deck):
    log_path = os.path.join(folder, os.path.splitext(deck)[0] + ".log")
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL)
    with open(log_path) as handle:
        text = handle.read()
    if result.returncode != 0:
        raise RunError(f"ngspice on {deck} exited with {result.returncode}, see {log_path}")
    error = _SIM_ERROR.search(text)
    if error:
        raise RunError(f"ngspice on {deck} reported '{error.group(0).strip()}', see {log_path}")
    return text


# HINTS

def node_hints(settle_path):
    """Every node voltage at the end of the settled start-up. Branch currents
    and the models' internal nodes (names with #) carry no hint."""
    plot = find_plot(read_raw(settle_path), "transient")
    hints = {}
    for name in plot.names[1:]:
        lowered = name.lower()
        if "#" in lowered or lowered.startswith("i("):
            continue
        node = lowered[2:-1] if lowered.startswith("v(") else lowered
        hints[node] = float(plot.data[name].real[-1])
    if not hints:
        raise RunError(f"{settle_path} holds no node voltages")
    return hints


def write_nodeset(path, hints):
    with open(path, "w") as handle:
        for node, value in sorted(hints.items()):
            handle.write(f".nodeset v({node})={value:.12g}\n")


def check_against_hints(op_path, hints):
    """The Newton point must be the settled start-up's point on every node."""
    point = find_plot(read_raw(op_path), "operating point")
    worst, worst_node = 0.0, None
    for name in point.names:
        lowered = name.lower()
        node = lowered[2:-1] if lowered.startswith("v(") else lowered
        if node in hints:
            error = abs(float(point.data[name].real[0]) - hints[node])
            if error > worst:
                worst, worst_node = error, node
    if worst > HINT_TOLERANCE_V:
        raise post.NotStarted(f"operating point: v({worst_node}) is {worst * 1e3:.2f} mV away from the "
                              "settled start-up, so Newton found another solution")
    print(f"note: the Newton point lies within {worst * 1e3:.3g} mV of the settled start-up on every node "
          f"(largest at {worst_node})")
    return point


# BENCHES

def signoff_includes(netlist=None):
    netlist = netlist or environment("SIGNOFF_NETLIST")
    includes = [f".include {environment('SIGNOFF_HEADER')}", f".include {netlist}"]
    return includes + project_includes(environment("SIGNOFF_NETLIST"), os.getcwd())


# The kit's npn13G2 that sits with every terminal on one net (a dummy of the
# drawn array, shorted to VSS) stops ngspice's Newton iteration: an npn13G2
# near zero bias needs gmin stepping or a transient to find its point, even
# with selft=0 (see the design notes). Such a device has no voltage across
# any of its junctions, so it carries no current in the operating point and
# no signal in an AC run; its capacitance to its neighbours is in the
# extracted wire capacitance. The Newton and AC deck leaves these devices out
# and names each one; the settle, and every transient bench, keep them.
SHORTED_DEVICE_MODELS = ("npn13g2",)


def shorted_devices(lines):
    """Indexes of instance lines (with their continuations) of a model in
    SHORTED_DEVICE_MODELS whose terminals are all one net."""
    dropped = []
    for index, line in enumerate(lines):
        tokens = line.split()
        if not tokens or not tokens[0].lower().startswith("x"):
            continue
        span = [index]
        while span[-1] + 1 < len(lines) and lines[span[-1] + 1].lstrip().startswith("+"):
            span.append(span[-1] + 1)
        for following in span[1:]:
            tokens += lines[following].lstrip()[1:].split()
        positional = [token for token in tokens[1:] if "=" not in token]
        if len(positional) < 3 or positional[-1].lower() not in SHORTED_DEVICE_MODELS:
            continue
        if len({node.lower() for node in positional[:-1]}) == 1:
            dropped.extend(span)
    return dropped


# A net that the extraction found with no device on it (a piece of metal or
# poly that connects nothing) is tied to ground by a very large resistor so
# that the matrix is not singular. Its DC voltage is then set by that
# resistor, and in a transient by its coupling capacitance, so the two need
# not agree; such nets are left out of the comparison with the hints.
FLOATING_TIE_OHM = 1e12


def _value(token):
    try:
        return float(token)
    except ValueError:
        return None


def floating_nets(netlist_path):
    """Nets that carry only capacitors and one resistor of FLOATING_TIE_OHM
    or more, lower case."""
    elements = {}
    ties = set()
    with open(netlist_path) as handle:
        for line in handle:
            tokens = line.split()
            if not tokens or tokens[0][0] in "*.+":
                continue
            kind = tokens[0][0].lower()
            positional = [token for token in tokens[1:] if "=" not in token]
            if kind in "rc" and len(positional) >= 3:
                nodes = positional[:2]
                value = _value(positional[2])
                if kind == "r" and value is not None and value >= FLOATING_TIE_OHM:
                    ties.update(node.lower() for node in nodes)
                    kind = "tie"
            else:
                nodes = positional[:-1] if kind == "x" else positional
            for node in nodes:
                elements.setdefault(node.lower(), set()).add(kind)
    return {net for net in ties if elements.get(net, set()) <= {"c", "tie"} and net != "0"}


def without_floating(hints, nets):
    """hints without the nodes whose last name is one of nets."""
    kept = {node: value for node, value in hints.items() if node.rsplit(".", 1)[-1] not in nets}
    if len(kept) < len(hints):
        print(f"note: {len(hints) - len(kept)} floating nets of the extraction are left out of the "
              "comparison with the hints")
    return kept


def write_newton_netlist(source, path):
    """A copy of source without its shorted devices; returns their names."""
    with open(source) as handle:
        lines = handle.read().splitlines()
    dropped = set(shorted_devices(lines))
    with open(path, "w") as handle:
        handle.write(f"* {os.path.basename(source)} for the Newton and AC run, written by velin.acrun:\n")
        handle.write(f"* {sum(1 for i in dropped if not lines[i].lstrip().startswith('+'))} shorted devices left out\n")
        for index, line in enumerate(lines):
            handle.write(("* shorted: " + line if index in dropped else line) + "\n")
    return [lines[i].split()[0] for i in sorted(dropped) if not lines[i].lstrip().startswith("+")]


def run_hinted(name, title, circuit, control, damped, settle=SETTLE_CONTROL):
    """Settle the circuit with GP damped, hint every node, then run control
    from the Newton point. damped lists the (GP, VDD) node pairs; settle is
    the settle's options and control block, which writes settle.raw."""
    folder = environment("SIGNOFF_DIR")
    includes = signoff_includes()

    # The settle starts from the ramps, with its own options. With a DC value
    # on a source, ngspice would take its first operating point at full
    # supply, where the extracted core's self-heating bipolars gave NaN.
    ramped = _OPTIONS.sub("", _DC_BEFORE_PWL.sub("", circuit))
    damping = "".join(f"CDAMP_{number} {gp} {vdd} 1n\n" for number, (gp, vdd) in enumerate(damped))
    write_deck(os.path.join(folder, "settle.sp"), title, includes, ramped + damping, settle)
    run_ngspice(folder, "settle.sp")
    hints = node_hints(os.path.join(folder, "settle.raw"))
    write_nodeset(os.path.join(folder, "nodeset.spice"), hints)

    newton_netlist = os.path.join(folder, "cells_newton.spice")
    left_out = write_newton_netlist(environment("SIGNOFF_NETLIST"), newton_netlist)
    if left_out:
        print(f"note: the Newton and AC run leaves out {len(left_out)} devices with every terminal on one net "
              f"({', '.join(left_out[:3])}{', ...' if len(left_out) > 3 else ''}); the settle keeps them")
    for attempt, (deck, removed) in enumerate(relaxed_decks(circuit), start=1):
        write_deck(os.path.join(folder, f"{name}.sp"), title, signoff_includes(newton_netlist),
                   deck + ".include nodeset.spice\n", control)
        log = run_ngspice(folder, f"{name}.sp")
        if "Transient op started" not in log:
            break
        print(f"note: attempt {attempt} fell back to a transient operating point")
    else:
        raise RunError("ngspice fell back to a transient operating point")
    if removed:
        print(f"note: the Newton point came with {', '.join(removed)} left out")
    return folder, without_floating(hints, floating_nets(environment("SIGNOFF_NETLIST")))


def hinted_ac(bench):
    """The bench deck's own control block, run from a hinted Newton point."""
    title, circuit, control = bench_body(os.path.join(os.getcwd(), "benches", f"{bench}.sp"))
    return run_hinted(bench, title, circuit, control, DAMPED[bench])


def stb():
    folder, hints = hinted_ac("stb")
    point = check_against_hints(os.path.join(folder, "stb_op.raw"), hints)
    post.check_started("operating point", float(post.r1_drop_of(point, "")[0]),
                       float(point.vector("v(vref)").real[0]), post.corner_temp(), post.STARTED_075)
    plots = read_raw(os.path.join(folder, "stb.raw"))
    for label, node, probe, first in (("pm_deg", "v(gpo)", "i(vprobe_gp)", 0),
                                      ("ctat_pm_deg", "v(yo)", "i(vprobe_y)", 2),
                                      ("servo_pm_deg", "v(caso)", "i(vprobe_cas)", 4)):
        voltage_run = find_plot(plots, "ac", first)
        current_run = find_plot(plots, "ac", first + 1)
        loop_gain = measure.loop_gain_tian(voltage_run.vector(node), voltage_run.vector(probe),
                                           current_run.vector(node), current_run.vector(probe))
        if abs(loop_gain[0]) < 10:
            raise ValueError(f"{label}: DC loop gain {abs(loop_gain[0]):.3g} is under 20 dB, loop not closed")
        post.figure(label, measure.phase_margin_deg(voltage_run.scale, loop_gain))


def psrr():
    folder, hints = hinted_ac("psrr")
    point = check_against_hints(os.path.join(folder, "psrr_op.raw"), hints)
    temp = post.corner_temp()
    plot = find_plot(read_raw(os.path.join(folder, "psrr.raw")), "ac")
    worst = np.inf
    for label, suffix, window in (("psrr_075_db", "low", post.STARTED_075), ("psrr_045_db", "high", post.STARTED_045)):
        post.check_started(f"operating point, {label}", float(post.r1_drop_of(point, f"x{suffix}.")[0]),
                           float(point.vector(f"v(vref_{suffix})").real[0]), temp, window)
        value = measure.psrr_db(plot.scale, plot.vector(f"v(vref_{suffix})"), plot.vector(f"v(vdd_{suffix})"))
        post.figure(label, value)
        worst = min(worst, value)
    post.figure("psrr_1k_db", worst)


BENCHES = {function.__name__: function for function in (stb, psrr)}


def main(argv):
    return post.dispatch("velin.acrun", BENCHES, argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
