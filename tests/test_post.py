import math
import shutil

import numpy as np
import pytest

from velin import post


def test_nominal_r1_drop_is_vt_ln8():
    assert post.nominal_r1_drop(27.0) == pytest.approx(0.025865 * math.log(8), rel=1e-3)
    assert post.nominal_r1_drop(85.0) > post.nominal_r1_drop(-20.0)


@pytest.mark.parametrize("factor", [0.6, 1.0, 1.9])
def test_started_circuit_passes(factor):
    post.check_started("case", factor * post.nominal_r1_drop(27.0), 0.75, 27.0, post.WINDOW_075)


@pytest.mark.parametrize("factor", [0.0, 0.45, 2.1, -1.0])
def test_diode_current_outside_band_fails(factor):
    with pytest.raises(post.NotStarted):
        post.check_started("case", factor * post.nominal_r1_drop(27.0), 0.75, 27.0, post.WINDOW_075)


@pytest.mark.parametrize("vref, window", [(0.42, post.WINDOW_075), (1.1, post.WINDOW_075), (0.75, post.WINDOW_045)])
def test_vref_outside_window_fails(vref, window):
    with pytest.raises(post.NotStarted):
        post.check_started("case", post.nominal_r1_drop(27.0), vref, 27.0, window)


def test_value_at_end_of_record_and_beyond():
    t = np.array([0.0, 1e-6, 2e-6])
    v = np.array([0.0, 1.0, 2.0])
    assert post.value_at(t, v, 2e-6 + 1e-15) == pytest.approx(2.0)
    assert post.value_at(t, v, 0.5e-6) == pytest.approx(0.5)
    with pytest.raises(ValueError):
        post.value_at(t, v, 3e-6)


def test_missing_raw_file_exits_non_zero(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert post.main(["post", "startup"]) == 1
    assert "cannot read raw file" in capsys.readouterr().err


def test_truncated_raw_file_exits_non_zero(raw_dir, tmp_path, monkeypatch, capsys):
    blob = (raw_dir / "tran_bin.raw").read_bytes()
    (tmp_path / "startup.raw").write_bytes(blob[: len(blob) - 100])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert post.main(["post", "startup"]) == 1
    assert "truncated" in capsys.readouterr().err


def test_unknown_bench_is_refused(capsys):
    assert post.main(["post", "unknown"]) == 2


@pytest.mark.parametrize("vref, window", [(0.61, post.STARTED_075), (0.89, post.STARTED_075),
                                          (0.37, post.STARTED_045), (0.53, post.STARTED_045)])
def test_started_band_passes_a_mismatch_sample_off_the_window(vref, window):
    post.check_started("case", post.nominal_r1_drop(85.0), vref, 85.0, window)


# The railed state holds VREF a few millivolts under VDD, 1.07 V at 1.08 V.
@pytest.mark.parametrize("vref, window", [(1.07, post.STARTED_075), (1.07, post.STARTED_045),
                                          (0.02, post.STARTED_075), (0.75, post.STARTED_045)])
def test_started_band_refuses_other_states(vref, window):
    with pytest.raises(post.NotStarted):
        post.check_started("case", post.nominal_r1_drop(27.0), vref, 27.0, window)


@pytest.mark.parametrize("text, seconds", [("10u", 10e-6), ("1m", 1e-3), ("3M", 3e-3), ("2.5e-4", 2.5e-4)])
def test_parameter_seconds(monkeypatch, text, seconds):
    monkeypatch.setenv("SIGNOFF_RAMP", text)
    assert post.parameter_seconds("SIGNOFF_RAMP") == pytest.approx(seconds)


@pytest.mark.parametrize("text", ["", "fast", "10x"])
def test_parameter_seconds_refuses_garbage(monkeypatch, text):
    monkeypatch.setenv("SIGNOFF_RAMP", text)
    with pytest.raises(ValueError):
        post.parameter_seconds("SIGNOFF_RAMP")


def test_parameter_seconds_unset(monkeypatch):
    monkeypatch.delenv("SIGNOFF_RAMP", raising=False)
    with pytest.raises(RuntimeError):
        post.parameter_seconds("SIGNOFF_RAMP")


# The fixture's copies: the slow 0.75 V copy peaks 8 % over 0.75 V during the
# ramp and returns from its sag to 0.5 V within 19.4 us, the slow 0.45 V copy
# falls from 0.5 V and enters its band 41 us after the ramp, and the fast
# copies peak at 20 and 40 %. After the 50 us EN low the fast 0.75 V copy
# peaks at 10 % and settles in 38 us, after the 1 ms EN low the fast 0.45 V
# copy peaks at 50 % and settles in 39.6 us.
RAMP_FIGURES = {"ramp_settle_075_us": 0.0, "ramp_settle_045_us": 41.0, "sag_settle_075_us": 19.4,
                "peak_slow_075_pct": 8.0, "peak_slow_045_pct": 100 / 9, "peak_fast_075_pct": 20.0,
                "peak_fast_045_pct": 40.0, "peak_en50_075_pct": 10.0, "peak_en50_045_pct": 0.0,
                "peak_en200_075_pct": 0.0, "peak_en1000_045_pct": 50.0, "ramp_settle_us": 41.0,
                "sag_settle_us": 19.4, "restart_settle_us": 39.6, "overshoot_pct": 50.0}


def run_post(bench, raw, tmp_path, monkeypatch):
    shutil.copy(raw, tmp_path / f"{bench}.raw")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    return post.main(["post", bench])


def run_ramp_post(raw, tmp_path, monkeypatch):
    return run_post("ramp", raw, tmp_path, monkeypatch)


def test_ramp_post_known_answer(raw_dir, tmp_path, monkeypatch, capsys):
    assert run_ramp_post(raw_dir / "ramp.raw", tmp_path, monkeypatch) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    for name, value in RAMP_FIGURES.items():
        assert float(printed[name]) == pytest.approx(value, abs=0.05), name


def test_ramp_post_refuses_a_copy_left_near_vdd(raw_dir, tmp_path, monkeypatch, capsys):
    assert run_ramp_post(raw_dir / "ramp_railed.raw", tmp_path, monkeypatch) == 1
    assert "VREF 1.1900 V is outside" in capsys.readouterr().err


def test_ramp_post_refuses_a_restart_to_another_point(raw_dir, tmp_path, monkeypatch, capsys):
    assert run_ramp_post(raw_dir / "ramp_restart_off.raw", tmp_path, monkeypatch) == 1
    assert "045: VREF 0.4590 V after the en200 restart differs" in capsys.readouterr().err


def test_same_point_after_a_sag():
    before = {"final_075_v": 0.7500, "final_045_v": 0.4500}
    post.same_point(before, {"final_075_v": 0.7507, "final_045_v": 0.4496}, "after the sag")
    with pytest.raises(post.NotStarted, match="045: VREF 0.4510 V after the sag"):
        post.same_point(before, {"final_075_v": 0.7500, "final_045_v": 0.4510}, "after the sag")
    with pytest.raises(post.NotStarted, match="075"):
        post.same_point({"final_075_v": 0.7508, "final_045_v": 0.45}, before, "after the sag")


def test_settled_post_known_answer(raw_dir, tmp_path, monkeypatch, capsys):
    assert run_post("settled", raw_dir / "settled.raw", tmp_path, monkeypatch) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    expected = {"gate_na": 1.0, "limiter_na": 3.0, "sink_ua": 0.5, "gate_ppm": 2000.0, "kick_mv": 20.0,
                "free_drop_mv": 5.0, "db_error_mv": 0.8}
    for name, value in expected.items():
        assert float(printed[name]) == pytest.approx(value, rel=1e-3), name


def test_settled_post_fails_without_the_sink_current(raw_dir, tmp_path, monkeypatch, capsys):
    assert run_post("settled", raw_dir / "settled_short.raw", tmp_path, monkeypatch) == 1
    assert "i(elimiter)" in capsys.readouterr().err


# The fixture's copies are a Norton source of 5 uA behind 180 kOhm in the
# 0.75 V range and behind 100 kOhm in the 0.45 V range.
LOAD_FIGURES = {"vref_075_cap_v": 0.9, "vref_075_500k_v": 0.66176, "vref_075_1000k_v": 0.76271,
                "rout_075_kohm": 180.0, "rout_1meg_075_kohm": 152.54, "vref_045_cap_v": 0.5,
                "vref_045_1100k_v": 0.45833, "rout_045_kohm": 100.0, "rout_1meg_045_kohm": 90.909}


def run_load_post(raw, tmp_path, monkeypatch):
    return run_post("load", raw, tmp_path, monkeypatch)


def test_load_post_known_answer(raw_dir, tmp_path, monkeypatch, capsys):
    assert run_load_post(raw_dir / "load.raw", tmp_path, monkeypatch) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert len(printed) == 14
    for name, value in LOAD_FIGURES.items():
        assert float(printed[name]) == pytest.approx(value, rel=1e-4), name


def test_load_post_refuses_a_railed_copy(raw_dir, tmp_path, monkeypatch, capsys):
    assert run_load_post(raw_dir / "load_railed.raw", tmp_path, monkeypatch) == 1
    assert "075, load cap: VREF 1.1900 V is outside" in capsys.readouterr().err


def test_load_post_refuses_a_truncated_file(raw_dir, tmp_path, monkeypatch, capsys):
    blob = (raw_dir / "load.raw").read_bytes()
    (tmp_path / "short.raw").write_bytes(blob[: len(blob) // 2])
    assert run_load_post(tmp_path / "short.raw", tmp_path, monkeypatch) == 1
    assert "truncated" in capsys.readouterr().err


def test_norton_refuses_swapped_loads():
    assert post.norton(900e3, 0.75, 1.1e6, 0.7734375) == pytest.approx(180e3, rel=1e-5)
    with pytest.raises(ValueError, match="do not rise with the load"):
        post.norton(1.1e6, 0.75, 900e3, 0.7734375)


def test_load_band_of_the_specified_load_is_the_started_band():
    assert post.load_band("075", 1e6, 1.2) == pytest.approx(post.STARTED_075)
    low, high = post.load_band("075", None, 1.08)
    assert low > post.STARTED_075[0] and high == pytest.approx(1.03)
