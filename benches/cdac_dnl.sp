cdac bit weights and mid-scale DNL from differential top-plate moves

* REFERENCES FOR THE PLATE DRIVERS
Vref vref_src 0 {vref}
Vcm vcm_src 0 {vref/2}

* ARRAY
Xdut top_p top_n bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpd bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bnd 0 cdac

* COMPARATOR INPUT LOAD
* About 25 fF a side, in the kit's MIM, stands for the preamplifier's gates and the off sampling switch
XCload_p top_p 0 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XCload_n top_n 0 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5

* Floating top plates get a DC level and nothing else
Rtop_p top_p vcm_src 1e15
Rtop_n top_n vcm_src 1e15

* PLATE DRIVE
* Bit k moves at 20 ns steps as the converter moves it: bp_k from vcm up to vref and bn_k from vcm
* down to vss together, through 50 ohm with 1 ns edges. The dither pair then goes from code 0
* (bpd at tap 0, bnd at tap 15) to code 15.
Vbp8 bp8_src 0 pwl(0 {vref/2} 20n {vref/2} 21n {vref})
Vbn8 bn8_src 0 pwl(0 {vref/2} 20n {vref/2} 21n 0)
Vbp7 bp7_src 0 pwl(0 {vref/2} 40n {vref/2} 41n {vref})
Vbn7 bn7_src 0 pwl(0 {vref/2} 40n {vref/2} 41n 0)
Vbp6 bp6_src 0 pwl(0 {vref/2} 60n {vref/2} 61n {vref})
Vbn6 bn6_src 0 pwl(0 {vref/2} 60n {vref/2} 61n 0)
Vbp5 bp5_src 0 pwl(0 {vref/2} 80n {vref/2} 81n {vref})
Vbn5 bn5_src 0 pwl(0 {vref/2} 80n {vref/2} 81n 0)
Vbp4 bp4_src 0 pwl(0 {vref/2} 100n {vref/2} 101n {vref})
Vbn4 bn4_src 0 pwl(0 {vref/2} 100n {vref/2} 101n 0)
Vbp3 bp3_src 0 pwl(0 {vref/2} 120n {vref/2} 121n {vref})
Vbn3 bn3_src 0 pwl(0 {vref/2} 120n {vref/2} 121n 0)
Vbp2 bp2_src 0 pwl(0 {vref/2} 140n {vref/2} 141n {vref})
Vbn2 bn2_src 0 pwl(0 {vref/2} 140n {vref/2} 141n 0)
Vbp1 bp1_src 0 pwl(0 {vref/2} 160n {vref/2} 161n {vref})
Vbn1 bn1_src 0 pwl(0 {vref/2} 160n {vref/2} 161n 0)
Vbp0 bp0_src 0 pwl(0 {vref/2} 180n {vref/2} 181n {vref})
Vbn0 bn0_src 0 pwl(0 {vref/2} 180n {vref/2} 181n 0)
Vbpd bpd_src 0 pwl(0 0 200n 0 201n {vref*15/32})
Vbnd bnd_src 0 pwl(0 {vref*15/32} 200n {vref*15/32} 201n 0)
Rbp8 bp8_src bp8 50
Rbn8 bn8_src bn8 50
Rbp7 bp7_src bp7 50
Rbn7 bn7_src bn7 50
Rbp6 bp6_src bp6 50
Rbn6 bn6_src bn6 50
Rbp5 bp5_src bp5 50
Rbn5 bn5_src bn5 50
Rbp4 bp4_src bp4 50
Rbn4 bn4_src bn4 50
Rbp3 bp3_src bp3 50
Rbn3 bn3_src bn3 50
Rbp2 bp2_src bp2 50
Rbn2 bn2_src bn2 50
Rbp1 bp1_src bp1 50
Rbn1 bn1_src bn1 50
Rbp0 bp0_src bp0 50
Rbn0 bn0_src bn0 50
Rbpd bpd_src bpd 50
Rbnd bnd_src bnd 50

.control
set num_threads=1
save top_p top_n vref_src
tran 0.1n 220n
linearize v(top_p) v(top_n) v(vref_src)
let move = v(top_p) - v(top_n)

* DIFFERENTIAL MOVE OF EACH BIT
* Read 18 ns after each edge, on the 0.1 ns grid of linearize
let w8 = move[380] - move[180]
let w7 = move[580] - move[380]
let w6 = move[780] - move[580]
let w5 = move[980] - move[780]
let w4 = move[1180] - move[980]
let w3 = move[1380] - move[1180]
let w2 = move[1580] - move[1380]
let w1 = move[1780] - move[1580]
let w0 = move[1980] - move[1780]
let wd = move[2180] - move[1980]

* END-POINT LSB AND ERRORS
* The first and last transitions lie at -+(w8 + ... + w0), 1022 LSB apart
let below = w7 + w6 + w5 + w4 + w3 + w2 + w1 + w0
let lsb = 2 * (w8 + below) / 1022
let dnl = (w8 - below) / lsb - 1
let err8 = w8 / lsb - 256
let err7 = w7 / lsb - 128
let err6 = w6 / lsb - 64
let err5 = w5 / lsb - 32
let err4 = w4 / lsb - 16
let err3 = w3 / lsb - 8
let err2 = w2 / lsb - 4
let err1 = w1 / lsb - 2
let err0 = w0 / lsb - 1
let errd = wd / lsb - 15/16
let span = (w8 + below) / v(vref_src)[0]
echo "dnl_mid_lsb = $&dnl"
echo "err8_lsb = $&err8"
echo "err7_lsb = $&err7"
echo "err6_lsb = $&err6"
echo "err5_lsb = $&err5"
echo "err4_lsb = $&err4"
echo "err3_lsb = $&err3"
echo "err2_lsb = $&err2"
echo "err1_lsb = $&err1"
echo "err0_lsb = $&err0"
echo "errd_lsb = $&errd"
echo "span_ratio = $&span"
.endc
.end
