#!/usr/bin/env python3
"""DCO bench: tuning range, band overlap, fine gain, swing, power and the first divider's load.

Three transients of the whole DCO with its coil, the bias and two cml_div2 loads give the frequency
at coarse/fine 0/0 (f_high), 63/255 (f_low) and the preset 28/128 (f_center, swing, power, divider
figures). One driven run of the banks alone, at the preset's amplitude and frequency, gives every
bank bit's large-signal capacitance step. The two end transients fix L and the fixed capacitance,
and the band table (steps, overlap, K_f) comes from f = 1 / (2 pi sqrt(L C)).
"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from dco_measure import (MeasureError, band_figures, bank_capacitance, capacitance,  # noqa: E402
                         cycle_mean, fit_tank, frequency, rising_crossings, swing, tank_frequency)

ROOT = Path.cwd()
COARSE_BITS = 6
FINE_BITS = 8
PRESET = (28, 128)
STEP = 4e-12           # trap, 50 steps a cycle or more up to 5 GHz
STOP = 14e-9
SETTLE = 6e-9          # amplitude and dividers settled by then at every corner
DIVIDER_TOLERANCE = 1e-3
DIVIDER_MIN_SWING = 0.1


def environment():
    try:
        return {
            "dir": Path(os.environ["SIGNOFF_DIR"]),
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
        }
    except KeyError as missing:
        sys.exit(f"dco bench: {missing} is not set (run it through signoff)")


def bit_sources(prefix, code, bits, node):
    return "\n".join(f"V{prefix}{k} {node}{k}_src 0 {{vdd*{(code >> k) & 1}}}\n"
                     f"R{prefix}{k} {node}{k}_src {node}{k} 1k" for k in range(bits))


def transient_deck(env, coarse, fine, data):
    return f"""* dco bench, transient at coarse {coarse} fine {fine}
.include {env['header']}
.include {env['netlist']}
.include {ROOT / 'circuits/levels/dco.sp'}
.option method=trap

* supplies, the DCO on its own source for its power
VDCO vdd_dco 0 {{vdd}}
VDD vdd 0 {{vdd}}

* logic inputs through 1 kohm, EN with a 50 ps edge
{bit_sources('C', coarse, COARSE_BITS, 'c')}
{bit_sources('F', fine, FINE_BITS, 'f')}
VEN en_src 0 pwl 0 0 50p {{vdd}}
REN en_src en 1k
RPD pd 0 1k

* DCO, coil and bias
XDCO tp tn c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 f5 f6 f7 ptat en vdd_dco 0 dco
XCOIL tp tn 0 coil_pi
XBIAS vdd 0 pd nbias vcm ptat bias_beta

* tank loads, the feedback divider and the output-mode divider
* Each output drives the next divider's coupling cap in series with its clock gate, about 15 fF.
XDIVA tp tn qap qan qbap qban nbias vcm vdd 0 cml_div2
XDIVB tp tn qbp qbn qbbp qbbn nbias vcm vdd 0 cml_div2
CQAP qap 0 15f
CQAN qan 0 15f
CQBP qbp 0 15f
CQBN qbn 0 15f

* kick the tank off balance
.ic v(tp)={{vdd/2+0.1}} v(tn)={{vdd/2-0.1}}

.control
tran {STEP} {STOP} 0 {STEP}
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata {data} v(tp) v(tn) v(qap) v(qan) v(qbp) v(qbn) i(VDCO) v(xdiva.tailm) v(xdiva.tails) v(xdivb.tailm) v(xdivb.tails) v(ptat)
.endc
.end
"""


def driven_deck(env, amplitude, common, f, data):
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
        f"tran 1p {8 / f} 0 1p",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        f"wrdata {data} v(tp) v(tn) " + " ".join(probes),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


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


def transient(env, coarse, fine):
    wave = run(env, f"tran_{coarse}_{fine}", transient_deck(env, coarse, fine, f"tran_{coarse}_{fine}.data"))
    t = wave["time"]
    diff = wave["v(tp)"] - wave["v(tn)"]
    f = frequency(t, diff, SETTLE)
    edges = rising_crossings(t, diff, 0.0, SETTLE)
    result = {
        "f": f,
        "swing": swing(t, diff, SETTLE),
        "common": cycle_mean(t, (wave["v(tp)"] + wave["v(tn)"]) / 2, edges),
        "power": -cycle_mean(t, wave["i(vdco)"], edges) * env["vdd"],
        "ptat": cycle_mean(t, wave["v(ptat)"], edges),
    }

    # dividers at exactly f/2, and their tail V_DS
    divider_ok = True
    for side in ("a", "b"):
        out = wave[f"v(q{side}p)"] - wave[f"v(q{side}n)"]
        late = t >= SETTLE
        try:
            f_div = frequency(t, out - out[late].mean(), SETTLE, min_cycles=6)
        except MeasureError:
            divider_ok = False
            continue
        if abs(f_div / (f / 2) - 1) > DIVIDER_TOLERANCE or np.ptp(out[late]) / 2 < DIVIDER_MIN_SWING:
            divider_ok = False
    late = t >= SETTLE
    result["divider_ok"] = divider_ok
    result["tail_vds_min"] = min(wave[f"v(xdiv{side}.tail{latch})"][late].min()
                                 for side in ("a", "b") for latch in ("m", "s"))
    return result


def bank_steps(env, amplitude, common, f):
    wave = run(env, "banks", driven_deck(env, amplitude, common, f, "banks.data"))
    t = wave["time"]
    start = 2 / f    # plates and channels settled after two cycles

    def cap(kind, copy):
        # The differential capacitance seen by the tank: current into TP against v(tp) - v(tn).
        current = (wave[f"i(vs{kind}{copy}p)"] - wave[f"i(vs{kind}{copy}n)"]) / 2
        return capacitance(t, wave["v(tp)"] - wave["v(tn)"], current, f, start)

    coarse = [cap("c", k + 1) - cap("c", 0) for k in range(COARSE_BITS)]
    fine = [cap("f", k + 1) - cap("f", 0) for k in range(FINE_BITS)]
    return coarse, fine


def main():
    env = environment()
    try:
        preset = transient(env, *PRESET)
        high = transient(env, 0, 0)
        low = transient(env, 2 ** COARSE_BITS - 1, 2 ** FINE_BITS - 1)
        coarse_steps, fine_steps = bank_steps(env, 2 * preset["swing"], preset["common"], preset["f"])
        top = (2 ** COARSE_BITS - 1, 2 ** FINE_BITS - 1)
        c_high = 0.0
        c_low = bank_capacitance(coarse_steps, top[0]) + bank_capacitance(fine_steps, top[1])
        inductance, c_fixed = fit_tank(high["f"], c_high, low["f"], c_low)
        bands = band_figures(inductance, c_fixed, coarse_steps, fine_steps, PRESET[0])
        c_preset = bank_capacitance(coarse_steps, PRESET[0]) + bank_capacitance(fine_steps, PRESET[1])
        f_preset_model = tank_frequency(inductance, c_fixed + c_preset)
    except MeasureError as error:
        sys.exit(f"dco bench: {error}")

    runs = (preset, high, low)
    # transients
    print(f"f_high_ghz = {high['f'] / 1e9:.5f}")
    print(f"f_low_ghz = {low['f'] / 1e9:.5f}")
    print(f"f_center_ghz = {preset['f'] / 1e9:.5f}")
    print(f"swing_v = {preset['swing']:.4f}")
    print(f"swing_min_v = {min(r['swing'] for r in runs):.4f}")
    print(f"power_mw = {preset['power'] * 1e3:.3f}")
    print(f"power_max_mw = {max(r['power'] for r in runs) * 1e3:.3f}")
    print(f"ptat_v = {preset['ptat']:.4f}")
    print(f"div2_ok = {int(all(r['divider_ok'] for r in runs))}")
    print(f"tail_vds_min_v = {min(r['tail_vds_min'] for r in runs):.4f}")
    # driven banks with the fitted tank
    print(f"l_fit_nh = {inductance * 1e9:.4f}")
    print(f"c_fixed_ff = {c_fixed * 1e15:.2f}")
    print(f"coarse_lsb_ff = {coarse_steps[0] * 1e15:.3f}")
    print(f"fine_lsb_ff = {fine_steps[0] * 1e15:.4f}")
    print(f"kf_khz = {bands['kf_hz'] / 1e3:.2f}")
    print(f"band_step_min_mhz = {bands['step_min_hz'] / 1e6:.3f}")
    print(f"band_step_max_mhz = {bands['step_max_hz'] / 1e6:.3f}")
    print(f"fine_span_min_mhz = {bands['span_min_hz'] / 1e6:.3f}")
    print(f"overlap_min_pct = {bands['overlap_min'] * 100:.2f}")
    print(f"overlap_worst_band = {bands['overlap_worst_band']}")
    print(f"fit_error_mhz = {(f_preset_model - preset['f']) / 1e6:.3f}")


if __name__ == "__main__":
    main()
