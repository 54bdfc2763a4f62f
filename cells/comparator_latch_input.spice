.subckt comparator_latch_input gatep gaten clk drainp drainn vss
xmtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, sets the evaluation current; drawn as two halves of 0.5 um
xmp drainp gatep tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gm for a 0.05 mV latch term
xmn drainn gaten tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends comparator_latch_input
