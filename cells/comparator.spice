.subckt comparator inp inn clk_cmp out vdd vss
xpreamp inp inn pre_p pre_n vdd vss comparator_preamp
xinput pre_p pre_n clk_cmp drain_p drain_n vss comparator_latch_input
xregen drain_p drain_n clk_cmp set_b reset_b vdd vss comparator_regen
xhold set_b reset_b out vdd vss comparator_hold
.ends comparator

.subckt comparator_preamp inp inn outp outn vdd vss
* BIAS
xrref1 vdd ref1 vss sky130_fd_pr__res_high_po w=0.35 l=27 $ 4 x 27 um, about 110 kohm for 10 uA
xrref2 ref1 ref2 vss sky130_fd_pr__res_high_po w=0.35 l=27
xrref3 ref2 ref3 vss sky130_fd_pr__res_high_po w=0.35 l=27
xrref4 ref3 bias vss sky130_fd_pr__res_high_po w=0.35 l=27
xmref bias bias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide for 0.1 V vdsat
xmtail1 tail bias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ two units, 20 uA tail
xmtail2 tail bias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* INPUT PAIR
* lvt keeps the tail node near 0.18 V at 0.8 V common mode in ss_cold, about twice its vdsat.
xmp outn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ gm/id near 20, about 22 fF input
xmn outp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* LOADS
* Four 25 um segments each, interleaved with the other load's in the layout.
* There is no bandwidth capacitor. The drawn outputs' wiring (about 11 fF a side) limits the noise
* bandwidth, and a 2 x 2 um MIM between them kept the outputs on the side of a full-scale input past
* the next clock edge at ff, res and cap high.
xrlp1 vdd load_p1 vss sky130_fd_pr__res_high_po w=0.69 l=25 $ about 48 kohm in all, gain near 8
xrlp2 load_p1 load_p2 vss sky130_fd_pr__res_high_po w=0.69 l=25
xrlp3 load_p2 load_p3 vss sky130_fd_pr__res_high_po w=0.69 l=25
xrlp4 load_p3 outp vss sky130_fd_pr__res_high_po w=0.69 l=25
xrln1 vdd load_n1 vss sky130_fd_pr__res_high_po w=0.69 l=25
xrln2 load_n1 load_n2 vss sky130_fd_pr__res_high_po w=0.69 l=25
xrln3 load_n2 load_n3 vss sky130_fd_pr__res_high_po w=0.69 l=25
xrln4 load_n3 outn vss sky130_fd_pr__res_high_po w=0.69 l=25
.ends comparator_preamp

.subckt comparator_regen drainp drainn clk set_b reset_b vdd vss
* CROSS-COUPLED PAIR
xnset set_b reset_b drainp vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, low switched charge
xnreset reset_b set_b drainn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpset set_b reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twice the nfet for mobility
xpreset reset_b set_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* RESET SWITCHES
xrset set_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ resets in well under 1 ns
xrreset reset_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrdrainp drainp clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrdrainn drainn clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends comparator_regen

.subckt comparator_hold set_b reset_b out vdd vss
* BUFFERS
* The inverters give both latch outputs the same load whatever the held state. Driving the
* set-reset latch directly gave a state-dependent offset larger than half an LSB.
xpbufs set set_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ small load on the latch
xnbufs set set_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpbufr reset reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnbufr reset reset_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* NOR LATCH
xpout1 mid_out reset vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum logic sizes
xpout2 out out_b mid_out vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnout1 out reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnout2 out out_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpoutb1 mid_out_b set vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpoutb2 out_b out mid_out_b vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnoutb1 out_b set vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnoutb2 out_b out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends comparator_hold
