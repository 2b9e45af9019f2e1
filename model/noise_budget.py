#!/usr/bin/env python3
"""Noise budget of the locked loop: device noise of the DCO and bias, quantisation, reference and edges."""

import argparse
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

import control  # noqa: E402
import numpy as np  # noqa: E402
from scipy import optimize  # noqa: E402

from model import noise_decks  # noqa: E402

F_REF = 125e6
T_REF = 1.0 / F_REF
N_DIV = 32
F_DCO = N_DIV * F_REF

# Design point of the loop after calibration
K_TARGET = 0.05
K_SPREAD = (0.85, 1.15)
K_SWEEP = (0.5, 1.0, 2.0)
LATENCY = 2.5
GAIN_P = 0x3A
GAIN_I = 0xAD
# drift_track's second accumulator in tracking, 2^-15 of the error a cycle
RAMP_SHIFT = 15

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

def loop_gain(step_s, kf_hz):
    """K in TDC steps per fine LSB: the DIV edge moves T_ref K_f / f0 a cycle for one LSB."""
    return T_REF * kf_hz / (F_DCO * step_s)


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


def _poly_add(a, b):
    length = max(len(a), len(b))
    return _padded(a, length) + _padded(b, length)


def open_loop(k, latency, gain_p, gain_i, iir, ramp_shift=None):
    """Open-loop gain G as (numerator, denominator) in powers of z^-1, lowest first.

    The fine code of update n holds from n + latency to n + latency + 1 cycles, so the phase change over
    cycle m is a weighted sum of the two codes that cover it: a half cycle is the mean of two delays.
    ramp_shift adds drift_track's second accumulator (tracking only, with gain_i set). It takes the raw
    error, not the IIR output, and reaches the output as 2^-ramp_shift z^-2 / (1 - z^-1)^2, since the
    integrator adds the rate registered at the update before.
    """
    if ramp_shift is not None and (isinstance(ramp_shift, bool) or not isinstance(ramp_shift, int)
                                   or not 0 < ramp_shift <= 24):
        raise NoiseError(f"ramp shift must be a whole number from 1 to 24, not {ramp_shift!r}")
    whole = int(math.floor(latency))
    part = latency - whole
    plant = np.zeros(whole + 3)
    plant[whole + 1] += k * (1.0 - part)
    plant[whole + 2] += k * part
    numerator = np.trim_zeros(plant, "b")
    denominator = np.array([1.0, -1.0])

    # PI section, type-II in tracking
    alpha, rho = gain_value(gain_p), gain_value(gain_i)
    filter_num = np.array([alpha + rho, -alpha]) if rho else np.array([alpha])
    pi_den = np.array([1.0, -1.0]) if rho else np.array([1.0])

    # IIR stages
    iir_den = np.array([1.0])
    for a in iir_shifts(iir):
        weight = 2.0 ** -a
        filter_num = _poly_mul(filter_num, [weight])
        iir_den = _poly_mul(iir_den, [1.0, -(1.0 - weight)])
    filter_den = _poly_mul(pi_den, iir_den)

    # Second accumulator beside the IIR and PI path, over the common denominator (1 - z^-1)^2 IIR
    if rho and ramp_shift is not None:
        ramp_num = _poly_mul([0.0, 0.0, 2.0 ** -ramp_shift], iir_den)
        filter_num = _poly_add(_poly_mul(filter_num, [1.0, -1.0]), ramp_num)
        filter_den = _poly_mul(filter_den, [1.0, -1.0])

    return _poly_mul(numerator, filter_num), _poly_mul(denominator, filter_den)


def loop_system(k, latency, gain_p, gain_i, iir, ramp_shift=None):
    """Open loop as a control TransferFunction sampled at the reference period."""
    numerator, denominator = open_loop(k, latency, gain_p, gain_i, iir, ramp_shift)
    length = max(len(numerator), len(denominator))
    return control.tf(_padded(numerator, length), _padded(denominator, length), T_REF)


def characteristic(k, latency, gain_p, gain_i, iir, ramp_shift=None):
    numerator, denominator = open_loop(k, latency, gain_p, gain_i, iir, ramp_shift)
    length = max(len(numerator), len(denominator))
    return _padded(denominator, length) + _padded(numerator, length)


def closed_loop_poles(k, latency, gain_p, gain_i, iir, ramp_shift=None):
    return control.poles(control.feedback(loop_system(k, latency, gain_p, gain_i, iir, ramp_shift), 1))


def open_loop_response(freq, k, latency, gain_p, gain_i, iir, ramp_shift=None):
    numerator, denominator = open_loop(k, latency, gain_p, gain_i, iir, ramp_shift)
    z_inv = np.exp(-2j * np.pi * np.asarray(freq, float) * T_REF)
    return np.polyval(numerator[::-1], z_inv) / np.polyval(denominator[::-1], z_inv)


def transfers(freq, k, latency, gain_p, gain_i, iir, ramp_shift=None):
    """Closed-loop transfers at freq: H from the detector input (reference, TDC) to the output phase,
    E from the DCO's own phase to the output, and Q from a fine-code error to the output phase, per
    cycle's worth of that error's phase."""
    freq = np.asarray(freq, float)
    gain = open_loop_response(freq, k, latency, gain_p, gain_i, iir, ramp_shift)
    whole = int(math.floor(latency))
    part = latency - whole
    z_inv = np.exp(-2j * np.pi * freq * T_REF)
    integrator = z_inv ** (whole + 1) * ((1.0 - part) + part * z_inv) / (1.0 - z_inv)
    return {"H": gain / (1.0 + gain), "E": 1.0 / (1.0 + gain), "Q": -integrator / (1.0 + gain)}


def is_stable(k, latency, gain_p, gain_i, iir, ramp_shift=None):
    poles = closed_loop_poles(k, latency, gain_p, gain_i, iir, ramp_shift)
    return bool(np.all(np.abs(poles) < 1.0 - 1e-9))


def loop_response(k, latency, gain_p, gain_i, iir, ramp_shift=None):
    """-3 dB bandwidth (MHz) and peaking (dB) of the closed-loop phase transfer."""
    if not is_stable(k, latency, gain_p, gain_i, iir, ramp_shift):
        return math.inf, math.inf

    def magnitude(freq):
        return abs(transfers(freq, k, latency, gain_p, gain_i, iir, ramp_shift)["H"])

    freq = np.geomspace(1e3, F_REF / 2, 4000)
    response = np.abs(transfers(freq, k, latency, gain_p, gain_i, iir, ramp_shift)["H"])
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


def meets_limits(bw_mhz, peaking_db):
    return BW_MIN_MHZ <= bw_mhz <= BW_MAX_MHZ and peaking_db <= PEAKING_MAX_DB


def legal_settings(latency=LATENCY, gain_p=GAIN_P, gain_i=GAIN_I, k=K_TARGET, spread=K_SPREAD):
    """Settings that hold bandwidth and peaking on a grid over the K spread left after calibration."""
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


def source_dbc(sources, name, freq):
    """A free-running phase noise of sources (dBc/Hz on sources["freq"]) at freq, log-log."""
    known = np.asarray(sources["freq"], float)
    values = np.asarray(sources[name], float)
    if known.shape != values.shape or known.size < 2 or not np.all(np.isfinite(values)):
        raise NoiseError(f"source {name} is not a finite spectrum on the source grid")
    if known[0] > freq[0] * 1.001 or known[-1] < freq[-1] * 0.999:
        raise NoiseError(f"source {name} does not cover {freq[0]:.3g} to {freq[-1]:.3g} Hz")
    return np.interp(np.log(freq), np.log(known), values)


def budget(sources, k, step_s, kf_hz, latency, gain_p, gain_i, iir, freq=None, ramp_shift=None):
    """Integrated jitter by source through the closed loop.

    sources holds the free-running DCO phase noise split into its device part (dco_dbc) and the bias
    FM (bias_dbc), both in dBc/Hz on sources["freq"], and edge_jitter_s, the white rms edge jitter of
    the divider and TDC once a reference cycle. step_s is the TDC step D and kf_hz the fine gain. The
    reference floor is assumed.
    """
    if not is_stable(k, latency, gain_p, gain_i, iir, ramp_shift):
        raise NoiseError(f"the loop is unstable at K = {k:.4g}")
    freq = budget_grid() if freq is None else np.asarray(freq, float)
    loop = transfers(freq, k, latency, gain_p, gain_i, iir, ramp_shift)
    h2, e2, q2 = (np.abs(loop[name]) ** 2 for name in ("H", "E", "Q"))

    psd = {}
    psd["tdc_quantisation"] = white_time_psd(step_s / math.sqrt(12)) * h2
    psd["fine_quantisation"] = white_time_psd(kf_hz * T_REF / F_DCO / math.sqrt(12)) * q2
    ref_floor = 2 * 10 ** (REF_FLOOR_DBC / 10) / (2 * np.pi * F_REF) ** 2
    psd["reference"] = np.full_like(freq, ref_floor) * h2
    psd["divider_tdc"] = white_time_psd(sources["edge_jitter_s"]) * h2
    psd["dco_device"] = dbc_to_time(source_dbc(sources, "dco_dbc", freq)) * e2
    psd["bias"] = dbc_to_time(source_dbc(sources, "bias_dbc", freq)) * e2

    by_source = {name: integrate_jitter(freq, value) * 1e12 for name, value in psd.items()}
    total = math.sqrt(sum(value ** 2 for value in by_source.values()))
    return {"jitter_ps": total, "by_source": by_source, "freq": freq, "psd": psd,
            "kf_hz": kf_hz, "step_s": step_s, "k": k}


# ---------------------------------------------------------------------------------------------
# Device noise from the transistor decks

BIAS_POINTS = 16
ISF_HARMONICS = 4
WHITE_REFERENCE = 40e6

# Stage delays an edge passes from the DCO to DIV (two CML latches, the converter, three TSPC stages
# at about two gates each) and through the TDC (start paths and about 200 ps of ring at the setpoint)
EDGE_STAGES = 20


class DeckCorner:
    """The parts of a signoff corner that the tank deck reads."""

    def __init__(self, header, netlist, vdd, temp):
        self.header = Path(header).resolve()
        self.netlist = Path(netlist).resolve()
        self.vdd = float(vdd)
        self.temp = float(temp)
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise NoiseError(f"corner file {path} is missing")
        text = self.header.read_text()
        found = [float(value) for value in re.findall(r"^\s*\.temp\s+([-+\d.eE]+)", text, flags=re.M)]
        if not found or abs(found[-1] - self.temp) > 0.5:
            raise NoiseError(f"the header sets .temp {found[-1] if found else 'nowhere'}, not {self.temp:g}")
        first = text.splitlines()[0].strip() if text.strip() else ""
        self.name = first[1:].strip() if first.startswith("*") and first[1:].strip() else self.header.parent.name


def fourier_fit(theta, values, harmonics):
    columns = [np.ones_like(theta)]
    for n in range(1, harmonics + 1):
        columns += [np.cos(n * theta), np.sin(n * theta)]
    matrix = np.stack(columns, axis=1)
    coefficients, *_ = np.linalg.lstsq(matrix, values, rcond=None)

    def evaluate(angle):
        angle = np.asarray(angle, float)
        result = np.full(angle.shape, coefficients[0])
        for n in range(1, harmonics + 1):
            result = result + coefficients[2 * n - 1] * np.cos(n * angle) + coefficients[2 * n] * np.sin(n * angle)
        return result

    return evaluate, matrix @ coefficients


def impulse_sensitivity(reference, kicked, times, charge):
    """Phase shift per charge (rad/C) of each kick into TP and its phase in the cycle, taken from the
    differential zero crossings of the kicked run against the reference run."""
    from model import waves

    rising_ref = waves.crossings(reference["time"], reference["tp"] - reference["tn"], 0.0)
    rising_kick = waves.crossings(kicked["time"], kicked["tp"] - kicked["tn"], 0.0)
    count = min(rising_ref.size, rising_kick.size)
    if count < 8 or abs(rising_ref.size - rising_kick.size) > 1:
        raise NoiseError(f"the tank runs have {rising_ref.size} and {rising_kick.size} cycles")
    rising_ref, rising_kick = rising_ref[:count], rising_kick[:count]
    settled = rising_ref[(rising_ref > times[0] - 2e-9) & (rising_ref < times[0])]
    period = float(np.median(np.diff(settled)))
    shift = rising_kick - rising_ref
    if np.max(np.abs(shift)) > 0.05 * period:
        raise NoiseError("the kicked run's crossings drift by more than 5 % of a cycle: kicks too large")

    theta, gamma = [], []
    for j, at in enumerate(times):
        before = np.searchsorted(rising_ref, at) - 1
        limit = times[j + 1] if j + 1 < len(times) else rising_ref[-1] + 1e-15
        after = np.searchsorted(rising_ref, limit) - 1
        if before < 1 or after <= before or before + 1 >= count:
            raise NoiseError(f"kick {j} at {at * 1e9:.3f} ns has no crossings on both sides")
        cycle = rising_ref[before + 1] - rising_ref[before]
        theta.append(2 * math.pi * (at - rising_ref[before]) / cycle)
        gamma.append(-2 * math.pi / period * (shift[after] - shift[before]) / charge)
    theta, gamma = np.array(theta), np.array(gamma)

    gaps = np.diff(np.sort(np.concatenate([theta, [theta.min() + 2 * math.pi]])))
    if gaps.max() > 2 * math.pi / 6:
        raise NoiseError(f"the kicks leave a gap of {math.degrees(gaps.max()):.0f} degrees in the cycle")
    model, fitted = fourier_fit(theta, gamma, ISF_HARMONICS)
    residual = math.sqrt(np.mean((gamma - fitted) ** 2))
    if residual > 0.3 * math.sqrt(np.mean(gamma ** 2)):
        raise NoiseError(f"the impulse sensitivity is not smooth over the cycle (fit residual {residual:.3g} rad/C)")
    return {"theta": theta, "gamma": gamma, "model": model, "period": period, "residual": residual,
            "crossings": rising_ref}


def bias_points(reference, rising, count):
    """Tank voltages at count evenly spaced phases of the last whole cycle of the reference run."""
    start, stop = rising[-2], rising[-1]
    theta = 2 * math.pi * np.arange(count) / count
    at = start + (stop - start) * theta / (2 * math.pi)
    v_tp = np.interp(at, reference["time"], reference["tp"])
    v_tn = np.interp(at, reference["time"], reference["tn"])
    return theta, list(zip(v_tp, v_tn))


def edge_slope(time, value, vdd):
    """Mean |dV/dt| at vdd / 2 over the edges of a trace."""
    above = value >= vdd / 2
    index = np.nonzero(above[:-1] != above[1:])[0]
    if index.size == 0:
        raise NoiseError("the switching inverter has no edge")
    slopes = np.abs(value[index + 1] - value[index]) / (time[index + 1] - time[index])
    return float(np.mean(slopes))


def spectral_derivative(values):
    count = len(values)
    spectrum = np.fft.rfft(values)
    harmonics = np.arange(spectrum.size)
    if count % 2 == 0:
        spectrum[-1] = 0.0
    return np.fft.irfft(1j * harmonics * spectrum, count)


def _log_interp(freq, known, values):
    return np.exp(np.interp(np.log(freq), np.log(known), np.log(np.maximum(values, 1e-300))))


def dco_spectra(isf, theta, noise, ac, ptat_psd, noise_freq, freq):
    """Free-running phase noise (dBc/Hz at freq) of the device noise and of the PTAT line.

    noise[b] holds the PSDs of the currents into TP (p), into TN (n) and of their sum (s) at bias
    point b; ac[b] the complex currents into TP and TN per volt on the PTAT line.
    """
    gamma_p = isf["model"](theta)
    gamma_n = isf["model"](theta + math.pi)
    omega0 = 2 * math.pi / isf["period"]

    # white part, with the correlation of TP and TN (the coil), taken at the carrier
    white = []
    for b in range(len(theta)):
        s_p, s_n, s_s = (_log_interp(omega0 / (2 * math.pi), noise_freq, noise[b][key]) for key in "pns")
        cross = 0.5 * (s_s - s_p - s_n)
        white.append(gamma_p[b] ** 2 * s_p + gamma_n[b] ** 2 * s_n + 2 * gamma_p[b] * gamma_n[b] * cross)
    white = float(np.mean(white))

    # flicker: the excess over the white level at baseband, weighted by the ISF's mean
    def upconverted(key, gamma):
        total = np.zeros_like(freq)
        for b in range(len(theta)):
            level = _log_interp(freq, noise_freq, noise[b][key])
            floor = _log_interp(WHITE_REFERENCE, noise_freq, noise[b][key])
            total += gamma[b] * np.sqrt(np.maximum(level - floor, 0.0))
        return (total / len(theta)) ** 2

    rate = white + upconverted("p", gamma_p) + upconverted("n", gamma_n)
    device_dbc = 10 * np.log10(rate / (2 * (2 * np.pi * freq) ** 2))

    # PTAT line: the varactor charge follows the cycle, so a slow PTAT step injects omega0 dC/dtheta
    c_p = np.array([value[0].imag for value in ac]) / (2 * math.pi * noise_decks.AC_FREQ)
    c_n = np.array([value[1].imag for value in ac]) / (2 * math.pi * noise_decks.AC_FREQ)
    shift = np.mean(gamma_p * omega0 * spectral_derivative(c_p) + gamma_n * omega0 * spectral_derivative(c_n))
    k_ptat = shift / (2 * math.pi)
    bias_dbc = 10 * np.log10(k_ptat ** 2 * _log_interp(freq, noise_freq, ptat_psd) / (2 * freq ** 2))
    return device_dbc, bias_dbc, {"white_rate": white, "k_ptat_hz_per_v": k_ptat}


def device_noise(header, netlist, vdd, temp, work):
    """Free-running DCO phase noise by source and the edge jitter estimate at one corner."""
    from concurrent.futures import ThreadPoolExecutor

    from model import blocks

    corner = DeckCorner(header, netlist, vdd, temp)
    work = Path(work).resolve()
    times = noise_decks.kick_times()
    cpu = {}

    def tank(name, charge):
        deck, stop = noise_decks.kick_deck(corner, times, charge)
        cpu[name] = blocks.simulate(work / name, deck, "tank")
        return blocks.load_run(work / name / "tank.raw", ["tp", "tn", "div"], stop)

    with ThreadPoolExecutor(max_workers=2) as pool:
        reference, kicked = pool.map(tank, ("tank_reference", "tank_kicked"), (0.0, noise_decks.KICK_CHARGE))
    isf = impulse_sensitivity(reference, kicked, times, noise_decks.KICK_CHARGE)
    theta, points = bias_points(reference, isf["crossings"], BIAS_POINTS)

    def run_deck(name, text):
        cpu[name] = blocks.simulate(work / name, text, name)

    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(run_deck, "bias_points", noise_decks.noise_deck(corner, points)),
                pool.submit(run_deck, "edge", noise_decks.edge_deck(corner))]
        for job in jobs:
            job.result()

    # bias-point outputs
    noise_freq = noise_decks.noise_points(noise_decks.NOISE_START, noise_decks.NOISE_STOP,
                                          noise_decks.NOISE_PER_DECADE)
    folder = work / "bias_points"
    noise, ac = [], []
    for b in range(len(points)):
        noise.append({key: noise_decks.read_spectrum(folder / f"noise_{b:02d}_{key}.txt", noise_freq)
                      for key in "pns"})
        columns = noise_decks.read_columns(folder / f"ac_{b:02d}.txt", 6)
        ac.append((complex(columns[0, 1], columns[0, 2]), complex(columns[0, 4], columns[0, 5])))
    ptat_psd = noise_decks.read_spectrum(folder / "noise_00_ptat.txt", noise_freq)
    nbias_psd = noise_decks.read_spectrum(folder / "noise_00_nbias.txt", noise_freq)

    freq = np.geomspace(1e3, 1e8, 251)
    device_dbc, bias_dbc, extra = dco_spectra(isf, theta, noise, ac, ptat_psd, noise_freq, freq)

    # edge jitter: noise at the trip point over the switching slope, once for every stage
    edge_freq = noise_decks.noise_points(noise_decks.EDGE_START, noise_decks.EDGE_STOP,
                                         noise_decks.EDGE_PER_DECADE)
    edge_psd = noise_decks.read_spectrum(work / "edge" / "edge_noise.txt", edge_freq)
    edge_volts = math.sqrt(np.trapezoid(edge_psd, edge_freq))
    switched = noise_decks.read_columns(work / "edge" / "edge_tran.txt", 2)
    slope = edge_slope(switched[:, 0], switched[:, 1], corner.vdd)
    stage_jitter = edge_volts / slope
    nbias_band = math.sqrt(np.trapezoid(_log_interp(budget_grid(), noise_freq, nbias_psd), budget_grid()))

    return {"corner": corner.name, "freq": freq, "dco_dbc": device_dbc, "bias_dbc": bias_dbc,
            "edge_jitter_s": math.sqrt(EDGE_STAGES) * stage_jitter, "stage_jitter_s": stage_jitter,
            "edge_noise_v": edge_volts, "edge_slope_v_per_s": slope, "f_dco_hz": 1.0 / isf["period"],
            "isf_theta": isf["theta"], "isf_rad_per_c": isf["gamma"], "isf_residual": isf["residual"],
            "nbias_uv_rms": nbias_band * 1e6, "cpu_s": cpu, **extra}


# ---------------------------------------------------------------------------------------------
# Report

def sweep_rows(latency=LATENCY, gain_p=GAIN_P, gain_i=GAIN_I, k=K_TARGET):
    """One row for each distinct set of stages (the order of stages does not change the loop)."""
    legal = set(legal_settings(latency, gain_p, gain_i, k))
    seen = {}
    for setting in iir_settings():
        key = tuple(sorted(iir_shifts(setting)))
        seen.setdefault(key, []).append(setting)
    rows = []
    for key, settings in sorted(seen.items(), key=lambda item: (len(item[0]), item[0])):
        setting = settings[0]
        points = {factor: loop_response(k * factor, latency, gain_p, gain_i, setting)
                  for factor in sorted(set(K_SWEEP) | set(K_SPREAD))}
        rows.append({"stages": stage_label(setting), "settings": settings, "points": points,
                     "legal": all(value in legal for value in settings)})
    return rows, sorted(legal)


def print_sweep(latency, gain_p, gain_i):
    rows, legal = sweep_rows(latency, gain_p, gain_i)
    factors = sorted(set(K_SWEEP) | set(K_SPREAD))
    print(f"IIR sweep: latency {latency:g} cycles, alpha 0x{gain_p:02x} = {gain_value(gain_p):g}, "
          f"rho 0x{gain_i:02x} = {gain_value(gain_i):.6g}, K = {K_TARGET:g} x factor")
    print("| stages on | settings | " + " | ".join(f"K x{f:g} (MHz / dB)" for f in factors) + " | legal |")
    print("|---|---|" + "---|" * len(factors) + "---|")

    def cell(value):
        bandwidth, peaking = value
        return "unstable" if math.isinf(peaking) else f"{bandwidth:.2f} / {peaking:.2f}"

    for row in rows:
        print(f"| {row['stages']} | {len(row['settings'])} | " + " | ".join(cell(row["points"][f]) for f in factors)
              + f" | {'yes' if row['legal'] else 'no'} |")
    mask = legal_mask(legal)
    print(f"IIR_LEGAL = 256'h{mask:x}  ({len(legal)} settings)")
    return legal


def plot_budget(result, sources, path, caption):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    freq = result["freq"]
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=80)
    labels = {"tdc_quantisation": "TDC quantisation", "fine_quantisation": "fine quantisation",
              "reference": "reference (assumed floor)", "divider_tdc": "divider and TDC (estimate)",
              "dco_device": "DCO devices", "bias": "bias (PTAT FM)"}
    total = np.zeros_like(freq)
    for name, label in labels.items():
        psd = result["psd"][name]
        total += psd
        axes.semilogx(freq, time_to_dbc(freq, psd), label=f"{label}: {result['by_source'][name]:.3f} ps")
    axes.semilogx(freq, time_to_dbc(freq, total), "k", linewidth=2, label=f"total: {result['jitter_ps']:.3f} ps")
    free = sources["freq"]
    keep = (free >= freq[0]) & (free <= freq[-1])
    axes.semilogx(free[keep], sources["dco_dbc"][keep], "k:", label="DCO devices, free-running")
    axes.set_xlabel("offset from 4 GHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_ylim(-170, -70)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, loc="lower left")
    axes.set_title("Locked phase noise by source, estimate", fontsize=10)
    figure.text(0.01, 0.01, caption, fontsize=6)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner-files", nargs=2, metavar=("HEADER", "NETLIST"))
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--temp", type=float, default=27.0)
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "noise")
    parser.add_argument("--step-ps", type=float, required=False, help="TDC step D at this corner")
    parser.add_argument("--kf-khz", type=float, required=False, help="fine gain K_f at this corner")
    parser.add_argument("--k", type=float, help="loop K; default T_ref K_f / (f0 D)")
    parser.add_argument("--latency", type=float, default=LATENCY)
    parser.add_argument("--alpha", type=lambda text: int(text, 0), default=GAIN_P)
    parser.add_argument("--rho", type=lambda text: int(text, 0), default=GAIN_I)
    parser.add_argument("--iir", type=lambda text: int(text, 0), default=0)
    parser.add_argument("--plot", type=Path)
    parser.add_argument("--sweep", action="store_true", help="print the IIR table and legal mask only")
    args = parser.parse_args(argv)

    if args.sweep:
        print_sweep(args.latency, args.alpha, args.rho)
        return 0
    if not args.corner_files or args.step_ps is None or args.kf_khz is None:
        parser.error("a budget needs --corner-files, --step-ps and --kf-khz")

    step, kf = args.step_ps * 1e-12, args.kf_khz * 1e3
    k = args.k if args.k is not None else loop_gain(step, kf)
    sources = device_noise(*args.corner_files, args.vdd, args.temp, args.work)
    result = budget(sources, k, step, kf, args.latency, args.alpha, args.rho, args.iir)
    bandwidth, peaking = loop_response(k, args.latency, args.alpha, args.rho, args.iir)

    cpu = sum(sources["cpu_s"].values())
    print(f"corner {sources['corner']} ({args.corner_files[0]}) at {args.vdd:g} V, {args.temp:g} C, schematic")
    print(f"loop: K {k:.4f}, D {args.step_ps:g} ps, K_f {args.kf_khz:g} kHz, latency {args.latency:g}, "
          f"alpha 0x{args.alpha:02x}, rho 0x{args.rho:02x}, IIR 0x{args.iir:02x}: "
          f"{bandwidth:.3f} MHz, {peaking:.3f} dB")
    print(f"DCO {sources['f_dco_hz'] / 1e9:.4f} GHz, ISF fit residual {sources['isf_residual']:.3g} rad/C, "
          f"PTAT gain {sources['k_ptat_hz_per_v'] / 1e6:.1f} MHz/V, NBIAS {sources['nbias_uv_rms']:.2f} uV rms in band")
    for offset in (1e4, 1e5, 1e6, 1e7):
        index = int(np.argmin(np.abs(sources["freq"] - offset)))
        print(f"free-running at {offset:.0e} Hz: devices {sources['dco_dbc'][index]:.1f} dBc/Hz, "
              f"bias {sources['bias_dbc'][index]:.1f} dBc/Hz")
    print(f"edge: {sources['edge_noise_v'] * 1e3:.3f} mV rms at the trip point, slope "
          f"{sources['edge_slope_v_per_s'] / 1e9:.2f} V/ns, {sources['stage_jitter_s'] * 1e15:.1f} fs a stage, "
          f"{EDGE_STAGES} stages {sources['edge_jitter_s'] * 1e15:.1f} fs")
    print("| source | jitter, 10 kHz to 40 MHz (ps rms) |")
    print("|---|---|")
    for name, value in result["by_source"].items():
        print(f"| {name} | {value:.3f} |")
    print(f"| rss | {result['jitter_ps']:.3f} |")
    print("ngspice CPU: " + ", ".join(f"{name} {value:.1f} s" for name, value in sources["cpu_s"].items())
          + f", total {cpu:.1f} s")
    calibrated = budget(sources, K_TARGET, step, kf, args.latency, args.alpha, args.rho, args.iir)
    print(f"with the gains scaled to K = {K_TARGET:g} (after calibration): "
          + ", ".join(f"{name} {value:.3f}" for name, value in calibrated["by_source"].items())
          + f", rss {calibrated['jitter_ps']:.3f} ps")
    print(f"jitter_ps {result['jitter_ps']:.4f}")

    if args.plot:
        caption = (f"Estimate from .noise at 16 bias points and {noise_decks.KICKS} charge kicks, "
                   f"noise_budget.py at {sources['corner']}, {args.vdd:g} V, {args.temp:g} C, schematic; "
                   f"K {k:.3f}, D {args.step_ps:g} ps, K_f {args.kf_khz:g} kHz, latency {args.latency:g}")
        plot_budget(result, sources, args.plot, caption)
    return 0


if __name__ == "__main__":
    sys.exit(main())
