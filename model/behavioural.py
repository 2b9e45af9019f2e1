"""Behavioural closed loop: dco.va with the loop logic and the behavioural TDC in d_cosim."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import decks, fit, waves

REF_PERIOD = 8e-9
REF_DELAY = 2e-9
REF_EDGE = 20e-12


@dataclass
class LoopSetup:
    vdd: float = 1.2
    temp: float = 27.0
    l_tank: float = 1.2e-9
    kf: float = 200e3
    f_preset: float = 4.0e9
    coarse: int = 32
    fine: int = 128
    step_ps: float = 8.0
    offset_ps: float = 0.0
    setpoint: int = 25
    start_error_ps: float = 60.0
    cycles: int = 192
    settle_cycles: int = 40

    @property
    def t_set(self):
        """Interval of the setpoint on the TDC line (the middle of the setpoint's code)."""
        return (self.offset_ps + (self.setpoint + 0.5) * self.step_ps) * 1e-12


def write_deck(setup, work, vvp):
    ref_cross = REF_DELAY + REF_EDGE / 2
    table = fit.band_table(setup.f_preset, setup.coarse, setup.fine, setup.kf, setup.l_tank)
    params = {
        "l_tank": setup.l_tank,
        "kf": setup.kf,
        "f_kf": setup.f_preset,
        "div_delay": ref_cross + setup.t_set + setup.start_error_ps * 1e-12,
    }
    t_stop = (setup.settle_cycles + setup.cycles + 2) * REF_PERIOD
    coarse = [f"c{k}" for k in range(6)]
    fine = [f"f{k}" for k in range(8)]
    outputs = coarse[::-1] + fine[::-1] + ["lock", "start"]
    digital = " ".join(f"d_{node}" for node in outputs)
    analog = " ".join(outputs)
    high = REF_PERIOD / 2 - REF_EDGE

    deck = f"""behavioural loop, dco.va with the loop logic and the behavioural TDC

* supply, temperature and reference
vdd vdd 0 {setup.vdd}
vtemp temp 0 {setup.temp}
vref ref 0 pulse(0 {setup.vdd} {REF_DELAY} {REF_EDGE} {REF_EDGE} {high} {REF_PERIOD})

* oscillator and divider
{decks.dco_model("dco_fit", params, [(c, c) for c in table])}
{decks.dco_instance("dco", "dco_fit", coarse, fine, "temp", "start", "div", "freq", "vdd", "0")}

* logic
{decks.bridges(setup.vdd)}
{decks.cosim_model("logic", vvp)}
ain [ref div] [d_ref d_div] to_logic
alogic [d_ref d_div] [{digital}] logic
aout [{digital}] [{analog}] to_analog

.options method=trap
.control
set filetype=binary
* The behavioural TDC sees edges through adc_bridge, so the step is held at 1 ps everywhere.
tran 1p {t_stop} 0 1p
write loop.raw v(ref) v(div) v(start) v(lock) v(freq)
quit 0
.endc
.end
"""
    path = work / "loop.sp"
    path.write_text(deck)
    return path


def settle(setup, work):
    """Run the settling transient and return (phase error in steps per cycle, cpu seconds)."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    osdi = decks.compile_dco(work)
    sources = [decks.ROOT / "benches" / "loop_model_harness.sv", decks.ROOT / "benches" / "register_setup.sv",
               decks.ROOT / "model" / "tdc_model.sv"] + [decks.RTL / name for name in decks.CORE_SOURCES]
    parameters = {
        "STEP_PS": setup.step_ps,
        "OFFSET_PS": setup.offset_ps,
        "PRESET_COARSE": setup.coarse,
        "PRESET_FINE": setup.fine,
        "SETPOINT": setup.setpoint,
    }
    vvp = decks.compile_logic(work, "loop_model", "loop_model_harness", sources, parameters)
    deck = write_deck(setup, work, vvp)
    decks.spiceinit(work, [osdi])

    cpu = decks.run(["ngspice", "-b", deck.name], work, work / "loop.log")

    trace = waves.load_raw(work / "loop.raw", ["ref", "div", "start"])
    return measure(trace, setup), cpu


def measure(trace, setup):
    level = setup.vdd / 2
    start = waves.crossings(trace["time"], trace["start"], level)
    if start.size != 1:
        raise waves.MeasureError(f"START rose {start.size} times")
    ref = waves.crossings(trace["time"], trace["ref"], level)
    ref = ref[ref > start[0]][: setup.cycles]
    if ref.size < setup.cycles:
        raise waves.MeasureError(f"only {ref.size} REF cycles after start")
    div = waves.crossings(trace["time"], trace["div"], level)
    intervals = waves.pair_intervals(ref, div, REF_PERIOD)
    return waves.phase_error_steps(intervals, setup.t_set, setup.step_ps * 1e-12)


def plot(errors, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.plot(np.arange(errors.size), errors, ".-", markersize=3, linewidth=0.8)
    axes.axhspan(-2, 2, color="0.9")
    axes.axvline(64, color="0.5", linestyle="--", linewidth=0.8)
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

    setup = LoopSetup()
    errors, cpu = settle(setup, Path(args.work))
    print(f"lock_err_steps = {waves.worst_abs(errors, 32):.3f}")
    print(f"cpu_settle_s = {cpu:.1f}")
    if args.plot:
        plot(errors, args.plot, "behavioural loop at tt: +60 ps start, type-I for 64 cycles, then type-II")


if __name__ == "__main__":
    main()
