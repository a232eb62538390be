# dq_logic at WIDTH 16: constraints in ps and fF (ASAP7 Liberty units).
# The port windows are the transistor blocks' own, measured at ss and ff (README, Interface timing);
# each delay below takes the tighter of the two corners.

set period 1000.0   ;# one 16-bit word at 16 Gb/s

# clocks
create_clock -name clk -period $period [get_ports clk]
# word_clk loads tx_ser16to4; it comes from clk's source a quarter word later and has no pin on dq_logic
create_clock -name word_clk -period $period -waveform [list 250.0 [expr 250.0 + $period / 2]]
# rx_word_clk is divided in rx_des4to16 from the received WCK, whose phase against clk is set at power-up
create_clock -name rx_word_clk -period $period [get_ports rx_word_clk]

# the two word clocks have no fixed phase; results cross by handshake and two-register synchronizers
set_clock_groups -asynchronous -group {clk word_clk} -group {rx_word_clk}

# 20 ps of cycle jitter on each clock, and 20 ps of hold margin
set_clock_uncertainty -setup 20.0 [all_clocks]
set_clock_uncertainty -hold 20.0 [all_clocks]

# 5 % on every cell and net delay, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports are driven by a small buffer and see a few latch inputs and their wire
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 4.0 [all_outputs]

# tx_word into tx_ser16to4, against the word_clk rise that loads it: the word may change until
# 152 ps (ss) or 141 ps (ff) after the rise, and must hold until 407 ps (ss) or 394 ps (ff) after it
set tx_latest_change 141.0
set tx_hold_until 407.0
set_output_delay -clock word_clk -max [expr -$tx_latest_change] [get_ports {tx_word[*]}]
set_output_delay -clock word_clk -min [expr -$tx_hold_until] [get_ports {tx_word[*]}]

# rx_word from rx_des4to16, against the rx_word_clk rise: it changes from 25.5 ps (ff) and is
# settled by 86.9 ps (ss); the delays leave about 3 ps and 5.5 ps of guard band around that
# window, and dq_logic captures it on the falling edge
set rx_earliest_change 20.0
set rx_latest_settle 90.0
set_input_delay -clock rx_word_clk -max $rx_latest_settle [get_ports {rx_word[*]}]
set_input_delay -clock rx_word_clk -min $rx_earliest_change [get_ports {rx_word[*]}]

# the controller's side: register bus and user data on clk, received data on rx_word_clk,
# each with 30 % of the cycle outside
set outside [expr 0.3 * $period]
set_input_delay -clock clk $outside [get_ports {reg_write reg_addr[*] reg_wdata[*] tx_data[*]}]
set_output_delay -clock clk $outside [get_ports {reg_rdata[*] trained failed}]
set_output_delay -clock rx_word_clk $outside [get_ports {rx_data[*] rx_valid}]

# rst_n asserts asynchronously and is released through reset_sync in each domain
set_false_path -from [get_ports rst_n]
# up is the duty detector's 2 ns average, read through a two-register synchronizer
set_false_path -from [get_ports up]
# the code pins change only between measurements: every loop waits for the block to settle
# (ladder, trim, detector average) before it reads a decision again
set_false_path -to [get_ports {trim[*] duty[*] code_p[*] code_n[*] dfe_force[*] cal odt_en chop}]
