read_liberty $env(LIBERTY)
read_verilog $env(NETLIST)
link_design frisar_logic
read_spef $env(SPEF)
read_sdc $env(SDC)
set_propagated_clock [all_clocks]

# ACTIVITY
read_vcd -scope frisar_logic_replay_tb/dut $env(VCD)
report_activity_annotation

report_power -digits 6
