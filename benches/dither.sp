dither_dac settling, return and ladder

.option reltol=1e-4

* SUPPLIES
vvdd vdd_supply 0 {vdd}
rvdd vdd_supply vdd_feed 1
lvdd vdd_feed vdd 1n
xvdd_decouple0 0 vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xvdd_decouple1 0 vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30

vvref vref_supply 0 {vref}
rvref vref_supply vref_feed 1
lvref vref_feed vref 1n
xvref_decouple0 0 vref sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xvref_decouple1 0 vref sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* LOGIC DRIVE
* One conversion a microsecond, code n in conversion n, apply high from edge 5 to edge 15
vcode0 code0_source 0 pulse(0 {vdd} 1u 1n 1n {1u-1n} 2u)
vcode1 code1_source 0 pulse(0 {vdd} 2u 1n 1n {2u-1n} 4u)
vcode2 code2_source 0 pulse(0 {vdd} 4u 1n 1n {4u-1n} 8u)
vcode3 code3_source 0 pulse(0 {vdd} 8u 1n 1n {8u-1n} 16u)
vapply apply_source 0 pulse(0 {vdd} 312.5n 1n 1n 624n 1u)
rcode0 code0_source code0 50
rcode1 code1_source code1 50
rcode2 code2_source code2 50
rcode3 code3_source code3 50
rapply apply_source apply 50

xdut code3 code2 code1 code0 apply ditp ditn vcm vref vdd 0 dither_dac

* ARRAY LOAD
xunitp ditp top_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtop_p top_p 0 sky130_fd_pr__cap_mim_m3_1 w=48 l=48 ; rest of the side, 4.7 pF lumped
cwirep ditp 0 5f ; wiring estimate
rtop_p top_p 0 1g ; DC path for the floating top plate
xunitn ditn top_n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtop_n top_n 0 sky130_fd_pr__cap_mim_m3_1 w=48 l=48 ; rest of the side, 4.7 pF lumped
cwiren ditn 0 5f ; wiring estimate
rtop_n top_n 0 1g ; DC path for the floating top plate

.save v(ditp) v(ditn) v(vcm) v(vref_supply) i(vvref)
.save v(xdut.tap1) v(xdut.tap2) v(xdut.tap3) v(xdut.tap4) v(xdut.tap5) v(xdut.tap6) v(xdut.tap7) v(xdut.tap8) v(xdut.tap9) v(xdut.tap10) v(xdut.tap11) v(xdut.tap12) v(xdut.tap13) v(xdut.tap14) v(xdut.tap15) v(xdut.tap17) v(xdut.tap18) v(xdut.tap19) v(xdut.tap20) v(xdut.tap21) v(xdut.tap22) v(xdut.tap23) v(xdut.tap24) v(xdut.tap25) v(xdut.tap26) v(xdut.tap27) v(xdut.tap28) v(xdut.tap29) v(xdut.tap30) v(xdut.tap31)

.control
set num_threads=1

* LADDER AT REST
op
let vref_ideal = v(vref_supply)
let tap_err = abs(v(vcm) - vref_ideal/2)
let j = 1
while j < 32
  if j ne 16
    let tap_err = max(tap_err, abs(v(xdut.tap$&j) - j*vref_ideal/32))
  end
  let j = j + 1
end
let tap_err_mv = 1000*tap_err
let ladder_ua = -1e6*i(vvref)
let vcm_v = v(vcm)
set vref_text = "$&vref_ideal"
echo "tap_err_mv = $&tap_err_mv"
echo "ladder_ua = $&ladder_ua"
echo "vcm_v = $&vcm_v"

* CONVERSIONS
* A 5 ns longest step took a third off the run and moved no plate voltage in the sixth decimal at tt
tran 0.5n 16.4u 0 5n
linearize v(ditp) v(ditn)
let vref_ideal = $vref_text
let step = 0.5n
let settle_err = 0
let return_max = 0
let n = 0
while n < 16
  let settle_at = floor((n*1u + 344n)/step + 0.5)
  let return_at = floor(((n + 1)*1u + 312n)/step + 0.5)
  let error_p = abs(v(ditp)[settle_at] - n*vref_ideal/32)
  let error_n = abs(v(ditn)[settle_at] - (15 - n)*vref_ideal/32)
  let settle_err = max(settle_err, max(error_p, error_n))
  let return_max = max(return_max, max(v(ditp)[return_at], v(ditn)[return_at]))
  let n = n + 1
end
let settle_err_mv = 1000*settle_err
let return_mv = 1000*return_max
echo "settle_err_mv = $&settle_err_mv"
echo "return_mv = $&return_mv"

* PLATES AT THE DECISION INSTANTS
* Mean of each plate over the ten decisions of its conversion, read by the model bench
let n = 0
while n < 16
  let sum_p = 0
  let sum_n = 0
  let m = 0
  while m < 10
    let index = floor((n*1u + 344n + m*62.5n)/step + 0.5)
    let sum_p = sum_p + v(ditp)[index]
    let sum_n = sum_n + v(ditn)[index]
    let m = m + 1
  end
  let plate_p = sum_p/10
  let plate_n = sum_n/10
  echo "dither_plate $&n $&plate_p $&plate_n"
  let n = n + 1
end
.endc

.end
