import numpy as np
import pytest

from velin.rawfile import RawFileError, find_plot, read_raw

# DIVIDER VALUES FROM raw_fixture.cir
R_TOP = 1e3
R_BOTTOM = 1e3
C_LOAD = 1e-9
R_THEVENIN = R_TOP * R_BOTTOM / (R_TOP + R_BOTTOM)  # 500 ohm
TAU = R_THEVENIN * C_LOAD  # 0.5 us
F_CORNER = 1 / (2 * np.pi * TAU)  # 318.31 kHz
VECTORS = ["v(in)", "v(out)", "i(v1)"]


def divider_response(freq):
    return 0.5 / (1 + 2j * np.pi * freq * TAU)


def read_one(path):
    plots = read_raw(path)
    assert len(plots) == 1
    return plots[0]


def data_start(blob):
    for marker in (b"Binary:\n", b"Values:\n"):
        index = blob.find(marker)
        if index >= 0:
            return index + len(marker)
    raise AssertionError("no data marker in raw file")


def plot_offsets(blob, number):
    title = -1
    for _ in range(number):
        title = blob.index(b"Title:", title + 1)
    return title, data_start(blob[title:]) + title


def write_cut(tmp_path, source, length, name="cut.raw"):
    blob = source.read_bytes()
    assert 0 < length < len(blob)
    target = tmp_path / name
    target.write_bytes(blob[:length])
    return target


# BINARY AGAINST ASCII

@pytest.mark.parametrize("analysis", ["tran", "ac"])
def test_binary_and_ascii_give_same_vectors(raw_dir, analysis):
    binary = read_one(raw_dir / f"{analysis}_bin.raw")
    ascii_ = read_one(raw_dir / f"{analysis}_asc.raw")
    assert binary.plotname == ascii_.plotname
    assert binary.names == ascii_.names
    assert binary.types == ascii_.types
    assert binary.flags == ascii_.flags
    assert len(binary) == len(ascii_) > 10
    for name in binary.names:
        # ASCII keeps 16 significant digits
        np.testing.assert_allclose(ascii_.vector(name), binary.vector(name), rtol=1e-14, atol=1e-300)


def test_ac_vectors_are_complex_and_tran_real(raw_dir):
    tran = read_one(raw_dir / "tran_bin.raw")
    ac = read_one(raw_dir / "ac_bin.raw")
    assert not tran.is_complex and tran.scale.dtype == float
    assert ac.is_complex and ac.vector("v(out)").dtype == complex
    assert tran.names[0] == "time" and ac.names[0] == "frequency"
    assert tran.types == ["time", "voltage", "voltage", "current"]
    assert ac.types == ["frequency", "voltage", "voltage", "current"]


# MULTI-PLOT FILES

@pytest.mark.parametrize("kind", ["bin", "asc"])
def test_appended_plots_in_order(raw_dir, kind):
    plots = read_raw(raw_dir / f"multi_{kind}.raw")
    assert [plot.plotname for plot in plots] == [
        "Transient Analysis", "AC Analysis", "DC transfer characteristic"]
    assert [plot.names[0] for plot in plots] == ["time", "frequency", "v(v-sweep)"]
    assert [plot.is_complex for plot in plots] == [False, True, False]
    for plot in plots:
        assert plot.names[1:] == VECTORS

    single = {"tran": read_one(raw_dir / f"tran_{kind}.raw"), "ac": read_one(raw_dir / f"ac_{kind}.raw")}
    for plot, reference in zip(plots, single.values()):
        assert len(plot) == len(reference)
        for name in plot.names:
            np.testing.assert_array_equal(plot.vector(name), reference.vector(name))


def test_find_plot(raw_dir):
    plots = read_raw(raw_dir / "multi_bin.raw")
    assert find_plot(plots, "ac").plotname == "AC Analysis"
    assert find_plot(plots, "DC").names[0] == "v(v-sweep)"
    assert find_plot(plots, "tran", index=-1) is plots[0]
    with pytest.raises(KeyError, match="noise"):
        find_plot(plots, "noise")
    with pytest.raises(KeyError):
        find_plot(plots, "ac", index=1)


def test_vectors_from_several_plots(raw_dir):
    plots = read_raw(raw_dir / "vectors_bin.raw")
    assert [plot.names for plot in plots] == [
        ["time", "v(tran1.v(out))"],
        ["frequency", "v(ac1.v(out))"],
        ["v(v-sweep)", "v(dc1.v(out))"],
    ]
    multi = read_raw(raw_dir / "multi_bin.raw")
    for plot, prefix, reference in zip(plots, ["tran1", "ac1", "dc1"], multi):
        np.testing.assert_array_equal(plot.vector(f"{prefix}.v(out)"), reference.vector("v(out)"))
        np.testing.assert_array_equal(plot.vector("v(out)"), reference.vector("v(out)"))
        assert f"{prefix}.V(OUT)" in plot
        assert "v(in)" not in plot
    with pytest.raises(KeyError, match="v\\(in\\)"):
        plots[0].vector("v(in)")


# DIVIDER KNOWN ANSWERS

@pytest.mark.parametrize("kind", ["bin", "asc"])
def test_dc_sweep_halves_input(raw_dir, kind):
    dc = find_plot(read_raw(raw_dir / f"multi_{kind}.raw"), "dc")
    np.testing.assert_allclose(dc.scale, [0.0, 0.5, 1.0, 1.5, 2.0], atol=1e-12)
    np.testing.assert_allclose(dc.vector("v(in)"), dc.scale, atol=1e-12)
    np.testing.assert_allclose(dc.vector("v(out)"), dc.vector("v(in)") / 2, atol=1e-9)
    np.testing.assert_allclose(dc.vector("i(v1)"), -dc.vector("v(in)") / (R_TOP + R_BOTTOM), atol=1e-12)


def test_ac_divider_at_1khz(raw_dir):
    ac = read_one(raw_dir / "ac_bin.raw")
    freq = ac.scale.real
    assert freq[0] == pytest.approx(1e3)
    gain = ac.vector("v(out)") / ac.vector("v(in)")
    assert abs(gain[0]) == pytest.approx(0.5, abs=1e-3)
    np.testing.assert_allclose(np.imag(ac.scale), 0.0)


def test_ac_divider_matches_rc_response(raw_dir):
    ac = read_one(raw_dir / "ac_bin.raw")
    freq = ac.scale.real
    np.testing.assert_allclose(ac.vector("v(in)"), 1.0)
    np.testing.assert_allclose(ac.vector("v(out)"), divider_response(freq), rtol=1e-9)


def test_ac_divider_corner(raw_dir):
    ac = read_one(raw_dir / "ac_bin.raw")
    log_freq = np.log10(ac.scale.real)
    gain_db = 20 * np.log10(np.abs(ac.vector("v(out)")))
    phase = np.degrees(np.angle(ac.vector("v(out)")))

    # Both curves fall with frequency, so interpolate on the reversed arrays
    corner_db = 20 * np.log10(0.5 / np.sqrt(2))
    corner_from_gain = 10 ** np.interp(corner_db, gain_db[::-1], log_freq[::-1])
    corner_from_phase = 10 ** np.interp(-45.0, phase[::-1], log_freq[::-1])
    assert F_CORNER == pytest.approx(318.31e3, rel=1e-4)
    assert corner_from_gain == pytest.approx(F_CORNER, rel=0.01)
    assert corner_from_phase == pytest.approx(F_CORNER, rel=0.01)


def test_tran_ramp_response(raw_dir):
    tran = read_one(raw_dir / "tran_bin.raw")
    time = tran.scale
    v_in = tran.vector("v(in)")
    v_out = tran.vector("v(out)")
    assert time[0] == 0.0
    assert time[-1] == pytest.approx(2e-6)
    np.testing.assert_allclose(v_in, np.interp(time, [0, 1e-6, 2e-6], [0, 1, 0.5]), atol=1e-12)

    # First ramp at 1 V/us into 0.5 x Thevenin source with tau = 0.5 us
    rising = time <= 1e-6
    slope = 0.5e6
    expected = slope * (time - TAU * (1 - np.exp(-time / TAU)))
    np.testing.assert_allclose(v_out[rising], expected[rising], atol=2e-4)
    np.testing.assert_allclose(tran.vector("i(v1)"), -(v_in - v_out) / R_TOP, atol=1e-12)


# DAMAGED FILES

def test_missing_file(tmp_path):
    with pytest.raises(RawFileError, match="cannot read"):
        read_raw(tmp_path / "absent.raw")


def test_empty_file(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")
    with pytest.raises(RawFileError, match="empty raw file"):
        read_raw(path)


@pytest.mark.parametrize("garbage", [
    b"\x00\x13\xff garbage where the header should be\n" * 20,
    b"* not a raw file\nBinary:\n" + bytes(64),
    b"   \n\n",
])
def test_garbage_header(tmp_path, garbage):
    path = tmp_path / "garbage.raw"
    path.write_bytes(garbage)
    with pytest.raises(RawFileError, match="not a raw file"):
        read_raw(path)


def test_garbage_header_line(tmp_path, raw_dir):
    text = (raw_dir / "tran_asc.raw").read_bytes()
    broken = text.replace(b"Flags: real\n", b"\x07\x08 no colon here\n", 1)
    assert broken != text
    path = tmp_path / "badline.raw"
    path.write_bytes(broken)
    with pytest.raises(RawFileError, match="bad header line"):
        read_raw(path)


@pytest.mark.parametrize("where", ["title", "marker", "after_marker", "one_value", "middle", "last_byte"])
@pytest.mark.parametrize("name", ["tran_bin.raw", "ac_bin.raw"])
def test_binary_cut(tmp_path, raw_dir, name, where):
    source = raw_dir / name
    blob = source.read_bytes()
    start = data_start(blob)
    offsets = {
        "title": 10,
        "marker": start - 3,
        "after_marker": start,
        "one_value": start + 8,
        "middle": (start + len(blob)) // 2,
        "last_byte": len(blob) - 1,
    }
    path = write_cut(tmp_path, source, offsets[where])
    message = "no 'Binary:' or 'Values:' line" if where in ("title", "marker") else "truncated"
    with pytest.raises(RawFileError, match=message):
        read_raw(path)


@pytest.mark.parametrize("plot_number", [2, 3])
def test_multi_binary_cut_in_later_plot(tmp_path, raw_dir, plot_number):
    source = raw_dir / "multi_bin.raw"
    title, start = plot_offsets(source.read_bytes(), plot_number)
    for length in (title + 20, start + 5):
        path = write_cut(tmp_path, source, length)
        with pytest.raises(RawFileError, match=f"plot {plot_number}"):
            read_raw(path)


@pytest.mark.parametrize("plot_number", [2, 3])
@pytest.mark.parametrize("where", ["title", "line_end"])
def test_multi_ascii_cut_in_later_plot(tmp_path, raw_dir, plot_number, where):
    source = raw_dir / "multi_asc.raw"
    blob = source.read_bytes()
    title, start = plot_offsets(blob, plot_number)
    length = title + 20 if where == "title" else blob.index(b"\n", start + 100) + 1
    with pytest.raises(RawFileError, match=f"plot {plot_number}"):
        read_raw(write_cut(tmp_path, source, length))


@pytest.mark.parametrize("name", ["tran_asc.raw", "ac_asc.raw", "multi_asc.raw"])
def test_ascii_cut_mid_line(tmp_path, raw_dir, name):
    source = raw_dir / name
    blob = source.read_bytes()
    start = data_start(blob)

    # Cut inside a number, a few lines into the data
    line_start = blob.index(b"\n", start + 100) + 1
    digits = blob.index(b"e", line_start)
    path = write_cut(tmp_path, source, digits - 4)
    with pytest.raises(RawFileError, match="truncated"):
        read_raw(path)


def test_ascii_cut_before_last_newline(tmp_path, raw_dir):
    source = raw_dir / "tran_asc.raw"
    blob = source.read_bytes().rstrip()
    path = write_cut(tmp_path, source, len(blob))
    with pytest.raises(RawFileError, match="truncated"):
        read_raw(path)


def promise_more_points(blob, extra):
    header_end = data_start(blob)
    header = blob[:header_end]
    points = int(header.split(b"No. Points:")[1].split(b"\n")[0])
    patched = header.replace(
        f"No. Points: {points}".encode(), f"No. Points: {points + extra}".encode(), 1)
    assert patched != header
    return patched + blob[header_end:]


@pytest.mark.parametrize("name", ["tran_bin.raw", "tran_asc.raw", "ac_bin.raw", "ac_asc.raw"])
@pytest.mark.parametrize("extra", [1, 1000])
def test_header_promises_more_points(tmp_path, raw_dir, name, extra):
    path = tmp_path / name
    path.write_bytes(promise_more_points((raw_dir / name).read_bytes(), extra))
    with pytest.raises(RawFileError, match="truncated"):
        read_raw(path)


@pytest.mark.parametrize("name", [
    "multi_bin.raw",
    pytest.param("multi_asc.raw", marks=pytest.mark.xfail(
        strict=True, raises=AssertionError,
        reason="spicelib reads the next title line as a value and stops with a ValueError that names no plot")),
])
def test_header_promises_more_points_than_first_plot(tmp_path, raw_dir, name):
    # The extra point is taken from the next plot's header, so the error names plot 1
    path = tmp_path / name
    path.write_bytes(promise_more_points((raw_dir / name).read_bytes(), 1))
    with pytest.raises(RawFileError, match="plot 1"):
        read_raw(path)


def test_header_without_points_line(tmp_path, raw_dir):
    blob = (raw_dir / "tran_asc.raw").read_bytes()
    start = blob.index(b"No. Points:")
    end = blob.index(b"\n", start) + 1
    path = tmp_path / "nopoints.raw"
    path.write_bytes(blob[:start] + blob[end:])
    with pytest.raises(RawFileError, match="no. points"):
        read_raw(path)


@pytest.mark.parametrize("name", [
    "tran_bin.raw", "tran_asc.raw", "ac_bin.raw", "ac_asc.raw", "multi_bin.raw", "multi_asc.raw"])
def test_header_promises_fewer_points(tmp_path, raw_dir, name):
    path = tmp_path / name
    path.write_bytes(promise_more_points((raw_dir / name).read_bytes(), -1))
    with pytest.raises(RawFileError, match="plot 1"):
        read_raw(path)


@pytest.mark.parametrize("name, tail, message", [
    ("tran_bin.raw", b"Title: x\n", "plot 2 has no 'Binary:' or 'Values:' line"),
    ("tran_asc.raw", b"Title: x\n", "plot 2 has no 'Binary:' or 'Values:' line"),
    ("tran_bin.raw", bytes(8), "unexpected bytes after plot 1"),
    ("tran_asc.raw", b" 62\t2.1e-06\n", r"plot 1: \d+ value lines"),
])
def test_bytes_after_last_plot(tmp_path, raw_dir, name, tail, message):
    path = tmp_path / name
    path.write_bytes((raw_dir / name).read_bytes() + tail)
    with pytest.raises(RawFileError, match=message):
        read_raw(path)


@pytest.mark.parametrize("old, new, message", [
    (b"No. Variables: 4", b"No. Variables: 5", "header lists 4 variables"),
    (b"\t2\tv(out)\tvoltage", b"\t2\tv(in)\tvoltage", "duplicate variable names"),
])
@pytest.mark.parametrize("name", ["tran_bin.raw", "tran_asc.raw"])
def test_bad_variable_list(tmp_path, raw_dir, name, old, new, message):
    blob = (raw_dir / name).read_bytes()
    path = tmp_path / name
    path.write_bytes(blob.replace(old, new, 1))
    assert path.read_bytes() != blob
    with pytest.raises(RawFileError, match=message):
        read_raw(path)


@pytest.mark.parametrize("name", ["tran_bin.raw", "tran_asc.raw", "multi_bin.raw"])
def test_repeated_name_is_numbered_on_request(tmp_path, raw_dir, name):
    original = read_raw(raw_dir / name)
    path = tmp_path / name
    path.write_bytes((raw_dir / name).read_bytes().replace(b"\t2\tv(out)\t", b"\t2\tv(in)\t", 1))
    with pytest.raises(RawFileError, match="duplicate variable names"):
        read_raw(path)
    plots = read_raw(path, number_duplicates=True)
    assert len(plots) == len(original)
    assert plots[0].names[1:3] == ["v(in)", "v(in) (2)"]
    assert np.array_equal(plots[0].vector("v(in)"), original[0].vector("v(in)"))
    assert np.array_equal(plots[0].vector("v(in) (2)"), original[0].vector("v(out)"))
    for plot, before in zip(plots[1:], original[1:]):
        assert np.array_equal(plot.vector("v(out)"), before.vector("v(out)"))
