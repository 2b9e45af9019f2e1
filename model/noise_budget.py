#!/usr/bin/env python3
"""Noise budget of the locked loop: device noise of the DCO and bias, quantisation, reference and edges."""

import argparse
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

import control  # noqa: E402
import numpy as np  # noqa: E402
from scipy import optimize  # noqa: E402

F_REF = 125e6
T_REF = 1.0 / F_REF
N_DIV = 32
F_DCO = N_DIV * F_REF
BOLTZMANN = 1.380649e-23

# Design point of the loop after calibration
K_TARGET = 0.05
K_SPREAD = (0.85, 1.15)
K_SWEEP = (0.5, 1.0, 2.0)
LATENCY = 2.5
GAIN_P = 0x3A
GAIN_I = 0xAD

# Limits of the specification (bandwidth and peaking rows, jitter band)
BW_MIN_MHZ = 0.6
BW_MAX_MHZ = 2.0
PEAKING_MAX_DB = 1.5
JITTER_BAND = (10e3, 40e6)

# Assumed floor of the reference clock (not simulated)
REF_FLOOR_DBC = -150.0


class NoiseError(RuntimeError):
    pass


# ---------------------------------------------------------------------------------------------
# Loop in the z-domain

def gain_value(byte):
    """Register byte {shift[7:4], mantissa[3:0]} as m 2^-s."""
    return (byte & 0xF) * 2.0 ** -(byte >> 4)


def iir_shifts(byte):
    """Shift a of every active one-pole stage, stage 1 first."""
    fields = [(byte >> (2 * stage)) & 0x3 for stage in range(4)]
    return [a for a in fields if a]


def _poly_mul(a, b):
    return np.convolve(np.asarray(a, float), np.asarray(b, float))


def _padded(a, length):
    return np.concatenate([np.asarray(a, float), np.zeros(length - len(a))])


def open_loop(k, latency, gain_p, gain_i, iir):
    """Open-loop gain G as (numerator, denominator) in powers of z^-1, lowest first.

    The fine code of update n holds from n + latency to n + latency + 1 cycles, so the phase change over
    cycle m is a weighted sum of the two codes that cover it: a half cycle is the mean of two delays.
    """
    whole = int(math.floor(latency))
    part = latency - whole
    plant = np.zeros(whole + 3)
    plant[whole + 1] += k * (1.0 - part)
    plant[whole + 2] += k * part
    numerator = np.trim_zeros(plant, "b")
    denominator = np.array([1.0, -1.0])

    # PI section, type-II in tracking
    alpha, rho = gain_value(gain_p), gain_value(gain_i)
    if rho:
        numerator = _poly_mul(numerator, [alpha + rho, -alpha])
        denominator = _poly_mul(denominator, [1.0, -1.0])
    else:
        numerator = numerator * alpha

    # IIR stages
    for a in iir_shifts(iir):
        weight = 2.0 ** -a
        numerator = _poly_mul(numerator, [weight])
        denominator = _poly_mul(denominator, [1.0, -(1.0 - weight)])
    return numerator, denominator


def loop_system(k, latency, gain_p, gain_i, iir):
    """Open loop as a control TransferFunction sampled at the reference period."""
    numerator, denominator = open_loop(k, latency, gain_p, gain_i, iir)
    length = max(len(numerator), len(denominator))
    return control.tf(_padded(numerator, length), _padded(denominator, length), T_REF)


def characteristic(k, latency, gain_p, gain_i, iir):
    numerator, denominator = open_loop(k, latency, gain_p, gain_i, iir)
    length = max(len(numerator), len(denominator))
    return _padded(denominator, length) + _padded(numerator, length)


def closed_loop_poles(k, latency, gain_p, gain_i, iir):
    return np.roots(characteristic(k, latency, gain_p, gain_i, iir))


def open_loop_response(freq, k, latency, gain_p, gain_i, iir):
    numerator, denominator = open_loop(k, latency, gain_p, gain_i, iir)
    z_inv = np.exp(-2j * np.pi * np.asarray(freq, float) * T_REF)
    return np.polyval(numerator[::-1], z_inv) / np.polyval(denominator[::-1], z_inv)


def transfers(freq, k, latency, gain_p, gain_i, iir):
    """Closed-loop transfers at freq: H from the detector input (reference, TDC) to the output phase,
    E from the DCO's own phase to the output, and Q from a fine-code error to the output phase, per
    cycle's worth of that error's phase."""
    freq = np.asarray(freq, float)
    gain = open_loop_response(freq, k, latency, gain_p, gain_i, iir)
    whole = int(math.floor(latency))
    part = latency - whole
    z_inv = np.exp(-2j * np.pi * freq * T_REF)
    plant = k * z_inv ** (whole + 1) * ((1.0 - part) + part * z_inv) / (1.0 - z_inv)
    return {"H": gain / (1.0 + gain), "E": 1.0 / (1.0 + gain), "Q": -plant / k / (1.0 + gain)}


def is_stable(k, latency, gain_p, gain_i, iir):
    poles = closed_loop_poles(k, latency, gain_p, gain_i, iir)
    return bool(np.all(np.abs(poles) < 1.0 - 1e-9))


def loop_response(k, latency, gain_p, gain_i, iir):
    """-3 dB bandwidth (MHz) and peaking (dB) of the closed-loop phase transfer."""
    if not is_stable(k, latency, gain_p, gain_i, iir):
        return math.inf, math.inf

    def magnitude(freq):
        return abs(transfers(freq, k, latency, gain_p, gain_i, iir)["H"])

    freq = np.geomspace(1e3, F_REF / 2, 4000)
    response = np.abs(transfers(freq, k, latency, gain_p, gain_i, iir)["H"])
    peaking = 20 * math.log10(max(1.0, response.max()))
    peak = int(np.argmax(response))
    below = np.nonzero(response[peak:] < math.sqrt(0.5))[0]
    if below.size == 0:
        return math.inf, peaking
    upper = peak + below[0]
    corner = optimize.brentq(lambda f: magnitude(f) - math.sqrt(0.5), freq[upper - 1], freq[upper],
                             xtol=1.0)

    # refine the peak between grid points
    if 0 < peak < freq.size - 1:
        found = optimize.minimize_scalar(lambda f: -magnitude(f), bounds=(freq[peak - 1], freq[peak + 1]),
                                         method="bounded")
        peaking = max(peaking, 20 * math.log10(-found.fun))
    return corner / 1e6, peaking


# ---------------------------------------------------------------------------------------------
# IIR legal list

def iir_settings():
    return range(256)


def iir_table(latency=LATENCY, gain_p=GAIN_P, gain_i=GAIN_I, k=K_TARGET):
    """Bandwidth and peaking of every IIR setting at the sweep points and at both ends of the K spread."""
    factors = sorted(set(K_SWEEP) | set(K_SPREAD))
    rows = {}
    for setting in iir_settings():
        rows[setting] = {factor: loop_response(k * factor, latency, gain_p, gain_i, setting)
                         for factor in factors}
    return rows


def meets_limits(bw_mhz, peaking_db):
    return BW_MIN_MHZ <= bw_mhz <= BW_MAX_MHZ and peaking_db <= PEAKING_MAX_DB


def legal_settings(latency=LATENCY, gain_p=GAIN_P, gain_i=GAIN_I, k=K_TARGET, spread=K_SPREAD):
    """Settings that hold bandwidth and peaking over the K spread left after calibration. Both limits
    are checked on a grid over the spread, since the bandwidth is not monotonic in K once stages are
    on."""
    grid = np.linspace(spread[0], spread[1], 7)
    legal = []
    for setting in iir_settings():
        if all(meets_limits(*loop_response(k * factor, latency, gain_p, gain_i, setting)) for factor in grid):
            legal.append(setting)
    return legal


def legal_mask(settings):
    mask = 0
    for setting in settings:
        mask |= 1 << setting
    return mask


def stage_label(setting):
    shifts = sorted(iir_shifts(setting))
    if not shifts:
        return "none"
    counts = {a: shifts.count(a) for a in sorted(set(shifts))}
    words = {1: "one", 2: "two", 3: "three", 4: "four"}
    return ", ".join(f"{words[count]} at 2^-{a}" for a, count in counts.items())


# ---------------------------------------------------------------------------------------------
# Budget

def white_time_psd(sigma_s):
    """One-sided PSD (s^2/Hz) of white edge-time noise sampled once a reference cycle."""
    return 2.0 * sigma_s ** 2 / F_REF


def time_to_dbc(freq, time_psd):
    """Single-sideband phase noise at the DCO (dBc/Hz) of an edge-time PSD."""
    return 10 * np.log10(np.maximum((2 * np.pi * F_DCO) ** 2 * time_psd / 2.0, 1e-300))


def dbc_to_time(dbc):
    return 2.0 * 10 ** (np.asarray(dbc, float) / 10.0) / (2 * np.pi * F_DCO) ** 2


def integrate_jitter(freq, time_psd, band=JITTER_BAND):
    """rms jitter (s) of a one-sided edge-time PSD over band, trapezoids in log frequency."""
    freq = np.asarray(freq, float)
    inside = (freq >= band[0] * (1 - 1e-9)) & (freq <= band[1] * (1 + 1e-9))
    if inside.sum() < 2 or freq[inside][0] > band[0] * 1.001 or freq[inside][-1] < band[1] * 0.999:
        raise NoiseError("the frequency grid does not cover the jitter band")
    values = np.asarray(time_psd, float)[inside]
    if not np.all(np.isfinite(values)) or np.any(values < 0):
        raise NoiseError("a noise PSD is negative or not finite")
    log_f = np.log(freq[inside])
    return math.sqrt(np.trapezoid(values * freq[inside], log_f))


def budget_grid(points=400):
    return np.geomspace(JITTER_BAND[0], JITTER_BAND[1], points)


def budget(sources, k, step_s, kf_hz, latency, gain_p, gain_i, iir, freq=None):
    """Integrated jitter by source through the closed loop.

    sources: the dict of device_noise (or a hand-made one) with
      dco_dbc(freq) -> free-running DCO phase noise in dBc/Hz, device noise and bias FM together
      bias_dbc(freq) -> the part of it from the bias, for the split (optional)
      edge_jitter_s  -> white rms edge jitter of the divider and TDC, per reference cycle
    step_s is the TDC step D, kf_hz the fine gain; the reference floor is assumed.
    """
    if not is_stable(k, latency, gain_p, gain_i, iir):
        raise NoiseError(f"the loop is unstable at K = {k:.4g}")
    freq = budget_grid() if freq is None else np.asarray(freq, float)
    loop = transfers(freq, k, latency, gain_p, gain_i, iir)
    h2, e2, q2 = (np.abs(loop[name]) ** 2 for name in ("H", "E", "Q"))

    psd = {}
    psd["tdc_quantisation"] = white_time_psd(step_s / math.sqrt(12)) * h2
    psd["fine_quantisation"] = white_time_psd(kf_hz * T_REF / F_DCO / math.sqrt(12)) * q2
    ref_floor = 2 * 10 ** (REF_FLOOR_DBC / 10) / (2 * np.pi * F_REF) ** 2
    psd["reference"] = np.full_like(freq, ref_floor) * h2
    psd["divider_tdc"] = white_time_psd(sources["edge_jitter_s"]) * h2
    dco_total = dbc_to_time(sources["dco_dbc"](freq))
    bias = dbc_to_time(sources["bias_dbc"](freq)) if "bias_dbc" in sources else np.zeros_like(freq)
    psd["dco_device"] = np.maximum(dco_total - bias, 0.0) * e2
    psd["bias"] = bias * e2

    by_source = {name: integrate_jitter(freq, value) * 1e12 for name, value in psd.items()}
    total = math.sqrt(sum(value ** 2 for value in by_source.values()))
    return {"jitter_ps": total, "by_source": by_source, "freq": freq, "psd": psd,
            "kf_hz": kf_hz, "step_s": step_s, "k": k}
