import argparse
import os
import re
import sys

import numpy as np

_FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.MULTILINE)
_RUN = re.compile(r"^(?P<corner>.+?)(_sample_(?P<sample>\d+))?$")
LOGS = ("post.log", "command.log")


class RecordError(RuntimeError):
    pass


def figures_of(text):
    """The 'name = number' lines of a post script's or command's output."""
    found = {}
    for name, value in _FIGURE.findall(text):
        try:
            found[name] = float(value)
        except ValueError:
            raise RecordError(f"'{name} = {value}' is not a number") from None
    return found


def reason_of(text):
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    return lines[-1] if lines else "empty log"


def collect(bench_folder):
    """Per corner: the nominal run's figures, each sample's figures, and the
    reason of each sample that printed none."""
    if not os.path.isdir(bench_folder):
        raise RecordError(f"{bench_folder} is not a folder")
    corners = {}
    for name in sorted(os.listdir(bench_folder)):
        folder = os.path.join(bench_folder, name)
        if not os.path.isdir(folder):
            continue
        logs = [os.path.join(folder, log) for log in LOGS if os.path.isfile(os.path.join(folder, log))]
        if not logs:
            raise RecordError(f"{folder} holds neither {' nor '.join(LOGS)}")
        with open(logs[0]) as handle:
            text = handle.read()
        match = _RUN.match(name)
        entry = corners.setdefault(match.group("corner"), {"nominal": None, "samples": {}, "failed": {}})
        figures = figures_of(text)
        if match.group("sample") is None:
            entry["nominal"] = figures
        elif figures:
            entry["samples"][int(match.group("sample"))] = figures
        else:
            entry["failed"][int(match.group("sample"))] = reason_of(text)
    if not corners:
        raise RecordError(f"{bench_folder} holds no runs")
    return corners


def summary(corners, names, above=None):
    """Rows of corner, figure, nominal, samples with the figure, median,
    least, greatest, samples over above (if given) and the failed samples."""
    rows = []
    for corner, entry in corners.items():
        for name in names:
            values = np.array([figures[name] for figures in entry["samples"].values() if name in figures])
            nominal = (entry["nominal"] or {}).get(name)
            missing = sorted(set(entry["samples"]) - {n for n, f in entry["samples"].items() if name in f})
            rows.append({
                "corner": corner, "figure": name, "nominal": nominal, "count": int(values.size),
                "median": float(np.median(values)) if values.size else None,
                "least": float(values.min()) if values.size else None,
                "greatest": float(values.max()) if values.size else None,
                "above": None if above is None else int(np.count_nonzero(values > above)),
                "failed": sorted(set(entry["failed"]) | set(missing)),
            })
    return rows


def table(rows, above=None):
    def show(value):
        return "" if value is None else f"{value:.4g}"

    extra = [] if above is None else [f"Over {above:g}"]
    header = ["Corner", "Figure", "Nominal", "Samples", "Median", "Least", "Greatest", *extra, "Failed samples"]
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for row in rows:
        cells = [row["corner"], row["figure"], show(row["nominal"]), str(row["count"]), show(row["median"]),
                 show(row["least"]), show(row["greatest"])]
        if above is not None:
            cells.append(str(row["above"]))
        cells.append(", ".join(str(n) for n in row["failed"]))
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m velin.samples",
                                     description="Median, least and greatest of figures over mismatch samples")
    parser.add_argument("folders", nargs="+", help="a bench's folder of a signoff sim run (spec/BENCH)")
    parser.add_argument("--figures", nargs="+", required=True)
    parser.add_argument("--above", type=float, help="count the samples over this value")
    parser.add_argument("--out", help="Markdown table to write")
    args = parser.parse_args(argv[1:])
    try:
        rows = []
        failures = []
        for folder in args.folders:
            corners = collect(folder)
            rows += summary(corners, args.figures, args.above)
            failures += [(corner, sample, reason) for corner, entry in corners.items()
                         for sample, reason in sorted(entry["failed"].items())]
    except (RecordError, OSError) as error:
        print(f"samples: {error}", file=sys.stderr)
        return 1
    text = table(rows, args.above)
    if failures:
        text += "\nSamples that printed no figure:\n\n"
        text += "".join(f"- {corner} sample {sample}: {reason}\n" for corner, sample, reason in failures)
    print(text, end="")
    if args.out:
        with open(args.out, "w") as handle:
            handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
