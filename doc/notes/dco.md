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
| fixed MIM in dco_coarse | 483 fF |
| coarse bank, all in | 63 x 6.1 fF |
| fine bank, all in | 255 x 0.19 fF |

## Core

The core is a cross-coupled NMOS pair under a cross-coupled PMOS pair. There is no tail current
source. With a mirrored tail the core did not start at ss in the low band, because 1.14 V does not hold a
saturated tail plus both gate-source drops. The NMOS tail is now a plain switch on EN, and the pair widths
set the current. The NMOS pair uses twice the minimum length against flicker upconversion. The PMOS
pair is at minimum length, since its headroom is what sets the current at ss.

Because nothing regulates the current, power follows the corner and the temperature (see Results).

## Coarse bank

Each coarse cell is a pair of MIM capacitors, one from each tank node, joined by an NMOS switch. The unit
is 16 fF a side with a 6 um switch, about 6 fF differential when in. C0 to C2 are 1, 2 and 4 units. C3 to
C5 drive 1, 2 and 4 segments of eight units. Every cell is built of the same unit capacitor, so the
segments and the binary bits share one perimeter-to-area ratio. The plates of a cell are biased at the inverted
bit through 110 kohm, so an on switch is held at ground with full gate drive. An off switch has its
plates at VDD, and the tank swing rides on them: a transistor run of the DCO on coil_pi at codes 0/0,
loaded by the divider and the output path, read 1.69 V gate-drain and drain-substrate on the C0 switch
at tt and 1.80 V at ff (1.26 V, -40 C), beyond the kit's 1.6 V rating of the lv MOS (the kit's MOS model
parameters, safe operating area). The off-state coarse switches are thus stressed beyond their rating,
gate-drain and drain-bulk, at tt and at the high supply, most at ff and -40 C, and no row holds the
stress yet (signoff/pending, review_A2).

## Fine bank

A fine bit is a set of inversion-mode NMOS varactors (rfmode=1), gates on the tank. The TP and TN halves of
a bit share one source-drain node driven by a minimum inverter. A bit at 1 pulls that node low and the
channels invert under the tank's 0.6 V common mode, which adds capacitance. Since the differential currents
cancel on the shared node, the inverter only carries the second-harmonic common mode.

Every source-drain node (sd0 to sd7) carries at least 65 fF, so that its edge takes 300 ps or more from
10 to 90 % at ff and -40 C. F0 to F3 have a 57 fF MIM hold cap each and F4 one of 30 fF. F5 to F7 are
loaded enough by their own varactors, which add about 1.8 fF a unit pair (read from the edge times).
Each node also carries its estimated wire, 30 to 60 um at 0.2 fF/um. A faster edge stops the transient
at -40 C, as described under Design failures, so the hold caps must stay when the bank is drawn.

## Temperature varactor

The farlocksynth architecture (section Analog blocks) has a PTAT-biased varactor cancel the coil's
drift. In simulation the rest of the tank drifts the other way, and more than cancels the coil at ff.
So dco_tc has to add capacitance as the temperature rises.

Each side of dco_tc is an NMOS varactor (rfmode=1) with its gate on the filtered PTAT line from
bias_beta and its channel on the tank node. The channel inverts near the bottom of that side's swing.
A rising PTAT and a falling threshold voltage both widen the inverted part of the cycle, so the two
temperature effects add. The first cut had the gates on the tank and the channels on PTAT, where the
PTAT rise and the threshold fall cancel. There the varactor did almost nothing and even made ff worse.
The 5 um2 size was set from the drift measured at ss and ff with 1 and 3 um2.

## Testbench

The dco bench (benches/dco.py) runs at every corner at -40 and 125 C. The DCO runs on the coil with
bias_beta supplying PTAT and the divider bias. Two cml_div2 load the tank (the feedback divider and the
output-mode divider), each with 15 fF on its outputs for the next stage's coupling cap and clock gate.

| run | what it is | figures |
|---|---|---|
| transient at coarse/fine 0/0 | 14 ns, trap at 4 ps, measured after 6 ns | f_high_ghz |
| transient at 63/255 | as above | f_low_ghz |
| transient at the preset 28/128 | as above | f_center_ghz, swing_v, power_mw, ptat_v |
| all three transients | as above | div2_ok, tail_vds_min_v, swing_min_v, power_max_mw |
| banks alone, driven at the preset's swing and frequency | one copy of a bank a bit, 8 cycles | coarse_lsb_ff, fine_lsb_ff |
| the 0/0 and 63/255 frequencies with the bank steps | f = 1 / (2 pi sqrt(L C)) | l_fit_nh, c_fixed_ff, kf_khz, band_step_min_mhz, band_step_max_mhz, fine_span_min_mhz, overlap_min_pct |

Frequencies come from interpolated zero crossings of v(TP) - v(TN), and swing is half the peak-to-peak of
each whole cycle, averaged. The swing must agree within 3 % between the first and last third of the
window, so an oscillator that has not settled fails the run. The bank steps are taken from the
fundamental of the current each copy draws, so the varactors are seen at their real swing. Overlap is
(f(c+1, fine 0) - f(c, fine 255)) / (f(c, fine 0) - f(c, fine 255)), the minimum over c. K_f is the mean
slope over fine codes 112 to 144 at the preset band. div2_ok is 1 when both dividers toggle within 0.1 %
of half the DCO frequency with at least 0.1 V of swing in every transient. fit_error_mhz is the
fitted model against the preset transient, a check on the method, which came out within 1.2 MHz
at every corner.

One run point takes about 2 minutes of CPU.

## Results

Schematic, signoff dco bench, preset 28/128.

| corner | temp | f_low GHz | f_high GHz | f_center GHz | overlap % | K_f kHz | band step MHz | swing V | power mW | div2_ok | divider tail V_DS V |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 3.652 | 4.365 | 3.998 | 80.4 | 239 | 7.4 to 16.0 | 1.28 (1.25) | 4.63 (5.05) | 1 | 0.198 |
| tt | 27 | 3.655 | 4.377 | 4.004 | 80.4 | 245 | 7.5 to 16.2 | 1.22 (1.19) | 5.25 (5.73) | 1 | 0.216 |
| tt | 125 | 3.641 | 4.373 | 3.995 | 80.7 | 252 | 7.5 to 16.5 | 1.13 (1.07) | 6.13 (6.65) | 1 | 0.241 |
| ss | -40 | 3.611 | 4.362 | 3.972 | 74.8 | 188 | 7.8 to 17.2 | 1.16 (1.13) | 3.27 (3.63) | 1 | 0.173 |
| ss | 125 | 3.592 | 4.352 | 3.957 | 74.9 | 194 | 7.9 to 17.5 | 0.98 (0.89) | 4.43 (4.73) | 1 | 0.201 |
| ff | -40 | 3.683 | 4.348 | 4.007 | 84.3 | 287 | 6.8 to 14.6 | 1.38 (1.36) | 6.56 (7.03) | 1 | 0.220 |
| ff | 125 | 3.692 | 4.389 | 4.030 | 84.5 | 302 | 7.1 to 15.4 | 1.25 (1.21) | 8.25 (8.90) | 1 | 0.277 |

Swing and power are at the preset, with the smallest swing and the largest power of the three
transients in parentheses. The tt and ff rows are from `signoff sim ... dco --corner tt` and `--corner ff`
with the hold caps (tt runs at -40, 27 and 125 C), and the ss rows predate them. Against a run of the same
bench at ff without them, no frequency moved by more than 1 MHz, K_f by more than 1 kHz/LSB (it was 288
and 303) or overlap by more than 0.1 %.

Drift at the preset code, from the two temperatures:

| corner | f_center at -40 C (GHz) | f_center at 125 C (GHz) | drift (ppm/K) |
|---|---|---|---|
| tt | 3.9975 | 3.9947 | -4 |
| ss | 3.9724 | 3.9572 | -23 |
| ff | 4.0069 | 4.0303 | +35 |

The drift is not linear. At tt the centre sits 7 MHz higher at 27 C than at -40 C, and 9 MHz higher
than at 125 C.

## Open points

- The drift spread between ss and ff is near 60 ppm/K, so one varactor slope leaves both within the
  40 ppm/K aim with little margin. Once the DCO is drawn, dco_tc must be resized from the extracted drift.
- Band steps fall outside the 10 to 15 MHz target at both ends of the range. A constant capacitance step
  moves the frequency as f^3, which alone gives a ratio of 1.6 over 3.6 to 4.4 GHz. Overlap stays
  above 74 % everywhere, so band search is unaffected.
- K_f is slightly above 250 kHz at tt and 125 C and reaches 303 kHz at ff. The LSB is already the
  smallest device, so a lower K_f needs a smaller coil, which costs swing at ss.
- F6 and F7 keep minimum inverters, so at ff and -40 C sd7 is still 0.12 V above ground 1.3 ns after F7
  rises, with about 0.3 V of ripple. Their capacitance per unit is 4 to 6 % below F0's, and the
  carry from 127 to 128 reads -2.1 LSB at ff and -40 C from the driven banks (-1.9 LSB without the hold
  caps). Inverters of twice the minimum on F6 and four times on F7 brought that carry to +0.2 LSB, but
  raised K_f at the preset by 9 to 14 % (287 to 313 kHz/LSB at ff and -40 C, 239 to 271 at tt and
  -40 C, dco bench at ff and tt), because the slope over fine 112 to 144 straddles the carry. They wait
  until the K_f budget is settled.
- Power is not regulated. It is within 6 mW at tt up to room temperature, but not at tt and 125 C or at ff.
- No supply network (1 nH and 0.5 ohm) is in this testbench yet, so supply pushing is not measured.

## Design failures

| failure | cause | fix |
|---|---|---|
| K_f near 480 kHz | a 0.3 um wide fine unit, whose large-signal step came out at about twice the hand estimate | unit at the kit's minimum width, coil from 1.5 to 1.2 nH |
| no start-up at ss in the low band | the mirrored NMOS tail and both pairs did not fit in 1.14 V | tail made an enable switch, PMOS pair at minimum length, pairs widened |
| tail current well below the mirror ratio at tt | the mirror gate sat 30 mV lower while oscillating, probably pulled by the tail node's second harmonic through Cgd (not pursued) | went away with the mirror |
| drift +71 ppm/K at ff | channels on PTAT, where the PTAT rise cancels the threshold fall, and the core and banks already drift upward | gates on PTAT and channels on the tank, 5 um2 a side |
| all-transistor loop run stopped 0.16 ns in on a time step too small at xdco.xfine.sd0 (ff, 1.26 V, -40 C) | a source-drain edge of about 15 ps on the rfmode=1 varactor kicks its non-quasi-static channel, which trap does not damp at a 5 ps step at -40 C | every sd node at 65 fF or more, with MIM hold caps on F0 to F4 and estimated wire on all |
| model jitter 2.05 ps at ss and ramp error 19.3 ps at tt with a repaired DCO (model bench, signoff sim) | a branch loaded the dco bench with the output path, biased the off-state plates, widened the core for a start-up margin of 2.44 at ss 125 C and grew the dco_tc varactors from 5 to 20 um2 a side to hold drift; the larger varactor passes the PTAT line's noise into the tank four times as strongly (the bias term of the jitter went from 0.43 to 1.74 ps at ss), and the drift moved rather than fell (+115 ppm/K at ff below 27 C, -46 ppm/K at ss above it) | the branch was taken back out; the repairs wait for a varactor path that holds drift without the noise (a filtered PTAT line, or the slow second accumulator in tracking) |

### The time-step failure at sd0

The loop bench's all-transistor run at ff (coarse 23, fine 147) stopped 0.16 ns in on a time step too
small at xdco.xfine.sd0. The deck that the loop bench's transistor_run (benches/loop_bench.py) writes for that start stops at
0.159 ns when run alone, and the loop bench's tank deck with the same start and solver options (trap at
5 ps, KLU) stops at 0.109 ns on the same node. The start is not what matters. The tank deck started at fine 0,
with the code then stepped to 128, 127, 255 and 0 at full swing, stopped at 4.62 ns, as 127 was applied.

The cause is the RF varactor model itself. Its card (rfmode=1) adds a non-quasi-static channel with five
internal charge nodes (swnqs = 5). A fast edge on the source-drain kicks those nodes, trap does not damp
them at a 5 ps step at -40 C, and the solution runs away. We used a one-bit deck, the LSB pair with its
kit buffer and inverter on a 4 GHz sine, whose bit toggles 128 times with the edges spread over the tank
cycle. It was run in six settings: 0.45 to 0.72 V of amplitude, 29 to 64 edge phases, and once with tt
models. As built, sd fell there from 1.27 to -7 V within 1 ps, 300 ps after an edge, with the bit
static. These runs, at ff and -40 C unless said, point to the edge rate:

| run | result |
|---|---|
| tank deck at 27 C, or with swnqs = 0 in a copy of the kit's card, or with gear | runs through (diagnosis only) |
| one-bit deck as built (sd edges of 12 to 15 ps) | stops within 3 ns in all six settings |
| one-bit deck, sd from an ideal source with 50 ps ramps, or 70 ps ramps | stops, or stops in 4 of 6 settings |
| one-bit deck, sd from an ideal source with 100 ps ramps | runs through in all six settings |
| one-bit deck, 6 fF of wire and an inverter of four times the minimum | stops in 5 of 6 settings |
| toggled tank deck with that wire and inverter on every bit | stops at 7.61 ns, as 0 was applied after 255 |
| one-bit decks of F0, F4, F5, F6 and F7 as now built | all 30 runs go through, peak sd slew 4 to 8 mV/ps |

So neither the wire nor a stronger inverter mends it alone, since a stronger inverter only makes the edge
faster. With the hold caps the transistor run's deck runs to 4 ns (16 DCO cycles, 156 s of CPU), and
the toggled tank deck runs to 10.5 ns from fine 0 and from fine 147. The same failure stopped a mismatch
sample's fine sweep at tt and -40 C in an earlier branch of the dco bench.
