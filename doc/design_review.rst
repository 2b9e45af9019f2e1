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
     - One REF/DIV SR arbiter decides EARLY and gates the start of the fast ring. Setpoint
       mid-range.
     - The tdc bench converts sparse intervals out to -1 ns and +1 ns at every corner, so EARLY and
       the saturated codes are seen on both sides. max_reversal_lsb, which counts a wrong sign at
       zero as a reversal, is printed only from the quarter-LSB sweep (make tdc-sweep), which has
       not been run on the first-cut TDC.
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
     - CPU time of every bench at tt, and the wall time of the whole of CI on a clean clone
       (1277 s), are recorded in doc/cpu_times.rst. The loop bench does not fit yet and is a make
       target (make loop) outside CI.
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
