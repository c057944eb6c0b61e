import os
import shutil

import pytest

from velin import acrun, post

STANDIN = os.path.abspath("tests/cases/velin_ref_standin.spice")


def run_bench(bench, folder, drift=0):
    """The bench deck with the stand-in in place of velin_ref, at 1.2 V and 27 C."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    title, circuit, control = acrun.bench_body(f"benches/{bench}.sp")
    standin = folder / "standin.spice"
    with open(STANDIN) as handle:
        standin.write_text(handle.read().replace("drift=0", f"drift={drift}"))
    acrun.write_deck(folder / f"{bench}.sp", title, [f".include {standin}", ".param vdd=1.2"], circuit, control)
    try:
        acrun.run_ngspice(str(folder), f"{bench}.sp")
    except acrun.RunError as error:
        pytest.fail(str(error))


def figures(text):
    values = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            values[name] = float(value)
    return values


def post_figures(bench, folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    code = post.main(["post", bench])
    output = capsys.readouterr()
    return code, figures(output.out), output.err


@pytest.fixture(scope="module")
def powerdown_dir(tmp_path_factory):
    folder = tmp_path_factory.mktemp("powerdown")
    run_bench("powerdown", folder)
    return folder


@pytest.fixture(scope="module")
def idd_vdd_dir(tmp_path_factory):
    folder = tmp_path_factory.mktemp("idd_vdd")
    run_bench("idd_vdd", folder)
    return folder


# POWER-DOWN

def test_powerdown_current_of_each_range(powerdown_dir, monkeypatch, capsys):
    code, values, error = post_figures("powerdown", powerdown_dir, monkeypatch, capsys)
    assert code == 0, error
    expected = {"idd_pd_075_na": 12, "idd_pd_045_na": 3, "idd_pd_075_1ms_na": 12}
    assert {name: values[name] for name in expected} == pytest.approx(expected, rel=1e-3)
    assert abs(values["vref_pd_075_mv"]) < 1e-3
    assert values["pd_settle_075_ms"] < 0.01


def test_powerdown_current_still_moving_fails(tmp_path, monkeypatch, capsys):
    run_bench("powerdown", tmp_path, drift=1e-7)
    code, _, error = post_figures("powerdown", tmp_path, monkeypatch, capsys)
    assert code == 1
    assert "not settled" in error


def test_powerdown_missing_raw_fails(tmp_path, monkeypatch, capsys):
    code, _, error = post_figures("powerdown", tmp_path, monkeypatch, capsys)
    assert code == 1
    assert "cannot read raw file" in error


# SUPPLY SWEEP

def test_supply_sweep_figures(idd_vdd_dir, monkeypatch, capsys):
    code, values, error = post_figures("idd_vdd", idd_vdd_dir, monkeypatch, capsys)
    assert code == 0, error
    expected = {"idd_075_1v20_ua": 8.0, "idd_045_1v20_ua": 6.0, "idd_075_1v32_ua": 8.8, "vref_075_1v20_v": 0.75,
                "vref_045_1v08_v": 0.4488, "line_075_mv_per_v": 10, "lowest_vdd_045_v": 1.04}
    assert {name: values[name] for name in expected} == pytest.approx(expected, rel=1e-4)


def test_supply_sweep_points(idd_vdd_dir):
    points = post.supply_sweep(idd_vdd_dir / "idd_vdd.raw", 27.0)
    assert [point["vdd"] for point in points] == pytest.approx([1.0 + 0.04 * step for step in range(11)])
    assert [point["started_075"] for point in points] == [False] + [True] * 10


def test_supply_sweep_cut_raw_fails(idd_vdd_dir, tmp_path, monkeypatch, capsys):
    blob = (idd_vdd_dir / "idd_vdd.raw").read_bytes()
    (tmp_path / "idd_vdd.raw").write_bytes(blob[:len(blob) // 2])
    code, _, error = post_figures("idd_vdd", tmp_path, monkeypatch, capsys)
    assert code == 1
    assert "truncated" in error
