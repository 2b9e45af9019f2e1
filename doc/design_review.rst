Design review of the plan
=========================

The plan was reviewed once before any circuit was drawn, by reading and hand arithmetic only. Every
finding below was worked through the plan again before it was accepted, and the plan was changed
where a fix is given. The last column names the test or run that covers the case today, or says that
it is still to come. A later review of the same plan added S1 to S4, which are kept here in the same
form.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - blocker
     - Gain calibration ran open loop straight after band search, so the band residue walked the
       phase out of the TDC range and K was read from saturated codes.
     - Band search, then type-I acquire, then calibration in closed loop, then scaling and
       type-II. Saturated codes set cal_fail.
     - Logic bench: sixteen cold starts from DIV phases over 8 ns with +-12 MHz of band residue and
       K at x0.5 and x2 end with no cal_fail, the K estimate within -0.4 to +1.6 % of the model's
       and lock within 2 LSB. Model bench: the bandwidth and peaking rows are taken after a cold
       start with band search and calibration at every corner (K estimate within 0.3 to 1.3 % of the fitted K at tt, ss and ff, signoff sim of the model bench).
   * - R2
     - blocker
     - The coil alone drifts about 0.7 % over temperature, and a 1.05 MHz loop lagged the 50 us
       ramp by 27 to 35 ps against the 20 ps row.
     - Bandwidth 1.5 MHz planned (alpha 1.2, rho 0.0125; 1.7 MHz after calibration with the 2.5
       cycles built), a PTAT-biased varactor holding the DCO drift within 40 ppm/K, a slow second
       accumulator if that is not enough.
     - The model bench ramps -40 to 125 C in 50 us after band search at every corner, with the
       band table fitted at -40, 27 and 125 C; `make model-ramp-1p3` repeats it at 1.3 MHz (19.0 ps
       at tt, recorded in the model note). The DCO drifts about 71 ppm/K at ff below 27 C, the slow
       second accumulator is not built, and the ramp error misses at ff (signoff/pending).
   * - R3
     - blocker
     - The banks lower the frequency while the loop assumed they raise it, so calibration read a
       negative K.
     - One convention: a bank bit at 1 adds capacitance, fine = 128 - y.
     - Logic bench known answer: with the loop open, +16 LSB of y for 8 cycles moves the phase
       earlier by 6.4 +- 1 codes at K = 0.05 (measured -6.395). The filter-sign slip is the signoff
       fault filter_sign (fails logic_bench) and a test in tests/test_logic.py.
   * - R4
     - blocker
     - A flip-flop sampling DIV on REF and a separate TDC window disagree near zero, so the loop
       can false-lock before REF.
     - One REF/DIV SR arbiter decides EARLY. After the first landing's review (T6) it no longer
       gates the start of the fast ring. Setpoint inside the linear range.
     - The tdc bench converts sparse intervals out to -1 ns and +1 ns at every corner, so EARLY and
       the saturated codes are seen on both sides. max_reversal_lsb, which counts a wrong sign at
       zero as a reversal, is printed only from the quarter-LSB sweep (make tdc-sweep), which has
       not been run in CI. The 5 ps sweep of the TDC parent at tt (schematic) read -64 up to
       +1.5 ps and rising codes from 8 ps on.
   * - R5
     - major
     - Drift tracking subtracted a coarse step that nothing measured.
     - Measure each boundary's step in lock and refine it after every move. The model's bank is a
       per-band table at both temperature ends.
     - Logic bench: a coarse step 40 LSB off nominal is measured (100.0 LSB) and the handover error
       stays within 1 LSB, and the step is refined after a move. The model's bank is a table at -40,
       27 and 125 C fitted at the corner.
   * - R6
     - major
     - Model agreement read from TDC codes is too coarse for the 20 % row.
     - A +150 ps step from the same state in both, differenced, from interpolated REF and DIV
       crossings.
     - The loop bench's one transistor run a corner carries the step (REF 150 ps early from the
       second cycle after acquire starts), and the model runs the same start with and without it
       (dco.va fitted at the corner, pll_core, the TDC code from the model's phase state). Both
       answers are taken against the model's run without the step, from interpolated REF and DIV
       crossings, and printed as agree_pct. The measurement's tests in tests/test_model_waves.py
       cover a known answer, a double, a swapped sign, the shared start, a missing or late step, a
       step on another cycle and unequal lengths. At tt the loop bench run alone gave 53.9 ps on
       transistors against 61.8 ps in the model (14.5 %); the repeat with the start moved is not
       run. The bench now runs at ss and ff in the sign-off run, not made since (signoff/pending).
   * - R7
     - major
     - CI time: the TDC sweep ran three times a corner and a long transistor settling run did not
       fit.
     - Full sweeps only in the tdc bench, short fits elsewhere, a 192-cycle settling run with a
       behavioural DCO and dividers, ten cycles on every transistor block.
     - CPU time of every bench is recorded in doc/cpu_times.rst, and the wall time of CI on a clean
       clone at the end of each issue. The loop bench runs at tt, ss and ff in the sign-off run,
       with one transistor run a corner beside its settling run.
   * - R8
     - major
     - The tank sits at VDD/2, so a DC-coupled CML divider's tail falls into triode.
     - cml_div2 inputs AC-coupled to VCM from bias_beta.
     - The dco bench drives the real cml_div2 on the tank, and the project rows
       dco_divider_toggles and dco_divider_tail (tail V_DS at least 0.15 V) hold it at every corner
       and both temperature ends.
   * - R9
     - major
     - Half a cycle of latency cannot be built.
     - A fixed latency everywhere: RTL, model and noise budget (1.5 cycles planned, 2.5 built).
     - Logic bench: codes answering the REF edge at t0 change at t0 + 20 ns, 2.5 cycles, since a
       pipeline register after the decoder was needed for timing (L2). The calibration, the model
       and the noise budget use 2.5 cycles.
   * - R10
     - major
     - The IIR stages were left out of the peaking budget.
     - IIR bypassed at reset, the legal settings listed, other writes refused.
     - IIR bypassed at reset; noise_budget.py sweeps every setting at K x0.5, x0.85, x1, x1.15 and
       x2, and regs refuse every setting outside the legal list (logic bench checks a refused
       write).
   * - S1
     - major
     - After band search the DCO can sit up to about 12 MHz off. Type-I acquire with alpha0 = 2
       then needs a code below zero, which the TDC cannot give, so calibration sees saturated
       codes.
     - Acquire with the integrator running, freeze it, and calibrate around that value.
     - Built: after band search acquire runs type-I with the integrator at 1/32 until the summed
       error of 64 cycles is within a quarter step. Logic bench cold starts with +-12 MHz of
       residue.
   * - S2
     - major
     - Coarse-step calibration after a preset lock takes 4.1 us and knocks the loop out of lock.
     - Store loop gains and coarse steps with the presets, and skip both calibrations when they
       are used.
     - Built: presets carry codes, gains and coarse steps and skip both calibrations (logic bench;
       model bench lock run, 1.2 us at tt).
   * - S3
     - major
     - After hold or a loss of lock during a temperature change, type-I acquire cannot pull the
       DCO back and nothing moves the coarse code.
     - A timeout in acquire that restarts band search, and a hold-and-warm case in the logic
       bench.
     - Built: 2048 cycles in acquire and tracking without lock restart the band search, also after
       presets, hold and loss. Logic bench: hold, warm from -40 to 125 C and release; presets ten
       bands off; REF stopped during a temperature change.
   * - S4
     - major
     - K = (1 - r) / alpha0 ignores the 1.5-cycle latency, so it reads K 20 % high at tt and
       rejects good fast parts. The roots of z^3 - z^2 + (K alpha0 / 2)(z + 1), computed once with
       numpy, confirm it: at K = 0.05 the slow pole is 0.878 and the estimate 0.061, and at
       K = 0.08 the estimate is 0.124, above the 0.12 cal_fail bound.
     - Calibrate at alpha = 1 and use K = 2 r^2 (1 - r) / (alpha (1 + r)).
     - Built with the error area instead of the decay: the phase must move by the step at any
       latency, so the eight steps give an area of 64 / K. tests/test_logic.py confirms the decay
       formula for 2.5 cycles, K = 2 r^3 (1 - r) / (alpha (1 + r)), with numpy, and that the area
       gives K at 1.5 and 2.5 cycles alike.

Review of the first landing
===========================

A second round read what landed for the first loop at tt (netlists, RTL, benches and notes) and ran
short simulations of single blocks, schematic only. Its cases are T (TDC), L (logic), M (model) and
A (analog blocks).

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - T1
     - blocker
     - Flag pulses came 210 to 425 ps after the raced H edge, after a leading L node had already
       turned back, so false H wins ended conversions early.
     - Each latch is read by an edge-triggered sampler clocked by the H ring's next event.
     - Built: each latch is read by a TSPC sampler clocked from the true H node of the next event, 191 to
       238 ps after the raced edge at tt (5 ps sweep of the TDC parent, schematic). The tdc bench
       converts a sweep at every corner. The quarter-LSB sweep with max_reversal_lsb (make
       tdc-sweep) and the count of conversions that disagree with the ring-node race are still to come.
   * - T2
     - blocker
     - The L complement inverters lagged the L nodes by about 8.8 steps, so odd diagonals gave a
       staircase.
     - The inversion of unlike-edge pairs moves to the H side, and its offset is measured.
     - Built: unlike-edge latches take the H complement, and the measured offset (4 codes at tt) is the
       decoder's ODD_CORRECTION. tests/test_tdc_decode.py holds an ideal TDC of this architecture to
       one step at a time. DNL by diagonal at three corners is still to come.
   * - T3
     - major
     - The rings stopped 5 to 6.5 H events after the first win, outside the decode window.
     - Stop directly from the flags of the selected diagonal.
     - Partly. A domino OR of the selected diagonal's flags closes the sampler clocks 2.4 to 4.1 H events
       after the sampling event (5 ps sweep at tt), inside the five events the lap flags allow but
       not within the two of the plan. In the loop bench's settling run at tt one or two words in 80, at
       a marginal first race, were stopped more than five events late and could not be decoded; the
       decoder marks such a word not valid and the logic repeats the previous code
       (tests/test_tdc_decode.py), and the loop bench prints invalid_words. Kept in signoff/pending.
   * - T4
     - major
     - A flag set during the self-reset carried over into the next conversion.
     - Sampling gated off during reset.
     - Built: the clear window holds every sampler clock low. The tdc bench runs successive conversions in
       one transient with near and far intervals interleaved. The check of each code against the
       same interval converted alone is still to come.
   * - T5
     - major
     - The decoder assumed k = 14 against a measured 16.1, so the code fell at every change of
       diagonal.
     - K is the measured k at the default sections, rounded up.
     - Built: K follows the sections through rtl/tdc_constants.sv and its Python mirror, 13 at the
       default 22/24 against k of 9.66 to 10.23 at the three corners and up to 11.24 in the
       mismatch samples at ss; the tdc bench prints k and K - k (see W5 and X2).
   * - T6
     - major
     - ENH was gated by the REF/DIV arbiter, so DIV within about 130 ps of REF started H late.
     - Equal start paths, and the arbiter only decides EARLY.
     - Built: ENL and ENH come from identical kit AND3 gates with REF and DIV on the same pin, and EARLY is
       a separate latch read 0.35 ns after REF. In the 5 ps sweep at tt the first code 0 comes at 8
       ps and EARLY reads up to +1.5 ps.
   * - T7
     - blocker at ss
     - At ss the setpoint conversion ended 3.75 ns after REF, with raw bits undecided at the capture.
     - Faster rings, the quick stop of T3, and every conversion ended 0.3 ns before capture.
     - Partly. The project's row tdc_conversion_end holds the latest DONE at ss to 3.7 ns, 0.3 ns
       before the capture on REF's falling edge, over a sweep that now reaches 1.3 ns: 3.59 ns on
       the schematic (signoff sim, tdc bench, ss). The conversion window bounds the latest H start
       at about 1.5 ns at ss. With 30 fF more on every ring node (make tdc-wire) the conversion
       ends at 3.95 ns, and the timeout is still H event 20, so a DIV late in the window whose stop
       fails can end after capture. Kept in signoff/pending.
   * - T8
     - major
     - 1814 transistors and 26.5 s of CPU a reference cycle made the settling run 83 minutes.
     - A lean TDC, rings active about 1 ns a cycle, a 25 ps maximum step.
     - Partly. 1324 devices and about 23 s of CPU a reference cycle at tt against about 900 and 9 s. The 5
       ps check against the 20 ps maximum step gave the same codes. doc/cpu_times.rst records each
       bench. Kept in signoff/pending.
   * - L1
     - blocker
     - With fixed gains K runs from 0.022 (ss) to 0.090 (ff), so peaking misses at ss and
       bandwidth at ff.
     - Closed-loop gain calibration scales alpha and rho to K = 0.05.
     - Built: gain_cal scales alpha and rho to K = 0.05. Logic bench cold starts at K x0.5 and x2;
       model bench bandwidth and peaking after calibration at tt, ss and ff (1.70 to 1.74 MHz, 1.04 to 1.10 dB, signoff sim of the model bench).
   * - L2
     - blocker
     - The first decoder took 12.1 ns and the filter 7.1 ns against the 8 ns period at the slow
       corner.
     - A narrow decoder, a retimed filter, a pipeline register after the decoder where needed.
     - Partly. The decoder is a table and one 10-bit addition, the filter sums are carry-save trees
       with Booth rows, and a pipeline register follows the decoder (2.5 cycles). make timing-
       estimate (Yosys, ABC and OpenSTA at the slow and fast Liberty with a 5 % derate, no wires)
       gives the figures in doc/notes/logic_timing.md. The flow's slack rows are still to come.
   * - L3
     - major
     - The legal IIR list was computed from peaking over a narrow K spread only.
     - The legal list meets both the bandwidth and the peaking limits over the K spread left after
       calibration.
     - Partly. noise_budget.py lists the settings that meet 0.6 to 2.0 MHz and 1.5 dB over K x0.85
       to x1.15 at 2.5 cycles (doc/notes/noise.md). At the design gains (alpha 1.25, rho 0.0127) no
       setting, not even bypass, stays under 2.0 MHz at K x1.15 (2.14 MHz), and alpha 1.125 leaves
       bypass alone legal. regs still hold the list computed at 1.5 cycles (signoff/pending).
   * - L4
     - major
     - The gear shift is not hitless with the IIR on.
     - The integrator takes the difference of the full proportional output.
     - Logic bench and tests/test_filter.py: fine stays within 1 LSB of 112 for eight cycles after
       the shift with IIR 0x00 and 0x09.
   * - L5
     - major
     - The integrator winds up past the fine range and takes 40 us to leave the rail.
     - Clamp at the fine range, hold while fine is railed, acquire timeout.
     - Logic bench: a stuck code leaves the rail in 3 cycles after the error turns;
       tests/test_filter.py checks the clamp at +128 and -127 and the hold on the rail; the acquire
       timeout restarts band search (S3).
   * - L6
     - major
     - Three mutations pass the logic bench.
     - Checks that see each.
     - tests/cases/logic holds the three mutations as deliberate-bug patches, applied to a copy by
       tests/test_logic.py. No gear transfer and no slip detection are caught. The clamp of 4096 is
       not, because the integrator holds on the rail and never reaches the clamp; it is listed in
       tests/cases/logic/missed.txt and signoff/pending.
   * - M1
     - blocker
     - The behavioural loop used hard-coded K_f and D, a nominal band table and no frequency error.
     - Every parameter fitted at the corner in the same command, with a residual frequency error.
     - Built: the model bench fits the band table at -40, 27 and 125 C, the local K_f and the TDC
       line at its corner in the same command, and the TDC fit fails on a staircase
       (tests/test_model_fit.py). Model runs start with a residual frequency error.
   * - M2
     - blocker
     - The model needed about 62 s of CPU a simulated microsecond.
     - The DCO model gives the REF-to-DIV interval from its own phase state.
     - Built: dco.va gives the REF-to-DIV interval and the TDC code from its own phase state, so a
       150 us model run takes about a minute of CPU (doc/cpu_times.rst).
   * - M3
     - major
     - Two K_f figures disagreed by 16 %.
     - One definition, the local slope at the lock code.
     - Partly. The model bench takes the local slope at the lock code; the dco bench and the loop
       bench's dco_fit still take their own slopes (signoff/pending).
   * - A1
     - major
     - The dco bench loaded the tank with two bare dividers only.
     - Every DCO bench and loop deck loads the tank with the real divider and output path.
     - Partly. The loop and model benches' DCO fits load the tank with the divider chain, the output
       path and the bias. A dco bench with the same load was built with the A2 and A3 repairs and
       taken back out with them (see A2).
   * - A2
     - major
     - At ff -40 C the off coarse switches see up to 1.83 V.
     - Bias the off-state plates.
     - Still to come. Plates biased at 0.6 VDD with pull-downs held the stress to 1.42 V at ff -40 C
       and settled a coarse change in 6.5 ns, but that DCO, with its varactor resized for drift,
       raised the model's jitter at ss to 2.05 ps and its ramp error at tt to 19.3 ps (model bench,
       signoff sim), so it was not taken. Kept in signoff/pending.
   * - A3
     - major
     - Start-up margin 1.65 at ss 125 C in the lowest band.
     - Core sized for a margin of at least 2.
     - Still to come. Wider core pairs gave a margin of 2.44 at ss 125 C in the same DCO (see A2).
       Kept in signoff/pending.
   * - A4
     - major
     - Supply pushing of -230 to -420 MHz/V with no decoupling and no pin model.
     - The supply network in the spur bench.
     - Still to come (spur). Kept in signoff/pending.
   * - A5
     - minor
     - End-point drift averages hide curvature.
     - Report the largest local slope over three temperatures.
     - Still to come. The same DCO's bench printed the largest local slope: +115 ppm/K at ff below
       27 C and -46 ppm/K at ss above it. Kept in signoff/pending.
   * - A6
     - minor
     - The loop sits at the MSB transition of the fine bank.
     - A code sweep across mid code with mismatch.
     - Still to come. The same DCO's bench swept fine 120 to 136 with 8 mismatch samples at tt and
       read down to -5.0 LSB at the 127 to 128 carry; a segmented bank is the fix. Kept in
       signoff/pending.

Review of the second landing
============================

The second landing (the second TDC, the complete logic, the model at every corner and the loop at
tt) was reviewed with runs of its own: conversions at ss and tt with one mismatch sample, the whole
of CI on a clean clone and the loop bench at ss and ff. U covers the TDC, V the loop, blocks and
structure.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - U1
     - blocker
     - Under mismatch at ss the code reversed by 11 LSB at a diagonal boundary and by 4 LSB at a
       lap boundary: a half-level L state bit and flags that alternate by edge type.
     - Races between like rising edges of pseudo-differential rings, the L state captured by
       regenerating latches, a decoder that reads the flags as a thermometer with one bubble.
     - Not covered yet. The third TDC is on its way but not in the product: its rings give six
       rising events a lap spaced within about 6 ps at tt, and its L state is read by SR race
       latches of the columns' kind, but its sweeps still show flat codes and unreadable words
       (see the TDC note). A column form (wip/tdc_column) decodes by counting the races H lost,
       which is monotonic by construction, but it is not adopted either. make tdc-monotonic
       (3.5 ps steps at ss, nominal and eight samples, outside CI at 472 CPU minutes) gives 53 LSB
       on the product's TDC: four words in 1287 decode to nothing, and among the rest the largest
       reversal is 9 LSB. tdc_monotonic stays pending.
   * - U2
     - blocker
     - tau_L 164 ps and D 16.8 ps at ss; wire load on the ring nodes lengthens the conversion.
     - Ring nodes drive buffered taps only; tau_L at most 110 ps and D at most 12 ps at ss.
     - Ring decks of the third TDC at the default sections (5 and 13): tau_L 108 ps and D 10.3 ps
       at ss, D 7.3 ps at tt and 5.8 ps at ff, rings alone with 3 fF a node and 15 fF a tap. Not
       in the product yet; tdc_step stays pending on the second TDC.
   * - U3
     - major
     - The stop raced the sampler clocks and left half-level bits at capture.
     - Every sampler clock gated before its edge, the freeze within four H events.
     - Not covered yet. The third TDC gates each clock through an enable latch closed one H event
       before the edge (no half-level bit in 72 conversions of its sweeps at tt, ss and ff) but
       freezes 1.9 to 2.9 H events after the win, which leaves up to five columns set. The column
       form needs no freeze (each column keeps its last two races) and left no half-level bit in
       its sweeps, but it is not adopted.
   * - U4
     - major
     - A late DIV corrupted the next conversion into a valid wrong code.
     - H starts only on a DIV edge inside the conversion window.
     - DIV starts H only inside a conversion window three kit delay cells long, held by a latch
       that is shut while DIV is high (TDC note, Operation). The tdc bench converts DIV at +2.5,
       +3.5 and -1 ns, each followed by a 200 ps conversion, and the project's row tdc_late_div
       counts the conversions that read wrong. Before the window the +3.5 ns case made the next
       conversion read 47 where the sweep reads 15 (tt). With it every late DIV reads +64 and the
       early one -64 at tt, ss and ff, and the next conversion reads the sweep's code at tt and ss;
       at ff it reads one code high after the two cycles in which H never ran, so the row is
       missed there and listed in signoff/pending (signoff sim, tdc bench at each corner).
   * - U5
     - major
     - 25 s of CPU a reference cycle at tt.
     - A lean TDC, at most 12 s a cycle.
     - Not covered: the third TDC in its present form takes about 15 s a cycle at tt in its own
       sweep decks (1014 devices), and the column form 24 to 31 s (1344 devices).
   * - V1
     - blocker
     - CI took 4955 s and the loop ran at tt only, with two ten-cycle transistor runs a corner.
     - One transistor run a corner carrying the step, the loop at tt, ss and ff side by side.
     - Loop bench: one transistor run a corner, started in lock, gives the count, the sign and
       power from its first cycles and the answer to the 150 ps step, against the model from the
       same start; the bench runs at every corner in the sign-off run. In the sign-off run of
       .ci/run (f9ebb51) lock, lock_count and lock_sign were met at tt, ss and ff and
       model_agree at tt and ff; that CI took 3699 s (doc/cpu_times.rst). model_agree missed at
       ss (81.7 %) because the transistor DCO ran about 1.5 MHz below the fitted frequency and
       drifted while the step was answered; with the model started from the transistor run's own
       frequency the loop bench gives 6.4, 12.8 and 7.0 % at tt, ss and ff (signoff sim), and
       10.4, 1.5 and 3.1 % in the sign-off run of .ci/run on 335b32b, with the TDC's conversion
       window.
   * - V2
     - blocker
     - The divider counts 33 at ss, -40 C and 1.14 V.
     - Size the divider for that crossing.
     - The chain divided by 32 there all along: its DIV edge sat within 0.1 ps of a tank edge and
       drifted across it while the bias settled, so the edge count read 33 for one cycle. The
       divider bench now takes each DIV cycle's length in tank periods, and its rows run at -40
       and 125 C at every corner: 32 everywhere, 3.5 and 4.6 GHz divided, smallest tail 0.169 V
       at ss -40 C (0.167 V at the ss crossing with bcs passives). No circuit changed. Divider
       note.
   * - V3
     - major
     - ramp_error 24.4 ps at ff.
     - A slow second accumulator in tracking, or less DCO drift.
     - drift_track's second accumulator (2^-15 of the error a cycle, tracking only, cleared on
       hold, loss of lock and restart, each clear checked by the logic bench): the model bench's
       ramp at tt, ss and ff gives 18.75, 10.63 and 18.84 ps (signoff sim, before 8.44, 11.44 and
       24.41 ps). At tt the rate learnt while the drift rises overshoots where it turns, so tt
       kept only 1.25 ps of margin. Logic and model notes.
   * - V4
     - major
     - The DCO repairs of A1 to A6 were taken out.
     - Put them back with a low-passed PTAT line.
     - Not covered yet (review_A1 to review_A6 pending).
   * - V5
     - minor
     - benches/model.py and benches/model_bench.py import each other.
     - Separate files, shared deck builders in model/.
     - benches/loop_bench.py and benches/model_bench.py are scripts of their own, the deck
       builders and fits they and the noise budget share are in model/blocks.py, and nothing in
       model/ imports a bench. The loop and model benches of the sign-off run cover it.
   * - V6
     - minor
     - Only one fault entry; a doubled fine unit is absorbed by the calibration.
     - A slip that no calibration hides as the model-row fault.
     - Not covered yet (fault_fine_unit pending).
   * - V7
     - blocker at ff
     - The all-transistor loop run at ff stopped 0.16 ns in on a time step too small at the fine
       bank's LSB node.
     - Found at the node and mended in the circuit.
     - The RF varactor's channel charge nodes are kicked by source-drain edges of 12 to 15 ps;
       hold capacitors on F0 to F4 and the estimated wire on every source-drain node keep every
       edge slower than 300 ps. The loop's transistor deck at ff then ran to 4 ns, and the dco
       bench at ff and tt kept its figures (DCO note). The loop bench at ff in the sign-off run
       covers it in CI.

Review of the corrected TDC plan
================================

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - W1
     - blocker
     - The CPU budgets did not add up (about 630 CPU minutes).
     - A CPU budget for every bench, about 380 CPU minutes in all.
     - doc/cpu_times.rst gives each bench's CPU and the CI's; the TDC's share is not met yet (U5).
   * - W2
     - major
     - Two H events from the win to the stop are too few for the second design's stop chain.
     - The win freezes its own diagonal's sampler clocks within four H events; H's event count
       is captured on the same clock edges.
     - Not covered yet. In the third TDC the lap flags count the gated clocks of two columns, so
       they stop with the samplers; its freeze latency is 1.9 to 2.9 H events in single
       conversions at tt, ss and ff.
   * - W3
     - major
     - 64 codes cover less than 400 ps at ff.
     - A 7-bit linear code with EARLY and LATE as flags.
     - tdc_range at ff in the sign-off run. The product keeps the 6-bit code: at 22/24 with K = 13
       the 64 codes cover about 433 ps at ff, and the 25 ps sweep reads 422 ps, little margin. The
       decoder, logic and model for the 7-bit code were built for the column form's word and are
       kept as patches in wip/logic_tdc_word18, not in the product (tdc_code_7bit pending).
   * - W4
     - major
     - A delayed capture breaks the decode path's slack.
     - No delayed capture; the conversion end held by a row of the project's own.
     - There is no delayed capture. The row tdc_conversion_end holds the conversion end at ss
       (see T7, met on the schematic, missed under the wire-load estimate; review_T7 pending).
   * - W5
     - major
     - A fixed K below k drops a code at a diagonal boundary under mismatch.
     - K a register set with the sections, at least the largest k plus three sigma.
     - K follows the section pair through rtl/tdc_constants.sv (TDC_K reads it back). At the
       default 22/24 K is 13 against a nominal k of 9.66 to 10.23 over the three corners. The tdc
       bench prints k and K - k for the nominal run and for each mismatch sample; at 24/26 the
       eight samples at ss gave k from 9.75 to 12.07 (sign-off run of .ci/run on 3498493), which
       is why K is 13 and not 12.

Review of the third landing
===========================

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - X1
     - major
     - Selecting half rate cuts the full-rate mux pair's tail, and the tank loses 4.6 to 5.8 fF,
       moving the DCO by 24 to 30 fine LSB while lock stays high.
     - The same tank load in both modes.
     - Not covered yet (review_X1 pending).
   * - X2
     - major
     - The slow-corner step was said to be out of reach, but raising both default section codes
       lowers D while k stays near 10. The whole TDC at 29/31 with K = 10 reversed at diagonal
       changes and ended conversions late at ss.
     - K and the odd correction follow the sections (X3). The rings were measured at nine pairs and
       three corners and the mismatch samples at ss spread k by about 0.8 a sigma, so K is 13 two
       apart. With K = 13 the default stays 22/24 (largest k 10.23), which gives a code unit tau_L / K
       of 12.7 ps at ss and 422 ps of range at ff; the step, the code width D, is 16.6 ps at ss. The odd correction is 3 there, from the code jumps at the
       changes of diagonal, and 4 from SECL 24 up, from quarter-LSB sweeps at 24/26.
     - The tdc bench prints tau_L, tau_H, D, k, K - k and the code jump at each change of diagonal
       at every corner; tdc_step, tdc_range and tdc_conversion_end in the sign-off run (run of
       .ci/run on 06f48f7: D 16.56 ps at ss, missed, 422 ps at ff, 3.56 ns at ss). The TDC
       note gives the ring table and the quarter-LSB sweeps. tests/test_tdc_decode.py decodes ideal
       words with k of 9.44 and 10.29 against K of 10 and 11 and finds a code fall only where K is
       below k.
   * - X3
     - major
     - SECL and SECH were writable at any time while K and the odd correction were fixed, and SECL
       at or above SECH stops H from catching L.
     - K and the odd correction follow the section pair (rtl/tdc_constants.sv, read back as TDC_K
       and TDC_ODD). A section write is taken only in IDLE with enable low and only when it leaves
       a legal pair (SECL 16 or more, SECH one to four above it); every other write is refused and
       the old value reads back.
     - Logic bench: writes while locked and in hold are refused with SECL, SECH, TDC_K and TDC_ODD
       unchanged and lock kept; in idle, pairs with SECH at or below SECL, five apart, SECL 15 and
       bits above bit 4 are refused; legal writes are taken and the constants follow; the loop
       locks on 16/19. The planted slips sections_anytime and sections_unchecked are caught.
       tests/test_tdc_decode.py compares the RTL table with the Python one over all 1024 pairs.
   * - X4
     - major
     - Codes never appear at the change from an odd to an even diagonal (17 to 19 at tt, 18 and
       19 at ss), and one code reads over 25 ps.
     - Traced to the L state samplers, whose aperture differs by about 60 ps between rising and
       falling L events, so a falling event is counted before H loses its first race. Three
       widths of the chain's first PMOS moved the change too far and were not taken. Recorded
       with its DNL in the TDC note; the regenerating L state latch of the third design is the
       fix.
     - The tdc bench prints the code jump at each change of diagonal (dnl_diagonal_lsb) at every
       corner. The quarter-LSB sweeps at 24/26 in the TDC note measure the widest code there.
   * - X5
     - major
     - model_agree compared one number a run, the first minus the last cycle of a seven-cycle
       answer of about two codes at ss, and the model's TDC was a straight line. lock_sign had a
       lower bound only.
     - The model's TDC quantises through the transfer measured by the loop bench's TDC fit at
       the same corner. agree_pct is the largest difference between the model's and the
       transistors' answers over every cycle after the step lands, in percent of the step. The
       step is sized at run time from the fitted loop gain so that the model answers about seven
       codes, and the bench fails when the transistors' answer spans fewer than five. The row
       lock_gain holds correction_ratio at most 1.5.
     - tests/test_model_tdc.py, tests/test_model_waves.py and tests/test_loop_bench.py;
       model_agree, lock_sign and lock_gain at tt, ss and ff in the sign-off run. In the run of
       .ci/run on 06f48f7 the transistors answered 10.3, 7.4 and 22.0 codes at tt, ss and ff,
       agree_pct was 2.5, 1.4 and 1.9 % and correction_ratio 1.03, 0.83 and 1.28.
   * - X6
     - blocker
     - Through the stock flow the logic was 0.441 mm2 with -4.86 ns of setup slack at the slow
       corner and 7,026 routing violations after 14 minutes.
     - The filter as plain arithmetic on narrow words, the clock inverted once ahead of one tree.
     - Not covered yet (flow_route, flow_slack_slow, flow_slack_fast and review_L2 pending).
   * - X7
     - major
     - The model quantised on a fitted line, hiding the TDC's uneven codes about the setpoint.
     - The loop rows read the 3 ps transfer with measured fine-bit weights, swept falling in CI and
       both ways, worse kept, outside it. Misses stay open. A code-density table in the logic
       calibrated K within 9 % but left wide codes' dead zones (ramp 29.5 ps at ss); not adopted.
     - The model bench's loop rows in CI; make model-directions.
