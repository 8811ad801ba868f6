# ASHREF trim decoder constraints

current_design ashref_trimdec

# virtual system clock
set clk_period 20.0
create_clock -name vclk -period $clk_period

# TRIM and EN come from the system's trim register and only change when it is written.
# The budget gives 6 ns of the cycle to that register and the wire across the chip, and
# keeps 6 ns after the decoder for the wire to the ladder and its tap gates.
set_input_delay -clock vclk -max 6.0 [get_ports {TRIM[*] EN}]
set_input_delay -clock vclk -min 1.0 [get_ports {TRIM[*] EN}]
set_output_delay -clock vclk -max 6.0 [get_ports {SEL[*]}]
set_output_delay -clock vclk -min 0.0 [get_ports {SEL[*]}]

# drive and load
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {TRIM[*] EN}]
set_load 0.02 [get_ports {SEL[*]}]
