* frisar_logic in d_cosim, with its input and output bridges
* The including deck defines .param vdd and the model frisar_logic_vvp,
* the one line that holds the absolute path of the image made by
* scripts/build_cosim.sh:
*   .model frisar_logic_vvp d_cosim simulation="ivlng" delay=10p
*   + sim_args=["/abs/path/build/cosim/frisar_logic.vvp"]
* The logic appends each code to codes.txt in ngspice's working folder.

* INPUTS
* 50 ps in place of the bridge's 1 ns default
Alogic_in [clk_int comp_out rst_n dither_en]
+ [logic_clk logic_comp logic_rst_n logic_dither_en] frisar_logic_in
.model frisar_logic_in adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=50p fall_delay=50p

* LOGIC
* Nodes follow frisar_logic's out_bus from bit 35 down, and valid and
* dout stay digital. The model line sets delay=10p in place of 1 ns.
Alogic [logic_clk logic_comp logic_rst_n logic_dither_en]
+ [logic_valid logic_dout9 logic_dout8 logic_dout7 logic_dout6 logic_dout5
+  logic_dout4 logic_dout3 logic_dout2 logic_dout1 logic_dout0
+  logic_sample
+  logic_up8 logic_up7 logic_up6 logic_up5 logic_up4 logic_up3 logic_up2 logic_up1 logic_up0
+  logic_dn8 logic_dn7 logic_dn6 logic_dn5 logic_dn4 logic_dn3 logic_dn2 logic_dn1 logic_dn0
+  logic_code3 logic_code2 logic_code1 logic_code0 logic_apply logic_cmp_en] frisar_logic_vvp

* OUTPUTS
Alogic_out
+ [logic_sample
+  logic_up8 logic_up7 logic_up6 logic_up5 logic_up4 logic_up3 logic_up2 logic_up1 logic_up0
+  logic_dn8 logic_dn7 logic_dn6 logic_dn5 logic_dn4 logic_dn3 logic_dn2 logic_dn1 logic_dn0
+  logic_code3 logic_code2 logic_code1 logic_code0 logic_apply logic_cmp_en]
+ [sample up8 up7 up6 up5 up4 up3 up2 up1 up0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+  code3 code2 code1 code0 apply cmp_en] frisar_logic_out
.model frisar_logic_out dac_bridge out_low=0 out_high={vdd} t_rise=200p t_fall=200p
