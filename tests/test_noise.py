import math

import numpy as np
import pytest

from velin import noise
from velin.measure import density_at, integrated_rms
from velin.rawfile import RawFileError, read_raw

BOLTZMANN = 1.380649e-23
KELVIN = 300.15

# noise_fixture.cir: two 10 kOhm resistors, so 5 kOhm at the output
DIVIDER_DENSITY = math.sqrt(4 * BOLTZMANN * KELVIN * 5e3)
GRID = 10 ** np.arange(-1, 4.01, 0.1)


# DENSITY AND BAND

def test_white_band():
    density = np.full(GRID.size, 10e-9)
    assert integrated_rms(GRID, density, 0.5, 150) == pytest.approx(10e-9 * math.sqrt(149.5), rel=1e-9)


def test_flicker_band():
    density = 1e-6 / np.sqrt(GRID)
    assert integrated_rms(GRID, density, 0.5, 150) == pytest.approx(1e-6 * math.sqrt(math.log(300)), rel=1e-9)


def test_flicker_with_corner_against_quadrature():
    grid = 10 ** np.arange(-1, 4.001, 0.02)
    corner = 30.0
    density = 5e-9 * np.sqrt(1 + corner / grid)
    exact = 5e-9 * math.sqrt(149.5 + corner * math.log(300))
    assert integrated_rms(grid, density, 0.5, 150) == pytest.approx(exact, rel=1e-4)


def test_density_between_points_follows_the_power_law():
    assert density_at([1, 10, 100], [1, 1 / math.sqrt(10), 0.1], 3) == pytest.approx(1 / math.sqrt(3), rel=1e-12)


@pytest.mark.parametrize("band", [(0.05, 150), (0.5, 2e4), (150, 0.5)])
def test_band_outside_the_sweep_fails(band):
    with pytest.raises(ValueError):
        integrated_rms(GRID, np.ones(GRID.size), *band)


def test_negative_or_nan_density_fails():
    density = np.ones(GRID.size)
    density[5] = -1
    with pytest.raises(ValueError, match="negative"):
        integrated_rms(GRID, density, 0.5, 150)
    density[5] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        density_at(GRID, density, 1.0)


# NGSPICE RUN OF THE DIVIDER

def divider(raw_dir):
    return read_raw(raw_dir / "noise_spectrum.raw", number_duplicates=True)[0]


def test_divider_density_is_4ktr(raw_dir):
    plot = divider(raw_dir)
    assert density_at(plot.scale.real, plot.vector("onoise_spectrum").real, 1e3) == \
        pytest.approx(DIVIDER_DENSITY, rel=1e-4)


def test_divider_band_against_ngspice(raw_dir):
    plot = divider(raw_dir)
    own = integrated_rms(plot.scale.real, plot.vector("onoise_spectrum").real, 1, 1e3)
    assert own == pytest.approx(DIVIDER_DENSITY * math.sqrt(999), rel=1e-4)
    log = (raw_dir / "noise_fixture.log").read_text()
    assert noise.echoed(log, "band") == pytest.approx(DIVIDER_DENSITY * math.sqrt(149.5), rel=1e-4)


def test_divider_contributions_split_evenly(raw_dir):
    devices = noise.contributions(divider(raw_dir))
    assert sorted(devices) == ["r1", "r2"]
    for sources in devices.values():
        assert sorted(sources) == ["1overf", "thermal"]
        assert sources["thermal"][0] == pytest.approx(DIVIDER_DENSITY / math.sqrt(2), rel=1e-4)


def test_spectrum_that_the_devices_do_not_rebuild_fails(raw_dir):
    plot = divider(raw_dir)
    plot.data["onoise_spectrum"] = 2 * plot.data["onoise_spectrum"]
    with pytest.raises(ValueError, match="add up to the spectrum"):
        noise.contributions(plot)


def test_run_without_device_summary_fails(raw_dir):
    plot = divider(raw_dir)
    plot.names = [name for name in plot.names if not name.startswith("onoise_r")]
    with pytest.raises(ValueError, match="no per-device noise"):
        noise.contributions(plot)


def test_missing_echo_fails():
    with pytest.raises(ValueError, match="band_075"):
        noise.echoed("band_045 = 1e-6\n", "band_075")


# NAMES

@pytest.fixture(scope="module")
def table():
    with open("tests/cases/noise_names.spice") as handle:
        return noise.netlist_table([handle.read()])


def test_kit_device_belongs_to_its_instance(table):
    path, words = noise.element_of("n.xlow.xcore.xm1.nsg13_lv_nmos", table)
    assert path == "xlow.xcore.xm1"
    assert noise.kind_of(path, words) == "sg13_lv_nmos"
    path, words = noise.element_of("n.xlow.xcore.xr1.nr1", table)
    assert (path, noise.kind_of(path, words)) == ("xlow.xcore.xr1", "rppd")


def test_plain_elements(table):
    path, words = noise.element_of("r.xlow.xcore.rtie", table)
    assert (path, noise.kind_of(path, words)) == ("xlow.xcore.rtie", "other")
    path, words = noise.element_of("rload_low", table)
    assert (path, noise.copy_of(path), noise.kind_of(path, words)) == ("rload_low", "bench", "other")


def test_parallel_devices_form_one_group(table):
    first = noise.group_key(*noise.element_of("n.xlow.xcore.xm1.nsg13_lv_nmos", table))
    second = noise.group_key(*noise.element_of("n.xlow.xcore.xm2.nsg13_lv_nmos", table))
    other = noise.group_key(*noise.element_of("n.xlow.xcore.xr1.nr1", table))
    assert first == second
    assert first != other
    assert first[1:3] == ("sg13_lv_nmos", ("a", "b", "vss", "vss"))


def test_unknown_device_fails(table):
    with pytest.raises(ValueError, match="no element xm9"):
        noise.element_of("n.xlow.xcore.xm9.nsg13_lv_nmos", table)


# BENCH

def test_missing_signoff_environment_exits_non_zero(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert noise.main(["noise", "noise"]) == 1
    assert "SIGNOFF" in capsys.readouterr().err


def test_missing_or_cut_noise_raw_fails(raw_dir, tmp_path):
    with pytest.raises(RawFileError, match="cannot read"):
        noise.noise_plot(tmp_path / "noise_075.raw")
    blob = (raw_dir / "noise_spectrum.raw").read_bytes()
    (tmp_path / "noise_075.raw").write_bytes(blob[:-40])
    with pytest.raises(RawFileError, match="truncated"):
        noise.noise_plot(tmp_path / "noise_075.raw")
