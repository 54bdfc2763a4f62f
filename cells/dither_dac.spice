.subckt dither_dac code3 code2 code1 code0 apply ditp ditn vcm vref vdd vss

* LADDER
* 32 segments of 3.1 kOhm for 100 kOhm
xr0 tap1 vss vss sky130_fd_pr__res_high_po w=1.41 l=12.4
xr1 tap2 tap1 vss sky130_fd_pr__res_high_po w=1.41 l=12.4
xr2 tap3 tap2 vss sky130_fd_pr__res_high_po w=1.41 l=12.4
xr3 tap4 tap3 vss sky130_fd_pr__res_high_po w=1.41 l=12.4
xr4 tap5 tap4 vss sky130_fd_pr__res_high_po w=1.41 l=12.4
xr5 tap6 tap5 vss sky130_fd_pr__res_high_po w=1.41 l=12.4
xr6 tap7 tap6 vss sky130_fd_pr__res_high_po w=1.41 l=12.4
xr7 tap8 tap7 vss sky130_fd_pr__res_high_po w=1.41 l=12.4
xr8 tap9 tap8 vss sky130_fd_pr__res_high_po w=1.41 l=12.4
xr9 tap10 tap9 vss sky130_fd_pr__res_high_po w=1.41 l=12.4
xr10 tap11 tap10 vss sky130_fd_pr__res_high_po w=1.41 l=12.4
xr11 tap12 tap11 vss sky130_fd_pr__res_high_po w=1.41 l=12.4
xr12 tap13 tap12 vss sky130_fd_pr__res_high_po w=1.41 l=12.4
xr13 tap14 tap13 vss sky130_fd_pr__res_high_po w=1.41 l=12.4
xr14 tap15 tap14 vss sky130_fd_pr__res_high_po w=1.41 l=12.4
xr15 vcm tap15 vss sky130_fd_pr__res_high_po w=1.41 l=12.4
xr16 tap17 vcm vss sky130_fd_pr__res_high_po w=1.41 l=12.4
xr17 tap18 tap17 vss sky130_fd_pr__res_high_po w=1.41 l=12.4
xr18 tap19 tap18 vss sky130_fd_pr__res_high_po w=1.41 l=12.4
xr19 tap20 tap19 vss sky130_fd_pr__res_high_po w=1.41 l=12.4
xr20 tap21 tap20 vss sky130_fd_pr__res_high_po w=1.41 l=12.4
xr21 tap22 tap21 vss sky130_fd_pr__res_high_po w=1.41 l=12.4
xr22 tap23 tap22 vss sky130_fd_pr__res_high_po w=1.41 l=12.4
xr23 tap24 tap23 vss sky130_fd_pr__res_high_po w=1.41 l=12.4
xr24 tap25 tap24 vss sky130_fd_pr__res_high_po w=1.41 l=12.4
xr25 tap26 tap25 vss sky130_fd_pr__res_high_po w=1.41 l=12.4
xr26 tap27 tap26 vss sky130_fd_pr__res_high_po w=1.41 l=12.4
xr27 tap28 tap27 vss sky130_fd_pr__res_high_po w=1.41 l=12.4
xr28 tap29 tap28 vss sky130_fd_pr__res_high_po w=1.41 l=12.4
xr29 tap30 tap29 vss sky130_fd_pr__res_high_po w=1.41 l=12.4
xr30 tap31 tap30 vss sky130_fd_pr__res_high_po w=1.41 l=12.4
xr31 vref tap31 vss sky130_fd_pr__res_high_po w=1.41 l=12.4

* VCM DECOUPLING
* When apply rises, the dither plates draw their charge through the lower half of the ladder,
* nearly all of it from vcm, and every tap below follows the droop of vcm in proportion.
* The capacitor is sized for that droop at tap 15, which is far larger than the array's residual.
* Eight of the largest cell make 14.6 pF.
xdecouple0 vss vcm sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecouple1 vss vcm sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecouple2 vss vcm sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecouple3 vss vcm sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecouple4 vss vcm sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecouple5 vss vcm sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecouple6 vss vcm sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecouple7 vss vcm sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* INPUT BUFFERS
* PMOS twice the NMOS for balanced edges
xn_code0_bar code0_bar code0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; small pin load, drives 16 tree gates
xp_code0_bar code0_bar code0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xn_code0_buf code0_buf code0_bar vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; drives 16 tree gates
xp_code0_buf code0_buf code0_bar vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xn_code1_bar code1_bar code1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; small pin load, drives 8 tree gates
xp_code1_bar code1_bar code1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xn_code1_buf code1_buf code1_bar vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; drives 8 tree gates
xp_code1_buf code1_buf code1_bar vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xn_code2_bar code2_bar code2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; small pin load, drives 4 tree gates
xp_code2_bar code2_bar code2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xn_code2_buf code2_buf code2_bar vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; drives 4 tree gates
xp_code2_buf code2_buf code2_bar vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xn_code3_bar code3_bar code3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; small pin load, drives 2 tree gates
xp_code3_bar code3_bar code3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xn_code3_buf code3_buf code3_bar vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; drives 2 tree gates
xp_code3_buf code3_buf code3_bar vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* apply_bar falls one stage before apply_buf rises, so the plates are released before they connect
xn_apply_bar apply_bar apply vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; same pin load as the code inputs
xp_apply_bar apply_bar apply vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xn_apply_buf apply_buf apply_bar vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; drives the two output switches
xp_apply_buf apply_buf apply_bar vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* SWITCH TREES
* 1 um switches for ss_cold, five in series up to 0.70 V

* DITP TREE, CODE0
xditp1_0 ditp_level1_0 code0_bar vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xditp1_1 ditp_level1_0 code0_buf tap1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xditp1_2 ditp_level1_1 code0_bar tap2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xditp1_3 ditp_level1_1 code0_buf tap3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xditp1_4 ditp_level1_2 code0_bar tap4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xditp1_5 ditp_level1_2 code0_buf tap5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xditp1_6 ditp_level1_3 code0_bar tap6 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xditp1_7 ditp_level1_3 code0_buf tap7 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xditp1_8 ditp_level1_4 code0_bar tap8 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xditp1_9 ditp_level1_4 code0_buf tap9 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xditp1_10 ditp_level1_5 code0_bar tap10 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xditp1_11 ditp_level1_5 code0_buf tap11 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xditp1_12 ditp_level1_6 code0_bar tap12 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xditp1_13 ditp_level1_6 code0_buf tap13 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xditp1_14 ditp_level1_7 code0_bar tap14 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xditp1_15 ditp_level1_7 code0_buf tap15 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* DITP TREE, CODE1
xditp2_0 ditp_level2_0 code1_bar ditp_level1_0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xditp2_1 ditp_level2_0 code1_buf ditp_level1_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xditp2_2 ditp_level2_1 code1_bar ditp_level1_2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xditp2_3 ditp_level2_1 code1_buf ditp_level1_3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xditp2_4 ditp_level2_2 code1_bar ditp_level1_4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xditp2_5 ditp_level2_2 code1_buf ditp_level1_5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xditp2_6 ditp_level2_3 code1_bar ditp_level1_6 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xditp2_7 ditp_level2_3 code1_buf ditp_level1_7 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* DITP TREE, CODE2
xditp3_0 ditp_level3_0 code2_bar ditp_level2_0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xditp3_1 ditp_level3_0 code2_buf ditp_level2_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xditp3_2 ditp_level3_1 code2_bar ditp_level2_2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xditp3_3 ditp_level3_1 code2_buf ditp_level2_3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* DITP TREE, CODE3
xditp4_0 ditp_root code3_bar ditp_level3_0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xditp4_1 ditp_root code3_buf ditp_level3_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* DITN TREE, CODE0
* Gates swapped against the ditp tree, so this tree takes tap 15 - k
xditn1_0 ditn_level1_0 code0_buf vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xditn1_1 ditn_level1_0 code0_bar tap1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xditn1_2 ditn_level1_1 code0_buf tap2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xditn1_3 ditn_level1_1 code0_bar tap3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xditn1_4 ditn_level1_2 code0_buf tap4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xditn1_5 ditn_level1_2 code0_bar tap5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xditn1_6 ditn_level1_3 code0_buf tap6 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xditn1_7 ditn_level1_3 code0_bar tap7 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xditn1_8 ditn_level1_4 code0_buf tap8 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xditn1_9 ditn_level1_4 code0_bar tap9 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xditn1_10 ditn_level1_5 code0_buf tap10 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xditn1_11 ditn_level1_5 code0_bar tap11 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xditn1_12 ditn_level1_6 code0_buf tap12 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xditn1_13 ditn_level1_6 code0_bar tap13 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xditn1_14 ditn_level1_7 code0_buf tap14 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xditn1_15 ditn_level1_7 code0_bar tap15 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* DITN TREE, CODE1
xditn2_0 ditn_level2_0 code1_buf ditn_level1_0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xditn2_1 ditn_level2_0 code1_bar ditn_level1_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xditn2_2 ditn_level2_1 code1_buf ditn_level1_2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xditn2_3 ditn_level2_1 code1_bar ditn_level1_3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xditn2_4 ditn_level2_2 code1_buf ditn_level1_4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xditn2_5 ditn_level2_2 code1_bar ditn_level1_5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xditn2_6 ditn_level2_3 code1_buf ditn_level1_6 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xditn2_7 ditn_level2_3 code1_bar ditn_level1_7 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* DITN TREE, CODE2
xditn3_0 ditn_level3_0 code2_buf ditn_level2_0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xditn3_1 ditn_level3_0 code2_bar ditn_level2_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xditn3_2 ditn_level3_1 code2_buf ditn_level2_2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xditn3_3 ditn_level3_1 code2_bar ditn_level2_3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* DITN TREE, CODE3
xditn4_0 ditn_root code3_buf ditn_level3_0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xditn4_1 ditn_root code3_bar ditn_level3_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT SWITCHES
xditp_connect ditp apply_buf ditp_root vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; fifth switch of the path, as wide as the tree
xditp_rest ditp apply_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long, so its leakage at ff_hot stays off the plate
xditn_connect ditn apply_buf ditn_root vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; fifth switch of the path, as wide as the tree
xditn_rest ditn apply_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long, so its leakage at ff_hot stays off the plate

.ends dither_dac
