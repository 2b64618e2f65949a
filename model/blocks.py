"""Parameters of the error model from the records of the block deck (benches/model.sp).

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
        curves.append((vout.tolist(), vx.tolist()))
    return curves


def thresholds(folder, sharing_folder):
    """Each comparator's threshold at its held sample: the input at which its preamplifier's output
    difference crosses zero, rising, in the dc sweep, divided by the charge-sharing ratio that scales
    the held sample onto the preamplifier gates, measured on one more comparator of the same cell."""
    folder = pathlib.Path(folder)
    data = read(folder / "thresholds.dat", 10)
    held, shared = phasors(pathlib.Path(sharing_folder) / "sharing.dat", 2)
    sharing = abs(shared / held)
    if not 0.2 < sharing < 1:
        raise RecordError(f"charge-sharing ratio {sharing:.3f} outside 0.2 to 1")
    vin = data[:, 0]
    found = []
    for k in range(1, 10):
        v = data[:, k]
        edges = np.flatnonzero((v[:-1] <= 0) & (v[1:] > 0))
        if edges.size == 0 and (np.all(v < 0) or np.all(v > 0)):
            # no trip inside the sweep, which spans more than any held sample: the sweep's end
            at_gates = vin[-1] if v[0] < 0 else vin[0]
        elif edges.size != 1:
            raise RecordError(f"thresholds.dat column {k}: {edges.size} rising zero crossings, need one")
        else:
            j = edges[0]
            at_gates = vin[j] - v[j] * (vin[j + 1] - vin[j]) / (v[j + 1] - v[j])
        found.append(float(at_gates / sharing))
    return found


def noise(path):
    text = pathlib.Path(path).read_text() if pathlib.Path(path).exists() else ""
    for line in text.splitlines():
        if line.strip().startswith("onoise_total"):
            return float(line.split("=")[1])
    raise RecordError(f"{pathlib.Path(path).name}: no onoise_total")


def parameters(folder, comparators, sharing, temperature_c):
    """The model's parameters of one draw from the records of the stage, comparator and sharing decks."""
    folder = pathlib.Path(folder)
    vref = float(read(folder / "ota_low.dat", 2 + 2 * STAGE_NODES)[0, 1])
    channel_ratios = {channel: ratios(phasors(folder / f"dac_{channel}.dat", 12),
                                      phasors(folder / f"out_{channel}.dat", 6))
                      for channel in pipeline.CHANNELS}
    curves = amplifier_curves(folder / "ota_low.dat", folder / "ota_high.dat")
    found = thresholds(comparators, sharing)
    stages = []
    for k in range(STAGE_NODES):
        vout, vx = curves[k]
        stages.append({"thresholds": [found[2 * k + 1], found[2 * k]],
                       "ota_vout": vout, "ota_vx": vx,
                       "noise_out_v": noise(folder / f"noise{k + 1}.txt"),
                       "channels": {channel: channel_ratios[channel][k] for channel in pipeline.CHANNELS}})
    params = {"vref": vref, "temperature_k": temperature_c + 273.15, "stages": stages,
              "flash": {"thresholds": found[6:9]}}
    return pipeline.validate(params)
