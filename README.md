# farlocksynth

farlocksynth is a 4.0 GHz integer-N all-digital PLL on IHP SG13G2 (1.2 V CMOS), the sampling clock of a
high-speed data converter. A 125 MHz reference is compared with the DCO divided by 32 in a 2D Vernier
time-to-digital converter built from two gated three-stage ring oscillators with SR-latch arbiters. A
digital PI filter on the reference clock steers an LC DCO through a coarse bank of MIM capacitors and a
fine bank of MOS varactors. A CML buffer drives the output at 4.0 GHz, or at 2.0 GHz in half-rate mode.

```
            +----------- logic (SystemVerilog, 125 MHz, clocked on REF falling) --------------+
 REF ---+-->| tdc_decode -> loop_filter (PI, IIR, gear shift) -> dco_code (hold, presets)    |
        |   | sequencer . lock_detect . regs                                                 |
        |   +----^ RAW, EARLY, DONE -----------------------------|coarse[5:0] fine[7:0]------+
        |        |                                         kit-cell drivers
        +--> [ tdc: GRO_L + GRO_H, 36 latch arbiters, samplers, stop, lap flags ]  |
                 ^ DIV 125 MHz                                                     v
  [tspc_div2]x3 <- [cml2cmos] <- [cml_div2] <- [cml_div2] <=AC= TANK P/N -- [ dco: core, coarse, fine, tc ]
                                                                 |              coil_pi (off-cell)
                                                                 +=AC=> [cml_div2] -> [out_mux] -> [cml_buf] -> OUT P/N
                 [bias_beta] -> NBIAS to every CML tail, VCM for the AC-coupled inputs, PTAT to dco_tc
```

## Results

Every analog block exists as transistors, and the logic is complete: band search, closed-loop gain
calibration, coarse-step calibration, drift tracking, presets, an acquire timeout, a filter whose
gear shift is hitless and TDC constants that follow the section registers. At tt the closed loop with
the transistor TDC, bias, kit-cell drivers and the RTL around a behavioural DCO and divider fitted at
that corner locks from +60 ps of phase error and stays within 0.57 TDC steps over its last 32 cycles
(lock_tt), and the loop locks the same way at ss and ff (0.52 and 0.78 steps). The model, started from
the transistor run's own DCO frequency and reading the TDC through the transfer measured at the same
corner, follows the transistors' answer to a phase step within 2.5 %, 1.4 % and 1.9 % of the step at
tt, ss and ff. The model is fitted at each corner from transistor runs made in the same command, with
every fine bit at its measured weight, and reads the TDC through its transfer measured 3 ps apart about
the setpoint with the intervals falling. It meets peaking, lock time and slips at every corner and
jitter at tt and ss, but its bandwidth is 2.23 MHz at ss and 2.04 MHz at ff against 2.0 MHz, and its
ramp error 22.2 ps at tt and 22.6 ps at ff against 20 ps, because the codes about the setpoint are not
equally wide (doc/notes/model.md). On the transfer swept rising (make model-directions) the ff ramp
error is 26.9 ps. These figures come
from the sign-off run of .ci/run on 06f48f7 unless a row says otherwise. Every transistor
figure is from the schematic, nothing is extracted yet, and each names the run that made it.

| figure | result | limit | run, source |
|---|---|---|---|
| DCO lowest frequency, largest codes | 3.59 to 3.69 GHz | at most 3.90 GHz | dco bench, every corner at -40 and 125 C, schematic |
| DCO highest frequency, smallest codes | 4.35 to 4.39 GHz | at least 4.10 GHz | dco bench, every corner at -40 and 125 C, schematic |
| smallest overlap of adjacent coarse bands | 74.8 % of the fine span | at least 10 % | dco bench, ss, schematic |
| TDC step (the width of a code, the Vernier difference D), default sections 22/24 | 12.21 ps tt, 16.56 ps ss (missed), 8.59 ps ff | at most 15 ps (the row is for the extracted TDC, not drawn yet) | tdc bench in the sign-off run of .ci/run (06f48f7), schematic; the time per code unit tau_L / K is 9.31, 12.72 and 6.91 ps, and about one code in four is never output |
| TDC range | 549 ps tt, 700 ps ss, 422 ps ff | at least 400 ps | tdc bench in the same sign-off run, schematic |
| TDC conversion end after REF | 3.56 ns ss | at most 3.7 ns | tdc bench in the same sign-off run, schematic (3.95 ns with 30 fF more a ring node, make tdc-wire at 22/24 before the section table) |
| late DIV (+2.5, +3.5 and -1 ns) and the conversion after it | read right at tt and ss; at ff the conversion after each late case reads one code above the sweep's, at a code edge | every conversion right | tdc bench in the same sign-off run, schematic |
| divide ratio of the divider chain at 4.0 GHz | 32 | exactly 32 | divider bench, every corner at -40 and 125 C, schematic |
| output swing per side, 4.0 / 2.0 GHz | 0.54 / 0.57 V at ss | at least 0.5 V | output bench, schematic |
| logic testbench | 109 checks, no failure | no failure | logic bench, Icarus |
| unknown logic outputs after reset | 0 | 0 | logic bench, Icarus |
| integrated jitter, 10 kHz to 40 MHz (estimate) | 0.935 ps tt, 1.147 ps ss | at most 1.5 ps (1.2 ps stretch at tt) | model bench by signoff sim at tt and ss with the TDC quantised at D (12.03 and 16.22 ps), the run of the model note's "Ramp with the second accumulator"; noise budget from simulated device noise and sensitivities, with TDC quantisation taken as white, so the deterministic wander of the quantised loop over a few codes, which a noiseless time-domain run of the shipped logic shows, is not in it. The bench as it stands quantises at the code unit tau_L / K and prints 0.81 and 1.08 ps, which read low |
| tracking bandwidth after a cold start, from the loop's answer to REF phase modulation | 1.59 MHz tt, 2.23 ss (missed), 2.04 ff (missed) | 0.6 to 2.0 MHz | model bench by signoff sim at each corner, falling sweep, calibrated gains of its own cold start |
| peaking | 1.34 dB tt, 1.24 ss, 1.02 ff | at most 1.5 dB | the same runs |
| lock from presets, to within two TDC steps | 1.65 us tt, 1.72 ss, 0.71 ff | at most 4 us | the same runs |
| temperature ramp -40 to 125 C in 50 us: slips, largest error from the settled phase | no slip; 22.2 ps tt (missed), 11.8 ps ss, 22.6 ps ff (missed) | no slip, at most 20 ps | the same runs, second accumulator in tracking (26.9 ps at ff on the rising sweep, make model-directions) |
| worst phase error, last 32 of 80 cycles, +60 ps start | 0.57 TDC steps tt, 0.52 ss, 0.78 ff | at most 2 | loop bench in the sign-off run of .ci/run (06f48f7), settling run: dco.va fitted at the corner, last divider stage, transistor TDC, bias and drivers, RTL in d_cosim |
| DCO cycles per DIV cycle, every block as transistors | 32.0 at tt, ss and ff | 31.9 to 32.1 | loop bench in the same sign-off run, transistor run (three cycles before the step), schematic |
| frequency correction over the model's, same phase error | 1.03 tt, 0.83 ss, 1.28 ff | 0.5 to 1.5 | loop bench in the same sign-off run, transistor run, schematic |
| answer to a phase step, model against transistors, largest cycle difference over the step | 2.5 % tt (150 ps step, 10.3 codes of answer), 1.4 % ss (285 ps, 7.4 codes), 1.9 % ff (150 ps, 22.0 codes) | at most 20 % | loop bench in the same sign-off run, transistor run against the model from its start, its DCO frequency and the measured TDC transfer |
| supply power in lock, 4.0 GHz mode | 23.5 mW | at most 90 mW | loop bench in the same sign-off run at tt, transistor run (three cycles before the step), schematic |
| worst setup slack of the logic at the slow corner | -2.9 ns (decoder +0.92, filter +0.56 alone) | at least 0 | make timing-estimate on the decoder with the section table, synthesis estimate without wires |

![Lock at tt with the transistor TDC](doc/lock_transient_loop_tt.png)

The plot above is the settling run of the loop bench run alone at tt, made before the present section
defaults, decoder constants and setpoint (model DCO and first divider
stages, schematic last divider stage, TDC, bias and drivers, RTL in d_cosim), drawn by
model/plot_lock.py from the phase errors the bench writes. The dashed line is the shift from type I to
type II. With 2.5 cycles of latency the type-I acquire pulls the error from 5.4 steps to within one
step in 12 cycles, and every TDC word of the run decoded. doc/notes/model.md names the run.

![Phase noise by source at tt](doc/phase_noise_tt.png)

The phase noise plot is the noise budget at tt (model/noise_budget.py): an estimate from the DCO's
impulse sensitivity (charge kicks in one transient of the transistor tank), .noise of the DCO and bias
at the cycle's bias points, TDC and fine quantisation and an assumed reference floor, through the
fixed-point loop. doc/notes/noise.md names its run.

The 2.0 GHz half-rate output, hold and the registers are described in doc/notes/logic.md and
doc/notes/output.md; the crossings of the supply, temperature and process ranges are in
doc/crossings.md. Rows still open, with their best figures, are listed in signoff/pending, and
doc/cpu_times.rst gives the CPU time of every bench.

## Getting started

The project needs the tools of this machine kind on PATH: ngspice 45, OpenVAF, Icarus Verilog, Yosys,
OpenSTA (`sta`, for the timing estimate) and `signoff`, with the IHP SG13G2 kit under `$PDK_ROOT`. Python packages are pinned in requirements.txt
(numpy, scipy, control, matplotlib and pytest, all served as named).

```
python3 -m pip install -r requirements.txt && make build
make test && signoff run signoff/farlocksynth.toml
```

`make test` runs the project's own tests (the measurement code, the filter, the logic testbench with its
planted slips and reset test, and the noise budget). `make bench-dco CORNER=ss` runs one bench at one
corner while designing. The loop bench runs at tt, ss and ff in the sign-off run, and `make loop-corners`
runs it at ss and ff alone. Kept out of CI are `make crossings` (each block's
shortest bench at the crossings of the ranges), `make model-ramp-1p3` (the model's ramp at a 1.3 MHz
bandwidth), `make model-directions` (the model bench with the TDC's dense sweep both ways, the worse
kept), `make tdc-sweep` (the quarter-LSB TDC sweep at one corner), `make tdc-monotonic` (the
same at ss with the eight mismatch samples, in four parts side by side, about 470 CPU minutes),
`make tdc-wire` (the TDC at ss with 30 fF more on every ring node) and `make timing-estimate` (the
logic's synthesis timing). `.ci/run` builds and tests from a clean clone, runs the sign-off and then prints
signoff/pending.

## Sign-off

`signoff` is the sign-off command this project relies on. It runs every bench of
signoff/farlocksynth.toml at the typical, slow and fast corners and holds each figure to the locked limits
in signoff/farlocksynth.limits.toml. Its last line is the verdict. Only `SIGNOFF PASS` means signed off.
`SIGNOFF OPEN` means that everything that failed is listed in signoff/pending, which is the list of what is
not met or not built yet.

## Layout of the repository

| folder | contents |
|---|---|
| circuits/ | one leaf subcircuit a file, hand-written SPICE; circuits/levels holds the parents |
| benches/ | ngspice decks and the command benches with their measurement code |
| rtl/ | the logic in SystemVerilog |
| model/ | the Verilog-A DCO and divider, the behavioural TDC and the model's Python helpers |
| tests/ | tests of the measurement code, the logic testbench (tests/logic) and test inputs |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet notes, design notes with each failure's cause and fix, the review table, plots |
