# CLOCKS
# The ring runs at 900 MHz, the fastest that any trial code reaches, and clk_word is half its rate.
create_clock -name clk_word -period 2.222 [get_ports clk_word]

# u_gearbox toggles clk_ctrl on every rising edge of clk_word.
set divider [get_pins {u_gearbox.clk_ctrl*/Q}]
create_generated_clock -name clk_ctrl -source [get_ports clk_word] -divide_by 2 $divider

# The register master and the receiver of rx_data are clocked from the clk_ctrl port, so their ports are timed
# against a clock forwarded to that pin. It is created only once the tree is built, to keep a second clock off
# the net that the tree builder starts from, and the ports are timed against clk_ctrl itself before that.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  create_generated_clock -name clk_ctrl_port -source $divider -divide_by 1 [get_ports clk_ctrl]
  set port_clock clk_ctrl_port
} else {
  set port_clock clk_ctrl
}

# DERATE
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# DRIVERS AND LOADS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# WORD INPUTS
# data and edge leave the retimer's output bank 0.45 ns after clk_word at most. The earliest change is taken
# at the edge itself, because the retimer's shortest clock-to-output is not characterised.
set word_inputs [get_ports {data[*] edge[*]}]
set_input_delay -clock clk_word -max 0.45 $word_inputs
set_input_delay -clock clk_word -min 0.0 $word_inputs

# REGISTER PORT AND RECEIVED DATA
set register_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set register_outputs [get_ports {reg_rdata[*] rx_data[*] rx_valid lock}]
set_input_delay -clock $port_clock -max 2.0 $register_inputs
set_input_delay -clock $port_clock -min 0.0 $register_inputs
set_output_delay -clock $port_clock -max 2.0 $register_outputs
set_output_delay -clock $port_clock -min 0.0 $register_outputs

# ANALOG CONTROLS
# The DAC codes, cp_en and boost drive static inputs of the analog lane, which never samples them. Each is
# bounded from the clock pin of its register by what the vote-to-DAC budget leaves after the integral path
# (32 ns less 30.47 ns), and a hold check has no meaning there.
set analog_outputs [get_ports {coarse[*] fine[*] cp_en boost[*]}]
set_max_delay 1.5 -ignore_clock_latency -to $analog_outputs
set_false_path -hold -to $analog_outputs

# RESET
# rst_n is asynchronous and u_reset synchronises its release, so its paths into the registers keep a bound of one
# word period and no hold check. ring_en is rst_n itself and only starts or stops the ring, so it is left untimed
# (the timer lists it as an unconstrained endpoint).
set_max_delay 2.222 -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# CLOCK CROSSING
# The clk_word registers that logic on clk_ctrl reads load only on the word edge where clk_ctrl falls, and
# rst_word_n is released while clk_ctrl is held low. None of them changes at a rising edge of clk_ctrl, so
# their hold is checked against the next word edge.
set word_to_control [get_cells {u_gearbox.pair_data* u_votes.a_up_sum* u_votes.a_down_sum* u_votes.b_counts*
  u_reset.rst_word_n*}]
set_multicycle_path -hold 1 -start -from $word_to_control -to [get_clocks clk_ctrl]
