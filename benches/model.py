#!/usr/bin/env python3
"""Loop bench: fits of the DCO and TDC at this corner, the settling run, ten cycles on transistors."""

import os
import sys
import time
import traceback
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[0] = str(ROOT)

import numpy as np  # noqa: E402

from model import behavioural, decks, fit, waves  # noqa: E402
from model.waves import MeasureError  # noqa: E402

CIRCUITS = ROOT / "circuits"
LEVELS = CIRCUITS / "levels"
BENCHES = ROOT / "benches"

REF_PERIOD = 8e-9
REF_EDGE = 20e-12
F_TARGET = 4.0e9
L_TANK = 1.2e-9

# Loop set-up
SETPOINT = 25
SECL = 22
SECH = 24
ALPHA0 = 2.0
LATENCY = 2.5
START_ERROR = 60e-12
START_STEPS_TRANSISTOR = 4
SETTLE_CYCLES = 80
LAST_CYCLES = 32
TRANSISTOR_CYCLES = 10

# Agreement of model and transistors: REF moves this much earlier from this cycle after acquire starts
PHASE_STEP = 150e-12
STEP_CYCLE = 1
STEP_TOLERANCE = 20e-12
MODEL_STEP_CYCLES = 16
MODEL_STEP_STOP = 3e-6

# Fast set-up clock of loop_harness.sv, which is done with it 22.5 ns after time zero
LOGIC_DELAY = 10e-12
FAST_NS = 1.0
WAIT_REF = 1
SETUP_END = 23e-9

# DCO scan (both ends of the coarse bank) and fit windows (fine 128, then 64 from FINE_LOW_AT, then 192)
SCAN_STOP = 8e-9
SCAN_WINDOW = 4e-9
FIT_WINDOW = (30e-9, 44e-9)
FINE_LOW_AT = 44e-9
FINE_HIGH_AT = 52e-9
FIT_STOP = 60e-9
FIT_SETTLE = 1.5e-9

SUPPLY_RAMP = 1e-9

# The TSPC stages' dynamic nodes have no DC path but leakage, and at -40 C the tank decks find no
# operating point without a shunt of 1 Tohm on every node.
TANK_OPTIONS = "rshunt=1e12"

# Trap at 5 ps stopped on a time step too small in the tank's first nanoseconds at ff and -40 C with a
# wider core, and 4 ps is the dco bench's step. The transistor run keeps 5 ps for its CPU time at tt.
TANK_STEP = 4e-12

# The logic samples the TDC word long after it settles, so mixed decks keep the analog trtol.
XTRTOL = 7

# TDC fit sweep of the REF-to-DIV interval, in parts that run side by side (each part starts with
# three cycles of reset and warm-up)
TDC_POINTS = 16
TDC_FIT_PARTS = 3
TDC_SWEEP = (-20e-12, 460e-12)

# DIV's delay from its clock source through the last divider stage less REF's through its buffer,
# about 170 ps at tt. It only centres the TDC fit's sweep, which takes the intervals it measures.
STAGE_DELAY = 170e-12


class Corner:
    def __init__(self):
        env = os.environ
        try:
            self.name = env["SIGNOFF_CORNER"]
            self.vdd = float(env["SIGNOFF_VDD"])
            self.temp = float(env["SIGNOFF_TEMP"])
            self.header = Path(env["SIGNOFF_HEADER"])
            self.netlist = Path(env["SIGNOFF_NETLIST"])
            self.dir = Path(env["SIGNOFF_DIR"])
        except KeyError as missing:
            raise SystemExit(f"model.py runs under signoff: {missing} is not set")


def simulate(work, deck_text, name, osdi=(), xtrtol=None):
    """Write and run one deck in its own folder; return the CPU seconds it took."""
    work.mkdir(parents=True, exist_ok=True)
    decks.spiceinit(work, osdi, xtrtol)
    deck = work / f"{name}.sp"
    deck.write_text(deck_text)
    cpu = decks.run(["ngspice", "-b", deck.name], work, work / f"{name}.log")
    log = (work / f"{name}.log").read_text(errors="replace").lower()
    for bad in ["error", "timestep too small", "aborted", "transient solution failed", "could not be simulated"]:
        if bad in log:
            raise RuntimeError(f"{name}: ngspice reported '{bad}', see {work / (name + '.log')}")
    return cpu


def load_run(path, names, stop):
    """Vectors of a finished run; a run that stopped short of its end time fails."""
    trace = waves.load_raw(path, names)
    if trace["time"][-1] < stop * 0.999:
        raise MeasureError(f"{path.name} ends at {trace['time'][-1]:.4g} s, before {stop:.4g} s")
    return trace


def head(corner, title, levels=()):
    lines = [title, f".include {corner.header}", f".include {corner.netlist}"]
    lines += [f".include {path}" for path in levels]
    return "\n".join(lines)


def supply(vdd):
    """The supply ramps up from zero and the run starts without an operating point, as a chip does:
    KLU finds no operating point for the TDC's latches and keepers at ff and -40 C."""
    return f"vdd vdd 0 pwl(0 0 {SUPPLY_RAMP:.6g} {vdd})"


def pwl_bit(schedule, k, vdd, edge=50e-12):
    """PWL of bit k for a list of (time, code), the code held between entries."""
    points = [(0.0, vdd * ((schedule[0][1] >> k) & 1))]
    for at, code in schedule[1:]:
        level = vdd * ((code >> k) & 1)
        points += [(at, points[-1][1]), (at + edge, level)]
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


# ---------------------------------------------------------------------------------------------
# DCO fit

def tank_deck(corner, title, coarse, fine, stop, temp=None, options=None):
    """Transistor tank with its product loads; coarse and fine are (time, code) schedules. temp
    replaces the corner's temperature, and options go on the .options line (TANK_OPTIONS when not
    given)."""
    options = TANK_OPTIONS if options is None else options
    dco_sp, divider_sp, outpath_sp = LEVELS / "dco.sp", LEVELS / "divider.sp", LEVELS / "outpath.sp"
    vdd = corner.vdd
    nets = {"TP": "tp", "TN": "tn", "PTAT": "ptat", "EN": "en", "VDD": "vdd", "VSS": "0",
            "DIV": "div", "NBIAS": "nbias", "VCM": "vcm", "SEL": "sel", "OUTP": "outp", "OUTN": "outn",
            "PD": "0"}
    nets.update({f"C{k}": f"c{k}" for k in range(6)})
    nets.update({f"F{k}": f"f{k}" for k in range(8)})
    sources = [f"vc{k} c{k} 0 {pwl_bit(coarse, k, vdd)}" for k in range(6)]
    sources += [f"vf{k} f{k} 0 {pwl_bit(fine, k, vdd)}" for k in range(8)]

    temp_line = "" if temp is None else f"\n.temp {temp}"
    return f"""{head(corner, title, [dco_sp, divider_sp, outpath_sp])}{temp_line}

vdd vdd 0 {vdd}
ven en_l 0 {vdd}
rsel sel 0 1k
{chr(10).join(sources)}

{decks.instance("BIAS", CIRCUITS / "bias_beta.sp", "bias_beta", nets)}
{decks.instance("DCO", dco_sp, "dco", nets)}
XEN en en_l vdd 0 sg13g2_buf_1
XL tp tn 0 coil_pi
{decks.instance("DIVIDER", divider_sp, "divider", nets)}
{decks.instance("OUT", outpath_sp, "outpath", nets)}
* a kit inverter stands in for the TDC input on DIV
XDIVLOAD divload div vdd 0 sg13g2_inv_1
cloadp outp 0 0.25p
cloadn outn 0 0.25p
.ic v(tp)=0.7 v(tn)=0.5

.options method=trap {options}
.save v(tp) v(tn) v(div)
.control
tran {TANK_STEP:.3g} {stop:.6g} 0 {TANK_STEP:.3g}
write tank.raw v(tp) v(tn) v(div)
quit 0
.endc
.end
"""


def tank_edges(work, vdd, stop):
    trace = load_run(work / "tank.raw", ["tp", "tn", "div"], stop)
    return (waves.crossings(trace["time"], trace["tp"] - trace["tn"], 0.0),
            waves.crossings(trace["time"], trace["div"], vdd / 2))


def band_end(corner, work, code, temp=None, window=(SCAN_STOP - SCAN_WINDOW, SCAN_STOP), fine=128, options=None):
    """Frequency at one coarse code, fine 128 unless given, from its own operating point; (f, cpu seconds)."""
    deck = tank_deck(corner, f"dco scan: transistor tank at coarse {code}, fine {fine}", [(0.0, code)],
                     [(0.0, fine)], window[1], temp, options)
    cpu = simulate(work, deck, "tank")
    edges, _ = tank_edges(work, corner.vdd, window[1])
    return waves.window_frequency(edges, *window), cpu


def dco_scan(corner, work):
    """Frequency at the two ends of the coarse bank, fine 128; the two runs go side by side."""
    def end(code):
        return band_end(corner, work / f"coarse{code}", code)

    with ThreadPoolExecutor(max_workers=2) as pool:
        (f_top, cpu_top), (f_bottom, cpu_bottom) = pool.map(end, (0, fit.BANDS - 1))
    coarse = fit.pick_band_linear(f_top, f_bottom, F_TARGET)
    return {"coarse": coarse, "f_top": f_top, "f_bottom": f_bottom, "cpu": cpu_top + cpu_bottom}


def dco_fit(corner, work, coarse):
    """f at the preset band with fine 128, then fine 64 and 192. The codes start as the transistor run's
    do: every bit is low in the operating point, since the logic's outputs only arrive after its
    delay, and a coarse bit switched on settles over tens of nanoseconds. So f is taken in the window
    where the transistor run's loop starts."""
    deck = tank_deck(corner, "dco fit: transistor tank with divider, output path and bias",
                     [(0.0, 0), (LOGIC_DELAY, coarse)],
                     [(0.0, 0), (LOGIC_DELAY, 128), (FINE_LOW_AT, 64), (FINE_HIGH_AT, 192)], FIT_STOP)
    cpu = simulate(work, deck, "tank")
    edges, div = tank_edges(work, corner.vdd, FIT_STOP)
    f_mid = waves.window_frequency(edges, *FIT_WINDOW)
    f_low_code = waves.window_frequency(edges, FINE_LOW_AT + FIT_SETTLE, FINE_HIGH_AT)
    f_high_code = waves.window_frequency(edges, FINE_HIGH_AT + FIT_SETTLE, FIT_STOP)
    kf = fit.fit_kf(f_low_code, f_high_code, 64, 192)
    fine_preset = fit.fine_for(F_TARGET, f_mid, 128, kf)
    div = div[(div >= FIT_WINDOW[0]) & (div <= FIT_WINDOW[1])]
    if div.size < 2:
        raise MeasureError("DIV did not toggle in the DCO fit window")
    return {"f_mid": f_mid, "kf": kf, "coarse": coarse, "fine": fine_preset, "div_edges": div, "cpu": cpu}


# ---------------------------------------------------------------------------------------------
# TDC fit

def tdc_nets(raw_width):
    nets = {"REF": "ref", "DIV": "div", "RSTB": "rstb", "EARLY": "early", "DONE": "done",
            "VDD": "vdd", "VSS": "0"}
    nets.update({f"SECL{k}": f"secl{k}" for k in range(5)})
    nets.update({f"SECH{k}": f"sech{k}" for k in range(5)})
    nets.update({f"RAW{k}": f"raw{k}" for k in range(raw_width)})
    return nets


def raw_width():
    """Width of the raw word: the TDC's RAW ports, which must agree with the logic's TDC_RAW_W."""
    ports = decks.subckt_ports(LEVELS / "tdc.sp", "tdc")
    width = sum(1 for port in ports if port.startswith("RAW"))
    text = (decks.RTL / "tdc_raw.svh").read_text().split()
    logic_width = int(text[text.index("TDC_RAW_W") + 1])
    if width != logic_width:
        raise RuntimeError(f"the TDC has {width} RAW ports but rtl/tdc_raw.svh sets TDC_RAW_W {logic_width}")
    return width


def logic_loads(width):
    """The logic's capture flops on the TDC outputs, 2 fF a bit as in the tdc bench."""
    nets = [f"raw{k}" for k in range(width)] + ["early", "done"]
    return "\n".join(f"cload_{net} {net} 0 2f" for net in nets)


def control_drivers():
    """Kit buffers from logic levels to the TDC's control pins."""
    lines = [f"XSL{k} secl{k} secl{k}_l vdd 0 sg13g2_buf_1" for k in range(5)]
    lines += [f"XSH{k} sech{k} sech{k}_l vdd 0 sg13g2_buf_1" for k in range(5)]
    lines.append("XRSTB rstb rstb_l vdd 0 sg13g2_buf_1")
    return "\n".join(lines)


def tdc_inputs_to_logic(width):
    analog = ["ref"] + [f"raw{k}" for k in reversed(range(width))] + ["early", "done"]
    digital = [f"d_{net}" for net in analog]
    return f"atdc [{' '.join(analog)}] [{' '.join(digital)}] to_logic", digital


def ref_source(delay, vdd, step_from=None, stop=None):
    """REF through a kit buffer; with step_from, every edge from that time on comes PHASE_STEP early."""
    if step_from is None:
        high = REF_PERIOD / 2 - REF_EDGE
        source = f"vref ref_src 0 pulse(0 {vdd} {delay:.6g} {REF_EDGE} {REF_EDGE} {high} {REF_PERIOD})"
    else:
        points = [] if delay <= 0 else ["0 0"]
        for k in range(int(stop // REF_PERIOD) + 2):
            rise = delay + k * REF_PERIOD
            if rise >= step_from:
                rise -= PHASE_STEP
            fall = rise + REF_PERIOD / 2
            points += [f"{rise:.6g} 0", f"{rise + REF_EDGE:.6g} {vdd}", f"{fall:.6g} {vdd}",
                       f"{fall + REF_EDGE:.6g} 0"]
        source = f"vref ref_src 0 pwl({' '.join(points)})"
    return f"{source}\nXREFBUF ref ref_src vdd 0 sg13g2_buf_2"


def wire_load(net):
    """The divider's wire load on one of its nets, as written in its level."""
    for line in (LEVELS / "divider.sp").read_text().splitlines():
        words = line.split()
        if len(words) == 4 and words[0][0].upper() == "C" and words[1].upper() == net.upper():
            return words[3]
    raise RuntimeError(f"no wire load on {net} in {LEVELS / 'divider.sp'}")


def div_stage(clock, vdd):
    """DIV at the TDC pin as the loop makes it: the divider's last TSPC stage with its wire load on
    DIV, clocked through a kit buffer. The stage and its buffer have a supply of their own that is up
    from time zero, so that .ic can start them where the next clock edge makes DIV rise (a TSPC
    stage has no reset)."""
    return f"""vdd_div vdd_div 0 {vdd}
XCKBUF ck_div {clock} vdd_div 0 sg13g2_buf_1
XDIVSTAGE ck_div div div_b vdd_div 0 tspc_div2
cwire_div div 0 {wire_load("DIV")}
.ic v(ck_div)=0 v(xckbuf.net1)={vdd} v(div)=0 v(div_b)={vdd}
.ic v(xdivstage.d)={vdd} v(xdivstage.x)=0 v(xdivstage.y)={vdd}"""


def stage_delays(clock_edges, div_edges):
    """Delay from each clock edge that makes DIV rise to that DIV edge at the TDC pin. The stage
    toggles on every clock edge, so DIV must rise after the first, third, fifth ... edge; a stage that
    started on the other half of its cycle fails here."""
    clock_edges = np.asarray(clock_edges, dtype=float)
    div_edges = np.asarray(div_edges, dtype=float)
    rising = clock_edges[::2]
    if clock_edges.size != 2 * div_edges.size or div_edges.size == 0:
        raise MeasureError(f"{clock_edges.size} clock edges for {div_edges.size} DIV edges at the last stage")
    delays = div_edges - rising
    gaps = np.diff(clock_edges)
    if np.any(delays <= 0) or np.any(delays >= np.min(gaps)):
        raise MeasureError("DIV does not rise on the first clock edge of each pair: the last stage "
                           "started on the wrong half of its cycle")
    return delays


def tdc_fit_part(corner, work, intervals, first=3, div_drive="stage"):
    """Conversions of the transistor TDC at these REF-to-DIV intervals, in one transient of its own, the
    first at REF cycle `first` (cycle 0 is before the TDC's reset is released). DIV comes from the
    divider's last stage as in the loop, or from a kit buffer (div_drive="buffer")."""
    tdc_sp = LEVELS / "tdc.sp"
    width = raw_width()
    vdd = corner.vdd
    ref_delay = 2e-9

    # two clock pulses a conversion, the first of which makes DIV rise, or one DIV pulse a conversion
    points = [(0.0, 0.0)]
    for n, interval in enumerate(intervals):
        if div_drive == "buffer":
            rise = ref_delay + (first + n) * REF_PERIOD + interval
            edges, pulse = (rise,), REF_PERIOD / 2
        else:
            rise = ref_delay + (first + n) * REF_PERIOD + interval - STAGE_DELAY
            edges, pulse = (rise, rise + REF_PERIOD / 2), REF_PERIOD / 4
        for edge in edges:
            points += [(edge, 0.0), (edge + REF_EDGE, vdd), (edge + pulse, vdd), (edge + pulse + REF_EDGE, 0.0)]
    clock_pwl = "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"
    div_source = ("XDIVBUF div ck_src vdd 0 sg13g2_buf_1" if div_drive == "buffer"
                  else div_stage("ck_src", vdd))
    stop = ref_delay + (first + len(intervals) + 1) * REF_PERIOD

    build = work / "logic"
    sources = [BENCHES / "tdc_fit_harness.sv", decks.RTL / "tdc_decode.sv"]
    vvp = decks.compile_logic(build, "tdc_fit", "tdc_fit_harness", sources, {"SECL": SECL, "SECH": SECH})
    to_logic, digital_in = tdc_inputs_to_logic(width)
    outputs = [f"secl{k}_l" for k in reversed(range(5))] + [f"sech{k}_l" for k in reversed(range(5))] + ["rstb_l"]
    digital_out = [f"d_{net}" for net in outputs]

    source = "a kit buffer" if div_drive == "buffer" else "the last divider stage"
    title = f"tdc fit: transistor TDC with kit-cell drivers, DIV from {source}, swept REF-to-DIV interval"
    deck = f"""{head(corner, title, [tdc_sp])}

{supply(vdd)}
{ref_source(ref_delay, vdd)}
vclock ck_src 0 {clock_pwl}
{div_source}
{decks.instance("TDC", tdc_sp, "tdc", tdc_nets(width))}
{logic_loads(width)}
{control_drivers()}

{decks.bridges(vdd)}
{decks.cosim_model("fit_logic", vvp, LOGIC_DELAY)}
{to_logic}
alogic [{' '.join(digital_in)}] [{' '.join(digital_out)}] fit_logic
aout [{' '.join(digital_out)}] [{' '.join(outputs)}] to_analog

.options method=trap klu
.save v(ref_src) v(ref) v(ck_src) v(div)
.control
tran 10p {stop:.6g} 0 25p uic
write tdc_fit.raw v(ref_src) v(ref) v(ck_src) v(div)
quit 0
.endc
.end
"""
    cpu = simulate(work, deck, "tdc_fit", xtrtol=XTRTOL)
    trace = load_run(work / "tdc_fit.raw", ["ref_src", "ref", "ck_src", "div"], stop)
    level = vdd / 2
    ref = waves.crossings(trace["time"], trace["ref"], level)
    ref_src = waves.crossings(trace["time"], trace["ref_src"], level)
    div = waves.crossings(trace["time"], trace["div"], level)
    clock = waves.crossings(trace["time"], trace["ck_src"], level)
    if ref.size != ref_src.size or div.size != len(intervals):
        raise MeasureError("REF or DIV edges lost between source and TDC pin")
    div_stage_delays = div - clock if div_drive == "buffer" else stage_delays(clock, div)

    try:
        rows = np.loadtxt(work / "tdc_codes.txt", ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read the TDC code log: {error}") from error
    codes = waves.codes_by_edge(rows, ref, REF_PERIOD)
    conversions = range(first, first + len(intervals))
    if any(n not in codes for n in conversions):
        raise MeasureError("a conversion is missing from the TDC code log")
    return {"intervals": waves.pair_intervals(ref[first:first + len(intervals)], div, REF_PERIOD),
            "codes": np.array([codes[n] for n in conversions]),
            "ref_buffer": ref - ref_src, "div_stage": div_stage_delays, "cpu": cpu}


def tdc_fit(parts):
    """TDC line from the conversions of every part, the interval swept over and past the range."""
    measured = np.concatenate([part["intervals"] for part in parts])
    code = np.concatenate([part["codes"] for part in parts])
    step, t0 = fit.fit_tdc(measured, code)
    return {"step": step, "t0": t0,
            "ref_buffer": float(np.median(np.concatenate([part["ref_buffer"] for part in parts]))),
            "div_stage": float(np.median(np.concatenate([part["div_stage"] for part in parts]))),
            "intervals": measured, "codes": code, "cpu": sum(part["cpu"] for part in parts)}


def band_table(scan, dco):
    """dco.va's band capacitances from the scan's bank ends, anchored at the fitted preset band."""
    return fit.linear_table(scan["f_top"], scan["f_bottom"], dco["f_mid"], dco["coarse"], 128, dco["kf"], L_TANK)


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

def model_step_runs(corner, work, scan, dco, tdc, start_error):
    """The transistor run's start in the model (dco.va fitted here, pll_core, the TDC code from the
    model's phase state), DIV start_error past the setpoint, without and with REF moved PHASE_STEP
    earlier from STEP_CYCLE on. Returns the intervals less the setpoint's over MODEL_STEP_CYCLES
    cycles from START for each, and the CPU."""
    table = band_table(scan, dco)
    step_ps = tdc["step"] * 1e12
    setup = behavioural.LoopSetup(
        vdd=corner.vdd, temp=corner.temp, l_tank=L_TANK, kf=dco["kf"], f_kf=dco["f_mid"],
        table=[(c, c) for c in table], coarse=dco["coarse"], fine=dco["fine"], step_ps=step_ps,
        offset_ps=tdc["t0"] * 1e12 - step_ps / 2, setpoint=SETPOINT,
        start_error_ps=start_error * 1e12, stop=MODEL_STEP_STOP)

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
    setup.shift_points = [(at, 0.0), (at + REF_EDGE, PHASE_STEP * 1e9)]
    stepped, _, cpu_stepped = intervals("step")
    return {"plain": plain, "stepped": stepped, "cpu": cpu_plain + cpu_stepped}


def agreement(run, model, step):
    """Answers of transistors and model to the step, each against the model's run without it, and
    their difference in percent of the transistors'."""
    transistors, behaviour, cycles = waves.shared_step_answers(
        model["plain"], model["stepped"], run["errors"] * step, PHASE_STEP, STEP_TOLERANCE)
    return transistors, behaviour, waves.agreement_pct(behaviour, transistors), cycles


# ---------------------------------------------------------------------------------------------
# Ten cycles with every block as transistors, started in lock, with the phase step

def transistor_run(corner, work, dco, tdc, t_set):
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
             f"REF {PHASE_STEP * 1e12:.0f} ps early from cycle {STEP_CYCLE}")

    deck = f"""{head(corner, title, [dco_sp, divider_sp, outpath_sp, tdc_sp])}

vdd vdd 0 {vdd}
ven en_l 0 {vdd}
{ref_source(ref_delay, vdd, step_from, stop)}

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
    # preset, so the first change is alpha0 times the error.
    cause_at = ref[change] - round(LATENCY - 0.5) * REF_PERIOD
    cause = every_ref[np.argmin(np.abs(every_ref - cause_at))]
    if abs(cause - cause_at) > REF_PERIOD / 4:
        raise MeasureError(f"no REF edge near {cause_at:.4e} s for the first code change")
    if cause >= step_from:
        raise MeasureError("the first code change answers the step, not the start")
    cause_error = waves.phase_error_steps(waves.pair_intervals([cause], every_div, REF_PERIOD), t_set,
                                          tdc["step"])[0]
    delta_y = ALPHA0 * cause_error
    correction = waves.correction_ratio(f_before, f_after, dco["kf"], delta_y)

    power = waves.supply_power(time_axis, trace["i(vdd)"], vdd, *window)
    return {"errors": errors, "div_ratio": div_ratio, "correction_ratio": correction,
            "power_mw": power * 1e3, "codes": codes, "f_before": f_before, "f_after": f_after,
            "cause_error": cause_error, "before_cycles": before.size - 1}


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

    # The settling run and the transistor run go side by side. The model's runs start from the
    # transistor run's measured error once it is done, and cost seconds.
    with ThreadPoolExecutor(max_workers=2) as pool:
        settle_job = pool.submit(settle, corner, work / "settle", scan, dco, tdc, t_set)
        transistor_job = pool.submit(transistor_run, corner, work / "transistor", dco, tdc, t_set)
        run = model = None
        try:
            run = transistor_job.result()
            model = model_step_runs(corner, work / "model_step", scan, dco, tdc, run["cause_error"] * tdc["step"])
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
              f"REF {PHASE_STEP * 1e12:.0f} ps early from cycle {STEP_CYCLE}")
        print(f"div_ratio = {run['div_ratio']:.4f}")
        print(f"correction_ratio = {run['correction_ratio']:.3f}")
        print(f"power_mw = {run['power_mw']:.2f}")
        print(f"transistor_start_err_steps = {run['cause_error']:.2f}")
        print(f"cycles_before_step = {run['before_cycles']}")
        print(f"cpu_transistor_s = {run['cpu']:.1f}")
        total += run["cpu"]
    if model is not None:
        print("run model_step: the transistor run's start in the model (dco.va, pll_core, TDC code from the "
              "phase state), without and with the step")
        print(f"cpu_model_step_s = {model['cpu']:.1f}")
        total += model["cpu"]
        try:
            transistors, behaviour, agree, cycles = agreement(run, model, tdc["step"])
            print(f"step_back_transistor_ps = {transistors * 1e12:.2f}")
            print(f"step_back_model_ps = {behaviour * 1e12:.2f}")
            print(f"step_cycles = {cycles}")
            print(f"agree_pct = {agree:.1f}")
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
    if len(sys.argv) != 2 or sys.argv[1] not in ("model", "loop"):
        print("usage: model.py model|loop", file=sys.stderr)
        return 2
    corner = Corner()
    if sys.argv[1] == "model":
        from benches import model_bench
        return model_bench.main(corner)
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
