import bisect
import csv
import os
import re
import sys

import numpy as np

from velin import acrun, measure, post
from velin.decompose import logical_lines
from velin.rawfile import find_plot, read_raw

TITLE = "* velin-ref output noise in both ranges, supply behind 10 ohm"

BAND_HZ = (0.5, 150.0)
BAND_POINTS = 300
SPOTS = ((1.0, "1hz"), (10.0, "10hz"), (1e3, "1khz"))
SWEEP = "dec 10 0.1 1meg"
TOP = 5
CLOSURE_LIMIT = 0.01
BAND_AGREEMENT = 0.01
BOLTZMANN = 1.380649e-23

# One rppd unit of the string, fed from an ideal 2 uA source beside the two
# copies. Its thermal noise is compared with 4kTR, so a kit model that made
# no noise would fail the run instead of flattering the figures. The source
# carries an AC value because ngspice refuses a noise input without one.
RPPD_CHECK = """\
* RPPD CHECK UNIT
XRCHK rchk 0 0 rppd w=1u l=38.4u b=0
ICHK 0 rchk dc 2u ac 1
"""
RPPD_CHECK_HZ = 1e6
RPPD_CHECK_LIMIT = 0.05

SIZES = ("w", "l", "ng", "nx", "m", "c")
KINDS = ("sg13_lv_pmos", "sg13_lv_nmos", "npn13g2", "rppd")

FLICKER = re.compile(r"1/f|1overf|flicker", re.IGNORECASE)
THERMAL = re.compile(r"thermal", re.IGNORECASE)
_ECHO = re.compile(r"^(\w+) = (\S+)\s*$", re.MULTILINE)


# DECK

def control():
    lines = [
        ".control",
        "set num_threads=1",
        "op",
        "write noise_op.raw all",
    ]
    # The summary count of 1 keeps every device's density at every point.
    # ngspice integrates up to the last point of its sweep, which a decade
    # sweep places short of the band's top, so the band run is linear.
    for label, suffix, _ in post.RANGES:
        lines += [
            f"noise v(vref_{suffix}) vsup_{suffix} {SWEEP} 1",
            "setplot previous",
            f"write noise_{label}.raw all",
            f"noise v(vref_{suffix}) vsup_{suffix} lin {BAND_POINTS} {BAND_HZ[0]:g} {BAND_HZ[1]:g}",
            f'echo "band_{label} = $&onoise_total"',
        ]
    lines += [
        f"noise v(rchk) ichk dec 1 {RPPD_CHECK_HZ:g} {10 * RPPD_CHECK_HZ:g} 1",
        "setplot previous",
        "write noise_rppd.raw all",
        ".endc",
    ]
    return "\n".join(lines) + "\n"


def echoed(log, name):
    values = dict(_ECHO.findall(log))
    if name not in values:
        raise ValueError(f"the ngspice log has no line '{name} = ...'")
    return float(values[name])


# CONTRIBUTIONS

def contributions(plot):
    """Each noise source's output density, grouped by device.

    ngspice names a device's total onoise_DEVICE and its sources
    onoise_DEVICE_SOURCE when the run keeps a summary at every point. The
    grouping must rebuild both every device's total and the whole spectrum.
    """
    prefix = "onoise_"
    keys = sorted(name[len(prefix):] for name in plot.names
                  if name.lower().startswith(prefix) and name.lower() != "onoise_spectrum")
    if not keys:
        raise ValueError(f"plot {plot.plotname!r} holds no per-device noise; run it with a summary count")
    devices = {}
    for key in keys:
        start = bisect.bisect_left(keys, key + "_")
        parts = []
        for other in keys[start:]:
            if not other.startswith(key + "_"):
                break
            parts.append(other)
        if parts:
            devices[key] = parts
    claimed = set(devices) | {part for parts in devices.values() for part in parts}
    stray = [key for key in keys if key not in claimed]
    if stray:
        raise ValueError(f"noise vectors that belong to no device: {', '.join(stray[:5])}")

    result = {}
    for device, parts in devices.items():
        total = plot.vector(prefix + device).real
        sources = {part[len(device) + 1:]: plot.vector(prefix + part).real for part in parts}
        broken = [name for name, density in sources.items() if not np.all(np.isfinite(density))]
        if broken or not np.all(np.isfinite(total)):
            raise ValueError(f"{device} has a noise density that is not finite ({', '.join(broken) or 'total'}); "
                             "a model may give a negative noise power")
        rebuilt = np.sqrt(sum(density ** 2 for density in sources.values()))
        if not np.allclose(rebuilt, total, rtol=CLOSURE_LIMIT, atol=1e-30):
            raise ValueError(f"the sources of {device} do not add up to its total")
        result[device] = sources

    whole = plot.vector("onoise_spectrum").real
    rebuilt = np.sqrt(sum(plot.vector(prefix + device).real ** 2 for device in result))
    if not np.allclose(rebuilt, whole, rtol=CLOSURE_LIMIT, atol=1e-30):
        worst = np.max(np.abs(rebuilt - whole) / whole)
        raise ValueError(f"the devices add up to the spectrum only within {worst:.2%}")
    return result


def band_power(freq, density):
    return measure.integrated_rms(freq, density, *BAND_HZ) ** 2


# NAMES

def netlist_table(texts):
    """Each subcircuit's element lines, split into words, by lower-case
    element name; the top level stands under ''."""
    table = {"": {}}
    scope = ""
    for text in texts:
        for line in logical_lines(text):
            words = line.split()
            if not words or words[0][0] in "*;$+":
                continue
            key = words[0].lower()
            if key == ".subckt" and len(words) > 1:
                scope = words[1].lower()
                table[scope] = {}
            elif key.startswith(".ends"):
                scope = ""
            elif not key.startswith("."):
                table[scope][key] = words
    return table


def nets_and_model(words):
    positional = [word for word in words[1:] if "=" not in word]
    if words[0][0].lower() == "x":
        return positional[:-1], positional[-1].lower()
    return positional[:2], words[0][0].lower()


def element_of(device, table):
    """The path and line of the element of our netlists that a noise device
    belongs to. ngspice names a device inside a subcircuit TYPE.PATH
    (n.xlow.xcore.x12.nsg13_lv_nmos); the path is followed down through our
    own subcircuits and stops at the first instance of a kit subcircuit."""
    if "." not in device:
        words = table[""].get(device.lower())
        if words is None:
            raise ValueError(f"noise device {device} is not in the bench")
        return device.lower(), words
    parts = device.lower().split(".")[1:]
    scope = ""
    for depth, name in enumerate(parts):
        words = table.get(scope, {}).get(name)
        if words is None:
            raise ValueError(f"noise device {device}: no element {name} in {scope or 'the top level'}")
        _, model = nets_and_model(words)
        if name[0] != "x" or model not in table:
            return ".".join(parts[:depth + 1]), words
        scope = model
    raise ValueError(f"noise device {device} ends in a subcircuit of ours")


def group_key(path, words):
    """Devices in parallel, same model, size and nets in the same subcircuit,
    make one group."""
    nets, model = nets_and_model(words)
    sizes = tuple(sorted(word.lower() for word in words[1:] if word.split("=")[0].lower() in SIZES))
    return path.rsplit(".", 1)[0] if "." in path else "", model, tuple(net.lower() for net in nets), sizes


def kind_of(path, words):
    """The kit model of a device, or other (bench elements, the extraction's ties)."""
    _, model = nets_and_model(words)
    return model if "." in path and model in KINDS else "other"


def copy_of(path):
    return path.split(".", 1)[0] if "." in path else "bench"


# RPPD CHECK

def rppd_thermal_ratio(plot, point, temp_c):
    """Thermal noise power of the check unit over 4kTR, at RPPD_CHECK_HZ."""
    sources = {device: parts for device, parts in contributions(plot).items() if "xrchk" in device}
    if len(sources) != 1:
        raise ValueError(f"{len(sources)} noise devices in the rppd check unit, one expected")
    (parts,) = sources.values()
    thermal = [density for name, density in parts.items() if THERMAL.search(name)]
    if not thermal:
        raise ValueError(f"the rppd check unit has no thermal source among {', '.join(parts)}")
    index = int(np.argmin(np.abs(plot.scale.real - RPPD_CHECK_HZ)))
    power = sum(density[index] ** 2 for density in thermal)
    resistance = float(point.vector("v(rchk)").real[0]) / 2e-6
    return power / (4 * BOLTZMANN * (temp_c + 273.15) * resistance), resistance


# BENCH

def noise_plot(path):
    return find_plot(read_raw(path, number_duplicates=True), "noise")


def source_texts(circuit):
    texts = [open(acrun.environment("SIGNOFF_NETLIST")).read(), circuit]
    for line in acrun.project_includes(acrun.environment("SIGNOFF_NETLIST"), os.getcwd()):
        texts.append(open(line.split(None, 1)[1]).read())
    return texts


def range_figures(label, suffix, plot, log, table):
    """Print one range's figures; returns its rows of contributors."""
    freq = plot.scale.real
    spectrum = plot.vector("onoise_spectrum").real
    for at_hz, name in SPOTS:
        post.figure(f"noise_{label}_{name}_uv", measure.density_at(freq, spectrum, at_hz) * 1e6)
    band = measure.integrated_rms(freq, spectrum, *BAND_HZ)
    reference = echoed(log, f"band_{label}")
    if abs(band / reference - 1) > BAND_AGREEMENT:
        raise ValueError(f"band noise {band * 1e6:.4g} uV against ngspice's {reference * 1e6:.4g} uV")
    post.figure(f"noise_{label}_band_uv", band * 1e6)

    # Band power by source, element and group
    total = band ** 2
    flicker = 0.0
    groups, kinds, copies = {}, {}, {}
    for device, sources in contributions(plot).items():
        path, words = element_of(device, table)
        powers = {name: band_power(freq, density) for name, density in sources.items()}
        power = sum(powers.values())
        flicker += sum(value for name, value in powers.items() if FLICKER.search(name))
        kind = kind_of(path, words)
        kinds[kind] = kinds.get(kind, 0.0) + power
        copies[copy_of(path)] = copies.get(copy_of(path), 0.0) + power
        group = groups.setdefault(group_key(path, words), {"paths": set(), "power": 0.0, "sources": {}})
        group["paths"].add(path)
        group["power"] += power
        for name, value in powers.items():
            name = re.sub(r" \(\d+\)$", "", name)
            group["sources"][name] = group["sources"].get(name, 0.0) + value

    post.figure(f"noise_{label}_flicker_pct", flicker / total * 100)
    for kind in (*KINDS, "other"):
        post.figure(f"noise_{label}_{kind}_pct", kinds.get(kind, 0.0) / total * 100)
    other = sum(power for copy, power in copies.items() if copy not in (f"x{suffix}", "bench", "xrchk"))
    if other > 1e-6 * total:
        raise ValueError(f"devices outside the {label} copy add {other / total:.2%} of its band power")

    rows = []
    ranked = sorted(groups.items(), key=lambda item: -item[1]["power"])
    for rank, ((_, model, nets, sizes), group) in enumerate(ranked[:TOP], 1):
        paths = sorted(group["paths"])
        main = max(group["sources"], key=group["sources"].get)
        share = group["power"] / total * 100
        print(f"note: {label} contributor {rank}: {paths[0]}{f' and {len(paths) - 1} more' if len(paths) > 1 else ''}, "
              f"{model} {' '.join(sizes)} on {' '.join(nets)}, {share:.1f} % of the band power, mostly {main}")
        rows.append({"range": label, "rank": rank, "instances": len(paths), "first": paths[0], "model": model,
                     "size": " ".join(sizes), "nets": " ".join(nets), "band_uv": f"{np.sqrt(group['power']) * 1e6:.4g}",
                     "share_pct": f"{share:.3g}", "main_source": main})
    return rows


def noise():
    _, circuit, _ = acrun.bench_body(os.path.join(os.getcwd(), "benches", "psrr.sp"))
    circuit += RPPD_CHECK
    folder, hints = acrun.run_hinted("noise", TITLE, circuit, control(), acrun.DAMPED["psrr"])
    point = acrun.check_against_hints(os.path.join(folder, "noise_op.raw"), hints)
    temp = post.corner_temp()
    for label, suffix, window in post.RANGES:
        post.check_started(f"operating point, {label}", float(post.r1_drop_of(point, f"x{suffix}.")[0]),
                           float(point.vector(f"v(vref_{suffix})").real[0]), temp, window)

    ratio, resistance = rppd_thermal_ratio(noise_plot(os.path.join(folder, "noise_rppd.raw")), point, temp)
    post.figure("rppd_thermal_ratio", ratio)
    if abs(ratio - 1) > RPPD_CHECK_LIMIT:
        raise ValueError(f"the rppd unit of {resistance / 1e3:.2f} kOhm gives {ratio:.3f} times 4kTR of "
                         "thermal noise")

    log = open(os.path.join(folder, "noise.log")).read()
    table = netlist_table(source_texts(circuit))
    rows = []
    for label, suffix, _ in post.RANGES:
        rows += range_figures(label, suffix, noise_plot(os.path.join(folder, f"noise_{label}.raw")), log, table)
    with open(os.path.join(folder, "noise_contributors.csv"), "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


def main(argv):
    return post.dispatch("velin.noise", {"noise": noise}, argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
