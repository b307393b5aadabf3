# purse_sup3v3_ctrl: 40 kHz RC timebase (25 us), serial clock up to 1 MHz.
current_design purse_sup3v3_ctrl
set clk_period 25000
create_clock -name clk  -period $clk_period [get_ports clk]
create_clock -name sclk -period 1000 [get_ports sclk]
set_clock_groups -asynchronous -group {clk} -group {sclk}
set_input_delay  100 -clock clk  [get_ports {por_n good cmp tm_trim}]
set_input_delay  100 -clock sclk [get_ports {scs_n sdi}]
set_output_delay 100 -clock clk  [get_ports {rst_rel osc_en hyst_dis cal_n cell_en* fine* id_valid}]
set_output_delay 100 -clock sclk [get_ports sdo]
set_load 0.02 [all_outputs]
