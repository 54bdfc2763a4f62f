bootstrap switch on-resistance and gate drive

* SUPPLIES AND SAMPLE CLOCK
Vdd vdd_ext 0 {vdd}
Rdd vdd_ext vdd_l 1
Ldd vdd_l vdd 1n
XCdd vdd 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Vs sample_src 0 pulse(0 {vdd} 100n 1n 1n 311n 1000n)
Rs sample_src sample 50

* THREE SWITCHES AT THE INPUT RANGE ENDS AND MIDDLE
Vlo lo_src 0 0.05
Rlo lo_src in_lo 50
Xlo in_lo out_lo sample vdd 0 bootstrap_switch
Clo out_lo 0 4.7p
Rllo out_lo 0 20k
Vmid mid_src 0 0.9
Rmid mid_src in_mid 50
Xmid in_mid out_mid sample vdd 0 bootstrap_switch
Cmid out_mid 0 4.7p
Rlmid out_mid 0 20k
Vhi hi_src 0 1.75
Rhi hi_src in_hi 50
Xhi in_hi out_hi sample vdd 0 bootstrap_switch
Chi out_hi 0 4.7p
Rlhi out_hi 0 20k

.control
set num_threads=1
save vdd in_lo out_lo in_mid out_mid in_hi out_hi xlo.gate xmid.gate xhi.gate
tran 0.2n 2.42u
let t_on = 2.4u
let r_lo = (in_lo - out_lo) / (out_lo / 20k)
let r_mid = (in_mid - out_mid) / (out_mid / 20k)
let r_hi = (in_hi - out_hi) / (out_hi / 20k)
let vgs_lo = xlo.gate - in_lo
let vgs_mid = xmid.gate - in_mid
let vgs_hi = xhi.gate - in_hi
meas tran ron_lo find r_lo at=2.4u
meas tran ron_mid find r_mid at=2.4u
meas tran ron_hi find r_hi at=2.4u
meas tran g_lo find vgs_lo at=2.4u
meas tran g_mid find vgs_mid at=2.4u
meas tran g_hi find vgs_hi at=2.4u
let ron_max = max(max(ron_lo, ron_mid), ron_hi)
let supply = v(vdd)
let vgs_ratio = min(min(g_lo, g_mid), g_hi) / supply[length(supply) - 1]
echo "ron_max_ohm = $&ron_max"
echo "vgs_ratio = $&vgs_ratio"
.endc
.end
