# Behavioural model and loop bench

The loop model is the same logic as the chip (rtl/, run by Icarus inside ngspice through d_cosim)
closed around a behavioural DCO and divider written in Verilog-A. Two TDCs can sit in the loop: a
behavioural one in SystemVerilog (model/tdc_model.sv) for the model runs, or the transistor TDC with
farlock_logic for the loop bench. Everything is fitted at the corner it runs at, from short transistor
runs made in the same command.

## DCO and divider (model/dco.va)

We model the LC DCO and the /32 divider as one module, `dco_div`, compiled with OpenVAF
(`openvaf model/dco.va -o build/model/dco.osdi`). The frequency follows the tank:

f = 1 / (2 pi sqrt(L (C_band[c](T) + C_f fine + c_tc (T - 27))))

| port | function |
|---|---|
| C0..C5, F0..F7 | code bits as voltages, threshold VDD/2, a bit at 1 adds capacitance |
| TEMP | temperature in degrees C as a voltage, so a ramp is a plain source |
| START | the phase error is integrated only while START is high |
| DIV | divided clock, tanh edges |
| FREQ | monitor, DCO frequency in GHz |
| VDD, VSS | supply, sets the DIV swing and the bit threshold |

| parameter | meaning |
|---|---|
| l_tank | tank inductance (1.2 nH) |
| kf, f_kf | fine gain in Hz/LSB at f_kf, which sets the fine unit C_f |
| cbNN_cold, cbNN_hot | band capacitance with every fine bit off, at -40 C and 125 C, linear in between |
| c_tc | extra linear temperature term, 0 unless a fit needs it |
| div_delay | time of the first DIV rising edge, the initial phase |
| div_edge | 10-90 % time of the DIV edges |

OpenVAF takes no array parameters, so the band table is 128 scalar parameters. The coarse index is
decoded with hard thresholds, while the fine bits are smooth so that a code change does not stall the
time step. The module never integrates the absolute phase. It integrates the time error against
N f_ref on an internal node in nanoseconds, d(terr)/dt = f / (N f_ref) - 1, and DIV is
tanh(g sin(2 pi f_ref (t - div_delay + terr))). Over 80 us this keeps femtosecond resolution.

## Behavioural TDC (model/tdc_model.sv)

The TDC model time-stamps REF and DIV rising edges with `$realtime` and presents its code on REF
falling, as farlock_logic does with the transistor TDC. The REF-to-DIV interval t gives
floor((t - offset) / D), clamped at 0 from below. A DIV up to 1 ns before REF reads -64, and no DIV
within 64 steps reads +64. Because adc_bridge reports an edge at the first analog time point after the
crossing, the behavioural loop runs with a 1 ps maximum step.

## Behavioural lock at tt

`python3 model/behavioural.py <run folder> --plot doc/lock_transient.png` runs the behavioural loop at
tt with the design values (K_f = 200 kHz, D = 8 ps, so K = 0.05). The logic is rtl/pll_core.sv with its
register defaults (alpha0 = 2, alpha = 1.2, rho = 0.0125, setpoint 25), set up through
benches/loop_model_harness.sv. The DIV phase is held 60 ps (7.5 steps) past the setpoint until the
sequencer leaves its settle state, and then the loop runs 64 cycles in type-I and 128 in type-II.

![Behavioural lock transient at tt](../lock_transient.png)

| figure | value | run |
|---|---|---|
| worst phase error over the last 32 of 192 cycles | 0.39 steps | behavioural loop, tt |
| CPU time | 70 s | behavioural loop, tt |

The error falls below 2 steps after 10 cycles and rests inside the setpoint's code, where the type-II
integrator has nothing left to do.

## Loop bench (benches/model.py loop)

The bench runs once a corner under signoff and prints each figure under the run that made it. The DCO
scan (two transients) and fit, and the TDC fit (three transients), run side by side; then the settling
run and the transistor run go side by side:

| run | circuit | gives |
|---|---|---|
| dco_scan | transistor DCO, coil, divider, output path and bias at coarse 0 and 63, fine 128 | preset band |
| dco_fit | the same at the preset band, fine 128, then 64 and 192 | f at the preset, K_f, preset fine for 4.000 GHz, DIV phase |
| tdc_fit | transistor TDC with its kit-cell drivers, 16 conversions from -20 to 460 ps in three transients, decoded by rtl/tdc_decode.sv | D and the line offset |
| settle | dco.va fitted above, transistor TDC, bias, kit-cell drivers, farlock_logic | lock_err_steps |
| transistor | every block as transistors with farlock_logic, 4.0 GHz output mode | div_ratio, correction_ratio, power_mw |

The phase error is always taken from interpolated REF and DIV crossings at the TDC pins, as
(t_div - t_ref - t_set) / D, with t_set the setpoint's interval on the fitted TDC line. A REF edge
without exactly one DIV edge within half a period fails the run.

The logic is set up by benches/loop_harness.sv on a fast internal clock, so the registers cost a few
nanoseconds instead of twenty REF cycles of transistor time. The harness hands the logic to REF while the
sequencer waits in its settle state, then sets use_presets, so the loop starts in type-I acquire one REF
cycle later. The harness also holds the DCO codes at the presets from time zero.

In the settling run, dco.va holds DIV 60 ps past the setpoint until the sequencer reaches acquire. In
the transistor run, REF is placed from the DIV edges of dco_fit, shifted by the preset's frequency
offset, so that DIV arrives 4 steps after the setpoint. The first fine-code change then answers that
error, and correction_ratio is the frequency change measured on the transistor tank over K_f alpha0 e.

## Status at tt

The loop bench on the second TDC, sign-off run of .ci/run at tt (schematic; the DCO and divider of the
settling run are dco.va fitted here):

| run | result | CPU |
|---|---|---|
| dco_scan | 4.270 GHz at coarse 0, 3.646 GHz at coarse 63, preset band 24 | 74 s |
| dco_fit | 3.9969 GHz at coarse 24, fine 128, K_f = 281.6 kHz/LSB, preset fine 117 | 219 s |
| tdc_fit, 16 conversions from -20 to 460 ps in three transients | D = 12.15 ps, line offset -0.4 ps, K = 0.046 | 745 s |
| settle, 80 cycles from +60 ps | lock_err_steps 0.794 (last 32 cycles), two words in 80 not valid | 2196 s |
| transistor, 10 cycles | div_ratio 32.0, correction_ratio 1.68, power 23.5 mW | 2488 s |

With the TDC fit in one transient (the change before) the fit gave 12.16 ps and 3.0 ps and the settling
run 0.774 steps; the three transients convert the same intervals, each after its own warm-up.

On the first TDC the bench gave no figures: its transfer had only the codes 0, 6, 22 and 63 between
-10 and 510 ps, so tdc_fit failed as it must, and a transistor run with a stand-in TDC line read a
code 0 for about 230 ps and moved the fine code the wrong way (correction_ratio -6.7), while the DCO
answered the code with the sign and size the fit predicts (-12.8 MHz for +50 LSB against -14.1 MHz
from K_f).

## Design notes

| problem | cause | fix |
|---|---|---|
| Icarus `$display` lost | d_cosim does not pass the simulator's standard output | log with `$fopen` and `$fdisplay` |
| no array parameter in OpenVAF | the compiler rejects `parameter real x[0:63]` | 128 scalar band parameters and a `case` |
| mixed decks run slowly | ngspice sets trtol to 1 when XSPICE devices are present | `set xtrtol=7` in the run folder's start-up file, as the logic samples the TDC word long after it settles |
| `benches/model.py` hid the `model` package | the script's folder comes first on the module path | the script puts the project root in its place |
| band from a coarse scan in one transient came out wrong | a coarse bit switched on settles over tens of nanoseconds, as its plates discharge through 110 kohm | the scan takes each end of the bank from its own operating point |
| DIV in the transistor run landed 620 ps early | the logic's outputs reach the bridges only after their delay, so every code bit is low in the operating point, and the tank starts at the top band and settles down through the first 40 ns | dco_fit starts its codes the same way and takes f in the window where the loop starts, and the harness drives the presets from time zero |
