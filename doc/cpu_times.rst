CPU time of the benches
=======================

Every figure here is the CPU time of one run on this machine (one ngspice thread a run), as reported
by the run that is named. They are schematic runs, made on a machine shared with other simulations,
so they vary by about 10 % from run to run. The sign-off run starts its benches in parallel on 8
cores, so its wall time is set by the longest chain, not by the sum.

.. list-table::
   :header-rows: 1
   :widths: 22 40 14 24

   * - Bench
     - What one run simulates
     - CPU
     - Run
   * - dco
     - three DCO transients and one bank run, at one temperature
     - 124 s
     - signoff sim, dco bench, tt, two temperatures in 247 s
   * - tdc
     - 37 conversions (25 ps steps over -50..450 ps, four more at 12.5 ps spacing from 412.5 to
       487.5 ps, six points out to -1 and +1.3 ns, three late-DIV cases each followed by a 200 ps
       conversion, one warm-up)
     - 684 s tt, 731 s ss, 645 s ff
     - sign-off run of .ci/run on 06f48f7, about 18 s a conversion (641 s at tt in signoff sim run
       beside one other simulation, 594 s with KLU, which was not taken for 7 %)
   * - tdc, mismatch sample
     - 5 conversions (100 ps steps over 50..450 ps) and one warm-up
     - 117 to 132 s
     - sign-off run of .ci/run on 06f48f7, ss
   * - tdc, monotonic sweep
     - 143 conversions a run (3.5 ps steps over -50..450 ps), nominal and eight samples at ss, in
       four parts side by side
     - 28335 s (472 CPU minutes)
     - make tdc-monotonic, outside CI
   * - tdc, wire load
     - the tdc bench at ss with 30 fF more on every ring node
     - 695 s
     - make tdc-wire, outside CI
   * - divider
     - 4.0 GHz into the /32 chain, then 3.5 and 4.6 GHz, at one temperature
     - 98 s
     - signoff sim, divider bench, tt, ss and ff at -40 and 125 C, 588 s for the six runs
   * - bias
     - 10 ns and 100 us supply ramps and a power-down release
     - 5 s
     - signoff sim, bias bench, tt
   * - output
     - both output modes into 0.25 pF a side
     - 10 s
     - signoff sim, output bench, tt
   * - logic
     - Icarus testbench (79 checks, sixteen cold starts among them) and reset test
     - 214 s
     - signoff sim, logic bench (the Booth-row filter costs about four times the earlier one's 53 s)
   * - model, a corner, the falling sweep as in the sign-off run
     - band ends, local fine slope, eight fine-bit runs, preset band at the other two temperatures,
       TDC fit (16 conversions, 347 s), the transfer swept falling (893 s), device-noise decks (95
       s), then the cold start, lock, ramp and three phase-modulation runs (368 s)
     - 1885 s
     - signoff sim, model bench, tt, run alone with three ngspice runs at a time, 802 s of wall time
       (the sign-off run now allows two)
   * - model, a corner, both sweep directions
     - make model-directions: band ends, local fine slope, eight fine-bit runs, preset band at the
       other two temperatures, TDC fit (16 conversions), the transfer swept rising and falling (57 to
       90 conversions each in four transients), device-noise decks, then the cold start, lock, ramp
       and three phase-modulation runs on each of the two transfers
     - 5339 to 6720 s
     - signoff sim, model bench, tt, ss and ff, the three side by side on a machine shared with other
       simulations (the rising sweep at ss 2281 s, against 1409 s for the same conversions in the
       signoff sim run of the version before); the two sweeps 2905 to 4513 s of it
   * - loop, DCO scan and fit
     - transistor DCO with divider, output path and bias, five transients
     - 370 s
     - loop bench run alone (signoff sim), dco_scan and dco_fit, tt
   * - loop, TDC fit
     - 16 conversions of the transistor TDC through the kit-cell drivers, three transients side
       by side
     - 685 to 723 s
     - loop bench run alone, tdc_fit, tt
   * - loop, settling run
     - 80 cycles: Verilog-A DCO and first divider stages, the last divider stage, transistor TDC,
       bias, drivers and logic
     - 1692 s
     - loop bench's chain run alone, settle, tt, about 21 s a cycle
   * - loop, transistor run
     - every block as transistors with the logic, 4.0 GHz mode, once, carrying the 150 ps step
     - 1945 s
     - loop bench's chain run alone, transistor, tt
   * - loop, model step runs
     - the same start twice in the model, with and without the step
     - 8 s
     - loop bench's model_step runs, tt (2 s in the chain run alone)
   * - test suite
     - make test (measurement tests, the filter, the logic bench, its deliberate-bug patches each
       stopped at the first failed check, synthesis)
     - 387 s
     - make test run alone, 363 s of wall time (1188 s on the version before, when each patch ran the
       whole logic bench, 85 to 118 s a patch)
   * - timing estimate
     - make timing-estimate: Yosys and ABC, then OpenSTA at two corners, three designs
     - 360 s
     - make timing-estimate

Almost all of the loop bench's time goes into the TDC, which has 1324 devices and needs about 21 to
30 s of CPU a reference cycle while it converts, against the 9 s aimed at in the plan. The settling
run is therefore 80 cycles (64 in type-I, 16 in type-II, the last 32 judged) rather than the 192 of
the first plan, and a settling run with every block as transistors (about 180 s a cycle) does not fit.
The loop bench makes one transistor run a corner, which carries the phase step, beside its settling
run. Its chain at tt, run alone with at most two ngspice runs at a time, took 4323 s of CPU (fits 684
s, settling 1692 s, transistor run 1945 s) and 2299 s of wall time, against the plan's 50 CPU minutes
a corner. Its fits alone took 710 s at ss and 715 s at ff. The model bench takes 89 to 112 CPU minutes
a corner on a shared machine, most of it in the two 3 ps sweeps of the TDC's transfer.

The loop bench runs at tt, ss and ff in the sign-off run, the three corners' chains side by side. In
the sign-off run of .ci/run on a clean clone of f9ebb51 each chain took about 4600 s of CPU (tt 4584
s, ss 4597 s, ff 4626 s; the settling runs 1732 to 1899 s and the transistor runs 1880 to 2067 s) and
2549 to 2666 s of wall time, most of CI's CPU time. In the same run the tdc bench took 565 to 639 s a
corner and 158 to 175 s a mismatch sample, and the model bench 747 to 787 s of wall time a corner.

The whole of CI is timed at the end of every change of this size. The runs before this logic took
3946 s (over the hour) and then 3404 s and 3052 s after the loop bench's fits went side by side and
the project's tests beside the sign-off. The run of .ci/run on a clean clone with this logic, the
model bench and the agreement runs (commit e521dbb) took 4955 s, well over the hour. The model bench
at three corners, queued ahead of it by the order of the rows, delayed the loop bench's start to 13
minutes, and its two ten-cycle transistor runs then took about 55 minutes each, longer than the 46
minutes of the run alone; the node shunt those decks gained for -40 C is the one change to them. The
project's tests took 1813 s beside the sign-off. Bringing CI back under the hour needs the lean TDC of
T8 and shorter transistor runs, and it is listed in signoff/pending.

With the loop bench at three corners, one transistor run a corner, .ci/run on a clean clone of
f9ebb51 took 3699 s of wall time and 365 CPU minutes of user time (``time`` around .ci/run), the
project's tests 1508 s of it beside the sign-off. That is 99 s over the hour's target and close to
the plan's budget of about 380 CPU minutes, with the TDC still the second design. The CI run of the landing at 44fa486 (documents on top of 36b6ec8, which has the same benches and
three pending rows fewer) passed in 3906 s of wall time; its CPU time was not recorded.

With the divider bench at both temperature ends, the drift tracker's second accumulator and the
loop bench's model started from the transistor run's frequency, .ci/run on a clean clone of 4439970
(read-only shared folder beside it, empty HOME) ended SIGNOFF OPEN in 3271 s of wall time and 335
CPU minutes of user time (``/usr/bin/time -v`` around .ci/run), under the hour and within the plan's
budget of about 380 CPU minutes. The project's tests (563 passed) took 1683 s of it beside the
sign-off, and the loop bench's chains 2295 to 2428 s a corner.

With the TDC's conversion window and the late-DIV cases in the tdc bench, .ci/run on a clean clone
of 335b32b (read-only shared folder beside it, empty HOME) ended SIGNOFF OPEN in 2244 s of wall time
and 230 CPU minutes of user time (``/usr/bin/time -v`` around .ci/run). The loop bench's chains took
2711 to 2751 s of CPU and about 26 minutes of wall time a corner, the tdc bench 493 to 548 s a
corner, and the project's tests (569 passed) 1218 s beside the sign-off. The machine was not shared
with other runs this time, which explains part of the drop from 3271 s. In that run the mismatch
samples converted three intervals each, too few for the bench's DNL, so every sample run failed; they
are back at five intervals.

.ci/run on a clean clone of 8e51e32, the same benches with the samples at five intervals again, ended
SIGNOFF OPEN in 2179 s of wall time and 222 CPU minutes of user time, the project's tests (569 passed)
taking 1134 s beside the sign-off; every mismatch sample printed its figures.

With the TDC's section table, the model's measured TDC transfer and the sized phase step, three runs of
.ci/run on clean clones (read-only shared folder beside it, empty HOME) were made. On 3498493 (24/26,
K = 12) it passed SIGNOFF OPEN in 2874 s of wall time and 270 CPU minutes, with other simulations
sharing the machine. On 682f27d (22/24, K = 13, setpoint 25) it failed in 2942 s and 304 CPU minutes:
the settling runs wandered over the wide TDC code at the setpoint (lock 3.17 steps at tt). Code 25 is
then a first win near H event 15 of the second diagonal, so each conversion runs about 1 ns longer
than at the setpoint of 30, which accounts for much of the extra CPU. On 06f48f7 (setpoint 30) it
ended SIGNOFF OPEN in 2628 s of wall time and 278 CPU minutes of user time. There the loop bench's
chains took 3116 to 3230 s of CPU a corner (TDC fit 407 to 421 s, settling run 1119 to 1284 s,
transistor run 1318 to 1421 s), the model bench 470 to 496 s a corner, the tdc bench 645 to 731 s a
corner and 117 to 132 s a mismatch sample, and the project's tests (611 passed) 1569 s beside the
sign-off. That is over the budget of about 240 CPU minutes (signoff/pending, ci_cpu_time). The loop
bench's TDC fit now sweeps to 620 ps and its transistor run answers a larger step at ss, and the tests
run two more planted slips through the logic bench.

After two refactors with the same figures (the tdc bench finds ring crossings once a run, the loop
bench builds the TDC transfer once), .ci/run on a clean clone of 5caad5a ended SIGNOFF OPEN in 2478 s
of wall time and 256 CPU minutes of user time, every figure as in the run of 06f48f7 and the project's
tests (611 passed) 1434 s beside the sign-off. It is still over the budget of about 240 CPU minutes.

The CI run of a7c3332 (the model bench's transfer swept falling, eight fine-bit runs) ended SIGNOFF FAIL
after 5664 s of wall time and 559 CPU minutes: the tdc bench timed out at 30 minutes at every corner,
with the loop and model benches running up to twenty simulations on eight cores, and every bench's CPU
time ran high (the loop bench's chains about 4600 s a corner). With the deliberate-bug patches stopped
at their first failed check, the model bench at two ngspice runs at a time and the tdc bench's time-out
at 50 minutes, .ci/run on a clean clone of 82d1cff (read-only shared folder beside it, empty HOME) ended
SIGNOFF OPEN in 2883 s of wall time and 305 CPU minutes of user time (``/usr/bin/time -v`` around
.ci/run). The loop bench's chains took 2858 to 2975 s of CPU a corner and 1878 to 2095 s of wall time,
the model bench 1566 to 1980 s of CPU and 1378 to 1719 s of wall time, the tdc bench 566 to 636 s a
corner and 111 to 120 s a mismatch sample, and the project's tests (626 passed) 454 s beside the
sign-off. That is under the hour but over the budget of about 240 CPU minutes (signoff/pending,
ci_cpu_time). The run of 6b24936, with the same
benches, ended SIGNOFF OPEN in 3170 s of wall time and 343 CPU minutes, the loop bench's chains taking
3341 to 3387 s of CPU a corner; the sign-off started two chains about 7 minutes into the run and the
third about 16 minutes in, and all three shared the machine with the model bench.
