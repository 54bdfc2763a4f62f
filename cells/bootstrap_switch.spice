.subckt bootstrap_switch vin vout sample vdd vss

* CONTROL INVERTER
XMinvp sampleb sample vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fast rise of sampleb, which starts the turn-off
XMinvn sampleb sample vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* MAIN SWITCH
* 16 um keeps Ron under 60 ohm at vin = 1.75 V, where body effect is largest. Four fingers keep the
* gate node short in the layout, with vout on the two inner strips.
XMs vout gate vin vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.64 as=3.8 pd=17.32 ps=25.9

* BOOST CAPACITOR
* 24 x 24 um (about 1.15 pF) holds Vgs above 0.92 vdd on the schematic and 0.917 vdd extracted against
* the gate node, whose load the wide discharge path raised (20 x 20 um left 0.90 at ff_hot)
XCb top bottom sky130_fd_pr__cap_mim_m3_1 w=24 l=24

* PRECHARGE, SAMPLE LOW
XMchg top gate vdd top sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbot bottom sampleb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Gate discharge goes through a thick-oxide cascode because the gate node reaches vin + vdd.
* The path is wide so that the gate falls through vin + Vth fast at every input. With 2 um devices the
* gate took 1.5 ns to reach vin + 0.7 V at a 0.15 V input and 1.0 ns at 1.65 V, and the sampled charge
* carried an odd bow of 0.6 LSB, HD3 -64 dBc at tt.
XMgcas gate vdd gdis vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMgoff gdis sampleb vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.32 as=2.48 pd=8.66 ps=17.24

* BOOST, SAMPLE HIGH
* Thick oxide on the top-plate devices, which see up to vin + vdd across gate and drain
XMtop gate pgate top top sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpup pgate gate top top sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpdn pmid sample vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpcas pgate vdd pmid vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMin bottom gate vin vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends bootstrap_switch
