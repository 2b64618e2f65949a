"""Error model of the two-channel pipeline: three 1.5-bit stages that share their amplifier and
comparators between I and Q, and a 2-bit flash.

Voltages are differential. A stage samples vin onto Cs and Cf, then flips Cf around its shared OTA
and connects Cs to D * vref. Charge at the summing node x gives

    Cf * vout = (Cs + Cf) * vin - Cs * D * vref + Ctot * vx(vout)

with Ctot = Cs + Cf + Cp, and vx(vout) the OTA's static input for an output vout, so that the finite
gain, its fall at the ends of the swing and the offset all come from one curve.

Each channel has its own comparator thresholds, because each comparator holds the two channels'
samples on their own capacitors, which share charge with its preamplifier gates in their own ratio.
"""

import dataclasses

import numpy as np

from model import measure

BOLTZMANN = 1.380649e-23
CHANNELS = ("i", "q")
STAGES = 3
WEIGHTS = (8, 4, 2)


class ParameterError(ValueError):
    pass


@dataclasses.dataclass
class Conversion:
    codes: np.ndarray
    decisions: np.ndarray   # samples x stages, D in {-1, 0, 1}
    high: np.ndarray        # samples x stages, comparator above its high threshold
    low: np.ndarray         # samples x stages, comparator below its low threshold
    flash: np.ndarray       # samples x 3, flash comparators at low, middle, high threshold


def _number(value, name, low, high):
    if value is None:
        raise ParameterError(f"{name}: missing")
    try:
        x = float(value)
    except (TypeError, ValueError):
        raise ParameterError(f"{name}: not a number ({value!r})") from None
    if not np.isfinite(x) or not low <= x <= high:
        raise ParameterError(f"{name}: {x:g} outside {low:g} to {high:g}")
    return x


def _field(table, key, name):
    if not isinstance(table, dict) or key not in table:
        raise ParameterError(f"{name}.{key}: missing")
    return table[key]


def validate(params):
    """Raise ParameterError for a missing or implausible parameter; return params."""
    vref = _number(_field(params, "vref", "params"), "vref", 0.2, 0.6)
    _number(_field(params, "temperature_k", "params"), "temperature_k", 200, 400)
    stages = _field(params, "stages", "params")
    if not isinstance(stages, list) or len(stages) != STAGES:
        raise ParameterError(f"stages: need {STAGES}")
    for k, stage in enumerate(stages, 1):
        name = f"stages[{k}]"
        for channel in CHANNELS:
            where = f"{name}.thresholds.{channel}"
            low, high = (_number(v, where, -2 * vref, 2 * vref)
                         for v in _field(_field(stage, "thresholds", name), channel, f"{name}.thresholds"))
            if low >= high:
                raise ParameterError(f"{where}: low {low:g} not below high {high:g}")
        vout = np.asarray(_field(stage, "ota_vout", name), dtype=float)
        vx = np.asarray(_field(stage, "ota_vx", name), dtype=float)
        if vout.ndim != 1 or vout.size < 2 or vout.shape != vx.shape:
            raise ParameterError(f"{name}.ota_vout, ota_vx: need two equal tables of two or more points")
        if not (np.all(np.isfinite(vout)) and np.all(np.isfinite(vx))) or np.any(np.diff(vout) <= 0):
            raise ParameterError(f"{name}.ota_vout: not finite and rising")
        if np.max(np.abs(vx)) > 0.2:
            raise ParameterError(f"{name}.ota_vx: above 0.2 V, so the amplifier is not working")
        _number(_field(stage, "noise_out_v", name), f"{name}.noise_out_v", 0, 0.05)
        channels = _field(stage, "channels", name)
        for channel in CHANNELS:
            cell = _field(channels, channel, name)
            where = f"{name}.{channel}"
            cs = _number(_field(cell, "cs_over_cf", where), f"{where}.cs_over_cf", 0.5, 2)
            _number(_field(cell, "ctot_over_cf", where), f"{where}.ctot_over_cf", 1 + cs, 10)
            _number(_field(cell, "c_sample_f", where), f"{where}.c_sample_f", 1e-15, 1e-11)
    flash = _field(_field(params, "flash", "params"), "thresholds", "flash")
    for channel in CHANNELS:
        where = f"flash.thresholds.{channel}"
        thresholds = [_number(v, where, -2 * vref, 2 * vref) for v in _field(flash, channel, "flash.thresholds")]
        if len(thresholds) != 3 or np.any(np.diff(thresholds) <= 0):
            raise ParameterError(f"{where}: need three rising thresholds")
    return params


def ideal(vref=0.4, temperature_k=300.0, c_sample_f=200e-15):
    """An ideal pipeline: exact 2:1 gain, infinite amplifier gain, exact thresholds."""
    cell = {"cs_over_cf": 1.0, "ctot_over_cf": 2.0, "c_sample_f": c_sample_f}
    stage = {"ota_vout": [-1.0, 1.0], "ota_vx": [0.0, 0.0], "noise_out_v": 0.0}
    return {"vref": vref, "temperature_k": temperature_k,
            "stages": [dict(stage, thresholds={c: [-vref / 4, vref / 4] for c in CHANNELS},
                            channels={c: dict(cell) for c in CHANNELS}) for _ in range(STAGES)],
            "flash": {"thresholds": {c: [-vref / 2, 0.0, vref / 2] for c in CHANNELS}}}


def residue(stage, channel, vin, decision, vref):
    """Solve the charge equation for vout, with the OTA's curve read by interpolation."""
    cell = stage["channels"][channel]
    cs, ctot = cell["cs_over_cf"], cell["ctot_over_cf"]
    vout = np.linspace(stage["ota_vout"][0], stage["ota_vout"][-1], 4001)
    vx = np.interp(vout, stage["ota_vout"], stage["ota_vx"])
    charge = vout - ctot * vx
    if np.any(np.diff(charge) <= 0):
        raise ParameterError("ota_vx: the charge equation has no single solution")
    return np.interp((1 + cs) * vin - cs * decision * vref, charge, vout)


def stage_gain(stage, channel, step=0.05):
    """Small-signal residue gain about mid-scale, finite amplifier gain included."""
    vout = residue(stage, channel, np.array([-step, step]), 0, 0.0)
    return float((vout[1] - vout[0]) / (2 * step))


def convert_channel(params, channel, vin, rng=None):
    """Codes of one channel, with kT/C and OTA noise drawn from rng when it is given."""
    vref = params["vref"]
    v = np.asarray(vin, dtype=float).copy()
    n = v.size
    high = np.zeros((n, STAGES), dtype=bool)
    low = np.zeros((n, STAGES), dtype=bool)
    decisions = np.zeros((n, STAGES), dtype=int)
    for k, stage in enumerate(params["stages"]):
        if rng is not None:
            sample = stage["channels"][channel]["c_sample_f"]
            v = v + np.sqrt(2 * BOLTZMANN * params["temperature_k"] / sample) * rng.standard_normal(n)
        high[:, k] = v > stage["thresholds"][channel][1]
        low[:, k] = v < stage["thresholds"][channel][0]
        decisions[:, k] = high[:, k].astype(int) - low[:, k].astype(int)
        v = residue(stage, channel, v, decisions[:, k], vref)
        if rng is not None:
            v = v + stage["noise_out_v"] * rng.standard_normal(n)
    flash = np.column_stack([v > threshold for threshold in params["flash"]["thresholds"][channel]])
    codes = sum(weight * (decisions[:, k] + 1) for k, weight in enumerate(WEIGHTS)) + flash.sum(axis=1)
    return Conversion(codes.astype(int), decisions, high, low, flash)


def test_inputs(n=128, cycles=13, dbfs=-1.0, vref=0.4):
    """The -1 dBFS coherent sine on I and its cosine on Q, at each channel's own sampling instants."""
    amplitude = vref * 10 ** (dbfs / 20)
    phase = 2 * np.pi * cycles * np.arange(n) / n
    return amplitude * np.sin(phase), amplitude * np.cos(phase)


def sine_at(instants, frequency, dbfs=-1.0, vref=0.4):
    """The test sine on I and its cosine on Q, read at each channel's own sampling instants (s)."""
    amplitude = vref * 10 ** (dbfs / 20)
    return {"i": amplitude * np.sin(2 * np.pi * frequency * np.asarray(instants["i"], dtype=float)),
            "q": amplitude * np.cos(2 * np.pi * frequency * np.asarray(instants["q"], dtype=float))}


def sndr_db(params, seed=None, full_scale=0.4, n=128, cycles=13, instants=None, period=40e-9):
    """SNDR of each channel for the test sine, its amplitude set from the nominal reference as in the
    transistor bench; noise is drawn only when a seed is given. With instants, each channel converts
    the sine at the times the transistor run sampled it instead of the ideal ones."""
    validate(params)
    rng = None if seed is None else np.random.default_rng(seed)
    if instants is None:
        vin = dict(zip(CHANNELS, test_inputs(n, cycles, vref=full_scale)))
    else:
        vin = sine_at(instants, cycles / (n * period), vref=full_scale)
    return {channel: measure.sndr_db(convert_channel(params, channel, vin[channel], rng).codes, cycles)
            for channel in CHANNELS}
