# TDC design note

## Design

The phase detector is a two-dimensional Vernier TDC built from two gated three-stage rings. The slow
ring (L) starts on REF and the fast ring (H) on DIV, and a matrix of SR-latch arbiters watches which
ring's edge comes first. Because the rings are rings rather than lines, we count laps, and because
both edges of every node are raced, an event comes every stage delay rather than every two.

Each ring has 32 switched sections a stage in binary groups (1-2-4-8-16, plus one always on). A
section is an inverter whose gates reach the ring through pass gates, so a disabled section leaves
only junctions on the ring. With plain tri-state sections the 22 unused ones loaded the nodes so much
that the stage delay at ten sections was 160 ps. The default is eight sections on L and nine on H
(SECL = 7, SECH = 8), about 125 and 115 ps a stage at tt with the arbiter loads. Sections above the
default are spare for the slower extracted ring.

| cell | ports | contents |
|---|---|---|
| tdc_gro | EN RSTB SEC0..SEC4 P1 P2 P3 P1B P2B P3B VDD VSS | ring, section enables, keepers, reset to P1 P2 P3 = 1 0 1, complement inverters |
| tdc_arbiter | A B P CLRB Q WA VDD VSS | NAND latch racing rising edges, dynamic flag Q |
| tdc_arbiter_fall | A B P CLRB Q VDD VSS | NOR latch racing falling edges, dynamic flag Q |
| tdc_ctrl | REF DIV RSTB WREF DA DB TOUT ENL ENH STOPB CLRB REFP VDD VSS | ring start and freeze, EARLY sample pulse, self-reset window (kit cells) |
| tdc_select | ENH LB1..LB3 CLRB F00..F55 DONE DA DB CS1..CS3 VDD VSS | L phase sample, diagonal select, DONE (kit cells) |
| tdc_count | CK RSTB Q0 Q1 Q2 VDD VSS | 3-bit ripple lap counter (kit cells) |
| tdc (circuits/levels) | REF DIV RSTB SECL0..4 SECH0..4 RAW0..RAW50 EARLY DONE VDD VSS | parent |

The ports differ from the plan in three places. The ring has RSTB, because a ring that freezes must
also be set to a known state before the next start. It has complement outputs, which the arbiters of
unlike edges need. The arbiter flag samples the latch with a pulse instead of being clocked by it,
because the latch also flips when the L pulse ends while H is still high, long before any real H win.

## Operation

Events of a ring are numbered from its start. Event 0 is P1 falling, then P2 rises, P3 falls, P1
rises, P2 falls and P3 rises, and the pattern repeats every six events. Arbiter F(sL, sH) races L
events of index sL mod 6 against H events of index sH mod 6, so the 36 arbiters cover every pair.

1. REF and DIV meet in one NAND arbiter. If REF is first, L starts (ENL). H starts on DIV (ENH). If
   DIV is first, neither ring starts, and a pulse 130 ps after REF sets EARLY.
2. 340 ps after ENH, three flip-flops sample L's complements. With the complement inverter and the
   set-up time the sample falls just ahead of H's first event.
   The sample tells the last L event d (mod 6) before H began, which picks diagonal d: L event d + m
   is raced against H event m.
3. Each H edge fires a sample pulse 65 to 185 ps later. A flag is set when the pulse finds H holding
   its latch. The first m where H wins gives the fine part.
4. DONE is the OR of the six flags on the selected diagonal. DONE, or L's lap counter reaching 4,
   freezes both rings. Keepers settle any node caught mid-swing, so the lap counts and the taps agree.
5. The logic captures RAW, EARLY and DONE on REF falling. From 1.4 to 2.1 ns after REF falls the TDC
   resets itself (rings, flags, counters, samplers). RSTB low holds it reset.

For a conversion with L ahead by d events and d + fraction, the code is K d + m, where K is the
number of H steps in one L event (k = tau_L / D, about 12.5 at tt) rounded up, so the code never
falls at a change of diagonal.

## Raw word

| bits | field | meaning |
|---|---|---|
| RAW0-2 | HQ | H lap count (one count per P3 fall) |
| RAW3-5 | HT | H taps at freeze, complements of P1 P2 P3 |
| RAW6-8 | LQ | L lap count |
| RAW9-11 | LT | L taps at freeze |
| RAW12-14 | CS | L complements sampled ahead of H's first event |
| RAW15-50 | F | flag F(sL, sH) at bit 15 + 6 sL + sH |

## Decode

The number of events of a ring is E = 6 Q - 3 + ((phase - 2) mod 6), where the phase is the last
event (mod 6) read from the three taps. The diagonal is the value within a few events of E_L - E_H
that matches the sampled phase, because both rings freeze together after the crossing. The first H
win is the earliest of the last six H events whose flag on that diagonal is set. Then

    code = K d + first win - CODE_OFFSET (+ ODD_CORRECTION on odd diagonals)

clamped to 0..63, with EARLY giving -64 and a conversion without DONE giving +64. The odd
correction covers the complement inverter that the arbiters of unlike edges see on the L side.
For example, d = 2 and a first win at H event 5 give 14 x 2 + 5 - 4 = 29.

rtl/tdc_decode.sv holds K = 14, ODD_CORRECTION = 2 and CODE_OFFSET = 4 as parameters, and
benches/tdc_decode.py mirrors it. tests/test_tdc_decode.py checks the two against each other in
Icarus on built and random raw words.

## Results

Schematic with estimated wire loads, tdc bench. The default sweep has 32 conversions, 20 ps steps
over -50..450 ps plus six sparse points out to -1 and +1 ns. It prints max_reversal_lsb only
when the steps are a quarter LSB or finer, so the default run leaves that figure out. The full
sweep is run with TDC_FINE_STEP_PS set (2.5 ps gives 201 fine points). Note that 2.5 ps is more
than a quarter of the 6.7 ps step at ff, so the ff sweep needs 1.5 ps. TDC_SECL and TDC_SECH
override the default section codes for characterization.

| corner | step_ps | range_ps | max_reversal_lsb | dnl_max_lsb | conv_ns | power_mw | offset_ps | CPU |
|---|---|---|---|---|---|---|---|---|
| tt | 12.4 | 693 | not printed | 8.7 | 4.22 | 0.57 | 35 | 510 s |
| ss | 16.9 | 711 | not printed | 1.0 | 4.32 | 0.53 | 109 | 503 s |
| ff | 6.7 | 320 | not printed | 11.0 | 4.16 | 0.76 | 59 | 547 s |

The transfer is still the first cut's staircase with about one code group for each L event, and
it is not monotonic. In a tt run of the same fine points the codes from 5 to 130 ps ran 6, 0, 4,
4, 6, 0, 6, so the step and range figures say little. At ss two conversions near 250 ps gave no
DONE (+64), and four raw bits were still undecided at the capture (one at ff). The conversion
time counts the cycles that end on the lap timeout, and it is above the 3 ns target. DNL on a
20 ps grid is only a rough figure.

## Design failures

| failure | cause | fix |
|---|---|---|
| ring at 160 ps a stage with ten of 32 sections on | the unused tri-state sections load every node with their input gates | sections switched at the gate through pass gates |
| rising-edge-only Vernier could not meet 10 ps and 3 ns together | with 250 ps between rising edges the race is k x 240 ps, about 4 ns | both edges raced, 36 arbiters, NOR latches for falling edges |
| flags set long before the crossing | a flip-flop clocked by the latch also fires when the L pulse ends first | flag sampled by a short pulse 65 to 185 ps after each H edge |
| operating point not found | latches and keepers | supplies ramp from zero and the run starts with uic |
| ff run stopped with timestep too small on REF | trapezoidal integration | Gear integration in the bench |
| H ring not reset between conversions | 0.3 um reset device against the keeper and 30 fF in a 0.7 ns window | 1.0 um reset devices |
| 60 ps pulses did not reach the rails | kit gate slew | 120 ps flag pulse, 140 ps EARLY pulse |
| diagonal one event off | the sampler saw L through a slow tap and its own set-up time | samplers on the rings' complement outputs, clocked from ENH through a delay cell |
| the bench took 60 s or more a conversion | about 2500 PSP devices, 36 flag flip-flops and 51 load gates among them | dynamic flags of six devices inside each arbiter, 2 fF loads on the raw bits |
| flags of later laps alias those of the first lap | k = tau_L / D is about 12.5 with only six H events a lap | not fixed in the netlist, see below |

## First-lap flags (not in the netlist yet)

The fix we are after is to let every flag hold the race of H's first lap only and to pick section
codes with k <= 6, so that the first win on the diagonal lies within the six H events raced. Each
of the six flag pulse sources gets a one-shot (a kit flip-flop reset by CLRB and clocked at the end
of the source's first pulse), DONE comes from the one-shot of the last source (P3 rising), and the
decoder takes the first m in 0..5 whose flag F((d + m) mod 6, m) is set. A decoder with
K = 5 and "no win" read as m = 6, together with its Icarus check, was written for this and is
kept out of the repository until the circuit works, because it reads the raw word differently.

Ring delays measured in the parent at tt (schematic, one conversion each):

| SECL | SECH | tau_L (ps) | tau_H (ps) | D (ps) | k |
|---|---|---|---|---|---|
| 16 | 31 | 89 | 67 | 22 | 4.1 |
| 18 | 31 | 83 | 67 | 16 | 5.2 |
| 19 | 31 | 80 | 67 | 13 | 6.0 |
| 2 | 3 | 272 | 219 | 53 | 5.1 |

SECL = 18 with SECH = 31 is the setting for k near 5, and D would then be about 16 ps at tt, so
the 10 ps aim would be missed even if the fine part worked.

The flag window is what stops it. A flag is only valid while both latch inputs still hold their
race. The H node turns back 3 tau_H after its edge (200 ps at SECH = 31), and an L node that led
by up to one event turns back 2 tau_L after the H edge (165 ps at SECL = 18). When the L node
turns back first, the latch flips to H and the flag reads a false H win. The windows we built
all closed too late at these ring speeds:

| window source | window after the H edge | result at SECL = 18, SECH = 31 |
|---|---|---|
| kit buffers from the H tap, and3/nor3 one-shots | about 290 to 390 ps | only the column of P1 rising ever set |
| device delay line from the H complement, NAND3 and driver | about 150 to 330 ps | flags wrong, some masks failed to set |
| ring state between events m + 1 and m + 2, two true H nodes into a NAND | 65 ps of overlap | pulse never passed 0.4 V |

The H complement alone crosses mid-rail 45 to 60 ps after the ring node, because the ring nodes
slew slowly, and a kit gate adds 70 to 140 ps. With the kit one-shots on slow rings (SECL = 2,
SECH = 3, D = 53 ps) the first-lap scheme itself works: each source fires once, DONE comes after
the first lap, and the first win on the diagonal moves by one H event for about every 50 ps of
interval from 40 to 480 ps. At that setting the sampled L phase is not a valid ring state and
the m = 0 flags stay clear, most likely because PF1 also clocks the three samplers.

To reach D of about 16 ps, the window has to close within about 165 ps of the H edge. We think
the way to get there is to put the window into the flag itself: a discharge stack gated by WB,
by the two true H nodes that bound the window, and by a slow first-lap enable, so that no gate
delay sits between the ring and the flag. The L phase sampler should get its own clock so that
PF1 is not loaded.

## Open items

The netlist is still the first cut, so the transfer is a staircase of about one code group for
each L event, and the step and range figures say little. Some single flags are set without the
events after them, most often on the H source P2 falling, and those end a conversion early. At ss
the sample delay cell no longer lines up with H's start-up, and some conversions give no DONE.
The offset between the L and H start paths (about 100 ps at tt) sets a dead zone for a DIV just
after REF.

Mismatch comes from the kit's mos_ss_mismatch (and res, cap, hbt) sections, which draw every device
from the seed that signoff sets with .option seed. Two seeds at ss on a 25 ps grid gave different
codes from each other and from the nominal run, so mismatch does act on the bench. The
eight-sample run has not been made.

## Third attempt: window inside the flag (not in the netlist)

We tried the flag window as a transistor stack inside each arbiter, with a precharged flag node
discharged through the latch output, a window device and a first-lap enable, and a rising-edge twin
with a PMOS stack. The result is not in the netlist. Two H nodes never make a window at SECH = 31,
because the nodes take about 90 ps to slew against a 70 ps stage, and the flag node only fell to
0.9 V. Taking the window from the L node of event s + 2 instead gave full swings.

Measured at tt with SECL = 18 and SECH = 31 (schematic, plain ngspice runs of the parent, 46
conversions between 120 and 340 ps): tau_L is 87 ps, tau_H 70 ps, so D is about 17 ps and k about 5.1.
DONE comes about 1.2 ns after DIV. Even diagonals mostly follow the Vernier, and the flags on
diagonal 2 clear at about 0, 12, 45 and 55 ps of lead against 0, 17, 51 and 68 ps expected. Odd
diagonals read an H win on every flag, because the L complement inverters that now also drive the
window gates lag the L nodes by a whole L stage (about 90 ps). With both rings' complement inverters
three times wider the lag fell to 52 ps and diagonal 1 resolved monotonically, with steps of about
25 ps. The L phase sampler still picks the wrong diagonal for leads of 57 to 185 ps, and one flag
(m = 2) stays set across conversions in long sweeps.

The next cut should drive the window gates from a small complement of their own, find why that flag
carries over, and either retime the L phase sampler or read the diagonal from the flags, where the
diagonals change from all set to all clear. Then the first-lap decoder (K = 5, no win read as m = 6)
can go in with its Icarus check.
