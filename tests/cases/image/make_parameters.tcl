set folder [file dirname [file normalize [info script]]]
source [file join [file dirname [file dirname [file dirname $folder]]] bench measure model.tcl]

# UNITS OF 10 UA, AND 0.5 % HIGHER
# The parameter format has no comment syntax, so the files it writes carry no line naming this
# script.
set common [dict create read_voltage 0.254 conductance 1e-8 load_p 200.0 load_n 200.0 \
    tau 0.5e-9 delay 0.6e-9]
model::write_parameters [file join $folder nominal.par] $common [lrepeat 127 10e-6]
model::write_parameters [file join $folder half_percent_high.par] $common [lrepeat 127 10.05e-6]
