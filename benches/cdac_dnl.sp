cdac mid-scale DNL from top-plate steps

* SUPPLIES FOR THE PLATE DRIVERS
Vref vref_src 0 {vref}
Vcm vcm_src 0 {vref/2}

* ARRAY
Xdut top_p top_n bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpd bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bnd cdac

* NEXT-STAGE LOAD AND A DC PATH FOR THE FLOATING TOP PLATES
Cload_p top_p 0 30f
Cload_n top_n 0 30f
Rtop_p top_p vcm_src 1e15
Rtop_n top_n vcm_src 1e15

* BOTTOM-PLATE DRIVE
* Each plate steps from vcm to vref in turn through 50 ohm with 1 ns edges, 20 ns apart
Vbp8 bp8_src 0 pwl(0 {vref/2} 20n {vref/2} 21n {vref})
Rbp8 bp8_src bp8 50
Vbp7 bp7_src 0 pwl(0 {vref/2} 40n {vref/2} 41n {vref})
Rbp7 bp7_src bp7 50
Vbp6 bp6_src 0 pwl(0 {vref/2} 60n {vref/2} 61n {vref})
Rbp6 bp6_src bp6 50
Vbp5 bp5_src 0 pwl(0 {vref/2} 80n {vref/2} 81n {vref})
Rbp5 bp5_src bp5 50
Vbp4 bp4_src 0 pwl(0 {vref/2} 100n {vref/2} 101n {vref})
Rbp4 bp4_src bp4 50
Vbp3 bp3_src 0 pwl(0 {vref/2} 120n {vref/2} 121n {vref})
Rbp3 bp3_src bp3 50
Vbp2 bp2_src 0 pwl(0 {vref/2} 140n {vref/2} 141n {vref})
Rbp2 bp2_src bp2 50
Vbp1 bp1_src 0 pwl(0 {vref/2} 160n {vref/2} 161n {vref})
Rbp1 bp1_src bp1 50
Vbp0 bp0_src 0 pwl(0 {vref/2} 180n {vref/2} 181n {vref})
Rbp0 bp0_src bp0 50
Vbn8 bn8_src 0 pwl(0 {vref/2} 200n {vref/2} 201n {vref})
Rbn8 bn8_src bn8 50
Vbn7 bn7_src 0 pwl(0 {vref/2} 220n {vref/2} 221n {vref})
Rbn7 bn7_src bn7 50
Vbn6 bn6_src 0 pwl(0 {vref/2} 240n {vref/2} 241n {vref})
Rbn6 bn6_src bn6 50
Vbn5 bn5_src 0 pwl(0 {vref/2} 260n {vref/2} 261n {vref})
Rbn5 bn5_src bn5 50
Vbn4 bn4_src 0 pwl(0 {vref/2} 280n {vref/2} 281n {vref})
Rbn4 bn4_src bn4 50
Vbn3 bn3_src 0 pwl(0 {vref/2} 300n {vref/2} 301n {vref})
Rbn3 bn3_src bn3 50
Vbn2 bn2_src 0 pwl(0 {vref/2} 320n {vref/2} 321n {vref})
Rbn2 bn2_src bn2 50
Vbn1 bn1_src 0 pwl(0 {vref/2} 340n {vref/2} 341n {vref})
Rbn1 bn1_src bn1 50
Vbn0 bn0_src 0 pwl(0 {vref/2} 360n {vref/2} 361n {vref})
Rbn0 bn0_src bn0 50
Vbpd bpd_src 0 0
Rbpd bpd_src bpd 50
Vbnd bnd_src 0 0
Rbnd bnd_src bnd 50

.control
set num_threads=1
save top_p top_n
tran 0.1n 390n
meas tran pa8 find v(top_p) at=18n
meas tran pb8 find v(top_p) at=38n
meas tran pa7 find v(top_p) at=38n
meas tran pb7 find v(top_p) at=58n
meas tran pa6 find v(top_p) at=58n
meas tran pb6 find v(top_p) at=78n
meas tran pa5 find v(top_p) at=78n
meas tran pb5 find v(top_p) at=98n
meas tran pa4 find v(top_p) at=98n
meas tran pb4 find v(top_p) at=118n
meas tran pa3 find v(top_p) at=118n
meas tran pb3 find v(top_p) at=138n
meas tran pa2 find v(top_p) at=138n
meas tran pb2 find v(top_p) at=158n
meas tran pa1 find v(top_p) at=158n
meas tran pb1 find v(top_p) at=178n
meas tran pa0 find v(top_p) at=178n
meas tran pb0 find v(top_p) at=198n
meas tran na8 find v(top_n) at=198n
meas tran nb8 find v(top_n) at=218n
meas tran na7 find v(top_n) at=218n
meas tran nb7 find v(top_n) at=238n
meas tran na6 find v(top_n) at=238n
meas tran nb6 find v(top_n) at=258n
meas tran na5 find v(top_n) at=258n
meas tran nb5 find v(top_n) at=278n
meas tran na4 find v(top_n) at=278n
meas tran nb4 find v(top_n) at=298n
meas tran na3 find v(top_n) at=298n
meas tran nb3 find v(top_n) at=318n
meas tran na2 find v(top_n) at=318n
meas tran nb2 find v(top_n) at=338n
meas tran na1 find v(top_n) at=338n
meas tran nb1 find v(top_n) at=358n
meas tran na0 find v(top_n) at=358n
meas tran nb0 find v(top_n) at=378n
* bit weights in volts of differential top-plate move for a vcm to rail switch
let w8 = (pb8 - pa8) + (nb8 - na8)
let w7 = (pb7 - pa7) + (nb7 - na7)
let w6 = (pb6 - pa6) + (nb6 - na6)
let w5 = (pb5 - pa5) + (nb5 - na5)
let w4 = (pb4 - pa4) + (nb4 - na4)
let w3 = (pb3 - pa3) + (nb3 - na3)
let w2 = (pb2 - pa2) + (nb2 - na2)
let w1 = (pb1 - pa1) + (nb1 - na1)
let w0 = (pb0 - pa0) + (nb0 - na0)
let below = w7 + w6 + w5 + w4 + w3 + w2 + w1 + w0
let lsb = 2 * (w8 + below) / 1022
let dnl = (w8 - below) / lsb - 1
echo "dnl_mid_lsb = $&dnl"
.endc
.end
