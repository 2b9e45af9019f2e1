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
     - Still to come. Band search and calibration are not built, and the cold-start cases stand
       in signoff/pending.
   * - R2
     - blocker
     - The coil alone drifts about 0.7 % over temperature, and a 1.05 MHz loop lagged the 50 us
       ramp by 27 to 35 ps against the 20 ps row.
     - Bandwidth 1.5 MHz (alpha 1.2, rho 0.0125), a PTAT-biased varactor holding the DCO drift
       within 40 ppm/K, a slow second accumulator if that is not enough.
     - Partly. The filter defaults are alpha 1.2 and rho 0.0125 (logic bench). The drift figure
       of the dco bench and the model ramp are still to come.
   * - R3
     - blocker
     - The banks lower the frequency while the loop assumed they raise it, so calibration read a
       negative K.
     - One convention: a bank bit at 1 adds capacitance, fine = 128 - y.
     - Logic bench known answer: with the loop open, +16 LSB of y for 8 cycles moves the phase
       earlier by 6.4 +- 1 codes at K = 0.05 (measured -6.400). tests/test_logic.py plants the
       filter-sign slip on a copy and the bench catches it. The signoff fault entry waits until
       logic_bench passes.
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
     - Still to come (drift tracking is not built).
   * - R6
     - major
     - Model agreement read from TDC codes is too coarse for the 20 % row.
     - A +150 ps step from the same state in both, differenced, from interpolated REF and DIV
       crossings.
     - Still to come (model_agree stands in signoff/pending).
   * - R7
     - major
     - CI time: the TDC sweep ran three times a corner and a long transistor settling run did not
       fit.
     - Full sweeps only in the tdc bench, short fits elsewhere, a 192-cycle settling run with a
       behavioural DCO and dividers, ten cycles on every transistor block.
     - CPU time of every bench at tt, and the wall time of the whole of CI on a clean clone, are
       recorded in doc/cpu_times.rst. The loop bench runs in CI at tt with an 80-cycle settling
       run. At ss and ff it is a make target (make loop-corners) outside CI, for its CPU time.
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
     - 1.5 cycles everywhere: RTL, model and noise budget.
     - Logic bench: codes answering the REF edge at t0 change at t0 + 12 ns.
   * - R10
     - major
     - The IIR stages were left out of the peaking budget.
     - IIR bypassed at reset, the legal settings listed, other writes refused.
     - Partly. The logic bench checks the IIR reset value, a refused write and a two-stage step
       response. The sweep of every legal setting in the noise budget is still to come.
   * - S1
     - major
     - After band search the DCO can sit up to about 12 MHz off. Type-I acquire with alpha0 = 2
       then needs a code below zero, which the TDC cannot give, so calibration sees saturated
       codes.
     - Acquire with the integrator running, freeze it, and calibrate around that value.
     - Not built yet (no band search or calibration). Kept in signoff/pending.
   * - S2
     - major
     - Coarse-step calibration after a preset lock takes 4.1 us and knocks the loop out of lock.
     - Store loop gains and coarse steps with the presets, and skip both calibrations when they
       are used.
     - Not built yet. The preset path today skips every calibration. Kept in signoff/pending.
   * - S3
     - major
     - After hold or a loss of lock during a temperature change, type-I acquire cannot pull the
       DCO back and nothing moves the coarse code.
     - A timeout in acquire that restarts band search, and a hold-and-warm case in the logic
       bench.
     - Not built yet. Kept in signoff/pending.
   * - S4
     - major
     - K = (1 - r) / alpha0 ignores the 1.5-cycle latency, so it reads K 20 % high at tt and
       rejects good fast parts. The roots of z^3 - z^2 + (K alpha0 / 2)(z + 1), computed once with
       numpy, confirm it: at K = 0.05 the slow pole is 0.878 and the estimate 0.061, and at
       K = 0.08 the estimate is 0.124, above the 0.12 cal_fail bound.
     - Calibrate at alpha = 1 and use K = 2 r^2 (1 - r) / (alpha (1 + r)).
     - Not built yet. Kept in signoff/pending.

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
     - Built: K = 10 from the measured k = 9.5 at the default sections (SECL = 22, SECH = 24), in
       rtl/tdc_decode.sv and its Python mirror.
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
     - Partly. The tdc bench prints conv_ns, the DONE time after REF (2.6 ns at most in the 5 ps sweep at
       tt). The timeout is H event 20, which does not end a conversion with a DIV later than about
       1.6 ns before the capture. A row for it and the extracted figures are still to come. Kept in
       signoff/pending.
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
     - Still to come (gain calibration is not built). Kept in signoff/pending.
   * - L2
     - blocker
     - The first decoder took 12.1 ns and the filter 7.1 ns against the 8 ns period at the slow
       corner.
     - A narrow decoder, a retimed filter, a pipeline register after the decoder where needed.
     - Partly. The decoder is now narrow (a 3-bit phase, a 6-column run, a 4-bit diagonal). The
       synthesis estimate and the flow's slack rows are still to come.
   * - L3
     - major
     - The legal IIR list was computed from peaking over a narrow K spread only.
     - The legal list meets both the bandwidth and the peaking limits over the K spread left after
       calibration.
     - Still to come (noise_budget.py). Kept in signoff/pending.
   * - L4
     - major
     - The gear shift is not hitless with the IIR on.
     - The integrator takes the difference of the full proportional output.
     - Still to come. Kept in signoff/pending.
   * - L5
     - major
     - The integrator winds up past the fine range and takes 40 us to leave the rail.
     - Clamp at the fine range, hold while fine is railed, acquire timeout.
     - Still to come. Kept in signoff/pending.
   * - L6
     - major
     - Three mutations pass the logic bench.
     - Checks that see each.
     - Still to come. Kept in signoff/pending.
   * - M1
     - blocker
     - The behavioural loop used hard-coded K_f and D, a nominal band table and no frequency error.
     - Every parameter fitted at the corner in the same command, with a residual frequency error.
     - Partly. The loop bench fits the DCO and the TDC at its corner in the same command. The
       model bench and the staircase check of the TDC fit are still to come.
   * - M2
     - blocker
     - The model needed about 62 s of CPU a simulated microsecond.
     - The DCO model gives the REF-to-DIV interval from its own phase state.
     - Still to come (model bench). Kept in signoff/pending.
   * - M3
     - major
     - Two K_f figures disagreed by 16 %.
     - One definition, the local slope at the lock code.
     - Still to come. Kept in signoff/pending.
   * - A1
     - major
     - The dco bench loaded the tank with two bare dividers only.
     - Every DCO bench and loop deck loads the tank with the real divider and output path.
     - Partly. The loop bench's DCO fits load the tank with the divider chain, the output path and
       the bias. The dco bench still has the two dividers only. Kept in signoff/pending.
   * - A2
     - major
     - At ff -40 C the off coarse switches see up to 1.83 V.
     - Bias the off-state plates.
     - Still to come. Kept in signoff/pending.
   * - A3
     - major
     - Start-up margin 1.65 at ss 125 C in the lowest band.
     - Core sized for a margin of at least 2.
     - Still to come. Kept in signoff/pending.
   * - A4
     - major
     - Supply pushing of -230 to -420 MHz/V with no decoupling and no pin model.
     - The supply network in the spur bench.
     - Still to come (spur). Kept in signoff/pending.
   * - A5
     - minor
     - End-point drift averages hide curvature.
     - Report the largest local slope over three temperatures.
     - Still to come. Kept in signoff/pending.
   * - A6
     - minor
     - The loop sits at the MSB transition of the fine bank.
     - A code sweep across mid code with mismatch.
     - Still to come. Kept in signoff/pending.
