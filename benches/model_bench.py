#!/usr/bin/env python3
"""Model bench: transistor fits at this corner, then the behavioural loop's rows."""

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

# Transistor fits, at most three ngspice runs at a time
PARALLEL = 3
TEMPS = (-40.0, 27.0, 125.0)
KF_GUESS = 250e3
SLOPE_CODES = 16
END_WINDOW = (1.5e-9, 4e-9)
TDC_POINTS = 12
TDC_PARTS = 1
TDC_SWEEP = (-20e-12, 460e-12)
TDC_FIRST = 2
# The TDC's operating point does not converge at ff and -40 C, so its run starts from zero (uic) and
# settles in the reset cycle and the warm-up cycle before the first conversion.
TDC_LINE_BOUND = 3.0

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
    bank's ends at this temperature and the TDC fit, then the runs at the preset band, which need the ends."""
    sweep = np.array_split(np.linspace(*TDC_SWEEP, TDC_POINTS), TDC_PARTS)
    home = corner.temp
    if home not in TEMPS:
        raise MeasureError(f"the corner's temperature {home} C is not one of the table's {TEMPS}")

    ends = [pool.submit(blocks.band_end, corner, work / "band_ends" / f"coarse{code}", code, None, END_WINDOW, 128)
            for code in (0, fit.BANDS - 1)]
    tdc_jobs = [pool.submit(blocks.tdc_fit_part, corner, work / "tdc_fit" / f"part{k}", intervals, TDC_FIRST,
                            "buffer")
                for k, intervals in enumerate(sweep)]

    # preset band and the lock code estimate from the bank's ends
    (f_top, cpu_top), (f_bottom, cpu_bottom) = (job.result() for job in ends)
    ledger.add("band_ends", cpu_top + cpu_bottom)
    coarse = fit.pick_band_linear(f_top, f_bottom, F_TARGET)
    f_band = fit.band_inverse_squares(f_top, f_bottom)[coarse] ** -0.5
    guess = min(255 - SLOPE_CODES, max(SLOPE_CODES, 128 + round((f_band - F_TARGET) / KF_GUESS)))
    slope_jobs = slope_points(corner, work / "slope_fit", coarse, guess, pool)
    other = {temp: pool.submit(blocks.band_end, corner, work / "preset_band" / f"{temp:g}C", coarse, temp,
                               END_WINDOW, guess) for temp in TEMPS if temp != home}

    slope = slope_fit(slope_jobs, guess)
    ledger.add("slope_fit", slope["cpu"])
    anchors = {home: slope["f_mid"]}
    for temp, job in other.items():
        anchors[temp], cpu = job.result()
        ledger.add("preset_band", cpu)

    parts = [job.result() for job in tdc_jobs]
    tdc = blocks.tdc_fit(parts)
    ledger.add("tdc_fit", tdc["cpu"])
    tdc["line_error"] = fit.check_tdc_line(tdc["intervals"], tdc["codes"], tdc["step"], tdc["t0"], TDC_LINE_BOUND)

    kf = slope["kf"]
    fine = fit.fine_for(F_TARGET, slope["f_mid"], guess, kf)
    table = fit.band_tables(f_top, f_bottom, home, anchors, coarse, guess, kf, L_TANK)
    return {"home": home, "coarse": coarse, "fine": fine, "kf": kf, "f_mid": slope["f_mid"], "fine_fit": guess,
            "kf_residual": slope["kf_residual"], "band_residual": f_band_at_fit(f_top, f_bottom, coarse, guess, kf)
            - slope["f_mid"],
            "ends": (f_top, f_bottom), "anchors": anchors, "table": table, "tdc": tdc,
            "k": fit.loop_gain(kf, tdc["step"], REF_PERIOD, F_TARGET)}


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
    print("run preset_band: the same blocks at the preset band and fit code at the other two temperatures")
    for temp in sorted(fits["anchors"]):
        label = f"{temp:g}".replace("-", "m")
        print(f"f_fit_{label}c_ghz = {fits['anchors'][temp] * 1e-9:.5f}")
    print("run tdc_fit: transistor TDC with kit-cell drivers, decoded by rtl/tdc_decode.sv")
    tdc = fits["tdc"]
    print(f"tdc_step_ps = {tdc['step'] * 1e12:.3f}")
    print(f"tdc_t0_ps = {tdc['t0'] * 1e12:.2f}")
    print(f"tdc_line_error_steps = {tdc['line_error']:.2f}")
    print(f"loop_gain_k = {fits['k']:.4f}")
    sys.stdout.flush()


# ---------------------------------------------------------------------------------------------
# Model runs

def setup_for(corner, fits, **changes):
    # The model here quantises on the fitted line, where the loop bench takes the measured transfer.
    # This fit drives DIV from a kit buffer, which reads 2 to 4 codes below DIV from the last divider
    # stage, so its points are not the chip's transfer, and bandwidth, peaking and jitter take the
    # mean step alone.
    tdc = fits["tdc"]
    step = tdc["step"] * 1e12
    setup = behavioural.LoopSetup(
        vdd=corner.vdd, temp=corner.temp, l_tank=L_TANK, kf=fits["kf"], f_kf=fits["f_mid"],
        table=fits["table"], coarse=fits["coarse"], fine=fits["fine"],
        step_ps=step, offset_ps=tdc["t0"] * 1e12 - step / 2, setpoint=SETPOINT)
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


def lock_run(corner, fits, work, gains):
    """From preset codes, gains and coarse steps, with a residual frequency error and +60 ps of phase error."""
    step_up, step_down = coarse_steps(fits)
    setup = setup_for(corner, fits, fine=fits["fine"] + RESIDUAL_FINE, start_error_ps=START_ERROR_PS,
                      stop=LOCK_STOP, alpha=gains["alpha"], rho=gains["rho"], step_up=step_up, step_down=step_down)
    trace, cycles, cpu = behavioural.run(setup, work, "model lock run: dco.va fitted here, pll_core from presets")
    ref, errors = behavioural.phase_errors(trace, setup)
    start = waves.crossings(trace["time"], trace["start"], setup.vdd / 2)
    if start.size != 1:
        raise MeasureError(f"START rose {start.size} times")
    np.savetxt(work / "phase_error_steps.txt", np.column_stack([ref, errors]), fmt="%.6e")
    lock = measure.lock_time(ref, errors, start[0])
    first = errors[ref >= start[0]][0]
    return {"lock_us": lock * 1e6, "start_steps": first, "steps": (step_up, step_down), "cpu": cpu}


def cold_run(corner, fits, work):
    setup = setup_for(corner, fits, cold=True, stop=COLD_STOP)
    trace, cycles, cpu = behavioural.run(setup, work, "model cold start: dco.va fitted here, pll_core from reset")
    return {"cycles": cycles, "cpu": cpu} | calibration(cycles)


def calibration(cycles):
    """Gains and K estimate the logic holds in its last logged cycle, which must be locked in tracking."""
    if cycles["state"][-1] != STATE_TRACK or not cycles["lock"][-1]:
        raise MeasureError(f"the cold start ends in state {int(cycles['state'][-1])}, lock {int(cycles['lock'][-1])}")
    return {"alpha": int(cycles["alpha"][-1]), "rho": int(cycles["rho"][-1]),
            "k_estimate": cycles["k_estimate"][-1] / K_ESTIMATE_SCALE,
            "tracking_us": measure.first_in_state(cycles, STATE_TRACK) * 1e6,
            "band": int(cycles["coarse"][-1])}


def ramp_run(corner, fits, work, forced=None):
    """Cold start at -40 C, then the ramp. forced holds tracking gains that replace the calibrated ones."""
    ramp_end = RAMP_START + RAMP_TIME
    points = [(RAMP_START, -40.0), (ramp_end, 125.0)]
    setup = setup_for(corner, fits, cold=True, temp=-40.0, temp_points=points, stop=ramp_end + RAMP_TAIL)
    if forced:
        setup.force_alpha, setup.force_rho = forced
    trace, cycles, cpu = behavioural.run(setup, work, "model ramp: cold start at -40 C, then -40 to 125 C in 50 us")
    at_ramp = np.nonzero(cycles["time_ns"] * 1e-9 <= RAMP_START)[0]
    if at_ramp.size == 0 or cycles["state"][at_ramp[-1]] != STATE_TRACK or not cycles["lock"][at_ramp[-1]]:
        raise MeasureError("the loop is not locked in tracking when the ramp starts")
    ref = waves.crossings(trace["time"], trace["ref"], setup.vdd / 2)
    ref = ref[(ref >= RAMP_START) & (ref <= ramp_end + RAMP_TAIL)]
    intervals = measure.sample(trace["time"], trace["interval"] * 1e-9, ref)
    np.savetxt(work / "interval_ps.txt", np.column_stack([ref, intervals * 1e12]), fmt="%.6e")
    during = cycles["time_ns"] * 1e-9 >= RAMP_START
    return {"slips": measure.count_slips(intervals, REF_PERIOD),
            "err_ps": measure.worst_error(intervals, setup.t_set) * 1e12,
            "coarse_moves": int(np.count_nonzero(np.diff(cycles["coarse"][during]))),
            "fine_range": (int(cycles["fine"][during].min()), int(cycles["fine"][during].max())), "cpu": cpu}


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

    # Device noise runs two decks of its own; the cap on ngspice processes holds them to three in all.
    # The lock run starts from the calibrated gains, so it follows the cold start.
    forced = None
    target = os.environ.get("MODEL_RAMP_BW_MHZ")
    if target:
        forced = guarded("forced gains", lambda: gains_for_bandwidth(fits["k"], float(target)), failures)
    with ThreadPoolExecutor(max_workers=4) as pool:
        cold_job = pool.submit(cold_run, corner, fits, work / "cold")
        ramp_job = pool.submit(ramp_run, corner, fits, work / "ramp", forced[0] if forced else None)
        noise_job = pool.submit(device_noise, corner, work / "noise")
        cold = guarded("cold start", cold_job.result, failures)
        gains = {"alpha": cold["alpha"], "rho": cold["rho"]} if cold else None
        lock_job = pool.submit(lock_run, corner, fits, work / "lock", gains) if gains else None
        lock = guarded("lock", lock_job.result, failures) if lock_job else None
        ramp = guarded("ramp", ramp_job.result, failures)
        sources = guarded("device noise", noise_job.result, failures)
    if sources:
        ledger.add("noise", sum(sources.get("cpu_s", {}).values()))
    for name, result in (("lock", lock), ("cold", cold), ("ramp", ramp)):
        if result:
            ledger.add(name, result["cpu"])

    if cold:
        print("run cold: dco.va fitted here, pll_core from reset (band search, acquire, gain and step calibration)")
        print(f"cold_band = {cold['band']}")
        print(f"cold_tracking_us = {cold['tracking_us']:.2f}")
        print(f"alpha_reg = {cold['alpha']}")
        print(f"rho_reg = {cold['rho']}")
        print(f"k_estimate = {cold['k_estimate']:.4f}")
        print(f"k_estimate_error_pct = {100 * (cold['k_estimate'] / fits['k'] - 1):.1f}")
        response = guarded("loop response", lambda: loop_figures(fits["k"], gains), failures)
        if response:
            print("loop response of the calibrated gains at the fitted K (z-domain, noise budget)")
            print(f"bw_mhz = {response[0]:.3f}")
            print(f"peaking_db = {response[1]:.3f}")
    if lock:
        print("run lock: dco.va fitted here, pll_core from presets (codes, calibrated gains, coarse steps), "
              "+60 ps and 8 fine LSB off")
        print(f"lock_us = {lock['lock_us']:.3f}")
        print(f"lock_start_err_steps = {lock['start_steps']:.2f}")
        print(f"preset_step_up = {lock['steps'][0]}")
        print(f"preset_step_down = {lock['steps'][1]}")
    if ramp:
        name = "ramp_forced" if forced else "ramp"
        print("run ramp: cold start at -40 C, then -40 to 125 C in 50 us"
              + (f", tracking gains forced to {forced[1]:.2f} MHz" if forced else ""))
        if forced:
            print(f"ramp_forced_bw_mhz = {forced[1]:.3f}")
            print(f"ramp_forced_alpha_reg = {forced[0][0]}")
            print(f"ramp_forced_rho_reg = {forced[0][1]}")
        print(f"{name}_slips = {ramp['slips']}")
        print(f"{name}_err_ps = {ramp['err_ps']:.2f}")
        print(f"{name}_coarse_moves = {ramp['coarse_moves']}")
        print(f"{name}_fine_min = {ramp['fine_range'][0]}")
        print(f"{name}_fine_max = {ramp['fine_range'][1]}")

    if gains and sources:
        noise = guarded("jitter", lambda: jitter(sources, fits, gains), failures)
        if noise:
            print("noise budget: device noise at this corner, TDC and DCO quantisation, reference (estimate)")
            print(f"jitter_ps = {noise['jitter_ps']:.3f}")
            for source, value in noise.get("by_source", {}).items():
                print(f"jitter_{source}_ps = {value:.3f}")
    else:
        failures.append("jitter")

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
    estimates = {"device noise (estimate)", "jitter (estimate)", "jitter"}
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
