# Behavioural model and loop bench

The model loop is the chip's own logic (rtl/, run by Icarus inside ngspice through d_cosim) closed
around a behavioural DCO and divider written in Verilog-A. The same Verilog-A module also gives the
TDC's view of the phase, so the model needs no edge timing at all. Every parameter is fitted at the
corner the bench runs at, from short transistor runs made in the same command. The loop bench uses
the same DCO module with the transistor TDC.

## DCO, divider and TDC view (model/dco.va)

We model the LC DCO and the /32 divider as one module, `dco_div`, compiled with OpenVAF
(`openvaf model/dco.va -o build/model/dco.osdi`). The frequency follows the tank:

f = 1 / (2 pi sqrt(L (C_band[c](T) + C_f sum_k w_k F_k + c_tc (T - 27))))

where F_k are the fine bits and w_k their weights in fine LSB. The weights are binary unless a bench
measured them. The model bench measures each one, because the bank's bits are not exactly binary and
the carries near the lock code move the local DCO gain (at ff the bits below F7 add up to 127.3 LSB
against F7's 126.2, so fine 127 to 128 steps the frequency the wrong way, model bench by signoff sim at
ff).

The module integrates the time error against N f_ref on an internal node in nanoseconds,
d(terr)/dt = f / (N f_ref) - 1, and DIV is tanh(g sin(2 pi f_ref (t - div_delay + terr))). The absolute
phase is never integrated, since it would lose precision over a 150 us run.

REF rises at ref_edge + n / f_ref, so the interval from a REF edge to the next DIV edge is

x = div_delay - ref_edge - terr, wrapped into half a period either side,

which moves only with the phase error and is smooth between edges. The module puts x on INTERVAL and
quantises it the way the transistor TDC does: floor(s(x)) for 0 <= x up to 64 steps, EARLY (-64) for
DIV up to 1 ns before REF, +64 beyond the range or earlier than that. The code leaves on Q0..Q7 as
8-bit two's complement. Each bit is a smooth square wave of the code (a tanh of a sine, like DIV), so
a bit changes over a few femtoseconds of x and never steps in time.

The transfer s(x) is either the fitted line, s = (x - offset) / D, or the conversions that the TDC fit
measured at this corner. Each measured point (x_k, c_k) off both clamps puts s at c_k + 0.5, the middle
of its code, so the model reads every fitted conversion exactly as the transistors did. Between points
s is a straight line, and past the first and last point it carries on at the line's slope 1/D. For
example, with D = 8 ps and an offset of 10 ps, the line gives code 12 at x = 110 ps and +64 at 530 ps.
With the points (50 ps, 3), (100 ps, 10) and (150 ps, 12) instead, x = 80 ps reads 7 where the line
reads 8, and x = 230 ps reads 22 where the line reads 27 (tests/test_model_tdc.py).

| port | function |
|---|---|
| C0..C5, F0..F7 | code bits as voltages, threshold VDD/2, a bit at 1 adds capacitance |
| TEMP | temperature in degrees C as a voltage, so a ramp is a plain source |
| START | the phase error is integrated only while START is high |
| DIV | divided clock, tanh edges, for the logic's frequency counter |
| FREQ | monitor, DCO frequency in GHz |
| INTERVAL | REF-to-DIV interval x in ns, the model's phase state |
| Q0..Q7 | TDC code of x, two's complement, smooth bits |
| VDD, VSS | supply, sets the DIV swing and the bit threshold |

| parameter | meaning |
|---|---|
| l_tank | tank inductance (1.2 nH) |
| kf, f_kf | fine gain in Hz/LSB at f_kf, which sets the fine unit C_f |
| fine_w0 .. fine_w7 | weight of each fine bit in units of C_f, binary by default |
| cbNN_cold, cbNN_mid, cbNN_hot | band capacitance with every fine bit off at -40, 27 and 125 C, linear in between |
| c_tc | extra linear temperature term, 0 unless a fit needs it |
| div_delay | time of the first DIV rising edge, the initial phase |
| div_edge | 10-90 % time of the DIV edges |
| ref_edge | first REF rising crossing, which must match the REF source |
| tdc_step, tdc_offset | step and offset of the line fitted to the TDC's codes: the time per code unit, tau_L / K at K = 13, not the code width D |
| tdc_knots, tdc_xNN, tdc_cNN | measured transfer, up to 96 points of interval and code with the intervals rising; none for the line |
| tdc_codes, early_window | range in steps (64) and the EARLY window (1 ns) |

OpenVAF takes no array parameters, so the band table is 192 scalar parameters and the transfer 192.
The coarse index is decoded with hard thresholds, while the fine bits are smooth so that a code change
does not stall the time step. The transfer picks its segment with plain if statements on the interval,
which OpenVAF compiles as continuous-time code.

## Behavioural TDC and harness

model/tdc_model.sv takes the code bits at REF rising and presents the code from REF falling, as
farlock_logic captures the transistor TDC's word. The adc_bridges on Q0..Q7 see a bit change only when
the phase error crosses a code boundary, and x moves by a few femtoseconds between time points there,
so the step is set by the DIV edges that the frequency counter must see (0.5 ns at most) and not by
the TDC. A 150 us run takes about a minute of CPU.

model/model_harness.sv holds pll_core and the TDC model and writes the registers after reset. A cold
start only enables the loop, so the sequencer runs band search, acquire, gain calibration and the
coarse-step calibration on its own. A preset start writes the codes, gains and coarse steps with the
loop disabled, then enables it with use_presets, and START (which releases the DCO's phase) rises
when the sequencer reaches acquire. The harness logs the state, codes, tracking gains and K estimate
on every REF falling edge. For a run at a set bandwidth it forces the tracking gains from the first
tracking cycle on.

## Model bench (benches/model_bench.py)

The bench runs once a corner under signoff. Its loop reads the TDC through the conversions measured
with DIV from the last divider stage, 3 ps apart around the setpoint, since the TDC's codes there are
far from equally wide and a loop quantised on a fitted line would hide them. Some code edges there also
move by a few picoseconds with the conversions before them, so the dense sweep can be made with the
intervals falling in each transient, rising, or both. The sign-off run sweeps falling only, because a
second sweep costs 1000 to 1400 s of CPU a corner and takes CI past the hour. `make model-directions
CORNER=ss` sweeps both ways (MODEL_DIRECTIONS=rising,falling): every loop figure is then measured on
both transfers, and the row's figure is the worse one (for the bandwidth, the one nearer an end of 0.6
to 2.0 MHz or further past it). The results below come from that target's runs. The transistor runs
come first, at most two ngspice processes at a time:

| run | circuit | gives |
|---|---|---|
| band_ends | transistor DCO, coil, divider, output path and bias at coarse 0 and 63, fine 128, each from its own operating point, 4 ns with f from the last 2.5 ns | preset band, bank interpolation |
| slope_fit | the same at the preset band, fine at the lock estimate and 16 codes either side, three transients | f at the fit code, local K_f, preset fine |
| fine_bits | the same at the preset band, the fit code with one bit flipped, eight transients | the weight of each fine bit |
| preset_band | the same at the preset band and fit code, at the two temperatures other than the corner's | band table at -40, 27 and 125 C |
| tdc_fit | transistor TDC with its kit-cell drivers and DIV from the last divider stage with its wire load, 16 conversions from -20 to 620 ps in two transients after three warm-up cycles, decoded by rtl/tdc_decode.sv | mean step, offset and line error |
| transfer_falling (transfer_rising) | the same, 3 ps steps over codes 26 to 38 (the setpoint's diagonal and the gain calibration's step) and 6 ps beyond, in four transients a direction, the intervals falling (rising) within each | with tdc_fit's conversions, the transfer of each direction and its lock point |

K_f is the slope over the 32 codes about the lock code, which the bank's ends predict to within a few
codes. Each fine code gets its own operating point because a 32-code step in one transient swings the
frequency by 13 MHz for a nanosecond and settles over about 3 ns. The weight of bit k is the tank
capacitance between the fit code with the bit set and with it clear, in units of the capacitance that
K_f gives one LSB. The bands between the bank's ends are interpolated linearly in 1/f^2 (the bank's
capacitance is linear in its code) and shifted so that the preset band at the fit code, with its
weighted fine capacitance, meets its measured frequency. At the other two temperatures every band is
shifted by the capacitance that moves the preset band there. Only the preset band is therefore measured
at every temperature, and the one or two bands that a ramp or a band search error reaches are
interpolated.

The TDC line is the least-squares fit of code = (x - t0) / D over the codes off both clamps. The loop
uses it only beyond the measured points, to place the dense sweep and as the unit of the phase error
and the dither. The fit fails when a code strays more than 3 steps from the line, which a staircase of
6-step groups does (3.8 steps). The transistor TDC strays 1.8 to 2.8 steps on these 16 conversions.

The dense sweep is placed from the first sweep: the intervals it reads as codes 26 to 38, less the
shift between asked and measured intervals, widened by 6 ps. dco.va takes the conversions of each
direction, with tdc_fit's, through fit.dense_transfer. Between two neighbouring conversions of the
dense sweep the code changes at their midpoint over 0.5 ps, and conversions inside a run of one code
add no point, so a missing code never appears and a code that falls for one conversion does. Elsewhere
the points are joined by straight lines. The lock point is the middle of the setpoint's code on the
transfer, and the transfer carries on at the line's slope past its points. For example, conversions at
100, 103, 106 and 109 ps reading 5, 5, 7 and 6 give code 5 up to 104.5 ps, 7 up to 107.5 ps and 6
above.

Then the model runs go side by side with the device-noise decks of the noise budget, each on the
transfer of every direction swept:

| run | start | figures |
|---|---|---|
| cold | reset at the corner's temperature, DCO free from time zero | the gains and K estimate the logic chose |
| modulation | presets with the cold run's gains, no start error, REF phase modulated from 8 us, in three runs | bw_mhz, peaking_db |
| lock | presets (codes, the cold run's gains, coarse steps from the model's table), fine 8 LSB off the fitted lock code, DIV 60 ps past the setpoint | lock_us |
| ramp | reset at -40 C, then TEMP from -40 to 125 C over 50 us starting at 100 us | ramp_slips, ramp_err_ps |

Each figure is printed for every direction swept (bw_falling_mhz, bw_rising_mhz and so on) and once
more under the row's name, as the worse of the two where both were swept. The phase error is always the INTERVAL node sampled at
the REF crossings, never a TDC code.

- bw_mhz and peaking_db are measured. REF's phase is modulated by 25 ps at 16 tones spaced evenly in
  log frequency from 50 kHz to 6 MHz, one after another, and a white REF phase dither of half a mean
  step rms (fixed seeds) lets the quantiser act as a gain. The modulation moves only the TDC's view of
  REF (dco.va's SHIFT input), as a REF edge moved earlier does. Each tone settles for 500 cycles and is
  then measured over 1000 cycles or two of its periods, whichever is longer. DIV's phase (SHIFT less
  the interval) is fitted by least squares to an offset, a slope and the tone's sine and cosine, and
  its gain is the fitted amplitude over 25 ps. The bandwidth is the frequency above the peak where the
  gain falls 3 dB below 0 dB, interpolated in log frequency and dB between tones, and the peaking is
  the largest gain in dB, 0 when no tone rises above 1.
- lock_us is the time from START to the first REF edge after which the error stays within two steps
  of the fitted line, taken from the lock point. The run lasts 6 us, and the last 64 cycles must all
  be within two steps or the run fails.
- ramp_slips counts REF edges where the interval jumps by more than half a period. ramp_err_ps is the
  largest distance of the interval, from the start of the ramp to 2 us after its end, from its mean
  over the 1000 cycles before the ramp, where the loop settled, since on the measured transfer the
  loop need not settle in the middle of the setpoint's code. The ramp run fails unless the logic is
  locked in tracking when the ramp starts.
- jitter_ps is budget() of model/noise_budget.py with this corner's device noise, the fitted K_f, the
  line's step and K, the calibrated gains of each direction and the second accumulator. It is an
  estimate from device noise and quantisation, not a measurement of a noisy transient. At K = 13 the
  line's step is the time per code unit tau_L / K, not the width of a code D, so the TDC term and the
  figure read low: 0.81 ps at tt and 1.08 ps at ss here, against 0.935 and 1.147 ps from the runs of
  "Ramp with the second accumulator" below, made when the fitted step was D (12.03 ps tt, 16.22 ps ss).
  The budget treats TDC quantisation as white noise, so the deterministic wander of the quantised loop
  over a few codes, which a noiseless time-domain run of the shipped logic shows, is not in it.

The bench also prints, for each direction, the z-domain response of its calibrated gains at the line's
K (zdomain_bw_rising_mhz and so on, loop_response of model/noise_budget.py with 2.5 cycles of latency
and the second accumulator). On a loop quantised on the line both describe the same loop, and there the
modulation agreed with it: pm_response on the line with its own calibrated gains (a development run on
the fits of one run a corner, not a bench figure) gave 1.746, 1.666 and 1.712 MHz and 1.22, 1.24 and
1.41 dB at tt, ss and ff, against 1.716, 1.736 and 1.723 MHz and 1.25, 1.08 and 1.44 dB from
loop_response.

A failed simulation, a run that ends early, a missing crossing or a garbled log fails the bench, and
signoff then takes no figure from it. A figure missing in either direction leaves its row without a
figure.

`make model-ramp-1p3 CORNER=tt` runs the bench with the tracking gains forced to the pair nearest a
1.3 MHz bandwidth at the fitted K (design ratio of rho to alpha), and prints the ramp figures as
ramp_forced_rising_* and ramp_forced_falling_*, with no ramp row figure.

## Results

Model bench by signoff sim at tt, ss and ff with both sweep directions, one corner a run, on this
version (the runs that `make model-directions` makes): schematic transistor runs for the fits, the model
loop for the rest. The sign-off run's falling sweep is the same as the falling sweep here.

| run | tt | ss | ff |
|---|---|---|---|
| band_ends, preset band | 4.2698 and 3.6460 GHz, band 24 | 4.2533 and 3.5775 GHz, band 20 | 4.2344 and 3.6799 GHz, band 23 |
| slope_fit | fine 113, K_f = 282.5 kHz/LSB, preset fine 113 | fine 124, 237.0 kHz/LSB, preset fine 127 | fine 145, 351.8 kHz/LSB, preset fine 145 |
| fine_bits, F0 to F7 (LSB) | 1.01, 2.31, 4.48, 8.88, 17.09, 32.70, 65.21, 130.01 | 1.09, 2.13, 4.30, 8.51, 16.69, 32.24, 64.34, 128.58 | 0.95, 1.99, 4.24, 8.51, 16.66, 31.88, 63.04, 126.22 |
| tdc_fit, mean step, line error | 8.99 ps, 1.81 steps | 12.53 ps, 2.07 steps | 6.68 ps, 2.78 steps |
| K of the line, T_ref K_f / (f0 D) | 0.0629 | 0.0378 | 0.1053 |
| transfer, rising / falling: conversions, points | 62, 48 / 61, 39 | 90, 54 / 90, 49 | 57, 33 / 57, 44 |
| lock point, rising / falling | 247.1 / 244.6 ps | 339.2 / 335.2 ps | 186.4 / 186.0 ps |
| cold, rising / falling: tracking from, K estimate against the line's | 90.0 us, -9.9 / -2.9 % | 81.3 us, -31.6 / -34.2 % | 89.5 us, -19.8 / -25.8 % |
| alpha, rho registers, rising / falling | 0x38, 0xAB / 0x38, 0xAA | 0x29, 0x9C / 0x2A, 0x9D | 0x4B, 0xBF / 0x4C, 0xA8 |

| figure | tt rising / falling | ss rising / falling | ff rising / falling | limit |
|---|---|---|---|---|
| bw_mhz (modulation) | 1.698 / 1.592 | 1.946 / 2.230 | 1.746 / 2.035 | 0.6 to 2.0 MHz |
| peaking_db (modulation) | 1.264 / 1.335 | 1.002 / 1.239 | 1.251 / 1.017 | 1.5 dB |
| lock_us | 1.452 / 1.652 | 1.076 / 1.724 | 0.732 / 0.708 | 4 us |
| ramp_slips | 0 / 0 | 0 / 0 | 0 / 0 | 0 |
| ramp_err_ps | 16.00 / 22.21 | 10.76 / 11.80 | 26.88 / 22.63 | 20 ps |
| jitter_ps (estimate) | 0.809 / 0.808 | 1.040 / 1.075 | none | 1.5 ps at tt and ss, 1.2 ps stretch at tt |
| z-domain bandwidth of the calibrated gains at the line's K | 1.830 / 1.807 MHz | 2.658 / 3.068 MHz | 2.160 / 2.405 MHz | |
| CPU of the bench | 5757 s | 6720 s | 5339 s | |

On both directions the rows read 1.698, 2.230 and 2.035 MHz, 1.335, 1.239 and 1.251 dB, 1.652, 1.724
and 0.732 us, no slip, and 22.21, 11.80 and 26.88 ps. The bandwidth misses at ss and ff and the ramp
error at tt and ff (signoff/pending). The sign-off run's rows take the falling column, which misses the
same rows but reads the ff ramp error as 22.63 ps. At ff the device-noise deck gave no jitter (its kicks left a 63 degree gap in
the cycle), and no jitter row is set at ff. The three runs shared the machine with each other and with
other simulations, so their CPU times run high: the transfer's sweep at ss took 1409 s in the signoff
sim run of the version before and 2281 s here for the same conversions, rising.

### Why the loop misses on the measured transfer

The codes about the setpoint are far from equally wide (the TDC note has the widths at each corner). At
tt the rising sweep reads code 26 over more than 35 ps, 29 over 18 ps, 30 over 3 ps and 31 over 15 ps,
and from 32 on every other code never or barely appears while the others are about 2D wide. Some edges also move with
the conversions before them: at ss the lock point lies 4 ps lower on the falling sweep, and at tt code
30 is 3 ps wide on the rising sweep and 12 ps on the falling one. A conversion after the warm-up cycles
can read differently again (244.4 ps reads 31 at the start of a transient of the rising tt sweep, where
244.6 ps reads 29 inside it). The gain calibration steps the
setpoint over 8 such codes, so its K estimate, and the gains, follow whichever way those edges fell. On
the falling sweep at ss it reads K 34 % below the line's and the tracking gains come out high enough
for 2.23 MHz.

The fine bank adds to it. Its bits are not exactly binary: F5 to F7 weigh 0.90 of what F1 to F3 give
them at tt (0.94 at ss, 0.95 at ff), so the large carries step the frequency the wrong way (127 to 128
by -1.66 LSB at tt, -0.70 at ss and -1.04 at ff, 31 to 32 by -1.07 at tt). At ss the preset fine code
is 127, and the calibration's excursion crosses that carry.

At ff the codes below the lock point are about 10 ps wide against a mean step of 6.7 ps. The ff DCO
rises by 18.5 MHz from -40 to 27 C, and early in the ramp, before the second accumulator has learnt the
rate, the loop lags by more than 20 ps while the TDC reads only two codes of error. At tt the falling
sweep's error of 22.21 ps comes in the same way from the codes about its lock point. The same loop on a
uniform TDC at the mean step, with binary fine bits, kept every one of these rows (the line view of the
version before, sign-off run of .ci/run on 06f48f7: 1.72 to 1.74 MHz, at most 1.44 dB and 17.6 ps). The
fix the codes call for is even codes about the setpoint. A linearisation of the codes in the logic was
built and run (design notes below) and corrects the gain calibration, but a table cannot open the dead
zone of a wide code, so the product keeps the raw codes and the circuit fix is not built yet.

### Ramp with the second accumulator

drift_track's second accumulator (see the logic note, Coarse steps and drift tracking) acts in tracking
only, so of the bench's runs it changes the ramp run and the loop response. The figures below are
signoff sim runs of the model bench, one corner each, on the logic before the change (the merged
logic) and after it, made when the bench quantised on the fitted line with binary fine bits and took
bw_mhz and peaking_db from the z-domain response. Their fits, calibrated gains and K came out the same
in both runs (K 0.0470 at tt, 0.0809 at ff).

| figure | tt before | tt after | ss before | ss after | ff before | ff after | limit |
|---|---|---|---|---|---|---|---|
| ramp_err_ps | 8.44 ps | 18.75 ps | 11.44 ps | 10.63 ps | 24.41 ps | 18.84 ps | 20 ps |
| ramp_slips | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| bw_mhz | 1.706 MHz | 1.700 MHz | 1.693 MHz | 1.689 MHz | 1.758 MHz | 1.748 MHz | 0.6 to 2.0 MHz |
| peaking_db | 1.117 dB | 1.249 dB | 1.104 dB | 1.183 dB | 1.046 dB | 1.298 dB | 1.5 dB |
| lock_us | 1.092 us | 1.092 us | 1.156 us | 1.156 us | 1.236 us | 1.236 us | 4 us |
| jitter_ps | 0.925 ps | 0.935 ps | 1.139 ps | 1.147 ps | none | none | 1.5 ps at tt and ss, 1.2 ps stretch at tt |

In those runs every row the bench measured was met at the three corners. The ff ramp error went from
24.4 to 18.8 ps, while the tt ramp error went from 8.4 to 18.8 ps, so the margin was small at both. lock_us does not
move, because the error enters its last two-step window before the lock detector asserts lock, and the
accumulator acts only after that. At ff the noise budget gave no jitter in either run (the kicks of
its device-noise deck left a 63 degree gap in the cycle), and the jitter rows are not set at ff.

The two corners drift differently, which is why the change helps one and costs the other. From the
preset band's frequency at -40, 27 and 125 C, the ff DCO rises by 18.5 MHz up to 27 C and by only 4.3
MHz above, so the ramp is a steep slope that flattens after 20 us. The type-II loop lagged by about
22 ps from 5 to 20 us. With the second accumulator the lag is gone after a few microseconds, and the
worst error (-18.8 ps) comes 1 us into the ramp, before the rate has built up. At tt the DCO rises by
6.8 MHz up to 27 C and falls by 9.3 MHz above, so the slope turns over at 20.3 us. The rate learnt on
the way up must then swing the other way, and the worst error (+18.8 ps) comes at 21.7 us. Half a TDC
step of quantisation (6 ps at tt) is part of both figures.

A linear model of the loop without quantisation, driven by the same three-point drift (a development
calculation, not in the tree), shows why 2^-15 was chosen. It gives the ff ramp lag as 23.1 ps without the accumulator and 20.1, 18.8, 17.1 and
15.2 ps with 2^-17, 2^-16, 2^-15 and 2^-14, and tt as 8.3 ps without and 11.9 to 13.7 ps with any of
them. 2^-16 would leave ff above 20 ps once the quantisation is added, and 2^-14 raises the ff peaking
to 1.77 dB.

## Behavioural lock at design values

`python3 model/behavioural.py <run folder> --plot doc/lock_transient.png` runs the model loop at tt
with design values (K_f = 200 kHz, D = 8 ps, a nominal band table) from presets, with DIV 60 ps past
the setpoint. It is the quickest check of the model itself and fits nothing.

On the merged logic (2.5 cycles of latency, presets with the register gains) the error falls inside
two steps after 9 cycles and rests at 0.19 steps over the last 32 of 200 cycles, for 0.9 s of CPU.

## Loop bench (benches/loop_bench.py)

The deck builders and fits that the loop bench, the model bench and the noise budget share (the
corner, simulation, tank and TDC decks, the DCO scan and fit, the TDC fit) are in model/blocks.py.
Each bench is a script of its own, and nothing in model/ imports a bench.

The bench runs once a corner under signoff, at tt, ss and ff, and the sign-off run starts the three
corners' chains side by side. It prints each figure under the run that made it. In a corner, the DCO
scan (two transients) and fit, and the TDC fit (three transients), run side by side. Then the settling
run and the transistor run go side by side, and the model's two step runs follow the transistor run:

| run | circuit | gives |
|---|---|---|
| dco_scan | transistor DCO, coil, divider, output path and bias at coarse 0 and 63, fine 128 | preset band |
| dco_fit | the same at the preset band, fine 128, then 64 and 192 | f at the preset, K_f, preset fine for 4.000 GHz, DIV phase |
| tdc_fit | transistor TDC with its kit-cell drivers, DIV from the last divider stage with its wire load, 16 conversions from -20 to 620 ps in three transients, decoded by rtl/tdc_decode.sv | D, the line offset and the measured transfer |
| settle | dco.va fitted above, the last divider stage, transistor TDC, bias, kit-cell drivers, farlock_logic | lock_err_steps |
| transistor | every block as transistors with farlock_logic, 4.0 GHz output mode, ten cycles started in lock with REF moved earlier by the sized step from the second cycle after acquire starts | div_ratio, correction_ratio and power_mw from the cycles before the step, the transistors' answer to the step |
| model_step | the transistor run's start in the model (dco.va fitted above, pll_core, the TDC code from the model's phase state through the measured transfer), without and with the same step | the model's answer, agree_pct |

The phase error is always taken from interpolated REF and DIV crossings at the TDC pins, as
(t_div - t_ref - t_set) / D, with t_set the setpoint's interval on the fitted TDC line. A REF edge
without exactly one DIV edge within half a period fails the run, and so does any failed run or
measurement of the bench, after the figures that could be measured are printed.

The logic is set up by benches/loop_harness.sv on a fast internal clock, so the registers cost a few
nanoseconds instead of twenty REF cycles of transistor time. The harness hands the logic to REF on a
falling edge while the sequencer waits in its settle state, writes use_presets on the second falling
edge after that, and START rises on the third, when the sequencer enters type-I acquire. The harness
also holds the DCO codes at the presets from time zero. The TDC fit and the settling run start from a
supply ramp without an operating point, which KLU could not find for the TDC at ff and -40 C, and the
tank decks carry a 1 Tohm node shunt and a 4 ps step for the same corner.

### DIV at the TDC pin

The TDC reads a slow DIV edge later than a fast one that crosses VDD/2 at the same time. In the chip,
DIV comes from the last TSPC stage of the divider into 40 fF of wire and rises in about 120 ps (20 to
80 % at tt), while REF leaves a kit buffer and rises in about 26 ps. The TDC's DIV start gate (an
and3_2) and the REF/DIV arbiter switch later on the slow edge. A fit that drives DIV from a kit buffer
therefore predicts too early a code: in the first transistor runs the TDC read about 3 codes (36 ps)
more than its fit, and the loop's first correction was 1.7 times the model's.

So the TDC fit and the settling run make DIV the way the chip does. In the fit, a kit buffer clocks a
tspc_div2 with two pulses a conversion, and the divider's wire load on DIV (read from its level) sits
on the pin. In the settling run, dco.va divides by 16 instead of 32 (f_ref 250 MHz, ratio 16), so it
gives the last stage's clock, and the same buffer, stage and load make DIV. A TSPC stage has no reset,
so the stage and its clock buffer get a supply of their own that is up from time zero, and .ic starts
them on the half of the cycle where the next clock edge makes DIV rise. A DIV edge after the other
clock edge of a pair fails the run. The stage alone into its wire load (a development deck) starts on
the right half at tt, ss and ff, with 219, 306 and 160 ps from the clock source to DIV.

Six conversions at tt with the two drives, side by side (development runs with the loop bench's
tdc_fit_part, schematic):

| kit buffer, interval | code | last stage, interval | code |
|---|---|---|---|
| 312.3 ps | 25 | 307.7 ps | 29 |
| 342.4 ps | 29 | 337.2 ps | 31 |
| 372.4 ps | 31 | 367.2 ps | 34 |
| 400.9 ps | 33 | 397.7 ps | 36 |

Each interval with the stage is 3 to 5 ps shorter and still reads 2 to 4 codes more. The fitted line
moved with it: its offset was +3.1 ps in the earlier run below (D 12.15 ps), and -37.4 and -33.0 ps in
the two fits of this version at tt (D 12.09 and 11.66 ps, the second with the sweep 55 ps earlier,
over other codes of the TDC's uneven line).

### Transistor run and agreement

In the transistor run, REF is placed from the DIV edges of dco_fit, shifted by the preset's frequency
offset, so that DIV arrives 4 steps after the setpoint, and REF moves earlier by the phase step (sized
below) from the second cycle after acquire starts. div_ratio counts DCO cycles over the DIV cycles
between the hand-over and the step (three at tt), and power_mw is the mean supply power over the same
REF cycles. The first fine-code change answers the REF edge 2.5 cycles before the falling edge that
registered it, which comes before START and must come before the step. correction_ratio is the
frequency change measured on the transistor tank over K_f alpha0 e, where e is the code that the
fitted transfer gives the interval at that edge less the setpoint, so the model reads that edge as its
own loop runs do. A transistor TDC that misreads the word at that edge shows as a ratio away from 1.

For the agreement (R6) the model makes two runs from the transistor run's start, DIV held at the
error e measured at that edge, one with the same step (dco.va takes the shift as a voltage) and one
without. The model's TDC is the transfer measured by tdc_fit at the same corner (see DCO, divider and
TDC view), so the model reads each interval the way the transistor TDC read it in the fit. Both
answers are taken against the model's run without the step, which removes the start that both share.
At every cycle after the step lands, the answer is the part of the step taken back since the landing
(waves.step_answers). agree_pct is the largest difference between the model's answer and the
transistors' over those cycles, in percent of the step (waves.trajectory_agreement). The step must
land on the same cycle in both, or the bench fails.

Until this version agree_pct compared one number a run, the answer at the last cycle, over the
transistors' answer, and the model quantised on the fitted line. At ss that answer was about 35 ps,
two TDC codes, so the figure rested on two or three code decisions, and a code that the line put one
step off the transistor TDC moved it by several percent (see the status at tt below). The trajectory
shows every cycle where the two part, and the step, unlike the answer, does not shrink at a slow
corner.

The step is sized so that the answer is resolved. In type-I acquire the code alpha0 e of each REF
edge (alpha0 = 2) holds from 2.5 cycles later and moves the phase by K alpha0 e a cycle. From the
landing (cycle 2) to the last transistor cycle (cycle 9) there are seven cycles, and
fit.type_one_answer gives the part of the step that the loop takes back in them. The step is 150 ps,
or larger where that would give the model an answer below 7 codes. That is the 5 codes the comparison
needs, with a margin of 1.4 because the transistors' first correction has been 0.70 of the model's at
ss. In the sign-off run of .ci/run on 06f48f7 (default sections 22/24, K = 13, setpoint 30, loop
bench, schematic) the bench chose and measured:

| corner | TDC fit step | K | step | transistors' answer | model's answer | agree_pct | correction_ratio |
|---|---|---|---|---|---|---|---|
| tt | 8.99 ps | 0.063 | 150 ps (16.7 codes) | 10.3 codes | 9.9 codes | 2.5 % | 1.03 |
| ss | 12.55 ps | 0.035 | 285 ps (22.7 codes) | 7.4 codes | 7.7 codes | 1.4 % | 0.83 |
| ff | 6.53 ps | 0.106 | 150 ps (23.0 codes) | 22.0 codes | 21.7 codes | 1.9 % | 1.28 |

The trajectory peaks about 4 codes plus the step above the setpoint of 30, at code 56 at ss, about
670 ps and past the TDC fit's last point at 620 ps, where the transfer carries on with the fitted step.
The step is cut back where that estimate would pass code 59. After the run the bench fails when a transistor cycle
reads at or past a clamp on the fitted line, or when the transistors' answer spans fewer than 5 codes.
The TDC fit's sweep reaches 620 ps, so the measured transfer covers the answer's cycles at ss but not
the peak itself. The bench prints the step in
picoseconds and codes, the predicted answer, both answers at the last cycle in codes, the span of the
transistors' answer, the lowest and highest code of the trajectory and the cycle of the largest
difference, and writes both answers cycle by cycle to model_step/step_answers_ps.txt.

correction_ratio is held between 0.5 (lock_sign) and 1.5 (lock_gain, a row of the project's own). A
first correction 1.7 times the model's passed the lower bound alone before the TDC fit drove DIV from
the last divider stage.

The model starts from the transistor run's own DCO frequency: f_before, measured over the REF cycle
before the first code change, stands in for the fit's frequency at the preset code. The bench prints
both (f_start_ghz and f_start_fit_ghz). Without this the model's run without the step drifts away
from the transistors', and the comparison counts that drift against the answer. In the sign-off run of
f9ebb51 agree_pct was 81.7 % at ss for that reason. A loop bench at ss on the same version (signoff
sim, schematic) showed the transistor DCO 1.4 to 1.6 MHz below the model at the same fine code
(3.99834 against 3.99989 GHz at fine 134), which drifts 2.9 ps a cycle. About 1 MHz of it is the fit
window (30 to 44 ns) falling while the DCO still settles, and about 0.5 MHz the difference between
the fit deck's 4 ps and the transistor run's 5 ps maximum step. The answer at ss is small (35 ps in 7
cycles at K = 0.0255), so 1 MHz costs about 38 points there. Started from f_before, the model's
answer to the saved ss run differs by 12.8 % (analysis of that run's saved waves, not a bench
figure). The rest is the transistor TDC reading two codes above the fitted line beyond the top of the
ss fit sweep, and the local K_f near the lock code (240 to 250 kHz/LSB) above the 219 kHz secant.

Note that the loop bench still takes K_f as the secant over fine 64 to 192, while the model bench
takes the local slope at the lock code and the dco bench the bank currents at one band.

### Agreement over the trajectory at tt

The loop bench run alone at tt by signoff sim, on 1d371b9 with the measured transfer in the model and
the sized step (schematic, the TDC and its sections as in that version, so D is still about 12 ps):

| run | result | CPU |
|---|---|---|
| dco_scan | 4.2696 GHz at coarse 0, 3.6458 GHz at coarse 63, preset band 24 | 27 s |
| dco_fit | 3.99651 GHz at fine 128, K_f = 281.97 kHz/LSB, preset fine 116 | 92 s |
| tdc_fit, 16 conversions from -20 to 620 ps | D = 11.83 ps, t0 = -39.1 ps, K = 0.0477, 15 conversions off the clamps (codes 5 to 55), at most 0.98 steps off the line | 325 s |
| settle, 80 cycles from +4.88 steps | lock_err_steps 0.334, two words not decoded (the same raw word, at 494 and 670 ns) | 1063 s |
| transistor, 10 cycles from +5.36 steps, REF 198.2 ps early from cycle 1 | div_ratio 32.0, power 23.61 mW, correction_ratio 1.173 | 1196 s |
| model_step, two runs | agree_pct 2.3 | 2 s |
| the chain | 1495 s of wall time | 2704 s |

At K = 0.0477 the loop takes back 0.418 of the step in seven cycles, so 150 ps (12.7 codes) would have
given the model 5.3 codes. The bench sized the step at 16.76 codes (198.2 ps) for the 7 codes aimed at.
The part of the step taken back since the landing, in ps:

| cycle after the landing | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|
| transistors | 0.07 | 0.13 | 8.93 | 29.02 | 49.14 | 68.61 | 86.37 |
| model | 0.00 | 0.00 | 9.01 | 27.80 | 46.54 | 64.73 | 81.79 |

The transistors' answer spans 7.30 codes (the model's 6.91, 7.00 predicted) and passes through codes
30.5 to 47.4 of the fitted line. The largest difference is 4.6 ps at the seventh cycle, so agree_pct
is 2.3 %. The old figure, the last cycle's difference over the transistors' answer, is 5.3 % on the
same run. The two cycles before the code from the landing takes hold agree within 0.13 ps, so the
model's start, taken from the transistors' measured error and frequency, follows theirs.

The measured transfer matters at the start. The transistor run started 5.36 steps past the setpoint
(320 ps), where the line reads code 30 and the transfer, like the transistor TDC, reads 31 (its first
correction was 12 LSB). With the model quantising on the line instead (a development rerun of the two
model runs from this run's saved waves, not a bench figure), the model's start recovers more slowly
than the transistors', agree_pct is 3.2 % and the old figure 7.0 %.

The chain took 45.1 CPU minutes against the plan's 50: 7.4 for the fits, 17.7 for the settling run
and 19.9 for the transistor run, on a machine where six to eight other ngspice runs shared the cores.

### Loop bench status at tt before the trajectory comparison

The loop bench's chain at tt on the version before, run alone through its loop() with at most two
ngspice runs at a time, from the tt header and netlist that signoff writes (schematic; the DCO and the
first divider stages of the settling run are dco.va fitted here):

| run | result | CPU |
|---|---|---|
| dco_scan | 4.2701 GHz at coarse 0, 3.6461 GHz at coarse 63, preset band 24 | 41 s |
| dco_fit | 3.99688 GHz at coarse 24, fine 128, K_f = 281.75 kHz/LSB, preset fine 117 | 146 s |
| tdc_fit, 16 conversions in three transients | D = 11.66 ps, t0 = -32.95 ps, K = 0.0483 | 497 s |
| settle, 80 cycles from +5.40 steps | lock_err_steps 0.112 (last 32 cycles), every word valid | 1692 s |
| transistor, 10 cycles from +4.77 steps, REF 150 ps early from the cycle 2 | div_ratio 32.0 and power 23.43 mW over the three cycles before the step, correction_ratio 0.816, the step taken back by 53.9 ps over 7 cycles | 1945 s |
| model_step, two runs | the step taken back by 61.8 ps over the same 7 cycles, agree_pct 14.5 | 2 s |
| the chain | 2299 s of wall time | 4323 s |

Against the plan's 50 CPU minutes a corner (fits 10, settling run 15, transistor run 25) the chain took
72: 11.4 for the fits, 28.2 for the settling run and 32.4 for the transistor run. The TDC is most of
every run. The same runs took 2450 and 2749 s in the earlier run below on a busier machine.

The transistor run now reads what its fit predicts, give or take the TDC's own line error. Its first
words read 29 at 4.77 steps past the setpoint, where the fitted line gives 29.8, and its first
correction was 8 LSB where the model's is 10 (correction_ratio 0.82). The DCO answered the code as
K_f predicts.

agree_pct rose from the 4.8 % of the earlier pair of transistor runs to 14.5 %. The model's run
without the step now removes the start for the transistors as well, so the start's recovery no longer
cancels on their side. The model's quantiser read 30 at the start where the transistor TDC read 29,
the transistors' first correction was 0.8 of the model's, and from the fifth cycle on they trail the
model by about one step (12 ps), which is most of the 7.8 ps between the two answers. With the model
started 0.8 steps lower (a development run to show the size of this, not a figure) the same
measurement gives 5.3 %. The figure therefore moves by several percent with where the start falls
against the code edges of the two TDCs.

At ss and ff only the fits were run on this version, through the same driver. Every TDC fit transient
started its last stage on the right half, and the fits gave:

| corner | dco_scan, dco_fit | tdc_fit | CPU of the fits |
|---|---|---|---|
| ss | preset band 20, 4.00136 GHz at fine 128, K_f = 221.4 kHz/LSB, preset fine 134 | D = 17.18 ps, t0 = -71.4 ps, intervals 27 to 525 ps (codes 6 to 35) | 710 s |
| ff | preset band 23, 4.00645 GHz at fine 128, K_f = 345.7 kHz/LSB, preset fine 147 | D = 8.72 ps, t0 = -21.6 ps, intervals -83 to 409 ps | 715 s |

The sweep is centred with the last stage's delay at tt, so at ss it starts above code 0, which the
line fit does not need. The settling and transistor runs have not been run at ss and ff.

A short run of five transistor cycles and eight settling cycles before this one showed the step a cycle
early: acquire_time() put the start of acquire one cycle after the harness writes use_presets, while
START rises a cycle later. The earlier pair of runs had the same error, which their differencing hid.

The earlier run, before this version: the loop bench run alone at tt under signoff sim, with the TDC
fit's DIV from a kit buffer and two ten-cycle transistor runs, one of them with the step from the
first cycle after acquire starts:

| run | result | CPU |
|---|---|---|
| dco_scan, dco_fit | preset band 24, 3.9969 GHz at fine 128, K_f = 281.6 kHz/LSB, preset fine 117 | 94, 278 s |
| tdc_fit, 16 conversions in three transients | D = 12.15 ps, line offset 3.1 ps | 723 s |
| settle, 80 cycles from +5.1 steps | lock_err_steps 0.140 | 2450 s |
| transistor, 10 cycles | div_ratio 32.0, correction_ratio 1.71, power 23.4 mW | 2749 s |
| transistor_step | the step taken back by 77.3 ps over 8 cycles, 73.6 ps in the model (4.8 %) | 2796 s |

In that run the TDC read about 3 codes later than its fit predicted (33 where the crossings gave
29.7), so the loop's first correction was 16 LSB where the model expected 9.4. The section on DIV at
the TDC pin gives the cause.

On the first TDC the bench gave no figures: its transfer had only the codes 0, 6, 22 and 63 between
-10 and 510 ps, so tdc_fit failed as it must, and a transistor run with a stand-in TDC line read a
code 0 for about 230 ps and moved the fine code the wrong way (correction_ratio -6.7), while the DCO
answered the code with the sign and size the fit predicts (-12.8 MHz for +50 LSB against -14.1 MHz
from K_f).

## Design notes

| problem | cause | fix |
|---|---|---|
| Icarus `$display` lost | d_cosim does not pass the simulator's standard output | log with `$fopen` and `$fdisplay` |
| no array parameter in OpenVAF | the compiler rejects `parameter real x[0:63]` | 192 scalar band parameters and a `case` |
| mixed decks run slowly | ngspice sets trtol to 1 when XSPICE devices are present | `set xtrtol=7` in the run folder's start-up file, as the logic samples the TDC word long after it settles |
| `benches/model.py` hid the `model` package | the script's folder comes first on the module path | the script puts the project root in its place |
| band from a coarse scan in one transient came out wrong | a coarse bit switched on settles over tens of nanoseconds, as its plates discharge through 110 kohm | the scan takes each end of the bank from its own operating point |
| DIV in the transistor run landed 620 ps early | the logic's outputs reach the bridges only after their delay, so every code bit is low in the operating point, and the tank starts at the top band and settles down through the first 40 ns | dco_fit starts its codes the same way and takes f in the window where the loop starts, and the harness drives the presets from time zero |
| model at 62 s of CPU a simulated microsecond | the TDC model time-stamped bridged DIV edges, which held the step at 1 ps | dco.va gives the interval and the code from its phase state, and the step is 0.5 ns |
| K_f 12 % low from one transient (253 against 287 kHz at tt) | after a 32-code step the tank settled for about 3 ns, past the 1.5 ns the windows allowed | each fine code from its own operating point |
| tank runs at ss and -40 C failed their operating point | the divider chain's operating point does not converge there (it does without the divider, and at ss and 125 C) | `.options rshunt=1e12` on the model bench's tank runs, 1 Tohm from every node to ground |
| the transistor TDC failed a 2-step line bound | its codes stray up to 2.4 steps from the line at tt (missing codes) | a 3-step bound, which still fails 6-step staircases |
| the TDC read about 3 codes later in the transistor run than its fit predicted (correction_ratio 1.71) | in the loop DIV leaves the last TSPC stage into 40 fF and rises in about 120 ps, in the fit it left a kit buffer in about 26 ps, and the TDC's DIV gate and arbiter switch later on a slow edge | the TDC fit and the settling run make DIV with the divider's last stage and wire load (correction_ratio 0.82 at tt) |
| the step came one cycle early in the transistor run | acquire_time() put acquire one falling edge after the harness writes use_presets, but START rises one edge later | acquire_time() follows the harness, checked against a short run's START |
| agree_pct at ss rested on two or three code decisions, and moved by several percent with where the start fell against the codes | one number a run, a 35 ps answer at ss (two codes), and a model TDC on the fitted line that read the start a code off the transistor TDC | the model quantises through the conversions measured at the corner, agree_pct is the largest difference over every cycle after the landing in percent of the step, and the step is sized from K for 7 codes of answer (2.3 % at tt, with the transistors' answer 7.3 codes) |
| the same misses, with a code-density table in the logic (wip/logic_code_density) | the table corrected the K estimate to +8.7, -3.2 and -1.7 % of the line's at tt, ss and ff (signoff sim of the model bench at the three corners, falling sweep, modulation runs after a cold start): bandwidth 1.804, 1.473 and 2.067 MHz, peaking at most 1.36 dB, ramp error 19.31, 29.52 and 23.55 ps. The table places each code at the centre of its width but cannot see inside it: at ss code 31 covers 343 to 365 ps, and where the drift turns the phase crosses it unseen (30.9 ps at 162.5 us); at ff the quantised loop still answers the modulation above 2.0 MHz | not taken, since the ramp error at ss, met on the raw codes (11.80 ps, where a K read 34 % low set a wider loop), would be missed; the codes need to be even in the TDC itself |
| bandwidth 2.23 MHz at ss and 2.04 MHz at ff on the falling sweep (bandwidth) | on the uneven codes the gain calibration reads K 20 to 34 % below the line's at ss and ff, by an amount that follows where the code edges fell in the sweep, and at ss the preset fine code sits on the 127 to 128 carry | not fixed. With the sweep in one direction and binary fine bits the calibration stepped between four codes below and four above the setpoint (signoff sim of the model bench at the three corners) changed nothing at ss (1.95 MHz) and left one cold start of the logic bench at K = 0.1 with a 3 LSB error in tracking, so it was not taken |
| ramp error 26.9 ps at ff and 22.2 ps at tt (ramp_error) | at ff codes 28 and 29 below the lock point are about 10 ps wide, so a 25 ps lag reads as two codes, and the ramp's first microsecond comes before the second accumulator has learnt the DCO's 69 ppm/K; at tt the falling sweep's codes about its lock point do the same | not fixed. Development runs with the sweep in one direction and binary fine bits, on the fits of one run a corner, the logic changed in a copy: calibration between two codes below and two above the setpoint 17.2 ps at ff, but 2.26 MHz at ss and 2.03 MHz at ff; second accumulator at 2^-14 21.0 ps with 1.87 dB of peaking at ff; both changes 22.6 ps and 1.56 dB; tracking gains forced at ff 20.2 ps at 2.04 MHz. What is left is even codes about the setpoint, in the TDC or by a linearisation of its codes in the logic |
