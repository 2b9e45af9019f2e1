CPU time of the benches
=======================

Every figure here is the CPU time of one run at tt on this machine (one ngspice thread a run), as
reported by the run that is named. They are schematic runs. The sign-off run starts its benches in
parallel on 8 cores, so its wall time is set by the longest chain, not by the sum.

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
     - 31 conversions, 25 ps steps over -50..450 ps and 10 sparse points to +-1 ns
     - 512 s
     - signoff sim, tdc bench, tt (first cut, about 17 s a conversion)
   * - divider
     - 4.0 GHz into the /32 chain, then 3.5 and 4.6 GHz
     - 119 s
     - signoff sim, divider bench, tt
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
     - 192 cycles, Verilog-A DCO and divider, behavioural TDC, logic in d_cosim
     - 70 s
     - model/behavioural.py, tt
   * - loop, DCO scan and fit
     - transistor DCO with divider, output path and bias, five transients
     - 152 s
     - benches/model.py loop, dco_scan and dco_fit stages, tt
   * - loop, TDC fit
     - 50 conversions of the transistor TDC through the kit-cell drivers
     - about 16 min
     - benches/model.py loop, tdc_fit stage, tt (first-cut TDC, no fit came out)
   * - loop, settling run
     - Verilog-A DCO and divider, transistor TDC, bias, drivers and logic
     - about 26 s a reference cycle
     - benches/model.py loop, settle stage, 4 cycles with a stand-in TDC line, tt
   * - loop, ten transistor cycles
     - every block as transistors with the logic, 4.0 GHz mode
     - 1847 s
     - benches/model.py loop, transistor stage, tt

The settling run of 192 cycles would take about 83 CPU minutes at tt with the first-cut TDC, and the
whole loop bench about 2.5 hours, so it does not fit the CI target of 30 minutes and is not yet in
the sign-off configuration. A settling run with every block as transistors would take about
192 x 185 s, close to 10 CPU hours at tt, so it does not fit in 30 minutes either. Almost all of the
loop bench's time goes into the TDC, which has about 6000 equations and needs about 60 ms of CPU a
time point while its rings run.

The whole of CI (.ci/run on a clean clone with an empty HOME: install, build, the project's tests and
the sign-off run) took 1277 s of wall time and 127 CPU minutes on 8 cores, most of it the eleven runs of
the tdc bench (three corners and eight mismatch samples at ss).
