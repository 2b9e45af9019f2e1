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

Every analog block exists as transistors. The TDC is the second design of the 2D Vernier, whose fine
part now works. At tt the closed loop with the transistor TDC, bias, kit-cell drivers and the RTL around
a behavioural DCO and divider fitted at that corner locks from +60 ps of phase error and stays within
0.80 TDC steps over its last 32 cycles (lock_tt). The figures below come from the sign-off run of
.ci/run at tt, ss and ff unless another run is named. All transistor figures are from the schematic,
nothing is extracted yet.

| figure | result | limit | run, source |
|---|---|---|---|
| DCO lowest frequency, largest codes | 3.59 to 3.69 GHz | at most 3.90 GHz | dco bench, every corner at -40 and 125 C, schematic |
| DCO highest frequency, smallest codes | 4.35 to 4.39 GHz | at least 4.10 GHz | dco bench, every corner at -40 and 125 C, schematic |
| smallest overlap of adjacent coarse bands | 74.8 % of the fine span | at least 10 % | dco bench, ss, schematic |
| fine gain K_f near mid code | 244 kHz/LSB at tt, 188 to 303 over corners | 150 to 250 (plan) | dco bench run alone (signoff sim) at each corner and temperature end, schematic |
| TDC mean step | 11.9 ps tt, 16.3 ps ss | at most 15 ps | tdc bench, schematic (ff: see the TDC note) |
| TDC range | 523 ps tt, 975 ps ss, 972 ps ff | at least 400 ps | tdc bench, schematic |
| TDC conversion end after REF | 2.06 to 3.49 ns | 3.7 ns (plan) | tdc bench, every corner, schematic |
| divide ratio of the divider chain at 4.0 GHz | 32 | exactly 32 | divider bench, every corner, schematic |
| smallest CML tail V_DS on the real tank | 0.20 V | at least 0.15 V | dco bench, ss at 125 C, schematic |
| output swing per side, 4.0 / 2.0 GHz | 0.54 / 0.57 V at ss | at least 0.5 V | output bench, schematic |
| logic testbench | 51 checks pass, 1 listed miss (no gain calibration yet) | no failure | logic bench, Icarus |
| unknown logic outputs after reset | 0 | 0 | logic bench, Icarus |
| worst phase error, last 32 of 192 cycles, +60 ps start | 0.39 TDC steps | at most 2 | behavioural loop at tt (model/behavioural.py), model |
| worst phase error, last 32 of 80 cycles, +60 ps start | 0.794 TDC steps | at most 2 | loop bench settling run at tt: dco.va fitted at tt, transistor TDC, bias and drivers, RTL in d_cosim |
| DCO cycles per DIV cycle, every block as transistors | 32.0 | 31.9 to 32.1 | loop bench, ten cycles on transistors at tt, schematic |
| frequency correction over the model's, same phase error | 1.68 | at least 0.5 | loop bench, ten cycles on transistors at tt, schematic |
| supply power in lock, 4.0 GHz mode | 23.5 mW | at most 90 mW | loop bench, ten cycles on transistors at tt, schematic |

![Lock at tt with the transistor TDC](doc/lock_transient_loop_tt.png)

The plot above is the settling run of the loop bench in the sign-off run of .ci/run at tt (model DCO
and divider, schematic TDC, bias and drivers, RTL in d_cosim), drawn by model/plot_lock.py from the
phase errors the bench writes. The dashed line is the shift from type I to type II. The loop rests
inside one TDC code (25), where it cannot see its phase until the code changes. Two TDC words could not
be decoded (a stop more than five H events late) and the logic gave the loop the previous code for
them; a few cycles later one word read 30 where its neighbours read 25 and 26 (a lap flag set though
the stop came first), and the fall of about 1.3 TDC steps after cycle 65 is the loop's answer to it.
The TDC note has the words.

![Behavioural lock at tt](doc/lock_transient.png)

The plot is the behavioural loop at tt (model): Verilog-A DCO and divider, behavioural TDC with an 8 ps
step, and the RTL in d_cosim, starting 60 ps late with 64 type-I cycles before the gear shift.

Schematic figures come from transistor netlists with junction areas and estimated wire loads. Rows still
open, with their best figures, are listed in signoff/pending, and doc/cpu_times.rst gives the CPU time of
every bench.

## Getting started

The project needs the tools of this machine kind on PATH: ngspice 45, OpenVAF, Icarus Verilog, Yosys and
`signoff`, with the IHP SG13G2 kit under `$PDK_ROOT`. Python packages are pinned in requirements.txt
(numpy, scipy, control, matplotlib and pytest, all served as named).

```
python3 -m pip install -r requirements.txt && make build
make test && signoff run signoff/farlocksynth.toml
```

`make test` runs the project's own tests (the measurement code, the logic testbench and its reset test).
`make bench-dco CORNER=ss` runs one bench at one corner while designing. The loop bench runs at tt in the
sign-off run, and `make loop-corners` runs it at ss and ff, which takes about an hour each and is kept
out of CI. `.ci/run` does all of this from a clean clone and then prints signoff/pending.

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
