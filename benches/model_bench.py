#!/usr/bin/env python3
"""Model bench: transistor fits at this corner, then the behavioural loop's rows."""

import math
import os
import resource
import sys
import time
import traceback
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path[0] = str(Path(__file__).resolve().parent.parent)

import numpy as np  # noqa: E402

from model import behavioural, blocks, decks, fit, measure, waves  # noqa: E402
from model.waves import MeasureError  # noqa: E402

F_TARGET = blocks.F_TARGET
L_TANK = blocks.L_TANK
REF_PERIOD = blocks.REF_PERIOD
SETPOINT = blocks.SETPOINT
LATENCY = blocks.LATENCY

# Transistor fits, at most two ngspice runs at a time, since the sign-off run starts this bench at three
# corners beside the loop bench's
PARALLEL = 2
TEMPS = (-40.0, 27.0, 125.0)
KF_GUESS = 250e3
SLOPE_CODES = 16
END_WINDOW = (1.5e-9, 4e-9)

# The TDC with DIV from the last divider stage, as in the loop: a sweep over the whole range for the line,
# then 3 ps steps over the setpoint's diagonal and the gain calibration's step (codes 26 to 38 at K = 13),
# placed from the first sweep and widened by a margin, with the intervals falling or rising in each
# transient (DIRECTIONS below), since some code edges there move with the conversions before them. The
# TDC's operating point does not converge at ff and -40 C, so each run starts from zero (uic) and settles
# in the reset and warm-up cycles before its first conversion.
TDC_SWEEP = (-20e-12, 620e-12)
TDC_POINTS = 16
TDC_PARTS = 2
TDC_FIRST = 3
TDC_LINE_BOUND = 3.0
DENSE_STEP = 3e-12
DENSE_PARTS = 4
DENSE_CODES = (SETPOINT - 4, SETPOINT + 8)
DENSE_MARGIN = 6e-12


def sweep_directions(text):
    """The directions of the dense sweep, from a comma list such as "rising,falling"."""
    directions = tuple(word.strip() for word in text.split(","))
    if not directions or any(word not in ("rising", "falling") for word in directions) or \
            len(set(directions)) != len(directions):
        raise MeasureError(f"sweep directions must be rising, falling or both, not {text!r}")
    return directions


# The sign-off run sweeps falling only: the second sweep costs 1000 to 1400 s of CPU a corner and would
# take CI past the hour. make model-directions sweeps both ways, and the loop rows are then judged on
# each transfer with the worse figure kept; for the bandwidth that is the one nearer to, or further
# past, an end of the specification's 0.6 to 2.0 MHz.
DIRECTIONS = sweep_directions(os.environ.get("MODEL_DIRECTIONS", "falling"))
BANDWIDTH_RANGE_MHZ = (0.6, 2.0)

# Model runs
RESIDUAL_FINE = 8
START_ERROR_PS = 60.0
LOCK_STOP = 6e-6
COLD_STOP = 100e-6
RAMP_START = 100e-6
RAMP_TIME = 50e-6
RAMP_TAIL = 2e-6
STATE_TRACK = 5
K_ESTIMATE_SCALE = 2048
RAMP_REFERENCE_CYCLES = 1000

# Bandwidth of the loop on the measured transfer: REF phase modulated by 25 ps at 16 tones from 50 kHz to
# 6 MHz, one after another in three runs from presets with the calibrated gains, and a white REF dither of
# half a mean code width rms so that the quantiser acts as a gain. Each tone settles for 500 cycles and is
# measured over 1000 cycles or two of its periods.
PM_FREQS = np.geomspace(50e3, 6e6, 16)
PM_AMPLITUDE = 25e-12
PM_RUNS = 3
PM_START = 8e-6
PM_SETTLE = 500
PM_CYCLES = 1000
PM_PERIODS = 2
PM_SEED = 1
PM_TAIL = 20e-9
DESIGN_ALPHA = 1.2
DESIGN_RHO = 0.0125



class Ledger:
    """CPU seconds of each part, from the runs' own rusage."""

    def __init__(self):
        self.parts = {}

    def add(self, name, cpu):
        self.parts[name] = self.parts.get(name, 0.0) + cpu

    def total(self):
        return sum(self.parts.values())


# ---------------------------------------------------------------------------------------------
# Transistor fits

def slope_points(corner, work, coarse, fine, pool):
    """f at the estimated lock code of the preset band and 16 codes either side, each from its own
    operating point. A 32-code step in one transient swings the frequency 13 MHz for a nanosecond and
    settles over about 3 ns, longer than the windows allow."""
    codes = (fine, fine - SLOPE_CODES, fine + SLOPE_CODES)
    return [pool.submit(blocks.band_end, corner, work / f"fine{code}", coarse, None, END_WINDOW, code)
            for code in codes]


def slope_fit(jobs, fine):
    (f_mid, cpu_mid), (f_low_code, cpu_low), (f_high_code, cpu_high) = (job.result() for job in jobs)
    kf = fit.fit_kf(f_low_code, f_high_code, fine - SLOPE_CODES, fine + SLOPE_CODES)
    return {"f_mid": f_mid, "kf": kf, "fine_fit": fine, "kf_residual": f_mid - 0.5 * (f_low_code + f_high_code),
            "cpu": cpu_mid + cpu_low + cpu_high}


def transistor_fits(corner, work, ledger, pool):
    """The pool runs one ngspice process a worker. Jobs are queued in the order they should start: the
    bank's ends and the TDC's first sweep, then the runs at the preset band, which need the ends, and the
    dense sweep, which needs the first sweep."""
    home = corner.temp
    if home not in TEMPS:
        raise MeasureError(f"the corner's temperature {home} C is not one of the table's {TEMPS}")

    ends = [pool.submit(blocks.band_end, corner, work / "band_ends" / f"coarse{code}", code, None, END_WINDOW, 128)
            for code in (0, fit.BANDS - 1)]
    first = np.linspace(*TDC_SWEEP, TDC_POINTS)
    first_jobs = [pool.submit(blocks.tdc_fit_part, corner, work / "tdc_fit" / f"part{k}", intervals, TDC_FIRST)
                  for k, intervals in enumerate(np.array_split(first, TDC_PARTS))]

    # preset band and the lock code estimate from the bank's ends
    (f_top, cpu_top), (f_bottom, cpu_bottom) = (job.result() for job in ends)
    ledger.add("band_ends", cpu_top + cpu_bottom)
    coarse = fit.pick_band_linear(f_top, f_bottom, F_TARGET)
    f_band = fit.band_inverse_squares(f_top, f_bottom)[coarse] ** -0.5
    guess = min(255 - SLOPE_CODES, max(SLOPE_CODES, 128 + round((f_band - F_TARGET) / KF_GUESS)))
    slope_jobs = slope_points(corner, work / "slope_fit", coarse, guess, pool)
    other = {temp: pool.submit(blocks.band_end, corner, work / "preset_band" / f"{temp:g}C", coarse, temp,
                               END_WINDOW, guess) for temp in TEMPS if temp != home}
    bit_jobs = [pool.submit(blocks.band_end, corner, work / "fine_bits" / f"bit{k}", coarse, None, END_WINDOW,
                            guess ^ (1 << k)) for k in range(8)]

    first_parts = [job.result() for job in first_jobs]
    tdc = blocks.tdc_fit(first_parts)
    ledger.add("tdc_fit", tdc["cpu"])
    tdc["line_error"] = fit.check_tdc_line(tdc["intervals"], tdc["codes"], tdc["step"], tdc["t0"], TDC_LINE_BOUND)
    requested = dense_intervals(first, first_parts, tdc["step"])
    dense_jobs = {direction: [pool.submit(blocks.tdc_fit_part, corner, work / f"transfer_{direction}" / f"dense{k}",
                                          intervals, TDC_FIRST)
                              for k, intervals in enumerate(dense_parts(requested, direction))]
                  for direction in DIRECTIONS}

    slope = slope_fit(slope_jobs, guess)
    ledger.add("slope_fit", slope["cpu"])
    anchors = {home: slope["f_mid"]}
    for temp, job in other.items():
        anchors[temp], cpu = job.result()
        ledger.add("preset_band", cpu)

    kf = slope["kf"]
    flipped = []
    for job in bit_jobs:
        freq, cpu = job.result()
        flipped.append(freq)
        ledger.add("fine_bits", cpu)
    on = [slope["f_mid"] if (guess >> k) & 1 else flipped[k] for k in range(8)]
    off = [flipped[k] if (guess >> k) & 1 else slope["f_mid"] for k in range(8)]
    weights = fit.bit_weights(on, off, kf, slope["f_mid"], L_TANK)

    transfers = {}
    for direction in DIRECTIONS:
        transfers[direction] = transfer_fit(tdc, first_parts, [job.result() for job in dense_jobs[direction]])
        ledger.add(f"transfer_{direction}", transfers[direction]["cpu"])

    fine = fit.fine_for(F_TARGET, slope["f_mid"], guess, kf)
    table = fit.band_tables(f_top, f_bottom, home, anchors, coarse, guess, kf, L_TANK, weights=weights)
    return {"home": home, "coarse": coarse, "fine": fine, "kf": kf, "f_mid": slope["f_mid"], "fine_fit": guess,
            "kf_residual": slope["kf_residual"], "band_residual": f_band_at_fit(f_top, f_bottom, coarse, guess, kf)
            - slope["f_mid"], "weights": weights,
            "ends": (f_top, f_bottom), "anchors": anchors, "table": table, "tdc": tdc, "transfers": transfers,
            "k": fit.loop_gain(kf, tdc["step"], REF_PERIOD, F_TARGET)}


def dense_intervals(requested, parts, step):
    """Intervals to ask for in the dense sweep: DENSE_STEP apart from DENSE_MARGIN below the first
    interval that the first sweep's transfer reads as DENSE_CODES[0] to DENSE_MARGIN above the last it
    reads as DENSE_CODES[1]. The stage and buffers move every interval by about the same amount, which
    the first sweep measures."""
    measured = np.concatenate([part["intervals"] for part in parts])
    codes = np.concatenate([part["codes"] for part in parts])
    shift = float(np.median(measured - requested))
    points = fit.tdc_transfer(measured, codes)
    grid = np.arange(measured.min(), measured.max(), 0.25e-12)
    position = np.array([fit.transfer_position(points, step, x) for x in grid])
    inside = grid[(position >= DENSE_CODES[0]) & (position < DENSE_CODES[1] + 1)]
    if inside.size == 0:
        raise MeasureError(f"the first sweep reads no code from {DENSE_CODES[0]} to {DENSE_CODES[1]}")
    return np.arange(inside[0] - DENSE_MARGIN, inside[-1] + DENSE_MARGIN, DENSE_STEP) - shift


def dense_parts(requested, direction):
    """The dense sweep's intervals in DENSE_PARTS transients of neighbouring intervals, each converting
    them rising or falling."""
    requested = np.sort(np.asarray(requested, dtype=float))
    parts = np.array_split(requested, DENSE_PARTS)
    if direction == "rising":
        return parts
    if direction == "falling":
        return [part[::-1] for part in reversed(parts)]
    raise MeasureError(f"no sweep direction {direction!r}")


def transfer_fit(tdc, first_parts, dense_parts):
    """The measured transfer for dco.va from both sweeps, and the lock point: the middle of the setpoint's
    code, or where the transfer steps past it when the code never appears. Past the points the transfer
    carries on at the first sweep's mean step."""
    parts = first_parts + dense_parts
    intervals, codes = fit.merge_repeats(np.concatenate([part["intervals"] for part in parts]),
                                         np.concatenate([part["codes"] for part in parts]))
    dense = np.concatenate([part["intervals"] for part in dense_parts])
    points = fit.dense_transfer(intervals, codes, 1.5 * DENSE_STEP)
    grid = np.arange(dense.min(), dense.max(), 0.05e-12)
    position = np.floor([fit.transfer_position(points, tdc["step"], x) for x in grid])
    at = grid[position == SETPOINT]
    if at.size == 0:
        past = grid[position > SETPOINT]
        if past.size == 0:
            raise MeasureError(f"the dense sweep never reaches code {SETPOINT}")
        lock = float(past[0])
    else:
        lock = float(at.mean())
    return {"points": points, "lock": lock, "conversions": int(intervals.size),
            "dense_range": (float(dense.min()), float(dense.max())),
            "cpu": sum(part["cpu"] for part in dense_parts)}


def f_band_at_fit(f_top, f_bottom, coarse, fine, kf):
    """The preset band's frequency at the fit code as the bank's ends alone predict it."""
    return fit.band_inverse_squares(f_top, f_bottom)[coarse] ** -0.5 - (fine - 128) * kf


def print_fits(fits):
    print("run band_ends: transistor DCO, coil, divider, output path, bias at coarse 0 and 63, fine 128")
    print(f"f_coarse0_ghz = {fits['ends'][0] * 1e-9:.4f}")
    print(f"f_coarse63_ghz = {fits['ends'][1] * 1e-9:.4f}")
    print("run slope_fit: the same blocks at the preset band, fine at the lock estimate and 16 codes either side, "
          "three transients")
    print(f"preset_coarse = {fits['coarse']}")
    print(f"fit_fine = {fits['fine_fit']}")
    print(f"f_fit_ghz = {fits['f_mid'] * 1e-9:.5f}")
    print(f"kf_khz = {fits['kf'] * 1e-3:.2f}")
    print(f"kf_curvature_khz = {fits['kf_residual'] * 1e-3:.1f}")
    print(f"band_interpolation_error_mhz = {fits['band_residual'] * 1e-6:.2f}")
    print(f"preset_fine = {fits['fine']}")
    print("run fine_bits: the same blocks at the preset band, the fit code with one fine bit flipped, eight "
          "transients; the weight of each bit in fine LSB and as a share of its binary weight")
    for k, weight in enumerate(fits["weights"]):
        print(f"fine_weight_f{k}_lsb = {weight:.3f}")
        print(f"fine_weight_f{k}_ratio = {weight / (1 << k):.4f}")
    print("run preset_band: the same blocks at the preset band and fit code at the other two temperatures")
    for temp in sorted(fits["anchors"]):
        label = f"{temp:g}".replace("-", "m")
        print(f"f_fit_{label}c_ghz = {fits['anchors'][temp] * 1e-9:.5f}")
    print("run tdc_fit: transistor TDC with kit-cell drivers, DIV from the last divider stage, 16 conversions over "
          "-20 to 620 ps, decoded by rtl/tdc_decode.sv")
    tdc = fits["tdc"]
    print(f"tdc_step_ps = {tdc['step'] * 1e12:.3f}")
    print(f"tdc_t0_ps = {tdc['t0'] * 1e12:.2f}")
    print(f"tdc_line_error_steps = {tdc['line_error']:.2f}")
    print(f"loop_gain_k = {fits['k']:.4f}")
    for direction in DIRECTIONS:
        transfer = fits["transfers"][direction]
        print(f"run transfer_{direction}: the same TDC at 3 ps steps over codes {DENSE_CODES[0]} to "
              f"{DENSE_CODES[1]}, intervals {direction} in each transient, with tdc_fit's conversions")
        print(f"transfer_{direction}_conversions = {transfer['conversions']}")
        print(f"transfer_{direction}_points = {len(transfer['points'])}")
        print(f"transfer_{direction}_dense_from_ps = {transfer['dense_range'][0] * 1e12:.1f}")
        print(f"transfer_{direction}_dense_to_ps = {transfer['dense_range'][1] * 1e12:.1f}")
        print(f"transfer_{direction}_lock_ps = {transfer['lock'] * 1e12:.1f}")
    sys.stdout.flush()


# ---------------------------------------------------------------------------------------------
# Model runs

def loop_setup(corner, fits, direction, **changes):
    """The loop on the TDC's measured transfer of one sweep direction, with the fitted line's step beyond
    its points and for the phase error in steps, and the fine bits at their measured weights."""
    tdc = fits["tdc"]
    transfer = fits["transfers"][direction]
    step = tdc["step"] * 1e12
    setup = behavioural.LoopSetup(
        vdd=corner.vdd, temp=corner.temp, l_tank=L_TANK, kf=fits["kf"], f_kf=fits["f_mid"],
        table=fits["table"], fine_weights=fits["weights"], coarse=fits["coarse"], fine=fits["fine"],
        step_ps=step, offset_ps=tdc["t0"] * 1e12 - step / 2, setpoint=SETPOINT,
        tdc_points=transfer["points"], lock_ps=transfer["lock"] * 1e12)
    for key, value in changes.items():
        setattr(setup, key, value)
    return setup


def coarse_steps(fits):
    """Preset coarse steps up and down from the preset band, in fine LSB with one fractional bit, from the
    model's own band table at this corner's temperature."""
    unit = fit.fine_unit(fits["kf"], fits["f_mid"], L_TANK)
    column = TEMPS.index(fits["home"])
    bands = [entry[column] for entry in fits["table"]]
    band = fits["coarse"]
    up = (bands[min(band + 1, fit.BANDS - 1)] - bands[band]) / unit
    down = (bands[band] - bands[max(band - 1, 0)]) / unit
    return [min(255, max(1, round(2 * step))) for step in (up, down)]


def lock_run(corner, fits, work, gains, direction):
    """From preset codes, gains and coarse steps, with a residual frequency error and +60 ps of phase error."""
    step_up, step_down = coarse_steps(fits)
    setup = loop_setup(corner, fits, direction, fine=fits["fine"] + RESIDUAL_FINE, start_error_ps=START_ERROR_PS,
                       stop=LOCK_STOP, alpha=gains["alpha"], rho=gains["rho"], step_up=step_up,
                       step_down=step_down)
    trace, cycles, cpu = behavioural.run(setup, work, f"model lock run, TDC transfer swept {direction}: dco.va "
                                         "fitted here, pll_core from presets")
    ref, errors = behavioural.phase_errors(trace, setup)
    start = waves.crossings(trace["time"], trace["start"], setup.vdd / 2)
    if start.size != 1:
        raise MeasureError(f"START rose {start.size} times")
    np.savetxt(work / "phase_error_steps.txt", np.column_stack([ref, errors]), fmt="%.6e")
    lock = measure.lock_time(ref, errors, start[0])
    first = errors[ref >= start[0]][0]
    return {"lock_us": lock * 1e6, "start_steps": first, "steps": (step_up, step_down), "cpu": cpu}


def cold_run(corner, fits, work, direction):
    setup = loop_setup(corner, fits, direction, cold=True, stop=COLD_STOP)
    trace, cycles, cpu = behavioural.run(setup, work, f"model cold start, TDC transfer swept {direction}: dco.va "
                                         "fitted here, pll_core from reset")
    return {"cycles": cycles, "cpu": cpu} | calibration(cycles)


def calibration(cycles):
    """Gains and K estimate the logic holds in its last logged cycle, which must be locked in tracking."""
    if cycles["state"][-1] != STATE_TRACK or not cycles["lock"][-1]:
        raise MeasureError(f"the cold start ends in state {int(cycles['state'][-1])}, lock {int(cycles['lock'][-1])}")
    return {"alpha": int(cycles["alpha"][-1]), "rho": int(cycles["rho"][-1]),
            "k_estimate": cycles["k_estimate"][-1] / K_ESTIMATE_SCALE,
            "tracking_us": measure.first_in_state(cycles, STATE_TRACK) * 1e6,
            "band": int(cycles["coarse"][-1])}


def ramp_run(corner, fits, work, direction, forced=None):
    """Cold start at -40 C, then the ramp, with the error from the mean interval over the
    RAMP_REFERENCE_CYCLES cycles before it, where the loop settled. forced holds tracking gains that
    replace the calibrated ones."""
    ramp_end = RAMP_START + RAMP_TIME
    points = [(RAMP_START, -40.0), (ramp_end, 125.0)]
    setup = loop_setup(corner, fits, direction, cold=True, temp=-40.0, temp_points=points, stop=ramp_end + RAMP_TAIL)
    if forced:
        setup.force_alpha, setup.force_rho = forced
    trace, cycles, cpu = behavioural.run(setup, work, f"model ramp, TDC transfer swept {direction}: cold start "
                                         "at -40 C, then -40 to 125 C in 50 us")
    at_ramp = np.nonzero(cycles["time_ns"] * 1e-9 <= RAMP_START)[0]
    if at_ramp.size == 0 or cycles["state"][at_ramp[-1]] != STATE_TRACK or not cycles["lock"][at_ramp[-1]]:
        raise MeasureError("the loop is not locked in tracking when the ramp starts")
    every_ref = waves.crossings(trace["time"], trace["ref"], setup.vdd / 2)
    ref = every_ref[(every_ref >= RAMP_START) & (every_ref <= ramp_end + RAMP_TAIL)]
    intervals = measure.sample(trace["time"], trace["interval"] * 1e-9, ref)
    np.savetxt(work / "interval_ps.txt", np.column_stack([ref, intervals * 1e12]), fmt="%.6e")
    before = every_ref[every_ref < RAMP_START][-RAMP_REFERENCE_CYCLES:]
    if before.size < RAMP_REFERENCE_CYCLES:
        raise MeasureError(f"only {before.size} REF cycles before the ramp")
    reference = float(np.mean(measure.sample(trace["time"], trace["interval"] * 1e-9, before)))
    during = cycles["time_ns"] * 1e-9 >= RAMP_START
    return {"slips": measure.count_slips(intervals, REF_PERIOD),
            "err_ps": measure.worst_error(intervals, reference) * 1e12, "reference_ps": reference * 1e12,
            "coarse_moves": int(np.count_nonzero(np.diff(cycles["coarse"][during]))),
            "fine_range": (int(cycles["fine"][during].min()), int(cycles["fine"][during].max())), "cpu": cpu}


def pm_plans():
    """The tones of each modulation run, longest first into the shortest run, each run in rising
    frequency."""
    plan = measure.tone_plan(PM_FREQS, REF_PERIOD, PM_SETTLE, PM_CYCLES, PM_PERIODS)
    runs = [[] for _ in range(PM_RUNS)]
    for tone in sorted(plan, key=lambda tone: -(tone[1] + tone[2])):
        min(runs, key=lambda run: sum(settle + cycles for _, settle, cycles in run)).append(tone)
    return [sorted(run) for run in runs]


def pm_run(corner, fits, work, direction, gains, tones, step, seed):
    """REF phase modulated by each tone in turn after PM_START, with the dither, from presets with the
    calibrated gains. Returns the gain of each tone from REF's phase to DIV's."""
    step_up, step_down = coarse_steps(fits)
    setup = loop_setup(corner, fits, direction, start_error_ps=0.0, alpha=gains["alpha"], rho=gains["rho"],
                       step_up=step_up, step_down=step_down)
    first = math.ceil((PM_START - behavioural.REF_CROSS) / REF_PERIOD)
    total = sum(settle + cycles for _, settle, cycles in tones)
    edges = behavioural.REF_CROSS + REF_PERIOD * (first + np.arange(total))
    dither = np.random.default_rng(seed).normal(0.0, step / 2, total)
    shift = dither.copy()
    windows = []
    at = 0
    for freq, settle, cycles in tones:
        span = slice(at, at + settle + cycles)
        shift[span] += PM_AMPLITUDE * np.sin(2 * math.pi * freq * (edges[span] - edges[at]))
        windows.append((freq, edges[at], at + settle, at + settle + cycles))
        at += settle + cycles

    # each value holds from half a cycle before its REF edge, after a 0.5 ns ramp
    points = []
    for edge, value in zip(edges, shift):
        change = edge - REF_PERIOD / 2
        points += [(change - 0.25e-9, points[-1][1] if points else 0.0), (change + 0.25e-9, value * 1e9)]
    setup.shift_points = points
    setup.stop = edges[-1] + PM_TAIL
    trace, _, cpu = behavioural.run(setup, work, f"model phase modulation, TDC transfer swept {direction}: dco.va "
                                    "fitted here, pll_core from presets with the calibrated gains, REF phase "
                                    "modulated")
    ref = waves.crossings(trace["time"], trace["ref"], setup.vdd / 2)
    ref = ref[ref >= edges[0] - REF_PERIOD / 4][:total]
    if ref.size != total or np.max(np.abs(ref - edges)) > REF_PERIOD / 4:
        raise MeasureError("the REF edges of the modulation run are not where the plan puts them")
    applied = measure.sample(trace["time"], trace["shift"] * 1e-9, ref)
    if np.max(np.abs(applied - shift)) > 1e-15:
        raise MeasureError("the REF phase in the run differs from the plan")
    output = applied - measure.sample(trace["time"], trace["interval"] * 1e-9, ref)
    gains_out = []
    for freq, start, low, high in windows:
        gains_out.append(measure.tone_gain(ref[low:high], output[low:high], freq, PM_AMPLITUDE, start))
    return {"tones": [window[0] for window in windows], "gains": gains_out, "cpu": cpu}


def pm_submit(corner, fits, work, direction, gains, pool):
    """The modulation runs of one direction, queued."""
    step = fits["tdc"]["step"]
    return [pool.submit(pm_run, corner, fits, work / f"run{k}", direction, gains, tones, step, PM_SEED + k)
            for k, tones in enumerate(pm_plans())]


def pm_response(work, jobs):
    """Bandwidth and peaking of the loop from its measured response to the modulation runs."""
    results = [job.result() for job in jobs]
    tones = np.concatenate([result["tones"] for result in results])
    response = np.concatenate([result["gains"] for result in results])
    order = np.argsort(tones)
    tones, response = tones[order], response[order]
    work.mkdir(parents=True, exist_ok=True)
    np.savetxt(work / "response.txt", np.column_stack([tones, np.abs(response), np.angle(response, deg=True)]),
               fmt="%.6e", header="tone (Hz), |H|, phase (degrees): REF phase to DIV phase")
    bandwidth, peaking = measure.bandwidth_peaking(tones, response)
    return {"bw_mhz": bandwidth * 1e-6, "peaking_db": peaking, "cpu": sum(result["cpu"] for result in results)}


def encode_gain(value):
    """{shift[7:4], mantissa[3:0]} nearest value, with the largest shift that keeps the mantissa in 4 bits."""
    best = None
    for shift in range(16):
        mantissa = round(value * 2 ** shift)
        if 1 <= mantissa <= 15:
            best = (shift << 4) | mantissa
    if best is None:
        raise MeasureError(f"gain {value} cannot be encoded")
    return best


def gains_for_bandwidth(k, target_mhz):
    """Tracking gains at the design ratio rho / alpha that put the bandwidth nearest the target at K."""
    budget = noise_budget()
    best = None
    for alpha in np.arange(0.2, 3.0, 0.025):
        pair = (encode_gain(alpha), encode_gain(alpha * DESIGN_RHO / DESIGN_ALPHA))
        bandwidth, peaking = budget.loop_response(k, LATENCY, *pair, 0, budget.RAMP_SHIFT)
        if np.isfinite(bandwidth) and peaking <= 1.5 and (best is None or abs(bandwidth - target_mhz) < best[0]):
            best = (abs(bandwidth - target_mhz), pair, bandwidth, peaking)
    if best is None:
        raise MeasureError(f"no gain pair gives {target_mhz} MHz at K = {k:.4f}")
    return best[1], best[2], best[3]


# ---------------------------------------------------------------------------------------------
# Noise budget and loop response

def noise_budget():
    try:
        from model import noise_budget as budget
    except ImportError as error:
        raise MeasureError(f"the noise budget is not in the tree: {error}") from error
    return budget


def loop_figures(k, gains):
    budget = noise_budget()
    return budget.loop_response(k, LATENCY, gains["alpha"], gains["rho"], gains.get("iir", 0), budget.RAMP_SHIFT)


def device_noise(corner, work):
    budget = noise_budget()
    work.mkdir(parents=True, exist_ok=True)
    return budget.device_noise(corner.header, corner.netlist, corner.vdd, corner.temp, work)


def jitter(sources, fits, gains):
    budget = noise_budget()
    return budget.budget(sources, fits["k"], fits["tdc"]["step"], fits["kf"], LATENCY, gains["alpha"], gains["rho"],
                         gains.get("iir", 0), ramp_shift=budget.RAMP_SHIFT)


# ---------------------------------------------------------------------------------------------

def guarded(label, job, failures):
    try:
        return job()
    except noise_budget().NoiseError:
        # a noise measurement that cannot be made, after its simulations ran
        print(f"{label} failed:", file=sys.stderr)
        traceback.print_exc()
        failures.append(f"{label} (estimate)")
        return None
    except Exception:
        print(f"{label} failed:", file=sys.stderr)
        traceback.print_exc()
        failures.append(label)
        return None


def run(corner):
    work = corner.dir
    ledger = Ledger()
    failures = []
    children_before = resource.getrusage(resource.RUSAGE_CHILDREN)

    decks.limit_ngspice(PARALLEL)
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        fits = transistor_fits(corner, work, ledger, pool)
    print_fits(fits)

    # Every model run waits for one of the ngspice slots; device noise runs two decks of its own
    # within the same cap. The lock and modulation runs start from the calibrated gains, so they follow
    # the cold start of their direction.
    forced = None
    target = os.environ.get("MODEL_RAMP_BW_MHZ")
    if target:
        forced = guarded("forced gains", lambda: gains_for_bandwidth(fits["k"], float(target)), failures)
    colds, gains, locks, ramps, pms, noises = {}, {}, {}, {}, {}, {}
    with ThreadPoolExecutor(max_workers=16) as pool:
        cold_jobs = {d: pool.submit(cold_run, corner, fits, work / f"cold_{d}", d) for d in DIRECTIONS}
        ramp_jobs = {d: pool.submit(ramp_run, corner, fits, work / f"ramp_{d}", d, forced[0] if forced else None)
                     for d in DIRECTIONS}
        noise_job = pool.submit(device_noise, corner, work / "noise")
        lock_jobs, pm_jobs = {}, {}
        for d in DIRECTIONS:
            colds[d] = guarded(f"cold start, {d}", cold_jobs[d].result, failures)
            gains[d] = {"alpha": colds[d]["alpha"], "rho": colds[d]["rho"]} if colds[d] else None
            if gains[d]:
                lock_jobs[d] = pool.submit(lock_run, corner, fits, work / f"lock_{d}", gains[d], d)
                pm_jobs[d] = pm_submit(corner, fits, work / f"modulation_{d}", d, gains[d], pool)
        for d in DIRECTIONS:
            pms[d] = (guarded(f"phase modulation, {d}", lambda: pm_response(work / f"modulation_{d}", pm_jobs[d]),
                              failures) if d in pm_jobs else None)
            locks[d] = guarded(f"lock, {d}", lock_jobs[d].result, failures) if d in lock_jobs else None
            ramps[d] = guarded(f"ramp, {d}", ramp_jobs[d].result, failures)
        sources = guarded("device noise", noise_job.result, failures)
    if sources:
        ledger.add("noise", sum(sources.get("cpu_s", {}).values()))
    for d in DIRECTIONS:
        for name, result in (("cold", colds[d]), ("lock", locks[d]), ("ramp", ramps[d]), ("modulation", pms[d])):
            if result:
                ledger.add(f"{name}_{d}", result["cpu"])

    step_up, step_down = coarse_steps(fits)
    print("preset coarse steps of the lock and modulation runs, from the model's band table, half fine LSB")
    print(f"preset_step_up = {step_up}")
    print(f"preset_step_down = {step_down}")
    for d in DIRECTIONS:
        cold, lock, ramp, pm = colds[d], locks[d], ramps[d], pms[d]
        transfer = fits["transfers"][d]
        if cold:
            print(f"run cold_{d}: dco.va fitted here on the transfer swept {d}, pll_core from reset (band search, "
                  "acquire, gain and step calibration)")
            print(f"cold_{d}_band = {cold['band']}")
            print(f"cold_{d}_tracking_us = {cold['tracking_us']:.2f}")
            print(f"alpha_reg_{d} = {cold['alpha']}")
            print(f"rho_reg_{d} = {cold['rho']}")
            print(f"k_estimate_{d} = {cold['k_estimate']:.4f}")
            print(f"k_estimate_{d}_error_pct = {100 * (cold['k_estimate'] / fits['k'] - 1):.1f}")
            response = guarded(f"loop response, {d}", lambda: loop_figures(fits["k"], gains[d]), failures)
            if response:
                print(f"loop response of the {d} sweep's calibrated gains at the fitted line's K (z-domain, "
                      "noise budget)")
                print(f"zdomain_bw_{d}_mhz = {response[0]:.3f}")
                print(f"zdomain_peaking_{d}_db = {response[1]:.3f}")
        if pm:
            print(f"run modulation_{d}: {PM_AMPLITUDE * 1e12:g} ps of REF phase at {PM_FREQS.size} tones from "
                  f"{PM_FREQS[0] * 1e-3:g} kHz to {PM_FREQS[-1] * 1e-6:g} MHz with a dither of half a mean step "
                  f"rms, presets with the {d} sweep's calibrated gains, DIV's answer by least squares")
            print(f"bw_{d}_mhz = {pm['bw_mhz']:.3f}")
            print(f"peaking_{d}_db = {pm['peaking_db']:.3f}")
        if lock:
            print(f"run lock_{d}: pll_core from presets (codes, calibrated gains, coarse steps), +60 ps and 8 fine "
                  "LSB off")
            print(f"lock_{d}_us = {lock['lock_us']:.3f}")
            print(f"lock_{d}_start_err_steps = {lock['start_steps']:.2f}")
        if ramp:
            name = f"ramp_forced_{d}" if forced else f"ramp_{d}"
            print(f"run ramp_{d}: cold start at -40 C, then -40 to 125 C in 50 us, error from the mean of the "
                  f"{RAMP_REFERENCE_CYCLES} cycles before it"
                  + (f", tracking gains forced to {forced[1]:.2f} MHz" if forced else ""))
            print(f"{name}_slips = {ramp['slips']}")
            print(f"{name}_err_ps = {ramp['err_ps']:.2f}")
            print(f"{name}_lock_offset_ps = {ramp['reference_ps'] - transfer['lock'] * 1e12:.2f}")
            print(f"{name}_coarse_moves = {ramp['coarse_moves']}")
            print(f"{name}_fine_min = {ramp['fine_range'][0]}")
            print(f"{name}_fine_max = {ramp['fine_range'][1]}")
        if gains[d] and sources:
            noises[d] = guarded(f"jitter, {d}", lambda: jitter(sources, fits, gains[d]), failures)
            if noises[d]:
                print(f"noise budget with the {d} sweep's calibrated gains: device noise at this corner, TDC and "
                      "DCO quantisation, reference (estimate)")
                print(f"jitter_{d}_ps = {noises[d]['jitter_ps']:.3f}")
                for source, value in noises[d].get("by_source", {}).items():
                    print(f"jitter_{d}_{source}_ps = {value:.3f}")
        else:
            noises[d] = None
    if forced:
        print(f"ramp_forced_bw_mhz = {forced[1]:.3f}")
        print(f"ramp_forced_alpha_reg = {forced[0][0]}")
        print(f"ramp_forced_rho_reg = {forced[0][1]}")

    # The rows' figures: the worse of the two directions, missing when either is. A row with a high limit
    # alone keeps the larger figure, whatever the limit, so 0 stands in for it.
    kept = [("bw_mhz", pms, "bw_mhz", BANDWIDTH_RANGE_MHZ), ("peaking_db", pms, "peaking_db", (None, 0.0)),
            ("lock_us", locks, "lock_us", (None, 0.0))]
    if not forced:
        kept += [("ramp_slips", ramps, "slips", (None, 0.0)), ("ramp_err_ps", ramps, "err_ps", (None, 0.0))]
    kept.append(("jitter_ps", noises, "jitter_ps", (None, 0.0)))
    print(f"the rows' figures, the worse of the {' and '.join(DIRECTIONS)} sweeps'" if len(DIRECTIONS) > 1
          else f"the rows' figures, from the {DIRECTIONS[0]} sweep")
    for name, results, key, (low, high) in kept:
        if not all(results[d] for d in DIRECTIONS):
            if name != "jitter_ps":
                failures.append(f"{name} of both sweeps")
            else:
                failures.append("jitter")
            continue
        values = [results[d][key] for d in DIRECTIONS]
        worst = values[measure.worse_of(values, low, high)]
        print(f"{name} = {worst:.3f}" if isinstance(worst, float) else f"{name} = {worst}")
    sys.stdout.flush()

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    spent = (children.ru_utime + children.ru_stime) - (children_before.ru_utime + children_before.ru_stime)
    for name, cpu in ledger.parts.items():
        print(f"cpu_{name}_s = {cpu:.1f}")
    # compiles and Icarus builds
    print(f"cpu_other_s = {spent - ledger.total():.1f}")
    print(f"cpu_total_s = {spent:.1f}")
    # At ff the kicks of the impulse-sensitivity run can leave a gap in the cycle. That voids the jitter
    # estimate but none of the other figures, so only a failed simulation or measurement elsewhere
    # makes the bench fail; a missing jitter_ps still fails its row wherever one applies.
    if failures:
        print(f"model bench: {', '.join(failures)} did not give figures", file=sys.stderr)
    estimates = {"device noise (estimate)", "jitter (estimate)", "jitter"} | {f"jitter, {d}" for d in DIRECTIONS}
    estimates |= {f"jitter, {d} (estimate)" for d in DIRECTIONS}
    return 1 if set(failures) - estimates else 0


def main():
    corner = blocks.Corner()
    started = time.time()
    try:
        status = run(corner)
    except Exception:
        traceback.print_exc()
        status = 1
    print(f"wall_s = {time.time() - started:.0f}", file=sys.stderr)
    return status


if __name__ == "__main__":
    sys.exit(main())
