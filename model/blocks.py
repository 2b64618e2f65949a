"""Parameters of the error model from the records of its block decks (benches/model.sp and
benches/model_comparators.sp).

The stage networks run at 10 kHz with the loop closed. Two excitations give the capacitor ratios.
With the reference driven (vdac), charge at the summing node gives

    S * vx1 - Cs * vdac + Cf * (vx1 - vout1) = 0

and with a current driven into the outputs

    S * vx2 + Cf * (vx2 - vout2) = 0

where S = Cs + Cp. So S / Cf = (vout2 - vx2) / vx2, Cs / Cf = (S / Cf * vx1 + vx1 - vout1) / vdac,
and Ctot / Cf = S / Cf + 1.
"""

import pathlib

import numpy as np

from model import pipeline

FREQUENCY = 10e3
STAGE_NODES = 3


class RecordError(ValueError):
    pass


def read(path, columns=None):
    """wrdata with vector names: one row a point, complex vectors as real and imaginary columns."""
    path = pathlib.Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise RecordError(f"{path.name}: unreadable ({error})") from None
    if len(lines) < 2:
        raise RecordError(f"{path.name}: no data")
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise RecordError(f"{path.name}: unparsed line ({error})") from None
    if data.ndim != 2 or (columns is not None and data.shape[1] != columns):
        raise RecordError(f"{path.name}: expected {columns} columns, got {data.shape}")
    if not np.all(np.isfinite(data)):
        raise RecordError(f"{path.name}: holds NaN or infinite values")
    return data


def phasors(path, count):
    """Complex values of one ac point: frequency column, then real and imaginary of each vector."""
    data = read(path, 1 + 2 * count)
    if data.shape[0] != 1 or abs(data[0, 0] - FREQUENCY) > 1:
        raise RecordError(f"{pathlib.Path(path).name}: expected one point at {FREQUENCY:g} Hz")
    row = data[0, 1:]
    return row[0::2] + 1j * row[1::2]


def ratios(dac, out):
    """Cs / Cf, Ctot / Cf and Cs of each stage from the two ac records of one channel."""
    stages = []
    for k in range(STAGE_NODES):
        vdac, vx1, vout1, iref = dac[4 * k: 4 * k + 4]
        vx2, vout2 = out[2 * k: 2 * k + 2]
        if abs(vx2) == 0 or abs(vdac) == 0:
            raise RecordError(f"stage {k + 1}: no response to the ac excitation")
        s_over_cf = ((vout2 - vx2) / vx2).real
        cs_over_cf = ((s_over_cf * vx1 + vx1 - vout1) / vdac).real
        # one side's reference current charges one Cs from half the differential step
        cs = abs(iref) / (2 * np.pi * FREQUENCY * abs(vdac - vx1) / 2)
        stages.append({"cs_over_cf": float(cs_over_cf), "ctot_over_cf": float(s_over_cf + 1),
                       "c_sample_f": float(cs * (1 + 1 / cs_over_cf))})
    return stages


def resample(x, y, step=0.01):
    """Cubic Hermite interpolation of a smooth curve onto a grid of the given step, with slopes from
    second-order differences, so that the servo sweep can take coarse steps."""
    fine = np.linspace(x[0], x[-1], int(round((x[-1] - x[0]) / step)) + 1)
    slope = np.gradient(y, x, edge_order=2)
    k = np.clip(np.searchsorted(x, fine, side="right") - 1, 0, x.size - 2)
    h = x[k + 1] - x[k]
    t = (fine - x[k]) / h
    return fine, ((2 * t**3 - 3 * t**2 + 1) * y[k] + (t**3 - 2 * t**2 + t) * h * slope[k]
                  + (3 * t**2 - 2 * t**3) * y[k + 1] + (t**3 - t**2) * h * slope[k + 1])


def amplifier_curves(low, high):
    """The OTA's static input against its output for each stage, from the two servo sweeps, each
    started at zero so that the servo stays on its working branch."""
    data = np.vstack([read(low, 2 + 2 * STAGE_NODES)[::-1], read(high, 2 + 2 * STAGE_NODES)[1:]])
    curves = []
    for k in range(STAGE_NODES):
        vout, vx = data[:, 2 + 2 * k], data[:, 3 + 2 * k]
        order = np.argsort(vout)
        vout, vx = vout[order], vx[order]
        if np.any(np.diff(vout) <= 0):
            raise RecordError(f"stage {k + 1}: output not rising along the servo sweep")
        vout, vx = resample(vout, vx)
        curves.append((vout.tolist(), vx.tolist()))
    return curves


COMPARATORS = 9
# servo swing in model_comparators.sp
SERVO_LIMIT = 0.35


def servo_inputs(path):
    """The servo's input of each comparator and what is left of the quantity that it nulls, at the
    record's last point (the full targets of a stepped record)."""
    data = read(path, 1 + 2 * COMPARATORS)
    return data[-1, 1:1 + COMPARATORS], data[-1, 1 + COMPARATORS:]


def gate_thresholds(folder, record="preamp_latch.dat"):
    """Each comparator's threshold at its preamplifier gates: the input that the servo found for
    preamplifier outputs that differ by the latch input pair's threshold difference (preamp.dat: for
    equal outputs). A servo at its limit means a preamplifier that does not trip within the swing,
    which is wider than any held sample, so the limit stands as the threshold."""
    crossing, left = servo_inputs(pathlib.Path(folder) / record)
    gates = []
    for k in range(COMPARATORS):
        if abs(left[k]) > 1e-3:
            if abs(crossing[k]) < 0.95 * SERVO_LIMIT:
                raise RecordError(f"{record} comparator {k + 1}: outputs {left[k] * 1e3:.2f} mV apart at the servo's point")
            gates.append(float(np.sign(crossing[k]) * SERVO_LIMIT))
        else:
            gates.append(float(crossing[k]))
    return gates


def latch_offsets(folder):
    """Each comparator's latch offset at its gates: its threshold with the latch less the preamplifier's own."""
    return [with_latch - alone for with_latch, alone in
            zip(gate_thresholds(folder), gate_thresholds(folder, "preamp.dat"))]


def sharing(folder):
    """Charge-sharing ratio of each comparator and channel: the held node's swing with its own connect
    switch closed over its swing with both open."""
    folder = pathlib.Path(folder)
    held = phasors(folder / "held.dat", 2 * COMPARATORS)
    ratios = {}
    for channel, shared, alone in (("i", phasors(folder / "shared_i.dat", COMPARATORS), held[:COMPARATORS]),
                                   ("q", phasors(folder / "shared_q.dat", COMPARATORS), held[COMPARATORS:])):
        if np.any(alone == 0):
            raise RecordError(f"held.dat: no response on channel {channel}")
        ratio = np.abs(shared / alone)
        if np.any((ratio <= 0.2) | (ratio >= 1)):
            raise RecordError(f"charge-sharing ratio of channel {channel} outside 0.2 to 1: {ratio.round(3).tolist()}")
        ratios[channel] = ratio.tolist()
    return ratios


def thresholds(folder):
    """Each comparator's threshold at the held sample of each channel: the threshold at the gates
    divided by that channel's charge-sharing ratio."""
    gates = gate_thresholds(folder)
    ratios = sharing(folder)
    return {channel: [at_gates / ratio for at_gates, ratio in zip(gates, ratios[channel])]
            for channel in pipeline.CHANNELS}


def noise(path):
    text = pathlib.Path(path).read_text() if pathlib.Path(path).exists() else ""
    for line in text.splitlines():
        if line.strip().startswith("onoise_total"):
            return float(line.split("=")[1])
    raise RecordError(f"{pathlib.Path(path).name}: no onoise_total")


def parameters(folder, comparators, temperature_c):
    """The model's parameters of one draw from the records of the stage and comparator decks."""
    folder = pathlib.Path(folder)
    vref = float(read(folder / "ota_low.dat", 2 + 2 * STAGE_NODES)[0, 1])
    channel_ratios = {channel: ratios(phasors(folder / f"dac_{channel}.dat", 12),
                                      phasors(folder / f"out_{channel}.dat", 6))
                      for channel in pipeline.CHANNELS}
    curves = amplifier_curves(folder / "ota_low.dat", folder / "ota_high.dat")
    found = thresholds(comparators)
    stages = []
    for k in range(STAGE_NODES):
        vout, vx = curves[k]
        stages.append({"thresholds": {channel: [found[channel][2 * k + 1], found[channel][2 * k]]
                                      for channel in pipeline.CHANNELS},
                       "ota_vout": vout, "ota_vx": vx,
                       "noise_out_v": noise(folder / f"noise{k + 1}.txt"),
                       "channels": {channel: channel_ratios[channel][k] for channel in pipeline.CHANNELS}})
    params = {"vref": vref, "temperature_k": temperature_c + 273.15, "stages": stages,
              "flash": {"thresholds": {channel: found[channel][6:9] for channel in pipeline.CHANNELS}}}
    return pipeline.validate(params)
