# Loop logic

The loop logic turns one TDC conversion per reference cycle into new DCO codes, and it brings the loop
up from a cold start. It is synthesisable SystemVerilog in `rtl/`, one module a file, and every
flip-flop is clocked on the falling edge of REF (125 MHz), except the DIV counter, which runs on DIV.
Resets are asserted asynchronously and released on the second REF falling edge.

| module | role |
|---|---|
| farlock_logic | top: captures the TDC word on REF falling, decodes it with tdc_decode and feeds pll_core |
| pll_core | reset synchroniser, code pipeline register and the blocks below |
| loop_filter | phase error, four IIR stages, PI filter with hitless gain changes, fine code before clamping |
| dco_code | coarse and fine code registers: presets, band search, filter, coarse moves, hold |
| sequencer | start-up and mode state machine |
| freq_count | DIV counted over 1024 REF cycles through a Gray counter |
| band_search | successive approximation of the coarse code |
| gain_cal | closed-loop gain calibration and the scaling of alpha and rho |
| drift_track | coarse-step calibration in lock, the fine-to-coarse handover and the second accumulator of tracking |
| lock_detect | lock and loss-of-lock detection |
| regs | register file on an 8-bit bus |
| tdc_constants | the decoder's K and odd correction for a pair of TDC sections, and whether the pair is legal |

## Timing and latency

The TDC converts after REF rises. On the next REF falling edge (4 ns later) farlock_logic captures the raw
word with EARLY and DONE, and tdc_decode turns it into a signed code: EARLY gives -64, a conversion
that did not finish gives +64, and the linear range is 0 to 63. A finished word that decodes to nothing
(tdc_decode's valid low) carries no phase, and farlock_logic gives the core the previous code again (+64
before the first conversion); the TDC note says when that happens. pll_core registers the decoded code
on the following falling edge, so that decode and filter each get a whole cycle at the slow corner. Every
user of the code (filter, lock detector, calibration) sees this registered code. The filter then works
on it for one cycle, and the new coarse and fine codes are registered on the next falling edge. A code
therefore changes 20 ns (2.5 cycles) after the REF rising edge it answers, which is the latency the
calibration, the model and the noise budget use. pll_core takes the decoded code directly, so the
behavioural loop can drive it from its own TDC model.

| pll_core port | dir | width | meaning |
|---|---|---|---|
| ref_clk | in | 1 | REF; all logic but the DIV counter runs on its falling edge |
| rst_n | in | 1 | asynchronous reset, active low |
| div | in | 1 | DIV (125 MHz), counted for the band search |
| tdc_code | in | 8, signed | code of the REF rising edge before the last REF falling edge |
| reg_addr, reg_wdata, reg_we | in | 8, 8, 1 | register bus, written on REF falling |
| reg_rdata | out | 8 | read data, combinational from reg_addr |
| coarse, fine | out | 6, 8 | DCO bank codes (a bit at 1 adds capacitance) |
| lock | out | 1 | lock indicator |
| div2_sel | out | 1 | selects the 2.0 GHz output |
| secl, sech | out | 5, 5 | TDC ring sections |
| tdc_k, tdc_odd | out | 5, 4 | decoder's K and odd correction for the present sections |
| tdc_rstb | out | 1 | low holds the TDC in reset while the logic is in reset |

farlock_logic has the same ports except that `tdc_code` is replaced by `tdc_raw` (`TDC_RAW_W bits),
`tdc_early` and `tdc_done`, and that tdc_k and tdc_odd stay inside, where they feed tdc_decode. The transistor loop bench has no DIV in its deck, so its harness ties `div`
low, and the sequencer then waits in SETTLE until the harness sets use_presets.

## Filter

The phase error is e = code - setpoint in TDC steps. A late DIV edge gives a large code and means a slow
DCO, so the filter output y must raise the frequency when e is positive. Since a bank bit at 1 lowers the
frequency, the fine code is 128 - y, rounded to the nearest LSB and clamped to 0..255. Ahead of the PI
section sit four one-pole IIR stages, x[n] = x[n-1] + 2^-a (e[n] - x[n-1]), with a 2-bit field each in
the IIR register (0 bypasses a stage). The PI section gives y = gain_p x + I, and the integrator I
accumulates gain_i x when pll_core asks it to integrate.

pll_core presents gain_p, gain_i, integrate and the IIR setting one cycle before the update they act on,
computed from the sequencer's next state. A change of gain_p while the loop runs is hitless, because
the integrator takes the difference of the whole proportional output, IIR history included. The same
mechanism carries the loop from acquire (alpha0) to calibration (gain 1) and to tracking (alpha)
without a step. The integrator is clamped to the fine range and holds while the fine code sits on the
rail it is pushed towards. Gains are a 4-bit mantissa m and a 4-bit shift s, value m 2^-s, in one
register {s, m}.

| mode | gain_p | gain_i | integrator |
|---|---|---|---|
| acquire after band search | alpha0 (2) | 1/32 | runs |
| acquire after presets, hold or loss | alpha0 | - | held |
| gain calibration | 1 | - | held, with a +-16 LSB dither (see below) |
| coarse-step calibration | alpha0 | 1/32 | runs |
| tracking | alpha, rho from the calibration, or ALPHA and RHO after presets | | runs, plus the drift rate in lock |

## Legal IIR settings

Writes to the IIR register are refused unless the setting is in the list held by the parameter
`IIR_LEGAL` of `regs`. The list was computed from the loop's z-domain model (one-pole stages, PI at the
default gains) with the 1.5 cycles of latency the logic had before the code pipeline register. It keeps
every setting whose closed-loop peaking stays within 1.3 dB for K from 0.85 to 1.15 times 0.05, which
leaves 0.2 dB to the specification's 1.5 dB. The order of stages does not matter, and the accepted
combinations are:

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
| 1 | SETTLE | bias settling for at least 8 cycles; codes and integrator follow the presets |
| 2 | BAND | band search, fine at 128 |
| 3 | ACQUIRE | type-I acquire (see the filter table for the two kinds) |
| 4 | GAIN_CAL | closed-loop gain calibration |
| 5 | TRACK | type-II tracking with drift tracking |
| 6 | STEP_CAL | coarse-step calibration in lock |
| 7 | HOLD | codes, integrator and IIR frozen |
| 8 | FAIL | gain calibration failed; DCO at safe codes, loop open |

With CTRL.use_presets set, SETTLE loads the preset codes, gains and coarse steps and goes straight to
ACQUIRE, which runs exactly 64 type-I updates with the integrator held before TRACK. This is the plain,
fast start that the transistor loop bench uses, and it skips the band search and both calibrations.

Without use_presets, SETTLE waits until DIV has toggled, because a silent divider would read as the
slowest band, and then starts the band search. After the search ACQUIRE runs with the integrator at
1/32, and it ends when the error summed over a window of 64 cycles is within +-16 (a mean within a
quarter step) with no saturated code in the window. The integrator is then frozen and GAIN_CAL
measures the loop gain. A failed calibration goes to FAIL, a good one scales the gains and goes on to
STEP_CAL, which measures the coarse steps on both sides of the band, and then to TRACK.

In TRACK or STEP_CAL a loss of lock returns to ACQUIRE with the integrator held. Setting CTRL.hold in
ACQUIRE, STEP_CAL or TRACK enters HOLD, and clearing it resumes in ACQUIRE. A loop that spends 2048
cycles (16.4 us) in ACQUIRE and TRACK without lock restarts from the band search, whichever way it
came in (presets, hold, loss). CTRL.restart returns to SETTLE, which is also the only way out of FAIL,
and clearing CTRL.enable returns to IDLE.

### Band search

freq_count runs a 12-bit Gray counter on DIV, samples it on REF falling through two flip-flops, turns
it back into binary and takes the difference over 1024 REF cycles. One count is 3.906 MHz of DCO
frequency and 1024 counts is the target. band_search sets the coarse bits MSB first with fine at 128,
lets the bank settle for 8 cycles, counts, and keeps the bit when the count is above 1024, since the
bit then still leaves the DCO fast. A search takes 6 x 1032 cycles (50 us) and leaves the DCO within
one band step above the target, plus one count either way.

### Gain calibration

gain_cal works in closed loop with the integrator frozen and the proportional gain at 1. It waits 32
cycles and then steps the setpoint by 8 codes and back, eight steps of 256 cycles each (up by 8 when
the setpoint is below 32, else down). For every step it adds up the error, with the sign that makes the
error after the step positive. Whatever the latency, the phase must move by the step, and each cycle it
moves by K y, so the error area of one step is 8 / (K alpha) with alpha = 1. This needs no fit of the
decay. The eight steps give an area A = 64 / K, so K x 2048 = 131072 / A, which a small divider
computes for the K_ESTIMATE register.

The per-cycle decay r of the same loop is the slowest root of z^4 - z^3 + (K alpha / 2)(z + 1), and
K = 2 r^3 (1 - r) / (alpha (1 + r)) for 2.5 cycles of latency. `tests/test_logic.py` simulates the
loop, confirms that its decay equals that root and that the formula returns K, and shows that the area
gives K at 1.5 and 2.5 cycles alike. The area is used because it is exact with any latency and needs no
logarithm, and because the decay of a handful of integer codes is poorly resolved.

The model loop has no noise, and at gain 1 its phase stopped as soon as it entered the code of the new
setpoint, one code short of the step, which read K 11 % high at K = 0.025. During the calibration the
integrator therefore carries a square wave of +-16 LSB, 16 cycles a period, which keeps the phase
moving over a few codes. It sums to zero over every window and adds nothing to the area.

The tracking gains scale with 1 / K, so they are plain products of A:

    alpha = 1.2 x 0.05 / K = 0.0009375 A,    rho = 0.0125 x 0.05 / K = A / 102400

Each is rounded to {shift, 4-bit mantissa} from the four bits at and below its leading one. For
example, at K = 0.05 every step leaves an area of 160, A = 1280, K_ESTIMATE = 131072 / 1280 = 102
(0.0498), alpha = 1.2 is stored as 10/8 (0x3a) and rho = 0.0125 as 13/1024 (0xad). At K = 0.025
alpha = 2.4 falls between 9/4 and 10/4, so the 4-bit mantissa leaves K alpha within about 5 % of 0.06.

The calibration fails (STATUS.cal_fail, state FAIL) on any code at +-64 during the windows, and on an
area outside 534 to 3200, which is K outside 0.12 to 0.02. The DCO is then left at safe codes, the coarse
code the band search found and fine 128, which is within one band step and one count of the target,
and the loop stays open until a restart.

### Coarse steps and drift tracking

The step of a coarse boundary is the change of the integrator when coarse moves by one. In STEP_CAL
drift_track averages the integrator over 256 cycles, moves coarse up by one while it adds the present
estimate of that step to the integrator, waits 256 cycles for the loop to settle, and averages again.
The difference of the averages is the step, resolved to 1/16 LSB, and the register shows it to 0.5 LSB.
It then moves back by the measured step and does the same for the boundary below. A move that would take
the integrator beyond 96 LSB from mid fine is skipped and that boundary keeps its estimate. During the
moves the loop runs on acquire gains (alpha0 2 and 1/32), so a step that is 40 LSB off its estimate
leaves a type-I error of about 20 codes rather than a slip.

In TRACK and in lock, a fine code below 64 (a quarter of its span) moves coarse down by one and takes
the lower boundary's step off the integrator, and a fine code above 192 moves coarse up and adds the
upper step, so fine jumps back by the step. The integrator adjust and the coarse move act on the same
edge, because the filter puts an adjust into the fine code on the edge it is presented. The boundary
just crossed becomes the other neighbour of the new band, and the new far boundary takes the step just
crossed as its estimate, which suits a bank whose steps change little from one boundary to the next. A
single odd boundary beyond the two that were calibrated is crossed with that error. After each move
drift_track waits 64 cycles, averages the integrator over 128, and corrects the crossed boundary's step
by the residue against the value it expected.

### Second accumulator

A type-II loop follows a frequency ramp with a standing phase lag of a / (K rho), where a is the ramp in
TDC steps a cycle squared and K rho is about 6.1e-4 after the calibration. At ff the DCO drifts by 71
ppm/K below 27 C, and in the model bench's -40 to 125 C ramp in 50 us the loop lagged by about 22 ps
(2.5 steps) for most of the first 20 us, with a worst error of 24.4 ps against the 20 ps limit.

So in TRACK and in lock, drift_track keeps a second accumulator, the drift rate R in fine LSB a cycle
with 16 fractional bits. Every update adds 2^-15 e to it (the raw error, not the IIR output), and the
filter adds R to the integrator at every update on which the integrator runs. The loop is then type-III
in tracking:

    y[n] = alpha x[n] + rho sum x + 2^-15 sum sum e

The gain rho2 = 2^-15 (3.1e-5) is a plain shift. It is fixed rather than scaled with rho, so K rho2
grows with K, and the corner that drifts most (ff, K about 0.08) gets the most help. R saturates at
+-2 LSB a cycle, far beyond any drift, and it freezes while fine sits on a rail. It is cleared on the
edge after the loop leaves tracking, that is on hold, loss of lock and restart, because a rate learnt
before would push the loop away as soon as it comes back. In the other states the integrator does not
run on R, so the one edge of delay has no effect.

The price is peaking. The loop response of model/noise_budget.py, which takes R through RAMP_SHIFT,
gives 1.13 dB at K = 0.05 with alpha 0x3a and rho 0xad against 1.00 dB without R, and 1.30 dB against
1.05 dB at the ff point of the model bench (K 0.081, alpha 0x4c, rho 0xa8). The IIR legal list was
computed without R. With R and 2.5 cycles of latency, two of its settings, 0x09 (one stage at 2^-1 and
one at 2^-2) and 0x55 (four at 2^-1), reach 1.51 dB at 0.85 times K = 0.05, so the list has to be
computed again with R before an IIR setting is used in tracking. IIR 0x00, the reset value that every
bench uses, stays at 1.29 dB or below over the same spread.

The model bench (signoff sim, one run a corner) gave a ramp error of 18.8 ps at ff, down from 24.4 ps.
At tt, where the DCO's drift turns over at 27 C, the rate learnt on the way up overshoots once the
slope reverses, and the ramp error rose from 8.4 to 18.8 ps. Both are within the 20 ps limit with
little to spare. The model note gives every row at tt, ss and ff before and after.

## Lock detector

Lock is asserted after 64 consecutive cycles with |e| <= 2 and stays asserted until a loss. A loss is 8
consecutive codes at -64 or +64, or one slip, which is a jump between -64 and +64 from one cycle to the
next. The detector runs in ACQUIRE, STEP_CAL and TRACK. A loss while locked sets the sticky loss bit in
STATUS.

## Registers

The bus is written on REF falling when reg_we is high. Read data is combinational from reg_addr, and
unmapped addresses read 0. Gains are {shift, mantissa}, value m 2^-s. Coarse steps are in fine LSB with
one fractional bit (120 reads as 60.0 LSB, 12 MHz at 200 kHz a LSB).

| addr | name | bits | reset | access and notes |
|---|---|---|---|---|
| 0x00 | CTRL | 0 enable, 1 div2_sel, 2 hold, 3 restart, 4 use_presets | 0x11 | read/write; restart clears itself and reads 0 |
| 0x01 | STATUS | 0 lock, 1 sticky loss, 2 cal_fail, 7:4 state | 0x00 | read; writing 1 to bit 1 clears the sticky loss |
| 0x02 | PRESET_COARSE | 5:0 | 32 | read/write |
| 0x03 | PRESET_FINE | 7:0 | 128 | read/write |
| 0x04 | ALPHA0 | 7:4 shift, 3:0 mantissa | 0x02 | read/write; mantissa 0 refused |
| 0x05 | ALPHA | 7:4 shift, 3:0 mantissa | 0x3a | read/write; tracking gain after presets; mantissa 0 refused |
| 0x06 | RHO | 7:4 shift, 3:0 mantissa | 0xad | read/write; tracking gain after presets |
| 0x07 | IIR | 2 bits a stage, stage 1 in 1:0 | 0x00 | read/write; settings outside the legal list refused |
| 0x08 | SETPOINT | 5:0, TDC steps | 30 | read/write; values outside 4..59 refused |
| 0x09 | SECL | 4:0 | parameter SECL_DEFAULT (22) | read/write; written only in idle and to a legal pair |
| 0x0a | SECH | 4:0 | parameter SECH_DEFAULT (24) | read/write; written only in idle and to a legal pair |
| 0x0b | COARSE | 5:0 | - | read; code driven to the DCO |
| 0x0c | FINE | 7:0 | - | read; code driven to the DCO |
| 0x0d | PRESET_STEP_UP | 7:0, LSB/2 | 120 | read/write; step of the boundary above the preset band |
| 0x0e | PRESET_STEP_DOWN | 7:0, LSB/2 | 120 | read/write; step of the boundary below |
| 0x0f | STEP_UP | 7:0, LSB/2 | 120 | read; step in use for the boundary above the present band |
| 0x10 | STEP_DOWN | 7:0, LSB/2 | 120 | read; step in use for the boundary below |
| 0x11 | CAL_ALPHA | 7:4 shift, 3:0 mantissa | 0x3a | read; alpha from the last gain calibration |
| 0x12 | CAL_RHO | 7:4 shift, 3:0 mantissa | 0xad | read; rho from the last gain calibration |
| 0x13 | K_ESTIMATE | 7:0, K x 2048 | 0 | read; 255 for K above 0.1245 |
| 0x14 | TDC_K | 4:0 | 13 at the default sections | read; decoder's TDC steps per L event for the present sections |
| 0x15 | TDC_ODD | 3:0 | 3 at the default sections | read; decoder's correction on odd diagonals for the present sections |

The setpoint of 30 steps is about 285 ps at tt, where a step is about 9.3 ps. It sits inside the TDC's
third diagonal (codes 26 to 38 at 22/24), clear of the wide code at the start of a diagonal (TDC note),
and the gain calibration's step of 8 codes upwards stays inside the same diagonal. SECL_DEFAULT and SECH_DEFAULT are parameters
of farlock_logic and pll_core. Because enable and use_presets are set at reset, the loop starts from the
preset registers 10 cycles after reset is released. A harness that writes its own presets later should
write them and then CTRL = 0x19 (enable, use_presets and restart). A cold start is CTRL = 0x09.

### TDC sections

SECL and SECH set the section codes of the slow ring L and the fast ring H. The ring ratio
k = tau_L / D depends mainly on SECH - SECL, and the decoder needs a K of at least the largest k,
or the code falls at a change of diagonal. tdc_constants therefore gives K and the odd correction
from the difference, and the decoder takes them straight from the section registers, so a section
write changes the code scale at once. TDC_K and TDC_ODD read back the values in use. The values come
from the rings measured by the tdc bench at nine pairs and three corners, with three sigma or more of
mismatch on k added (about 7 % of k a sigma in the eight mismatch samples at ss; the TDC note has the
measurements).

| SECH - SECL | K (TDC_K) | odd correction (TDC_ODD) |
|---|---|---|
| 1 | 17 | 5 |
| 2 | 13, or 14 from SECL 27 | 3, or 4 from SECL 24 |
| 3 | 12 | 3 |
| 4 | 11 | 3 |

A pair is legal when SECL is at least 16 and SECH lies 1 to 4 above it. A write to SECL or SECH is
accepted only while enable is low and the sequencer is in IDLE, and only when the pair it leaves is
legal with no bit set above bit 4. Every other section write is refused, and the register keeps and
reads back its old value. Writes are refused while the loop runs because a new pair moves D by up to
about 1.3 times and the loop gain with it, and nothing would calibrate the gain again. SECL at or above
SECH is refused because H would never catch L, so every conversion would read +64.

Because each write must leave a legal pair, a large move is made in steps, with SECL written first on
the way down and SECH first on the way up. For example, 22/24 reaches 16/19 through 20/24, 20/21,
17/21, 17/18 and 16/18. The sequence is CTRL = 0x10 (enable low), a wait until STATUS reads IDLE, the
section writes, and then a start. A start from the presets keeps ALPHA and RHO, which were chosen for
the old step, so after a change of sections a cold start (CTRL = 0x09) is the safe choice, because its
gain calibration measures the loop gain again.

## Testbench

`tests/logic/tb_pll_core.sv` closes the loop around `tests/logic/loop_model.sv`, a behavioural DCO,
divider and TDC. The DCO frequency comes from a table of 64 bands (12 MHz a step unless a case changes a
band), the fine gain in kHz a LSB, and a drift of -40 ppm/K with a temperature that the testbench sets.
The model integrates the DIV-to-REF interval exactly between code changes, wraps it to the nearest DIV
edge, quantises it with the TDC step D (8 ps unless set), and presents the code on REF falling as
farlock_logic does. K = T_ref K_f / (f0 D), so K x0.5 and x2 are set as 160 kHz with 12.8 ps and 250
kHz with 5 ps. DIV is a clock at the DCO frequency divided by 32 for the counter, and REF can be
stopped.

`tests/logic/tb_reset.sv` holds farlock_logic in reset with unknown TDC inputs and a running DIV, and
counts unknown output bits during and after reset. `tests/logic/run_logic.py` builds and runs both in
Icarus (`iverilog -g2012`) and prints `failures` and `reset_x`. It fails when the decoder or any logic
source is missing. Checks that fail today are listed in `tests/logic/known_misses.txt` (none at
present). With the section checks the bench has 109 checks, and run_logic.py passes all of them
with reset_x = 0. The reset test also reads SECL, SECH, TDC_K and TDC_ODD back during and after reset. Through signoff sim the bench and the reset test take
214 s of CPU time with the Booth-row filter, against 53 s with the filter before it, so most of the time
now goes into simulating the filter's operand trees.

| check | requirement | result |
|---|---|---|
| register defaults, read-back, refused writes (IIR 0xff, setpoint 0, alpha mantissa 0) | exact | pass |
| section writes while locked and in hold | refused; SECL, SECH, TDC_K and TDC_ODD keep their values, the loop stays locked | pass |
| section writes in idle: SECH equal to or below SECL, SECL equal to or above SECH, five apart, SECL 15, bits above bit 4 | refused, old values read back | pass |
| legal section writes in idle, 22/24 down to 16/17 and on to 16/19 | accepted; TDC_K and TDC_ODD, and the decoder's inputs, follow tdc_constants | pass |
| start on 16/19 | lock, \|e\| <= 2 over 64 cycles | pass (328 cycles) |
| presets and restart | coarse, fine and FINE take the written presets | pass |
| settling from presets at K = 0.05, 0.025 and 0.10, and at 0.05 with IIR 0x09 | exactly 64 type-I updates, lock within 192 cycles, \|e\| <= 2 over the last 32, gear step within 1 LSB | pass (lock at cycles 74, 82, 71 and 98) |
| second accumulator (code forced to e = +2 in tracking) | the rate gains exactly 32 (2^-16 LSB a cycle) over 8 cycles | pass |
| hold | coarse, fine and integrator frozen while the phase moves 40 ps, the rate cleared; release into ACQUIRE and lock | pass |
| loss of lock | 8 codes at +64 drop lock, return to ACQUIRE, set the sticky bit, clear the rate | pass |
| restart in tracking | the rate cleared, lock again from the presets | pass |
| slip | one jump from -64 to +64 drops lock | pass |
| DIV 1 ns early | reads -64, then lock at the setpoint (interval within 23 to 28 steps) | pass (205.5 ps after 300 cycles) |
| latency (open loop) | codes change 20 ns after the REF rising edge they answer | pass (20.000 ns) |
| code convention (open loop) | e = +8 for 8 cycles in type-I gives fine 112 and moves the phase 6.4 +- 1 codes earlier at K = 0.05 | pass (-6.395) |
| gear shift, IIR 0x00 and 0x09 (open loop, e = +8) | fine within 1 LSB of 112 for eight cycles after the shift | pass |
| IIR step response (open loop, stages at 2^-1 and 2^-2) | within 1 LSB of two one-pole stages | pass |
| stuck code | code at +64 for 1000 cycles rails fine; fine leaves the rail within 4 cycles of an error of -10 | pass (3 cycles) |
| presets with gains and steps | tracking on ALPHA and RHO, steps from the presets, no BAND, GAIN_CAL or STEP_CAL, lock | pass |
| presets ten bands off (coarse 32, target in band 22) | the acquire timeout starts the band search and the calibrations, lock at coarse 21 or 22 within +-2 LSB | pass (12592 cycles) |
| 16 cold starts: DIV phases -4 to +3.5 ns, K x0.5 and x2, band offset and residue -12 to +12 MHz | band search within one step and one count, no cal_fail, K within 10 %, K alpha within 20 % of 0.06, lock within +-2 LSB | pass (K -0.4 to +1.6 %) |
| calibration at K = 0.05 | CAL_ALPHA 0x3a, CAL_RHO 0xad | pass |
| coarse step 40 LSB off nominal (100 LSB) | measured within 1 LSB; handover in a warm-up keeps \|e\| <= 2 for 64 cycles | pass (100.0 LSB, 1 LSB) |
| step refinement (preset step 104 LSB for a 100 LSB boundary, crossed in a warm-up) | step of the crossed boundary within 1 LSB of 100 after the move | pass (100.0 LSB) |
| hold at -40 C, warm to 125 C, release | relock through the acquire timeout and band search, \|e\| <= 2 | pass (12584 cycles) |
| REF stopped 20 us while the temperature rises 30 K | lock again, \|e\| <= 2 | pass (689 cycles) |
| calibration that cannot succeed (K = 0.015) | cal_fail, state FAIL, coarse at the band found, fine 128 | pass |
| reset test | no unknown output bit, tdc_rstb low in reset and high after | pass (reset_x = 0) |

`tests/test_logic.py` runs the bench and requires exactly the listed misses, checks that a missing
decoder fails the run, synthesises farlock_logic in Yosys with a check for latches, and checks the
calibration arithmetic against a simulated loop as described above. It also applies each deliberate-bug
patch in `tests/cases/logic/` to a copy of the logic and requires the bench to catch it, unless the patch
is listed in `tests/cases/logic/missed.txt` with its reason, in which case it requires the miss.

| patch | slip | caught by |
|---|---|---|
| filter_sign | phase error as setpoint - code, in the error output and in the code and setpoint rows of every sum | 36 checks (also the sign-off fault of logic_bench) |
| no_gear_transfer | a new proportional gain acts at once and the integrator takes nothing | both open-loop gear shifts and the IIR 0x09 settling run |
| no_slip | no slip detection | the slip check |
| ramp_kept | the second accumulator freezes instead of clearing when the loop leaves tracking | the hold, loss and restart clears |
| ramp_sign | the second accumulator takes -e | the rate check, both warm-up handovers and the REF stop |
| ramp_double | the second accumulator takes 2^-14 e | the rate check |
| sections_anytime | a legal section pair is taken while the loop runs | the write-while-locked and hold checks |
| sections_unchecked | a section write in idle is taken without the legality check | the idle refusal checks |
| clamp_4096 | integrator clamp at +-4096 LSB | missed: the integrator holds while fine sits on the rail it is pushed towards, so integration alone never passes the fine range and the clamp is not reached |

## Synthesis and timing

farlock_logic synthesises in Yosys (`read_slang`, then `synth -top farlock_logic`) without latches. The
Yosys `read_verilog -sv` front end reads every file of this block but not `tdc_decode.sv`, which uses
`return` in functions. Timing at the slow corner is the open issue of this block. The estimate below was
made on the earlier look-ahead filter with 1.5 cycles of latency, before the code pipeline register and
the calibration blocks were added, and it has not been repeated since. It maps
the logic with Yosys and ABC to the kit's slow library (1.08 V, 125 C), then places it with OpenROAD
(global placement only, not timing-driven), buffers it and repairs setup, with ideal clocks and a stand-in
decoder that costs no time. It is an estimate from the synthesised netlist, not a signed-off flow result.

| filter version | worst register-to-register path | cell area |
|---|---|---|
| cascade (first version) | 22.0 ns | 55 000 um2 |
| look-ahead | 11.3 ns | 244 000 um2 |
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
earlier, or a different latency. The code pipeline register is that change of latency, and it gives the
decoder and the filter a cycle each.

## Design notes

- The first filter was the plain cascade. Its path from the captured code through four stages, three
  multipliers, the integrator clamp, rounding and the fine clamp came to 22 ns at the slow corner. The
  filter was rewritten in look-ahead form with registered coefficients, which halved the path but did
  not close it (see above).
- The mode decode (type-I, gear shift, type-II) first selected the coefficients in the same cycle and
  sat on the worst path. pll_core now presents the settings of the next update one cycle ahead, from
  the sequencer's next state, and the filter registers them.
- The look-ahead filter's shift amounts were first computed from the IIR register in the same cycle,
  which put the settings on the critical path. They are now registered with the coefficients.
- The reset test first counted 33 unknown outputs, because rst_n started at 0 with no edge, so the
  asynchronous reset never fired before the first clock. The testbench now starts rst_n unknown and
  asserts it before any clock edge, as a power-on reset does. The design needed no change.
- Icarus rejects variable indices into multi-dimensional packed arrays inside procedural loops, and the
  Yosys front end rejects `return` in a function. Generate loops and assignment to the function name are
  used instead.
- The first gain calibration fitted nothing and read K from the error area alone, and it read K 11 %
  high at K = 0.025 in every cold start. The noiseless loop stopped one code short of each step. The
  dither on the integrator during the calibration fixed it (K within 1.6 % at K x0.5 and x2).
- With a displaced coarse code and fine on its rail, a coarse-step measurement lost lock and left the
  loop in the wrong band. Moves that would take the integrator beyond 96 LSB are now skipped.
- The model bench's ramp run at ff first missed its 20 ps limit with 24.4 ps. The type-II loop lags
  a frequency ramp by a / (K rho), and at ff the DCO drifts by 71 ppm/K below 27 C, which left a lag of
  about 22 ps (2.5 steps) from 5 to 20 us into the ramp. drift_track now keeps the second accumulator
  described above, and the same run gave 18.8 ps. Its worst point moved to 1 us after the start of the
  ramp, before R has built up, so more help would need a faster R and more peaking.
- Drift tracking first moved coarse whenever fine crossed a quarter of its span, also while the loop
  was slipping after a release from hold, and it pulled the loop back without the band search. It now
  moves coarse only in lock, and a loop that cannot lock reaches the band search through the timeout.
