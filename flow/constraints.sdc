current_design rx_logic

set clk_period 2286
create_clock -name wclk -period $clk_period [get_ports wclk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# deserializer_tb on the retimed deserialiser, schematic: the words move 79.9 ps (ff) to 165.1 ps (ss, doubled
# wire loads) after the fall of wclk
set words [get_ports {data[*] err[*]}]
set_input_delay -clock wclk -clock_fall -min 79.9 $words
set_input_delay -clock wclk -clock_fall -max 165.1 $words

# the codes drive DACs that take them without a clock, so no cycle timing applies. The error thresholds change
# every 64 words in mission mode too, and every count leaves out the words after each change (WINDOW[15:8],
# 8 by default), which covers the settling of the threshold DACs
set_false_path -to [get_ports {boost[*] gain[*] h1[*] h2[*] ref_data_* ref_error_*}]

# the status pins are untimed levels, so a reader outside the slice must synchronise them, and firmware reads
# the same bits in STATUS through the register port
set_false_path -to [get_ports {locked failed state[*]}]

# the APB master runs on wclk, and pready and pslverr follow psel within the access phase, so the master
# and the logic take 30 % of the period each way
set_input_delay -clock wclk [expr 0.3 * $clk_period] [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set_output_delay -clock wclk [expr 0.3 * $clk_period] [get_ports {prdata[*] pready pslverr}]

# rst_n is asynchronous and released through the two-flop synchroniser
set_false_path -from [get_ports rst_n]
