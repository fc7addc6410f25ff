# kerla_logic constraints

current_design kerla_logic

# ck250 from deser8's Johnson divider, ck125 divided from it there
# ck125 rises a divider clock-to-Q and a buffer after ck250, in both Liberty corners.
create_clock -name ck250 -period 4.0 [get_ports ck250]
create_clock -name ck125 -period 8.0 [get_ports ck125]
set_clock_latency -source -early 0.10 [get_clocks ck125]
set_clock_latency -source -late  0.60 [get_clocks ck125]

# the board's reference
create_clock -name refclk -period 6.4 [get_ports refclk]

set_clock_uncertainty -setup 0.10 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]
set_clock_transition 0.15 [all_clocks]

if {[info exists ::clock_tree_built]} {
    set_propagated_clock [all_clocks]
}

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# Port budgets count from the mean clock arrival at this block's registers, because deser8,
# the APB master and the interpolator's level shifters sit on the same trees once placed.
source /opt/signoff/sdc.tcl
set at_ck250 [at_mean_arrival ck250]
set at_ck125 [at_mean_arrival ck125]

# samples from deser8's load register on ck250
set_driving_cell -lib_cell sg13g2_dfrbp_1 -pin Q [get_ports {samples[*]}]
set_input_delay {*}$at_ck250 -max 0.60 [get_ports {samples[*]}]
set_input_delay {*}$at_ck250 -min 0.10 [get_ports {samples[*]}]

# APB port on ck125, 40 % of the period outside and a master's clock-to-Q at least
set apb_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set apb_outputs [get_ports {prdata[*] pready pslverr}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $apb_inputs
set_input_delay {*}$at_ck125 -max 3.2 $apb_inputs
set_input_delay {*}$at_ck125 -min 0.2 $apb_inputs
set_output_delay {*}$at_ck125 -max 3.2 $apb_outputs
set_output_delay {*}$at_ck125 -min 0.0 $apb_outputs

# recovered words and lock flag on ck125
set word_outputs [get_ports {data_word[*] edge_word[*] locked}]
set_output_delay {*}$at_ck125 -max 3.2 $word_outputs
set_output_delay {*}$at_ck125 -min 0.0 $word_outputs

# interpolator lines on ck250, with a quarter period for the level shifters and wire
set pi_lines [get_ports {steer_d[*] sign_d_i sign_d_q steer_e[*] sign_e_i sign_e_q}]
set_output_delay {*}$at_ck250 -max 1.0 $pi_lines
set_output_delay {*}$at_ck250 -min 0.0 $pi_lines

set_load 0.010 [all_outputs]

# Bound the reset and the Gray count into ck125 instead of cutting them. rst_n is released
# through a synchroniser in every domain, and the count changes one bit a refclk cycle, so its
# skew must stay within one refclk period.
set_max_delay 4.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
set_max_delay 6.4 -ignore_clock_latency -from [get_clocks refclk] -to [get_clocks ck125]
set_false_path -hold -from [get_clocks refclk] -to [get_clocks ck125]

# The word registers load only on the ck250 edge where ck125 falls (mid_word), so ck125 never
# captures them on the edge that changes them. Their hold counts from the ck125 edge before.
set word_registers [get_cells {capture.hold_data* capture.hold_edge* detector.word_*}]
set_multicycle_path -hold 1 -from $word_registers -to [get_clocks ck125]
