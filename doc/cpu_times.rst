CPU time of the benches
=======================

Every figure here is the CPU time of one run on this machine (one ngspice thread a run), as reported
by the run that is named. They are schematic runs. The sign-off run starts its benches in parallel on
8 cores, so its wall time is set by the longest chain, not by the sum.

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
     - signoff sim, dco bench, tt, two temperatures in 247 s (first landing, unchanged since)
   * - tdc
     - 27 conversions (25 ps steps over -50..450 ps, four points out to -1 and +1 ns, one warm-up)
     - 558 s tt, 602 s ss, 547 s ff
     - signoff sim, tdc bench, about 21 s a conversion
   * - tdc, mismatch sample
     - 11 conversions, 50 ps steps over 0..450 ps (now 6: 100 ps steps over 50..450 ps)
     - 263 to 271 s (308 to 333 s in CI)
     - signoff sim, tdc bench, ss, two samples (the 11-conversion sweep)
   * - divider
     - 4.0 GHz into the /32 chain, then 3.5 and 4.6 GHz
     - 119 s
     - signoff sim, divider bench, tt (first landing, unchanged since)
   * - bias
     - 10 ns and 100 us supply ramps and a power-down release
     - 5 s
     - signoff sim, bias bench, tt
   * - output
     - both output modes into 0.25 pF a side
     - 10 s
     - signoff sim, output bench, tt
   * - logic
     - Icarus testbench and reset test
     - 2 s
     - signoff sim, logic bench
   * - behavioural loop
     - 128 cycles, Verilog-A DCO and divider, behavioural TDC, logic in d_cosim
     - 103 s
     - model/behavioural.py, tt
   * - loop, DCO scan and fit
     - transistor DCO with divider, output path and bias, five transients
     - 205 s
     - loop bench run alone (signoff sim), dco_scan and dco_fit stages, tt
   * - loop, TDC fit
     - 16 conversions of the transistor TDC through the kit-cell drivers (now in three transients of
       five or six conversions that run side by side, with their CPU added)
     - 372 s
     - loop bench run alone, tdc_fit stage, tt
   * - loop, settling run
     - 80 cycles: Verilog-A DCO and divider, transistor TDC, bias, drivers and logic
     - 2270 s
     - loop bench run alone, settle stage, tt, about 28 s a cycle
   * - loop, ten transistor cycles
     - every block as transistors with the logic, 4.0 GHz mode
     - 2551 s
     - loop bench run alone, transistor stage, tt

Almost all of the loop bench's time goes into the TDC, which has 1324 devices and needs about 23 s
of CPU a reference cycle while its rings run, against the 9 s aimed at in the plan. The settling run
is therefore 80 cycles (64 in type-I, 16 in type-II, the last 32 judged) rather than the 192 of the
first plan. The ten transistor cycles, with the logic's set-up before them, take 2551 s, about 180 s
a reference cycle, so a settling run of 80 cycles with every block as transistors would take about 4
CPU hours at tt and does not fit in 30 minutes. The loop bench run alone at tt took 5397 s of CPU
and 2930 s of wall time, its two loop runs going side by side (its run on the decoder with the
neighbouring diagonal and the valid flag; the CPU times vary by about 10 % between runs on a shared
machine).

The loop bench at ss and ff would take more than its 83 CPU minutes at tt each, and about 50 minutes
of wall time each even on free cores, which would take CI past an hour. CI therefore runs it at tt
only, and ``make loop-corners`` runs the other two. That target has not been run on this TDC.

The whole of CI (.ci/run on a clean clone with an empty HOME: install, build, the project's tests and
the sign-off run) took 3679 s of wall time on 8 cores for the first landing of this TDC, and 3946 s
for the change that reads a word on the neighbouring diagonal (both over the hour it must stay under;
the same loop bench, its run CPU times vary by about 10 % on this machine). In the second run the
project's tests took 135 s before signoff started; signoff queues its runs by the order of the
locked rows, so the loop bench at tt started 9 minutes in, behind the dco runs at two temperatures
and the eight tdc mismatch samples (310 to 333 s each); its TDC fit took 481 s of CPU and the DCO
scan and fit 297 s, side by side; then its ten transistor cycles took 2705 s of CPU, longer than the
settling run (2345 s), and ended the run.

To bring CI under the hour without touching what is judged, .ci/run now runs the project's tests
beside the sign-off (a failing test still fails CI), a mismatch sample of the tdc bench converts six
intervals instead of eleven (it serves only tdc_monotonic, which needs the quarter-LSB sweep and is
pending), and the loop bench runs its TDC fit as three transients side by side and its two DCO scan
runs side by side. With them, .ci/run on a clean clone took 3404 s of wall time (sign-off run of the
commit that made these changes): the loop bench at tt started 7.6 minutes in (the tdc mismatch samples
took 190 to 203 s of CPU each), its DCO scan and fit ended 6.5 minutes later under the full load of the
other runs (TDC fit 745 s of CPU over its three transients), and its ten transistor cycles (2488 s of
CPU) ended the run after the settling run (2196 s). The project's tests took 182 s beside it. The
next commit, which changed only documents, took 3052 s the same way with the same figures (settling
run 2009 s and transistor cycles 2245 s of CPU). The
margin under the hour is about 10 minutes; the loop bench's two long runs set it, and the lean TDC
of T8 and a quicker DCO start are what would shorten them.
