comparator input gate on-resistance over the input range

* SUPPLIES
vsupply vdd 0 {vdd}
vcm_src vcm 0 {vref/2}
venable enable 0 {vdd}
vsample sample 0 0

* GATES WITH 1 MV ACROSS
* Each top plate is swept over the first-decision range and its preamplifier side sits 1 mV above.
vtop_p top_p 0 0.9
vtop_n top_n 0 0.9
vpre_p pre_p top_p 1m
vpre_n pre_n top_n 1m
xdut top_p top_n pre_p pre_n enable sample vcm vdd 0 comparator_input

.control
set num_threads=1
dc vtop_p 0.05 1.75 0.01
let ron_p = 1m / abs(i(vpre_p))
let ron_p_max = vecmax(ron_p)
alter vtop_p dc = 0.9
dc vtop_n 0.05 1.75 0.01
let ron_n = 1m / abs(i(vpre_n))
let ron_n_max = vecmax(ron_n)
let ron_max = max(dc1.ron_p_max, dc2.ron_n_max)
echo "ron_max_ohm = $&ron_max"
.endc
.end
