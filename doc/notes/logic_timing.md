# Loop logic timing

The loop logic has 2.5 REF cycles of latency. farlock_logic captures the TDC word on a REF falling edge,
tdc_decode decodes it during the next cycle and pll_core registers the code on the following falling edge.
loop_filter then has one whole cycle, and dco_code registers the clamped fine code on the falling edge
after that. Two register-to-register paths therefore have to fit in 8 ns at the slow corner: capture
register to code register through the decoder, and code register to fine register through the filter.

## Decoder

The decoder works on 3-bit and 6-bit quantities only. The L state gives the captured diagonal (4 bits),
and the six flags along it and its two neighbours come from 6:1 multiplexers. K and the odd correction
arrive from the section registers through tdc_constants and change only in idle, so the code of the
first win on a diagonal (K d - offset, less the odd correction) is formed from K by shifts and adds
and looked up for the captured diagonal and both neighbours well before the flags settle. Each of the
three diagonals is then read side by side, with the start of the run of H wins as a 3-bit column and
the first win as column + 6 laps, formed with shifts. The clamp to 0..63 compares the first win with
bounds taken from the looked-up code (its negative and 63 less it), which also settle early, and the
code in range is a 6-bit sum. The last step picks one of the three diagonals, because a diagonal
without a run is all clear or all set and its first flag names the neighbour. `benches/tdc_decode.py`
mirrors the function exactly.

While K was a parameter the looked-up codes were constants, and ABC folded them into the logic of the
diagonal. As data they cost time wherever they sit after the flags. Choosing the diagonal first and
adding after it left +0.23 ns, reading the three side by side with a 10-bit sum and compare left
+0.75 ns, and the early bounds give +0.92 ns (table below).

## Filter datapath

The IIR registers hold the part of each stage output that comes from past errors, P_k, so that the
stage output of the current update is x_k = P_k + 2^-(a_1 + ... + a_k) e. Every sum in the filter is a
tree of 3:2 compressors that ends in a single carry-propagate adder, and the error enters each sum
as radix-4 Booth rows of the code and of the setpoint times a registered coefficient. A negative digit
selects the registered negative of the coefficient, so no subtraction and no negation sits on the
path from the code register. The `error` output is still code - setpoint.

| sum | operands | fractional bits | result |
|---|---|---|---|
| fine | I, adjust, 8 rows of gain_last and gain_i times P4, 4 code and 4 setpoint rows, a constant | 8 | fine_wanted = floor(128 + 1/2 - y) |
| integrator | I, adjust, the drift rate R, 12 rows of gain_i, gain_last and gain_p times P4, 4 code and 4 setpoint rows, a constant | 16 | next integrator |
| IIR stage k | 2k shifted P_j, 4 code and 4 setpoint rows, a constant | 16 | next P_k |

Here gain_last is the proportional gain of the previous update. The fine code is computed with it,
and the integrator takes (gain_last - gain_p) x at every update, which is zero unless the gain has just
changed. A change of gain_p is therefore hitless with the IIR history included. For example, with IIR
0x09 and a standing e = +8, fine stays at 112 when the gain goes from alpha0 = 2 to 1.25, where the
previous filter drifted to 116 within five cycles.

The integrator is saturated at the fine range (-127 to +128 LSB, fine 255 to 0) where it is read, by
the fine sum, the next update and `integrator_lsb`. The stored value can lie one increment beyond the
range, which keeps the compare off the update path. The integrator holds at the next update while fine
sits on the rail that the current x pushes it to (a positive x raises y and drives fine to 0). When the
error turns, fine leaves the rail on the next update.

gain_p, gain_i, iir and integrate are registered as coefficients one cycle ahead of the update they act
on. The gains are shifted by their own shift fields, summed, and shifted by the total stage depth last,
so the IIR setting does not lengthen the sum. This path starts at the settings inputs, so the filter
needs them straight from flip-flops (see the results below). Two cases behave differently from a plain
cascade. An IIR write while the loop runs gives a step, because the stored P_k were mixed with the old
setting, so the IIR should be set before the start or in hold. An adjust while run is low moves the
integrator alone.

| loop_filter port | dir | width | meaning |
|---|---|---|---|
| code | in | 8, signed | registered decoded code |
| setpoint | in | 6 | phase setpoint in TDC steps |
| gain_p, gain_i | in | 8 | {shift, mantissa}, value m 2^-s, act one update after they are presented |
| iir | in | 8 | 2 bits a stage, stage 1 in 1:0, acts one update after it is presented |
| integrate | in | 1 | the integrator accumulates gain_i x, one update after it is presented |
| load, load_fine | in | 1, 8 | integrator := 128 - load_fine and IIR cleared at this edge |
| run | in | 1 | the filter state follows the update at this edge, frozen when low |
| adjust, adjust_lsb | in | 1, 14 signed | integrator += adjust_lsb (4 fractional bits) at this edge |
| ramp | in | 18, signed | drift rate of drift_track's second accumulator (16 fractional bits), added to the integrator at every update on which it runs |
| error | out | 9, signed | code - setpoint |
| fine_wanted | out | 16, signed | fine code before the 0..255 clamp of dco_code |
| integrator_lsb | out | 14, signed | saturated integrator, 4 fractional bits |
| railed | out | 1 | fine_wanted at or beyond 0 or 255 |

`tests/test_filter.py` drives the filter from a stimulus file through `tests/logic/tb_filter.sv` in
Icarus and compares it with a floating-point model.

| check | requirement |
|---|---|
| IIR 0x00, 0x01, 0x02, 0x09, 0x24, 0x44, 0x55 on 300 random codes, type-I and type-II | fine within 1 LSB of the model |
| gain shift at a standing e = +8, IIR 0x00 and 0x09 | fine within 1 LSB of 112 for 8 updates |
| code stuck at +64, then e = -10 | fine leaves the rail on the first update, integrator held on the rail and within range |
| rail and a small error away from it | integrator keeps moving |
| integral gain 15 | integrator reaches exactly +128 and -127 |
| adjust by 37, -200 and 1 (1/16 LSB), run high and low | integrator moves by exactly adjust_lsb, fine with it |
| drift rate of +-8192 (1/8 LSB a cycle) at e = 0 | integrator still while integrate is low, then moves by exactly 15/8 LSB over 15 updates |
| settings lead | IIR, gain_p, gain_i and integrate act on the update after the one they are presented for |

Each of seven planted slips (IIR mixing off by one, output on the new gain, the earlier +-256 clamp
without hold, adjust in the wrong unit, drift rate added while the integrator is off, drift rate in the
wrong unit, integrate not registered) makes its check fail.

## Timing estimate

`make timing-estimate` runs `flow/timing_estimate.py`. It synthesises farlock_logic and two harnesses
with Yosys (`read_slang`, `synth -flatten -noabc` with Kogge-Stone adders), maps them with ABC to the
slow library of the PDK (1.08 V, 125 C) with a buf_4 drive and 6 fF loads, and times the netlist with
OpenSTA against the slow and the fast (1.32 V, -40 C) library. The clock is 8 ns on REF falling with
ideal clocks and a 5 % derate (early 0.95, late 1.05). Setup is checked at the slow corner and hold at
both, on register-to-register paths of REF. The harness `flow/decode_path.sv` holds the capture
register, the section registers with tdc_constants, tdc_decode and the code register, and
`flow/filter_path.sv` holds the code register,
loop_filter and a fine register with the clamp of dco_code, with every filter input from a register.
The script fails when a tool, a source or a Liberty file is missing, when a slack line cannot be read,
or when a slack is negative.

Two settings of the mapping matter. ABC gets a 6 ns target, because it sees flip-flop outputs as strong
inputs and knows no clock-to-Q, setup or derate, and at 8 ns it trades the prefix adders back for area.
Its script skips Yosys's default restructuring (dc2 and fraiging), which turns Kogge-Stone adders back
into carry chains: a lone 32-bit adder came out at 4.7 ns with it and 1.8 ns without.

This is an estimate from the synthesised netlist. There is no placement, no wire load, no clock tree
and no buffer tree on the reset net, whose recovery is left to the stock flow.

| design | setup slow (ns) | hold slow (ns) | hold fast (ns) | worst setup path | cell area (um2) |
|---|---|---|---|---|---|
| decode_path | +0.88 | +0.41 | +0.17 | raw_captured[0] to code[4] | 8 200 |
| filter_path | +0.23 | +0.28 | +0.12 | integrate_now to held_now | 301 000 |

Within the filter the worst endpoints are the integrator hold flag (+0.23 ns), the fine register
(+0.31 ns), the integrator (+0.39 ns), the IIR registers (+0.48 ns) and the coefficient registers
(+0.51 ns). The hold flag and the fine register both wait for fine_wanted, then a compare. The margin
is small and wires will take some of it, so the stock flow's result decides. These figures come from
`python3 flow/timing_estimate.py decode_path filter_path` on the RTL of commit d01fecf, with Yosys 0.69,
its ABC and OpenSTA 3.1.0. ABC's choices move the filter's figures by a few tenths of a nanosecond from
one RTL change to the next (+0.23 to +0.49 ns over the last four versions).

farlock_logic was run on the filter of commit 5394a4b together with the pll_core that drives the new
filter interface (commit af2aeaa). Its worst REF data path is -2.65 ns at the slow corner, and more
than 400 flip-flops fail. The failing paths run through combinational logic of pll_core on either side of the
filter: into the coefficient registers from the sequencer's next state through the gain and IIR
selection (-2.65 ns), into the IIR and integrator registers from the setpoint stepped by CAL_STEP
(-2.57 ns), and from fine_wanted and railed into the drift tracking and calibration registers
(-2.44 ns). The filter itself closes, as the harness shows, when two rules hold:

- gain_p, gain_i, iir, integrate, setpoint, adjust, adjust_lsb and ramp come straight from flip-flops, because
  the coefficient and Booth-row logic leaves them less than 0.5 ns;
- fine_wanted and railed, which settle about 6.4 ns after REF falling, go only into dco_code's clamp
  or a flip-flop. integrator_lsb settles early and can feed logic.

### Second accumulator

drift_track's second accumulator adds an 18-bit rate register, its adder and saturation, a flip-flop
on railed, and one operand to the integrator sum (24 operands instead of 23, the same seven compressor
levels). `make timing-estimate` on the logic before and after the change, with the same tools:

| design | check | before | after |
|---|---|---|---|
| farlock_logic | setup slow | -2.652 ns, track_adjust_lsb | -2.908 ns, int_free_negative |
| farlock_logic | failing endpoints at the slow corner | 456 of 1032 | 432 of 1051 |
| farlock_logic | hold slow, hold fast | +0.277, +0.118 ns | +0.277, +0.118 ns |
| farlock_logic | cell area | 372 656 um2 | 377 984 um2 |
| decode_path | setup slow | +0.883 ns | +0.883 ns |
| filter_path | setup slow | +0.227 ns, integrate_now to held_now | +0.561 ns, shift_integral to held_now |
| filter_path | cell area | 301 424 um2 | 303 563 um2 |

The new registers close with room: the rate register at +1.53 ns and the railed flip-flop at +0.40
ns. The whole logic's worst path moved by 0.26 ns onto the integrator coefficient registers, whose
logic (gain selection from the sequencer's next state) the change does not touch, and the filter
harness gained 0.33 ns. ABC's choices move these figures by a few tenths of a nanosecond from one RTL
change to the next (see above), so we read neither move as a cost or a gain of the change. The failing
groups at the slow corner are the ones listed above, and the cell area grew
by 5 300 um2 (1.4 %).

### Decoder constants from the sections

tdc_decode takes K and the odd correction as inputs from tdc_constants on the section registers
instead of elaboration parameters. The figures are from `python3 flow/timing_estimate.py` on the RTL of
1d371b9 and on the change, with the same tools, and the code register and endpoint counts from an
OpenSTA endpoint report of the same netlists. decode_path now holds the two section registers and
tdc_constants as well.

| design | check | before | after |
|---|---|---|---|
| decode_path | setup slow | +0.883 ns, raw_captured[0] to code[4] | +0.917 ns, raw_captured[2] to code[5] |
| decode_path | hold slow, hold fast | +0.412, +0.174 ns | +0.377, +0.162 ns |
| decode_path | cell area | 8 240 um2 | 11 359 um2 |
| farlock_logic | setup slow | -2.908 ns, int_free_negative | -2.905 ns, weight_negative |
| farlock_logic | code register (u_core.code, last_code) | -0.393 ns | +0.328 ns |
| farlock_logic | failing endpoints at the slow corner | 432 of 1051 | 436 of 1051 |
| farlock_logic | cell area | 377 984 um2 | 380 720 um2 |
| filter_path | setup slow | +0.561 ns | +0.561 ns |

In the whole logic the decoder's path to the code register failed by 0.39 ns before the change, with
the hold of the previous code and the buffering of the full netlist, and it now closes. The other
failing endpoints are the filter's, and their count moves with ABC's choices as described above.
