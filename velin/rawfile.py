import os
import re
import tempfile
from dataclasses import dataclass, field

import numpy as np
from spicelib import RawRead, SpiceReadException


class RawFileError(ValueError):
    pass


@dataclass
class Plot:
    title: str
    plotname: str
    flags: tuple
    names: list
    types: list
    data: dict = field(repr=False)
    npoints: int = 0

    @property
    def is_complex(self):
        return "complex" in self.flags

    @property
    def scale(self):
        return self.data[self.names[0]]

    def vector(self, name):
        key = name.strip().lower()
        for stored in self.names:
            if stored.lower() == key:
                return self.data[stored]

        # Vectors written as tran1.v(out) are stored as v(tran1.v(out)), so accept both short forms.
        wrapped = [stored for stored in self.names if key in _unwrap_name(stored)]
        if len(wrapped) == 1:
            return self.data[wrapped[0]]
        raise KeyError(f"no vector {name!r} in plot {self.plotname!r}, available: {', '.join(self.names)}")

    def __contains__(self, name):
        try:
            self.vector(name)
        except KeyError:
            return False
        return True

    def __len__(self):
        return self.npoints


_PLOT_PREFIX = re.compile(r"^v\((\w+)\.(.+)\)$")
_DATA_MARKER = re.compile(rb"^(binary|values):\r?\n", re.MULTILINE | re.IGNORECASE)
_BINARY_MARKER = re.compile(rb"^binary:\r?\n", re.MULTILINE | re.IGNORECASE)
_TRUNCATION = ("end of file encountered too early", "not enough data")


def read_raw(path, number_duplicates=False):
    """Read every plot of an ngspice raw file (binary or ASCII).

    Raises RawFileError for a missing or unreadable file, a header that does
    not parse, a plot with no points, or data that disagree with the header.
    A plot that names a vector twice is refused, unless number_duplicates
    is set: then the second is read as "NAME (2)", the third "NAME (3)".
    """
    blob = _load(path)
    if not number_duplicates:
        return _read(path, path, blob)
    numbered = _numbered(blob)
    if numbered == blob:
        return _read(path, path, blob)
    with tempfile.TemporaryDirectory() as folder:
        copy = os.path.join(folder, os.path.basename(str(path)))
        with open(copy, "wb") as handle:
            handle.write(numbered)
        return _read(path, copy, numbered)


def _read(path, source, blob):
    try:
        raw = RawRead(source, traces_to_read=None, dialect="ngspice", verbose=False)
        _check_plots(path, blob, raw.plots)
        return [_convert(plot) for plot in raw.plots]
    except RawFileError:
        raise
    except (SpiceReadException, ValueError, LookupError) as error:
        raise RawFileError(f"{path}: {_describe(error)}") from error


def find_plot(plots, plotname_prefix, index=0):
    """Return the index-th plot whose plotname starts with plotname_prefix (case-insensitive)."""
    prefix = plotname_prefix.lower()
    matches = [plot for plot in plots if plot.plotname.lower().startswith(prefix)]
    if index >= len(matches) or index < -len(matches):
        names = ", ".join(repr(plot.plotname) for plot in plots)
        raise KeyError(f"plot {plotname_prefix!r} #{index} not found ({len(matches)} match), plots: {names}")
    return matches[index]


def _unwrap_name(stored):
    match = _PLOT_PREFIX.match(stored.lower())
    if match is None:
        return ()
    return match.group(2), f"{match.group(1)}.{match.group(2)}"


def _skip_blank(blob, offset):
    while offset < len(blob) and blob[offset] in b" \t\r\n":
        offset += 1
    return offset


# CHECKS BESIDE SPICELIB
# RawRead passes over some damage without a word: a plot whose header runs to the
# end of the file, a tail of 20 bytes or less, a last ASCII value cut short, header
# lines without a colon, and a next plot read from wherever a wrong point count
# left it. These checks refuse such files.

def _load(path):
    try:
        with open(path, "rb") as handle:
            blob = handle.read()
    except OSError as error:
        raise RawFileError(f"{path}: cannot read raw file ({error.strerror})") from error

    if not blob:
        raise RawFileError(f"{path}: empty raw file")
    if not blob.startswith(b"Title:"):
        raise RawFileError(f"{path}: not a raw file (no 'Title:' at start)")
    marker = _DATA_MARKER.search(blob)
    if marker is None:
        raise RawFileError(f"{path}: plot 1 has no 'Binary:' or 'Values:' line")
    _check_header_lines(f"{path}: plot 1", blob[:marker.start()].decode("latin-1").splitlines())

    # A cut in the last value of an ASCII file leaves a number that still parses.
    if not _BINARY_MARKER.search(blob) and not blob.endswith(b"\n"):
        number = blob.count(b"\nTitle:") + 1
        raise RawFileError(f"{path}: plot {number}: truncated, the last line has no newline")
    return blob


def _check_header_lines(where, lines):
    for line in lines[1:]:
        if not line.strip():
            continue
        key, colon, _ = line.partition(":")
        if not colon:
            raise RawFileError(f"{where}: bad header line {line!r}")
        if key.strip().lower() == "variables":
            return


def _check_plots(path, blob, plots):
    offset = 0
    for number, plot in enumerate(plots, 1):
        where = f"{path}: plot {number}"
        if not (blob.startswith(b"Title:", offset) and plot.header[0].startswith("Title:")):
            raise RawFileError(
                f"{where} does not start where plot {number - 1} ends, "
                f"so plot {number - 1} holds more or fewer points than its header says")
        _check_header_lines(where, plot.header)
        names = plot.get_trace_names()
        if len(names) != plot.nVariables:
            raise RawFileError(f"{where}: header lists {len(names)} variables, 'No. Variables' says {plot.nVariables}")
        if len({name.lower() for name in names}) != len(names):
            raise RawFileError(f"{where}: duplicate variable names")

        data_start = _DATA_MARKER.search(blob, offset).end()
        if plot.raw_type == "binary:":
            width = 16 if "complex" in _flags(plot) else 8
            end = data_start + plot.nVariables * plot.nPoints * width
            if end > len(blob):
                raise RawFileError(
                    f"{where}: truncated, {len(blob) - data_start} data bytes of {end - data_start} "
                    f"({plot.nPoints} points x {plot.nVariables} variables)")
        else:
            next_title = blob.find(b"\nTitle:", data_start)
            end = len(blob) if next_title < 0 else next_title + 1
            lines = sum(1 for line in blob[data_start:end].split(b"\n") if line.strip())
            if lines != plot.nVariables * plot.nPoints:
                raise RawFileError(
                    f"{where}: {lines} value lines, the header promises {plot.nVariables * plot.nPoints} "
                    f"({plot.nPoints} points x {plot.nVariables} variables)")
        offset = _skip_blank(blob, end)

    if offset < len(blob):
        if blob.startswith(b"Title:", offset) and _DATA_MARKER.search(blob, offset) is None:
            raise RawFileError(f"{path}: plot {len(plots) + 1} has no 'Binary:' or 'Values:' line")
        raise RawFileError(f"{path}: unexpected bytes after plot {len(plots)} at offset {offset}")


def _describe(error):
    if isinstance(error, KeyError):
        return f"header has no {str(error.args[0]).lower()!r} line"
    text = str(error).removeprefix("Invalid RAW file. ")
    match = re.match(r"Plot nr\.? (\d+): (.*)", text, re.DOTALL)
    where = ""
    if match:
        where, text = f"plot {match.group(1)}: ", match.group(2)
    if any(phrase in text.lower() for phrase in _TRUNCATION):
        return f"{where}truncated ({text})"
    return f"{where}refused by spicelib ({text})"


# REPEATED NAMES
# The kit's PSP103 names two flicker sources of each MOS "flicker", so a
# noise run that keeps every device's sources writes that name twice, and
# spicelib cannot read the file at all. Only the header's text changes here;
# the data and the counts that the checks walk are the same.

_VARIABLE_LINE = re.compile(rb"^(\t\d+\t)([^\t\r\n]+)(\t.*)$")


def _numbered(blob):
    lines = blob.split(b"\n")
    output, seen, in_variables, in_data = [], {}, False, False
    for line in lines:
        if line.startswith(b"Title:"):
            seen, in_variables, in_data = {}, False, False
        if in_data:
            output.append(line)
            continue
        if in_variables:
            match = _VARIABLE_LINE.match(line)
            if match:
                key = match.group(2).lower()
                seen[key] = seen.get(key, 0) + 1
                if seen[key] > 1:
                    line = match.group(1) + match.group(2) + b" (%d)" % seen[key] + match.group(3)
            elif _DATA_MARKER.match(line + b"\n"):
                in_variables, in_data = False, line.lower().startswith(b"binary")
        elif line.lower().startswith(b"variables:"):
            in_variables = True
        output.append(line)
    return b"\n".join(output)


# CONVERSION

def _flags(plot):
    return tuple(plot.get_raw_property("Flags").lower().split())


def _convert(plot):
    names = plot.get_trace_names()
    plot.read_trace_data(names)
    traces = [plot.get_trace(name) for name in names]
    return Plot(
        title=plot.get_raw_property("Title"),
        plotname=plot.get_plot_name(),
        flags=_flags(plot),
        names=names,
        types=[trace.whattype.split()[0] for trace in traces],
        data={name: np.array(trace.data) for name, trace in zip(names, traces)},
        npoints=plot.nPoints,
    )
