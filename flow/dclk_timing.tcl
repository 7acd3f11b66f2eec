set folder [file dirname $env(DCLK_TIMING)]
file mkdir $folder

# CHAIN NETLIST
# six sky130_fd_sc_hd__clkdlybuf4s50_1 in series, as in spice/savtx_clkdata.spice
set netlist [file join $folder dclk_chain.v]
set channel [open $netlist w]
puts $channel "module dclk_chain (clk, dclk);"
puts $channel "  input clk;"
puts $channel "  output dclk;"
set previous clk
for {set stage 1} {$stage <= 6} {incr stage} {
    set next [expr {$stage < 6 ? "delay$stage" : "dclk"}]
    if {$stage < 6} {
        puts $channel "  wire $next;"
    }
    puts $channel "  sky130_fd_sc_hd__clkdlybuf4s50_1 xdelay$stage (.A($previous), .X($next));"
    set previous $next
}
puts $channel "endmodule"
close $channel

# TIMING
define_corners slow fast
foreach corner {slow fast} {
    set variable [string toupper $corner]_LIB_FILES
    foreach library $env($variable) {
        read_liberty -corner $corner $library
    }
}
read_lef $env(TECH_LEF)
read_lef $env(SC_LEF)
read_verilog $netlist
link_design dclk_chain

# CLK arrives with the dac bench's 0.2 ns edges. DCLK is left unloaded: the SDC puts the last
# delay cell on the clock port as its driving cell, and the timer adds the load-dependent part.
set_input_transition 0.2 [get_ports clk]
set_load 0 [get_ports dclk]

set channel [open $env(DCLK_TIMING) w]
foreach corner {slow fast} {
    foreach edge {rise fall} {
        set path_end [find_timing_paths -unconstrained -${edge}_to [get_ports dclk] -corner $corner]
        if {$path_end eq ""} {
            error "dclk_timing: no $edge path through the delay chain at $corner"
        }
        set delay [sta::format_time [[$path_end path] arrival] 4]
        puts $channel "set dclk_delay($corner,$edge) $delay"

        # slew into the last delay cell, for its driving-cell model
        sta::redirect_string_begin
        report_checks -unconstrained -${edge}_to [get_ports dclk] -corner $corner -fields slew -digits 4
        set report [sta::redirect_string_end]
        if {![regexp -line {^\s*([0-9.]+)\s+[0-9.]+\s+[0-9.]+ [v^] xdelay5/X } $report -> slew]} {
            error "dclk_timing: no slew at xdelay5/X at $corner\n$report"
        }
        puts $channel "set dclk_slew($corner,$edge) $slew"
    }
}
close $channel
