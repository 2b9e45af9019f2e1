# TDC design note

## Design

The phase detector is a two-dimensional Vernier TDC of two gated three-stage rings. The slow ring L
starts on REF and the fast ring H on DIV, through two identical kit AND3 gates with REF and DIV on the
same pin, so both start paths have the same delay. A matrix of 36 SR latches races every L event type
against every H event type, and the first H win along the right diagonal gives the fine part.

Each ring stage is one inverting bank of switched sections: an always-on unit plus binary groups of
1, 2, 4, 8 and 16 tri-state units on SEC0-4. EN low holds a ring in P1 P2 P3 = 1 0 1. When EN rises
the events are P1 falling, P2 rising, P3 falling, P1 rising, P2 falling and P3 rising, and the pattern
repeats every six. Event e is node (e mod 3) + 1, falling for even e. Because both edges are raced, a
ring gives an event every stage delay, six a lap.

At the default sections (SECL = 22, SECH = 24) L makes an event every 118 ps and H every 106 ps at
tt, so H gains D = 12.2 ps an event and k = tau_L / D is about 9.7. The step of the TDC, the width of
its codes, is D: 12.21 ps at tt, 16.56 ps at ss and 8.59 ps at ff in the sign-off run of .ci/run on
06f48f7 (schematic), so at ss the schematic TDC misses the 15 ps step row (signoff/pending). tau_L / K
(9.3 ps at tt and 12.7 ps at ss with K = 13) is the time per code unit: with K above k about one code
in four is never output (see "Section codes and decoder constants" below).

| cell | ports | devices | contents |
|---|---|---|---|
| tdc_gro | EN SEC0-4 P1 P2 P3 P1B P2B P3B VDD VSS | 88 | ring, section enables, reset pull-up, footers, complements |
| tdc_latch_fall | A B W VDD VSS | 10 | NOR latch racing two falling edges, W high when A (L) won |
| tdc_latch_rise | A B W VDD VSS | 10 | NAND latch racing two rising edges |
| tdc_sample | D CK CLR Q VDD VSS | 10 | TSPC flip-flop, Q = not D, cleared low |
| tdc_sample_en | D CK EN CLR Q VDD VSS | 12 | the same with an enable, for the L state |
| tdc_gate_fall, tdc_gate_rise | E SN ARM CK, E STOP ARMB CK | 8, 10 | sampler clock of one H event |
| tdc_flag | CK WIN EN CLRB Q QB VDD VSS | 7 | set-once dynamic flag with keeper |
| tdc_stop | F00-F55 S1-S3 TOUT CLRB SN STOP RUN VDD VSS | 85 | diagonal select, domino OR, STOP and RUN |
| tdc_ctrl | REF DIV RSTB RUN ENL ENH CLRB CLR EARLY VDD VSS | 108 | start gates, clear window, REF/DIV arbiter and EARLY (mostly kit cells) |
| tdc (circuits/levels) | REF DIV RSTB SECL0-4 SECH0-4 RAW0-43 EARLY DONE VDD VSS | 1324 | parent with wire loads |

## Operation

1. Latch (sL, sH) takes the L node of event sL and either the true H node (like edges) or the H
   complement (unlike edges). The inversion sits on the H side, so every L node sees the same load.
2. A TSPC sampler reads each latch at H event sH + 1. Its clock comes straight from the true H node
   through one gate (a NOR for a falling node, a NAND and an inverter for a rising one), so a latch is
   read 191 to 238 ps after the raced H edge at tt. That is after the latch has resolved and before
   either raced node turns back. The sampler stores 1 when H won, and it samples again every lap.
3. At H event 0, four samplers take the L state: the three node levels and LAP5, a flag set once by
   L's event 5. H1 and each L node drive equal three-inverter chains, so the samplers see sharp edges
   and both sides arrive late together. The L state names the last L event d before H started.
4. Along diagonal d the pairs are (m + d, m), and H wins from the first m on. The flags of the
   selected diagonal drive a domino OR (tdc_stop). When one of them rises, SN falls and closes the
   sampler clocks, and RUN drops both ring enables. DONE is SN inverted.
5. Lap flags on two phases record whether H events 8, 14 (one phase) and 11, 17 (the other) passed
   the closing clock gates. They place the first win in its H lap. A seventh flag, at H event 20,
   ends a conversion that never sees a win.
6. The logic captures RAW, EARLY and DONE on REF falling. From about 1.4 to 2.1 ns after REF falls
   the TDC clears itself (kit delay cells), holding every sampler clock low, and it is also held clear
   while RSTB is low. A REF/DIV latch read 0.35 ns after REF gives EARLY. It never gates a start.
7. DIV starts H only inside a conversion window that closes three kit delay cells after REF rises
   (about 0.8 ns at ff, 1.0 ns at tt and 1.5 ns at ss). A latch that is shut while DIV is high holds
   whether DIV came inside the window, so a late DIV that is still high when the self-clear ends
   cannot start H then. It reads as no stop (+64), and the next conversion starts clean. A DIV that
   did start H has fallen before the clear begins, so the clear needs no hold.

## Raw word

| bits | meaning |
|---|---|
| RAW0-2 | L node levels P1 P2 P3 at H event 0 |
| RAW3 | LAP5 at H event 0 (L's event 5 had passed) |
| RAW4-39 | flag F(sL, sH) at bit 4 + 6 sL + sH, 1 when H won |
| RAW40-43 | lap flags of H events 8, 11, 14 and 17 |

## Decode

rtl/tdc_decode.sv turns the word into a code, and benches/tdc_decode.py mirrors it. The L state gives
the last L event p (001 is 0, 011 is 1, 010 is 2, 110 is 3, 100 is 4, 101 is 5), and d = p + 6 LAP5
except at p = 5, where d = 5. The flags along the diagonal, G[c] = F((c + d) mod 6, c), read as a run
of ones that starts at column c1 = m mod 6. For c1 in 0..2 the lap count n is the sum of the flags of
events 8 and 14, for c1 in 3..5 the sum of those of events 11 and 17, and m = c1 + 6 n. Then

    code = K d + m - CODE_OFFSET - ODD_CORRECTION (on odd d)

clamped to 0..63. EARLY gives -64 and a conversion without DONE gives +64. For example, L state 010
without LAP5 gives d = 2, and a run that starts in column 3 with the event-11 flag set gives m = 9, so
the code is 10 x 2 + 9 = 29.

An L event that falls at the instant the L state is sampled can leave the state samplers and the
stop's diagonal select one event apart: the TSPC output has no regeneration, so the select and the
RAW buffer may read a half-resolved node differently. The stop then acted on a neighbour of the
captured diagonal d, and d itself shows no edge. All its flags are clear when the stop acted on d + 1
(H has not caught up on d when d + 1's first win stops the clocks), and all are set when it acted on
d - 1 (the stop came late enough for H to win every race on d). The decoder reads such a word on that
neighbour, which gives the code of the event boundary, where the conversion was. A stopped word that
still shows no run on the diagonal it is read on, or an impossible L state, is not valid: tdc_decode
outputs +64 with valid low, and farlock_logic hands the loop the previous code again (+64 before the
first conversion). The loop bench logs every captured word with its code and valid flag
(tdc_words.txt) and prints invalid_words, the count after START.

K must be at least the largest k of the rings, or the code falls at a change of diagonal. A K above k
only leaves codes out: the time per code unit becomes tau_L / K, while the codes that appear stay D
wide on average. On odd diagonals the H complement makes H
look late by about four codes. K and the odd correction follow the section pair:
rtl/tdc_constants.sv tables them by SECH - SECL, the decoder takes them from the section registers,
and TDC_K and TDC_ODD read them back (the logic note has the write rules). At the default 22/24 they
are K = 13 and a correction of 3. CODE_OFFSET is 0. How the table was measured is given under
Results.

tests/test_tdc_decode.py checks the Python decode on built words, against the RTL in Icarus at several
K and corrections, and on the words of an ideal TDC of this architecture, whose codes must rise one
step at a time. With the ring delays measured at 22/24 tt (k = 9.4) and 29/31 ss (k = 10.3), ideal
words decoded with K = 10 and 11 lose one code at the first change of diagonal (137 ps) for k = 10.3
and K = 10, and never fall in the three other cases. The test also builds words whose L state is one
event behind or ahead of the stop's diagonal, decodes a word of the tdc bench that read +64 this way,
compares the Python table with tdc_constants over all 1024 pairs, and runs farlock_logic in Icarus to
check that an invalid word repeats the previous code and that the decoder uses the constants of the
sections.

## Results

Every figure here is from the schematic with estimated wire loads.

### Section codes and decoder constants

The range at ff is 64 code units of tau_L / K at ff, where the rings run about 1.85 times faster than
at ss. The section pairs below were chosen with tau_L / K at ss taken as the step, which it is not (the
step is D, the width of a code): a code unit of 13.5 ps or less at ss and a range of 400 ps or more at
ff need tau_L / K between about 12.4 and 13.5 ps at ss. We measured
the rings at several section pairs with the tdc bench itself (signoff sim, 100 ps steps, the median
spacing of ring events inside each conversion, which the bench now prints as tau_l_ps, tau_h_ps,
step_ps (D) and k_ring):

| SECL/SECH | tau_L tt / ss / ff (ps) | D tt / ss / ff (ps) | k tt / ss / ff |
|---|---|---|---|
| 16/18 | 146.0 / 203.6 / 108.0 | 16.5 / 22.8 / 12.5 | 8.85 / 8.94 / 8.67 |
| 22/24 | 118.0 / 164.0 / 87.9 | 12.3 / 16.5 / 8.65 | 9.59 / 9.93 / 10.16 |
| 24/26 | 111.1 / 154.6 / 83.4 | 10.9 / 14.8 / 8.35 | 10.23 / 10.44 / 9.99 |
| 26/28 | - / 146.7 / 79.5 | - / 13.7 / 7.46 | - / 10.70 / 10.66 |
| 28/30 | 100.9 / 140.3 / 76.1 | 9.39 / 12.9 / 6.87 | 10.75 / 10.89 / 11.08 |
| 29/31 | 98.9 / 137.6 / 74.7 | 9.08 / 13.4 / 7.05 | 10.89 / 10.27 / 10.59 |
| 29/30 | 98.9 / 137.6 / 74.5 | 7.31 / 10.1 / 5.38 | 13.52 / 13.59 / 13.86 |
| 28/31 | 100.8 / 140.2 / 76.2 | 11.2 / 15.2 / 8.60 | 8.97 / 9.21 / 8.85 |
| 27/31 | - / 143.2 / 77.8 | - / 17.6 / 10.0 | - / 8.14 / 7.78 |

A dash is a run whose 100 ps sweep left too few linear points for the bench's figures. k follows
SECH - SECL and rises a little with SECL. Mismatch spreads it more than we first assumed: the eight
fixed-seed samples of the sign-off run at ss (24/26, the run of .ci/run on 3498493) gave k of 9.75,
9.80, 9.86, 10.14, 10.32, 10.77, 11.24 and 12.07, about 0.8 a sigma, and the last is above the K = 12
we had picked from the nominal rings. K is therefore the largest nominal k of its row group plus three
sigma or more: 17 one apart, 13 two apart (14 from SECL 27, where k reaches 11.1), 12 three apart and
11 four apart.

With K = 13 the window of the 6-bit code closes around 22/24. There tau_L / K is 12.6 ps at ss and
6.76 ps at ff, about 433 ps over 64 codes, and k is at most 10.23, 2.8 below K. The three candidates
were run through the whole tdc bench (signoff sim, schematic, nominal):

| sections, K | code unit tau_L / K at ss | range at ff | conversion end at ss | undecided bits tt / ss / ff |
|---|---|---|---|---|
| 24/26, K = 12 | 13.2 ps | 408 ps | 3.15 ns | 11 / 12 / 6 |
| 21/23, K = 13 | 13.45 ps | 435 ps | 3.85 ns | 9 / 15 / 11 |
| 22/24, K = 13 (default) | 12.72 ps | 422 ps | 3.56 ns | 10 / 9 / 1 |

24/26 with K = 13 would leave about 410 ps at ff before the offset, and 21/23 ends its conversion of
DIV at +1.3 ns after 3.7 ns at ss. The old default, 22/24 with K = 10, gave 16.39 ps at ss and 9, 8 and
1 undecided bits.

The odd correction was measured on quarter-LSB sweeps at 24/26 (signoff sim of the tdc bench in four
parts a corner, 2.5 ps steps at tt, 3.5 ps at ss and 2 ps at ff over -50..450 ps, 201, 143 and 251
conversions, about 46, 45 and 50 CPU minutes, decoded again from the printed words). At a change from
an even to an odd diagonal the code jumps by K - k plus the error of the correction, so the jumps there
give the true shift: 3.0 and 4.0 at the two changes of the tt sweep, 3.2 at ss and 3.6 to 3.7 at the
three of ff, which sets 4 from SECL 24 up. At 22/24 the same jumps on the 25 ps sweeps of the whole
bench give 2.0 to 3.3 (tt), 2.9 (ss) and 2.5 to 2.8 (ff), so the correction there is 3. The other
differences take the correction scaled by their D (5, 3 and 3), well inside K - k for each.

The sign-off run of .ci/run on 06f48f7 gave at the defaults (tdc bench, schematic, nominal):

| corner | code unit tau_L / K (ps) | range_ps | conv_ns | tau_L / tau_H (ps) | D, the step (ps) | k | K - k | undecided bits | late_div_errors | CPU |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 9.31 | 549 | 2.56 | 117.9 / 105.7 | 12.21 | 9.66 | 3.34 | 10 | 0 | 684 s |
| ss | 12.72 | 700 | 3.56 | 164.1 / 147.5 | 16.56 | 9.91 | 3.09 | 9 | 0 | 731 s |
| ff | 6.91 | 422 | 1.99 | 87.9 / 79.3 | 8.59 | 10.23 | 2.77 | 1 | 2 | 645 s |

Its mismatch samples at ss read k of 9.24, 10.58, 10.42, 11.24, 9.50, 10.28 and 10.04, 1.76 below K
at most. Sample 3 read no figures: its word at 246.6 ps decoded to nothing (+64), which broke the
bench's run of linear codes into pieces too short for the DNL.

The codes of one L event now run over K = 13 codes, so the wide code at a change to an even
diagonal (next section) falls on codes 26 and 52. With the old setpoint of 25 the locked loop sat on
that code's lower edge, and over the wide code it sees no error: the settling runs of the loop bench
wandered over about three steps (worst of the last 32 cycles 3.17 steps at tt, 2.16 at ss and 3.25 at
ff, sign-off run of .ci/run on 682f27d). The setpoint is therefore 30, in the middle of the third
diagonal (codes 26 to 38 at tt), where the gain calibration's step of 8 codes upwards also stays.

### Missing codes at the change to an even diagonal

The same quarter-LSB sweeps show where the missing codes come from. Diagonal d is the L event that the
L state samplers saw before H event 0, and that view is off by polarity. A rising L event (the change
to an odd diagonal) is seen only about 60 ps after the race would count it, so the old diagonal runs
on past k events and the codes keep rising. A falling L event (the change to an even diagonal) is seen
early, by about 27 ps at tt, 40 ps at ss and 19 ps at ff, while H still wins its first race. The first
win then stays at event 0 over that stretch: one code is 2.5 to 3 steps wide and the codes before it
never appear. At 24/26 code 24 holds from 208 to 235 ps at tt (codes 20 to 23 missing), from 288 to
327 ps at ss (22 and 23 missing) and from 155 to 175 ps at ff (20 to 23 missing), and code 48 from 319
to 338 ps at ff. K - k accounts for about two of those missing codes. A change to an odd diagonal
jumps only 0.7 to 1.8 codes beyond the mean step.

Just before each change to an even diagonal the same sweeps also hold one word whose first win reads a
lap short, six codes low (at 428 ps at tt, 285 ps at ss and 317 ps at ff), so the largest reversal of
the nominal quarter-LSB sweeps is 8, 7 and 5 LSB. Its lap flags say the stop came between H events 8
and 11, early for a first win at event 12, which fits the stop acting on the neighbouring diagonal
after a late L state sample (Decode above). The 25 ps sweeps of the tdc bench at 22/24 (signoff sim
at each corner) hold no such word, and tdc_monotonic stays open.

The node is the L state path: each L node drives a three-inverter chain into a TSPC sampler
(tdc_sample_en) clocked by the same chain on H1, and the TSPC sampler's aperture differs by about
60 ps between a rising and a falling data edge. Slowing only the rising edge of the chain (the first
PMOS at W/L 1.9, 2.7 and 5 in place of 7.7, same gate area, ss, 3.5 ps steps around the change) moved
the change to an even diagonal 100 ps or more later for the first two, so far that the first win
passed H event 17 and read a lap short (codes falling from 25 to 21), and about 50 ps later for the
third, which then read two words that decode to nothing and codes 24, 26, 24 at the change. None was
taken. A sampler with the same aperture for both edges (the regenerating L state latch of the plan) is
the fix, and it belongs with the third design. The decoder cannot remove the effect, because the
wide code is a real stretch of equal first wins.

### Code widths about the setpoint

The loop locks on code 30 and its excursions stay within a few codes of it, so the widths of the codes
of the third diagonal set its gain there. A 3 ps sweep from -20 to 620 ps at each corner (the model
bench's TDC deck, DIV from the last divider stage, run outside signoff on signoff's corner netlists,
214 conversions a corner, schematic) read these widths, in ps, as the number of conversions a code got
times 3:

| code | 26 | 27 | 28 | 29 | 30 | 31 | 32 | 33 | 34 | 35 | 36 | 37 | 38 | 39 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 30 | 3 | 15 | 15 | 6 | 15 | 0 | 24 | 3 | 24 | 0 | 18 | 6 | 21 |
| ss | 45 | 0 | 24 | 15 | 12 | 18 | 3 | 24 | 9 | 36 | 0 | 24 | 9 | 27 |
| ff | 24 | 6 | 12 | 9 | 6 | 9 | 0 | 21 | 0 | 18 | 0 | 18 | 0 | 12 |

Code 26 is the wide code at the change to an even diagonal (next section). From code 32 on, the codes
come in pairs about 2D wide (24 ps at tt), of which one is nearly all and the other never or barely
appears. Along an even diagonal the races alternate between the falling-edge (NOR) and the rising-edge
(NAND) latches, and the two kinds decide at different times. We measured that with decks of our own
outside signoff (the product's TDC without its control block, the rings started a set time apart,
races on the third diagonal, schematic, one thread each; at ss and ff the falling latch's figure is
from the ring waveforms replayed into the latch and its sampler). The sampled flags change 6.9 ps apart
at tt, 11.8 ps at ss and 8.8 ps at ff, 0.55 to 0.95 D, with the NOR latch earlier. The latch outputs
themselves cross VDD/2 about 1.1 to 1.2 D apart, and the samplers take back part of it, since they
read a slowly falling output late and clock the rising races 15 to 25 ps earlier. The ring edges are
slow (155 to 195 ps from 10 to 90 % at tt), so a latch is still resolving when the next H event clocks
its sampler, and its decision moves by up to 11 ps with the lap before. A skew of the NOR latch's A
pair (PMOS 0.25 um, NMOS 0.20 um, the same gate width) brought the two within 0.3 ps at tt but left 2.3
ps at ss and 4.4 ps at ff, because it moves the NOR latch by 12 ps at ss and only 4 ps at ff while the
gap is largest at ff. No single sizing of that kind evens the codes at every corner, and it was not
taken. Codes 28 to 31 are closer to even, which is why the setpoint is 30. The loop on this transfer is in the model note (Why the loop misses on the measured transfer).

### Earlier figures at K = 10

The figures from here to the end of Results were taken at 22/24 with the decoder's former constants,
K = 10 and a correction of 4. The rings are the same, so tau_L, tau_H, D and the conversion ends still
hold, while codes, steps and DNL read differently now.

The 5 ps sweep was run while designing, as plain ngspice decks of the parent outside signoff (tt,
1.2 V, 27 C, trap with a 20 ps maximum step, 101 conversions in two decks with near and far intervals
interleaved, intervals measured at the TDC pins, the first conversion after reset not read). Its
transfer is monotonic from -1 ns to +1 ns except one conversion, at 226 ps, which the first decoder
read as +64 and the present one reads on the neighbouring diagonal (see below). The time-step check converted 100, 200, 300 and 450 ps with a 5 ps maximum step and gave the
same raw words, with ring events within 3 ps after eight events.

| figure (5 ps sweep, tt) | value |
|---|---|
| tau_L, tau_H | 118.2 ps, 105.8 ps |
| D, mean code step | 12.5 ps, 12.2 ps |
| k, K, ODD_CORRECTION, CODE_OFFSET | 9.5, 10, 4, 0 |
| linear codes | 0 to 37 over 8 to 450 ps, 63 from about 740 ps |
| largest reversal, -1 to +1 ns | 0 LSB apart from the +64 at 226 ps (first decoder) |
| DNL | -1.0 to +1.9 LSB, codes 6, 8, 18, 19, 28 and 30 never appear |
| DONE after REF | 1.97 ns at 200 ps, 2.32 ns at 450 ps, 2.60 ns at most |
| TDC supply power | 0.98 mW average over a cycle |
| CPU | about 23 s a reference cycle |

The tdc bench of the sign-off run (signoff sim or signoff run, benches/tdc.py) converts 25 ps steps
over -50..450 ps, six points out to -1 and +1.3 ns and the three late-DIV cases at each corner. These
are its signoff sim runs at each corner on the change that added the conversion window (nominal, no
mismatch):

| corner | step_ps (then tau_L / K, K = 10) | range_ps | dnl_max_lsb | conv_ns | power_mw | offset_ps | undecided bits | CPU |
|---|---|---|---|---|---|---|---|---|
| tt | 11.66 | 699 | 3.3 | 2.56 | 0.96 | 0.3 | 9 | 633 s |
| ss | 16.39 | 1000 | 2.1 | 3.59 | 0.85 | -1.2 | 8 | 685 s |
| ss, 30 fF more a ring node | 17.28 | 225 | 1.9 | 3.95 | 1.02 | 6.8 | 16 | 695 s |
| ff | 8.57 | 523 | 1.9 | 1.82 | 1.07 | 6.3 | 1 | 638 s |

Before the window the ff line fit took in the +1 ns point, which read 53 after 62 at 544 ps because
the faster L ring had passed twelve events and the L state wrapped, and gave 15.94 ps. That point now
lies outside the window at ff and reads +64. At ss the conversion ends 3.59 ns after REF, inside the
3.7 ns of the row tdc_conversion_end with little margin left for extraction, and the wire-load run
(make tdc-wire, an estimate of the drawn TDC) misses it and the step, while its range breaks at 698 ps
(no stop before capture) and 998 ps (code 50). Undecided bits are raw bits within 0.3 VDD of
mid-supply at the capture. Two mismatch samples at ss (a short 50 ps sweep each, since cut to five
intervals 100 ps apart to shorten CI) gave a mean step of 15.9 ps and conversion ends from 2.97 to
3.15 ns, so mismatch does move the codes.

In the loop bench at tt, the TDC fit gave 12.15 ps a step and the settling run's worst phase error
over its last 32 of 80 cycles was 0.794 steps, with two words in 80 not valid and one misread (sign-off
run of .ci/run; see the open items). Run alone on the change before, with the TDC fit in one transient
(12.16 ps), the same run gave 0.774 steps and one word not valid.

### Monotonicity under mismatch

make tdc-monotonic converts 3.5 ps steps over -50..450 ps at ss (about a quarter of the 16 ps step),
nominal and the eight fixed-seed mismatch samples, in four parts run side by side, and
benches/tdc_monotonic.py joins the parts. Its run on this design (schematic, 143 conversions a sample,
1287 in all, 472 CPU minutes) gave:

| run | largest reversal | where | words that decode to nothing |
|---|---|---|---|
| nominal | 3 LSB | 79 ps | 0 |
| samples 1 to 8 | 0, 48, 1, 53, 3, 9, 44, 4 LSB | | 0, 2, 0, 1, 0, 0, 1, 0 |

The three large figures each come from a single word that decodes to nothing and reads +64 (at 148 ps
in sample 4, at 256 and 298 ps in sample 2 and at 305 ps in sample 7). Among the words that decode,
the largest reversal is 9 LSB (sample 6, at 314 ps), and the nominal run and six of the eight
samples reverse by 1 LSB or more. These words were not traced one by one. The sweep costs about 22 s a conversion, so it does not fit in CI with this TDC.

### Late DIV and the conversion window

The tdc bench follows its sweep with three cases that put DIV far from REF, at +2.5 ns, +3.5 ns and
-1 ns, each followed by an ordinary 200 ps conversion. The late ones must read +64 and the early one
-64, and each 200 ps conversion must read the sweep's own code for that interval. The project's row
tdc_late_div counts the conversions that read otherwise. These runs were signoff sim of the tdc bench
with 100 ps steps (TDC_FINE_STEP_PS=100), schematic, one corner at a time:

| run | +2.5 ns, then 200 ps | +3.5 ns, then 200 ps | -1 ns, then 200 ps | sweep at 200 ps | late_div_errors |
|---|---|---|---|---|---|
| tt, before the window | +64, 14 | +64, 47 | -64, 14 | 15 | 3 |
| tt | +64, 16 | +64, 16 | -64, 16 | 16 | 0 |
| ss | +64, 13 | +64, 13 | -64, 13 | 13 | 0 |
| ff | +64, 23 | +64, 23 | -64, 22 | 22 | 2 |

Intervals are measured at the TDC pins. The window's latch loads DIV, so the same 200 ps source
delay now measures 198 ps at tt against 191 ps before; the codes follow the pins. Before the window,
the DIV at +3.5 ns was still high when the self-clear ended, so H started then and
the next conversion read 47. With the window that cannot happen. At ff the 200 ps conversion after
each of the two cycles in which H never ran reads 23, one code high. Its first win is one column
later (column 3 of diagonal 2 instead of column 2), so that race is marginal at 200 ps and a cycle
without H shifts it by a picosecond or two. Which node keeps that memory was not traced; the TSPC
samplers, whose internal nodes are not clocked in a cycle without H, are the first suspect. The same
one-code memory shows at tt before the window (14 after the +2.5 ns case, 15 in the sweep). The row is missed at ff and listed in
signoff/pending. The window also takes the +1 ns point at ff out of the sweep (it reads +64), which
removes the wrapped code that skewed the ff line fit.

A second design of the same architecture, built alongside this one with a different start skew and
L state sampler, reached D = 11.2 ps but gave two +64 words in 107 conversions from the same
metastable L state sample, so this one was kept.

## Open items

- In the loop bench's settling run at tt of the first landing of this TDC, two single conversions near
  the setpoint (cycles 17 and 67) read +64 and kicked the DCO by 22 and 14 MHz for one cycle, so the
  worst of the last 32 cycles was 2.66 steps and lock_tt was missed. Their words were not logged.
  The decoder now reads a word on the neighbouring diagonal when the captured one shows no edge, and
  farlock_logic repeats the previous code for a word that still cannot be decoded; the loop bench
  logs every word. In its settling run at tt (signoff sim loop --corner tt, run alone on this
  change) one word in 80 was not valid: at the lock point (code 25, the first win at H event 5 of
  diagonal 2, a marginal race) every flag of diagonal 2 was set and the event-11 lap flag too, so
  the stop had come more than five H events after the first win. The L state (010) was clean, so
  this is the stop of T3, not the L state sample. The logic kept code 25 and the DCO saw no kick. In
  the sign-off run of .ci/run (TDC fit in three transients, 12.15 ps) the same word came twice in a
  row near cycle 58, and three cycles later the word 31a7cf9e1e2 read 30 where its neighbours read
  25 and 26: its diagonal-2 flags say the first win was at H event 4 and the stop came before the
  lap-1 sample of column 3 (H event 10), but the event-11 lap flag was set, so the decoder added a
  lap. That +5 code moved the loop by about 1.3 steps (worst 0.794 steps, lock_tt met). At the lock
  point the first race is marginal and the stop and the event-11 flag are about one event apart; the
  quick stop of T3 would give that margin back.
- One conversion in 101 of the 5 ps sweep (226 ps), and one each at ss (319.5 ps) and ff (163.6 ps)
  in an earlier local run of the tdc bench (not the run of .ci/run), read +64: an L sampler went metastable on an L
  event that fell at its sampling instant, so STOP acted on diagonal 2 while the captured state reads
  diagonal 1, whose flags are all clear. The decoder now reads these on diagonal 2 (code 20, as the
  next interval). A regenerating latch after the three state samplers would remove the disagreement
  at its source; it is not built.
- D, the step, is 12.2 ps at tt and 16.6 ps at ss at the default 22/24, against the plan's 10 and 12
  ps, so the schematic TDC misses the 15 ps step row at ss. The time per code unit is tau_L / K (12.7
  ps at ss), but the rings resolve D, so K - k (about three codes in every K) are missing codes. Raising both section codes lowers D while k stays near 10,
  but it also shortens the range at ff, which a 6-bit code cannot afford (tdc_code_7bit).
- DNL: at a change to an even diagonal about 2 to 4 codes are missing and the next code is 2 to 3
  steps wide (see "Missing codes at the change to an even diagonal"). Inside a diagonal the column
  latches and samplers have offsets of their own, so one first-win event can cover 2.5 ps and the
  next 20 ps at tt, and a bubble in the flags (a race won with the next one lost) reads a lap high.
- In the loop bench's transistor run at ss on 3498493 (24/26, K = 12) the word 31a7cf9e1e2 came
  back at the second edge after START and read 34 where its neighbours read 29 to 31, the lap added
  by the late stop described in the first item. The first correction answered it, so lock_gain
  read 1.77 at ss.
- The TDC has 1324 devices and takes about 23 s of CPU per reference cycle at tt, against about 900
  and 9 s in the plan. The latches with their dummy loads, the samplers and the kit delay cells of the
  clear window dominate.
- STOP closes the clocks 2.4 to 4.1 H events after the sampling event, within the five events that
  the lap flags allow but not within the two of the plan.
- The timeout is H event 20, about 2.9 ns after DIV at ss. The conversion window stops H from
  starting more than about 1.5 ns after REF at ss, but a DIV late in the window whose stop fails would
  still end after the capture.
- At the far end of an even diagonal the L node of the first pair turns back up to 40 ps before it is
  sampled. No conversion of the sweep read a false win there, but there is no margin.

## Design failures

| failure | cause | fix |
|---|---|---|
| first cut: codes in groups of about 14 steps | flag pulses of kit gates arrived after a leading L node had turned back (T1), L complements lagged by 8.8 steps (T2), the stop took 5 to 6.5 H events (T3) | this design: samplers on the next H event, the inversion on the H side, a domino stop on the selected diagonal |
| first cut: three attempts at the fine part failed | each patched the flag window of a design whose samples came from gate chains | replaced by the simpler design above, with the raw word and decoder written first and checked on an ideal TDC |
| three-inverter ring stages at 190 ps with every section on | the kit's FO4 is about 70 ps | one switched bank a stage |
| rise and fall steps 10 ps apart, odd diagonals not monotonic | P:N ratio of the sections | 0.42 um NMOS to 0.5 um PMOS units |
| STOP at arming, before REF | the rising signals of events 3 to 5 rest high, so their gates clocked every latch when CLRB rose | gates of events 3 to 6 armed by progress flags of H |
| samplers read 200 to 250 ps after the raced edge, after the L node turned back | clocks through the H complement and a NAND3 with inverter | clocks from the true nodes, NOR for falling, NAND2 and inverter for rising |
| column of event 5 sampled at event 0 | event 0 has no event before it | its own clock (event 6), armed after event 3 |
| lap flags ran through a whole lap at once | gated clocks fall up to 0.2 ns after their node, so the two phases overlapped | a ring node as window input in every flag |
| STOP 4.5 H events after the sample, lap flags set after the first win | three-device legs on 50 fF, STOP buffered twice before the gates | one-hot selects (two-device legs), gates on SN and STOP directly, lap flags two events later |
| SN sagged to 0.95 V, partial flags | charge sharing with the leg and flag stack nodes | precharged leg nodes, EN on top of the flag stack, keepers |
| SN reached only 0.6 V in the clear window | 0.6 um precharge against a slowly cleared flag | 1.5 um precharge, 0.3 um sampler clear |
| L state read as 000 or one event off | slow ring edges at both the clock and the data gave the TSPC an aperture of about 100 ps | three-inverter chains on H1 and the L nodes, 3 um input PMOS |
| LAP5 set for a state sampled as event 4 (600 ps read as d = 10) | LAP5 came from L3 directly, 0.1 ns ahead of the chained L state | two slow inverters after the LAP5 flag |
| code fell at odd diagonals in the decoder's first form | the H complement makes H late, so the odd offset must be subtracted, not added | ODD_CORRECTION subtracted, caught by the ideal-TDC test |
| LAP5 set at random in the sign-off runs | the two inverters after the LAP5 flag had nodes named lap5d and LAP5D, which SPICE reads as one node | the inner node renamed |
| the logic saw raw bits 32 to 43 as unknown | d_cosim passes at most 32 bits a port, so the upper part of the 44-bit word never reached Icarus | the harnesses take the raw word in two ports of at most 32 bits |
| two +64 words in a settling run kicked the locked loop by 22 and 14 MHz (lock_tt 2.66 steps) | a stopped conversion whose word shows no run on the captured diagonal was read as late: from an L state sample one event off the stop's diagonal, or from a stop more than five events late | the decoder reads a word on the neighbouring diagonal when the captured one shows no edge, marks the rest not valid, and the logic repeats the previous code for them; lock_tt 0.794 steps (a lap flag set one event early still misreads a word now and then, see the open items) |
| no operating point | latches and keepers | supplies ramp from zero and the run starts with uic |
| a DIV 2.5 ns after REF read a valid wrong code, and one still high when the self-clear ended started H and corrupted the next conversion | H started on any DIV edge while the TDC was not cleared | the conversion window of Operation item 7 (tdc bench, late-DIV cases) |
| the loop bench's all-transistor run found no operating point once the window latch was in (singular matrix, gmin and source stepping failed) | the latch is bistable while DIV is high, and the solver had no hint which state to take | a .nodeset of the latch output at VDD, its state between conversions, in the loop bench's transistor deck; the loop bench at tt then met every row |
| bench slower with a PWL that forced small steps only while the rings ran | each PWL corner is a breakpoint and restarts the step small | plain 20 ps maximum step, checked against 5 ps (same codes and raw words at 100, 200, 300 and 450 ps) |
| K = 12 at 24/26 left a mismatch sample at ss with k = 12.07, above K | K was taken from the nominal rings plus the review's sigma of 0.36, while the samples spread k by about 0.8 | K = 13 two apart, and the default sections back to 22/24, where 64 codes of tau_L / 13 still cover the range at ff |
| the loop wandered over three steps in lock (3.17 steps at tt, 3.25 at ff) | with K = 13 the setpoint 25 fell on the wide code at a change to an even diagonal, where the loop sees no error | setpoint 30, in the middle of the third diagonal (0.57, 0.52 and 0.78 steps) |
| 21/23 ended a conversion at 3.85 ns at ss | slower rings run longer for DIV late in the window (+1.3 ns) | not taken; 22/24 ends at 3.56 ns |
| a weaker first PMOS in the L state chains moved the change to an even diagonal 50 to 100 ps or more, with invalid words and a lap short | the TSPC sampler's aperture is very slope-sensitive | not taken; the missing codes there are recorded under Results |

## Third design, in progress

The third design answers the review of the second landing (U1 to U5, W1 to W5) and is not in the
product yet. The TDC that the benches, the loop and the logic use is still the second design
described above. What was built and measured so far is recorded here, because it sets the next
steps.

### What it is

- **Rings.** Each ring is three stages of two inverters (A and B) with cross-coupled pairs, so every
  node has a true complement and the six events of a lap are rising edges on six different nodes.
  Every inverter switches through the same two-device stacks, and only stage 1's series devices are
  gated, so all six events see one delay. The sections are NMOS footers on a rail shared by the
  pull-downs of one ring. Every event is one node rising and its complement falling, so starving
  the pull-down alone moves all six events alike.
- **Taps.** Each node drives a five-inverter tap. The arbiters, samplers and flags load only the
  taps, and the early tap (after the first inverter) serves the L state, about 100 ps ahead of the
  columns' races.
- **L state.** Three SR latches of the columns' kind race the early taps of A1, A2 and A3 against H's
  early tap 0, so the state is taken by the same race as the columns. A latch per bit holds the
  result from H event 0 to event 2.
- **Columns.** Six SR latches race H tap c against L tap c + p, picked by a six-way pass-gate
  multiplexer from the captured state p, so a single row of latches covers every diagonal. A TSPC
  sampler reads each latch two H events after its race.
- **Clocks and freeze.** Each sampler clock is the H tap ANDed with an enable held in a latch that
  closes one H event before the edge, so a freeze blocks whole pulses. The freeze fires on the tap
  edge itself, from a leg of tap, the sampler's input node and the latched enable.
- **Laps.** The lap flags count the gated clocks of columns 1 and 4, so they stop with the samplers,
  and the decoder picks the count that lies at least one event clear of the freeze.

The raw word has 19 bits: the L state, five L lap flags, six column bits and five H lap flags.

### Measured so far (schematic, own decks outside signoff, one thread each)

| figure | tt | ss | ff |
|---|---|---|---|
| tau_L, rings alone at the default sections (5, 13) | 77.6 ps | 108.4 ps | 57.8 ps |
| D, rings alone | 7.26 ps | 10.30 ps | 5.75 ps |
| k = tau_L / D, rings alone | 10.7 | 10.5 | 10.1 |
| spread of the six event spacings, rings alone | 0.8 ps | 1.0 ps | 0.4 ps |
| tau_H in the whole TDC | 83 ps | 116 ps | 60 ps |
| freeze latency after the win's tap, single conversions | 2.2 events | 1.9 events | 2.0 events |
| CPU a reference cycle in the sweep decks | 15 s | 16 s | 15 s |

The whole TDC has 1014 devices. In 72 conversions over -500 ps to +1.2 ns at the three corners no
bit sat between 0.3 and 0.9 VDD at capture, EARLY read -64 for DIV ahead of REF, and the codes rise
with the interval across the first diagonals. The transfer is not yet usable, for three reasons
listed below, so no step, range or monotonicity figure is given for it.

### Design failures met on the way

| failure | cause | fix |
|---|---|---|
| the rings ran at 250 ps a stage at ss | 8 fF of wire on every ring node, estimated for the second design's 36 latch loads | the nodes stay inside the ring and drive one tap each (3 fF), and the stages are three times wider |
| the L state comparators decided after L had moved on | a StrongARM clocked through a slow NOR from a ring node, with a weak set-reset latch behind it | the L state is raced by SR latches of the columns' kind on the early taps |
| the L state latch lost its state | the bit latch's pass gate loaded the race latch's output directly | an input inverter of the sampler's size in front of the pass gate |
| three selects on at once after the clear | the bit latches cleared to 000 and 111, which three selects read as their own | the clear leaves state 5 (010), which one select reads |
| the columns raced before the select had settled | the select follows the L state about 150 ps after H event 0, while the race of H event 2 reached the latches about 190 ps after it | races read from H event 2 on, on taps five inverters long, and the columns that would be read at H events 0 to 3 armed afterwards |
| H event 3 late by 45 ps | the L state clock's NOR loaded one early tap more than the others | equal dummy loads on every early tap |
| samplers missed wins | the latch resolved after its sampler's edge when read one H event after the race | read two H events after the race, latches twice wider |
| runt sampler clocks | the freeze cut clock pulses that had already started | an enable latch per column, closed before the edge |
| the freeze flag discharged itself | a stack node named g3 and the port G3, which SPICE reads as one node | internal nodes renamed |
| arming too late for column 4 | the arm signal came from the flag's dynamic node at 0.3 V | a static inverter after the flag |

### Open in this design

- The L lap flags are frozen when H's start flip-flop fires, about 160 ps before H event 0, so an L
  event in between is never counted and the diagonal wraps (state 5 decodes as -1). They must be
  frozen from H event 0.
- Over 40 to 60 ps of interval the first win reads H event 3 or 4 whatever the interval, so the
  early races still look like H wins. Whether the select or the arming is late is not yet known.
- The freeze leaves up to five columns set where the decoder reads at most four, so a word in five
  to eight reads not valid.
- The cost (15 s a cycle at tt) is above the 12 s limit, mostly from the five-inverter taps and
  the 36 pass gates.

### Second round on the same design

A second round on the same netlists (own decks, 30 ps steps from 0 to 450 ps at the default
sections) changed three things and measured the rest:

| failure | cause | fix |
|---|---|---|
| the L lap flags never set | they were gated by H's start flip-flop, which fires about 0.5 ns before H event 0 reaches the taps | a flag set by H's early tap 0 gates them instead |
| flat codes from the L state | a race latch holds its result only while both inputs stay high, so a bit that was high at H event 0 and fell inside the window read 0 and the state came out one event late | the race latches went; the bit latches follow the L early taps and close on that flag, so an L event counts when it leads H event 0 by about 20 ps |
| the freeze acted 2 to 3 H events after the win | a close first race raised the sampler's input node late, and the freeze leg was a weak stack | the input node sits next to the leg's output and the leg, enable drivers and latch gates are wider; tap to enable fell from about 200 ps to 86 to 170 ps at tt |

| figure (that round) | tt | ss | ff |
|---|---|---|---|
| words not valid of 15 | 1 | 6 | 0 |
| columns set after the freeze | 1 to 5 | 1 to 5 | 1 to 4 |
| latest conversion end after REF | 2.25 ns | 3.12 ns | 1.70 ns |
| bits between 0.3 and 0.9 VDD at capture | 0 | 2 | 0 |
| CPU a reference cycle | 15.0 s | 14.1 s | 12.4 s |

At ff the codes rose monotonically over the sweep (0 to 72). At tt and ss they did not: a
column's first race after the start still reads an H win too often, which gives flat codes at 12 d,
and the freeze leaves either five columns set or only one or two, which drops a lap (240 ps read
12 at tt). Holding two more columns off until H events 10 and 11 moved the flat codes to m = 4 and
gave more words that are not valid, so it was not kept. At tt tau_L is about 94 ps and tau_H 85 ps,
so k is about 10 against the K of 12 used in these decodes. Every corner read EARLY at 0 ps, where
H event 0 still trails L event 0 by about 45 ps, the offset of the two start paths.

The next steps are a freeze that acts a fixed two H events after the win's clock, so that three or
four columns always read 1, and a look at a column latch's state from the rest levels into its first
race (HT3 to HT5 rest high).

## Third design, column form

The two rounds above patched one netlist, and the design kept failing in new places. The next
attempt was a simpler structure, built from scratch, whose decode is monotonic by construction. It
is kept in wip/tdc_column and is not in the product.

### What it is

- **Rings.** Each ring is two three-inverter rings (A and B) locked in antiphase by a cross-coupled
  pair per stage, so the six events of a lap are rising edges on six taps. Every inverter is a
  two-device stack, only stage 1's outer devices take EN, and NMOS footer sections starve a rail
  shared by all pull-downs. Each node drives a two-inverter tap.
- **Arbiters.** A full 6 x 6 matrix of identical NAND latches races H tap c against L tap j. No
  select acts on a race input.
- **Diagonal.** The arbiters of H tap 3 tell which L taps rose before H event 3. The newest of them
  names the last L event before that H event, and it stays high for two more L events, so a late
  sample still finds it. Six samplers hold that row and a NOR per line makes the one-hot select.
- **Columns.** Column c reads arbiter (c, c - 3 + j) through a six-way pass gate into a two-flop
  shift register, one H event after each race. A stop from the H event counter closes its clock
  after the second of its races, so the register keeps races m and m + 6. The six columns cover
  races 5 to 16 with no freeze and no lap count.
- **Decode.** code = K (E - 4) + (races H lost) + 7, with E the L event count at H event 3 from the
  tap levels and three L lap flags. Each race is a monotonic function of the interval, so their
  count is too, and with K = 12 (the number of races) the top of one diagonal never passes the
  bottom of the next.

### Measured (own decks, schematic with estimated wire, one thread each)

| figure | tt | ss | ff |
|---|---|---|---|
| tau_L, tau_H, rings alone at sections 3 and 6 | 71.4, 65.1 ps | 99.9, 90.9 ps | 53.7, 48.9 ps |
| D and k, rings alone | 6.3 ps, 11.3 | 9.0 ps, 11.1 | 4.8 ps, 11.2 |
| tau_L and tau_H in the whole TDC | 71.9, 65.8 ps | | |
| first form: step over the sweep | 5.86 ps | 8.35 ps | 5.14 ps |
| first form: largest reversal in the linear codes | 1 LSB (first diagonal) | 0 | 0 |
| first form: conversion end after REF | 2.31 to 2.75 ns | 3.21 ns at 0 ps, 3.98 ns at 775 ps | 2.42 ns at most |
| first form: CPU a reference cycle | 24.3 s | 30.9 s | 31.4 s |

The first form took the diagonal at H event 0, read each race two events later and ended at H
event 18. The sweeps were 0 to 450 ps in 10 ps steps at tt, 0 to 1200 ps in 25 ps at ss and 0 to
700 ps in 20 ps at ff (default sections, no mismatch, six or four decks side by side). At ss the
codes were LATE from 800 ps, and at ff the word wrapped past the decodable L count at 700 ps. The
TDC has 1344 devices: the arbiters take 288 and the 30 flip-flops about 420.

The last form (diagonal at H event 3, races 5 to 16) converts at tt with codes that rise with the
interval (0 to 300 ps, single conversions), but races 5 and 6 read as H wins in about half of the
words, because the select settles about 300 ps after H event 3 at tt (about 100 ps each in the kit
buffer, the sampler and the NOR), after the first two samples. It was not swept at ss or ff.

### Design failures

| failure | cause | fix |
|---|---|---|
| a select on the race inputs cannot act before the first races | the L state is known only at H's first event, and the select follows it by a few gate delays | full matrix, select on the read side |
| L state read 111 | a TSPC sampler with a three-device input stack takes a falling tap about 60 ps later than a rising one | the state comes from the matrix's own arbiters |
| C0 rose 300 ps after H event 0 | a small flop output drove a kit buffer and ten gate inputs | flop straight from the tap, loads split |
| columns 3 to 5 always read H wins | sampling two events after the race through a kit AND3 came after the H tap fell and reset the arbiter | a fast gate of the project's own, sampling one event after the race |
| every diagonal read one code for its first 20 to 30 ps | H's first spacings come 14 ps short, then 6 ps long and 7 ps short, also with a solid rail, while L runs steady | the diagonal is taken at H event 3 |
| a third clock reached columns 0 and 1 | the stop path (kit buffer, flop, inverter, AND) takes about 2.7 H events | each stop comes from the H event of the column's last sample or the one before, and the counter flags are taken four or six events apart |
| races 5 and 6 still read as wins | the select settles about 300 ps after H event 3 at tt | a transparent latch in place of the samplers, tried: 380 ps, so still open |

### Why it is not adopted

Its conversion ends after 3.7 ns at ss for intervals above about 500 ps (the product's TDC ends
by 3.49 ns), a conversion costs 24 to 31 s of CPU a cycle against the plan's 12 s (the product's
23 s), and the select is late at tt. At ss the first form ended 3.21 ns after REF at 0 ps, of which
the 18 H events take about 1.7 ns, so the start path and the counter take about 1.5 ns. A transparent
latch on the arbiters of H tap 3 in place of the samplers was tried as well: it opened about
100 ps after H event 3 and the select still settled about 380 ps after it, because each stage on
that path (the window gate, the latch, the NOR) takes 80 to 100 ps at tt with these loads and
edges. With a select that late the first race read must be race 9 or later, which adds four H
events to a conversion that is already too long at ss. The structure therefore needs fewer,
faster stages between H event 3 and the select, start flip-flops and enables of the project's own
in place of the kit's, and fewer flip-flops before it can replace the product's TDC. The logic side of its 18-bit word is kept as patches
in wip/logic_tdc_word18. It was built for the decode K d + zeros with d taken at H event 0, so its
offset must follow the H-event-3 diagonal above.
