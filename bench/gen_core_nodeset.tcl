# Types out starting values (.nodeset) for the whole DAC's operating point at code 0, from ngspice
# operating points of the bias and a DC slice of the core at tt and ss_cold.
# Usage: tclsh bench/gen_core_nodeset.tcl [WORK_FOLDER] > bench/core_nodeset.inc
#        tclsh bench/gen_core_nodeset.tcl WORK_FOLDER trim > bench/trim_nodeset.inc
# With "trim" it types the same values for the trim search's slice of the pair: both channels, and
# the outputs and switch sources moved down by half of OUTN, since that slice splits the units
# between the two loads.
#
# From ngspice's default initial guess the whole DAC's operating point needs dynamic gmin stepping,
# 1100 to 1300 Newton iterations of 4000 kit devices at tt and ss_cold. Two parts need it: the
# reference and the 127 cascoded source stacks that meet at OUTN through their switches. Starting
# values for the reference's and the trim leg's nodes, the switch sources S0 to S126 and the
# outputs spare it (doc/failures/ci-two-cores.md). ngspice releases nodesets before the operating
# point converges: they steer the search and do not move the answer.

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file normalize [expr {[llength $argv] > 0 ? [lindex $argv 0] : [file join $root build nodeset]}]]
set trim [expr {[lindex $argv 1] eq "trim"}]
set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set pdk [expr {[info exists env(PDK)] ? $env(PDK) : "sky130A"}]
set combined [file join $pdk_root $pdk libs.tech combined]
if {![file isdirectory $combined]} {
    puts stderr "no combined models in $combined"
    exit 1
}
source [file join $root spice wrap.tcl]

set cells {
    build/xschem/savtx_opamp.spice
    build/xschem/savtx_refdev.spice
    build/xschem/savtx_trimleg.spice
    build/xschem/savtx_manifold_row.spice
    build/xschem/savtx_swbias.spice
    spice/savtx_ref.spice
    spice/savtx_srcarray.spice
}
foreach cell $cells {
    if {![file readable [file join $root $cell]]} {
        puts stderr "missing $cell (make netlists typed)"
        exit 1
    }
}

# CORNERS
# name process vdd temp res cap rescap
set corners {
    tt      tt 1.8  27  nom  nom  typical
    ss_cold ss 1.62 -40 high high high
}

# NODES
# slice node, whole-DAC node
set nodes {
    rset            rset
    vbpref          xcore.vbpref
    vbcref          xcore.vbcref
    vbn             xcore.vbn
    vbnc            xcore.vbnc
}
foreach node {vnb vpb xa xb xbs xo1 xr xs xt xz} {
    lappend nodes xref.xamp.$node xcore.xref.xamp.$node
}
foreach node {xref xb xy} {
    lappend nodes xref.xdev.$node xcore.xref.xdev.$node
}
foreach node {xcopy xk xm xn xy} {
    lappend nodes xtrim.$node xcore.xtrim.$node
}
lappend nodes outn outn outp outp
for {set unit 0} {$unit < 127} {incr unit} {
    lappend nodes s$unit xcore.xchan.s$unit
}

# DC SLICE
# The bias section as the core has it, trim at mid code 32, and in place of each unit's switch
# cell its on switch into OUTN (code 0). The dummy source returns through its own switch to ground.
proc deck {corner process vdd temp res cap rescap} {
    global root combined cells
    set bias {}
    set units {}
    for {set row 0} {$row < 8} {incr row} {
        lappend bias vbp$row
    }
    for {set row 0} {$row < 8} {incr row} {
        lappend bias vbc$row
    }
    for {set unit 0} {$unit < 127} {incr unit} {
        lappend units s$unit
    }
    set switch "sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58"

    lappend lines "Savtx bias and DC slice of the core at $corner, code 0, trim code 32"
    lappend lines ".param MC_MM_SWITCH=0" ".param MC_PR_SWITCH=0" ".param corner_factor=1" \
        ".param process_mc_factor=1" ".param mismatch_factor=1"
    foreach file [list parameters_fet_$process parameters_res_$res parameters_cap_$cap models_global \
            models_fet models_bjt models_diodes models_resistors models_capacitors] {
        lappend lines ".include $combined/continuous/$file.spice"
    }
    lappend lines ".include $combined/corners/$process.spice" \
        ".include $combined/corners/$process/specialized_cells.spice" \
        ".include $combined/rescap/res_${rescap}__cap_${rescap}.spice" \
        ".include $combined/rescap/res_${rescap}__cap_${rescap}__lin.spice"
    lappend lines ".temp $temp" ".param vdd=$vdd" ".param vddl=$vdd"
    foreach cell $cells {
        lappend lines ".include [file join $root $cell]"
    }

    lappend lines "" "* SUPPLIES AND REFERENCE" "vdda vdda 0 {vdd}" "vddl vddl 0 {vddl}" \
        "vrefsrc vrefsrc 0 0.4" "rref vrefsrc vref 1k" "rset rset 0 10k" "cset rset 0 5p"
    lappend lines "" "* BIAS, power-down off" "xref vdda 0 vref rset vbpref vbcref 0 vdda savtx_ref" \
        "xtrim vdda 0 vddl 0 vbpref vbcref 0 0 0 0 0 vddl vbn vbnc 0 savtx_trimleg"
    for {set row 0} {$row < 8} {incr row} {
        lappend lines "xrow$row vdda 0 vbn vbnc vbp$row vbc$row vdda savtx_manifold_row"
    }
    lappend lines "xswbias vdda 0 vbn vbnc vswh vdda savtx_swbias"

    lappend lines "" "* SOURCES AND ON SWITCHES"
    lappend lines [wrap [concat xsrc vdda $bias $units sdum savtx_srcarray]]
    for {set unit 0} {$unit < 127} {incr unit} {
        lappend lines "xsw$unit outn 0 s$unit s$unit $switch"
    }
    lappend lines "xswdum 0 0 sdum sdum $switch"
    lappend lines "xloadp outp 0 0 sky130_fd_pr__res_high_po w=5.73 l=2.25" \
        "xloadn outn 0 0 sky130_fd_pr__res_high_po w=5.73 l=2.25"

    lappend lines "" ".control" "op" "set filetype=ascii" "write $corner.raw" ".endc" ".end"
    return [join $lines \n]\n
}

# Node voltages of an ASCII raw file of one operating point
proc read_raw {path} {
    set file [open $path]
    set text [read $file]
    close $file
    set names {}
    set values {}
    set section {}
    foreach line [split $text \n] {
        if {[regexp {^Variables:} $line]} {
            set section variables
            continue
        }
        if {[regexp {^Values:} $line]} {
            set section values
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {$section eq "variables" && [llength $fields] >= 3} {
            lappend names [string tolower [lindex $fields 1]]
        } elseif {$section eq "values" && [llength $fields] > 0} {
            lappend values [lindex $fields end]
        }
    }
    if {[llength $names] == 0 || [llength $names] != [llength $values]} {
        error "$path: [llength $names] names and [llength $values] values"
    }
    set result {}
    foreach name $names value $values {
        regsub {^v\((.*)\)$} $name {\1} name
        dict set result $name $value
    }
    return $result
}

# OPERATING POINTS
file mkdir $work
set init [open [file join $work .spiceinit] w]
puts $init "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
close $init
set env(SPICE_USERINIT_DIR) $work

cd $work
set points {}
set supplies {}
foreach {corner process vdd temp res cap rescap} $corners {
    set path [file join $work $corner.sp]
    set file [open $path w]
    puts -nonewline $file [deck $corner $process $vdd $temp $res $cap $rescap]
    close $file
    file delete -force $corner.raw
    if {[catch {exec ngspice -b $path >& [file join $work $corner.log]} message]} {
        puts stderr "ngspice failed at $corner (see [file join $work $corner.log]): $message"
        exit 1
    }
    if {![file exists $corner.raw]} {
        puts stderr "ngspice wrote no operating point at $corner (see [file join $work $corner.log])"
        exit 1
    }
    set voltages [read_raw $corner.raw]
    foreach {slice dac} $nodes {
        if {![dict exists $voltages $slice]} {
            puts stderr "no $slice in the operating point at $corner"
            exit 1
        }
    }

    # A dead reference is also an operating point: RSET must carry VREF.
    set rset [dict get $voltages rset]
    if {abs($rset - 0.4) > 0.02} {
        puts stderr [format "RSET at %.4f V at %s: the reference is not running" $rset $corner]
        exit 1
    }
    dict set points $corner $voltages
    dict set supplies $corner $vdd
}

# NODESETS
# Each node is its tt value plus a slope in the supply through its ss_cold value. With capped, the
# supply is taken no higher than tt's.
proc guess {typical slow {capped 0}} {
    global supplies
    set nominal [dict get $supplies tt]
    set slope [expr {($slow - $typical) / ([dict get $supplies ss_cold] - $nominal)}]
    if {abs($slope) < 0.0005} {
        return [format %.3f $typical]
    }
    set supply [expr {$capped ? "min(vdd,$nominal)" : "vdd"}]
    return [format "{%.3f%+.3f*(%s-%g)}" $typical $slope $supply $nominal]
}

if {!$trim} {
    puts "* Generated by bench/gen_core_nodeset.tcl from ngspice operating points of the present design; do not edit."
    puts ".nodeset"
    foreach {slice dac} $nodes {
        set typical [dict get $points tt $slice]
        set slow [dict get $points ss_cold $slice]
        puts "+ v($dac)=[guess $typical $slow]"
    }
    # Logic levels of the power-down nets and the stopped clock tree, which the operating point
    # takes with PD and CLK low. Without them it needed gmin stepping at ss_cold.
    puts "+ v(xcore.pda)=0"
    puts "+ v(xcore.pdb)={vdd}"
    puts "+ v(xcore.xchan.xclk.clock_enable)={vddl}"
    foreach node {gated_clock trunk delay1 delay2 delay3 delay4 delay5} {
        puts "+ v(xcore.xchan.xclk.$node)=0"
    }
    for {set row 0} {$row < 8} {incr row} {
        puts "+ v(xcore.xchan.clkl$row)=0"
    }
    exit 0
}

# TRIM SEARCH SLICE
proc shifted {corner slice} {
    global points
    set value [dict get $points $corner $slice]
    if {$slice eq "outn" || [regexp {^s[0-9]+$} $slice]} {
        set value [expr {$value - 0.5 * [dict get $points $corner outn]}]
    }
    return $value
}

# Above 1.8 V the slope from ss_cold to tt does not hold: at ff_hot such values slowed the search's
# sweeps, so the trim slice takes its tt values there.
puts "* Generated by bench/gen_core_nodeset.tcl trim from ngspice operating points of the present design; do not edit."
puts ".nodeset"
foreach {slice dac} $nodes {
    if {$slice eq "outp"} {
        continue
    }
    set typical [shifted tt $slice]
    set slow [shifted ss_cold $slice]
    if {[regexp {^xcore\.(vbn|vbnc|xtrim)(.*)$} $dac -> head tail]} {
        foreach channel {i q} {
            set name [expr {$head eq "xtrim" ? "xtrim_$channel$tail" : "${head}_$channel"}]
            puts "+ v($name)=[guess $typical $slow 1]"
        }
    } elseif {[regexp {^xcore\.xchan\.(s[0-9]+)$} $dac -> unit]} {
        foreach channel {i q} {
            puts "+ v(xchan_$channel.$unit)=[guess $typical $slow 1]"
        }
    } elseif {$slice eq "outn"} {
        foreach channel {i q} {
            puts "+ v(outp_$channel)=[guess $typical $slow 1]"
            puts "+ v(outn_$channel)=[guess $typical $slow 1]"
        }
    } else {
        regsub {^xcore\.} $dac {} name
        puts "+ v($name)=[guess $typical $slow 1]"
    }
}
