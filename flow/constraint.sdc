# nahla_ctl timing: SCK at 50 MHz, slow and fast corners

current_design nahla_ctl

# Clock
create_clock -name SCK -period 20.0 [get_ports SCK]
set_clock_uncertainty -setup 0.25 [get_clocks SCK]
set_clock_uncertainty -hold 0.05 [get_clocks SCK]

# Derates, 5% early and late on cells and nets
set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late 1.05 -cell_delay -net_delay

# Drivers and loads
# A buf_2 stands in for the pad buffer ahead of each input. Each mode line
# feeds one or two inv_1 in nahla_core over a few hundred micrometres of wire.
set inputs [get_ports {SDI SLE RSTN}]
set outputs [get_ports {PD DET_EN SEL[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {SCK SDI SLE RSTN}]
set_load 0.05 $outputs

# Serial port, against the rising SCK edge at the pin
# An input may change from the edge itself up to half a period after it.
# RSTN is held to the same window rather than cut, so that its release gets
# recovery and removal checks against SCK.
set_input_delay -clock SCK -max 10.0 $inputs
set_input_delay -clock SCK -min 0.0 $inputs

# Mode lines
# Nothing captures them on SCK, but they must settle within half a period of
# the latch edge.
set_output_delay -clock SCK -max 10.0 $outputs
set_output_delay -clock SCK -min 0.0 $outputs
