comparator input-referred noise, a .noise estimate of the preamplifier and the latch input pair

* ngspice has no periodic noise analysis, so the clocked comparator is estimated from two .noise runs at
* fixed bias points. The preamplifier is taken at its operating point with the latch in reset, and its
* output noise is integrated from 100 Hz to 100 GHz. The latch decides on the preamplifier output as it
* stands at the clock edge, so every frequency that the preamplifier passes counts. Its own pole
* (90 to 160 MHz) sets the band, because the latch integrates for well under a nanosecond and narrows
* nothing. Drift below 100 Hz is a slow offset within one record. The latch term is the noise of its
* input pair in the integration phase (tail on, cross-coupled pair absent, drains held 0.25 V below
* vdd), over an equivalent noise bandwidth of 1/(2*t_int), referred to the input by the preamplifier
* gain. t_int is taken from a transient of a second instance. The two terms add in power.

.param vcm_in=0.9

* SUPPLY
vsupply supply 0 {vdd}
rsupply supply supply_l 1
lsupply supply_l vdd 1n
cdecouple vdd 0 100p

* PREAMPLIFIER WITH THE LATCH IN RESET
* The array reaches the preamplifier through comparator_input's closed gates, as at every decision,
* so their resistance noise counts. vcm comes from the ladder's tap through its 25 kohm.
* The source resistors are noiseless here. Their noise on the top plates is the sampled kT/C,
* which is budgeted apart from the comparator.
vinp_src inp_src 0 {vcm_in} ac 1
vinn_src inn_src 0 {vcm_in}
rinp inp_src inp 50 noisy=0
rinn inn_src inn 50 noisy=0
ctop_p inp 0 4.7p
ctop_n inn 0 4.7p
vclock_reset clk_reset 0 0
vvcm vcm_src 0 {vref/2}
rvcm vcm_src vcm 25k
vsample sample 0 0
xgates inp inn gate_in_p gate_in_n vdd sample vcm vdd 0 comparator_input
xdut gate_in_p gate_in_n clk_reset out vdd 0 comparator

* LATCH INPUT PAIR IN THE INTEGRATION PHASE
vgate_p gate_p 0 1.3 ac 1
vgate_n gate_n 0 1.3
vsense_p drain_bias drain_p 0
vsense_n drain_bias drain_n 0
vdrain drain_bias 0 {vdd-0.25}
hsense_p sense_p 0 vsense_p 1e4
hsense_n sense_n 0 vsense_n 1e4
xinput gate_p gate_n vdd drain_p drain_n 0 comparator_latch_input

* INTEGRATION TIME
vclock clock_src 0 pulse(0 {vdd} 10n 1n 1n 30n 62.5n)
rclock clock_src clk_cmp 50
xtiming inp inn clk_cmp out_timing vdd 0 comparator

.nodeset v(out)=0 v(out_timing)=0

.control
set num_threads=1

* OPERATING POINT AND GAINS
op
let vcm_pre = 0.5*(v(xdut.pre_p) + v(xdut.pre_n))
alter vgate_p dc = vcm_pre
alter vgate_n dc = vcm_pre
ac lin 1 1k 1k
let gain = abs(v(xdut.pre_p) - v(xdut.pre_n))
let transimpedance = abs(v(sense_p) - v(sense_n))

* PREAMPLIFIER TERM
noise v(xdut.pre_p, xdut.pre_n) vinp_src dec 20 100 100G
let preamp_mv = 1e3*onoise_total/ac1.gain

* INTEGRATION TIME
* Time from the clock crossing vdd/2 until the latch outputs have fallen by 10% of vdd.
tran 0.01n 20n 0 0.01n
let clock_high = v(clk_cmp) gt 0.5*v(vdd)
let outputs_high = 0.5*(v(xtiming.set_b) + v(xtiming.reset_b)) gt 0.9*v(vdd)
let t_int = integ(clock_high*outputs_high)[length(time)-1]
let f_stop = 1/(2*t_int)
let t_int_ns = 1e9*t_int
echo "integration time $&t_int_ns ns"
if t_int le 0
  echo "no integration time was measured"
  quit 1
end

* LATCH TERM
noise v(sense_p, sense_n) vgate_p dec 20 100 $&f_stop
let latch_mv = 1e3*onoise_total/ac1.transimpedance/ac1.gain

let vn_rms_mv = sqrt(noise2.preamp_mv^2 + latch_mv^2)
let preamp_mv = noise2.preamp_mv
let gain = ac1.gain
echo "vn_rms_mv = $&vn_rms_mv"
echo "preamp_mv = $&preamp_mv"
echo "latch_mv = $&latch_mv"
echo "gain = $&gain"
.endc
.end
