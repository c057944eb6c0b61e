import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from velin import model
from velin.decompose import find_subckt
from velin.rawfile import RawFileError, find_plot, read_raw

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

# Coefficients of tests/cases/model_fixture.cir
FIXTURE = {
    "ip": (5.0e-7, 1.6e-9, 1.0e-13),
    "ic": (4.8e-7, -1.7e-9, -1.4e-12),
    "r075": (3.38e5, 52.9, 0.0914),
    "k075": (3.00003, -2.8e-7, -1.3e-8),
    "r045": (1.77e5, 32.1, 0.0757),
    "k045": (3.008, -1.1e-4, 4.6e-7),
}

# Tight enough that a factor of 2 or a swapped sign on any coefficient fails
TOLERANCE = 1e-6


# FITS

@pytest.mark.parametrize("coefficients", [(5e-7, 1.6e-9, 1e-13), (3.38e5, -52.9, 0.0914), (0.75, 2e-5, -3e-7)])
def test_quadratic_fit_recovers_its_coefficients(coefficients):
    temps = np.linspace(-20, 85, 44)
    fitted = model.fit_quadratic(temps, model.quadratic(coefficients, temps))
    assert fitted == pytest.approx(coefficients, rel=TOLERANCE)


def test_quadratic_fit_is_taken_about_tnom():
    temps = np.linspace(-20, 85, 44)
    values = 1.0 + 0.01 * temps
    assert model.fit_quadratic(temps, values) == pytest.approx((1.27, 0.01, 0.0), rel=TOLERANCE, abs=1e-12)


@pytest.mark.parametrize("temps, values, message", [
    ([27, 27, 27, 85], [1, 2, 3, 4], "three temperatures"),
    ([-20, 27, 85], [1, np.nan, 3], "not all finite"),
    ([-20, 27, 85], [1, 2], "temperatures against"),
])
def test_quadratic_fit_refuses_bad_input(temps, values, message):
    with pytest.raises(ValueError, match=message):
        model.fit_quadratic(temps, values)


def test_block_fits_from_a_raw_file(raw_dir):
    curves = model.Curves(raw_dir / "model_fixture.raw")
    values, sink_share = model.block_values(curves)
    fits, residuals = model.fit_blocks(curves.temps, values)
    assert set(fits) == set(FIXTURE)
    for name, coefficients in FIXTURE.items():
        assert fits[name] == pytest.approx(coefficients, rel=TOLERANCE), name
        assert residuals[name] < 1e-9, name
    assert sink_share == pytest.approx(0.99)


def test_sweeps_join_into_one_record(raw_dir):
    curves = model.Curves(raw_dir / "model_fixture.raw")
    assert curves.temps[0] == pytest.approx(-20) and curves.temps[-1] == pytest.approx(85)
    assert np.all(np.diff(curves.temps) > 0)
    assert np.count_nonzero(np.isclose(curves.temps, 27)) == 1
    assert curves.at_tnom("v(xdut_low.b)") == pytest.approx(0.6)
    model.check_all_started(curves)


# BROKEN RUNS

def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(RawFileError, match="cannot read raw file"):
        model.Curves(tmp_path / "model_ref.raw")


def test_truncated_raw_file_fails(raw_dir, tmp_path):
    blob = (raw_dir / "model_fixture.raw").read_bytes()
    (tmp_path / "model_ref.raw").write_bytes(blob[: len(blob) - 100])
    with pytest.raises(RawFileError, match="truncated"):
        model.Curves(tmp_path / "model_ref.raw")


@pytest.mark.parametrize("name, message", [("model_half.raw", "not -20 to 85 C"), ("tran_bin.raw", "no DC sweep")])
def test_raw_file_short_of_the_sweeps_fails(raw_dir, name, message):
    with pytest.raises(RawFileError, match=message):
        model.Curves(raw_dir / name)


def test_missing_signoff_environment_exits_non_zero(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model.main(["model", "model"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


# DECKS

def test_sweeps_start_at_tnom_and_reach_both_ends():
    sweeps = [line.split() for line in model.sweep_commands("x.raw") if line.startswith("dc temp")]
    assert len(sweeps) == 2
    for (_, _, start, stop, step), end in zip(sweeps, (85, -20)):
        start, stop, step = float(start), float(stop), float(step)
        assert start == model.TNOM_C
        assert 0 < (stop - end) * np.sign(step) < 1e-5
        assert abs(step) <= model.STEP_C
        assert (end - start) / step == pytest.approx(round((end - start) / step), abs=1e-9)


def merged(body):
    """Instances of a subcircuit body with the nets joined by 0 V sources."""
    parent = {}

    def root(net):
        parent.setdefault(net, net)
        while parent[net] != net:
            net = parent[net]
        return net

    instances, meters = [], 0
    for line in body:
        words = line.upper().split()
        if words[0].startswith("V") and words[3:] == ["0"]:
            parent[root(words[1])] = root(words[2])
            meters += 1
        else:
            instances.append(words)
    groups = {}
    for net in list(parent):
        groups.setdefault(root(net), set()).add(net)
    return instances, {net: groups[root(net)] for net in parent}, meters


def test_probed_top_level_is_velin_ref():
    ports, body = find_subckt((ROOT / "cells" / "velin_ref.spice").read_text(), "velin_ref")
    probed_ports, probed_body = find_subckt((ROOT / model.DECK).read_text(), model.PROBED)
    assert [port.upper() for port in probed_ports] == [port.upper() for port in ports]

    instances, groups, meters = merged(probed_body)
    assert meters == 6
    reference_nets = {net for line in body for net in line.upper().split()[1:-1]}

    def canonical(net):
        named = groups.get(net, {net}) & reference_nets
        assert len(named) == 1, f"{net} joins {sorted(named)} of velin_ref"
        return named.pop()

    probed = sorted((words[0], tuple(canonical(net) for net in words[1:-1]), words[-1]) for words in instances)
    reference = sorted((words[0], tuple(words[1:-1]), words[-1]) for words in (line.upper().split() for line in body))
    assert probed == reference


def test_model_card_sets_verilog_a_parameters():
    declared = set(re.findall(r"parameter real (\w+)", (ROOT / "model" / "velin_ref.va").read_text()))
    card = model.model_card(FIXTURE)
    given = set(re.findall(r"(\w+)=", card))
    fitted = {name for name in declared if re.fullmatch(r"(ip|ic)\d|(k|r)0\d\d_\d", name)}
    assert given <= declared
    assert fitted <= given and len(fitted) == 18


# COMPILED MODEL

@pytest.fixture(scope="module")
def equation_dir(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    for tool in ("openvaf", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH, the compiled model cannot be tested")
    for command in (["openvaf", "--target_cpu", "generic", "-o", str(folder / "velin_ref.osdi"),
                     str(ROOT / "model" / "velin_ref.va")],
                    ["ngspice", "-b", str(CASES / "model_equation.cir")]):
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=60)
        if result.returncode != 0 or re.search(r"^\s*error\b", result.stdout + result.stderr, re.I | re.M):
            pytest.fail(f"{command[0]} failed:\n{result.stdout}{result.stderr}")
    return folder


@pytest.mark.parametrize("temp", [27, 85])
def test_compiled_model_follows_its_equation(equation_dir, temp):
    point = find_plot(read_raw(equation_dir / f"model_{temp}.raw"), "operating point")
    unit = model.quadratic(FIXTURE["ip"], temp) + model.quadratic(FIXTURE["ic"], temp)
    for suffix, label, _ in model.RANGES:
        k = 3.0 if label == "075" else model.quadratic(FIXTURE["k045"], temp)
        string = model.quadratic(FIXTURE[f"r{label}"], temp)
        expected = k * unit * string * 1e6 / (string + 1e6)
        assert point.vector(f"v(vref_{suffix})").real[0] == pytest.approx(expected, rel=1e-6)


def test_compiled_model_is_off_with_en_low(equation_dir):
    point = find_plot(read_raw(equation_dir / "model_27.raw"), "operating point")
    assert abs(point.vector("v(vref_off)").real[0]) < 1e-6
