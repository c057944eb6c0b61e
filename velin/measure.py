import numpy as np

MIN_SETTLE_POINTS = 4
SETTLE_TAIL_FRACTION = 0.1


# INPUT CHECKS

def _real_array(values, name, min_points=2):
    array = np.asarray(values)
    if np.iscomplexobj(array):
        raise ValueError(f"{name} must be real, got complex")
    array = array.astype(float)
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size < min_points:
        raise ValueError(f"{name} has {array.size} points, at least {min_points} needed")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} contains NaN or infinite values")
    return array


def _complex_array(values, name, min_points=2):
    array = np.asarray(values).astype(complex)
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size < min_points:
        raise ValueError(f"{name} has {array.size} points, at least {min_points} needed")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} contains NaN or infinite values")
    return array


def _same_length(*pairs):
    lengths = {name: array.size for name, array in pairs}
    if len(set(lengths.values())) != 1:
        raise ValueError(f"length mismatch: {lengths}")


def _frequency(freq, name="freq"):
    # ngspice stores the AC scale as a complex vector with zero imaginary part.
    array = np.asarray(freq)
    if np.iscomplexobj(array):
        if np.any(np.imag(array) != 0):
            raise ValueError(f"{name} has a nonzero imaginary part")
        array = np.real(array)
    array = _real_array(array, name)
    if np.any(array <= 0):
        raise ValueError(f"{name} must be positive")
    if np.any(np.diff(array) <= 0):
        raise ValueError(f"{name} must be strictly increasing")
    return array


# TEMPERATURE COEFFICIENT

def box_tc_ppm(temp_c, v):
    """Box-method temperature coefficient in ppm/degC.

    (max(v) - min(v)) / (|mean(v)| * (max(T) - min(T))) * 1e6, independent of point order.
    """
    temp_c = _real_array(temp_c, "temp_c")
    v = _real_array(v, "v")
    _same_length(("temp_c", temp_c), ("v", v))
    span = temp_c.max() - temp_c.min()
    if span <= 0:
        raise ValueError("temperature span is zero")
    mean = v.mean()
    if mean == 0:
        raise ValueError("mean of v is zero")
    return (v.max() - v.min()) / (abs(mean) * span) * 1e6


# SETTLING

def settle_time(t, v, tol_frac, t_start=0.0, final=None):
    """Time from t_start after which v stays within +-tol_frac*|final| of final.

    final defaults to the last sample. The band crossing is interpolated linearly
    between samples. Returns 0.0 if v is inside the band from t_start on.
    Raises ValueError if the last sample is outside the band, if fewer than
    MIN_SETTLE_POINTS samples lie after t_start, or on bad input.

    With the default final the last sample is inside the band by definition, so
    a record that is still moving is caught another way. Every sample in the last
    SETTLE_TAIL_FRACTION of the window must lie within half the band of the last
    sample, otherwise ValueError is raised.
    """
    t = _real_array(t, "t", MIN_SETTLE_POINTS)
    v = _real_array(v, "v", MIN_SETTLE_POINTS)
    _same_length(("t", t), ("v", v))
    if np.any(np.diff(t) < 0):
        raise ValueError("t is not sorted")
    if not tol_frac > 0:
        raise ValueError(f"tol_frac must be positive, got {tol_frac}")
    if not np.isfinite(t_start) or t_start < t[0] or t_start >= t[-1]:
        raise ValueError(f"t_start={t_start} is outside the record {t[0]}..{t[-1]}")

    # Window from t_start
    keep = t > t_start
    if np.count_nonzero(keep) < MIN_SETTLE_POINTS:
        raise ValueError(f"fewer than {MIN_SETTLE_POINTS} samples after t_start={t_start}")
    v_start = np.interp(t_start, t, v)
    t = np.concatenate(([t_start], t[keep]))
    v = np.concatenate(([v_start], v[keep]))

    from_last_sample = final is None
    if from_last_sample:
        final = v[-1]
    if not np.isfinite(final) or final == 0:
        raise ValueError(f"final={final} gives no relative band")
    band = tol_frac * abs(final)
    error = v - final
    outside = np.abs(error) > band
    if outside[-1]:
        raise ValueError(
            f"not settled: last sample {v[-1]:.6g} is outside {final:.6g} +- {band:.3g}")

    # Drift at the end of the record
    if from_last_sample:
        tail = t >= t[-1] - SETTLE_TAIL_FRACTION * (t[-1] - t_start)
        tail[-2:] = True
        drift = np.abs(error[tail]).max()
        if drift > band / 2:
            raise ValueError(
                f"not settled: v is up to {drift:.3g} away from its last sample over the last "
                f"{SETTLE_TAIL_FRACTION:.0%} of the record, more than half the band {band:.3g}")

    if not outside.any():
        return 0.0

    # Last exit from the band
    last = np.flatnonzero(outside)[-1]
    edge = band if error[last] > 0 else -band
    step = error[last + 1] - error[last]
    fraction = (edge - error[last]) / step
    t_cross = t[last] + fraction * (t[last + 1] - t[last])
    return float(t_cross - t_start)


# OVERSHOOT

def overshoot_pct(v, final):
    """Peak of v above final, in percent of final; 0.0 if v never exceeds it."""
    v = _real_array(v, "v")
    if not np.isfinite(final) or final <= 0:
        raise ValueError(f"final={final} must be positive")
    return float(max(v.max() / final - 1.0, 0.0) * 100)


# PSRR

def psrr_db(freq, v_out, v_supply, at_hz=1e3):
    """PSRR = -20*log10(|v_out/v_supply|) in dB at at_hz, interpolated in log frequency.

    Positive for attenuation. Raises ValueError if at_hz is outside the sweep.
    """
    freq = _frequency(freq)
    v_out = _complex_array(v_out, "v_out")
    v_supply = _complex_array(v_supply, "v_supply")
    _same_length(("freq", freq), ("v_out", v_out), ("v_supply", v_supply))
    if np.any(v_supply == 0) or np.any(v_out == 0):
        raise ValueError("v_out or v_supply is zero at some frequency")
    if not (freq[0] <= at_hz <= freq[-1]):
        raise ValueError(f"at_hz={at_hz:g} is outside the sweep {freq[0]:g}..{freq[-1]:g} Hz")
    gain_db = 20 * np.log10(np.abs(v_out / v_supply))
    return float(-np.interp(np.log10(at_hz), np.log10(freq), gain_db))


# LOOP GAIN

def loop_gain_tian(v_run1, i_run1, v_run2, i_run2):
    """Loop gain T by Tian's double injection, in Middlebrook's sign convention.

    T = -1 / (1 - 1 / (2*(i1*v2 - v1*i2) + v1 + i2)), after Tian et al.,
    "Striving for small-signal stability", IEEE Circuits and Devices Magazine,
    2001, in the form used by F. Wiedmann's loop-gain probe. T is positive at DC
    for negative feedback, so the phase margin is 180 deg plus the phase of T
    at |T| = 1.

    The loop is broken at one wire by this probe, placed in the bench:

        Vlgp lgx lgy dc 0 ac {vinj}
        Ilgp 0 lgx dc 0 ac {iinj}
        .param vinj=1 iinj=0

    The wire is cut into lgx and lgy. Either side can be the driver, because
    the formula is symmetric in the two injections. Vlgp is 0 V at DC, so the
    operating point is unchanged. Two AC runs are needed:

    - run 1, voltage injection: vinj=1, iinj=0
    - run 2, current injection: vinj=0, iinj=1

    In an ngspice control block:

        ac dec 20 1 10g
        write lg.raw v(lgx) i(vlgp)
        alter vlgp acmag=0
        alter ilgp acmag=1
        ac dec 20 1 10g
        set appendwrite
        write lg.raw v(lgx) i(vlgp)

    The first write must not append, because a file left by an earlier run
    would otherwise be extended. For each run the caller passes v = v(lgx), the
    node voltage on the side where Ilgp injects, and i = i(vlgp), the ngspice
    branch current of the probe source (positive from lgx through Vlgp to lgy).
    """
    arrays = [_complex_array(a, n) for a, n in
              ((v_run1, "v_run1"), (i_run1, "i_run1"), (v_run2, "v_run2"), (i_run2, "i_run2"))]
    _same_length(*zip(("v_run1", "i_run1", "v_run2", "i_run2"), arrays))
    v1, i1, v2, i2 = arrays
    inner = 2 * (i1 * v2 - v1 * i2) + v1 + i2
    if np.any(inner == 0):
        raise ValueError("degenerate injection data (zero denominator)")
    outer = 1 - 1 / inner
    if np.any(outer == 0):
        raise ValueError("degenerate injection data (infinite loop gain)")
    return -1 / outer


def unity_crossings(freq, loop_gain):
    """List of (frequency, phase margin in deg) at every |T| = 1 crossing.

    The crossing frequency and the unwrapped phase are interpolated in log
    frequency. The margin is the distance of the phase from -180 deg, wrapped
    into (-180, 180], so a loop with the wrong sign shows a negative margin.
    """
    freq = _frequency(freq)
    loop_gain = _complex_array(loop_gain, "loop_gain")
    _same_length(("freq", freq), ("loop_gain", loop_gain))
    if np.any(loop_gain == 0):
        raise ValueError("loop_gain is zero at some frequency")
    log_freq = np.log10(freq)
    log_mag = np.log10(np.abs(loop_gain))
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))

    above = log_mag > 0
    crossings = []
    for k in np.flatnonzero(above[:-1] != above[1:]):
        fraction = -log_mag[k] / (log_mag[k + 1] - log_mag[k])
        f_cross = 10 ** (log_freq[k] + fraction * (log_freq[k + 1] - log_freq[k]))
        phase_cross = phase[k] + fraction * (phase[k + 1] - phase[k])
        margin = (phase_cross + 180.0) % 360.0
        if margin > 180.0:
            margin -= 360.0
        crossings.append((float(f_cross), float(margin)))
    if not crossings:
        raise ValueError(
            f"|T| never crosses 1 in {freq[0]:g}..{freq[-1]:g} Hz "
            f"(|T| from {np.abs(loop_gain).min():.3g} to {np.abs(loop_gain).max():.3g})")
    return crossings


def phase_margin_deg(freq, loop_gain):
    """Worst (smallest) phase margin in deg over all unity-gain crossings."""
    return min(margin for _, margin in unity_crossings(freq, loop_gain))


def gain_crossover_hz(freq, loop_gain):
    """Highest frequency at which |T| crosses 1 (the loop bandwidth)."""
    return max(f_cross for f_cross, _ in unity_crossings(freq, loop_gain))


# NOISE

def _density(freq, density, name="density"):
    freq = _frequency(freq)
    density = _real_array(density, name)
    _same_length(("freq", freq), (name, density))
    if np.any(density < 0):
        raise ValueError(f"{name} is negative at some frequency")
    return freq, density


def density_at(freq, density, at_hz):
    """Noise density at at_hz, interpolated as a power law between points."""
    freq, density = _density(freq, density)
    if not freq[0] <= at_hz <= freq[-1]:
        raise ValueError(f"at_hz={at_hz:g} is outside the sweep {freq[0]:g}..{freq[-1]:g} Hz")
    if np.any(density == 0):
        return float(np.interp(np.log10(at_hz), np.log10(freq), density))
    return float(10 ** np.interp(np.log10(at_hz), np.log10(freq), np.log10(density)))


def integrated_rms(freq, density, f_low, f_high):
    """RMS of a noise density (per root hertz) from f_low to f_high.

    The power density is taken as a power law between points, which is exact
    for white and 1/f noise and is what ngspice's own integration assumes.
    """
    freq, density = _density(freq, density)
    if not freq[0] <= f_low < f_high <= freq[-1]:
        raise ValueError(f"band {f_low:g}..{f_high:g} Hz is not inside the sweep {freq[0]:g}..{freq[-1]:g} Hz")
    inside = (freq > f_low) & (freq < f_high)
    edges = np.array([density_at(freq, density, f_low), density_at(freq, density, f_high)])
    freq = np.concatenate(([f_low], freq[inside], [f_high]))
    power = np.concatenate(([edges[0]], density[inside], [edges[1]])) ** 2

    total = 0.0
    for f1, f2, p1, p2 in zip(freq[:-1], freq[1:], power[:-1], power[1:]):
        if p1 == 0 or p2 == 0:
            total += 0.5 * (p1 + p2) * (f2 - f1)
            continue
        slope = np.log(p2 / p1) / np.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += p1 * f1 * np.log(f2 / f1)
        else:
            total += p1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return float(np.sqrt(total))
