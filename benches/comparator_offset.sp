comparator decision threshold by bisection

.param vcm_in=0.9
.param prime=40m
.param input_after_low=0
.param input_after_high=0

* SUPPLY
vsupply supply 0 {vdd}
rsupply supply supply_l 1
lsupply supply_l vdd 1n
cdecouple vdd 0 100p

* CLOCK
* Four evaluations at the converter's 16 MHz, clk_cmp high while clk is low.
vclock clock_src 0 pwl(
+ 0n 0 31.25n 0 32.25n {vdd} 62.5n {vdd} 63.5n 0 93.75n 0 94.75n {vdd} 125n {vdd}
+ 126n 0 156.25n 0 157.25n {vdd} 187.5n {vdd} 188.5n 0 218.75n 0 219.75n {vdd}
+ )
rclock clock_src clk_cmp 50

* INPUTS
* A large negative input sets the held output low, then the input steps to input_after_low. A large
* positive input sets it high, then the input steps to input_after_high. Each test decision therefore
* starts from a known held state, and the steps fall at the rising clk edge as the array's do.
vinp_src inp_src 0 pwl(
+ 0n {vcm_in-prime/2} 62.5n {vcm_in-prime/2} 67.5n {vcm_in+input_after_low/2}
+ 125n {vcm_in+input_after_low/2} 130n {vcm_in+prime/2} 187.5n {vcm_in+prime/2} 192.5n {vcm_in+input_after_high/2}
+ )
vinn_src inn_src 0 pwl(
+ 0n {vcm_in+prime/2} 62.5n {vcm_in+prime/2} 67.5n {vcm_in-input_after_low/2}
+ 125n {vcm_in-input_after_low/2} 130n {vcm_in-prime/2} 187.5n {vcm_in-prime/2} 192.5n {vcm_in-input_after_high/2}
+ )
rinp inp_src inp 50
rinn inn_src inn 50
ctop_p inp 0 4.7p
ctop_n inn 0 4.7p

xdut inp inn clk_cmp out vdd 0 comparator
cload out 0 5f

.control
set num_threads=1
save v(out) v(supply)

* BISECTION
* Two searches run side by side, one from each held state, and the threshold is their mean. Their
* difference is the comparator's memory of the last decision.
* Ten steps leave 39 uV between the bounds, a hundredth of an LSB
let range = 20m
let steps = 10
let low_bound = vector(2)
let high_bound = vector(2)
let low_bound[0] = -range
let low_bound[1] = -range
let high_bound[0] = range
let high_bound[1] = range
let read_early = vector(4)
let read_late = vector(4)
let eval_start = vector(4)
let eval_start[0] = 32.25n
let eval_start[1] = 94.75n
let eval_start[2] = 157.25n
let eval_start[3] = 219.75n
let faults = 0
let step = 0
while step < steps
  let test_from_low = 0.5*(low_bound[0] + high_bound[0])
  let test_from_high = 0.5*(low_bound[1] + high_bound[1])
  alterparam input_after_low = $&test_from_low
  alterparam input_after_high = $&test_from_high
  reset

  * The maximum step is kept off the 0.25 ns grid of the clock. With 0.02 ns a time point sometimes
  * landed a rounding error short of a clock corner, and the run stopped with a timestep too small.
  tran 0.1n 250n 0 0.01987n

  * DECISIONS
  * Each is read 20 ns and 29 ns into its evaluation, and must sit within a tenth of vdd of a rail
  * at both.
  let count = length(time)
  if time[count - 1] lt 249.9n
    let faults = faults + 1
  end
  let supply_level = v(supply)[0]
  let k = 0
  while k < 4
    let early_at = mean(time lt (eval_start[k] + 20n))*count
    let late_at = mean(time lt (eval_start[k] + 29n))*count
    let read_early[k] = v(out)[early_at]/supply_level
    let read_late[k] = v(out)[late_at]/supply_level
    if (read_early[k] gt 0.1) and (read_early[k] lt 0.9)
      let faults = faults + 1
    end
    if (read_late[k] gt 0.1) and (read_late[k] lt 0.9)
      let faults = faults + 1
    end
    if (read_early[k] gt 0.5) ne (read_late[k] gt 0.5)
      let faults = faults + 1
    end
    let k = k + 1
  end
  if (read_late[0] gt 0.5) or (read_late[2] lt 0.5)
    let faults = faults + 1
  end
  if faults > 0
    break
  end

  if read_late[1] gt 0.5
    let high_bound[0] = test_from_low
  else
    let low_bound[0] = test_from_low
  end
  if read_late[3] gt 0.5
    let high_bound[1] = test_from_high
  else
    let low_bound[1] = test_from_high
  end
  let step = step + 1
end

* RESULT
* A search that ends at the edge of its range never bracketed the threshold.
let threshold = 0.5*(low_bound + high_bound)
let resolution = 2*range/2^steps
let edge_low = vecmin(low_bound) lt (-range + resolution)
let edge_high = vecmax(high_bound) gt (range - resolution)
if faults > 0
  echo "error: comparator_offset: a decision did not settle or a priming decision came out wrong, step $&step"
else
  if edge_low or edge_high
    echo "error: comparator_offset: the threshold lies outside +-20 mV"
  else
    let offset_mv = 1000*mean(threshold)
    let hysteresis_mv = 1000*(threshold[0] - threshold[1])
    echo "offset_mv = $&offset_mv"
    echo "hysteresis_mv = $&hysteresis_mv"
  end
end
.endc

.end
