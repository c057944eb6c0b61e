import csv
import math
import os
import re
import sys
import textwrap
import tomllib

import numpy as np
from matplotlib.figure import Figure
from matplotlib.ticker import MaxNLocator

from velin import measure, post
from velin.noise import noise_plot
from velin.rawfile import find_plot, read_raw

RUNS_FOLDER = "build/datasheet"
OUTPUT_FOLDER = "doc/datasheet"

MAIN_CORNERS = ("tt", "slow_cold", "fast_hot")
CROSSINGS = ("ff_res_wcs", "ss_res_bcs_hot")
ALL_CORNERS = MAIN_CORNERS + CROSSINGS
RANGES = (("075", "low", "0.75 V range"), ("045", "high", "0.45 V range"))
COLOURS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red",
           "ff_res_wcs": "tab:purple", "ss_res_bcs_hot": "tab:orange"}

# Each run folder, the benches it must hold and at which corners
RUNS = {
    "tc": (("tc",), MAIN_CORNERS),
    "tc_crossings": (("tc",), CROSSINGS),
    "psrr": (("psrr",), MAIN_CORNERS),
    "stb": (("stb",), MAIN_CORNERS),
    "tt": (("startup", "rsel"), ("tt",)),
    "noise": (("noise",), ALL_CORNERS),
    "powerdown": (("powerdown",), ALL_CORNERS),
    "idd_vdd": (("idd_vdd",), ("tt",)),
    "load": (("load",), ALL_CORNERS),
}
SAMPLES = 30

UNITS = (("_mv_per_v", "mV/V"), ("hz_uv", "uV/√Hz"), ("band_uv", "uV rms"), ("_ppm", "ppm/°C"), ("_db", "dB"),
         ("_deg", "°"), ("_us", "us"), ("_ms", "ms"), ("_ua", "uA"), ("_na", "nA"), ("_mv", "mV"), ("_pct", "%"),
         ("_khz", "kHz"), ("_hz", "Hz"), ("_kohm", "kΩ"), ("_v", "V"))

_FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.MULTILINE)


class DatasheetError(RuntimeError):
    pass


# RUNS

class Run:
    def __init__(self, name, root=RUNS_FOLDER):
        self.name = name
        self.folder = os.path.join(root, name)
        stamp = os.path.join(self.folder, "run.toml")
        if not os.path.isfile(stamp):
            raise DatasheetError(f"{stamp} is missing; make datasheet writes it after the run")
        with open(stamp, "rb") as handle:
            fields = tomllib.load(handle)
        try:
            self.command = fields["command"]
            self.commit = fields["commit"]
            self.status = int(fields["status"])
            self.seconds = int(fields["seconds"])
        except (KeyError, ValueError) as error:
            raise DatasheetError(f"{stamp} lacks command, commit, status or seconds ({error})") from error
        self.benches, self.corners = RUNS[name]

    def corner_folder(self, bench, corner):
        folder = os.path.join(self.folder, "spec", bench, corner)
        if not os.path.isdir(folder):
            raise DatasheetError(f"{folder} is missing, so {bench} did not run at {corner}")
        return folder

    def path(self, bench, corner, name):
        return os.path.join(self.corner_folder(bench, corner), name)

    def output(self, bench, corner):
        folder = self.corner_folder(bench, corner)
        text = ""
        for log in ("post.log", "command.log"):
            path = os.path.join(folder, log)
            if os.path.isfile(path):
                with open(path) as handle:
                    text += handle.read()
        return text

    def failure(self, bench, corner):
        """The error that the bench's script gave at the corner, or where it
        printed nothing, what signoff said of the corner in the run's log."""
        output = self.output(bench, corner)
        errors = re.findall(rf"^{bench}: (.+)$", output, re.MULTILINE)
        if errors:
            return errors[0]
        if _FIGURE.search(output):
            return None
        log = self.folder + ".log"
        if os.path.isfile(log):
            with open(log) as handle:
                said = re.findall(rf"^{bench} {corner}: (.+)$", handle.read(), re.MULTILINE)
            if said:
                return said[0]
        raise DatasheetError(f"{self.corner_folder(bench, corner)} holds neither figures nor an error")

    def figures(self, bench, corner):
        """What the bench printed at the corner, as name = number lines."""
        self.failure(bench, corner)
        return {name: float(value) for name, value in _FIGURE.findall(self.output(bench, corner))}

    def source(self, bench, corner):
        with open(self.path(bench, corner, "cells.spice")) as handle:
            head = handle.read(400)
        return "extracted core" if "extracted" in head else "schematic"

    def caption(self, corners=None):
        where = f", {', '.join(corners)}" if corners else ""
        return f"velin/datasheet.py from `{self.command}`{where}, commit {self.commit}"


def unit_of(name):
    for suffix, unit in UNITS:
        if name.endswith(suffix):
            return unit
    return ""


# PLOTS

def new_figure(rows=1):
    figure = Figure(figsize=(6, 4), dpi=100)
    axes = figure.subplots(rows, 1, sharex=True, squeeze=False)
    return figure, axes[:, 0]


def save(figure, name, caption):
    lines = textwrap.wrap(caption, 130)
    figure.text(0.01, 0.01, "\n".join(lines), fontsize=6, color="0.3")
    figure.tight_layout(rect=(0, 0.025 + 0.022 * len(lines), 1, 1))
    path = os.path.join(OUTPUT_FOLDER, name)
    figure.savefig(path, dpi=100, metadata={"Software": "velin/datasheet.py"}, pil_kwargs={"optimize": True})
    return path


def style(axis, xlabel=None, ylabel=None, log_x=False):
    if log_x:
        axis.set_xscale("log")
    if xlabel:
        axis.set_xlabel(xlabel, fontsize=8)
    if ylabel:
        axis.set_ylabel(ylabel, fontsize=8)
    axis.tick_params(labelsize=7)
    axis.grid(True, linewidth=0.3)


def legend_right(axis, **options):
    axis.legend(fontsize=6, loc="upper left", bbox_to_anchor=(1.01, 1), borderaxespad=0, **options)


def corners_run(run, bench):
    """The corners at which the bench ran through; a failed one is left out
    of a plot and listed in figures.md."""
    return [corner for corner in run.corners if run.failure(bench, corner) is None]


def vref_temperature(main, crossings, table):
    figure, axes = new_figure(2)
    for run, dashes in ((main, "-"), (crossings, "--")):
        for corner in run.corners:
            # A corner whose VREF leaves the post script's window is still drawn, and marked.
            temps, curves = post.tc_curves(run.path("tc", corner, "tc.raw"), windows=(post.STARTED_075, post.STARTED_045))
            name = f"{corner} (failed)" if run.failure("tc", corner) else corner
            for axis, (label, key) in zip(axes, (("075", "tc_ppm"), ("045", "tc_045_ppm"))):
                axis.plot(temps, curves[key], dashes, marker=".", color=COLOURS[corner], label=name)
                table.add(run, "tc", corner, f"vref_{label}_min_v", min(curves[key]))
                table.add(run, "tc", corner, f"vref_{label}_max_v", max(curves[key]))
    for axis, (_, _, title) in zip(axes, RANGES):
        style(axis, ylabel=f"VREF, {title} (V)")
    style(axes[-1], xlabel="Temperature (°C)")
    legend_right(axes[0])
    axes[0].set_title("VREF against temperature (dashed: crossings, schematic)", fontsize=9)
    return save(figure, "vref_temperature.png", f"{main.caption()}; {crossings.caption()}")


def psrr(run, table):
    figure, axes = new_figure()
    axis = axes[0]
    for corner in corners_run(run, "psrr"):
        plot = find_plot(read_raw(run.path("psrr", corner, "psrr.raw")), "ac")
        freq = plot.scale.real
        for (label, suffix, title), dashes in zip(RANGES, ("-", "--")):
            response = plot.vector(f"v(vref_{suffix})") / plot.vector(f"v(vdd_{suffix})")
            axis.plot(freq, -20 * np.log10(np.abs(response)), dashes, color=COLOURS[corner],
                      label=corner if label == "075" else None)
            for at_hz, name in ((100.0, "100hz"), (10e3, "10khz"), (100e3, "100khz")):
                value = measure.psrr_db(plot.scale, plot.vector(f"v(vref_{suffix})"),
                                        plot.vector(f"v(vdd_{suffix})"), at_hz)
                table.add(run, "psrr", corner, f"psrr_{label}_{name}_db", value)
    style(axis, "Frequency (Hz)", "PSRR (dB)", log_x=True)
    legend_right(axis, title="solid: 0.75 V\ndashed: 0.45 V", title_fontsize=6)
    axis.set_title("Supply rejection, supply fed through 10 Ω", fontsize=9)
    return save(figure, "psrr.png", run.caption())


def loop_gain(run, table):
    figure, axes = new_figure(2)
    for corner in corners_run(run, "stb"):
        plots = read_raw(run.path("stb", corner, "stb.raw"))
        voltage_run, current_run = find_plot(plots, "ac", 0), find_plot(plots, "ac", 1)
        gain = measure.loop_gain_tian(voltage_run.vector("v(gpo)"), voltage_run.vector("i(vprobe_gp)"),
                                      current_run.vector("v(gpo)"), current_run.vector("i(vprobe_gp)"))
        freq = voltage_run.scale.real
        axes[0].plot(freq, 20 * np.log10(np.abs(gain)), color=COLOURS[corner], label=corner)
        axes[1].plot(freq, np.degrees(np.unwrap(np.angle(gain))), color=COLOURS[corner])
        table.add(run, "stb", corner, "loop_gain_10hz_db", 20 * math.log10(abs(gain[0])))
        table.add(run, "stb", corner, "crossover_khz", measure.gain_crossover_hz(voltage_run.scale, gain) / 1e3)
    style(axes[0], ylabel="|T| (dB)", log_x=True)
    style(axes[1], "Frequency (Hz)", "Phase of T (°)", log_x=True)
    axes[0].axhline(0, color="0.5", linewidth=0.5)
    axes[1].axhline(-180, color="0.5", linewidth=0.5)
    legend_right(axes[0])
    axes[0].set_title("Amplifier loop gain, opened at GP", fontsize=9)
    return save(figure, "loop_gain.png", run.caption())


def transients(run, table):
    paths = []
    for bench, name, title, events in (
            ("startup", "startup.png", "Start-up from a 10 us supply ramp, tt", ()),
            ("rsel", "rsel.png", "RSEL high at 60 us, low at 100 us, tt", (60e-6, 100e-6))):
        plot, t = post.tran(run.path(bench, "tt", f"{bench}.raw"))
        vref = plot.vector("v(vref)").real
        if bench == "startup":
            table.add(run, bench, "tt", "vref_peak_v", float(vref.max()))
        figure, axes = new_figure()
        axis = axes[0]
        axis.plot(t * 1e6, vref, color=COLOURS["tt"])
        for when in events:
            axis.axvline(when * 1e6, color="0.5", linewidth=0.5)
        style(axis, "Time (us)", "VREF (V)")
        axis.set_title(title, fontsize=9)
        paths.append(save(figure, name, run.caption(["tt"])))
    return paths


def spread(run, table):
    values = []
    for sample in range(1, SAMPLES + 1):
        figures = run.figures("startup", f"tt_sample_{sample}")
        if "vref_v" not in figures:
            raise DatasheetError(f"sample {sample} printed no vref_v")
        values.append(figures["vref_v"])
    values = np.array(values)
    sigma_over_mean = float(np.std(values, ddof=1) / np.mean(values))
    reported = spread_row(run)
    if not math.isclose(sigma_over_mean, reported, rel_tol=1e-3):
        raise DatasheetError(f"the samples give sigma/mean {sigma_over_mean:.5g}, signoff reported {reported:.5g}")
    for name, value in (("vref_mean_v", float(np.mean(values))), ("vref_sigma_mv", float(np.std(values, ddof=1)) * 1e3),
                        ("spread_pct", sigma_over_mean * 100), ("vref_lowest_v", float(values.min())),
                        ("vref_highest_v", float(values.max()))):
        table.add(run, "startup", f"tt, {SAMPLES} samples", name, value)

    figure, axes = new_figure()
    axis = axes[0]
    axis.hist(values * 1e3, bins=12, color=COLOURS["tt"], edgecolor="white")
    axis.yaxis.set_major_locator(MaxNLocator(integer=True))
    style(axis, "VREF (mV)", "Samples")
    axis.set_title(f"VREF over {SAMPLES} mismatch samples at tt, 0.75 V range: "
                   f"sigma/mean {sigma_over_mean:.2%}", fontsize=9)
    return save(figure, "spread.png", run.caption([f"tt, {SAMPLES} samples"]))


def spread_row(run):
    """sigma/mean of the spread row in the run's spec/values.csv."""
    path = os.path.join(run.folder, "spec", "values.csv")
    if not os.path.isfile(path):
        raise DatasheetError(f"{path} is missing")
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            if row["row"] == "spread":
                return float(row["value"])
    raise DatasheetError(f"{path} has no spread row")


def noise_density(run):
    figure, axes = new_figure(2)
    for corner in corners_run(run, "noise"):
        for axis, (label, _, _) in zip(axes, RANGES):
            plot = noise_plot(run.path("noise", corner, f"noise_{label}.raw"))
            dashes = "-" if corner in MAIN_CORNERS else "--"
            axis.plot(plot.scale.real, plot.vector("onoise_spectrum").real * 1e6, dashes, color=COLOURS[corner],
                      label=corner)
    for axis, (_, _, title) in zip(axes, RANGES):
        style(axis, ylabel=f"{title}\n(uV/√Hz)", log_x=True)
        axis.set_yscale("log")
    style(axes[-1], xlabel="Frequency (Hz)")
    legend_right(axes[0])
    axes[0].set_title("Output noise density at VREF, 10 pF and 1 MΩ load", fontsize=9)
    return save(figure, "noise.png", run.caption())


def supply(run, table):
    points = post.supply_sweep(run.path("idd_vdd", "tt", "idd_vdd.raw"), 27.0)
    figure, axes = new_figure(2)
    levels = [point["vdd"] for point in points]
    for (label, _, title), dashes in zip(RANGES, ("-", "--")):
        axes[0].plot(levels, [point[f"idd_{label}"] * 1e6 for point in points], dashes, marker=".",
                     color=COLOURS["tt"], label=title)
        axes[1].plot(levels, [point[f"vref_{label}"] for point in points], dashes, marker=".", color=COLOURS["tt"])
    for axis in axes:
        axis.axvspan(post.SUPPLY_RANGE[0], post.SUPPLY_RANGE[1], color="0.92")
    style(axes[0], ylabel="Supply current (uA)")
    style(axes[1], "VDD (V)", "VREF (V)")
    legend_right(axes[0])
    axes[0].set_title("Supply current and VREF against VDD at tt (shaded: specified range)", fontsize=9)
    return save(figure, "idd_vdd.png", run.caption(["tt"]))


def powerdown(run):
    figure, axes = new_figure()
    axis = axes[0]
    for corner in corners_run(run, "powerdown"):
        plot, t = post.tran(run.path("powerdown", corner, "powerdown.raw"))
        after = t > post.EN_FALLS + 1e-6
        for (label, suffix, title), dashes in zip(RANGES, ("-", "--")):
            current = -plot.vector(f"i(vsup_{suffix})").real[after]
            axis.plot((t[after] - post.EN_FALLS) * 1e3, np.clip(current, 1e-12, None) * 1e9, dashes,
                      color=COLOURS[corner], label=corner if label == "075" else None)
    style(axis, "Time after EN falls (ms)", "Supply current (nA)", log_x=True)
    axis.set_yscale("log")
    legend_right(axis, title="solid: 0.75 V\ndashed: 0.45 V", title_fontsize=6)
    axis.set_title("Supply current after EN falls", fontsize=9)
    return save(figure, "powerdown.png", run.caption())


# TABLE

class Table:
    def __init__(self):
        self.sections = {}
        self.failures = []
        self.extra = []

    def section(self, run, bench):
        key = (run.name, bench)
        if key not in self.sections:
            self.sections[key] = {"run": run, "bench": bench, "corners": [], "rows": {}, "derived": set()}
        return self.sections[key]

    def add(self, run, bench, corner, name, value, derived=True):
        section = self.section(run, bench)
        if corner not in section["corners"]:
            section["corners"].append(corner)
        section["rows"].setdefault(name, {})[corner] = value
        if derived:
            section["derived"].add(name)

    def printed(self, run, bench):
        for corner in run.corners:
            section = self.section(run, bench)
            if corner not in section["corners"]:
                section["corners"].append(corner)
            failure = run.failure(bench, corner)
            if failure:
                self.failures.append(f"{bench} at {corner}, `{run.command}`: {failure}")
                self.section(run, bench).setdefault("failed", set()).add(corner)
            for name, value in run.figures(bench, corner).items():
                self.add(run, bench, corner, name, value, derived=False)

    def contributors(self, run):
        """The noise bench's largest contributors, 0.75 V range, at each corner."""
        lines = ["| Corner | Rank | Instance | Instances | Device | Nets | Band share (%) | Source |",
                 "|---|---|---|---|---|---|---|---|"]
        for corner in corners_run(run, "noise"):
            with open(run.path("noise", corner, "noise_contributors.csv"), newline="") as handle:
                rows = [row for row in csv.DictReader(handle) if row["range"] == "075"]
            if not rows:
                raise DatasheetError(f"no contributors of the 0.75 V range at {corner}")
            for row in rows:
                lines.append(f"| {corner} | {row['rank']} | {row['first']} | {row['instances']} | "
                             f"{row['model']} {row['size']} | {row['nets']} | {row['share_pct']} | "
                             f"{row['main_source']} |")
        self.extra = ["## Largest noise contributors", "",
                      "Band power from 0.5 to 150 Hz at VREF, 0.75 V range; devices in parallel on the same nets "
                      "count as one. Written by the noise bench into noise_contributors.csv.", "", *lines, ""]

    def markdown(self):
        lines = ["# Datasheet figures", "",
                 "Generated by velin/datasheet.py from the runs of `make datasheet`; do not edit. "
                 "Figures marked * are computed by velin/datasheet.py from the run's raw files, the others "
                 "are printed by the bench.", ""]
        for section in self.sections.values():
            run, bench = section["run"], section["bench"]
            sources = sorted({run.source(bench, corner.split(",")[0]) for corner in section["corners"]})
            failed = section.get("failed", set())
            headers = [f"{corner} (failed)" if corner in failed else corner for corner in section["corners"]]
            lines += [f"## {bench}" + (f", {run.name}" if run.name != bench else ""), "",
                      f"`{run.command}` at commit {run.commit}, {run.seconds} s; velin_core: {', '.join(sources)}, "
                      "other blocks from their schematics.", "",
                      "| Figure | Unit | " + " | ".join(headers) + " |",
                      "|---|---|" + "---|" * len(section["corners"])]
            for name, values in section["rows"].items():
                mark = "*" if name in section["derived"] else ""
                cells = [f"{values[corner]:.4g}" if corner in values else "" for corner in section["corners"]]
                lines.append(f"| {name}{mark} | {unit_of(name)} | " + " | ".join(cells) + " |")
            lines.append("")
        lines += self.extra
        if self.failures:
            lines += ["## Failed runs", "", "A failed corner's column holds what its bench printed before the error.", ""]
            lines += [f"- {failure}" for failure in self.failures]
            lines.append("")
        return "\n".join(lines)


# MAIN

def build(root=RUNS_FOLDER):
    runs = {name: Run(name, root) for name in RUNS}
    os.makedirs(OUTPUT_FOLDER, exist_ok=True)
    table = Table()
    for name, run in runs.items():
        for bench in run.benches:
            table.printed(run, bench)
        if run.status != 0 and not any(f"`{run.command}`" in failure for failure in table.failures):
            table.failures.append(f"`{run.command}` exited with {run.status}, see {run.folder}.log")

    paths = [vref_temperature(runs["tc"], runs["tc_crossings"], table), psrr(runs["psrr"], table),
             loop_gain(runs["stb"], table), *transients(runs["tt"], table), spread(runs["tt"], table),
             noise_density(runs["noise"]), supply(runs["idd_vdd"], table), powerdown(runs["powerdown"])]
    table.contributors(runs["noise"])
    with open(os.path.join(OUTPUT_FOLDER, "figures.md"), "w") as handle:
        handle.write(table.markdown())
    return paths, table.failures


def main(argv):
    root = argv[1] if len(argv) > 1 else RUNS_FOLDER
    try:
        paths, failures = build(root)
    except (DatasheetError, post.NotStarted, ValueError, KeyError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    for path in paths:
        print(f"{path}: {os.path.getsize(path) // 1024} kB")
    for failure in failures:
        print(f"datasheet: failed run, {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
