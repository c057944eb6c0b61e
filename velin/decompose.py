import fnmatch
import os
import re
import sys

import numpy as np

from velin import acrun, measure, post
from velin.rawfile import find_plot, read_raw

# SUPPLY GROUPS
# Every device of the mirror must be listed. XNVB has no supply pin and goes
# with the cascode bias it loads.
MIRROR_GROUPS = {
    "gp_units": ("XPA", "XPB", "XPO_*", "XPS", "XPY", "XCA", "XCB", "XCS", "XCY"),
    "gc_units": ("XPC1", "XPC2", "XPK1", "XPK2", "XPI", "XPVB", "XNVB"),
    "clamp": ("XH*",),
}
BLOCK_GROUPS = ("ota", "servo", "startup", "wires")
GROUPS = (*MIRROR_GROUPS, *BLOCK_GROUPS)

AT_HZ = 1e3
CLOSURE_LIMIT_PCT = 1.0

TITLE = "* velin-ref supply rejection split by device group, 0.75 V range"

_MOS_MODEL = re.compile(r"(pmos|nmos)", re.IGNORECASE)


class NetlistError(RuntimeError):
    pass


# NETLIST TEXT

def logical_lines(text):
    """Lines with their + continuations joined and spaces around = closed."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return [re.sub(r"\s*=\s*", "=", line) for line in lines]


def find_subckt(text, name):
    """Ports and body lines of the first subcircuit called name."""
    ports, body = None, []
    for line in logical_lines(text):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if ports is None:
            if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
                ports = [word for word in words[2:] if "=" not in word]
            continue
        if keyword == ".ends":
            return ports, body
        body.append(line)
    if ports is None:
        raise NetlistError(f"no subcircuit {name} in the netlist")
    raise NetlistError(f"subcircuit {name} has no .ends")


def device_nodes(words):
    """Node positions of a device line, and the model or subcircuit name."""
    kind = words[0][0].lower()
    if kind == "x":
        end = next((index for index, word in enumerate(words) if "=" in word), len(words))
        return list(range(1, end - 1)), words[end - 1]
    if kind == "m":
        return [1, 2, 3, 4], words[5]
    return [1, 2], None


def is_device(line):
    stripped = line.strip()
    return bool(stripped) and stripped[0] not in "*.;$"


def group_of(device, groups):
    found = [group for group, patterns in groups.items()
             if any(fnmatch.fnmatchcase(device.lower(), pattern.lower()) for pattern in patterns)]
    if len(found) > 1:
        raise NetlistError(f"device {device} is in more than one supply group: {', '.join(found)}")
    return found[0] if found else None


def supply_port(group):
    return f"VDD_{group.upper()}"


def split_supply(text, subckt, groups, new_name, supply="VDD"):
    """Copy of subckt in which each group's MOS take their drain, source and
    bulk from the group's own supply port, added after the original ports.
    A drain on the supply is a follower, whose current the group draws."""
    ports, body = find_subckt(text, subckt)
    if supply.lower() not in (port.lower() for port in ports):
        raise NetlistError(f"{subckt} has no {supply} port")
    used = {group: 0 for group in groups}
    lines = []
    for line in body:
        if not is_device(line):
            lines.append(line)
            continue
        words = line.split()
        device = words[0]
        group = group_of(device, groups)
        if group is None:
            raise NetlistError(f"device {device} of {subckt} is in no supply group")
        used[group] += 1
        positions, model = device_nodes(words)
        if model is not None and _MOS_MODEL.search(model) and len(positions) == 4:
            for position in (positions[0], *positions[2:]):
                if words[position].lower() == supply.lower():
                    words[position] = supply_port(group)
        left = [position for position in positions if words[position].lower() == supply.lower()]
        if left:
            raise NetlistError(f"device {device} of {subckt} keeps {supply} on a pin other than drain, "
                               "source or bulk, which cannot be split")
        lines.append(" ".join(words))
    unused = [group for group, count in used.items() if count == 0]
    if unused:
        raise NetlistError(f"supply group {', '.join(unused)} matches no device of {subckt}")
    header = " ".join([".subckt", new_name, *ports, *(supply_port(group) for group in groups)])
    return "\n".join([header, *lines, f".ends {new_name}", ""]), ports


# DECK

def mirror_instance(ports, groups):
    """velin_ref places the mirror on nets named as its ports, VSS on ground."""
    nets = ["0" if port.lower() == "vss" else port.lower() for port in ports]
    return " ".join(["XMIR", *nets, *(supply_port(group).lower() for group in groups), "mirror_split"])


def circuit(mirror_text):
    split, ports = split_supply(mirror_text, "mirror", MIRROR_GROUPS, "mirror_split")
    sources = "\n".join(f"VSUP_{group.upper()} {supply_port(group).lower()} vdd dc 0 ac 0" for group in GROUPS)
    return f"""\
* SPLIT MIRROR
{split}
* SUPPLY AND PINS
* Each group's 0 V source sits between the common supply and the group, so
* the supply resistor and the DC point are those of the psrr bench.
VSUP sup 0 dc {{vdd}} pwl(0 0 10u {{vdd}})
RSUP sup vdd 10
VEN en_drive 0 dc {{vdd}} pwl(0 0 10u {{vdd}})
REN en_drive en 1k
VRSEL rsel_drive 0 0
RRSEL rsel_drive rsel 1k
{sources}

* TOP LEVEL
XCORE vdd_ota 0 gp gc a b y y isnk ibias vref rsel velin_core
{mirror_instance(ports, MIRROR_GROUPS)}
XSRV db vref cas free ibias vdd_servo 0 servo
XSU en gp gc cas free y sns isnk vdd_startup 0 startup
XWIRE vdd_wires 0 gp gc cas a b y isnk ibias sns free vref velin_wires

* LOAD
CLOAD vref 0 10p
RLOAD vref 0 1meg
"""


def control():
    lines = [
        "* Every ac below repeats the Newton point of the op, because the circuit",
        "* and its hints are the same and only AC magnitudes change.",
        ".options method=gear reltol=1e-4 abstol=1e-14 vntol=1e-7 gminsteps=0",
        ".control",
        "set num_threads=1",
        "op",
        "write decompose_op.raw all",
    ]
    runs = [(group, [group]) for group in GROUPS] + [("all", list(GROUPS))]
    for number, (label, driven) in enumerate(runs):
        lines += [f"alter vsup_{group} acmag={int(group in driven)}" for group in GROUPS]
        lines += ["ac lin 3 500 1.5k", f'set curplottitle = "group {label}"', "write decompose.raw v(vref) v(vdd)"]
        if number == 0:
            lines.append("set appendwrite")
    lines.append(".endc")
    return "\n".join(lines) + "\n"


# RESPONSES

def response_at(plot, name, at_hz=AT_HZ):
    freq = plot.scale.real
    index = int(np.argmin(np.abs(freq - at_hz)))
    if abs(freq[index] - at_hz) > 1e-6 * at_hz:
        raise ValueError(f"plot {plot.title!r} has no point at {at_hz:g} Hz")
    return complex(plot.vector(name)[index])


def responses(raw_path):
    """VREF per volt on each group's source, and on all of them at once."""
    plots = [plot for plot in read_raw(raw_path) if plot.plotname.lower().startswith("ac")]
    labels = [*GROUPS, "all"]
    if len(plots) != len(labels):
        raise ValueError(f"{raw_path} holds {len(plots)} AC plots, {len(labels)} expected")
    result = {}
    for label, plot in zip(labels, plots):
        if plot.title != f"group {label}":
            raise ValueError(f"AC plot {plot.title!r} stands where group {label} was expected")
        result[label] = plot
    return result


def decompose():
    mirror_text = open(acrun.environment("SIGNOFF_NETLIST")).read()
    # The settling capacitor goes from GP to the GP units' own supply, which is
    # VDD through a 0 V source. Placed on the common node, the start-up at
    # slow_cold stopped at 15 us with "timestep too small" on the servo's
    # supply branch.
    damped = [("gp", supply_port("gp_units").lower())]
    folder, hints = acrun.run_hinted("decompose", TITLE, circuit(mirror_text), control(), damped)
    point = acrun.check_against_hints(os.path.join(folder, "decompose_op.raw"), hints)
    post.check_started("operating point", float(post.r1_drop_of(point, "")[0]),
                       float(point.vector("v(vref)").real[0]), post.corner_temp(), post.WINDOW_075)

    plots = responses(os.path.join(folder, "decompose.raw"))
    total = 0j
    for group in GROUPS:
        value = response_at(plots[group], "v(vref)")
        total += value
        post.figure(f"{group}_re", value.real)
        post.figure(f"{group}_im", value.imag)
    whole = response_at(plots["all"], "v(vref)")
    post.figure("sum_re", total.real)
    post.figure("sum_im", total.imag)
    post.figure("whole_re", whole.real)
    post.figure("whole_im", whole.imag)

    closure = abs(total - whole) / abs(whole) * 100
    post.figure("closure_pct", closure)
    if closure > CLOSURE_LIMIT_PCT:
        raise ValueError(f"the groups add up to {total:.4g} V/V against {whole:.4g} V/V for the whole, "
                         f"{closure:.2f} % apart")

    # The group nodes sit 1 V above the common node, which the supply resistor moves slightly.
    plot = plots["all"]
    post.figure("psrr_1k_db", measure.psrr_db(plot.scale, plot.vector("v(vref)"), 1 + plot.vector("v(vdd)")))


def main(argv):
    benches = {"decompose": decompose}
    if len(argv) == 1:
        argv = [argv[0], "decompose"]
    return post.dispatch("velin.decompose", benches, argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
