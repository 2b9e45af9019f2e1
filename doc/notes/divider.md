# Divider and bias

The divider takes the DCO tank (TP, TN) at 4.0 GHz down to DIV at 125 MHz, the clock the TDC compares
with REF. Two static CML divide-by-two stages take 4 GHz to 2 GHz and 1 GHz, a CML-to-CMOS converter
makes a rail-to-rail 1 GHz clock, and three TSPC toggle flip-flops finish the division. A divide-by-2^n
chain has no illegal state, so there is no reset and it counts 32 from any start. The beta-multiplier
bias sets every CML tail current and the common mode of the AC-coupled CML inputs, and it also supplies
the PTAT voltage for the DCO's temperature varactor.

| cell | file | ports |
|---|---|---|
| cml_div2 | circuits/cml_div2.sp | IP IN QP QN QBP QBN NBIAS VCM VDD VSS |
| cml2cmos | circuits/cml2cmos.sp | IP IN O VDD VSS |
| tspc_div2 | circuits/tspc_div2.sp | CK Q QB VDD VSS |
| bias_beta | circuits/bias_beta.sp | VDD VSS PD NBIAS VCM PTAT |
| divider (parent) | circuits/levels/divider.sp | TP TN DIV NBIAS VCM VDD VSS |

## Bias

The core is a constant-gm beta multiplier. A 2 um / 0.26 um NMOS diode (NBIAS) faces a four times wider
copy with a 5.7 kOhm rppd in its source, and a PMOS mirror with 0.5 um channels closes the loop. The
current is about 19 uA a branch at tt. Because the loop sets gm rather than current, the CML tails keep
their swing and speed across corners better than with a fixed current.

NBIAS is a gate voltage. A tail built from 5 um fingers at L = 0.26 um carries about 53 uA a finger at
0.3 V of V_DS (52 uA at ss, 56 uA at ff). Use 5 um fingers for new tails: a single 1 um device carries
only 7.8 uA because of the narrow-width effect, so the ratio is not simply W.

VCM is a replica of the CML clock pair. A 20 uA copy flows through a 0.7 um NMOS diode, at the clock
pair's current density at the crossover, stacked on a 12 kOhm rppd. VCM therefore sits one clock-pair
Vgs above about 0.22 V, and that 0.22 V is what the tail keeps as V_DS at the clock crossover, at every
corner. PTAT is another 20 uA copy into 24 kOhm. Since the current rises as the mobility falls, PTAT
rises by about 1.0 mV/K (0.41 V at -40 C, 0.47 V at 27 C, 0.58 V at 125 C, tt process). VCM, PTAT and
NBIAS each carry a cap_cmim to VSS (0.5 pF, 1 pF, 1 pF) because they are long, shared or noise-critical.

The start-up pulls a node high through a 0.3 um / 10 um PMOS whenever NBIAS is low, and that node turns
on an NMOS that drives current from the PMOS diode into NBIAS. Once the core runs, NBIAS pulls the node
back to ground. PD high clamps NBIAS to ground, pulls the PMOS gates to VDD and holds the start-up off,
which leaves a few nA of leakage.

| output | tt | ss | ff |
|---|---|---|---|
| NBIAS (V) | 0.459 | 0.469 | 0.440 |
| VCM (V) | 0.887 | 0.917 | 0.854 |
| PTAT (V) | 0.472 | 0.535 | 0.444 |
| power (mW) | 0.092 | 0.087 | 0.102 |

## CML divide-by-two

Each latch has a 70 um tail (14 fingers of 5 um, about 0.72 mA), a 12 um clock pair, a 12 um track pair,
a 24 um hold pair and 600 Ohm rppd loads, for 0.43 V of swing a side. The clock inputs are AC-coupled
through 150 fF cap_cmim and re-biased to VCM through 10 kOhm, because the tank sits near VDD/2 and a
clock pair stacked on a tail needs about 0.7 V or more. QP/QN come from the slave latch and QBP/QBN from
the master, a quarter of an output cycle earlier. The divider chain uses QP/QN only.

Seen from the tank, one cml_div2 input loads each side with about 34 fF in parallel with 13 kOhm
(small-signal, tt, 3.5 to 4.6 GHz). The tank carries two instances (this divider and the 2 GHz output
mode), and the cap_cmim bottom plates come on top once the cell is drawn.

The first two stages still divide with 0.2 V differential peak at the input at tt (3.5 and 4.6 GHz),
and with 0.3 V at ss (4.6 GHz) and ff (3.5 GHz), so the 0.8 V the DCO delivers leaves a wide margin.
The lowest tail V_DS is at the clock crossover, where both clock devices share the current at VCM. It
is smallest with slow devices at -40 C and 1.14 V, in the 2 GHz stage, whose clock is the first stage's
near-square output (0.169 V with wcs passives, 0.167 V with bcs), and largest at ff and 125 C (0.268 V).

## CML to CMOS and TSPC

The converter AC-couples each side into a self-biased inverter (feedback through 120 kOhm of rhigh), so
each inverter sits at its own trip point and the duty cycle does not depend on the CML common mode. A
second inverter per side restores full rail, and a pair of weak cross-coupled inverters makes the two
sides cross at mid-rail. The output inverter drives the first TSPC clock, and a matching dummy loads the
other side. It draws about 0.16 mW at tt.

The switching devices in these two cells use the minimum length, because the same TSPC cell serves
the 1 GHz first stage, and only the CML tails and the bias run at twice the minimum.

Each TSPC stage is the nine-transistor positive-edge flip-flop with its output fed back to its input,
followed by two inverters for Q and QB. The first stage runs at 1 GHz and draws 35 uW. The output hold
node is dynamic for half a clock cycle, which is at most 1 ns here.

## Testbenches

The divider testbench drives TP and TN from two sine sources through 100 Ohm each, centred at VDD/2 with
0.8 V differential peak, with bias_beta supplying NBIAS and VCM and a kit flip-flop (sg13g2_dfrbpq_1)
clocked by DIV as the TDC input. It runs the chain at 4.0, 4.6 and 3.5 GHz and writes the tank, DIV and
the 1 GHz CMOS clock to files. The divider rows carry both ends of the temperature range, so signoff runs
the deck at -40 C and at 125 C at each corner and every row must hold in both runs.

benches/div_edges.py takes the DIV cycles after the first 10 ns and needs at least four of them. It
divides the length of each DIV cycle by the tank period (from the tank's rising zero crossings) and rounds
to a whole count. A cycle more than a quarter of a tank period away from a whole count reads as the count
farther from 32. The reported div_ratio is the count of the cycle farthest from 32, so a single odd cycle
shows. A missing or short file, a flat DIV, a tank period that moves by more than 10 % or a cycle with two
falling edges stops the script with a non-zero exit.

At -40 C the chain's operating point does not converge on its own, because the TSPC dynamic nodes hold
only leakage and the converter's self-biased inverters sit at mid-rail. The deck therefore puts 1 Gohm
from every node to ground (`rshunt`). That moves a TSPC node by about 1 mV in 2 ns and takes 1.2 nA from
VCM, against 20 uA in the replica.

The bias testbench ramps the supply through 0.5 Ohm in 10 ns and in 100 us, and releases PD after
200 ns with the supply up. start_ok is 1 when all three starts land within 5 mV of the full-supply
operating point on NBIAS and PTAT, that operating point carries current, and PD held NBIAS below 50 mV.
Three cml_div2 instances and an rfmode MOS varactor load the outputs. With the start-up transistor
removed, the 10 ns ramp and the PD release both stay at zero current and start_ok reads 0.

| figure | tt -40 C | tt 125 C | ss -40 C | ss 125 C | ff -40 C | ff 125 C |
|---|---|---|---|---|---|---|
| div_ratio | 32 | 32 | 32 | 32 | 32 | 32 |
| fmax_ok (4.6 and 3.5 GHz) | 1 | 1 | 1 | 1 | 1 | 1 |
| tail_vds_min_v | 0.189 | 0.236 | 0.169 | 0.199 | 0.205 | 0.268 |
| duty_pct | 50.58 | 49.98 | 50.90 | 50.07 | 50.22 | 49.95 |
| power_mw (divider chain) | 3.25 | 4.38 | 2.52 | 3.35 | 4.14 | 5.62 |

These are from `signoff sim signoff/farlocksynth.toml divider --corner tt,ss,ff`, schematic with junction
areas and estimated wire loads (0.2 fF/um). ss at -40 C is the same corner as the ss_cold crossing (slow
devices, 1.14 V, wcs passives). A divider run takes about 100 s of CPU, so a corner takes about 3.3 CPU
minutes.

The chain's power is highest at ff and 125 C. There a separate deck with each part on its own supply
(4.0 GHz only, not kept as a bench) gave 2.67 mW and 2.64 mW for the two CML stages, 0.24 mW for the
converter and 86 uW for the three TSPC stages, so each cell stays inside its budget (3 mW for a cml_div2,
1 mW for the converter). At tt and 27 C the same split is 1.74 mW, 1.69 mW, 0.17 mW and 74 uW.

The DCO bench loads the tank with two cml_div2 instances. In `signoff sim signoff/farlocksynth.toml dco
--corner tt,ss,ff` (runs at the corner temperature and at -40 C and 125 C) every DCO row was met. Its
divider figures:

| dco bench | tt 27 C | tt -40 C | tt 125 C | ss -40 C | ss 125 C | ff -40 C | ff 125 C |
|---|---|---|---|---|---|---|---|
| div2_ok | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| tail_vds_min_v | 0.216 | 0.198 | 0.241 | 0.173 | 0.202 | 0.220 | 0.277 |

The bias figures come from the bias bench at the corner temperature, from before this change (the
bias cell and its bench did not change):

| bias bench | tt | ss | ff |
|---|---|---|---|
| start_ok | 1 | 1 | 1 |
| power_mw | 0.092 | 0.087 | 0.102 |

## Design failures

- The first CML latch with 6 um track and hold pairs and 500 Ohm loads toggled with only 0.18 V of
  swing. The pairs needed about 0.35 V to steer fully at their overdrive. We doubled the pairs and moved
  the loads to 600 Ohm.
- With 12 um hold pairs the second stage, driven at 2 GHz, settled into a balanced state and never
  toggled, while the first stage worked. The hold pair's gain at the balanced point was too close to
  one for the slow sine clock. Doubling the hold pair to 24 um fixed it at every corner.
- A perfectly symmetric netlist can sit in the balanced state forever in simulation, because nothing
  breaks the symmetry. One slave load is 1 % long, which adds about 4 mV of offset and lets every
  instance start without an initial condition.
- The bias bench's first operating point read zero current. A PWL supply gives 0 V to `op`, so the
  reference point was taken with the supply off. The supply source now has a DC value of VDD for `op`.
- At ss, -40 C and 1.14 V the divider bench read 33 DCO cycles in one DIV cycle at 4.0 GHz, and so
  fmax_ok read 0 as well, although the 3.5 and 4.6 GHz runs counted 32. The chain itself divided
  correctly. Every DIV cycle lasted 32.006 to 32.002 tank periods while the bias settled, but there the
  DIV edge sat within 0.1 ps of a tank edge and drifted by about 0.4 ps a cycle, so one tank edge moved
  from one DIV cycle into the next and the edge count read 33. div_edges.py now divides each cycle's
  length by the tank period instead of counting tank edges between DIV edges. The cell sizes did not
  change, and the tail V_DS there is 0.169 V.
- A 1 Tohm node shunt let the operating point converge at ss and -40 C, but stopped it at ff and -40 C.
  Ramping the divider's supply up from zero converges at ss and at ff at -40 C, but it leaves VCM up to 0.19 V high for
  tens of nanoseconds, because the clock pairs' channel charge is pushed into VCM as their sources and
  drains rise. The tails then read 0.196 V at ss and -40 C instead of the settled 0.169 V. A 1 Gohm shunt
  converges at all six corner and temperature pairs and at the four crossings, and the chain then starts
  from its settled bias.
- In ngspice control blocks `>` and `<` inside `let` are redirections. Comparisons use `gt` and `lt`,
  and results that must survive a later `tran` are kept in control variables, since each run starts a
  new plot.

## Not yet covered

Device noise of the divider and the bias has not been simulated, so the 0.12 ps share of the jitter
budget is still an estimate. No mismatch samples have been run, and the cells have no layout yet, so
the cap_cmim bottom plates and the real wiring are not in these figures.
