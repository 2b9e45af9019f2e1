farlocksynth bias testbench, start-up on supply ramps and after power-down

.include circuits/bias_beta.sp
.include circuits/cml_div2.sp

.param ramp=10n
.param pd_on=0

* supply through 0.5 Ohm, the bias on its own sense source
VSUP supply 0 dc {vdd} pwl(0 0 {ramp} {vdd})
RSUP supply vdd_ramp 0.5
VSENSE vdd_ramp vdd_bias 0
VPD pd 0 pwl(0 {pd_on*vdd} 200n {pd_on*vdd} 201n 0)

XBIAS vdd_bias 0 pd nbias vcm ptat bias_beta

* loads, the three dividers and the temperature varactor
XLOAD1 0 0 q1p q1n q1bp q1bn nbias vcm vdd_ramp 0 cml_div2
XLOAD2 0 0 q2p q2n q2bp q2bn nbias vcm vdd_ramp 0 cml_div2
XLOAD3 0 0 q3p q3n q3bp q3bn nbias vcm vdd_ramp 0 cml_div2
RTANK vdd_ramp tank 10k
CTANK tank 0 1p
XVAR ptat tank ptat 0 sg13_lv_nmos w=20u l=0.5u ng=4 rfmode=1 ad=3.4p as=5.1p pd=21.4u ps=32u

.control
* reference point, full supply
op
set op_nbias = "$&v(nbias)"
set op_ptat = "$&v(ptat)"
echo "operating point: NBIAS $op_nbias V, PTAT $op_ptat V"

* fast ramp
tran 10p 1.02u 0 2n
meas tran fast_nbias avg v(nbias) from=0.98u to=1u
meas tran fast_vcm avg v(vcm) from=0.98u to=1u
meas tran fast_ptat avg v(ptat) from=0.98u to=1u
let bias_power = v(vdd_bias) * i(vsense)
meas tran fast_power avg bias_power from=0.98u to=1u
let fast_error = max(abs(fast_nbias - $op_nbias), abs(fast_ptat - $op_ptat))
let power_mw = fast_power * 1000
echo "nbias_v = $&fast_nbias"
echo "vcm_v = $&fast_vcm"
echo "ptat_v = $&fast_ptat"
echo "power_mw = $&power_mw"
set fast_error = "$&fast_error"

* slow ramp
alterparam ramp=100u
reset
tran 10n 101.02u 0 50n
meas tran slow_nbias avg v(nbias) from=100.9u to=101u
meas tran slow_ptat avg v(ptat) from=100.9u to=101u
let slow_error = max(abs(slow_nbias - $op_nbias), abs(slow_ptat - $op_ptat))
set slow_error = "$&slow_error"

* release from power-down
alterparam ramp=10n
alterparam pd_on=1
reset
tran 10p 1.22u 0 2n
meas tran down_nbias avg v(nbias) from=150n to=200n
let bias_power = v(vdd_bias) * i(vsense)
meas tran down_power avg bias_power from=150n to=200n
meas tran wake_nbias avg v(nbias) from=1.18u to=1.2u
meas tran wake_ptat avg v(ptat) from=1.18u to=1.2u
let wake_error = max(abs(wake_nbias - $op_nbias), abs(wake_ptat - $op_ptat))
let down_power_uw = down_power * 1e6
echo "power_down_uw = $&down_power_uw"

* every start lands on the operating point, which itself carries current
let error_mv = 1000 * max(max($fast_error, $slow_error), wake_error)
let start_ok = (error_mv lt 5) and ($op_nbias gt 0.3) and ($op_ptat gt 0.2) and (down_nbias lt 0.05)
echo "start_error_mv = $&error_mv"
echo "start_ok = $&start_ok"
.endc

.end
