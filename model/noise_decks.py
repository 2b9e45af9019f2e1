"""Decks of the DCO noise budget: charge kicks on the transistor tank, .noise at the cycle's bias points,
and a kit inverter at its trip point."""

import math
import re
from pathlib import Path

import numpy as np

from model import blocks, decks

CIRCUITS = blocks.CIRCUITS
LEVELS = blocks.LEVELS

# Tank state of the budget: the DCO bench's preset
COARSE = 28
FINE = 128

# Kicks
KICKS = 20
KICK_START = 5e-9
KICK_CYCLES = 2
KICK_CHARGE = 20e-15
KICK_HALF_WIDTH = 2e-12
PERIOD_GUESS = 250e-12
GOLDEN = (math.sqrt(5) - 1) / 2

# .noise sweep, points a decade from 1 kHz to 10 GHz
NOISE_START = 1e3
NOISE_STOP = 1e10
NOISE_PER_DECADE = 5
AC_FREQ = 1e5

# Trip-point sweep of the inverter, 1 MHz to 1 THz
EDGE_START = 1e6
EDGE_STOP = 1e12
EDGE_PER_DECADE = 10
EDGE_AT = 100e-12
EDGE_STOP_TIME = 400e-12


class DeckError(RuntimeError):
    pass


def noise_points(start, stop, per_decade):
    decades = np.log10(stop / start)
    count = int(round(decades * per_decade)) + 1
    return np.geomspace(start, stop, count)


# ---------------------------------------------------------------------------------------------
# Kicks

def kick_times(count=KICKS):
    """Kick centres about two cycles apart. The offset in the cycle steps by the golden ratio, so the
    kicks cover the cycle evenly whatever the tank's actual period."""
    index = np.arange(count)
    offset = np.mod(index * GOLDEN, 1.0)
    return KICK_START + (KICK_CYCLES * index + offset) * PERIOD_GUESS


def kick_stop(times):
    return float(times[-1] + (KICK_CYCLES + 2) * PERIOD_GUESS)


def kick_source(times, charge):
    """Triangular current pulses into TP of the given charge each; a charge of 0 keeps the same
    breakpoints, so the reference run steps through the same time points."""
    peak = charge / KICK_HALF_WIDTH
    points = [(0.0, 0.0)]
    for at in times:
        points += [(at - KICK_HALF_WIDTH, 0.0), (at, peak), (at + KICK_HALF_WIDTH, 0.0)]
    text = " ".join(f"{t:.9g} {i:.6g}" for t, i in points)
    return f"* bench stimulus: charge kicks into TP\nikick 0 tp pwl({text})"


def kick_deck(corner, times, charge):
    stop = kick_stop(times)
    title = f"dco noise: transistor tank with {len(times)} charge kicks of {charge * 1e15:.3g} fC into TP"
    deck = blocks.tank_deck(corner, title, [(0.0, COARSE)], [(0.0, FINE)], stop)
    anchor = ".options method=trap"
    if anchor not in deck:
        raise DeckError("tank deck has no '.options method=trap' line to place the kicks before")
    return deck.replace(anchor, kick_source(times, charge) + "\n" + anchor), stop


# ---------------------------------------------------------------------------------------------
# Bias points

def noise_deck(corner, points):
    """DCO, coil and bias with TP and TN held at each bias point of the cycle. For every point the
    deck writes the noise current into TP, into TN and of their sum, and the AC current into both
    from the PTAT line; at the first point also the noise on PTAT and NBIAS.

    points: list of (v_tp, v_tn).
    """
    vdd = corner.vdd
    dco_sp = LEVELS / "dco.sp"
    nets = {"TP": "tp", "TN": "tn", "PTAT": "ptat", "EN": "en", "VDD": "vdd", "VSS": "0"}
    nets.update({f"C{k}": ("vdd" if (COARSE >> k) & 1 else "0") for k in range(6)})
    nets.update({f"F{k}": ("vdd" if (FINE >> k) & 1 else "0") for k in range(8)})
    bias_nets = {"VDD": "vdd", "VSS": "0", "PD": "0", "NBIAS": "nbias", "VCM": "vcm", "PTAT": "ptat_bias"}
    sweep = f"dec {NOISE_PER_DECADE} {NOISE_START:g} {NOISE_STOP:g}"

    control = []
    plot = 0
    for index, (v_tp, v_tn) in enumerate(points):
        control += [f"alter vholdp dc = {v_tp:.6f}", f"alter vholdn dc = {v_tn:.6f}"]
        outputs = [("p", "v(wp)"), ("n", "v(wn)"), ("s", "v(ws)")]
        if index == 0:
            outputs += [("ptat", "v(ptat)"), ("nbias", "v(nbias)")]
        for label, node in outputs:
            plot += 2
            control += [f"noise {node} vptatac {sweep}", f"setplot noise{plot - 1}",
                        f"wrdata noise_{index:02d}_{label}.txt onoise_spectrum", "setplot const"]
        control += [f"ac lin 1 {AC_FREQ:g} {AC_FREQ:g}",
                    f"wrdata ac_{index:02d}.txt i(vholdp) i(vholdn)", "setplot const"]

    return f"""dco noise: core, banks, coil and bias held at {len(points)} bias points of the cycle
.include {corner.header}
.include {corner.netlist}
.include {dco_sp}

vdd vdd 0 {vdd}
ven en_l 0 {vdd}
XEN en en_l vdd 0 sg13g2_buf_1
{decks.instance("BIAS", CIRCUITS / "bias_beta.sp", "bias_beta", bias_nets)}
* bench stimulus for the PTAT sensitivity, 0 V at DC. Its plus side is the DCO's, since the AC volt
* has to land on the high-impedance varactor side, not on the bias output.
vptatac ptat ptat_bias dc 0 ac 1
{decks.instance("DCO", dco_sp, "dco", nets)}
XL tp tn 0 coil_pi

* held tank nodes; i(vhold) is the current the circuit pushes into TP and TN
vholdp tp 0 dc 0.6
vholdn tn 0 dc 0.6
hp wp 0 vholdp 1
hn wn 0 vholdn 1
bs ws 0 v = i(vholdp) + i(vholdn)

* KLU breaks .noise
.options sparse
.control
{chr(10).join(control)}
quit 0
.endc
.end
"""


def edge_deck(corner):
    """A kit inverter held at its trip point by an ideal feedback inductor, loaded by another, and a
    second copy switched by a kit inverter for its output slope."""
    vdd = corner.vdd
    return f"""dco noise: kit inverter at its trip point for the edge jitter estimate
.include {corner.header}
.include {corner.netlist}

vdd vdd 0 {vdd}
XINV out in vdd 0 sg13g2_inv_1
XLOAD load out vdd 0 sg13g2_inv_1
* bench elements: DC feedback to the trip point, AC ground on the input
lfeedback out in 1k
cground in 0 1u
vnin nin 0 dc 0 ac 1
rnin nin 0 1k

* switching copy
vedge drive 0 pwl(0 0 {EDGE_AT:g} 0 {EDGE_AT + 20e-12:g} {vdd})
XSHAPE shaped drive vdd 0 sg13g2_inv_1
XSWITCH switched shaped vdd 0 sg13g2_inv_1
XSWITCHLOAD load2 switched vdd 0 sg13g2_inv_1

.options sparse
.control
noise v(out) vnin dec {EDGE_PER_DECADE} {EDGE_START:g} {EDGE_STOP:g}
setplot noise1
wrdata edge_noise.txt onoise_spectrum
setplot const
tran 1p {EDGE_STOP_TIME:g} 0 1p
wrdata edge_tran.txt v(switched)
quit 0
.endc
.end
"""


# ---------------------------------------------------------------------------------------------
# Output files

_NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


def read_columns(path, columns, freq=None):
    """Rows of a wrdata file as an array; a missing file, a garbled number, a wrong column count or
    frequencies other than freq fail."""
    path = Path(path)
    if not path.is_file():
        raise DeckError(f"{path.name} was not written")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != columns or not all(_NUMBER.match(word) for word in words):
            raise DeckError(f"{path.name} line {number} is not {columns} numbers: {line.strip()[:60]}")
        rows.append([float(word) for word in words])
    data = np.array(rows, float)
    if data.size == 0:
        raise DeckError(f"{path.name} is empty")
    if not np.all(np.isfinite(data)):
        raise DeckError(f"{path.name} holds a value that is not finite")
    if freq is not None:
        if data.shape[0] != len(freq) or not np.allclose(data[:, 0], freq, rtol=1e-4):
            raise DeckError(f"{path.name} does not hold the {len(freq)} frequencies of its sweep")
    return data


def read_spectrum(path, freq):
    """Noise PSD (unit^2/Hz) of a wrdata file of onoise_spectrum."""
    data = read_columns(path, 2, freq)
    density = data[:, 1]
    if np.any(density < 0):
        raise DeckError(f"{Path(path).name} holds a negative noise density")
    return density ** 2
