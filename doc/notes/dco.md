# DCO

The DCO is a complementary LC oscillator on an off-cell 1.2 nH coil. The tank is tuned by a 6-bit coarse
bank of switched MIM capacitors, an 8-bit fine bank of MOS varactors and a small varactor on the PTAT
bias. A bank bit at 1 switches its capacitor in and lowers the frequency. Every bank bit and EN reach
the banks through kit buffers, so the logic drives the DCO directly.

## Ports

| port | direction | function |
|---|---|---|
| TP, TN | inout | tank, the coil (coil_pi) and the dividers connect here |
| C0..C5 | in | coarse code, C5 is the MSB |
| F0..F7 | in | fine code, F7 is the MSB, the loop runs at fine = 128 - y |
| PTAT | in | PTAT voltage from bias_beta, about 0.4 V at -40 C and 0.6 V at 125 C |
| EN | in | enable, high runs the core |
| VDD, VSS | supply | 1.2 V |

## Tank

The coil is as large as the fine gain allows. The fine LSB is the smallest varactor the
kit allows (0.15 x 0.13 um), and at 1.5 nH it gave 280 kHz an LSB, so the coil is 1.2 nH with Q = 10 at
4 GHz. Its series resistance follows the metal (+0.39 %/K), which alone pulls the tank down about 0.7 %
from -40 to 125 C.

The tank capacitance is about 1.1 pF differential at the top band. It is made up as follows (differential
values, tt):

| part | capacitance |
|---|---|
| core, coil winding, tank wiring, dividers, bank parasitics (fitted) | about 600 fF |
| fixed MIM in dco_coarse | 283 fF |
| coarse bank, all in | 63 x 6.1 fF |
| fine bank, all in | 255 x 0.19 fF |

## Core

The core is a cross-coupled NMOS pair under a cross-coupled PMOS pair. There is no tail current
source. With a mirrored tail the core did not start at ss in the low band, because 1.14 V does not hold a
saturated tail plus both gate-source drops. The NMOS tail is now a plain switch on EN, and the pair widths
set the current.

The pair widths are set by the start-up margin, which is lowest at ss and 125 C in the lowest band
(coarse 63, fine 255), where the coil's Q is 7.2 and every coarse switch is on. We define the margin as
the core's negative conductance over every other loss of the loaded tank, both read at the tank's
resonance from .op and .ac (see Testbench). At 96 um a side it was 1.60 with every load on the tank. At
140 um it is about 2.2. The NMOS length went from 0.26 um to 0.2 um at the same time, because the pair's
capacitance is what costs tuning range: 0.26 um reached only 2.05 for the capacitance that gives 2.24 at
0.2 um. The PMOS pair stays at minimum length, since its headroom sets the current at ss.

Because nothing regulates the current, power follows the corner and the temperature (see Results).

## Coarse bank

Each coarse cell is a pair of MIM capacitors, one from each tank node, joined by an NMOS switch. The unit
is 16 fF a side with a 6 um switch, about 6 fF differential when in. C0 to C2 are 1, 2 and 4 units. C3 to
C5 drive 1, 2 and 4 segments of eight units. Every cell is built of the same unit capacitor, so the
segments and the binary bits share one perimeter-to-area ratio.

An off cell's plates follow the tank almost fully, so their DC level sets the stress on the switch. They
sit at 0.6 VDD on a resistive divider of their own, fed from an inverter of the bit, and swing between
about 0.15 V and 1.35 V at ff and -40 C. The switch's gate is at ground, so it stays off over the whole
cycle and its largest terminal voltage stays below the 1.65 V that the kit's process specification
(SG13G2 Process Specification, sections 2.1 and 2.2) gives its 1.2 V transistors. The divider's parallel
resistance is scaled to the plate's capacitance (16.5 kohm for a segment, 130 kohm for a unit), so
every cell recharges with a time constant near 2.5 ns when its bit turns off. Together the dividers load
the tank by about 3 % of its loss at ss and 125 C, and draw about 0.3 mA with every bit at 0.

When a bit turns on, two minimum NMOS pull the plates to ground, and the switch gets its full gate drive
within a cycle. An on cell's plates sit at the differential virtual ground, so neither the pull-downs nor
the dividers load the tank then.

## Fine bank

A fine bit is a set of inversion-mode NMOS varactors (rfmode=1), gates on the tank. The TP and TN halves of
a bit share one source-drain node driven by an inverter. A bit at 1 pulls that node low and the
channels invert under the tank's 0.6 V common mode, which adds capacitance. Since the differential currents
cancel on the shared node, the inverter only carries the second-harmonic common mode. The inverters of
F5 to F7 are 2, 4 and 8 times the minimum. With minimum inverters the 128-unit node still moved the bank
by tens of LSB a nanosecond after the 127 to 128 step.

## Temperature varactor

The farlocksynth architecture (section Analog blocks) has a PTAT-biased varactor cancel the coil's
drift. In simulation the rest of the tank drifts the other way, and more than cancels the coil at ff.
So dco_tc has to add capacitance as the temperature rises.

Each side of dco_tc is an NMOS varactor (rfmode=1) with its gate on the filtered PTAT line from
bias_beta and its channel on the tank node. The channel inverts near the bottom of that side's swing.
A rising PTAT and a falling threshold voltage both widen the inverted part of the cycle, so the two
temperature effects add. The first cut had the gates on the tank and the channels on PTAT, where the
PTAT rise and the threshold fall cancel. There the varactor did almost nothing and even made ff worse.
The varactor is 20 um2 a side. Its effect is weak, because the channel only inverts in the bottom of the
swing. We measured it with short transients of the loaded tank (5 ns, frequency from 2.5 ns on) at fine
128, coarse 21 at ff and coarse 30 at ss, at -40, 27 and 125 C, before the final runs:

| dco_tc a side | ff, -40 to 27 C | ff, 27 to 125 C | ss, -40 to 27 C | ss, 27 to 125 C |
|---|---|---|---|---|
| 5 um2 | +134.0 | +79.7 | +19.0 | -28.6 |
| 20 um2 | +114.2 | +54.9 | +10.4 | -44.9 |

(local slopes in ppm/K). Every 15 um2 takes about 20 ppm/K off ff below 27 C, but also about 16 ppm/K
off ss above 27 C, where the tank already falls. The spread between those two slopes, about 160 ppm/K,
does not depend on the varactor, so no size holds both corners within 40 ppm/K. 20 um2 lowers the
steepest slope of the design (ff below 27 C) and leaves ss above 27 C at about -45 ppm/K. A larger
varactor would balance the two near 75 ppm/K, but it costs about 2.3 MHz of top band an um2 at ff and
-40 C, and the top band has about 100 MHz left. The final runs (see Results) read +115 and +51 ppm/K at
ff, +40 and -17 at tt, and +11 and -46 at ss.

## Testbench

The dco bench (benches/dco.py) runs at every corner at -40 and 125 C. The DCO runs on the coil with
bias_beta supplying PTAT and the divider bias, and the tank carries every load it has on the chip: the
divider level (two cml_div2, cml2cmos and the TSPC chain, with a kit inverter on DIV for the TDC input)
and the output path (cml_div2, out_mux and cml_buf into 0.25 pF a side, 4.0 GHz mode). The first cut
loaded the tank with two bare cml_div2, and the output path alone then pulled the tank down about
48 MHz.

| run | what it is | figures |
|---|---|---|
| transient at coarse/fine 0/0 | 7.5 ns, trap at 4 ps, measured after 3 ns | f_high_ghz |
| transient at 63/255 | as above | f_low_ghz |
| banks alone, driven at the end transients' mean swing and frequency | one copy of a bank a bit, 5 cycles | coarse_lsb_ff, fine_lsb_ff |
| the two end frequencies with the bank steps | f = 1 / (2 pi sqrt(L C)) | l_fit_nh, c_fixed_ff, band_step_min_mhz, band_step_max_mhz, fine_span_min_mhz, overlap_min_pct |
| transient at the lock band, fine 128 | 13 ns, starts at the opposite coarse code and switches at 2.5 ns, measured after 9 ns | lock_band, f_center_ghz, swing_v, power_mw, ptat_v, coarse_settle_ns, fit_error_mhz |
| the three transients above | | div2_ok, tail_vds_min_v, swing_min_v, power_max_mw, stress_*_v |
| one fine bank driven at the lock run's swing, code stepped 122 to 134 in one transient | 1 ns settle and 3 cycles a code | kf_khz, fine_dnl_lsb, fine_dnl_min_lsb |
| lock transient again at 27 C (at -40 and 125 C when the point is at 27 C) | as the lock run | f_center_*c_ghz, drift_ppm_k |
| .op and .ac of the loaded tank at 63/255, and of a copy of the core at the same bias | 3 to 5 GHz, 5 MHz steps | startup_margin, startup_f_ghz |

Every tank deck gives each node 1 Gohm to ground (`.option rshunt=1e9`). The TSPC chain's dynamic
nodes have no other DC path, and without it the operating point at -40 C could end in NaN.

Frequencies come from interpolated zero crossings of v(TP) - v(TN), and swing is half the peak-to-peak of
each whole cycle, averaged. The swing must agree within 3 % between the first and last third of the
window, so an oscillator that has not settled fails the run. The bank steps are taken from the
fundamental of the current each copy draws, so the varactors are seen at their real swing. Overlap is
(f(c+1, fine 0) - f(c, fine 255)) / (f(c, fine 0) - f(c, fine 255)), the minimum over c. The lock band is
the coarse code whose fine-128 frequency is nearest 4.0 GHz in that table, so the lock code is fine 128
at every corner. fit_error_mhz is the table's frequency at the lock code against the lock transient, a
check on the method.

K_f is the local slope at the lock code: a least-squares line through the frequencies of fine codes 122
to 134, each from the swept bank's capacitance and the fitted tank. The DNL of each step is its frequency
step over the mean step of the sweep, minus 1. fine_dnl_lsb is the largest magnitude and fine_dnl_min_lsb
the most negative. A mismatch sample (the dco_fine_monotonic row, 8 samples) runs this sweep alone, at a
fixed drive of 1.1 V differential peak and 4.0 GHz, and prints the DNL figures and the mean step. The
row samples at tt only, since the units' mismatch rather than the corner sets the DNL, and every
corner's nominal run prints the DNL without mismatch. Each sample costs about a CPU minute.

coarse_settle_ns is the time from the coarse change until the frequency over every eight cycles stays
within 1 MHz (a tenth of a band step) of the lock figure. Because the lock run starts from the opposite
coarse code, every coarse bit flips, half of them on and half off.

drift_ppm_k is the frequency slope between the point's temperature and 27 C, relative to their mean
frequency. The points at -40 and 125 C together give both local slopes, and the larger magnitude of the
two is the drift. An end-point average over -40 to 125 C would hide the curvature.

The start-up margin comes from two differential admittances over 3 to 5 GHz: Y_total of the whole loaded
tank with EN high (a 1 A AC current between TP and TN), and Y_core of a copy of dco_core driven
differentially at the tank's operating-point common mode. At the frequency where Im(Y_total) crosses
zero, the margin is -Re(Y_core) / (Re(Y_total) - Re(Y_core)). The core's own output conductance is part
of Re(Y_core), so it counts against the core.

stress_max_v is the largest voltage between any two terminals (gate, drain, source, bulk) of any
transistor in dco_core, dco_coarse, dco_fine and dco_tc, over the three transients after 2 ns. The
device list is read from the simulated netlist. The first 2 ns hold the kick that starts the bench's
oscillator, which the chip's start-up does not have.

## Results

Schematic, every load on the tank, run a corner at a time with `signoff sim signoff/farlocksynth.toml
dco --corner C`, which runs -40 and 125 C and the corner's own temperature. The tt run had the mismatch
samples of the dco_fine_monotonic row. The ss and ff runs had `--samples 0`, so the sampled row was not
run there. The tt nominal runs still drove the fine sweep's bits through 1 kohm (see Design failures),
ss and ff drove them directly.

| figure | tt, -40 C | tt, 27 C | tt, 125 C | ss, -40 C | ss, 125 C | ff, -40 C | ff, 125 C |
|---|---|---|---|---|---|---|---|
| f_high_ghz | 4.346 | 4.362 | 4.361 | 4.441 | 4.430 | 4.206 | 4.274 |
| f_low_ghz | 3.648 | 3.655 | 3.644 | 3.663 | 3.644 | 3.602 | 3.632 |
| overlap_min_pct | 75.7 | 75.6 | 75.9 | 69.6 | 69.6 | 80.3 | 80.8 |
| fine_span_min_mhz | 54.5 | 54.9 | 56.1 | 47.0 | 47.3 | 60.0 | 63.9 |
| band steps (MHz) | 5.6 to 20.1 | 5.7 to 20.4 | 5.7 to 20.7 | 6.3 to 22.8 | 6.4 to 23.1 | 4.8 to 16.9 | 5.1 to 17.9 |
| lock band, f_center_ghz | 27, 3.998 | 28, 3.995 | 27, 4.002 | 31, 4.004 | 30, 3.997 | 16, 4.000 | 22, 3.999 |
| kf_khz | 292 | 288 | 293 | 243 | 247 | 323 | 329 |
| fine_dnl_min_lsb (no mismatch) | -0.12 | -0.31 | -0.38 | -0.22 | -0.31 | -0.30 | -0.25 |
| swing_v (min) | 1.31 (1.29) | 1.27 (1.25) | 1.21 (1.17) | 1.20 (1.18) | 1.09 (1.04) | 1.41 (1.39) | 1.32 (1.29) |
| power_mw (max) | 6.0 (6.2) | 6.8 (7.1) | 8.0 (8.4) | 4.1 (4.3) | 5.8 (6.0) | 8.7 (8.9) | 11.1 (11.4) |
| div2_ok, tail_vds_min_v | 1, 0.190 | 1, 0.207 | 1, 0.229 | 1, 0.164 | 1, 0.187 | 1, 0.216 | 1, 0.270 |
| coarse_settle_ns | 7.2 | 6.5 | 5.2 | 7.4 | 6.4 | 6.3 | 3.8 |
| startup_margin | 6.57 | 5.25 | 3.92 | 3.17 | 2.44 | 10.97 | 5.63 |
| stress_max_v | 1.322 | 1.291 | 1.265 | 1.269 | 1.207 | 1.417 | 1.336 |
| drift_ppm_k | 40.0 | 39.7 | -17.1 | 10.6 | -46.4 | 115.4 | 50.6 |

drift_ppm_k is the local slope between the point's temperature and 27 C, and at tt, 27 C the larger of
the two. Power is the lock run's, and the maximum over the three transients in parentheses. The lock
band moves with the corner, and fine 128 stays within 5 MHz of 4.0 GHz at every point.

Every locked row holds at every point: f_low at most 3.663 GHz, f_high at least 4.206 GHz (ff, -40 C),
overlap at least 69.6 % (ss). The dividers toggle at every point, with at least 0.164 V of tail V_DS.
The largest terminal voltage is 1.417 V (ff, -40 C), below the 1.65 V that the SG13G2 Process
Specification (sections 2.1 and 2.2) gives V_GS of the 1.2 V NMOS and PMOS at 125 C. The lowest start-up
margin is 2.44 at ss and 125 C.

K_f at the lock code is 243 to 247 kHz at ss but 288 to 293 at tt and 323 to 329 at ff, above the
budget. Power is 4.1 to 11.1 mW against the 6 mW budget, highest at ff and 125 C.

Under mismatch (tt, 8 samples a temperature, fixed drive) the fine bank fails the dco_fine_monotonic
row, see Open points. In the tt run one sample at -40 C gave no value, as its sweep stopped on a time
step too small. We then ran tt at -40 C again with the bits driven directly (`signoff sim ... dco
--corner tt --at temp=-40`). The nominal sweep there read K_f 283 kHz and fine_dnl_min_lsb -0.18 (292 and -0.12
through 1 kohm). The failed sample gave -0.85 LSB, but samples 2, 7 and 8 stopped instead, each
on the LSB's source-drain node at a code edge. The same decks with `.option method=gear` ran through
(samples 2 and 7, run by hand). The bench still uses trap, since every figure above was taken with it.

A point costs about 5 CPU minutes (ff, sampled every 2 s): the end transients 33 to 42 s each, the
driven banks 57 to 65 s, the lock run 70 s, the fine sweep 27 to 31 s, the drift run at 27 C 62 to 70 s
and the margin 3 to 9 s. A mismatch sample runs the fine sweep alone, about 20 to 60 s. That is above the
4 minutes a point we aim for, and nothing was cut this round.

## Open points

- Drift misses the 40 ppm/K aim at ff below 27 C, and ss above 27 C falls the other way (see
  Temperature varactor). A PTAT-biased varactor shifts every corner alike, so holding 40 ppm/K at
  every corner needs a corner-dependent term or the slow second accumulator of the plan.
- K_f at the lock code is above the 150 to 250 kHz budget (see Results). The LSB is already the
  smallest device the kit allows, so the gain an LSB gives can only come down through a larger tank
  capacitance (a smaller coil, which costs power and start-up margin) or a series capacitor in front of
  the fine bank. The series capacitor needs a DC path to the varactor gates. Through a resistor large
  enough not to load the tank, every MSB step would shift the gates' DC level by up to about 0.1 V,
  and that recovers over tens of nanoseconds, longer than a reference period. Neither was done.
- Power is not regulated and rose with the wider pairs, above the 6 mW budget at ff (see Results). The
  pair widths are set by the start-up margin at ss and 125 C, so the power cannot come down without a
  current control that also leaves ss its headroom.
- The fine bank is not monotonic under mismatch. At tt, 3 of the 7 samples that ran at -40 C and 3 of 8
  at 125 C gave fine_dnl_min_lsb between -1.7 and -5.0 LSB, so the dco_fine_monotonic row fails. The binary
  bank switches 127 minimum units out and 128 in at the lock code, and the mismatch of that many
  0.15 x 0.13 um devices is a few LSB. The mean step of the samples also spreads from 0.13 to 0.24 fF.
  The fix is a segmented bank, for example the upper three bits as seven equal cells of 32 units on a
  thermometer code decoded inside the DCO level, so a code step near 128 moves one cell at most. That
  keeps the ports but needs a decoder of kit cells and new drivers, and was not done.
- Band steps run from 4.8 to 23.1 MHz over the corners, outside 10 to 15 MHz, because a constant
  capacitance step moves the frequency as f^3. Overlap stays at 69.6 % or more, so band search is
  unaffected.
- A coarse change still leaves a tail of a few MHz that decays with the plates' 2.5 ns time constant,
  from the junction capacitance of the off switches following the plate voltage.
- No supply network (1 nH and 0.5 ohm) is in this testbench yet, so supply pushing is not measured.

## Design failures

| failure | cause | fix |
|---|---|---|
| K_f near 480 kHz | a 0.3 um wide fine unit, whose large-signal step came out at about twice the hand estimate | unit at the kit's minimum width, coil from 1.5 to 1.2 nH |
| no start-up at ss in the low band | the mirrored NMOS tail and both pairs did not fit in 1.14 V | tail made an enable switch, PMOS pair at minimum length, pairs widened |
| tail current well below the mirror ratio at tt | the mirror gate sat 30 mV lower while oscillating, probably pulled by the tail node's second harmonic through Cgd (not pursued) | went away with the mirror |
| drift +71 ppm/K at ff | channels on PTAT, where the PTAT rise cancels the threshold fall, and the core and banks already drift upward | gates on PTAT and channels on the tank, 5 um2 a side |
| off coarse switches at 1.81 to 1.83 V gate to plate (ff, -40 C, 0/0) | the off plates sat at VDD through 110 kohm and followed the tank's swing | plates at 0.6 VDD on their own dividers |
| start-up margin 1.60 at ss, 125 C, 63/255 with every load | pairs of 96 um, sized before the output path loaded the tank | pairs of 140 um, NMOS length 0.2 um |
| a coarse change settled over more than 10 ns and 70 MHz | with plates biased at mid-supply through 110 kohm, a bit turning off left its plates near -0.2 V (charge from the switch's gate), so the switch turned on in every negative half cycle until the plates recharged with a 14 ns time constant | divider resistance scaled to each plate (2.5 ns), pull-downs for a bit turning on |
| top band fell to 3.95 GHz at ff and -40 C | the larger core and the output path's load | fixed MIM from 483 to 283 fF |
| 127 to 128 step read -62 LSB in the direct sweep | the minimum inverter on the 128-unit source-drain node had not settled 0.5 ns after the step | wider inverters on F5 to F7 |
| no operating point at tt and -40 C with every load, NaN on every node | the TSPC chain's dynamic nodes have no DC path but subthreshold leakage, so at cold the matrix is near singular; whether Newton got through depended on details as small as 1 kohm on a bit input | `.option rshunt=1e9` in the dco bench's tank decks (about 1 nA a node) |
| fine_dnl_min_lsb down to -5.0 LSB in 3 of 8 mismatch samples at tt | binary bank of minimum units, whose mismatch at the 127 to 128 carry is a few LSB | open, a segmented bank is needed (see Open points) |
| a mismatch sample's fine sweep stopped on a time step too small (tt, -40 C) | trap on the LSB's source-drain node at a code edge, with the RF (NQS) varactor model | driving the bits directly moved the failure to other samples; gear ran them through by hand, the bench is not changed yet |
