.subckt frisar_core vinp vinn vref vdd vss clk sample
+ up8 up7 up6 up5 up4 up3 up2 up1 up0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ code3 code2 code1 code0 apply cmp_en comp_out clk_int

* SAMPLING SWITCHES
Xbsp vinp top_p sample vdd vss bootstrap_switch
Xbsn vinn top_n sample vdd vss bootstrap_switch

* CAPACITOR ARRAY
Xcdac top_p top_n bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpd bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bnd vss cdac

* BOTTOM-PLATE SWITCHES
Xsw up8 up7 up6 up5 up4 up3 up2 up1 up0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 vref vcm vdd vss cdac_switches

* DITHER AND VCM
Xdit code3 code2 code1 code0 apply bpd bnd vcm vref vdd vss dither_dac

* COMPARATOR AND CLOCKS
* The comparator joins the top plates only from cmp_en, one cycle after the sampling instant, and rests
* at vcm while the array samples, so the charge on its inputs no longer follows the input.
Xcin top_p top_n cmp_p cmp_n cmp_en sample vcm vdd vss comparator_input
Xcmp cmp_p cmp_n clk_cmp comp_out vdd vss comparator
Xclk clk cmp_en clk_int clk_cmp vdd vss clock_buffer

* ON-CHIP DECOUPLING
* About 10 pF on vref holds a bit-8 switching to a few mV of droop before the package path recovers it
XCdref1 vref vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCdref2 vref vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCdvdd1 vdd vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCdvdd2 vdd vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* SUPPLY DAMPING
* 1 nH of package against 10 pF rings near 1.6 GHz with a Q of 10. A 10 ohm, 20 pF snubber on each
* supply takes the Q below 1, so every edge settles in a few ns instead of tens.
XRsnref vref snref sky130_fd_pr__res_generic_po w=5 l=1
XCsnref1 snref vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCsnref2 snref vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCsnref3 snref vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCsnref4 snref vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XRsnvdd vdd snvdd sky130_fd_pr__res_generic_po w=5 l=1
XCsnvdd1 snvdd vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCsnvdd2 snvdd vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCsnvdd3 snvdd vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCsnvdd4 snvdd vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* ESTIMATED WIRE LOADS
* The drawn array brings its own wiring with its extraction. These estimates stand for the routes
* between blocks until the core is drawn: top plates to the comparator and sampling switches, plate
* buses to the switches and the dither DAC.
Cwtp top_p vss 5f
Cwtn top_n vss 5f
Cwcp top_p top_n 1f
Cwip cmp_p vss 3f
Cwin cmp_n vss 3f
Cwb8p bp8 vss 5f
Cwb8n bn8 vss 5f
Cwb7p bp7 vss 5f
Cwb7n bn7 vss 5f
Cwb6p bp6 vss 4f
Cwb6n bn6 vss 4f
Cwb5p bp5 vss 4f
Cwb5n bn5 vss 4f
Cwb4p bp4 vss 3f
Cwb4n bn4 vss 3f
Cwb3p bp3 vss 3f
Cwb3n bn3 vss 3f
Cwb2p bp2 vss 3f
Cwb2n bn2 vss 3f
Cwb1p bp1 vss 3f
Cwb1n bn1 vss 3f
Cwb0p bp0 vss 3f
Cwb0n bn0 vss 3f
Cwdp bpd vss 3f
Cwdn bnd vss 3f
Cwvcm vcm vss 50f
Cwclk clk_cmp vss 20f
Cwcmp comp_out vss 10f
.ends frisar_core
