"""Measurements on converter records: coherent-FFT SNDR, channel phase, wake-up time, channel gain."""

import numpy as np


class RecordError(ValueError):
    pass


def _record(values, name, length=None):
    try:
        x = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise RecordError(f"{name}: not a numeric record ({error})") from None
    if x.ndim != 1 or x.size == 0:
        raise RecordError(f"{name}: empty or not one-dimensional")
    if not np.all(np.isfinite(x)):
        raise RecordError(f"{name}: holds NaN or infinite values")
    if length is not None and x.size != length:
        raise RecordError(f"{name}: {x.size} values, expected {length}")
    return x


def tone(codes, cycles):
    """Spectrum of a coherent record: (signal power, noise and distortion power, phase in rad)."""
    x = _record(codes, "codes")
    n = x.size
    if n < 16 or n & (n - 1):
        raise RecordError(f"codes: {n} samples, need a power of two of at least 16")
    if not 0 < cycles < n // 2 or np.gcd(int(cycles), n) != 1:
        raise RecordError(f"cycles: {cycles} is not coprime with {n} inside the first Nyquist zone")
    spectrum = np.fft.rfft(x - x.mean()) / n
    power = 2 * np.abs(spectrum) ** 2
    power[0] = 0
    power[-1] /= 2
    signal = power[cycles]
    rest = power.sum() - signal
    if signal <= 0:
        raise RecordError("codes: no signal at the tone bin")
    return signal, rest, float(np.angle(spectrum[cycles]))


def sndr_db(codes, cycles):
    """SNDR of a coherent sine of `cycles` periods in the record, all other bins counted as error."""
    signal, rest, _ = tone(codes, cycles)
    if rest <= 0:
        return float("inf")
    return float(10 * np.log10(signal / rest))


def channel_skew_ns(codes_i, codes_q, cycles, period_ns):
    """Sampling skew of Q behind I from a sine on I and its cosine on Q.

    Q = cos leads I = sin by 90 degrees; a Q sample taken later by tau adds 2 pi f tau.
    A skew far from either side of zero means the channels or the pairing are wrong.
    """
    n = len(codes_i)
    _record(codes_q, "codes_q", n)
    _, _, phase_i = tone(codes_i, cycles)
    _, _, phase_q = tone(codes_q, cycles)
    lead = np.angle(np.exp(1j * (phase_q - phase_i - np.pi / 2)))
    frequency = cycles / (n * period_ns)
    return float(lead / (2 * np.pi * frequency))


def check_channels(codes_i, codes_q, cycles, period_ns, skew_ns, tolerance_ns):
    """Refuse a record whose tone phases show swapped channels or a wrong pairing."""
    skew = channel_skew_ns(codes_i, codes_q, cycles, period_ns)
    if abs(skew - skew_ns) > tolerance_ns:
        raise RecordError(f"channel phase gives a Q skew of {skew:.2f} ns, expected {skew_ns} ns: "
                          "I and Q swapped or wrongly paired")
    return skew


def crossing(t, v, level, rising, after=None):
    """First time that v crosses level in the given direction, linearly interpolated."""
    t = _record(t, "time")
    v = _record(v, "waveform", t.size)
    if np.any(np.diff(t) <= 0):
        raise RecordError("time: not strictly increasing")
    above = v > level
    edges = np.flatnonzero(above[1:] != above[:-1])
    for k in edges:
        if above[k + 1] != rising:
            continue
        if after is not None and t[k + 1] < after:
            continue
        fraction = (level - v[k]) / (v[k + 1] - v[k])
        return float(t[k] + fraction * (t[k + 1] - t[k]))
    raise RecordError(f"waveform never {'rises' if rising else 'falls'} through {level}")


def wake_us(t, pd, valid, vdd):
    """Time from pd falling to valid rising, in us, both read at vdd/2."""
    released = crossing(t, pd, vdd / 2, rising=False)
    ready = crossing(t, valid, vdd / 2, rising=True, after=released)
    return (ready - released) * 1e6


def ideal_code(vin, vref=0.4, bits=5):
    """Offset-binary code of a differential input; the span is 2 vref, so one LSB is 2 vref / 2**bits."""
    lsb = 2 * vref / 2 ** bits
    code = np.floor((np.asarray(vin, dtype=float) + vref) / lsb)
    return np.clip(code, 0, 2 ** bits - 1).astype(int)


def code_errors(codes, vin, vref=0.4, bits=5, tolerance=1):
    """Number of codes more than `tolerance` LSB from the ideal code of their sampled input."""
    codes = _record(codes, "codes")
    vin = _record(vin, "sampled input", codes.size)
    return int(np.count_nonzero(np.abs(codes - ideal_code(vin, vref, bits)) > tolerance))


def gain(vin, residue):
    """Least-squares slope of a residue against its DC input."""
    vin = _record(vin, "input")
    residue = _record(residue, "residue", vin.size)
    if vin.size < 2 or np.ptp(vin) == 0:
        raise RecordError("input: needs at least two distinct levels")
    slope, _ = np.polyfit(vin, residue, 1)
    return float(slope)


def gain_mismatch_pct(gain_i, gain_q):
    mean = (gain_i + gain_q) / 2
    if mean == 0:
        raise RecordError("gains: mean of zero")
    return float(100 * abs(gain_i - gain_q) / abs(mean))


def gain_and_coupling(mirrored, equal):
    """A channel's own gain and the slope it takes from the other channel, from its slopes with the
    other channel driven by the mirror of its levels and by the same levels."""
    for name, value in (("mirrored", mirrored), ("equal", equal)):
        if not np.isfinite(value):
            raise RecordError(f"{name} slope: not finite")
    return (mirrored + equal) / 2, (equal - mirrored) / 2


def channel_match(slopes):
    """Gain mismatch and I/Q coupling in percent of the mean gain, from each channel's slopes
    {"i": (mirrored, equal), "q": (mirrored, equal)}.

    The mismatch of the mirrored pattern alone is the gain mismatch less coupling_pct, and that of
    the equal pattern is the gain mismatch plus coupling_pct, both signed as I less Q.
    """
    try:
        (gain_i, coupling_i), (gain_q, coupling_q) = (gain_and_coupling(*slopes[ch]) for ch in "iq")
    except (KeyError, TypeError, ValueError) as error:
        raise RecordError(f"slopes: need a mirrored and an equal slope for i and q ({error})") from None
    mean = (gain_i + gain_q) / 2
    if mean == 0:
        raise RecordError("gains: mean of zero")
    return {"gain_mismatch_pct": gain_mismatch_pct(gain_i, gain_q),
            "signed_mismatch_pct": float(100 * (gain_i - gain_q) / mean),
            "coupling_pct": float(100 * (coupling_i - coupling_q) / mean),
            "coupling_i_pct": float(100 * coupling_i / mean),
            "coupling_q_pct": float(100 * coupling_q / mean),
            "gain_i": float(gain_i), "gain_q": float(gain_q)}


def worst(values, larger_is_worse=True):
    """Worst of named figures: (name, value)."""
    if not values:
        raise RecordError("no figures to pick from")
    pick = max if larger_is_worse else min
    name = pick(values, key=values.get)
    return name, values[name]
