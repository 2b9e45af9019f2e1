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
        +--> [ tdc: REF/DIV arbiter, GRO_L + GRO_H, arbiters, lap counters ]       |
                 ^ DIV 125 MHz                                                     v
  [tspc_div2]x3 <- [cml2cmos] <- [cml_div2] <- [cml_div2] <=AC= TANK P/N -- [ dco: core, coarse, fine, tc ]
                                                                 |              coil_pi (off-cell)
                                                                 +=AC=> [cml_div2] -> [out_mux] -> [cml_buf] -> OUT P/N
                 [bias_beta] -> NBIAS to every CML tail, VCM for the AC-coupled inputs, PTAT to dco_tc
```

## Results

RESULTS_TABLE

Figures marked schematic come from transistor netlists with junction areas and estimated wire loads.
Nothing is extracted yet. Rows still open, with their best figures, are listed in signoff/pending.

## Getting started

The project needs the tools of this machine kind on PATH: ngspice 45, OpenVAF, Icarus Verilog, Yosys and
`signoff`, with the IHP SG13G2 kit under `$PDK_ROOT`. Python packages are pinned in requirements.txt
(numpy, scipy, control, matplotlib and pytest, all served as named).

```
python3 -m pip install -r requirements.txt && make build
make test && signoff run signoff/farlocksynth.toml
```

`make test` runs the project's own tests (the measurement code, the logic testbench and its reset test).
`make bench-dco CORNER=ss` runs one bench at one corner while designing. `.ci/run` does all of this from a
clean clone and then prints signoff/pending.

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
