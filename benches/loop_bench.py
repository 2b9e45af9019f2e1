#!/usr/bin/env python3
"""Loop bench: fits of the DCO and TDC at this corner, the settling run, ten cycles on transistors."""

import math
import sys
import time
import traceback
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path[0] = str(Path(__file__).resolve().parent.parent)

import numpy as np  # noqa: E402

from model import behavioural, decks, fit, waves  # noqa: E402
from model.blocks import (  # noqa: E402
    BENCHES, CIRCUITS, Corner, F_TARGET, LATENCY, LEVELS, LOGIC_DELAY, L_TANK, PHASE_STEP, REF_EDGE,
    REF_PERIOD, ROOT, SECH, SECL, SETPOINT, TANK_OPTIONS, XTRTOL, band_table, control_drivers,
    dco_fit, dco_scan, div_stage, head, load_run, logic_loads, raw_width, ref_source, simulate,
    stage_delays, supply, tdc_fit, tdc_fit_part, tdc_inputs_to_logic, tdc_nets)
from model.waves import MeasureError  # noqa: E402

# Loop set-up
ALPHA0 = 2.0
START_ERROR = 60e-12
START_STEPS_TRANSISTOR = 4
SETTLE_CYCLES = 80
LAST_CYCLES = 32
TRANSISTOR_CYCLES = 10

# Agreement of model and transistors: REF moves by the phase step from this cycle after acquire starts
STEP_CYCLE = 1
STEP_TOLERANCE = 20e-12
MODEL_STEP_CYCLES = 16
MODEL_STEP_STOP = 3e-6

# The step is PHASE_STEP or larger, so that the transistors' answer spans ANSWER_CODES codes. It is
# sized for ANSWER_MARGIN times that in the model, as the transistors' first correction has been 0.70
# of the model's at ss, and held PEAK_MARGIN codes below the TDC's top code.
ANSWER_CODES = 5
ANSWER_MARGIN = 1.4
TOP_CODE = 63
PEAK_MARGIN = 4

# Fast set-up clock of loop_harness.sv, which is done with it 23.5 ns after time zero
FAST_NS = 1.0
WAIT_REF = 1
SETUP_END = 24e-9

# TDC fit sweep of the REF-to-DIV interval, in parts that run side by side (each part starts with
# three cycles of reset and warm-up). The model quantises through these conversions, so the sweep
# reaches past the step's peak at ss (about 580 ps).
TDC_POINTS = 16
TDC_FIT_PARTS = 3
TDC_SWEEP = (-20e-12, 620e-12)

# ---------------------------------------------------------------------------------------------
# Settling run: behavioural DCO and dividers, everything else as built

def loop_logic(work, coarse_preset, fine_preset):
    sources = [BENCHES / "loop_harness.sv", decks.RTL / "farlock_logic.sv", decks.RTL / "tdc_decode.sv"]
    sources += [decks.RTL / name for name in decks.CORE_SOURCES]
    parameters = {"PRESET_COARSE": coarse_preset, "PRESET_FINE": fine_preset, "SETPOINT": SETPOINT,
                  "SECL": SECL, "SECH": SECH, "WAIT_REF": WAIT_REF, "FAST_NS": FAST_NS,
                  "ALPHA0": decks.ALPHA0, "ALPHA": decks.ALPHA, "RHO": decks.RHO}
    return decks.compile_logic(work / "logic", "loop", "loop_harness", sources, parameters)


def logic_outputs():
    nets = [f"c{k}_l" for k in reversed(range(6))] + [f"f{k}_l" for k in reversed(range(8))]
    nets += [f"secl{k}_l" for k in reversed(range(5))] + [f"sech{k}_l" for k in reversed(range(5))]
    nets += ["rstb_l", "div2_l", "lock", "start", "fault"]
    return nets


def settle(corner, work, scan, dco, tdc, t_set):
    tdc_sp = LEVELS / "tdc.sp"
    width = raw_width()
    vdd = corner.vdd
    ref_delay = 2e-9
    ref_pin = ref_delay + REF_EDGE / 2 + tdc["ref_buffer"]
    div_delay = ref_pin + t_set + START_ERROR - tdc["div_stage"]

    # dco.va divides by 16 to the last stage's clock, which then makes DIV as in the chip
    table = band_table(scan, dco)
    params = {"l_tank": L_TANK, "kf": dco["kf"], "f_kf": dco["f_mid"], "div_delay": div_delay,
              "div_edge": 16e-12, "f_ref": 2 / REF_PERIOD, "ratio": 16}
    vvp = loop_logic(work, dco["coarse"], dco["fine"])
    osdi = decks.compile_dco(work / "logic")
    to_logic, digital_in = tdc_inputs_to_logic(width)
    outputs = logic_outputs()
    digital_out = [f"d_{net}" for net in outputs]
    coarse = [f"c{k}" for k in range(6)]
    fine = [f"f{k}" for k in range(8)]
    drivers = [f"XDC{k} c{k} c{k}_l vdd 0 sg13g2_buf_1" for k in range(6)]
    drivers += [f"XDF{k} f{k} f{k}_l vdd 0 sg13g2_buf_1" for k in range(8)]
    stop = stop_time(ref_delay, SETTLE_CYCLES)

    title = "settling run: dco.va and the last divider stage with the transistor TDC, bias, drivers and farlock_logic"
    deck = f"""{head(corner, title, [tdc_sp])}

{supply(vdd)}
vtemp temp 0 {corner.temp}
{ref_source(ref_delay, vdd)}

* behavioural DCO and dividers, fitted at this corner, and the last stage as built
{decks.dco_model("dco_fit", params, [(c, c) for c in table])}
{decks.dco_instance("dco", "dco_fit", coarse, fine, "temp", "start", "ck_model", "freq", "vdd", "0")}
{chr(10).join(drivers)}
{div_stage("ck_model", vdd)}

* blocks as built
{decks.instance("TDC", tdc_sp, "tdc", tdc_nets(width))}
{logic_loads(width)}
{control_drivers()}
{decks.instance("BIAS", CIRCUITS / "bias_beta.sp", "bias_beta", {"VDD": "vdd", "VSS": "0", "PD": "0", "NBIAS": "nbias", "VCM": "vcm", "PTAT": "ptat"})}

{decks.bridges(vdd)}
{decks.cosim_model("loop_logic", vvp, LOGIC_DELAY)}
{to_logic}
alogic [{' '.join(digital_in)}] [{' '.join(digital_out)}] loop_logic
aout [{' '.join(digital_out)}] [{' '.join(outputs)}] to_analog

.options method=trap klu
.save v(ref) v(div) v(start) v(fault) v(freq) v(ck_model)
.control
tran 20p {stop:.6g} 0 20p uic
write settle.raw v(ref) v(div) v(start) v(fault) v(freq) v(ck_model)
quit 0
.endc
.end
"""
    cpu = simulate(work, deck, "settle", [osdi], xtrtol=XTRTOL)
    trace = load_run(work / "settle.raw", ["ref", "div", "start", "fault", "ck_model"], stop)
    check_setup(trace, vdd)
    first_div = waves.crossings(trace["time"], trace["div"], vdd / 2)[:4]
    stage_delays(waves.crossings(trace["time"], trace["ck_model"], vdd / 2)[:2 * first_div.size], first_div)
    errors = cycle_errors(trace, vdd, t_set, tdc["step"], SETTLE_CYCLES)
    start = waves.crossings(trace["time"], trace["start"], vdd / 2)[0]
    invalid = words_after(work, start)
    return {"errors": errors, "lock_err_steps": waves.worst_abs(errors, LAST_CYCLES), "invalid": invalid,
            "cpu": cpu}


def words_after(work, start):
    """TDC words the logic could not decode (and replaced by the previous code) after START."""
    try:
        lines = (work / "tdc_words.txt").read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read the TDC word log: {error}") from error
    return waves.invalid_words(lines, start * 1e9)


def handover_time(ref_delay):
    """The harness hands the logic to REF on the first REF falling edge after its set-up."""
    first_fall = ref_delay + REF_PERIOD / 2
    return first_fall + REF_PERIOD * max(0, -(-(SETUP_END - first_fall) // REF_PERIOD))


def acquire_time(ref_delay):
    """START rises WAIT_REF + 2 falling edges after the hand-over: the harness writes use_presets on
    the WAIT_REF + 1st, and the sequencer enters acquire on the next."""
    return handover_time(ref_delay) + (WAIT_REF + 2) * REF_PERIOD


def stop_time(ref_delay, cycles):
    """End of a loop run of `cycles` REF edges from the one before START, once the last cycle's code
    change can be seen."""
    return acquire_time(ref_delay) + (cycles - 1) * REF_PERIOD + 2e-9


def check_setup(trace, vdd):
    if np.max(trace["fault"]) > vdd / 2:
        raise MeasureError("the harness found the logic off its presets at the hand-over to REF")


def cycle_errors(trace, vdd, t_set, step, cycles):
    """Phase error in TDC steps for the first `cycles` REF edges after START."""
    level = vdd / 2
    start = waves.crossings(trace["time"], trace["start"], level)
    if start.size != 1:
        raise MeasureError(f"START rose {start.size} times")
    ref = waves.crossings(trace["time"], trace["ref"], level)
    ref = ref[ref > start[0] - REF_PERIOD][:cycles]
    if ref.size < cycles:
        raise MeasureError(f"only {ref.size} REF cycles after START, {cycles} needed")
    div = waves.crossings(trace["time"], trace["div"], level)
    intervals = waves.pair_intervals(ref, div, REF_PERIOD)
    return waves.phase_error_steps(intervals, t_set, step)


# ---------------------------------------------------------------------------------------------
# The model from the transistor run's start, without and with the step

def model_step_runs(corner, work, scan, dco, tdc, start_error, phase_step):
    """The transistor run's start in the model (dco.va fitted here, pll_core, the TDC code from the
    model's phase state through the fitted transfer), DIV start_error past the setpoint, without and
    with REF moved phase_step earlier from STEP_CYCLE on. Returns the intervals less the setpoint's
    over MODEL_STEP_CYCLES cycles from START for each, and the CPU."""
    table = band_table(scan, dco)
    step_ps = tdc["step"] * 1e12
    setup = behavioural.LoopSetup(
        vdd=corner.vdd, temp=corner.temp, l_tank=L_TANK, kf=dco["kf"], f_kf=dco["f_mid"],
        table=[(c, c) for c in table], coarse=dco["coarse"], fine=dco["fine"], step_ps=step_ps,
        offset_ps=tdc["t0"] * 1e12 - step_ps / 2, tdc_points=tdc["transfer"],
        setpoint=SETPOINT, start_error_ps=start_error * 1e12, stop=MODEL_STEP_STOP)

    def intervals(name):
        trace, _, cpu = behavioural.run(setup, work / name, f"model {name}: dco.va fitted here, pll_core from presets")
        start = waves.crossings(trace["time"], trace["start"], corner.vdd / 2)
        if start.size != 1:
            raise MeasureError(f"START rose {start.size} times in the model {name} run")
        ref, errors = behavioural.phase_errors(trace, setup)
        errors = errors[ref > start[0] - REF_PERIOD][:MODEL_STEP_CYCLES]
        if errors.size < MODEL_STEP_CYCLES:
            raise MeasureError(f"only {errors.size} REF cycles after START in the model {name} run")
        return errors * tdc["step"], start[0], cpu

    plain, start, cpu_plain = intervals("plain")
    at = start + STEP_CYCLE * REF_PERIOD
    setup.shift_points = [(at, 0.0), (at + REF_EDGE, phase_step * 1e9)]
    stepped, _, cpu_stepped = intervals("step")
    return {"plain": plain, "stepped": stepped, "cpu": cpu_plain + cpu_stepped}


def size_step(k, tdc_step):
    """REF's phase step and the model's answer to it in codes, from the type-I loop at the fitted K over
    the cycles from the landing to the last transistor cycle. A step that would peak too near the top
    code is cut back, and the transistors' answer then shows whether it still resolves."""
    landing = STEP_CYCLE + 1
    share = fit.type_one_answer(k, ALPHA0, LATENCY, TRANSISTOR_CYCLES - 1 - landing)
    codes = max(PHASE_STEP / tdc_step, ANSWER_MARGIN * ANSWER_CODES / share)
    codes = min(codes, TOP_CODE - PEAK_MARGIN - SETPOINT - START_STEPS_TRANSISTOR)
    return codes * tdc_step, codes * share


def agreement(run, model, tdc_step, phase_step):
    """Answers of transistors and model to the step cycle by cycle, each against the model's run
    without it, their largest difference in percent of the step, the transistors' answer in codes and
    the codes their trajectory passes through on the fitted line."""
    transistors, behaviour = waves.step_answers(model["plain"], model["stepped"], run["errors"] * tdc_step,
                                                phase_step, STEP_TOLERANCE)
    agree, worst = waves.trajectory_agreement(behaviour, transistors, phase_step)
    codes = SETPOINT + run["errors"]
    return {"transistors": transistors, "model": behaviour, "agree_pct": agree, "worst": worst,
            "span_codes": float(np.ptp(np.append(transistors, 0.0)) / tdc_step),
            "low_code": float(np.min(codes)), "high_code": float(np.max(codes))}


def check_resolved(result):
    """The transistors' answer spans ANSWER_CODES codes, and every cycle reads off the TDC's clamps."""
    if result["low_code"] <= 0 or result["high_code"] >= TOP_CODE:
        raise MeasureError(f"the transistors' trajectory reaches codes {result['low_code']:.1f} to "
                           f"{result['high_code']:.1f}, past the TDC's clamps")
    if result["span_codes"] < ANSWER_CODES:
        raise MeasureError(f"the transistors' answer spans {result['span_codes']:.2f} codes, fewer than "
                           f"{ANSWER_CODES}")


# ---------------------------------------------------------------------------------------------
# Ten cycles with every block as transistors, started in lock, with the phase step

def transistor_run(corner, work, dco, tdc, t_set, phase_step):
    tdc_sp, dco_sp = LEVELS / "tdc.sp", LEVELS / "dco.sp"
    divider_sp, outpath_sp = LEVELS / "divider.sp", LEVELS / "outpath.sp"
    width = raw_width()
    vdd = corner.vdd

    # REF placed so that DIV, predicted from the fit run, lands a few steps after the setpoint
    f_preset = dco["f_mid"] - (dco["fine"] - 128) * dco["kf"]
    drift = (f_preset - dco["f_mid"]) / dco["f_mid"]
    predicted = dco["div_edges"] * (1 - drift)
    target = predicted[-1] - t_set - START_STEPS_TRANSISTOR * tdc["step"] - tdc["ref_buffer"] - REF_EDGE / 2
    ref_delay = target % REF_PERIOD

    nets = {"TP": "tp", "TN": "tn", "PTAT": "ptat", "EN": "en", "VDD": "vdd", "VSS": "0",
            "DIV": "div", "NBIAS": "nbias", "VCM": "vcm", "SEL": "sel", "OUTP": "outp", "OUTN": "outn",
            "PD": "0"}
    nets.update({f"C{k}": f"c{k}_l" for k in range(6)})
    nets.update({f"F{k}": f"f{k}_l" for k in range(8)})
    vvp = loop_logic(work, dco["coarse"], dco["fine"])
    to_logic, digital_in = tdc_inputs_to_logic(width)
    outputs = logic_outputs()
    digital_out = [f"d_{net}" for net in outputs]
    stop = stop_time(ref_delay, TRANSISTOR_CYCLES)
    handover = handover_time(ref_delay)
    step_from = acquire_time(ref_delay) + STEP_CYCLE * REF_PERIOD
    title = (f"ten cycles on transistors: every block as built, farlock_logic in d_cosim, "
             f"REF {phase_step * 1e12:.1f} ps early from cycle {STEP_CYCLE}")

    deck = f"""{head(corner, title, [dco_sp, divider_sp, outpath_sp, tdc_sp])}

vdd vdd 0 {vdd}
ven en_l 0 {vdd}
{ref_source(ref_delay, vdd, step_from, stop, phase_step)}

{decks.instance("BIAS", CIRCUITS / "bias_beta.sp", "bias_beta", nets)}
{decks.instance("DCO", dco_sp, "dco", nets)}
XEN en en_l vdd 0 sg13g2_buf_1
XL tp tn 0 coil_pi
{decks.instance("DIVIDER", divider_sp, "divider", nets)}
{decks.instance("OUT", outpath_sp, "outpath", nets)}
XSEL sel div2_l vdd 0 sg13g2_buf_1
cloadp outp 0 0.25p
cloadn outn 0 0.25p
{decks.instance("TDC", tdc_sp, "tdc", tdc_nets(width))}
{logic_loads(width)}
{control_drivers()}
.ic v(tp)=0.7 v(tn)=0.5

* The TDC's window latch is bistable while DIV is high, and without a hint the operating point
* fails; open is its state between conversions.
.nodeset v(xtdc.xctl.open)={vdd}

{decks.bridges(vdd)}
{decks.cosim_model("loop_logic", vvp, LOGIC_DELAY)}
{to_logic}
alogic [{' '.join(digital_in)}] [{' '.join(digital_out)}] loop_logic
aout [{' '.join(digital_out)}] [{' '.join(outputs)}] to_analog

.options method=trap klu {TANK_OPTIONS}
.save v(ref) v(div) v(tp) v(tn) v(start) v(fault) i(vdd) {' '.join(f'v(f{k}_l)' for k in range(8))}
.control
tran 5p {stop:.6g} 0 5p
write transistor.raw v(ref) v(div) v(tp) v(tn) v(start) v(fault) i(vdd) {' '.join(f'v(f{k}_l)' for k in range(8))}
quit 0
.endc
.end
"""
    cpu = simulate(work, deck, "transistor", xtrtol=XTRTOL)
    names = ["ref", "div", "tp", "tn", "start", "fault", "i(vdd)"] + [f"f{k}_l" for k in range(8)]
    trace = load_run(work / "transistor.raw", names, stop)
    check_setup(trace, vdd)
    return measure_transistor(trace, vdd, dco, tdc, t_set, handover, step_from) | {"cpu": cpu, "ref_delay": ref_delay}


def fine_code(trace, at, vdd):
    index = np.searchsorted(trace["time"], at)
    return sum(int(trace[f"f{k}_l"][index] > vdd / 2) << k for k in range(8))


def measure_transistor(trace, vdd, dco, tdc, t_set, handover, step_from):
    """Count, sign and power from the cycles between the hand-over to REF and the step, and the phase
    error of every cycle from START for the step's answer."""
    level = vdd / 2
    time_axis = trace["time"]
    errors = cycle_errors(trace, vdd, t_set, tdc["step"], TRANSISTOR_CYCLES)
    start = waves.crossings(time_axis, trace["start"], level)[0]
    every_ref = waves.crossings(time_axis, trace["ref"], level)
    ref = every_ref[every_ref > start - REF_PERIOD][:TRANSISTOR_CYCLES]
    before = waves.edges_between(every_ref, handover, step_from, 2)
    window = (before[0], before[-1])

    # divide ratio from edge counts
    dco_edges = waves.crossings(time_axis, trace["tp"] - trace["tn"], 0.0)
    every_div = waves.crossings(time_axis, trace["div"], level)
    div = waves.edges_between(every_div, window[0], step_from, 2)
    div_ratio = waves.cycles_per_cycle(dco_edges, div)

    # first code change after START: frequency over the REF cycle before and after it
    fine_rise = ref + REF_PERIOD / 2
    codes = [fine_code(trace, at + 1e-9, vdd) for at in fine_rise]
    change = waves.first_change(codes)
    settle = 1e-9
    f_before = waves.window_frequency(dco_edges, fine_rise[change - 1] + settle, fine_rise[change])
    f_after = waves.window_frequency(dco_edges, fine_rise[change] + settle, fine_rise[change] + REF_PERIOD)

    # The model's answer to the phase error that caused the change, at the REF edge LATENCY cycles
    # before the falling edge that registered it. That edge can come before START, so it is found
    # among all REF edges, and it must come before the step. The type-I filter answers from the
    # preset, so the first change is alpha0 times the error, which the model reads through the TDC
    # transfer measured at this corner, as its own loop runs do.
    cause_at = ref[change] - round(LATENCY - 0.5) * REF_PERIOD
    cause = every_ref[np.argmin(np.abs(every_ref - cause_at))]
    if abs(cause - cause_at) > REF_PERIOD / 4:
        raise MeasureError(f"no REF edge near {cause_at:.4e} s for the first code change")
    if cause >= step_from:
        raise MeasureError("the first code change answers the step, not the start")
    cause_interval = waves.pair_intervals([cause], every_div, REF_PERIOD)[0]
    cause_error = waves.phase_error_steps([cause_interval], t_set, tdc["step"])[0]
    cause_code = math.floor(fit.transfer_position(tdc["transfer"], tdc["step"], cause_interval))
    delta_y = ALPHA0 * (cause_code - SETPOINT)
    correction = waves.correction_ratio(f_before, f_after, dco["kf"], delta_y)

    power = waves.supply_power(time_axis, trace["i(vdd)"], vdd, *window)
    return {"errors": errors, "div_ratio": div_ratio, "correction_ratio": correction,
            "power_mw": power * 1e3, "codes": codes, "f_before": f_before, "f_after": f_after,
            "cause_error": cause_error, "cause_code": cause_code, "before_cycles": before.size - 1}


# ---------------------------------------------------------------------------------------------

def missing_blocks():
    needed = [LEVELS / "dco.sp", LEVELS / "divider.sp", LEVELS / "outpath.sp", LEVELS / "tdc.sp",
              CIRCUITS / "coil_pi.sp", CIRCUITS / "bias_beta.sp", decks.RTL / "tdc_decode.sv",
              decks.RTL / "farlock_logic.sv"]
    return [str(path.relative_to(ROOT)) for path in needed if not path.exists()]


def tank_fits(corner, work):
    scan = dco_scan(corner, work / "dco_scan")
    return scan, dco_fit(corner, work / "dco_fit", scan["coarse"])


def fits(corner, work):
    """The DCO scan and fit, and the parts of the TDC fit, side by side."""
    sweep = np.array_split(np.linspace(*TDC_SWEEP, TDC_POINTS), TDC_FIT_PARTS)
    with ThreadPoolExecutor(max_workers=1 + TDC_FIT_PARTS) as pool:
        tank_job = pool.submit(tank_fits, corner, work)
        tdc_jobs = [pool.submit(tdc_fit_part, corner, work / "tdc_fit" / f"part{k}", intervals)
                    for k, intervals in enumerate(sweep)]
        scan, dco = tank_job.result()
        tdc = tdc_fit([job.result() for job in tdc_jobs])
    tdc["transfer"] = fit.tdc_transfer(tdc["intervals"], tdc["codes"])

    print("run dco_scan: transistor DCO, coil, divider, output path, bias at coarse 0 and 63")
    print(f"f_coarse0_ghz = {scan['f_top'] * 1e-9:.4f}")
    print(f"f_coarse63_ghz = {scan['f_bottom'] * 1e-9:.4f}")
    print(f"cpu_dco_scan_s = {scan['cpu']:.1f}")
    print("run dco_fit: the same blocks at the preset band, fine 128, 64 and 192 (fit of dco.va)")
    print(f"f_preset_ghz = {dco['f_mid'] * 1e-9:.5f}")
    print(f"kf_khz = {dco['kf'] * 1e-3:.2f}")
    print(f"preset_coarse = {dco['coarse']}")
    print(f"preset_fine = {dco['fine']}")
    print(f"cpu_dco_fit_s = {dco['cpu']:.1f}")
    print("run tdc_fit: transistor TDC with kit-cell drivers, DIV from the last divider stage, decoded by "
          "rtl/tdc_decode.sv")
    print(f"tdc_step_ps = {tdc['step'] * 1e12:.3f}")
    print(f"tdc_t0_ps = {tdc['t0'] * 1e12:.2f}")
    print(f"cpu_tdc_fit_s = {tdc['cpu']:.1f}")
    print(f"loop_gain_k = {REF_PERIOD * dco['kf'] / (F_TARGET * tdc['step']):.4f}")
    sys.stdout.flush()
    return scan, dco, tdc


def loop_runs(corner, work, scan, dco, tdc):
    t_set = tdc["t0"] + SETPOINT * tdc["step"]
    failures = []
    run = model = None
    phase_step, predicted = size_step(fit.loop_gain(dco["kf"], tdc["step"], REF_PERIOD, F_TARGET), tdc["step"])

    # The settling run and the transistor run go side by side. The model's runs start from the
    # transistor run's measured error once it is done, and cost seconds.
    with ThreadPoolExecutor(max_workers=2) as pool:
        settle_job = pool.submit(settle, corner, work / "settle", scan, dco, tdc, t_set)
        transistor_job = pool.submit(transistor_run, corner, work / "transistor", dco, tdc, t_set, phase_step)
        try:
            run = transistor_job.result()
            # The model starts from the transistor run's own DCO frequency before its first code
            # change. The fit's frequency comes from a deck that is still settling and steps at
            # 4 ps, and at ss the run sits about 1.5 MHz below it, a drift that would count
            # against the answer to the step.
            started = dict(dco, f_mid=run["f_before"] + (dco["fine"] - 128) * dco["kf"])
            model = model_step_runs(corner, work / "model_step", scan, started, tdc,
                                    run["cause_error"] * tdc["step"], phase_step)
        except Exception as error:
            failures.append(error)
        try:
            result = settle_job.result()
        except Exception as error:
            failures.append(error)
            result = None

    total = scan["cpu"] + dco["cpu"] + tdc["cpu"]
    if result is not None:
        np.savetxt(work / "settle" / "phase_error_steps.txt", result["errors"], fmt="%.4f")
        print("run settle: dco.va and the last divider stage, transistor TDC, bias, kit-cell drivers, farlock_logic")
        print(f"lock_err_steps = {result['lock_err_steps']:.3f}")
        print(f"start_err_steps = {result['errors'][0]:.2f}")
        print(f"invalid_words = {result['invalid']}")
        print(f"cpu_settle_s = {result['cpu']:.1f}")
        total += result["cpu"]
    if run is not None:
        print(f"run transistor: every block as transistors, farlock_logic in d_cosim, 4.0 GHz output mode, "
              f"REF {phase_step * 1e12:.1f} ps early from cycle {STEP_CYCLE}")
        print(f"div_ratio = {run['div_ratio']:.4f}")
        print(f"correction_ratio = {run['correction_ratio']:.3f}")
        print(f"power_mw = {run['power_mw']:.2f}")
        print(f"transistor_start_err_steps = {run['cause_error']:.2f}")
        print(f"transistor_start_code = {run['cause_code']}")
        print(f"f_start_ghz = {run['f_before'] * 1e-9:.5f}")
        print(f"f_start_fit_ghz = {(dco['f_mid'] - (dco['fine'] - 128) * dco['kf']) * 1e-9:.5f}")
        print(f"cycles_before_step = {run['before_cycles']}")
        print(f"cpu_transistor_s = {run['cpu']:.1f}")
        total += run["cpu"]
    if model is not None:
        print("run model_step: the transistor run's start in the model (dco.va, pll_core, TDC code from the "
              "phase state through the fitted transfer), without and with the step")
        print(f"cpu_model_step_s = {model['cpu']:.1f}")
        total += model["cpu"]
        try:
            agree = agreement(run, model, tdc["step"], phase_step)
            answers = np.column_stack([agree["transistors"], agree["model"]]) * 1e12
            np.savetxt(work / "model_step" / "step_answers_ps.txt", answers, fmt="%.3f",
                       header="taken back after the landing (ps): transistors, model; one row a cycle")
            print(f"phase_step_ps = {phase_step * 1e12:.1f}")
            print(f"phase_step_codes = {phase_step / tdc['step']:.2f}")
            print(f"answer_predicted_codes = {predicted:.2f}")
            print(f"answer_transistor_codes = {agree['transistors'][-1] / tdc['step']:.2f}")
            print(f"answer_model_codes = {agree['model'][-1] / tdc['step']:.2f}")
            print(f"answer_span_codes = {agree['span_codes']:.2f}")
            print(f"trajectory_low_code = {agree['low_code']:.1f}")
            print(f"trajectory_high_code = {agree['high_code']:.1f}")
            print(f"step_cycles = {agree['transistors'].size}")
            print(f"agree_worst_cycle = {agree['worst'] + 1}")
            check_resolved(agree)
            print(f"agree_pct = {agree['agree_pct']:.1f}")
        except MeasureError as error:
            failures.append(error)
    print(f"cpu_total_s = {total:.1f}")
    sys.stdout.flush()
    if failures:
        for error in failures:
            traceback.print_exception(error)
        raise RuntimeError(f"{len(failures)} part(s) of the loop bench failed")


def loop(corner):
    missing = missing_blocks()
    if missing:
        raise RuntimeError(f"blocks not in the tree yet: {', '.join(missing)}")
    scan, dco, tdc = fits(corner, corner.dir)
    loop_runs(corner, corner.dir, scan, dco, tdc)


def main():
    corner = Corner()
    started = time.time()
    try:
        loop(corner)
    except Exception:
        traceback.print_exc()
        return 1
    print(f"wall_s = {time.time() - started:.0f}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
