#!/usr/bin/env python3
"""Conversions of the column TDC candidate, plain ngspice decks run side by side."""

import argparse
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[1]))
from model.waves import crossings, load_raw  # noqa: E402

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
CORNERS = {"tt": ("tt", "typ", 27, 1.2), "ss": ("ss", "wcs", 125, 1.14), "ff": ("ff", "bcs", -40, 1.26)}
CELLS = ["tdc_gro", "tdc_arb", "tdc_flop", "tdc_hsample", "tdc_column", "tdc_gate", "tdc_ctrl", "tdc"]
PERIOD_NS = 8.0
PHASE = {(0, 1, 0): 0, (1, 1, 0): 1, (1, 0, 0): 2, (1, 0, 1): 3, (0, 0, 1): 4, (0, 1, 1): 5}


def decode(bits, early, done, k=12):
    """Code of one word: K times the diagonal taken at H event 3, plus the races H lost."""
    if early:
        return "EARLY", None
    if not done:
        return "LATE", None
    phase = PHASE.get(tuple(bits[0:3]))
    if phase is None:
        return "invalid", None
    lf3, lf6, lf9 = bits[3:6]
    if phase in (2, 3, 4):
        events = phase + 6 * lf6
    elif phase in (0, 1):
        events = phase + 6 * (lf3 + lf9)
    else:
        events = 5 + 6 * (lf3 + lf9 - 1)
    lost = 12 - sum(bits[6:18])
    return max(0, k * (events - 4) + lost + 7), (events, lost)


def deck(corner, delays, secl, sech):
    models = PDK / "libs.tech" / "ngspice" / "models"
    process, passive, temp, vdd = CORNERS[corner]
    div = ["0 0"]
    for n, delay in enumerate([200.0] + list(delays)):
        rise = 8.0 + n * PERIOD_NS + delay / 1000
        div += [f"{rise:.5f}n 0", f"{rise + 0.02:.5f}n {{vdd}}", f"{rise + 4:.5f}n {{vdd}}", f"{rise + 4.02:.5f}n 0"]
    sections = [("VDD" if (secl >> b) & 1 else "0") for b in range(5)]
    sections += [("VDD" if (sech >> b) & 1 else "0") for b in range(5)]
    includes = "\n".join(f".include {HERE / (c + '.sp')}" for c in CELLS)
    raw = " ".join(f"RAW{k}" for k in range(18))
    saves = " ".join(f"v(raw{k})" for k in range(18))
    stop = 8.0 + (len(delays) + 1) * PERIOD_NS - 0.5
    return f"""Column TDC candidate, one conversion per REF cycle
.lib {models}/cornerMOSlv.lib mos_{process}
.lib {models}/cornerRES.lib res_{passive}
.lib {models}/cornerCAP.lib cap_{passive}
.include {PDK}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.temp {temp}
.param vdd={vdd}
{includes}
VDD VDD 0 PWL(0 0 1n {{vdd}})
VDDB VDDB 0 PWL(0 0 1n {{vdd}})
VREF REFS 0 PULSE(0 {{vdd}} 8n 20p 20p 3.98n 8n)
VDIV DIVS 0 PWL({" ".join(div)})
VRST RSTS 0 PWL(0 0 6n 0 6.02n {{vdd}})
XBREF REF REFS VDDB 0 sg13g2_buf_2
XBDIV DIV DIVS VDDB 0 sg13g2_buf_1
XBRST RSTB RSTS VDDB 0 sg13g2_buf_1
XT REF DIV RSTB {" ".join(sections)} {raw} EARLY DONE VDD 0 tdc
.option method=trap
.control
set num_threads=1
save v(ref) v(early) v(done) {saves}
tran 5p {stop}n 0 20p uic
write convert.raw
quit 0
.endc
.end
"""


def run(corner, delays, folder, secl, sech):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "convert.sp").write_text(deck(corner, delays, secl, sech))
    # the kit's start-up file loads the PSP models
    (folder / ".spiceinit").write_text((PDK / "libs.tech" / "ngspice" / ".spiceinit").read_text())
    started = time.time()
    with open(folder / "convert.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "convert.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                env=dict(os.environ, HOME=str(folder), PDK_ROOT=str(PDK.parent), PDK=PDK.name))
    seconds = time.time() - started
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed in {folder}")
    vdd = CORNERS[corner][3]
    names = ["v(ref)", "v(early)", "v(done)"] + [f"v(raw{k})" for k in range(18)]
    waves = load_raw(folder / "convert.raw", names)
    t = waves["time"]
    rows = []
    for n, delay in enumerate(delays):
        ref = (8.0 + (n + 1) * PERIOD_NS) * 1e-9
        index = np.searchsorted(t, ref + 3.95e-9)
        levels = [waves[f"v(raw{k})"][index] for k in range(18)]
        bits = [int(v > vdd / 2) for v in levels]
        early = waves["v(early)"][index] > vdd / 2
        done = waves["v(done)"][index] > vdd / 2
        ends = [x for x in crossings(t, waves["v(done)"], vdd / 2, True) if ref < x < ref + PERIOD_NS * 1e-9]
        code, fields = decode(bits, early, done)
        rows.append({"delay": delay, "code": code, "fields": fields, "bits": bits,
                     "half": sum(0.3 * vdd < v < 0.9 * vdd for v in levels),
                     "end_ns": (ends[0] - ref) * 1e9 if ends else None})
    return rows, seconds, len(delays) + 1


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("corner", choices=sorted(CORNERS))
    parser.add_argument("sweep", help="first:last:step in ps")
    parser.add_argument("--decks", type=int, default=4)
    parser.add_argument("--secl", type=int, default=3)
    parser.add_argument("--sech", type=int, default=6)
    parser.add_argument("--out", default="build/tdc_column")
    args = parser.parse_args()
    first, last, step = (float(x) for x in args.sweep.split(":"))
    delays = list(np.round(np.arange(first, last + 1e-9, step), 3))
    chunks = [delays[k::args.decks] for k in range(args.decks)]
    out = Path(args.out) / args.corner
    with ThreadPoolExecutor(args.decks) as pool:
        results = list(pool.map(lambda a: run(args.corner, a[1], out / f"deck{a[0]}", args.secl, args.sech),
                                enumerate(chunks)))
    rows = sorted((r for rs, _, _ in results for r in rs), key=lambda r: r["delay"])
    highest, reversal = None, 0
    for r in rows:
        bits = "".join(map(str, r["bits"]))
        print(f"{r['delay']:8.1f} ps  {str(r['code']):>7}  {r['fields']}  {bits[0:3]} {bits[3:6]} {bits[6:12]} "
              f"{bits[12:18]}  half {r['half']}  end {r['end_ns']}")
        if isinstance(r["code"], int):
            if highest is not None and r["code"] < highest:
                reversal = max(reversal, highest - r["code"])
            highest = r["code"] if highest is None else max(highest, r["code"])
    seconds = sum(s for _, s, _ in results)
    cycles = sum(c for _, _, c in results)
    ends = [r["end_ns"] for r in rows if r["end_ns"] is not None]
    print(f"largest reversal {reversal} LSB, latest end {max(ends):.2f} ns, "
          f"half-level bits {sum(r['half'] for r in rows)}, {seconds / cycles:.1f} s a cycle")


if __name__ == "__main__":
    main()
