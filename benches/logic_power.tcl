source [file join [file dirname [info script]] .. flow load_routed.tcl]

# ACTIVITY
read_vcd -scope frisar_logic_replay_tb/dut $env(VCD)
report_activity_annotation

report_power -digits 6
