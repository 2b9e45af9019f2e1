"""Deck builders and fits shared by the loop bench, the model bench and the noise budget."""

import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from model import decks, fit, waves
from model.waves import MeasureError

ROOT = Path(__file__).resolve().parent.parent

CIRCUITS = ROOT / "circuits"
LEVELS = CIRCUITS / "levels"
BENCHES = ROOT / "benches"

REF_PERIOD = 8e-9
REF_EDGE = 20e-12
F_TARGET = 4.0e9
L_TANK = 1.2e-9

# Loop set-up
SETPOINT = 30
SECL = 22
SECH = 24
LATENCY = 2.5

# the smallest phase step that the model and the transistors answer, REF earlier by this much
PHASE_STEP = 150e-12

# output delay of the logic in d_cosim
LOGIC_DELAY = 10e-12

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
            raise SystemExit(f"the benches run under signoff: {missing} is not set")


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


def ref_source(delay, vdd, step_from=None, stop=None, step=PHASE_STEP):
    """REF through a kit buffer; with step_from, every edge from that time on comes `step` early."""
    if step_from is None:
        high = REF_PERIOD / 2 - REF_EDGE
        source = f"vref ref_src 0 pulse(0 {vdd} {delay:.6g} {REF_EDGE} {REF_EDGE} {high} {REF_PERIOD})"
    else:
        points = [] if delay <= 0 else ["0 0"]
        for k in range(int(stop // REF_PERIOD) + 2):
            rise = delay + k * REF_PERIOD
            if rise >= step_from:
                rise -= step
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
    sources = [BENCHES / "tdc_fit_harness.sv", decks.RTL / "tdc_decode.sv", decks.RTL / "tdc_constants.sv"]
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
