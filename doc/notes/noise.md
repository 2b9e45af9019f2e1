# Noise budget

The noise budget (`model/noise_budget.py`) estimates the phase noise of the locked loop and its
integrated jitter from 10 kHz to 40 MHz. ngspice has no periodic noise analysis and its devices are
silent in a transient, so every figure here is an estimate from simulated sensitivities and device
noise, never the jitter of a transient. We simulate what only the transistors can tell us (the DCO's
device noise and its sensitivity over the cycle, the noise on the varactor's PTAT line, one kit
inverter at its trip point), add the TDC and fine-code quantisation and an assumed reference floor, and
pass every source through a z-domain model of the loop as the RTL builds it.

## Loop model

The loop makes one update a reference cycle. The phase error e is in TDC steps, the IIR stages turn it
into x, and the PI section gives y = alpha x + I with I += rho x. The TDC word is captured on REF
falling, the decoded code is registered on the next falling edge, and the fine code changes on the
falling edge after that. A code therefore acts 2.5 cycles after the REF rising edge it answers, and the
phase change over one cycle is the mean of the two codes that cover it:

    e[n+1] - e[n] = -K (y[n-2] + y[n-3]) / 2,    K = T_ref K_f / (f0 D)

In type-I this is the characteristic polynomial z^4 - z^3 + (K alpha / 2)(z + 1). The script takes any
latency (a fraction f of a cycle weights the later code by f), and it takes the gains and the IIR
setting as register bytes, so alpha = 0x3a is 1.25 and rho = 0xad is 13/1024 exactly as the RTL has
them. The 12 fractional bits of the datapath are left out, since the look-ahead filter stays within one
fine LSB of the cascade in the logic tests.

Three closed-loop transfers carry the sources to the output phase (G = P F is the open loop, P the
DCO with its delay, F the IIR and PI):

| transfer | carries | shape |
|---|---|---|
| H = G / (1 + G) | reference edge, TDC quantisation, divider and TDC edge jitter | low-pass |
| E = 1 / (1 + G) | DCO phase noise | high-pass |
| Q = -P / (K (1 + G)) | fine-code rounding, per cycle of K_f T_ref / f0 | band-pass |

Bandwidth is the -3 dB frequency of |H| above its peak, and peaking is the largest |H| in dB. A
setting with a closed-loop pole on or outside the unit circle is reported as unstable.

At K = 0.05 the register gains give 1.81 MHz and 1.00 dB at 2.5 cycles, and 1.66 MHz and 0.96 dB at 1.5
cycles. Note that the figures given for 1.5 cycles in the loop logic note (section Filter: 1.54 MHz,
0.92 dB and the old legal IIR list) come out of this script at a latency of 0.5. That model lets the
phase change over a cycle follow the code of the same update, which is one cycle less delay than the
RTL has.

## Sources

| source | model | inputs |
|---|---|---|
| TDC quantisation | white, D^2 / 12 once a reference cycle, through H | D from the tdc bench |
| fine quantisation | rounding of y, 1/12 LSB^2 a cycle, one LSB moving DIV by K_f T_ref / f0 a cycle, through Q | K_f from the dco bench |
| reference | assumed floor of -150 dBc/Hz at 125 MHz, through H, no aliasing | not simulated |
| DCO devices | impulse sensitivity from charge kicks and .noise at 16 bias points of the cycle, through E | simulated here |
| bias | PTAT line noise times the varactor's frequency sensitivity, through E | simulated here |
| divider and TDC | noise of a kit inverter at its trip point over its slope, for 20 stages, white at f_ref, through H | one inverter simulated |

Both quantisation sources are taken as white and uniform. In lock the TDC code dithers over a few
steps with the DCO's own noise, and the fine code moves every cycle, so this is the usual assumption,
but a loop that sat on one code would show tones instead. The estimate therefore leaves out the
deterministic wander of the quantised loop over a few codes, which a noiseless time-domain run of the
shipped logic shows.

The TDC term is set by the width of the codes, D. The model bench passes the noise budget its fitted
line's step, which at K = 13 is the time per code unit tau_L / K (about three quarters of D, since about
one code in four is never output), so its printed jitter_ps (0.81 ps at tt, 1.08 ps at ss) reads low.
With the TDC term at D the model bench gave 0.935 ps at tt and 1.147 ps at ss (signoff sim runs of the
model bench when its fitted step was D, 12.03 and 16.22 ps; the model note, "Ramp with the second
accumulator"), estimates from simulated device noise and sensitivities.

### DCO device noise

The tank state is the DCO bench's preset (coarse 28, fine 128) in the loop bench's tank deck, which
loads the tank with the divider, the output path and the bias. Two transients of that deck run side by
side. One has 20 triangular current pulses of 20 fC (4 ps wide) into TP, about two cycles apart from 5 ns
on. The other has the same source at zero charge, so both runs step through the same time points. The
kicks' position in the cycle steps by the golden ratio, which covers the cycle evenly whatever the
period turns out to be. The shift of the rising zero crossings of v(TP) - v(TN) between the two runs,
read just before a kick and just before the next one, is that kick's phase shift. This gives the
impulse sensitivity Gamma(theta) in rad/C, which a four-harmonic Fourier fit smooths. TN's sensitivity
is TP's half a cycle later. The step fails when the kicks leave a gap of more than 60 degrees in the
cycle, when the fit leaves more than 30 % of the rms, or when the crossings move by more than 5 % of a
cycle. At tt the sensitivity peaks near 3.6e11 rad/C at the zero crossings and is close to zero at the
tank's peaks, which is what an LC tank with about 2.8 pC of swing charge should show.

A second deck holds TP and TN with voltage sources at 16 points of the last cycle of the reference run,
with the DCO, the coil and bias_beta (the divider and output path are left out). At each point it writes
the noise PSD of the current the circuit pushes into TP, into TN, and into both together, so the
correlation of the coil's current is kept, from 1 kHz to 10 GHz. It uses the sparse solver, because
KLU breaks .noise. From these we take:

- the white part, the mean over the cycle of Gamma_P^2 S_P + Gamma_N^2 S_N + 2 Gamma_P Gamma_N S_PN at
  the carrier, with L(f) = mean / (2 (2 pi f)^2);
- the flicker part, from the excess of each node's PSD over its level at 40 MHz, weighted by Gamma and
  averaged with its sign over the cycle (the DC term of the effective sensitivity). This assumes one
  dominant source at each node, and it moves by about 3 dB between runs with 20 and 24 kicks, because
  it rests on a small difference between the rising and falling halves of the cycle.

### Bias

The DCO core has no tail, so the bias reaches the DCO through the PTAT line of the temperature
varactor. A slow change of PTAT moves the varactor charge seen at TP by C_g(theta) dV, which injects
omega0 dC_g/dtheta dV along the cycle, and averaging that with Gamma gives the frequency shift. C_g
comes from an AC source of 0 V DC placed in series with the PTAT line in the same deck. At tt this gives
-29.7 MHz/V. As a check, one pair of transients with +-4 uA into the PTAT line moved PTAT by 185 mV and
the DCO by -4.49 MHz, which is -24 MHz/V for that large step. The noise of the PTAT line comes from the
same deck. It is about 190 nV/sqrt(Hz) at 1 MHz and rises as flicker below that, since the beta
multiplier's mirror noise reaches the line through its 24 kohm output and 1 pF. The 10 kohm and 150 fF
in dco_tc only filter above 100 MHz. This makes the bias the largest DCO-side source in the band. A
PTAT filter with its corner near 10 kHz would remove most of it.

The noise on NBIAS (160 uV rms in the band at tt) reaches the CML divider tails. It is printed but not
turned into divider delay, because the CML delay is set by the load resistors and capacitance to first
order and no delay sensitivity has been simulated.

### Divider and TDC edges

A kit inverter (sg13g2_inv_1 loaded by another) is held at its trip point by an ideal feedback
inductor with its input AC-grounded, and its output noise is integrated from 1 MHz to 1 THz. A second
copy switched by a kit inverter gives the output slope. At tt this is 2.85 mV over 39 V/ns, or 72 fs a
stage. We count 20 stage delays between the tank and the TDC's decision: two CML latches, the converter
and three TSPC stages of about two gates each, and the TDC's start paths and about 200 ps of ring at
the setpoint. Their rms sum (324 fs at tt) is taken as white edge jitter once a reference cycle. The
noise at the trip point sees the stage's full DC gain, which an edge passing through does not, so this
estimate is likely high.

## Results

The two runs below used the schematic netlists of the loop bench at tt and ss, as signoff writes them
for that bench (the header and cells files of `signoff sim signoff/farlocksynth.toml loop --corner tt`
and `--corner ss`), with D and K_f from the tdc and dco benches at the same corner. The loop ran with the
register gains and K from those D and K_f, because the gain calibration is not built yet, and the same
sources were also taken through the loop at K = 0.05.

    python3 model/noise_budget.py --corner-files HEADER CELLS --vdd 1.2 --temp 27 --work build/noise_tt \
        --step-ps 11.88 --kf-khz 242 --plot doc/phase_noise_tt.png
    python3 model/noise_budget.py --corner-files HEADER CELLS --vdd 1.14 --temp 125 --work build/noise_ss \
        --step-ps 16.25 --kf-khz 194

| | tt, 1.2 V, 27 C | ss, 1.14 V, 125 C |
|---|---|---|
| D, K_f, K | 11.88 ps, 242 kHz, 0.0407 | 16.25 ps, 194 kHz, 0.0239 |
| bandwidth, peaking at that K | 1.45 MHz, 1.16 dB | 0.86 MHz, 1.71 dB |
| DCO free-running, devices, at 1 MHz | -117.9 dBc/Hz | -117.1 dBc/Hz |
| DCO free-running, bias, at 1 MHz | -107.9 dBc/Hz | -104.4 dBc/Hz |
| varactor PTAT gain | -29.7 MHz/V | -38.4 MHz/V |
| ngspice CPU (kicked and reference tanks, bias points, inverter) | 202 s | 205 s |

Integrated jitter, 10 kHz to 40 MHz, ps rms:

| source | tt | tt at K = 0.05 | ss | ss at K = 0.05 |
|---|---|---|---|---|
| TDC quantisation | 0.643 | 0.712 | 0.692 | 0.975 |
| fine quantisation | 0.474 | 0.434 | 0.482 | 0.348 |
| reference (assumed) | 0.084 | 0.094 | 0.066 | 0.094 |
| divider and TDC (estimate) | 0.061 | 0.067 | 0.078 | 0.109 |
| DCO devices | 0.099 | 0.089 | 0.142 | 0.098 |
| bias (PTAT) | 0.325 | 0.278 | 0.730 | 0.415 |
| rss | 0.874 | 0.892 | 1.129 | 1.128 |

Both corners meet the 1.5 ps row, and tt meets the 1.2 ps stretch figure. At ss without calibration the
peaking (1.71 dB) is over its limit, which the gain calibration is there to fix. `doc/phase_noise_tt.png`
shows the tt run by source. The ff corner has no jitter row and was not run.

## IIR settings

Every IIR setting was swept at K x0.5, x1 and x2 of 0.05, and at both ends of the spread that remains
after calibration, with the register gains and 2.5 cycles of latency. The spread is +-15 %, which is
what the gain calibration is designed to leave. The calibration runs once at start-up, so the loop must
tolerate the error of its K estimate from eight setpoint steps plus what D and K_f do afterwards with
temperature and with the fine code moving over the middle half of its range, where drift tracking is to
keep it. K_f alone moves by 5 % over temperature at tt in the dco bench. A setting is legal when
bandwidth (0.6 to 2.0 MHz) and peaking (1.5 dB or less) both hold at seven points over K x0.85 to x1.15.
The order of the stages does not change the loop, so each row stands for every permutation (the settings
column counts them).

| stages on | settings | K x0.5 (MHz / dB) | K x0.85 (MHz / dB) | K x1 (MHz / dB) | K x1.15 (MHz / dB) | K x2 (MHz / dB) | legal |
|---|---|---|---|---|---|---|---|
| none | 1 | 0.90 / 1.65 | 1.51 / 1.13 | 1.81 / 1.00 | 2.14 / 0.90 | 4.72 / 0.61 | no |
| one at 2^-1 | 4 | 0.93 / 1.71 | 1.62 / 1.18 | 1.97 / 1.05 | 2.36 / 0.96 | 5.13 / 0.71 | no |
| one at 2^-2 | 4 | 1.00 / 1.83 | 1.80 / 1.31 | 2.20 / 1.19 | 2.60 / 1.11 | 4.58 / 2.15 | no |
| one at 2^-3 | 4 | 1.08 / 2.14 | 1.84 / 1.80 | 2.13 / 1.94 | 2.40 / 2.25 | 3.58 / 5.11 | no |
| two at 2^-1 | 6 | 0.97 / 1.76 | 1.74 / 1.24 | 2.14 / 1.11 | 2.59 / 1.02 | 5.16 / 1.39 | no |
| one at 2^-1, one at 2^-2 | 12 | 1.03 / 1.89 | 1.92 / 1.39 | 2.33 / 1.29 | 2.74 / 1.26 | 4.50 / 3.55 | no |
| one at 2^-1, one at 2^-3 | 12 | 1.12 / 2.23 | 1.89 / 2.06 | 2.18 / 2.38 | 2.44 / 2.89 | 3.52 / 6.86 | no |
| two at 2^-2 | 6 | 1.10 / 2.05 | 2.03 / 1.63 | 2.40 / 1.70 | 2.73 / 2.05 | 4.02 / 6.35 | no |
| one at 2^-2, one at 2^-3 | 12 | 1.17 / 2.47 | 1.91 / 2.86 | 2.16 / 3.58 | 2.38 / 4.46 | 3.26 / 10.80 | no |
| two at 2^-3 | 6 | 1.19 / 3.17 | 1.78 / 5.04 | 1.96 / 6.36 | 2.12 / 7.82 | 2.76 / 20.17 | no |
| three at 2^-1 | 4 | 1.00 / 1.83 | 1.87 / 1.31 | 2.32 / 1.19 | 2.80 / 1.11 | 5.02 / 2.70 | no |
| two at 2^-1, one at 2^-2 | 12 | 1.08 / 1.97 | 2.02 / 1.49 | 2.44 / 1.44 | 2.83 / 1.56 | 4.36 / 5.26 | no |
| two at 2^-1, one at 2^-3 | 12 | 1.15 / 2.34 | 1.93 / 2.42 | 2.21 / 2.96 | 2.45 / 3.69 | 3.44 / 9.02 | no |
| one at 2^-1, two at 2^-2 | 12 | 1.15 / 2.14 | 2.09 / 1.83 | 2.44 / 2.14 | 2.74 / 2.77 | 3.89 / 8.56 | no |
| one at 2^-1, one at 2^-2, one at 2^-3 | 24 | 1.20 / 2.61 | 1.93 / 3.42 | 2.16 / 4.38 | 2.37 / 5.50 | 3.17 / 14.02 | no |
| one at 2^-1, two at 2^-3 | 12 | 1.20 / 3.42 | 1.77 / 5.86 | 1.95 / 7.47 | 2.10 / 9.26 | 2.69 / 32.05 | no |
| three at 2^-2 | 4 | 1.21 / 2.34 | 2.09 / 2.58 | 2.38 / 3.40 | 2.62 / 4.47 | 3.52 / 13.15 | no |
| two at 2^-2, one at 2^-3 | 12 | 1.23 / 2.96 | 1.89 / 4.75 | 2.10 / 6.17 | 2.27 / 7.77 | 2.93 / 23.94 | no |
| one at 2^-2, two at 2^-3 | 12 | 1.21 / 4.03 | 1.73 / 7.67 | 1.88 / 9.91 | 2.01 / 12.56 | unstable | no |
| three at 2^-3 | 4 | 1.17 / 5.65 | 1.59 / 11.70 | 1.71 / 15.69 | 1.81 / 21.73 | unstable | no |
| four at 2^-1 | 1 | 1.04 / 1.89 | 2.00 / 1.39 | 2.47 / 1.29 | 2.93 / 1.26 | 4.80 / 4.34 | no |
| three at 2^-1, one at 2^-2 | 4 | 1.12 / 2.05 | 2.10 / 1.63 | 2.51 / 1.71 | 2.86 / 2.13 | 4.19 / 7.30 | no |
| three at 2^-1, one at 2^-3 | 4 | 1.18 / 2.47 | 1.96 / 2.89 | 2.22 / 3.67 | 2.44 / 4.62 | 3.35 / 11.72 | no |
| two at 2^-1, two at 2^-2 | 6 | 1.19 / 2.23 | 2.13 / 2.16 | 2.45 / 2.76 | 2.73 / 3.66 | 3.74 / 11.26 | no |
| two at 2^-1, one at 2^-2, one at 2^-3 | 12 | 1.22 / 2.77 | 1.93 / 4.08 | 2.15 / 5.30 | 2.34 / 6.69 | 3.08 / 18.68 | no |
| two at 2^-1, two at 2^-3 | 6 | 1.21 / 3.71 | 1.76 / 6.78 | 1.93 / 8.72 | 2.07 / 10.94 | unstable | no |
| one at 2^-1, three at 2^-2 | 4 | 1.24 / 2.47 | 2.09 / 3.16 | 2.36 / 4.26 | 2.58 / 5.60 | 3.39 / 17.44 | no |
| one at 2^-1, two at 2^-2, one at 2^-3 | 12 | 1.25 / 3.19 | 1.88 / 5.58 | 2.07 / 7.30 | 2.24 / 9.27 | unstable | no |
| one at 2^-1, one at 2^-2, two at 2^-3 | 12 | 1.22 / 4.41 | 1.71 / 8.79 | 1.86 / 11.51 | 1.98 / 14.90 | unstable | no |
| one at 2^-1, three at 2^-3 | 4 | 1.17 / 6.19 | 1.57 / 13.35 | 1.69 / 18.57 | 1.78 / 29.19 | unstable | no |
| four at 2^-2 | 1 | 1.28 / 2.78 | 2.03 / 4.52 | 2.26 / 6.11 | 2.44 / 7.96 | 3.10 / 37.68 | no |
| three at 2^-2, one at 2^-3 | 4 | 1.26 / 3.75 | 1.82 / 7.38 | 1.99 / 9.75 | 2.13 / 12.59 | unstable | no |
| two at 2^-2, two at 2^-3 | 6 | 1.21 / 5.28 | 1.66 / 11.27 | 1.79 / 15.27 | 1.90 / 21.36 | unstable | no |
| one at 2^-2, three at 2^-3 | 4 | 1.15 / 7.36 | 1.52 / 17.37 | 1.62 / 28.56 | unstable | unstable | no |
| four at 2^-3 | 1 | 1.10 / 10.07 | 1.40 / 37.37 | unstable | unstable | unstable | no |

No setting is legal with the register gains at 2.5 cycles, so `python3 model/noise_budget.py --sweep`
prints `IIR_LEGAL = 256'h0`. Even with every stage bypassed the bandwidth reaches 2.14 MHz at K x1.15,
and it passes 2.0 MHz at K x1.09. An alpha of 9/8 (0x39) with the same rho keeps the bypassed loop
within 1.38 to 1.91 MHz and 1.33 dB over the spread, and then the bypass is the only legal setting
(`--sweep --alpha 0x39` prints `IIR_LEGAL = 256'h1`). Four stages at 2^-1, which the old list accepted,
give 2.93 MHz at K x1.15 and are refused in either case.

## Not covered

- The reference floor is assumed, not measured, and its aliasing above 62.5 MHz is left out.
- The PTAT noise is the only bias path into the DCO, and NBIAS noise is not turned into divider delay.
- The divider and TDC estimate uses one kit inverter for every stage, CML latches included.
- The DCO runs at one band and fine code. The divider and output path load the tank in the kick runs
  but are left out of the bias-point deck.
- Supply noise and the spur bench are not part of this budget.
- At ff the kicks, spaced for a 250 ps period, can leave a gap of more than 60 degrees in the cycle (62
  degrees in the model bench's ff run), and the estimate is then refused. No jitter row applies at ff,
  so the model bench gives its other figures there and prints no jitter_ps.
