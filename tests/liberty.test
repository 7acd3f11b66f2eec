package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases liberty]
source [file join $root bench measure liberty.tcl]

proc case_text {name} {
    global cases
    set channel [open [file join $cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

# A folder of empty files named as the kit names its Liberty corners
proc corner_folder {names} {
    set folder [makeDirectory liberty_corners]
    foreach name $names {
        close [open [file join $folder $name] w]
    }
    return $folder
}

proc picked {names process temp vdd} {
    set picked [liberty::corner_file [corner_folder $names] $process $temp $vdd]
    removeDirectory liberty_corners
    lreplace $picked 0 0 [file tail [lindex $picked 0]]
}

set kit_names {
    sky130_fd_sc_hd__tt_025C_1v80.lib sky130_fd_sc_hd__tt_100C_1v80.lib
    sky130_fd_sc_hd__ff_100C_1v65.lib sky130_fd_sc_hd__ff_100C_1v95.lib
    sky130_fd_sc_hd__ff_n40C_1v95.lib sky130_fd_sc_hd__ff_n40C_1v95_ccsnoise.lib
    sky130_fd_sc_hd__ss_n40C_1v60.lib sky130_fd_sc_hd__ss_100C_1v60.lib
}

# CORNER FILE
test liberty-file-1 {typical corner: 25 C, 1.80 V} -body {
    picked $kit_names tt 27 1.8
} -result {sky130_fd_sc_hd__tt_025C_1v80.lib 25 1.8}

test liberty-file-2 {fast hot corner: 100 C is nearer 85 C than -40 C, then 1.95 V nearer 1.98 V} -body {
    picked $kit_names ff 85 1.98
} -result {sky130_fd_sc_hd__ff_100C_1v95.lib 100 1.95}

test liberty-file-3 {the minus sign of n40 is read} -body {
    picked $kit_names ff -40 1.98
} -result {sky130_fd_sc_hd__ff_n40C_1v95.lib -40 1.95}

test liberty-file-4 {the same choice in the other order of listing} -body {
    picked [lreverse $kit_names] ss -40 1.62
} -result {sky130_fd_sc_hd__ss_n40C_1v60.lib -40 1.6}

test liberty-file-5 {a process the folder lacks fails} -body {
    picked $kit_names zz 27 1.8
} -returnCodes error -match glob -result {liberty: no sky130_fd_sc_hd file for process zz*}

# INSTANCES
test liberty-instances-1 {instances counted, one line or many} -body {
    lsort -stride 2 [liberty::instances [case_text gates.v]]
} -result {sky130_fd_sc_hd__dfrtp_1 2 sky130_fd_sc_hd__inv_1 3}

test liberty-instances-2 {a netlist without cells fails} -body {
    liberty::instances [case_text empty.v]
} -returnCodes error -result {liberty: the netlist holds no sky130_fd_sc_hd cell}

# LEAKAGE
test liberty-leakage-1 {cell_leakage_power, not the first state's leakage_power} -body {
    liberty::leakage [case_text small.lib] {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__dfrtp_1}
} -result {sky130_fd_sc_hd__inv_1 0.0025 sky130_fd_sc_hd__dfrtp_1 0.0100}

test liberty-leakage-2 {a cell without cell_leakage_power fails} -body {
    liberty::leakage [case_text small.lib] {sky130_fd_sc_hd__nand2_1}
} -returnCodes error -result {liberty: cell sky130_fd_sc_hd__nand2_1 has no cell_leakage_power}

test liberty-leakage-3 {a cell missing from the file fails} -body {
    liberty::leakage [case_text small.lib] {sky130_fd_sc_hd__nor2_1}
} -returnCodes error -result {liberty: no cell sky130_fd_sc_hd__nor2_1 in the file}

test liberty-leakage-4 {another leakage unit fails} -body {
    liberty::leakage [case_text picowatt.lib] {sky130_fd_sc_hd__inv_1}
} -returnCodes error -result {liberty: the file's leakage_power_unit is not 1nW}

cleanupTests
