#!/usr/bin/env python3
"""DCO bench: range, bands, fine gain and DNL, start-up margin, device stress, drift and coarse
settling, with the tank loaded as it is on the chip. A mismatch sample runs the fine sweep alone."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from dco_measure import (MeasureError, band_figures, bank_capacitance, capacitance,  # noqa: E402
                         code_dnl, cycle_mean, fit_tank, frequency, largest_local_slope,
                         local_slope, rising_crossings, settle_time, start_margin, stress_max,
                         swing, tank_frequency)

ROOT = Path.cwd()
LEVELS = ROOT / "circuits/levels"
COARSE_BITS = 6
FINE_BITS = 8
LOCK_FINE = 128
F_TARGET = 4.0e9
STEP = 4e-12            # trap, 50 steps a cycle or more up to 5 GHz
STOP = 7.5e-9
SETTLE = 3e-9           # the amplitude settles within about 1 ns of the start at every corner
STRESS_FROM = 2e-9      # the first 2 ns hold the kick that starts the bench's oscillator
SWITCH_AT = 2.5e-9      # lock run: coarse change from the opposite code
LOCK_STOP = 13e-9
LOCK_WINDOW = 9e-9      # lock figures from here to LOCK_STOP
SETTLE_TOLERANCE = 1e6  # a tenth of a band step
BANK_PERIODS = 5
DRIFT_TEMPS = (-40.0, 27.0, 125.0)
SWEEP_CODES = range(122, 135)
KF_HALF_WIDTH = 6
SWEEP_SETTLE = 1e-9
SWEEP_PERIODS = 3
SWEEP_STEP = 4e-12
SAMPLE_DRIVE = (1.1, 4.0e9)  # differential peak and frequency of a mismatch sample's fine sweep
BANK_STEP = 2.5e-12
MARGIN_SWEEP = (3.0e9, 5.0e9, 401)
DIVIDER_TOLERANCE = 1e-3
DIVIDER_MIN_SWING = 0.1
BLOCKS = {"dco_core": "core", "dco_coarse": "coarse", "dco_fine": "fine", "dco_tc": "tc"}
DCO_PINS = ("tp tn c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 f5 f6 f7 ptat en vdd_dco 0").split()


def environment():
    try:
        return {
            "dir": Path(os.environ["SIGNOFF_DIR"]),
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "temp": float(os.environ["SIGNOFF_TEMP"]),
            "seed": os.environ.get("SIGNOFF_SEED", ""),
        }
    except KeyError as missing:
        sys.exit(f"dco bench: {missing} is not set (run it through signoff)")


def header_at(env, temp):
    """The corner's header at another temperature, written beside the run."""
    text = Path(env["header"]).read_text()
    moved, count = re.subn(r"(?im)^\.temp\s+\S+\s*$", f".temp {temp}", text)
    if count != 1:
        raise MeasureError(f"the header holds {count} .temp lines, expected one")
    path = env["dir"] / f"header_{temp:g}.spice"
    path.write_text(moved)
    return str(path)


# ---- netlist ----

def subckts(text):
    """Ports and device lines of every subcircuit in a netlist, by lower-case name."""
    found, name = {}, None
    for raw in text.splitlines():
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.lower().split()
        if words[0] == ".subckt":
            name = words[1]
            found[name] = ([w for w in words[2:] if "=" not in w], [])
        elif words[0] == ".ends":
            name = None
        elif name and words[0].startswith("x"):
            found[name][1].append(words)
    return found


def tank_devices(netlist_text, level_text, pins=DCO_PINS, instance="xdco"):
    """Every MOS of the DCO's blocks as (group/name, drain, gate, source, bulk), with the deck's node
    names, for a dco instance connected to pins."""
    leaves = subckts(netlist_text)
    level = subckts(level_text).get("dco")
    if level is None:
        raise MeasureError("the dco level is missing")
    ports, lines = level
    if len(ports) != len(pins):
        raise MeasureError("the dco level's ports do not match the bench")
    outer = dict(zip(ports, pins))

    def in_level(node):
        return outer.get(node, f"{instance}.{node}")

    devices = []
    for words in lines:
        block = words[-1]
        if block not in BLOCKS:
            continue
        if block not in leaves:
            raise MeasureError(f"{block} is not in the netlist")
        leaf_ports, leaf_lines = leaves[block]
        nodes = words[1:1 + len(leaf_ports)]
        inner = dict(zip(leaf_ports, nodes))
        for device in leaf_lines:
            model = next((w for w in device[1:] if w.startswith("sg13_")), None)
            if model is None:
                continue
            terminals = device[1:5]
            resolved = [in_level(inner[n]) if n in inner else f"{instance}.{words[0]}.{n}" for n in terminals]
            devices.append((f"{BLOCKS[block]}/{words[0]}.{device[0]}", *resolved))
    if not any(name.startswith(group) for group in BLOCKS.values() for name, *_ in devices):
        raise MeasureError("no devices found in the DCO's blocks")
    return devices


# ---- decks ----

def bit_sources(prefix, node, bits, schedule, vdd, edge=50e-12, resistor=True):
    """Code bits, each a PWL of the (time, code) schedule, through 1 kohm unless resistor is False."""
    lines = []
    for k in range(bits):
        level = (schedule[0][1] >> k) & 1
        source = f"{node}{k}_src" if resistor else f"{node}{k}"
        series = f"\nR{prefix}{k} {node}{k}_src {node}{k} 1k" if resistor else ""
        if len(schedule) == 1:
            lines.append(f"V{prefix}{k} {source} 0 {vdd * level:g}{series}")
            continue
        points = [f"0 {vdd * level:g}"]
        for at, code in schedule[1:]:
            new = (code >> k) & 1
            points += [f"{at:g} {vdd * level:g}", f"{at + edge:g} {vdd * new:g}"]
            level = new
        lines.append(f"V{prefix}{k} {source} 0 pwl({' '.join(points)}){series}")
    return "\n".join(lines)


def tank(env, coarse, fine, header, rising_enable=True):
    """The DCO with its coil, the bias and every load the tank has on the chip. EN rises at the start
    of a transient, or is high throughout for an operating point."""
    vdd = env["vdd"]
    en = f"pwl(0 0 50p {vdd})" if rising_enable else f"{vdd}"
    return f""".include {header}
.include {env['netlist']}
.include {LEVELS / 'dco.sp'}
.include {LEVELS / 'divider.sp'}
.include {LEVELS / 'outpath.sp'}
.option method=trap rshunt=1e9

* The TSPC chain's dynamic nodes have no DC path but subthreshold leakage, which at -40 C leaves the
* operating point's matrix near singular, and every node ended in NaN at tt. 1 Gohm from every node
* to ground gives them one and draws about a nanoampere.

* supplies, the DCO on its own source for its power
VDCO vdd_dco 0 {vdd}
VDD vdd 0 {vdd}

* logic inputs through 1 kohm
{bit_sources('C', 'c', COARSE_BITS, coarse, vdd)}
{bit_sources('F', 'f', FINE_BITS, fine, vdd)}
VEN en_src 0 {en}
REN en_src en 1k
RPD pd 0 1k
RSEL sel 0 1k

* DCO, coil and bias
XDCO {' '.join(DCO_PINS)} dco
XCOIL tp tn 0 coil_pi
XBIAS vdd 0 pd nbias vcm ptat bias_beta

* tank loads: feedback divider, output path in 4 GHz mode into 0.25 pF a side, a kit inverter for
* the TDC input on DIV
XDIVIDER tp tn div nbias vcm vdd 0 divider
XOUT tp tn sel outp outn nbias vcm vdd 0 outpath
XDIVLOAD divload div vdd 0 sg13g2_inv_1
COUTP outp 0 0.25p
COUTN outn 0 0.25p
"""


def transient_deck(env, title, coarse, fine, stop, data, probes, header=None):
    return f"""* dco bench, {title}
{tank(env, coarse, fine, header or env['header'])}
* kick the tank off balance
.ic v(tp)={{vdd/2+0.1}} v(tn)={{vdd/2-0.1}}

.control
tran {STEP} {stop} 0 {STEP}
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata {data} {' '.join(probes)}
.endc
.end
"""


def margin_deck(env, coarse, fine, data):
    """.op and .ac of the loaded tank, and of a copy of the core alone held at the tank's bias."""
    start, stop, points = MARGIN_SWEEP
    return f"""* dco bench, start-up margin at coarse {coarse} fine {fine}
{tank(env, [(0.0, coarse)], [(0.0, fine)], env['header'], rising_enable=False)}
* differential drive of the whole tank
IAC tn tp dc 0 ac 1

* the core alone, biased at the tank's common mode through a low-pass copy of v(tp)
RCM tp tp_dc 1meg
CCM tp_dc 0 1u
ECM cm 0 tp_dc 0 1
VCP cp cm dc 0 ac 0.5
VCN cn cm dc 0 ac 0.5 180
VCOPY vdd_copy 0 {env['vdd']}
XCOPY vdd_copy 0 cp cn vdd_copy dco_core

.control
ac lin {points} {start:g} {stop:g}
let ytot = 1 / (v(tp) - v(tn))
let ycore = (i(vcn) - i(vcp)) / 2
let ytotre = real(ytot)
let ytotim = imag(ytot)
let ycorere = real(ycore)
let ycoreim = imag(ycore)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata {data} ytotre ytotim ycorere ycoreim
.endc
.end
"""


def bank_deck(env, amplitude, common, f, data):
    """Banks alone, one copy a bit, driven differentially at the oscillation's amplitude."""
    lines = [
        "* dco bench, banks driven at the oscillation amplitude",
        f".include {env['header']}",
        f".include {env['netlist']}",
        ".option method=trap",
        "VDD vdd 0 {vdd}",
        f"VP tp 0 dc {common} sin({common} {amplitude / 2} {f} 0 0 0)",
        f"VN tn 0 dc {common} sin({common} {amplitude / 2} {f} 0 0 180)",
        "VHI hi 0 {vdd}",
        "VLO lo 0 0",
    ]
    # Static bits come straight from the rails here, as the bit drivers' outputs are static too.
    probes = []
    for copy in range(COARSE_BITS + 1):
        bits = " ".join("hi" if copy == k + 1 else "lo" for k in range(COARSE_BITS))
        lines += [f"VSC{copy}P tp cp{copy} 0", f"VSC{copy}N tn cn{copy} 0",
                  f"XC{copy} cp{copy} cn{copy} {bits} vdd 0 dco_coarse"]
        probes += [f"i(VSC{copy}P)", f"i(VSC{copy}N)"]
    for copy in range(FINE_BITS + 1):
        bits = " ".join("hi" if copy == k + 1 else "lo" for k in range(FINE_BITS))
        lines += [f"VSF{copy}P tp fp{copy} 0", f"VSF{copy}N tn fn{copy} 0",
                  f"XF{copy} fp{copy} fn{copy} {bits} vdd 0 dco_fine"]
        probes += [f"i(VSF{copy}P)", f"i(VSF{copy}N)"]
    lines += [
        ".control",
        f"tran {BANK_STEP:g} {BANK_PERIODS / f:g} 0 {BANK_STEP:g}",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        f"wrdata {data} v(tp) v(tn) " + " ".join(probes),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def sweep_dwell(f):
    return SWEEP_SETTLE + SWEEP_PERIODS / f


def sweep_deck(env, amplitude, common, f, data):
    """One fine bank, driven at the oscillation's amplitude, its code stepped through SWEEP_CODES."""
    dwell = sweep_dwell(f)
    schedule = [(k * dwell, code) for k, code in enumerate(SWEEP_CODES)]
    return f"""* dco bench, fine code sweep across {LOCK_FINE}
.include {env['header']}
.include {env['netlist']}
.option method=trap
VDD vdd 0 {{vdd}}
VP tp 0 dc {common} sin({common} {amplitude / 2} {f} 0 0 0)
VN tn 0 dc {common} sin({common} {amplitude / 2} {f} 0 0 180)
VSP tp fp 0
VSN tn fn 0
* The bits drive the bank's own inverters directly. Behind 1 kohm, one mismatch sample at tt and
* -40 C stopped on a time step too small at a code edge, but others still stop on the LSB's
* source-drain node.
{bit_sources('F', 'f', FINE_BITS, schedule, env['vdd'], resistor=False)}
XF fp fn f0 f1 f2 f3 f4 f5 f6 f7 vdd 0 dco_fine

.control
tran {SWEEP_STEP:g} {len(SWEEP_CODES) * dwell:g} 0 {SWEEP_STEP:g}
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata {data} v(tp) v(tn) i(VSP) i(VSN)
.endc
.end
"""


def run(env, name, deck):
    path = env["dir"] / f"{name}.sp"
    data = env["dir"] / f"{name}.data"
    path.write_text(deck)
    data.unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=env["dir"], capture_output=True, text=True)
    (env["dir"] / f"{name}.log").write_text(result.stdout + result.stderr)
    failed = [line for line in (result.stdout + result.stderr).splitlines()
              if line.lower().startswith("error") or "aborted" in line.lower()]
    if result.returncode != 0 or failed or not data.exists():
        raise MeasureError(f"{name}: ngspice failed ({result.returncode}): {' / '.join(failed[:3])}")
    with open(data) as handle:
        names = handle.readline().lower().split()
    table = np.loadtxt(data, skiprows=1, ndmin=2)
    if table.shape[1] != len(names) or table.shape[0] < 100:
        raise MeasureError(f"{name}: garbled or short data file")
    return {column: table[:, k] for k, column in enumerate(names)}


# ---- runs ----

DIVIDERS = {"divider": ("xdivider.halfp", "xdivider.halfn", "xdivider.xdiv4"),
            "outpath": ("xout.halfp", "xout.halfn", "xout.xdiv")}


def probes_for(devices):
    nodes = {"tp", "tn", "ptat"}
    for p, n, stage in DIVIDERS.values():
        nodes |= {p, n, f"{stage}.tailm", f"{stage}.tails"}
    for _, *terminals in devices:
        nodes |= {node for node in terminals if node != "0"}
    return [f"v({node})" for node in sorted(nodes)] + ["i(vdco)"]


def voltages(wave):
    def voltage(node):
        if node == "0":
            return np.zeros_like(wave["time"])
        try:
            return wave[f"v({node})"]
        except KeyError:
            raise MeasureError(f"node {node} was not saved") from None
    return voltage


def transient(env, devices, name, coarse, fine, stop=STOP, window=SETTLE, header=None):
    wave = run(env, name, transient_deck(env, name, coarse, fine, stop, f"{name}.data",
                                         probes_for(devices), header))
    t = wave["time"]
    diff = wave["v(tp)"] - wave["v(tn)"]
    f = frequency(t, diff, window)
    edges = rising_crossings(t, diff, 0.0, window)
    result = {
        "f": f,
        "swing": swing(t, diff, window),
        "common": cycle_mean(t, (wave["v(tp)"] + wave["v(tn)"]) / 2, edges),
        "power": -cycle_mean(t, wave["i(vdco)"], edges) * env["vdd"],
        "ptat": cycle_mean(t, wave["v(ptat)"], edges),
        "edges": rising_crossings(t, diff, 0.0, 0.0),
    }

    # both dividers at exactly f/2, and their tail V_DS
    late = t >= window
    divider_ok = True
    tails = []
    for p, n, stage in DIVIDERS.values():
        out = wave[f"v({p})"] - wave[f"v({n})"]
        try:
            f_div = frequency(t, out - out[late].mean(), window, min_cycles=6)
        except MeasureError:
            divider_ok = False
        else:
            if abs(f_div / (f / 2) - 1) > DIVIDER_TOLERANCE or np.ptp(out[late]) / 2 < DIVIDER_MIN_SWING:
                divider_ok = False
        tails += [wave[f"v({stage}.{latch})"][late].min() for latch in ("tailm", "tails")]
    result["divider_ok"] = divider_ok
    result["tail_vds_min"] = min(tails)

    # terminal voltages, by block
    voltage = voltages(wave)
    result["stress"] = {group: stress_max(t, voltage, [d for d in devices if d[0].startswith(group + "/")],
                                          STRESS_FROM)
                        for group in BLOCKS.values()}
    return result


def bank_steps(env, amplitude, common, f):
    wave = run(env, "banks", bank_deck(env, amplitude, common, f, "banks.data"))
    t = wave["time"]
    start = 2 / f    # plates and channels settled after two cycles

    def cap(kind, copy):
        # The differential capacitance seen by the tank: current into TP against v(tp) - v(tn).
        current = (wave[f"i(vs{kind}{copy}p)"] - wave[f"i(vs{kind}{copy}n)"]) / 2
        return capacitance(t, wave["v(tp)"] - wave["v(tn)"], current, f, start)

    coarse = [cap("c", k + 1) - cap("c", 0) for k in range(COARSE_BITS)]
    fine = [cap("f", k + 1) - cap("f", 0) for k in range(FINE_BITS)]
    return coarse, fine


def fine_sweep(env, amplitude, common, f):
    """Large-signal capacitance of one fine bank at each code of SWEEP_CODES."""
    wave = run(env, "sweep", sweep_deck(env, amplitude, common, f, "sweep.data"))
    t = wave["time"]
    diff = wave["v(tp)"] - wave["v(tn)"]
    current = (wave["i(vsp)"] - wave["i(vsn)"]) / 2
    dwell = sweep_dwell(f)
    caps = []
    for k, _ in enumerate(SWEEP_CODES):
        keep = (t >= k * dwell) & (t <= (k + 1) * dwell + 1e-15)
        caps.append(capacitance(t[keep], diff[keep], current[keep], f, k * dwell + SWEEP_SETTLE))
    return np.array(list(SWEEP_CODES)), np.array(caps)


def margin(env, coarse, fine):
    wave = run(env, "margin", margin_deck(env, coarse, fine, "margin.data"))
    f = wave["frequency"] if "frequency" in wave else next(iter(wave.values()))
    return start_margin(f, wave["ytotre"] + 1j * wave["ytotim"], wave["ycorere"] + 1j * wave["ycoreim"])


def lock_band(inductance, c_fixed, coarse_steps, fine_steps):
    """The coarse code whose fine-128 frequency is nearest the target."""
    c_lock = bank_capacitance(fine_steps, LOCK_FINE)
    f = [tank_frequency(inductance, c_fixed + bank_capacitance(coarse_steps, c) + c_lock)
         for c in range(2 ** COARSE_BITS)]
    return int(np.argmin(np.abs(np.array(f) - F_TARGET)))


def sample(env):
    """A mismatch sample: the fine sweep alone, at a fixed drive."""
    amplitude, f = SAMPLE_DRIVE
    codes, caps = fine_sweep(env, 2 * amplitude, env["vdd"] / 2, f)
    dnl = code_dnl(codes, -caps)
    print(f"fine_step_ff = {(caps[-1] - caps[0]) / (codes.size - 1) * 1e15:.5f}")
    print(f"fine_dnl_lsb = {np.abs(dnl).max():.4f}")
    print(f"fine_dnl_min_lsb = {dnl.min():.4f}")


def main():
    env = environment()
    try:
        if env["seed"]:
            sample(env)
            return
        devices = tank_devices(Path(env["netlist"]).read_text(), (LEVELS / "dco.sp").read_text())
        top = (2 ** COARSE_BITS - 1, 2 ** FINE_BITS - 1)
        high = transient(env, devices, "high", [(0.0, 0)], [(0.0, 0)])
        low = transient(env, devices, "low", [(0.0, top[0])], [(0.0, top[1])])

        # band table from the end frequencies and the driven banks
        amplitude = high["swing"] + low["swing"]
        common = (high["common"] + low["common"]) / 2
        coarse_steps, fine_steps = bank_steps(env, amplitude, common, (high["f"] + low["f"]) / 2)
        c_low = bank_capacitance(coarse_steps, top[0]) + bank_capacitance(fine_steps, top[1])
        inductance, c_fixed = fit_tank(high["f"], 0.0, low["f"], c_low)
        band = lock_band(inductance, c_fixed, coarse_steps, fine_steps)
        bands = band_figures(inductance, c_fixed, coarse_steps, fine_steps, band)
        c_lock = bank_capacitance(coarse_steps, band) + bank_capacitance(fine_steps, LOCK_FINE)
        f_lock_model = tank_frequency(inductance, c_fixed + c_lock)

        # lock band, reached from the opposite coarse code
        opposite = band ^ top[0]
        lock = transient(env, devices, "lock", [(0.0, opposite), (SWITCH_AT, band)], [(0.0, LOCK_FINE)],
                         LOCK_STOP, LOCK_WINDOW)
        settle = settle_time(lock["edges"], lock["f"], SWITCH_AT, SETTLE_TOLERANCE)

        # fine gain and DNL across the lock code
        codes, caps = fine_sweep(env, 2 * lock["swing"], lock["common"], lock["f"])
        c_codes = c_fixed + bank_capacitance(coarse_steps, band) + bank_capacitance(fine_steps, LOCK_FINE) \
            + caps - caps[list(codes).index(LOCK_FINE)]
        f_codes = np.array([tank_frequency(inductance, c) for c in c_codes])
        kf = -local_slope(codes, f_codes, LOCK_FINE, KF_HALF_WIDTH)
        dnl = code_dnl(codes, f_codes)

        # drift between neighbouring temperatures, each run as the lock run
        others = [temp for temp in DRIFT_TEMPS if temp != env["temp"]]
        if env["temp"] in DRIFT_TEMPS[::2]:
            others = [DRIFT_TEMPS[1]]
        drift_f = {env["temp"]: lock["f"]}
        for temp in others:
            other = transient(env, devices, f"lock_{temp:g}C", [(0.0, opposite), (SWITCH_AT, band)],
                              [(0.0, LOCK_FINE)], LOCK_STOP, LOCK_WINDOW, header_at(env, temp))
            drift_f[temp] = other["f"]
        drift = largest_local_slope(list(drift_f), list(drift_f.values()))

        start, f_start = margin(env, *top)
    except MeasureError as error:
        sys.exit(f"dco bench: {error}")

    runs = (lock, high, low)
    stress = {group: max(r["stress"][group] for r in runs) for group in BLOCKS.values()}
    worst = max(stress.values())
    print(f"f_high_ghz = {high['f'] / 1e9:.5f}")
    print(f"f_low_ghz = {low['f'] / 1e9:.5f}")
    print(f"lock_band = {band}")
    print(f"f_center_ghz = {lock['f'] / 1e9:.5f}")
    print(f"swing_v = {lock['swing']:.4f}")
    print(f"swing_min_v = {min(r['swing'] for r in runs):.4f}")
    print(f"power_mw = {lock['power'] * 1e3:.3f}")
    print(f"power_max_mw = {max(r['power'] for r in runs) * 1e3:.3f}")
    print(f"ptat_v = {lock['ptat']:.4f}")
    print(f"div2_ok = {int(all(r['divider_ok'] for r in runs))}")
    print(f"tail_vds_min_v = {min(r['tail_vds_min'] for r in runs):.4f}")
    print(f"coarse_settle_ns = {settle * 1e9:.2f}")
    print(f"l_fit_nh = {inductance * 1e9:.4f}")
    print(f"c_fixed_ff = {c_fixed * 1e15:.2f}")
    print(f"coarse_lsb_ff = {coarse_steps[0] * 1e15:.3f}")
    print(f"fine_lsb_ff = {fine_steps[0] * 1e15:.4f}")
    print(f"kf_khz = {kf / 1e3:.2f}")
    print(f"fine_dnl_lsb = {np.abs(dnl).max():.4f}")
    print(f"fine_dnl_min_lsb = {dnl.min():.4f}")
    print(f"band_step_min_mhz = {bands['step_min_hz'] / 1e6:.3f}")
    print(f"band_step_max_mhz = {bands['step_max_hz'] / 1e6:.3f}")
    print(f"fine_span_min_mhz = {bands['span_min_hz'] / 1e6:.3f}")
    print(f"overlap_min_pct = {bands['overlap_min'] * 100:.2f}")
    print(f"overlap_worst_band = {bands['overlap_worst_band']}")
    print(f"fit_error_mhz = {(f_lock_model - lock['f']) / 1e6:.3f}")
    for temp, f in sorted(drift_f.items()):
        print(f"f_center_{'m' if temp < 0 else ''}{abs(temp):g}c_ghz = {f / 1e9:.5f}")
    print(f"drift_ppm_k = {drift:.2f}")
    print(f"startup_margin = {start:.3f}")
    print(f"startup_f_ghz = {f_start / 1e9:.4f}")
    for group in BLOCKS.values():
        value, device = stress[group]
        print(f"stress_{group}_v = {value:.4f}")
        print(f"# {group}: largest terminal voltage on {device}", file=sys.stderr)
    print(f"stress_max_v = {worst[0]:.4f}")


if __name__ == "__main__":
    main()
