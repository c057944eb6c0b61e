import pytest

from velin import datasheet


def write_run(root, name, figures=None):
    folder = root / name
    folder.mkdir(parents=True)
    (folder / "run.toml").write_text('command = "signoff sim x.toml tc"\ncommit = "abc1234"\nstatus = 0\nseconds = 12\n')
    for corner, text in (figures or {}).items():
        corner_folder = folder / "spec" / "tc" / corner
        corner_folder.mkdir(parents=True)
        (corner_folder / "post.log").write_text(text)
    return datasheet.Run(name, str(root))


def test_run_without_stamp_fails(tmp_path):
    (tmp_path / "tc").mkdir()
    with pytest.raises(datasheet.DatasheetError, match="run.toml is missing"):
        datasheet.Run("tc", str(tmp_path))


def test_printed_figures_and_caption(tmp_path):
    run = write_run(tmp_path, "tc", {"tt": "note: started\ntc_ppm = 29.9\ntc_045_ppm = 37.1\n"})
    assert run.figures("tc", "tt") == {"tc_ppm": 29.9, "tc_045_ppm": 37.1}
    assert run.caption(["tt"]) == "velin/datasheet.py from `signoff sim x.toml tc`, tt, commit abc1234"


def test_failed_corner_gives_its_error(tmp_path):
    run = write_run(tmp_path, "tc", {"tt": "tc: not settled\n", "fast_hot": "tc_ppm = 30\n"})
    assert run.failure("tc", "tt") == "not settled"
    assert run.figures("tc", "tt") == {}
    assert run.failure("tc", "fast_hot") is None


def test_corner_without_figures_or_error_fails(tmp_path):
    run = write_run(tmp_path, "tc", {"tt": "note: nothing\n"})
    with pytest.raises(datasheet.DatasheetError, match="neither figures nor an error"):
        run.figures("tc", "tt")
    with pytest.raises(datasheet.DatasheetError, match="did not run at slow_cold"):
        run.figures("tc", "slow_cold")


@pytest.mark.parametrize("name, unit", [("noise_075_1hz_uv", "uV/√Hz"), ("noise_075_band_uv", "uV rms"),
                                        ("line_075_mv_per_v", "mV/V"), ("idd_pd_075_na", "nA"),
                                        ("vref_045_1v08_v", "V"), ("rout_1meg_075_kohm", "kΩ"),
                                        ("vref_075_500k_v", "V"), ("rppd_thermal_ratio", "")])
def test_units_from_names(name, unit):
    assert datasheet.unit_of(name) == unit
