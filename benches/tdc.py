#!/usr/bin/env python3
"""TDC transfer sweep: one conversion per 8 ns REF cycle, decoded and measured."""

import os
import shutil
import subprocess
import sys
import time

import numpy as np

# the project root first, so that "model" is the project's package, then this folder
BENCHES = os.path.dirname(os.path.abspath(__file__))
sys.path[0:1] = [os.path.dirname(BENCHES), BENCHES]

from model.waves import crossings, load_raw  # noqa: E402
from tdc_decode import (DEFAULT_SECH, DEFAULT_SECL, EARLY_CODE, NO_STOP_CODE, RAW_WIDTH,  # noqa: E402
                        constants, decode, diagonal_of, linear_value)
from tdc_measure import (MeasureError, diagonal_jumps, event_spacing, late_div_errors,  # noqa: E402
                         max_reversal, transfer_figures, vernier_figures)

PERIOD_NS = 8.0
FIRST_EDGE_NS = 8.0
WARM_UP_PS = 200.0
FINE_STEP_PS = float(os.environ.get("TDC_FINE_STEP_PS", "25"))
FINE_FROM_PS, FINE_TO_PS = -50.0, 450.0
SPARSE_PS = [int(x) for x in os.environ.get("TDC_SPARSE_PS", "-1000,-200,550,700,1000,1300").split(",")]
# The top code lies between 400 and 500 ps at ff, so the range is read there at twice the density.
TOP_PS = [412.5, 437.5, 462.5, 487.5]
SAMPLE_FROM_PS, SAMPLE_STEP_PS = 50.0, 100.0

# one slice of the fine sweep, "index/count", so that the quarter-LSB sweep runs as parallel transients
PART = os.environ.get("TDC_PART", "")

# DIV far outside the window, each followed by an ordinary interval that must read as in the sweep
LATE_DIV_PS = [(2500.0, NO_STOP_CODE), (3500.0, NO_STOP_CODE), (-1000.0, EARLY_CODE)]
AFTER_LATE_PS = 200.0

# extra wire on each ring node until the TDC is drawn (make tdc-wire)
WIRE_FF = float(os.environ.get("TDC_WIRE_FF", "0"))
RING_NODES = ["L1", "L2", "L3", "L1B", "L2B", "L3B", "H1", "H2", "H3", "H1B", "H2B", "H3B"]
RING_PROBES = {"l": ["xtdc.l1", "xtdc.l2", "xtdc.l3"], "h": ["xtdc.h1", "xtdc.h2", "xtdc.h3"]}

# section codes, and the decoder's constants that follow them
SECTION_CODE_L = int(os.environ.get("TDC_SECL", DEFAULT_SECL))
SECTION_CODE_H = int(os.environ.get("TDC_SECH", DEFAULT_SECH))
STEPS_PER_EVENT, ODD_CORRECTION, SECTIONS_LEGAL = constants(SECTION_CODE_L, SECTION_CODE_H)


def fail(message):
    print(f"tdc bench: {message}", file=sys.stderr)
    sys.exit(1)


def sweep():
    """Fine step, the sweep's intervals and the late-DIV cases that follow them. A mismatch sample
    serves the monotonic row alone, which needs the quarter-LSB sweep of make tdc-monotonic, so
    under the default sweep it converts five intervals (50 to 450 ps) that show mismatch moving the
    codes; the step and DNL need at least that many. That keeps the eight samples at ss to about
    three minutes each, which matters because the sign-off run queues them before the loop bench."""
    if os.environ.get("SIGNOFF_SEED") and "TDC_FINE_STEP_PS" not in os.environ:
        return SAMPLE_STEP_PS, list(np.arange(SAMPLE_FROM_PS, FINE_TO_PS + 1e-9, SAMPLE_STEP_PS)), []
    fine = np.arange(FINE_FROM_PS, FINE_TO_PS + 1e-9, FINE_STEP_PS)
    if PART:
        try:
            index, count = (int(x) for x in PART.split("/"))
        except ValueError:
            fail(f"TDC_PART must be index/count, not {PART!r}")
        if not 0 <= index < count <= fine.size:
            fail(f"TDC_PART {PART} outside the sweep's {fine.size} points")
        return FINE_STEP_PS, list(np.array_split(fine, count)[index]), []
    late = [x for delay, _ in LATE_DIV_PS for x in (delay, AFTER_LATE_PS)]
    points = np.concatenate([fine, TOP_PS, SPARSE_PS, [AFTER_LATE_PS]])
    return FINE_STEP_PS, sorted(set(np.round(points, 3))), late


def tie(pin, value):
    cell = "sg13g2_tiehi" if value else "sg13g2_tielo"
    return f"XTIE_{pin} {pin} VDDT 0 {cell}"


def deck(header, netlist, levels, delays_ps, stop_ns):
    div_edges = ["0 0"]
    for n, delay in enumerate([WARM_UP_PS] + list(delays_ps)):
        rise = FIRST_EDGE_NS + n * PERIOD_NS + delay / 1000
        div_edges += [f"{rise:.5f}n 0", f"{rise + 0.02:.5f}n {{vdd}}",
                      f"{rise + 4:.5f}n {{vdd}}", f"{rise + 4.02:.5f}n 0"]
    sections = []
    for prefix, value in (("SECL", SECTION_CODE_L), ("SECH", SECTION_CODE_H)):
        for bit in range(5):
            sections.append(tie(f"{prefix}{bit}", (value >> bit) & 1))
    raw = " ".join(f"RAW{k}" for k in range(RAW_WIDTH))
    loads = "\n".join(f"CLOAD{k} RAW{k} 0 2f" for k in range(RAW_WIDTH))
    saves = " ".join(f"v(raw{k})" for k in range(RAW_WIDTH))
    saves += " " + " ".join(f"v({node})" for nodes in RING_PROBES.values() for node in nodes)
    return f"""TDC transfer sweep, one conversion per REF cycle
.include {header}
.include {netlist}
.include {levels}

* TDC supply measured on its own, bench drivers on another. Both ramp up from zero and the
* run starts without an operating point, which the latches and keepers make hard to find.
VDDT VDDT 0 PWL(0 0 1n {{vdd}})
VDDB VDDB 0 PWL(0 0 1n {{vdd}})

* REF and DIV through kit buffers, DIV moved by one interval a cycle
VREF REFS 0 PULSE(0 {{vdd}} {FIRST_EDGE_NS}n 20p 20p {PERIOD_NS / 2 - 0.02}n {PERIOD_NS}n)
VDIV DIVS 0 PWL({" ".join(div_edges)})
VRST RSTS 0 PWL(0 0 6n 0 6.02n {{vdd}})
XBREF REF REFS VDDB 0 sg13g2_buf_2
XBDIV DIV DIVS VDDB 0 sg13g2_buf_1
XBRST RSTB RSTS VDDB 0 sg13g2_buf_1

* default sections
{chr(10).join(sections)}

XTDC REF DIV RSTB SECL0 SECL1 SECL2 SECL3 SECL4 SECH0 SECH1 SECH2 SECH3 SECH4 {raw} EARLY DONE VDDT 0 tdc

* the logic's capture flops: one gate each on EARLY and DONE, and 2 fF in place of the gate
* on each raw bit, which saves a hundred devices in the longest run
{loads}
XLOADE EARLYL EARLY VDDB 0 sg13g2_inv_1
XLOADD DONEL DONE VDDB 0 sg13g2_inv_1

* The rings need a maximum step of 20 ps; a 5 ps run gave the same codes.
.option method=trap
.control
set num_threads=1
save v(ref) v(div) v(early) v(done) i(vddt) {saves}
tran 5p {stop_ns}n 0 20p uic
write tdc_sweep.raw
quit 0
.endc
.end
"""


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        workdir = os.environ["SIGNOFF_DIR"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        fail(f"environment incomplete: {error}")
    root = os.getcwd()
    levels = os.path.join(root, "circuits", "levels", "tdc.sp")
    if WIRE_FF:
        with open(levels) as handle:
            text = handle.read()
        if text.count(".ends tdc\n") != 1:
            fail("no single end of the tdc subcircuit to load")
        wires = "".join(f"CXW{node} {node} VSS {WIRE_FF:g}f\n" for node in RING_NODES)
        levels = os.path.join(workdir, "tdc_wire.sp")
        with open(levels, "w") as handle:
            handle.write(text.replace(".ends tdc\n", wires + ".ends tdc\n"))
    if not SECTIONS_LEGAL:
        fail(f"sections {SECTION_CODE_L}/{SECTION_CODE_H} are not a legal pair")
    fine_step, swept, late = sweep()
    delays = swept + late
    stop_ns = FIRST_EDGE_NS + (len(delays) + 1) * PERIOD_NS - 0.5

    # the kit's start-up file loads the PSP models
    pdk = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
    shutil.copy(os.path.join(pdk, "libs.tech", "ngspice", ".spiceinit"), os.path.join(workdir, ".spiceinit"))
    with open(os.path.join(workdir, "tdc_sweep.sp"), "w") as handle:
        handle.write(deck(header, netlist, levels, delays, stop_ns))

    started = time.process_time()
    env = dict(os.environ, PDK_ROOT=os.path.dirname(pdk), PDK="ihp-sg13g2")
    with open(os.path.join(workdir, "tdc_sweep.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", "tdc_sweep.sp"], cwd=workdir, stdout=log,
                                stderr=subprocess.STDOUT, env=env)
    cpu_s = time.process_time() - started + sum(os.times()[2:4])
    if result.returncode != 0:
        fail(f"ngspice exited with {result.returncode}, see tdc_sweep.log")
    probes = [node for nodes in RING_PROBES.values() for node in nodes]
    names = ["ref", "div", "early", "done", "i(vddt)"] + [f"raw{k}" for k in range(RAW_WIDTH)] + probes
    try:
        data = load_raw(os.path.join(workdir, "tdc_sweep.raw"), names)
    except MeasureError as error:
        fail(f"no simulation result: {error}")
    if data["time"][-1] < stop_ns * 1e-9 * 0.999:
        fail(f"the run ended at {data['time'][-1] * 1e9:.2f} ns, before {stop_ns:.2f} ns")

    t = data["time"]
    # the first conversion after the reset is a warm-up and is not read
    settled = (FIRST_EDGE_NS + PERIOD_NS) * 1e-9 - 1e-9
    ref_rise = [x for x in crossings(t, data["ref"], vdd / 2, True) if x > settled]
    ref_fall = [x for x in crossings(t, data["ref"], vdd / 2, False) if x > settled]
    div_rise = crossings(t, data["div"], vdd / 2, True)
    done_rise = crossings(t, data["done"], vdd / 2, True)
    if len(ref_rise) != len(delays) or len(ref_fall) < len(delays):
        fail(f"{len(ref_rise)} REF edges for {len(delays)} cycles")

    # one conversion a cycle, captured just before REF falls
    measured, codes, linear, undecided, conversion, diagonals = [], [], [], 0, [], []
    ring_events = {ring: [] for ring in RING_PROBES}
    ring_edges = {ring: [crossings(t, data[node], vdd / 2, rising) for node in nodes for rising in (True, False)]
                  for ring, nodes in RING_PROBES.items()}
    for n, start in enumerate(ref_rise):
        near = div_rise[np.argmin(np.abs(div_rise - (start + delays[n] * 1e-12)))]
        measured.append((near - start) * 1e12)
        capture = ref_fall[n] - 50e-12
        def bit(name):
            nonlocal undecided
            value = np.interp(capture, t, data[name])
            if abs(value - vdd / 2) < 0.3 * vdd:
                undecided += 1
            return int(value > vdd / 2)
        raw = sum(bit(f"raw{k}") << k for k in range(RAW_WIDTH))
        early, done = bit("early"), bit("done")
        code = decode(raw, early, done, STEPS_PER_EVENT, ODD_CORRECTION)
        codes.append(code)
        value = linear_value(raw, STEPS_PER_EVENT, ODD_CORRECTION)
        linear.append(bool(done and not early and value is not None and 0 <= value <= 63))
        stops = done_rise[(done_rise > start) & (done_rise < start + PERIOD_NS * 1e-9)]
        diagonals.append(diagonal_of(raw) if linear[-1] else None)
        if len(stops) and done and not early:
            conversion.append((stops[0] - start) * 1e9)
            for ring, edge_lists in ring_edges.items():
                ring_events[ring].append(np.concatenate([edges[(edges > start) & (edges < stops[0])]
                                                         for edges in edge_lists]))
        print(f"# interval {measured[-1]:8.2f} ps  code {code:4d}  raw {raw:011x}  early {early} done {done}")

    # late-DIV cases: their own code, then the next conversion's against the sweep's
    if late:
        reference = codes[int(np.argmin(np.abs(np.asarray(swept) - AFTER_LATE_PS)))]
        cases = []
        for case, (delay, expected) in enumerate(LATE_DIV_PS):
            n = len(swept) + 2 * case
            cases.append((expected, codes[n], codes[n + 1]))
            print(f"# DIV at {delay / 1000:+.1f} ns reads {codes[n]} (expected {expected}), "
                  f"then {codes[n + 1]} at {AFTER_LATE_PS:.0f} ps (sweep {reference})")
        try:
            late_errors = late_div_errors(cases, reference)
        except MeasureError as error:
            fail(str(error))
        del measured[len(swept):], codes[len(swept):], linear[len(swept):], diagonals[len(swept):]

    window = (t >= ref_rise[0]) & (t <= ref_rise[-1] + PERIOD_NS * 1e-9)
    supply = -np.trapezoid(data["i(vddt)"][window], t[window]) / (t[window][-1] - t[window][0])
    try:
        figures = transfer_figures(measured, codes, linear, fine_step)
        reversal = max_reversal(measured, codes)
        tau_l, tau_h = (event_spacing(ring_events[ring]) * 1e12 for ring in ("l", "h"))
        rings = vernier_figures(tau_l, tau_h, STEPS_PER_EVENT)
        jumps = diagonal_jumps(measured, codes, diagonals, figures["code_unit_ps"])
    except MeasureError as error:
        fail(str(error))
    for middle, diagonal, extra in jumps:
        print(f"# diagonal {diagonal} from about {middle:.1f} ps: {extra:+.2f} codes beyond the mean step")
    if not conversion:
        fail("no conversion raised DONE")

    # The step is the width of a code, the Vernier difference D; the code unit tau_L / K is narrower
    # wherever K exceeds the rings' k, since about one code in four is then never output.
    print(f"step_ps = {rings['d_ps']:.3f}")
    print(f"code_unit_ps = {figures['code_unit_ps']:.3f}")
    print(f"range_ps = {figures['range_ps']:.1f}")
    # a reversal only counts on a sweep of quarter-LSB steps or finer
    if fine_step <= rings["d_ps"] / 4:
        print(f"max_reversal_lsb = {reversal:.0f}")
    print(f"dnl_max_lsb = {figures['dnl_max_lsb']:.2f}")
    print(f"conv_ns = {max(conversion):.3f}")
    print(f"power_mw = {supply * vdd * 1e3:.3f}")
    print(f"offset_ps = {figures['offset_ps']:.1f}")
    print(f"tau_l_ps = {tau_l:.2f}")
    print(f"tau_h_ps = {tau_h:.2f}")
    print(f"k_ring = {rings['k']:.2f}")
    print(f"decoder_k = {STEPS_PER_EVENT}")
    print(f"k_margin = {rings['k_margin']:.2f}")
    print(f"odd_correction = {ODD_CORRECTION}")
    if jumps:
        print(f"dnl_diagonal_lsb = {max(abs(extra) for _, _, extra in jumps):.2f}")
    print(f"undecided_bits = {undecided}")
    if late:
        print(f"late_div_errors = {late_errors}")
    print(f"cpu_s = {cpu_s:.0f}")


if __name__ == "__main__":
    main()
