.subckt cdac_switches up8 up7 up6 up5 up4 up3 up2 up1 up0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 vref vcm vdd vss

* BIT SLICES
* Widths scale with the bit's capacitance down to the kit's minimum, so every
* bottom plate has about the same time constant (about 0.5 ns at bit 8).
* The vcm switches of bits 8 to 5 are twice that. vcm is still moving at the sampling instant while
* it recovers, and the plates must follow it closely with the drawn array's plate wiring on them.
Xs8 up8 dn8 bp8 bn8 vref vcm vdd vss cdac_switch_bit wn=4 wp=8 wc=8 wd=2
Xs7 up7 dn7 bp7 bn7 vref vcm vdd vss cdac_switch_bit wn=2 wp=4 wc=4 wd=1
Xs6 up6 dn6 bp6 bn6 vref vcm vdd vss cdac_switch_bit wn=1 wp=2 wc=2 wd=0.5
Xs5 up5 dn5 bp5 bn5 vref vcm vdd vss cdac_switch_bit wn=0.5 wp=1 wc=1 wd=0.42
Xs4 up4 dn4 bp4 bn4 vref vcm vdd vss cdac_switch_bit wn=0.42 wp=0.5 wc=0.42 wd=0.42
Xs3 up3 dn3 bp3 bn3 vref vcm vdd vss cdac_switch_bit wn=0.42 wp=0.42 wc=0.42 wd=0.42
Xs2 up2 dn2 bp2 bn2 vref vcm vdd vss cdac_switch_bit wn=0.42 wp=0.42 wc=0.42 wd=0.42
Xs1 up1 dn1 bp1 bn1 vref vcm vdd vss cdac_switch_bit wn=0.42 wp=0.42 wc=0.42 wd=0.42
Xs0 up0 dn0 bp0 bn0 vref vcm vdd vss cdac_switch_bit wn=0.42 wp=0.42 wc=0.42 wd=0.42
.ends cdac_switches

* One bit, both sides. The P plate goes to vref on up and to vss on dn; the N plate the other way.
.subckt cdac_switch_bit up dn bp bn vref vcm vdd vss wn=1 wp=2 wc=1 wd=0.5

* INPUT BUFFERS
Xiu1 up upb vdd vss cdac_switch_inv wn={wd} wp={2*wd}
Xiu2 upb upd vdd vss cdac_switch_inv wn={wd} wp={2*wd}
Xid1 dn dnb vdd vss cdac_switch_inv wn={wd} wp={2*wd}
Xid2 dnb dnd vdd vss cdac_switch_inv wn={wd} wp={2*wd}

* VCM ENABLE, NOR OF UP AND DN
XMcmp1 cmx up vdd vdd sky130_fd_pr__pfet_01v8 w={4*wd} l=0.15 ad={0.29*4*wd} as={0.29*4*wd} pd={2*(4*wd+0.29)} ps={2*(4*wd+0.29)}
XMcmp2 cm dn cmx vdd sky130_fd_pr__pfet_01v8 w={4*wd} l=0.15 ad={0.29*4*wd} as={0.29*4*wd} pd={2*(4*wd+0.29)} ps={2*(4*wd+0.29)}
XMcmn1 cm up vss vss sky130_fd_pr__nfet_01v8 w={wd} l=0.15 ad={0.29*wd} as={0.29*wd} pd={2*(wd+0.29)} ps={2*(wd+0.29)}
XMcmn2 cm dn vss vss sky130_fd_pr__nfet_01v8 w={wd} l=0.15 ad={0.29*wd} as={0.29*wd} pd={2*(wd+0.29)} ps={2*(wd+0.29)}

* P PLATE
XMpref bp upb vref vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMpgnd bp dnd vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
* Low-threshold device because vcm sits at 0.75 V, where a plain nfet has little overdrive at ss and 1.71 V
XMpcm bp cm vcm vss sky130_fd_pr__nfet_01v8_lvt w={wc} l=0.15 ad={0.29*wc} as={0.29*wc} pd={2*(wc+0.29)} ps={2*(wc+0.29)}

* N PLATE
XMnref bn dnb vref vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMngnd bn upd vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMncm bn cm vcm vss sky130_fd_pr__nfet_01v8_lvt w={wc} l=0.15 ad={0.29*wc} as={0.29*wc} pd={2*(wc+0.29)} ps={2*(wc+0.29)}
.ends cdac_switch_bit

.subckt cdac_switch_inv a y vdd vss wn=0.42 wp=0.84
XMp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends cdac_switch_inv
