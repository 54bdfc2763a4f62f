# ROUTED LOGIC
# The caller names the Liberty view, the routed netlist, its SPEF and the SDC in the environment
read_liberty $env(LIBERTY)
read_verilog $env(NETLIST)
link_design frisar_logic
read_spef $env(SPEF)
read_sdc $env(SDC)
set_propagated_clock [all_clocks]
