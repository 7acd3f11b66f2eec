current_design savtx_decoder

set clk_period 50.0
set derate 0.05
source $::env(DCLK_TIMING)

# CLOCKS
# CLK reaches no pin of the decoder: it times the modem's launch and the latches' window. DCLK has
# the same edges, late by the delay chain at each corner.
create_clock -name CLK -period $clk_period -waveform [list 0 [expr {$clk_period / 2}]]
create_clock -name DCLK -period $clk_period -waveform [list 0 [expr {$clk_period / 2}]] [get_ports clk]

# Source latency takes no timing derate, so it carries the 5 % itself: fast chain early, slow late.
foreach edge {rise fall} {
    set_clock_latency -source -early -$edge [expr {(1 - $derate) * $dclk_delay(fast,$edge)}] [get_clocks DCLK]
    set_clock_latency -source -late -$edge [expr {(1 + $derate) * $dclk_delay(slow,$edge)}] [get_clocks DCLK]
}

# The timer adds only the load-dependent part of a driving cell's delay, so the latency above is
# the chain unloaded and the last delay cell drives the port.
set_driving_cell -lib_cell sky130_fd_sc_hd__clkdlybuf4s50_1 -pin X -min \
    -input_transition_rise $dclk_slew(fast,rise) -input_transition_fall $dclk_slew(fast,fall) [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__clkdlybuf4s50_1 -pin X -max \
    -input_transition_rise $dclk_slew(slow,rise) -input_transition_fall $dclk_slew(slow,fall) [get_ports clk]

# DERATE
set_timing_derate -early [expr {1 - $derate}]
set_timing_derate -late [expr {1 + $derate}]

# INPUTS
# The modem launches CODE and releases rst_n 1 ns after CLK's falling edge; DCLK samples them
# half a period later. A kit buf_4 stands in for the modem's driver.
set inputs [get_ports {code[*] rst_n}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X $inputs
set_input_delay 1.0 -clock CLK -clock_fall $inputs

# OUTPUTS
# Each line drives one sky130_fd_sc_hd__buf_4. Data must be stable 10 ns before the falling edge
# that the latches open on, and change no sooner than 1 ns after they close on the rising edge.
set outputs [all_outputs]
set buffer_loads [lmap pin [get_lib_pins */sky130_fd_sc_hd__buf_4/A] {get_property $pin capacitance}]
set_load -min [tcl::mathfunc::min {*}$buffer_loads] $outputs
set_load -max [tcl::mathfunc::max {*}$buffer_loads] $outputs
set_output_delay -max 10.0 -clock CLK -clock_fall $outputs
set_output_delay -min -1.0 -clock CLK -add_delay $outputs
