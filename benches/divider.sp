farlocksynth divider testbench, 4.0 GHz tank drive to DIV

.include circuits/bias_beta.sp
.include circuits/cml_div2.sp
.include circuits/cml2cmos.sp
.include circuits/tspc_div2.sp
.include circuits/levels/divider.sp

.param fin=4.0e9
.param swing=0.4

* supplies, the divider on its own source for power
VDIV vdd_div 0 {vdd}
VAUX vdd_aux 0 {vdd}
VPD pd 0 0

* bias
XBIAS vdd_aux 0 pd nbias vcm ptat bias_beta

* tank drive
* Sine sources through 100 Ohm stand in for the DCO tank, centred at VDD/2 with 0.8 V
* differential peak, and the 100 um route to the divider is loaded at 0.2 fF/um.
VTP src_p 0 sin({vdd/2} {swing} {fin} 0 0 0)
VTN src_n 0 sin({vdd/2} {swing} {fin} 0 0 180)
RTP src_p tp 100
RTN src_n tn 100
CWTP tp 0 20f
CWTN tn 0 20f

* divider and its load, the TDC arbiter's flip-flop
XDUT tp tn div nbias vcm vdd_div 0 divider
XLOAD load_q div vdd_aux vdd_aux vdd_aux 0 sg13g2_dfrbpq_1

* Every node has 1 Gohm to ground, because at -40 C the operating point does not converge
* without it (the TSPC dynamic nodes hold only leakage and the converter sits mid-rail at DC).
* A 1 Tohm shunt fails at ff and -40 C instead. 1 Gohm moves a TSPC node by about 1 mV in 2 ns.
.option method=trap rshunt=1e9

.control
set wr_singlescale

* nominal run
tran 1p 53n 0 5p
meas tran tail_4g_master min v(xdut.xdiv4.tailm) from=10n to=53n
meas tran tail_4g_slave min v(xdut.xdiv4.tails) from=10n to=53n
meas tran tail_2g_master min v(xdut.xdiv2.tailm) from=10n to=53n
meas tran tail_2g_slave min v(xdut.xdiv2.tails) from=10n to=53n
let divider_power = -v(vdd_div) * i(vdiv)
meas tran divider_power_avg avg divider_power from=10n to=53n
let tail_vds_min = min(min(tail_4g_master, tail_4g_slave), min(tail_2g_master, tail_2g_slave))
let power = divider_power_avg * 1000
echo "tail_vds_min_v = $&tail_vds_min"
echo "power_mw = $&power"
wrdata div_4g0.dat v(tp) v(tn) v(div) v(xdut.ck1g)

* fastest input
alterparam fin=4.6e9
reset
tran 1p 47n 0 4p
wrdata div_4g6.dat v(tp) v(tn) v(div) v(xdut.ck1g)

* slowest input
alterparam fin=3.5e9
reset
tran 1p 59n 0 5p
wrdata div_3g5.dat v(tp) v(tn) v(div) v(xdut.ck1g)
.endc

.end
