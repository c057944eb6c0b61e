import numpy as np
import pytest

from velin import decompose, stepcheck
from velin.rawfile import RawFileError

SMALL_MIRROR = """\
* mirror
.subckt mirror GP GC VDD VSS
XPA DA GP VDD VDD sg13_lv_pmos w=16u l=8u ng=1
XPO_1 VREF GP VDD
+ VDD sg13_lv_pmos w = 16u l=8u ng=1
XPC1 KC GC VDD VDD sg13_lv_pmos w=4u l=8u ng=1
XNVB VCK IBIAS VSS VSS sg13_lv_nmos w=1u l=8u ng=1
.ends mirror
"""

GROUPS = {"gp_units": ("XPA", "XPO_*"), "gc_units": ("XPC1", "XNVB")}


# MIRROR SPLIT

def test_split_moves_source_and_bulk_to_group_ports():
    text, ports = decompose.split_supply(SMALL_MIRROR, "mirror", GROUPS, "mirror_split")
    lines = text.splitlines()
    assert ports == ["GP", "GC", "VDD", "VSS"]
    assert lines[0] == ".subckt mirror_split GP GC VDD VSS VDD_GP_UNITS VDD_GC_UNITS"
    assert "XPO_1 VREF GP VDD_GP_UNITS VDD_GP_UNITS sg13_lv_pmos w=16u l=8u ng=1" in lines
    assert "XPC1 KC GC VDD_GC_UNITS VDD_GC_UNITS sg13_lv_pmos w=4u l=8u ng=1" in lines
    assert "XNVB VCK IBIAS VSS VSS sg13_lv_nmos w=1u l=8u ng=1" in lines
    assert not [line for line in lines[1:] if " VDD " in f" {line} "]


def test_follower_drain_moves_to_its_group_port():
    text = SMALL_MIRROR.replace("XNVB VCK IBIAS VSS VSS", "XNVB VDD IBIAS VCK VSS")
    lines = decompose.split_supply(text, "mirror", GROUPS, "mirror_split")[0].splitlines()
    assert "XNVB VDD_GC_UNITS IBIAS VCK VSS sg13_lv_nmos w=1u l=8u ng=1" in lines


def test_device_in_no_group_fails():
    groups = {"gp_units": ("XPA", "XPO_*"), "gc_units": ("XPC1",)}
    with pytest.raises(decompose.NetlistError, match="XNVB .* no supply group"):
        decompose.split_supply(SMALL_MIRROR, "mirror", groups, "mirror_split")


def test_supply_on_a_gate_fails():
    text = SMALL_MIRROR.replace("XPC1 KC GC", "XPC1 KC VDD")
    with pytest.raises(decompose.NetlistError, match="XPC1 .* other than drain, source or bulk"):
        decompose.split_supply(text, "mirror", GROUPS, "mirror_split")


def test_group_without_devices_fails():
    groups = dict(GROUPS, spare=("XPZ",))
    with pytest.raises(decompose.NetlistError, match="spare matches no device"):
        decompose.split_supply(SMALL_MIRROR, "mirror", groups, "mirror_split")


def test_project_mirror_splits_completely():
    with open("cells/mirror.spice") as handle:
        text, _ = decompose.split_supply(handle.read(), "mirror", decompose.MIRROR_GROUPS, "mirror_split")
    body = [line for line in text.splitlines()[1:] if not line.startswith("*")]
    assert not [line for line in body if " VDD " in f" {line} "]


def test_core_copy_brings_out_inp():
    core = ".subckt velin_core VDD VSS GP GC A B Y YG ISNK IBIAS VREF RSEL\nXOTA B A GP IBIAS VDD VSS ota\n.ends\n"
    ota = ".subckt ota INP INN OUT IBIAS VDD VSS\n.ends ota\n"
    lines = stepcheck.core_with_inp(core, ota).splitlines()
    assert lines[0].endswith("RSEL INP")
    assert lines[1] == "XOTA INP A GP IBIAS VDD VSS ota"


# STEP FROM AC

def second_order(freq, natural_hz, damping):
    omega = 2 * np.pi * natural_hz
    s = 2j * np.pi * freq
    return -omega ** 2 / (s ** 2 + 2 * damping * omega * s + omega ** 2)


@pytest.mark.parametrize("natural_hz, damping", [(300e3, 0.5), (500e3, 0.7)])
def test_step_from_second_order_loop(natural_hz, damping):
    freq = np.arange(1, 4001) * 10e3
    t, step = stepcheck.step_from_ac(freq, second_order(freq, natural_hz, damping))
    overshoot, when, peak = stepcheck.peak_of(t, step)
    expected = 100 * np.exp(-np.pi * damping / np.sqrt(1 - damping ** 2))
    expected_when = 1 / (2 * natural_hz * np.sqrt(1 - damping ** 2))
    assert overshoot == pytest.approx(expected, abs=0.1)
    assert when == pytest.approx(expected_when, rel=0.005)
    assert peak == pytest.approx(-(1 + expected / 100), abs=1e-3)


def test_step_with_feedthrough():
    # A path that passes the step at once and dies away with 1 us
    freq = np.arange(1, 4001) * 10e3
    s = 2j * np.pi * freq
    pole = 1e6
    response = second_order(freq, 300e3, 0.5) - 0.9 * s / (s + pole)
    t, step = stepcheck.step_from_ac(freq, response)
    omega = 2 * np.pi * 300e3
    damped = omega * np.sqrt(1 - 0.25)
    exact = -(1 - np.exp(-0.5 * omega * t) * (np.cos(damped * t) + 0.5 / np.sqrt(0.75) * np.sin(damped * t)))
    exact -= 0.9 * np.exp(-pole * t)
    keep = (t > 50e-9) & (t < 20e-6)
    assert np.abs(step[keep] - exact[keep]).max() < 5e-3


def test_edge_delays_the_peak_by_half_its_length():
    freq = np.arange(1, 4001) * 10e3
    response = second_order(freq, 300e3, 0.5)
    _, sharp, _ = stepcheck.peak_of(*stepcheck.step_from_ac(freq, response))
    _, ramped, _ = stepcheck.peak_of(*stepcheck.step_from_ac(freq, response, edge=100e-9))
    assert ramped - sharp == pytest.approx(50e-9, abs=5e-9)


def test_grid_off_zero_fails():
    freq = 5e3 + np.arange(1, 101) * 10e3
    with pytest.raises(ValueError, match="grid"):
        stepcheck.step_from_ac(freq, second_order(freq, 300e3, 0.5))


# MISSING RESULTS

def test_missing_ac_raw_file_fails(tmp_path):
    with pytest.raises(RawFileError, match="cannot read"):
        decompose.responses(tmp_path / "decompose.raw")


def test_missing_transient_raw_file_fails(tmp_path):
    with pytest.raises(RawFileError, match="cannot read"):
        stepcheck.transient_response(tmp_path / "step_tran.raw")
