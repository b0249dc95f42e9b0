# The wake-up sequencer: the converter's 1 MHz clock on clk.
current_design empas_seq

create_clock -name clk -period 1000 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# en is asynchronous: it resets every register, and its release is synchronised by two stages.
# At the release, the first stage's D is 1 (it may go metastable: the second stage resolves it),
# and every other register's D equals its reset value (the second stage's D is the first's 0,
# and the count holds while the synchroniser's output is 0), so no recovery or removal arc
# from en bears on the function.
set_false_path -from [get_ports en]

# hold drives the ramp's reset switch in the same macro: give it a fifth of the cycle.
set_output_delay 200 -clock clk [get_ports hold]
set_load 0.02 [get_ports hold]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {en}]
