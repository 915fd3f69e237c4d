# ctrl: ports timed against the macro's 50 MHz register clock
current_design ctrl

set period 20.0
set port_delay [expr {0.3 * $period}]

# The block has no clock of its own: the clock that launches and captures its ports is virtual.
create_clock -name vclk -period $period

# inputs from the macro's pins
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_input_delay -clock vclk -max $port_delay [all_inputs]
set_input_delay -clock vclk -min $port_delay [all_inputs]

# outputs
set_output_delay -clock vclk -max $port_delay [all_outputs]
set_output_delay -clock vclk -min $port_delay [all_outputs]

# Loads in pF: gate width at 1.3 fF/um (nfet_01v8) or 1.1 fF/um (pfet_01v8), tt from 0 to 1.8 V,
# plus the wire estimates of wires_ctrl. The DAC legs have no wire estimate; 5 fF stands for theirs.
set_load 0.170 [get_ports {sw[0]}]       ;# 1 bank unit: 121 um nfet, 10 fF wire
set_load 0.330 [get_ports {sw[1]}]       ;# 2 units: 242 um, 10 fF
set_load 0.640 [get_ports {sw[2]}]       ;# 4 units: 484 um, 10 fF
set_load 1.270 [get_ports {sw[3]}]       ;# 8 units: 968 um, 10 fF
set_load 0.011 [get_ports {swb[0]}]      ;# hold switches: 0.42 um nfet a unit, 10 fF wire
set_load 0.011 [get_ports {swb[1]}]
set_load 0.012 [get_ports {swb[2]}]
set_load 0.015 [get_ports {swb[3]}]
set_load 0.007 [get_ports {dac_on[0] dac_onb[0]}]    ;# 2 um pfet, 5 fF
set_load 0.009 [get_ports {dac_on[1] dac_onb[1]}]    ;# 4 um pfet, 5 fF
set_load 0.014 [get_ports {dac_on[2] dac_onb[2]}]    ;# 8 um pfet, 5 fF
set_load 0.130 [get_ports tail_en]       ;# buffer sinks 2 x 40 um and tail 4 um nfet, 20 fF wire
set_load 0.030 [get_ports tail_enb]      ;# tail 8 um pfet and 1 um nfet, 20 fF wire
set_load 0.024 [get_ports lo_on]         ;# divider 2 um nfet and 1 um pfet, 20 fF wire
set_load 0.023 [get_ports lo_onb]        ;# divider two 1 um nfets, 20 fF wire

# No max transition beyond Liberty's: no hd cell brings sw[3]'s 1.27 pF under 2 ns at the slow
# corner, and a bank switch's gate only has to settle within the period.
