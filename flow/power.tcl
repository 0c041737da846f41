# Power of the routed sequencer at 1.2 V and 25 C, from the kit's typical library and the flow's parasitics

read_liberty $::env(PLATFORM_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
read_verilog $::env(RESULTS)/6_final.v
link_design knitratio_sequencer
read_spef $::env(RESULTS)/6_final.spef

create_clock -name clk -period 125 [get_ports clk]
set_propagated_clock [all_clocks]

# activity
# rst_n is static in operation. CMP rises and falls once a ramp, and the shortest ramp with its reset and
# synchroniser lasts about 12 clock periods, so it toggles at most 0.17 times a period.
set_power_activity -input -activity 0
set_power_activity -input_ports cmp -activity 0.17

report_power
