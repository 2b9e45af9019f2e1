"""Behavioural closed loop: dco.va with pll_core and the behavioural TDC in d_cosim."""

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import decks, fit, measure, waves

REF_PERIOD = 8e-9
REF_DELAY = 2e-9
REF_EDGE = 20e-12
REF_CROSS = REF_DELAY + REF_EDGE / 2
HARNESS = decks.ROOT / "model" / "model_harness.sv"
TDC_MODEL = decks.ROOT / "model" / "tdc_model.sv"

# The code bits move only as the phase error does, so the step is set by the DIV edges that the
# frequency counter must see, not by the TDC.
MAX_STEP = 0.5e-9


@dataclass
class LoopSetup:
    vdd: float = 1.2
    temp: float = 27.0
    l_tank: float = 1.2e-9
    kf: float = 200e3
    f_kf: float = 4.0e9
    table: list = None
    # weight of each fine bit in fine LSB, LSB first
    fine_weights: tuple = fit.BINARY
    coarse: int = 32
    fine: int = 128
    step_ps: float = 8.0
    offset_ps: float = 0.0
    # measured TDC transfer as (interval in s, code), empty for the line alone
    tdc_points: list = field(default_factory=list)
    setpoint: int = 30
    alpha0: int = decks.ALPHA0
    alpha: int = decks.ALPHA
    rho: int = decks.RHO
    step_up: int = 120
    step_down: int = 120
    force_alpha: int = 0
    force_rho: int = 0
    cold: bool = False
    start_error_ps: float = 60.0
    stop: float = 6e-6
    temp_points: list = field(default_factory=list)
    shift_points: list = field(default_factory=list)
    # lock point on the measured transfer, which replaces the line's
    lock_ps: float = None

    @property
    def t_set(self):
        """Interval of the setpoint: the middle of the setpoint's code on the TDC line, or lock_ps."""
        if self.lock_ps is not None:
            return self.lock_ps * 1e-12
        return (self.offset_ps + (self.setpoint + 0.5) * self.step_ps) * 1e-12

    def band_table(self):
        if self.table is not None:
            return self.table
        nominal = fit.band_table(self.f_kf, self.coarse, self.fine, self.kf, self.l_tank)
        return [(c, c, c) for c in nominal]


def temp_source(setup):
    if not setup.temp_points:
        return f"vtemp temp 0 {setup.temp}"
    points = " ".join(f"{at:.6g} {value:.6g}" for at, value in setup.temp_points)
    return f"vtemp temp 0 pwl(0 {setup.temp_points[0][1]:.6g} {points})"


def shift_source(setup):
    """REF phase in ns (earlier is positive), as (time, ns) points."""
    if not setup.shift_points:
        return "vshift shift 0 0"
    pairs = [f"{at:.9g} {value:.6g}" for at, value in setup.shift_points]
    lines = [" ".join(pairs[k:k + 8]) for k in range(0, len(pairs), 8)]
    return "vshift shift 0 pwl(0 0 " + "\n+ ".join(lines) + ")"


def write_deck(setup, work, vvp, title):
    params = {
        "l_tank": setup.l_tank,
        "kf": setup.kf,
        "f_kf": setup.f_kf,
        "div_delay": REF_CROSS + setup.t_set + setup.start_error_ps * 1e-12,
        "ref_edge": REF_CROSS,
        "tdc_step": setup.step_ps * 1e-12,
        "tdc_offset": setup.offset_ps * 1e-12,
        "tdc_knots": len(setup.tdc_points),
    }
    for k, weight in enumerate(setup.fine_weights):
        params[f"fine_w{k}"] = weight
    for k, (interval, code) in enumerate(setup.tdc_points):
        params[f"tdc_x{k:02d}"] = interval
        params[f"tdc_c{k:02d}"] = code
    coarse = [f"c{k}" for k in range(6)]
    fine = [f"f{k}" for k in range(8)]
    code = [f"q{k}" for k in range(8)]
    outputs = coarse[::-1] + fine[::-1] + ["lock", "start"]
    digital_out = " ".join(f"d_{node}" for node in outputs)
    analog_in = ["ref", "div"] + code[::-1]
    digital_in = " ".join(f"d_{node}" for node in analog_in)
    high = REF_PERIOD / 2 - REF_EDGE

    deck = f"""{title}

* supply, temperature and reference
vdd vdd 0 {setup.vdd}
{temp_source(setup)}
vref ref 0 pulse(0 {setup.vdd} {REF_DELAY} {REF_EDGE} {REF_EDGE} {high} {REF_PERIOD})
{shift_source(setup)}

* oscillator, divider and the TDC's view of the phase
{decks.dco_model("dco_fit", params, setup.band_table())}
{decks.dco_instance("dco", "dco_fit", coarse, fine, "temp", "start", "div", "freq", "vdd", "0", "interval", code, "shift")}

* logic
{decks.bridges(setup.vdd)}
{decks.cosim_model("logic", vvp)}
ain [{' '.join(analog_in)}] [{digital_in}] to_logic
alogic [{digital_in}] [{digital_out}] logic
aout [{digital_out}] [{' '.join(outputs)}] to_analog

.options method=trap
.control
set filetype=binary
tran 0.1n {setup.stop:.6g} 0 {MAX_STEP:.6g}
write loop.raw v(ref) v(interval) v(start) v(temp) v(freq) v(shift)
quit 0
.endc
.end
"""
    path = work / "loop.sp"
    path.write_text(deck)
    return path


def compile_harness(setup, work):
    parameters = {
        "COLD": int(setup.cold),
        "PRESET_COARSE": setup.coarse,
        "PRESET_FINE": setup.fine,
        "ALPHA0": setup.alpha0,
        "ALPHA": setup.alpha,
        "RHO": setup.rho,
        "SETPOINT": setup.setpoint,
        "STEP_UP": setup.step_up,
        "STEP_DOWN": setup.step_down,
        "FORCE_ALPHA": setup.force_alpha,
        "FORCE_RHO": setup.force_rho,
    }
    sources = [HARNESS, TDC_MODEL] + [decks.RTL / name for name in decks.CORE_SOURCES]
    return decks.compile_logic(work, "model_loop", "model_harness", sources, parameters)


def run(setup, work, title="behavioural loop: dco.va, pll_core and the behavioural TDC"):
    """Run one loop transient; returns (trace, cycle log rows, cpu seconds)."""
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    osdi = decks.compile_dco(work)
    vvp = compile_harness(setup, work)
    deck = write_deck(setup, work, vvp, title)
    decks.spiceinit(work, [osdi])
    cpu = decks.run(["ngspice", "-b", deck.name], work, work / "loop.log")
    log = (work / "loop.log").read_text(errors="replace").lower()
    for bad in ["error", "timestep too small", "aborted", "transient solution failed"]:
        if bad in log:
            raise RuntimeError(f"{work.name}: ngspice reported '{bad}', see {work / 'loop.log'}")
    trace = waves.load_raw(work / "loop.raw", ["ref", "interval", "start", "temp", "freq", "shift"])
    if trace["time"][-1] < setup.stop * 0.999:
        raise waves.MeasureError(f"{work.name} ends at {trace['time'][-1]:.4g} s, before {setup.stop:.4g} s")
    cycles = measure.read_cycle_log(work / "cycles.txt")
    return trace, cycles, cpu


def phase_errors(trace, setup):
    """(REF edge times, phase error in TDC steps at each) from the model's interval node."""
    ref = waves.crossings(trace["time"], trace["ref"], setup.vdd / 2)
    intervals = measure.sample(trace["time"], trace["interval"] * 1e-9, ref)
    return ref, measure.phase_error_steps(intervals, setup.t_set, setup.step_ps * 1e-12)


def plot(errors, path, title, shift_at=64):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.plot(np.arange(errors.size), errors, ".-", markersize=3, linewidth=0.8)
    axes.axhspan(-2, 2, color="0.9")
    axes.axvline(shift_at, color="0.5", linestyle="--", linewidth=0.8)
    axes.set_xlabel("reference cycle after start")
    axes.set_ylabel("phase error (TDC steps)")
    axes.set_title(title, fontsize=9)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("work", help="run folder")
    parser.add_argument("--plot", help="PNG of the lock transient")
    args = parser.parse_args()

    setup = LoopSetup(stop=1.8e-6)
    trace, _, cpu = run(setup, args.work)
    ref, errors = phase_errors(trace, setup)
    start = waves.crossings(trace["time"], trace["start"], setup.vdd / 2)
    errors = errors[ref > start[0]]
    print(f"lock_err_steps = {waves.worst_abs(errors, 32):.3f}")
    print(f"cpu_s = {cpu:.1f}")
    if args.plot:
        plot(errors, args.plot, "behavioural loop at tt: +60 ps start, type-I for 64 cycles, then type-II")


if __name__ == "__main__":
    main()
