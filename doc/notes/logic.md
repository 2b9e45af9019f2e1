# Loop logic

The loop logic turns one TDC conversion per reference cycle into new DCO codes. It is synthesisable
SystemVerilog in `rtl/`, one module a file, and every flip-flop is clocked on the falling edge of REF
(125 MHz). Resets are asserted asynchronously and released on the second REF falling edge.

| module | role |
|---|---|
| farlock_logic | top: captures the TDC word on REF falling, decodes it with tdc_decode and feeds pll_core |
| pll_core | reset synchroniser and the blocks below, driven by a decoded TDC code |
| loop_filter | phase error, four IIR stages, PI filter with gear shift, fine code before clamping |
| dco_code | coarse and fine code registers with preset load and clamp |
| sequencer | start-up and mode state machine |
| lock_detect | lock and loss-of-lock detection |
| regs | register file on an 8-bit bus |

## Timing and latency

The TDC converts after REF rises. On the next REF falling edge (4 ns later) farlock_logic captures the raw
word with EARLY and DONE, and tdc_decode turns it into a signed code: EARLY gives -64, a conversion
that did not finish gives +64, and the linear range is 0 to 63. A finished word that decodes to nothing
(tdc_decode's valid low) carries no phase, and farlock_logic gives the core the previous code again (+64
before the first conversion); the TDC note says when that happens. The filter then has one full cycle, and the
new coarse and fine codes are registered on the following REF falling edge. A code therefore answers the
REF rising edge 12 ns (1.5 cycles) before it appears, which is the latency the model and the noise budget
use. pll_core takes the decoded code directly, so the behavioural loop can drive it from its own TDC model.

| pll_core port | dir | width | meaning |
|---|---|---|---|
| ref_clk | in | 1 | REF; all logic runs on its falling edge |
| rst_n | in | 1 | asynchronous reset, active low |
| tdc_code | in | 8, signed | code of the REF rising edge before the last REF falling edge |
| reg_addr, reg_wdata, reg_we | in | 8, 8, 1 | register bus, written on REF falling |
| reg_rdata | out | 8 | read data, combinational from reg_addr |
| coarse, fine | out | 6, 8 | DCO bank codes (a bit at 1 adds capacitance) |
| lock | out | 1 | lock indicator |
| div2_sel | out | 1 | selects the 2.0 GHz output |
| secl, sech | out | 5, 5 | TDC ring sections |
| tdc_rstb | out | 1 | low holds the TDC in reset while the logic is in reset |

farlock_logic has the same ports except that `tdc_code` is replaced by `tdc_raw` (`TDC_RAW_W bits),
`tdc_early` and `tdc_done`.

## Filter

The phase error is e = code - setpoint in TDC steps. A late DIV edge gives a large code and means a slow
DCO, so the filter output y must raise the frequency when e is positive. Since a bank bit at 1 lowers the
frequency, the fine code is 128 - y, rounded to the nearest LSB and clamped to 0..255.

Ahead of the PI section sit four one-pole IIR stages, x[n] = x[n-1] + 2^-a (e[n] - x[n-1]). Each stage
has a 2-bit field in the IIR register: 0 bypasses it and 1 to 3 set a. All stages are bypassed at reset.
The PI section works on the IIR output x:

- type-I (acquire): y = alpha0 x + I, and the integrator I is held;
- type-II (tracking): I += rho x, then y = alpha x + I.

On the first type-II cycle the integrator also takes (alpha0 - alpha) x, so y continues from the type-I
value plus the small rho x step. For example with alpha0 = 2, alpha = 1.25 and e = +8 at the shift, y
stays at I + 16.1 instead of dropping to I + 10.1. The gains are stored as a 4-bit mantissa m and a 4-bit
shift s, value m 2^-s, in one register {s, m}. The datapath keeps 12 fractional bits. When the
sequencer loads the presets, the integrator is set to 128 - preset fine, so the loop starts from the preset
code with y equal to the integrator. The integrator is clamped to +-256 LSB to stop wind-up.

| gain | design value | register | represented value |
|---|---|---|---|
| alpha0 | 2 | 0x02 | 2 |
| alpha | 1.2 | 0x3a | 10/8 = 1.25 |
| rho | 0.0125 | 0xad | 13/1024 = 0.0127 |

With a 4-bit mantissa, alpha = 1.2 cannot be represented, and 1.25 is the nearest value. At K = 0.05 the
z-domain loop with 1.5 cycles of latency gives 1.54 MHz and 0.92 dB of peaking with these values, against
1.49 MHz and 0.97 dB for 1.2 and 0.0125.

### Look-ahead form

Written as a cascade, the four IIR stages and the PI section put a chain of about ten adders between the
captured code and the fine register, which synthesised to a 22 ns path at the slow corner. The filter is
therefore written in look-ahead form. Every stage output splits into a part from past errors and a part
from the new error: x_k[n] = R_k[n] + 2^-(a_1 + ... + a_k) e[n]. The registers hold R_k, which follows
from the previous R_j by shifts and adds, plus the new error times a coefficient. The coefficients and the
stage-to-stage shift amounts depend only on the settings, so they sit in registers of their own and are
refreshed every cycle. The proportional and integral paths each run a copy of the cascade, already
scaled by their gain (alpha0 or alpha, and rho), so the fine code is just

    fine = floor(128 + 1/2 - (I + R4_prop + R4_int + k_out e))

and the only products on the path from the code are of e with a registered coefficient. The mode
decode is kept off the path too: the coefficients for the next update are registered from the
sequencer's type2 output, which therefore rises in the last acquire cycle so that the first type-II
update falls on the first TRACK edge. The truncations differ slightly from a textbook cascade, by at most
1 LSB of the fine code in the tests. Two side effects are worth knowing. The proportional copy carries alpha0-scaled history into tracking, which decays within
a few cycles when an IIR stage is on. A write to the IIR register while the loop runs gives a step, so the
IIR should be set before the start or during hold.

### Legal IIR settings

Writes to the IIR register are refused unless the setting is in the list held by the parameter
`IIR_LEGAL` of `regs`. The list was computed from the loop's z-domain model (one-pole stages, PI at the
default gains, 1.5 cycles of latency) by keeping every setting whose closed-loop peaking stays within
1.3 dB for K from 0.85 to 1.15 times 0.05, which leaves 0.2 dB to the specification's 1.5 dB. The order of
stages does not matter, and the accepted combinations are:

| stages on | peaking at K x0.85 / x1 / x1.15 (dB) |
|---|---|
| none | 1.04 / 0.92 / 0.82 |
| one at 2^-1 | 1.08 / 0.96 / 0.86 |
| one at 2^-2 | 1.18 / 1.05 / 0.96 |
| two at 2^-1 | 1.13 / 1.00 / 0.90 |
| one at 2^-1, one at 2^-2 | 1.24 / 1.12 / 1.02 |
| three at 2^-1 | 1.18 / 1.05 / 0.96 |
| four at 2^-1 | 1.24 / 1.12 / 1.02 |

Every other setting is refused, for example any stage at 2^-3, two stages at 2^-2, or a stage at 2^-2
together with two or more at 2^-1. The noise budget script sweeps
the same settings, and if its list differs the parameter is where it changes.

## Sequencer

| code | state | what happens |
|---|---|---|
| 0 | IDLE | CTRL.enable is low; codes follow the presets |
| 1 | SETTLE | bias settling for 8 cycles; codes and integrator follow the presets |
| 2 | BAND | reserved for the band search |
| 3 | ACQUIRE | type-I for 64 cycles |
| 4 | GAIN_CAL | reserved for the gain calibration |
| 5 | TRACK | type-II tracking |
| 6 | STEP_CAL | reserved for the coarse-step calibration |
| 7 | HOLD | codes, integrator and IIR frozen |

Band search, gain calibration and coarse-step calibration are not built, and the reserved codes are never
entered. Presets are the only start-up path, so the sequencer waits in SETTLE while CTRL.use_presets is
clear. In TRACK a loss of lock sends the loop back to ACQUIRE with the integrator kept. Setting CTRL.hold
in ACQUIRE or TRACK enters HOLD, and clearing it resumes in ACQUIRE, so the loop goes through type-I
again. CTRL.restart returns to SETTLE and reloads the presets. Clearing CTRL.enable returns to IDLE.

## Lock detector

Lock is asserted after 64 consecutive cycles with |e| <= 2 and stays asserted until a loss. A loss is 8
consecutive codes at -64 or +64, or one slip, which is a jump between -64 and +64 from one cycle to the
next. The detector runs only in ACQUIRE and TRACK. A loss while locked sets the sticky loss bit in STATUS.

## Registers

The bus is written on REF falling when reg_we is high. Read data is combinational from reg_addr, and
unmapped addresses read 0.

| addr | name | bits | reset | access and notes |
|---|---|---|---|---|
| 0x00 | CTRL | 0 enable, 1 div2_sel, 2 hold, 3 restart, 4 use_presets | 0x11 | read/write; restart clears itself and reads 0 |
| 0x01 | STATUS | 0 lock, 1 sticky loss, 2 cal_fail (0), 7:4 state | 0x00 | read; writing 1 to bit 1 clears the sticky loss |
| 0x02 | PRESET_COARSE | 5:0 | 32 | read/write |
| 0x03 | PRESET_FINE | 7:0 | 128 | read/write |
| 0x04 | ALPHA0 | 7:4 shift, 3:0 mantissa | 0x02 | read/write; mantissa 0 refused |
| 0x05 | ALPHA | 7:4 shift, 3:0 mantissa | 0x3a | read/write; mantissa 0 refused |
| 0x06 | RHO | 7:4 shift, 3:0 mantissa | 0xad | read/write |
| 0x07 | IIR | 2 bits a stage, stage 1 in 1:0 | 0x00 | read/write; settings outside the legal list refused |
| 0x08 | SETPOINT | 5:0, TDC steps | 25 | read/write; values outside 4..59 refused |
| 0x09 | SECL | 4:0 | parameter SECL_DEFAULT | read/write |
| 0x0a | SECH | 4:0 | parameter SECH_DEFAULT | read/write |
| 0x0b | COARSE | 5:0 | - | read; code driven to the DCO |
| 0x0c | FINE | 7:0 | - | read; code driven to the DCO |

The setpoint of 25 steps is about 200 ps at 8 ps a step. SECL_DEFAULT and SECH_DEFAULT are parameters
of farlock_logic and pll_core (8 and 9 until the TDC design sets them). Because enable and use_presets
are set at reset, the loop starts from the preset registers 10 cycles after reset is released. A harness
that writes its own presets later should write them and then CTRL = 0x19 (enable, use_presets and
restart).

## Testbench

`tests/logic/tb_pll_core.sv` closes the loop around `tests/logic/loop_model.sv`, a behavioural DCO,
divider and TDC. The model integrates the DIV-to-REF interval exactly between code changes, with a phase
change of -K y per cycle (K in TDC steps per fine LSB), 8 ps steps and the TDC code registered on REF
falling as farlock_logic does. `tests/logic/tb_reset.sv` holds farlock_logic in reset with unknown TDC
inputs and counts unknown output bits during and after reset. `tests/logic/run_logic.py` builds and runs
both in Icarus (`iverilog -g2012`) and prints `failures` and `reset_x`. It takes the decoder from
`rtl/tdc_decode.sv` and fails when that file is missing. `tests/test_logic.py` runs them, checks that a
copy with the sign of the phase error reversed fails the bench, compares the filter with a
floating-point reference for several IIR settings, and synthesises farlock_logic in Yosys with a check
for latches.

Each settling case starts from the presets with the DCO 3 LSB fast and +60 ps of phase error (7.5
codes) at the first acquire cycle, and runs 192 cycles. The bench and the reset test together take about
0.4 s of CPU time (1.6 s through signoff sim). The specification also asks the logic bench for a case in which calibration cannot
succeed, and that case has to wait for the gain calibration.

| check | requirement |
|---|---|
| register defaults, read-back, refused writes (IIR 0xff, setpoint 0, alpha mantissa 0) | exact |
| presets and restart | coarse, fine and the FINE register take the written presets |
| settling at K = 0.05, 0.025 and 0.10, and at K = 0.05 with IIR 0x09 | exactly 64 type-I updates, lock within 192 cycles, \|e\| <= 2 over the last 32 |
| gear shift, in each settling run and open loop with e = +8 | fine within 1 LSB of the type-I value |
| hold | state HOLD, coarse, fine and integrator frozen while the phase moves 40 ps; release into ACQUIRE and lock again |
| loss of lock | 8 codes at +64 drop lock, return to ACQUIRE and set the sticky bit, which a write clears |
| latency (open loop) | fine changes 12 ns after the REF rising edge whose code changed |
| code convention (open loop) | e = +8 for 8 cycles in type-I gives fine 112 and moves the phase 6.4 +- 1 codes earlier at K = 0.05 |
| IIR step response (open loop, stages at 2^-1 and 2^-2) | within 1 LSB of two one-pole stages |
| reset test | no unknown output bit, tdc_rstb low in reset and high after |

## Synthesis and timing

farlock_logic synthesises in Yosys (`read_slang`, then `synth -top farlock_logic`) without latches. The
Yosys `read_verilog -sv` front end reads every file of this block but not `tdc_decode.sv`, which uses
`return` in functions. Timing at the slow corner is the open issue of this block. The estimate below maps
the logic with Yosys and ABC to the kit's slow library (1.08 V, 125 C), then places it with OpenROAD
(global placement only, not timing-driven), buffers it and repairs setup, with ideal clocks and a stand-in
decoder that costs no time. It is an estimate from the synthesised netlist, not a signed-off flow result.

| filter version | worst register-to-register path | cell area |
|---|---|---|
| cascade (first version) | 22.0 ns | 55 000 um2 |
| look-ahead (current RTL) | 11.3 ns | 244 000 um2 |
| look-ahead, Kogge-Stone adders and the flow's speed script for ABC | 12.3 ns | 363 000 um2 |
| look-ahead with the IIR stages tied off (PI only), default mapping | 10.1 ns | 51 000 um2 |
| the same PI only, Kogge-Stone adders and the speed script | 9.3 ns | 71 000 um2 |

The look-ahead form halves the path, but it still exceeds the 8 ns period, and the decoder has to fit in
the same cycle. The worst paths run from the IIR registers through the variable shifts and the adder tree
of the next IIR state, and from the captured code through the products of the error into the same trees.
With the default mapping the final adders come out as ripple carries, which a faster adder choice in the
flow would shorten. Even the PI section alone (error, products with the registered coefficients, one
sum, rounding and clamp) needs about 9.3 ns in this estimate, and a third of that is buffering on
high-fanout nets such as the error bits. Closing the slow corner at 1.5 cycles of latency is
therefore likely to need a change of architecture: fewer IIR options, a decode that delivers the error
earlier, or a different latency, which the model and the noise budget would have to follow.

## Design notes

- The first filter was the plain cascade. Its path from the captured code through four stages, three
  multipliers, the integrator clamp, rounding and the fine clamp came to 22 ns at the slow corner. The
  filter was rewritten in look-ahead form with registered coefficients, which halved the path but did
  not close it (see above).
- The mode decode (type-I, gear shift, type-II) first selected the coefficients in the same cycle and
  sat on the worst path. The coefficients for the next update are now registered from the sequencer's
  type2 output, which rises in the last acquire cycle.
- The look-ahead filter's shift amounts were first computed from the IIR register in the same cycle,
  which put the settings on the critical path. They are now registered with the coefficients.
- The reset test first counted 33 unknown outputs, because rst_n started at 0 with no edge, so the
  asynchronous reset never fired before the first clock. The testbench now starts rst_n unknown and
  asserts it before any clock edge, as a power-on reset does. The design needed no change.
- Icarus rejects variable indices into multi-dimensional packed arrays inside procedural loops, and the
  Yosys front end rejects `return` in a function. Generate loops and assignment to the function name are
  used instead.
