# Output path

The output path takes the DCO tank (TP TN) to the clock output pins (OUTP OUTN) at either 4.0 GHz or
2.0 GHz. The full-rate signal is AC-coupled from the tank into one pair of out_mux and re-biased to VCM
like every CML clock input, because the tank sits near VDD/2. The half-rate signal comes from a third
cml_div2 on the same tank taps. SEL picks one of the two pairs, and cml_buf drives the 0.25 pF line
load on each side. Every tail mirrors NBIAS from bias_beta (a 20 uA diode of 2 um by 0.26 um). At tt
the buffer takes 6.8 mA, the mux 2.6 mA and the half-rate divider about 1.5 mA.

| port | direction | description |
|---|---|---|
| TP, TN | in | DCO tank, common mode near VDD/2, about 0.8 V differential peak |
| SEL | in | mode bit from a kit logic cell, low for 4.0 GHz, high for 2.0 GHz |
| OUTP, OUTN | out | CML clock into 0.25 pF per side |
| NBIAS, VCM | in | tail bias and input common mode from bias_beta |
| VDD, VSS | supply | 1.2 V |

## How it works

out_mux is two differential pairs on shared 220 ohm loads, each on its own tail. The idle pair is cut
off by a series switch between its sources and its tail, and both tail gates stay on NBIAS. The switch
is 20 um wide and drops about 10 mV. A small PMOS holds the idle pair's source node at VDD, so that
node never floats. The mux swings about 0.48 V per side at 4.0 GHz around 0.92 V, which steers the
buffer fully.

The half-rate divider has no power-down, so it keeps toggling in full-rate mode. Through the idle pair's
gate-drain capacitance its 2.0 GHz reached the output 35 dB below the carrier, which would move every
other 4.0 GHz edge by up to 0.7 ps (estimated from the tone ratio). Two dummy devices cancel that
charge. Each has its gate on one half-rate input and its source and drain on the opposite output, so its
two overlaps equal the C_GD of one pair device. This brought the subharmonic to -60 dBc. We did not
neutralise the full-rate pair. In half-rate mode the 4.0 GHz feed-through sits about 27 dB below the
output, but it lands at the same phase on every 2.0 GHz rising edge, so it only shifts the duty cycle.
Dummies on that side as well cost 0.02 V of full-rate swing at tt (0.65 V against 0.67 V), because they
load the mux output node.

cml_buf is one pair on 130 ohm loads with a 6.8 mA tail. The output RC (130 ohm with about 0.3 pF)
is close to 40 ps, and the mux node is not much faster, so at 4.0 GHz the output does not reach its
full steered levels. The full-rate swing is about 10 % below the half-rate swing for that reason.

The tank taps carry 30 fF of estimated wire each, plus two 150 fF coupling capacitors and the half-rate
divider's coupling. That load belongs to the tank budget.

## Results

Schematic, `signoff sim` with the output bench (benches/output.sp), one run a corner, CPU time of the
whole run.

| corner | swing_4g_v | swing_2g_v | f_out_4g_ghz | f_out_2g_ghz | power_mw | power_2g_mw | subharmonic_4g_dbc | CPU |
|---|---|---|---|---|---|---|---|---|
| tt | 0.667 | 0.737 | 4.000 | 2.000 | 12.96 | 12.77 | -60.1 | 10 s |
| ss | 0.543 | 0.567 | 4.000 | 2.000 | 10.83 | 10.63 | -61.3 | 13 s |
| ff | 0.729 | 0.813 | 4.000 | 2.000 | 15.25 | 15.31 | -57.3 | 13 s |

The power budget of 15 mW holds at tt. At ff (1.26 V, -40 C) the output path takes 15.3 mW.

Swing is the smallest single-ended peak-to-peak value of any whole output period, worse side, in the
window of each mode. Frequency comes from the rising zero crossings of OUTP - OUTN, and the run fails
if a period strays more than 10 % from the mean (a missing or extra edge). power_mw is the output
path's supply in full-rate mode. subharmonic_4g_dbc is the 2.0 GHz amplitude of OUTP - OUTN over the
4.0 GHz amplitude, in full-rate mode. A mode change moves NBIAS by less than 1.5 %.

The bench drives the tank taps with a sine on each side behind 150 ohm. The tank node then settles
near 0.73 V peak-to-peak per side with the output path's load. SEL rises at 6 ns. The windows are
3 to 6 ns and 10 to 16 ns, which leaves 4 ns for the half-rate path to take over.

With the same deck edited by hand to a 4.6 GHz drive at ss, the half-rate path still divides (2.300
GHz), and the swing is 0.487 V at full rate and 0.505 V at half rate. The 0.5 V figure is therefore
not met at 4.6 GHz and ss.

## Design failures

| failure | cause | fix |
|---|---|---|
| buffer tail at 0.13 V, output swing 0.54 V | a 24 um input pair needed about 0.75 V of V_GS on the mux common mode | 48 um input pair |
| NBIAS still 7 % low 3 to 6 ns after a mode change | the idle tail gate was grounded, and its 0.4 pF was recharged from the shared NBIAS line | series select switch under each pair, tail gates left on NBIAS |
| swing 0.53 V at ss | the 115 ohm load left too little margin with the ss tail current | 130 ohm load |
| full-rate swing fell from 0.67 V to 0.62 V at tt | a 60 um buffer pair with a 220 ohm mux load, tried for tail headroom at ss, slowed the mux node | back to 48 um |
| no gain at ss from a 10 % larger buffer tail | the buffer tail V_DS fell to 0.13 V, so the extra width bought no current | kept 280 x |
| 2.0 GHz at -35 dBc in full-rate mode | C_GD of the idle half-rate pair, fed by the running divider (holding the idle tail at VDD changed nothing) | cross-coupled dummies on the half-rate inputs |
| full-rate swing 0.50 V at ss after neutralising both pairs with 32 um and 24 um pairs | every added device loads the mux output node, which sets the 4.0 GHz swing | 24 um and 16 um pairs, dummies on the half-rate side only |

## Open points

The swing at ss has about 8 % margin. There the half-rate pair's tail sits at 0.08 V of V_DS, in
triode, and the buffer tail at 0.15 V, so any further load on the mux node shows up first at ss.
Output duty cycle and added jitter are not measured.
