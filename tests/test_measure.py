import numpy as np
import pytest
from scipy.optimize import brentq

from velin.measure import (
    box_tc_ppm,
    gain_crossover_hz,
    loop_gain_tian,
    overshoot_pct,
    phase_margin_deg,
    psrr_db,
    settle_time,
    unity_crossings,
)
from velin.rawfile import read_raw

# BOX TC

TEMPS = np.linspace(-20.0, 85.0, 43)  # 2.5 degC steps, 32.5 degC is sampled
TEMP_SPAN = 105.0


def test_box_tc_parabola():
    v0, t0 = 0.75, 32.5
    tc_target = 40e-6

    # V = V0 * (1 + a * (T - T0)^2) has its minimum V0 at T0 and its maximum at both
    # ends, 52.5 degC away. Solve a * 52.5^2 / ((1 + a * m) * 105) = 40e-6 for a, with m
    # the mean of (T - T0)^2 over the sampled points.
    mean_square = np.mean((TEMPS - t0) ** 2)
    a = tc_target * TEMP_SPAN / (52.5 ** 2 - tc_target * TEMP_SPAN * mean_square)
    v = v0 * (1 + a * (TEMPS - t0) ** 2)
    assert v.min() == pytest.approx(v0, rel=1e-15)
    assert v.max() == pytest.approx(v0 * (1 + a * 52.5 ** 2), rel=1e-15)

    assert box_tc_ppm(TEMPS, v) == pytest.approx(40.0, rel=1e-6)
    assert box_tc_ppm(TEMPS[::-1], v[::-1]) == pytest.approx(40.0, rel=1e-6)
    shuffled = np.random.default_rng(1).permutation(TEMPS.size)
    assert box_tc_ppm(TEMPS[shuffled], v[shuffled]) == pytest.approx(40.0, rel=1e-6)


def test_box_tc_line():
    # With the slope referred to the mean temperature, the mean voltage is V0
    v0 = 0.45
    slope = 100e-6
    v = v0 * (1 + slope * (TEMPS - TEMPS.mean()))
    assert box_tc_ppm(TEMPS, v) == pytest.approx(100.0, rel=1e-6)
    assert box_tc_ppm(TEMPS, -v) == pytest.approx(100.0, rel=1e-6)
    assert box_tc_ppm(TEMPS[::-1], v[::-1]) == pytest.approx(100.0, rel=1e-6)


def test_box_tc_flat_is_zero():
    assert box_tc_ppm(TEMPS, np.full(TEMPS.size, 0.75)) == 0.0


def test_box_tc_bad_span_or_mean():
    with pytest.raises(ValueError, match="span"):
        box_tc_ppm([27.0, 27.0, 27.0], [0.75, 0.76, 0.77])
    with pytest.raises(ValueError, match="mean"):
        box_tc_ppm([0.0, 50.0], [-0.1, 0.1])


# SETTLING

TAU = 2e-6
TIME = np.linspace(0, 50e-6, 5001)  # 25 tau


@pytest.mark.parametrize("tol_frac, expected", [
    (0.01, 9.2103e-6),  # tau * ln(100)
    (0.001, 13.8155e-6),  # tau * ln(1000)
])
def test_settle_first_order(tol_frac, expected):
    assert TAU * np.log(1 / tol_frac) == pytest.approx(expected, rel=1e-5)
    rising = 1 - np.exp(-TIME / TAU)
    assert settle_time(TIME, rising, tol_frac) == pytest.approx(expected, rel=1e-3)
    assert settle_time(TIME, rising, tol_frac, final=1.0) == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("shape", ["falling", "negative"])
def test_settle_falling_step(shape):
    decay = np.exp(-TIME / TAU)
    v = 1 + decay if shape == "falling" else -(1 - decay)
    assert settle_time(TIME, v, 0.01) == pytest.approx(TAU * np.log(100), rel=1e-3)


def test_settle_to_zero_has_no_relative_band():
    decay = np.exp(-TIME / TAU)
    with pytest.raises(ValueError, match="no relative band"):
        settle_time(TIME, np.where(TIME < 40e-6, decay, 0.0), 0.01)
    with pytest.raises(ValueError, match="no relative band"):
        settle_time(TIME, decay, 0.01, final=0.0)

    # The band around a last sample of 1e-11 V is far below the remaining decay
    with pytest.raises(ValueError, match="not settled"):
        settle_time(TIME, decay, 0.01)


def test_settle_ringing_uses_last_exit():
    # Enters the 1 % band near t = 0.99, overshoots, rings and leaves it last at
    # t = 4 (error -3 %), coming back in at 4 + 2/3 on the way to 1.0 at t = 5.
    t = np.arange(11.0)
    v = np.array([0.0, 1.0, 1.05, 0.995, 0.97, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0])
    first_entry = 0.99
    settled = settle_time(t, v, 0.01)
    assert settled == pytest.approx(4 + 2 / 3, rel=1e-12)
    assert settled > first_entry

    # Overshoot that is last outside the band above the final value
    v_high = np.array([0.0, 0.5, 1.2, 1.1, 1.03, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0])
    assert settle_time(t, v_high, 0.01) == pytest.approx(4 + 2 / 3, rel=1e-12)


def test_settle_not_settled():
    short = TIME <= 3 * TAU
    rising = 1 - np.exp(-TIME[short] / TAU)
    with pytest.raises(ValueError, match="not settled"):
        settle_time(TIME[short], rising, 0.01)
    with pytest.raises(ValueError, match="not settled"):
        settle_time(TIME[short], rising, 0.01, final=1.0)


def test_settle_slow_ramp_at_end():
    # A record still ramping by 2 % over its last tenth must not pass on the last sample
    t = np.linspace(0, 1, 101)
    v = 1 + 0.2 * t
    with pytest.raises(ValueError, match="not settled"):
        settle_time(t, v, 0.01)


def test_settle_t_start_offset():
    t_step = 5e-6
    delayed = np.where(TIME < t_step, 0.0, 1 - np.exp(-(TIME - t_step) / TAU))
    assert settle_time(TIME, delayed, 0.01, t_start=t_step) == pytest.approx(TAU * np.log(100), rel=1e-3)
    assert settle_time(TIME, delayed, 0.01) == pytest.approx(t_step + TAU * np.log(100), rel=1e-3)

    # A start between samples
    t_start = 5.005e-6
    expected = t_step + TAU * np.log(100) - t_start
    assert settle_time(TIME, delayed, 0.01, t_start=t_start) == pytest.approx(expected, rel=1e-3)


def test_settle_inside_band_from_start():
    v = 1 + 0.001 * np.exp(-TIME / TAU)
    assert settle_time(TIME, v, 0.01) == 0.0


@pytest.mark.parametrize("t_start", [-1e-6, 50e-6, 60e-6, np.nan])
def test_settle_t_start_outside_record(t_start):
    with pytest.raises(ValueError, match="t_start"):
        settle_time(TIME, 1 - np.exp(-TIME / TAU), 0.01, t_start=t_start)


def test_settle_bad_tolerance_and_order():
    v = 1 - np.exp(-TIME / TAU)
    with pytest.raises(ValueError, match="tol_frac"):
        settle_time(TIME, v, 0.0)
    with pytest.raises(ValueError, match="sorted"):
        settle_time(TIME[::-1], v, 0.01)


# OVERSHOOT

def test_overshoot_of_a_damped_step():
    # A second-order step with zeta 0.5 peaks at exp(-pi zeta / sqrt(1 - zeta^2)) = 16.3 %.
    zeta, wn = 0.5, 2 * np.pi * 1e5
    t = np.linspace(0, 50e-6, 20001)
    wd = wn * np.sqrt(1 - zeta ** 2)
    v = 0.75 * (1 - np.exp(-zeta * wn * t) * (np.cos(wd * t) + zeta / np.sqrt(1 - zeta ** 2) * np.sin(wd * t)))
    assert overshoot_pct(v, 0.75) == pytest.approx(16.30, abs=0.01)
    assert overshoot_pct(v[::-1], 0.75) == pytest.approx(16.30, abs=0.01)


def test_overshoot_is_zero_below_final_and_scales_with_final():
    assert overshoot_pct(np.linspace(0.0, 0.45, 50), 0.45) == 0.0
    assert overshoot_pct(np.array([0.0, 1.0, 0.5]), 0.5) == pytest.approx(100.0)
    assert overshoot_pct(np.array([0.0, 1.0, 0.5]), 0.25) == pytest.approx(300.0)


@pytest.mark.parametrize("v, final", [(np.array([0.1, np.nan, 0.2]), 0.2), (np.array([0.1, 0.2]), 0.0),
                                      (np.array([0.1, 0.2]), -0.2), (np.array([0.3]), 0.2)])
def test_overshoot_bad_input(v, final):
    with pytest.raises(ValueError):
        overshoot_pct(v, final)


# PSRR

def one_pole_supply_gain(freq):
    return 0.01 / (1 + 1j * freq / 10e3)


# 40 dB at DC, plus the pole's 20*log10(|1 + j0.1|) = 10*log10(1.01) at 1 kHz
PSRR_1K = 40.0 + 10 * np.log10(1.01)


def test_psrr_one_pole():
    assert PSRR_1K == pytest.approx(40.04321, abs=1e-5)
    freq = np.logspace(1, 7, 61)  # 1 kHz on the grid
    v_supply = np.full(freq.size, 1.0 + 0j)
    v_out = one_pole_supply_gain(freq)
    assert psrr_db(freq, v_out, v_supply) == pytest.approx(PSRR_1K, abs=1e-9)
    assert psrr_db(freq + 0j, v_out, v_supply) == pytest.approx(PSRR_1K, abs=1e-9)
    assert psrr_db(freq, v_out, v_supply) > 40.0


def test_psrr_interpolated_and_scaled():
    freq = np.logspace(1.05, 7.05, 61)  # 1 kHz between points
    v_supply = 0.3 * np.exp(0.7j) * np.ones(freq.size)
    v_out = v_supply * one_pole_supply_gain(freq)
    assert psrr_db(freq, v_out, v_supply) == pytest.approx(PSRR_1K, abs=2e-3)
    assert psrr_db(freq, v_out, v_supply, at_hz=100.0) == pytest.approx(40.0 + 10 * np.log10(1.0001), abs=2e-3)


def test_psrr_swapped_arguments_change_sign():
    freq = np.logspace(1, 7, 61)
    v_supply = np.ones(freq.size, dtype=complex)
    v_out = one_pole_supply_gain(freq)
    assert psrr_db(freq, v_supply, v_out) == pytest.approx(-PSRR_1K, abs=1e-9)


@pytest.mark.parametrize("low, high", [(1.5e3, 1e7), (10.0, 900.0)])
def test_psrr_outside_sweep(low, high):
    freq = np.logspace(np.log10(low), np.log10(high), 41)
    with pytest.raises(ValueError, match="outside the sweep"):
        psrr_db(freq, one_pole_supply_gain(freq), np.ones(freq.size))


# LOOP GAIN

# Element values of tests/cases/loopgain_two_pole.cir
R1 = 1e6
C1 = 159.155e-12
GM2 = 1e-3
R_LOAD = 20e3 * 20e3 / (20e3 + 20e3)  # R2 || Rl
C_LOAD = 0.5e-12 + 0.5e-12  # C2 + Cl
LOOPS = {
    # name: (gm1, node on the Ilgp side, probe branch current)
    "A": (1e-3, "v(xa)", "i(vlgpa)"),
    "B": (10e-3, "v(yb)", "i(vlgpb)"),
}


def hand_loop_gain(gm1, freq):
    s = 2j * np.pi * np.asarray(freq)
    return gm1 * R1 / (1 + s * R1 * C1) * GM2 * R_LOAD / (1 + s * R_LOAD * C_LOAD)


def hand_crossover(gm1):
    return 10 ** brentq(lambda x: abs(hand_loop_gain(gm1, 10 ** x)) - 1, 3, 10, xtol=1e-12)


def hand_phase_margin(gm1):
    return 180.0 + np.degrees(np.angle(hand_loop_gain(gm1, hand_crossover(gm1))))


@pytest.fixture(scope="module")
def injection_runs(raw_dir):
    plots = read_raw(raw_dir / "loopgain.raw")
    assert [plot.plotname for plot in plots] == ["AC Analysis", "AC Analysis"]
    return plots


def tian_vectors(runs, loop):
    _, node, branch = LOOPS[loop]
    first, second = runs
    return first.vector(node), first.vector(branch), second.vector(node), second.vector(branch)


def test_hand_loop_values():
    # Poles at 1 kHz and 15.9 MHz, DC loop gain 1e4 for A and 1e5 for B
    assert 1 / (2 * np.pi * R1 * C1) == pytest.approx(1e3, rel=1e-5)
    assert 1 / (2 * np.pi * R_LOAD * C_LOAD) == pytest.approx(15.915e6, rel=1e-4)
    assert abs(hand_loop_gain(1e-3, 0.0)) == pytest.approx(1e4)
    assert hand_phase_margin(1e-3) == pytest.approx(61.2, abs=0.1)
    assert hand_phase_margin(10e-3) == pytest.approx(22.6, abs=0.1)


@pytest.mark.parametrize("loop", ["A", "B"])
def test_tian_loop_gain_matches_hand(injection_runs, loop):
    gm1 = LOOPS[loop][0]
    freq = injection_runs[0].scale.real
    np.testing.assert_array_equal(freq, injection_runs[1].scale.real)
    gain = loop_gain_tian(*tian_vectors(injection_runs, loop))

    dc_gain = gm1 * R1 * GM2 * R_LOAD
    assert freq[0] == pytest.approx(1.0)
    assert abs(gain[0]) == pytest.approx(dc_gain, rel=1e-3)
    assert gain[0].real > 0
    np.testing.assert_allclose(gain, hand_loop_gain(gm1, freq), rtol=1e-6)

    assert phase_margin_deg(freq, gain) == pytest.approx(hand_phase_margin(gm1), abs=1.0)
    assert gain_crossover_hz(freq, gain) == pytest.approx(hand_crossover(gm1), rel=0.01)
    assert len(unity_crossings(freq, gain)) == 1


def test_tian_larger_gain_has_smaller_margin(injection_runs):
    freq = injection_runs[0].scale.real
    margin_a = phase_margin_deg(freq, loop_gain_tian(*tian_vectors(injection_runs, "A")))
    margin_b = phase_margin_deg(freq, loop_gain_tian(*tian_vectors(injection_runs, "B")))
    assert margin_b < margin_a - 30


def test_tian_swapped_runs(injection_runs):
    # The formula is not symmetric in the two runs. With the current-injection run
    # passed as run 1, loop A never reaches |T| = 1 and loop B shows a negative
    # margin, so the mistake surfaces instead of repeating the right margin.
    freq = injection_runs[0].scale.real
    swapped = injection_runs[::-1]

    gain_a = loop_gain_tian(*tian_vectors(swapped, "A"))
    hand_a = hand_loop_gain(1e-3, freq)
    assert np.all(np.abs(gain_a / hand_a - 1) > 0.5)
    with pytest.raises(ValueError, match="never crosses 1"):
        phase_margin_deg(freq, gain_a)

    gain_b = loop_gain_tian(*tian_vectors(swapped, "B"))
    margin_b = phase_margin_deg(freq, gain_b)
    assert margin_b < 0
    assert abs(margin_b - hand_phase_margin(10e-3)) > 10


def test_phase_margin_needs_rising_frequency(injection_runs):
    freq = injection_runs[0].scale.real
    gain = loop_gain_tian(*tian_vectors(injection_runs, "A"))
    with pytest.raises(ValueError, match="strictly increasing"):
        phase_margin_deg(freq[::-1], gain[::-1])


# TWO CROSSINGS

# |T| in log10 is 1 - ((x - 4.013) / 2)^2 with x = log10(f), so |T| = 1 at
# f = 10^2.013 and 10^6.013. The phase is linear in x.
CROSSING_LOW = 10 ** 2.013
CROSSING_HIGH = 10 ** 6.013


def two_crossing_loop(phase_at_low, phase_slope):
    freq = np.logspace(0, 8, 801)
    x = np.log10(freq)
    log_mag = 1 - ((x - 4.013) / 2) ** 2
    phase = phase_at_low + phase_slope * (x - 2.013)
    return freq, 10 ** log_mag * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("phase_at_low, phase_slope, margins", [
    (-60.0, -20.0, (120.0, 40.0)),  # worse crossing last
    (-140.0, 20.0, (40.0, 120.0)),  # worse crossing first, phase wraps past -180 at 1 Hz
])
def test_two_crossings_pick_worst(phase_at_low, phase_slope, margins):
    freq, gain = two_crossing_loop(phase_at_low, phase_slope)
    crossings = unity_crossings(freq, gain)
    assert len(crossings) == 2
    (f_low, margin_low), (f_high, margin_high) = crossings
    assert f_low == pytest.approx(CROSSING_LOW, rel=1e-3)
    assert f_high == pytest.approx(CROSSING_HIGH, rel=1e-3)
    assert margin_low == pytest.approx(margins[0], abs=0.01)
    assert margin_high == pytest.approx(margins[1], abs=0.01)
    assert phase_margin_deg(freq, gain) == pytest.approx(40.0, abs=0.01)
    assert gain_crossover_hz(freq, gain) == pytest.approx(CROSSING_HIGH, rel=1e-3)


def test_wrong_sign_loop_has_negative_margin():
    freq = np.logspace(0, 8, 161)
    gain = -hand_loop_gain(1e-3, freq)
    assert phase_margin_deg(freq, gain) == pytest.approx(hand_phase_margin(1e-3) - 180.0, abs=1.0)


def test_no_crossing_raises():
    freq = np.logspace(0, 8, 161)
    with pytest.raises(ValueError, match="never crosses 1"):
        unity_crossings(freq, 0.5 / (1 + 1j * freq / 1e3))


# BAD INPUTS

GOOD_FREQ = np.logspace(0, 8, 161)
GOOD_GAIN = hand_loop_gain(1e-3, GOOD_FREQ)
GOOD_V = 1 - np.exp(-TIME / TAU)


def with_nan(values):
    values = np.array(values, dtype=np.result_type(values, float))
    values[len(values) // 2] = np.nan
    return values


BAD_CALLS = {
    "box_tc nan temp": lambda: box_tc_ppm(with_nan(TEMPS), np.ones(TEMPS.size)),
    "box_tc nan v": lambda: box_tc_ppm(TEMPS, with_nan(np.ones(TEMPS.size))),
    "box_tc inf v": lambda: box_tc_ppm(TEMPS, np.where(TEMPS > 80, np.inf, 1.0)),
    "box_tc lengths": lambda: box_tc_ppm(TEMPS, np.ones(TEMPS.size - 1)),
    "box_tc complex v": lambda: box_tc_ppm(TEMPS, np.ones(TEMPS.size) + 0j),
    "box_tc complex temp": lambda: box_tc_ppm(TEMPS + 1j, np.ones(TEMPS.size)),
    "box_tc 2d": lambda: box_tc_ppm(np.ones((2, 3)), np.ones((2, 3))),
    "box_tc one point": lambda: box_tc_ppm([27.0], [0.75]),
    "settle nan t": lambda: settle_time(with_nan(TIME), GOOD_V, 0.01),
    "settle nan v": lambda: settle_time(TIME, with_nan(GOOD_V), 0.01),
    "settle lengths": lambda: settle_time(TIME[:-1], GOOD_V, 0.01),
    "settle complex v": lambda: settle_time(TIME, GOOD_V + 0j, 0.01),
    "settle complex t": lambda: settle_time(TIME + 0j, GOOD_V, 0.01),
    "settle nan final": lambda: settle_time(TIME, GOOD_V, 0.01, final=np.nan),
    "settle few points": lambda: settle_time(TIME[:3], GOOD_V[:3], 0.01),
    "psrr nan freq": lambda: psrr_db(with_nan(GOOD_FREQ), GOOD_GAIN, np.ones(GOOD_FREQ.size)),
    "psrr nan out": lambda: psrr_db(GOOD_FREQ, with_nan(GOOD_GAIN), np.ones(GOOD_FREQ.size)),
    "psrr lengths": lambda: psrr_db(GOOD_FREQ, GOOD_GAIN[1:], np.ones(GOOD_FREQ.size)),
    "psrr complex freq": lambda: psrr_db(GOOD_FREQ + 1j, GOOD_GAIN, np.ones(GOOD_FREQ.size)),
    "psrr negative freq": lambda: psrr_db(-GOOD_FREQ[::-1], GOOD_GAIN, np.ones(GOOD_FREQ.size)),
    "psrr zero supply": lambda: psrr_db(GOOD_FREQ, GOOD_GAIN, np.zeros(GOOD_FREQ.size)),
    "tian nan": lambda: loop_gain_tian(with_nan(GOOD_GAIN), GOOD_GAIN, GOOD_GAIN, GOOD_GAIN),
    "tian lengths": lambda: loop_gain_tian(GOOD_GAIN, GOOD_GAIN, GOOD_GAIN[1:], GOOD_GAIN),
    "crossings nan gain": lambda: unity_crossings(GOOD_FREQ, with_nan(GOOD_GAIN)),
    "crossings nan freq": lambda: unity_crossings(with_nan(GOOD_FREQ), GOOD_GAIN),
    "crossings lengths": lambda: unity_crossings(GOOD_FREQ[1:], GOOD_GAIN),
    "crossings complex freq": lambda: unity_crossings(GOOD_FREQ * (1 + 1e-3j), GOOD_GAIN),
    "crossings repeated freq": lambda: unity_crossings(np.sort(np.r_[GOOD_FREQ[:-1], GOOD_FREQ[20]]), GOOD_GAIN),
    "margin nan": lambda: phase_margin_deg(GOOD_FREQ, with_nan(GOOD_GAIN)),
    "crossover lengths": lambda: gain_crossover_hz(GOOD_FREQ, GOOD_GAIN[:-1]),
}


@pytest.mark.parametrize("call", BAD_CALLS.values(), ids=BAD_CALLS.keys())
def test_bad_input_raises_value_error(call):
    with pytest.raises(ValueError):
        call()
