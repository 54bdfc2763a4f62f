comparator decision and supply power at the 16 MHz clock

.param vcm_in=0.9
.param half_lsb={vref/1024}
.param full_scale={vref}

* SUPPLY
vsupply supply 0 {vdd}
rsupply supply supply_l 1
lsupply supply_l vdd 1n
cdecouple vdd 0 100p

* CLOCK
* Evaluations in cycles 5 to 14 of each 16-cycle frame, as in a conversion at 1 MS/s.
vclock clock_src 0 pwl(
+ 0n 0 343.5n 0 344.5n {vdd} 374.5n {vdd} 375.5n 0 406n 0
+ 407n {vdd} 437n {vdd} 438n 0 468.5n 0 469.5n {vdd} 499.5n {vdd}
+ 500.5n 0 531n 0 532n {vdd} 562n {vdd} 563n 0 593.5n 0
+ 594.5n {vdd} 624.5n {vdd} 625.5n 0 656n 0 657n {vdd} 687n {vdd}
+ 688n 0 718.5n 0 719.5n {vdd} 749.5n {vdd} 750.5n 0 781n 0
+ 782n {vdd} 812n {vdd} 813n 0 843.5n 0 844.5n {vdd} 874.5n {vdd}
+ 875.5n 0 906n 0 907n {vdd} 937n {vdd} 938n 0 1000n 0
+ ) r=0
rclock clock_src clk_cmp 50

* INPUTS
* One step at each rising clk edge, alternating sign, half an LSB or full scale.
vinp_src inp_src 0 pwl(
+ 0n {vcm_in} 313n {vcm_in} 333n {vcm_in+half_lsb/2} 375.5n {vcm_in+half_lsb/2}
+ 395.5n {vcm_in-half_lsb/2} 438n {vcm_in-half_lsb/2} 458n {vcm_in+full_scale/2} 500.5n {vcm_in+full_scale/2}
+ 520.5n {vcm_in-half_lsb/2} 563n {vcm_in-half_lsb/2} 583n {vcm_in+full_scale/2} 625.5n {vcm_in+full_scale/2}
+ 645.5n {vcm_in-half_lsb/2} 688n {vcm_in-half_lsb/2} 708n {vcm_in+half_lsb/2} 750.5n {vcm_in+half_lsb/2}
+ 770.5n {vcm_in-full_scale/2} 813n {vcm_in-full_scale/2} 833n {vcm_in+half_lsb/2} 875.5n {vcm_in+half_lsb/2}
+ 895.5n {vcm_in-full_scale/2} 1313n {vcm_in-full_scale/2} 1333n {vcm_in+half_lsb/2} 1375.5n {vcm_in+half_lsb/2}
+ 1395.5n {vcm_in-full_scale/2} 1438n {vcm_in-full_scale/2} 1458n {vcm_in+full_scale/2} 1500.5n {vcm_in+full_scale/2}
+ 1520.5n {vcm_in-full_scale/2} 1563n {vcm_in-full_scale/2} 1583n {vcm_in+half_lsb/2} 1625.5n {vcm_in+half_lsb/2}
+ 1645.5n {vcm_in-half_lsb/2} 1688n {vcm_in-half_lsb/2} 1708n {vcm_in+full_scale/2} 1750.5n {vcm_in+full_scale/2}
+ 1770.5n {vcm_in-half_lsb/2} 1813n {vcm_in-half_lsb/2} 1833n {vcm_in+half_lsb/2} 1875.5n {vcm_in+half_lsb/2}
+ 1895.5n {vcm_in-half_lsb/2}
+ )
vinn_src inn_src 0 pwl(
+ 0n {vcm_in} 313n {vcm_in} 333n {vcm_in-half_lsb/2} 375.5n {vcm_in-half_lsb/2}
+ 395.5n {vcm_in+half_lsb/2} 438n {vcm_in+half_lsb/2} 458n {vcm_in-full_scale/2} 500.5n {vcm_in-full_scale/2}
+ 520.5n {vcm_in+half_lsb/2} 563n {vcm_in+half_lsb/2} 583n {vcm_in-full_scale/2} 625.5n {vcm_in-full_scale/2}
+ 645.5n {vcm_in+half_lsb/2} 688n {vcm_in+half_lsb/2} 708n {vcm_in-half_lsb/2} 750.5n {vcm_in-half_lsb/2}
+ 770.5n {vcm_in+full_scale/2} 813n {vcm_in+full_scale/2} 833n {vcm_in-half_lsb/2} 875.5n {vcm_in-half_lsb/2}
+ 895.5n {vcm_in+full_scale/2} 1313n {vcm_in+full_scale/2} 1333n {vcm_in-half_lsb/2} 1375.5n {vcm_in-half_lsb/2}
+ 1395.5n {vcm_in+full_scale/2} 1438n {vcm_in+full_scale/2} 1458n {vcm_in-full_scale/2} 1500.5n {vcm_in-full_scale/2}
+ 1520.5n {vcm_in+full_scale/2} 1563n {vcm_in+full_scale/2} 1583n {vcm_in-half_lsb/2} 1625.5n {vcm_in-half_lsb/2}
+ 1645.5n {vcm_in+half_lsb/2} 1688n {vcm_in+half_lsb/2} 1708n {vcm_in-full_scale/2} 1750.5n {vcm_in-full_scale/2}
+ 1770.5n {vcm_in+half_lsb/2} 1813n {vcm_in+half_lsb/2} 1833n {vcm_in-half_lsb/2} 1875.5n {vcm_in-half_lsb/2}
+ 1895.5n {vcm_in+half_lsb/2}
+ )
rinp inp_src inp 50
rinn inn_src inn 50
ctop_p inp 0 4.7p
ctop_n inn 0 4.7p

xdut inp inn clk_cmp out vdd 0 comparator
cload out 0 5f

.ic v(out)=0

.control
set num_threads=1
save v(out) v(clk_cmp) v(supply) i(vsupply)
* The latch resolves in about 0.2 ns at ff_hot, and a 0.2 ns step gave false decisions there,
* so the step is held at 0.02 ns.
tran 0.01n 2u 0 0.02n

* DECISIONS
* No meas here, because every meas prints a "name = value" line. A crossing time is the window start
* plus the time that a signal spends on its old side within the window.
compose expected values 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0
let n = length(time)
let half_vdd = 0.5*v(supply)[0]
let out_high = v(out) gt half_vdd
let clock_low = v(clk_cmp) lt half_vdd
let errors = 0
let t_worst = 0
let k = 0
while k < 20
  let frame = floor(k/10)
  let t_start = 1e-9*(1000*frame + 62.5*(5 + k - 10*frame) + 29.5)
  let t_end = t_start + 33e-9
  let window = (time gt t_start) * (time lt t_end)
  let t_clock = t_start + integ(window*clock_low)[n-1]
  if expected[k]
    let old_side = 1 - out_high
  else
    let old_side = out_high
  end
  let t_out = t_start + integ(window*old_side)[n-1]
  let delay = t_out - t_clock
  let held = mean(time lt (t_clock + 29e-9))*n
  let decision = out_high[held]
  if decision ne expected[k]
    let errors = errors + 1
  end
  if delay gt 31e-9
    let errors = errors + 1
  end
  if delay gt t_worst
    let t_worst = delay
  end
  let k = k + 1
end

* SUPPLY POWER
let power = -v(supply)*i(vsupply)
let last_frame = (time gt 1u) * (time lt 2u)
let power_mean = integ(power*last_frame)[n-1]/1u

let t_decide_ns = 1e9*t_worst
let supply_uw = 1e6*power_mean
echo "errors = $&errors"
echo "t_decide_ns = $&t_decide_ns"
echo "supply_uw = $&supply_uw"
.endc
.end
