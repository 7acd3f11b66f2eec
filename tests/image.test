package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench measure image.tcl]
set cases [file join $root tests cases image]

# Complex tone of amplitude 0.25 at bin cycles, count samples: I = cos, Q = gain sin(phase + skew),
# both with an offset. Each spur (bin, amplitude relative to the tone) is one complex line.
proc iq_record {count cycles gain_i gain_q skew_degrees {spurs {}}} {
    set pi [expr {acos(-1.0)}]
    set skew [expr {$skew_degrees * $pi / 180.0}]
    set i_samples {}
    set q_samples {}
    for {set index 0} {$index < $count} {incr index} {
        set phase [expr {2.0 * $pi * $cycles * $index / $count}]
        set i [expr {0.25 * $gain_i * cos($phase) + 0.01}]
        set q [expr {0.25 * $gain_q * sin($phase + $skew) - 0.02}]
        foreach {bin amplitude} $spurs {
            set spur [expr {2.0 * $pi * $bin * $index / $count + 0.3}]
            set i [expr {$i + 0.25 * $amplitude * cos($spur)}]
            set q [expr {$q + 0.25 * $amplitude * sin($spur)}]
        }
        lappend i_samples $i
        lappend q_samples $q
    }
    return [list $i_samples $q_samples]
}

proc image_of {record cycles} {
    lassign $record i_samples q_samples
    return [format %.2f [image::db $i_samples $q_samples $cycles]]
}

proc write_file {name text} {
    return [makeFile $text $name]
}

# SPECTRUM
# A gain g between the channels leaves tone over image of (1 + g) / (g - 1), a skew phi leaves
# cot(phi / 2).
test image-1.1 {a gain error of 1 % in Q reads 20 log10(2.01 / 0.01) = 46.06 dB} -body {
    image_of [iq_record 1024 51 1.0 1.01 0.0] 51
} -result 46.06

test image-1.2 {the same gain error in I reads the same} -body {
    image_of [iq_record 1024 51 1.01 1.0 0.0] 51
} -result 46.06

test image-1.3 {a gain error of 0.2 % reads 20 log10(2.002 / 0.002) = 60.01 dB} -body {
    list [image_of [iq_record 1024 51 1.0 1.002 0.0] 51] [image_of [iq_record 1024 51 1.002 1.0 0.0] 51]
} -result {60.01 60.01}

test image-1.4 {a skew of 1 degree either way reads 20 log10(cot 0.5 deg) = 41.18 dB} -body {
    list [image_of [iq_record 1024 51 1.0 1.0 1.0] 51] [image_of [iq_record 1024 51 1.0 1.0 -1.0] 51]
} -result {41.18 41.18}

test image-1.5 {1 % and 1 degree together read |1 + g e^j phi| / |1 - g e^j phi| = 39.96 dB} -body {
    image_of [iq_record 1024 51 1.0 1.01 1.0] 51
} -result 39.96

test image-1.6 {lines at other bins leave the image figure alone} -body {
    image_of [iq_record 1024 51 1.0 1.01 0.0 {153 0.01 870 0.5}] 51
} -result 46.06

test image-1.7 {another record length and tone bin} -body {
    image_of [iq_record 4096 205 1.0 1.01 0.0] 205
} -result 46.06

test image-2.1 {Q with its sign swapped puts the image above the tone, an error} -body {
    image_of [iq_record 1024 51 1.0 -1.0 0.0] 51
} -returnCodes error -match glob -result {*tone is not the largest line*}

test image-2.2 {a line above the tone is an error, above or below the tone's bin} -body {
    list [catch {image_of [iq_record 1024 51 1.0 1.01 0.0 {30 1.5 300 0.2}] 51} first] $first \
         [catch {image_of [iq_record 1024 51 1.0 1.01 0.0 {30 0.2 300 1.5}] 51} second] $second
} -result {1 {image: the tone is not the largest line of the spectrum} 1 {image: the tone is not the largest line of the spectrum}}

test image-2.3 {lines just below the tone pass in either order} -body {
    list [image_of [iq_record 1024 51 1.0 1.01 0.0 {30 0.9 300 0.2}] 51] \
         [image_of [iq_record 1024 51 1.0 1.01 0.0 {30 0.2 300 0.9}] 51]
} -result {46.06 46.06}

test image-2.4 {I and Q of different lengths are an error} -body {
    lassign [iq_record 1024 51 1.0 1.01 0.0] i_samples q_samples
    image::db $i_samples [lrange $q_samples 0 end-1] 51
} -returnCodes error -match glob -result {*I holds 1024 samples and Q 1023*}

test image-2.5 {a record that is not a power of 2 long is refused} -body {
    lassign [iq_record 1000 51 1.0 1.01 0.0] i_samples q_samples
    image::db $i_samples $q_samples 51
} -returnCodes error -match glob -result {*power of 2*}

test image-2.6 {the tone bin must lie inside the lower half of the record} -body {
    lassign [iq_record 1024 51 1.0 1.01 0.0] i_samples q_samples
    list [catch {image::db $i_samples $q_samples 0}] [catch {image::db $i_samples $q_samples 512}] \
         [catch {image::db $i_samples $q_samples 51.0} message] $message
} -result {1 1 1 {image: tone bin 51.0 outside the record}}

# Q is I delayed by a quarter of the record, so the image cancels exactly, however I is shaped.
test image-2.7 {an image bin of exactly zero is an error, not an infinite figure} -body {
    image::db {1 1 0 -1 -1 -1 0 1} {0 1 1 1 0 -1 -1 -1} 1
} -returnCodes error -result {image: the image bin is exactly zero, no finite image_db}

test image-2.8 {a sample that is not a number is an error} -body {
    lassign [iq_record 1024 51 1.0 1.01 0.0] i_samples q_samples
    image::db $i_samples [lreplace $q_samples 7 7 0.1x] 51
} -returnCodes error -match glob -result {*sample 0.1x is not a number*}

# RECORD
test image-3.1 {a table of the testbench is read back by column} -body {
    image::record [write_file image_good.txt "index differential_i differential_q\n0 0.25 0.0\n1 0.0 0.25\n"] 2
} -result {{0.25 0.0} {0.0 0.25}}

test image-3.2 {a garbled table is an error} -body {
    image::record [write_file image_garbled.txt "index differential_i differential_q\n0 0.25 0.0\n1 0.0 O.25\n"] 2
} -returnCodes error -match glob -result {*not a number*}

test image-3.3 {a table without the Q column is an error} -body {
    image::record [write_file image_one_column.txt "index differential_i\n0 0.25\n1 0.0\n"] 2
} -returnCodes error -match glob -result {*no column differential_q*}

test image-3.4 {a short table is an error} -body {
    image::record [write_file image_short.txt "index differential_i differential_q\n0 0.25 0.0\n1 0.0 0.25\n"] 4096
} -returnCodes error -match glob -result {*holds 2 rows, expected 4096*}

test image-3.5 {a missing table is an error} -body {
    image::record [file join [temporaryDirectory] image_none.txt] 4096
} -returnCodes error -match glob -result {*cannot read*}

# PAIR MODEL
test image-4.1 {a missing parameter file is an error} -body {
    image::run [makeDirectory image_run_missing] [file join $cases nominal.par] [file join $cases none.par]
} -returnCodes error -match glob -result {*cannot read*none.par}

test image-4.2 {a path longer than the testbench holds is an error, not a cut path} -body {
    image::run [makeDirectory image_run_long] [file join $cases nominal.par] \
        [file join $cases [string repeat x 1100].par]
} -returnCodes error -match glob -result {*over 1024 characters*}

test image-4.3 {a garbled parameter file stops the model} -body {
    image::run [makeDirectory image_run_garbled] [write_file image_garbled.par "read_voltage 0.254\nconductance oops\n"] \
        [file join $cases nominal.par]
} -returnCodes error -match glob -result {vvp failed, see *image.log}

# Each side settles at R n (I + G Vr) / (1 + n G R) with n units of current I, so Q's units 0.5 %
# higher scale every code by g = (1.005 I + G Vr) / (I + G Vr). The cos and sin codes are one
# function of phase a quarter turn apart, so tone over image is (1 + g) / (g - 1): 52.065 dB.
test image-4.4 {units 0.5 % higher in Q give the image of their gain} -body {
    set current 10e-6
    set drift [expr {1e-8 * 0.254}]
    set gain [expr {(1.005 * $current + $drift) / ($current + $drift)}]
    set expected [expr {20.0 * log10((1.0 + $gain) / ($gain - 1.0))}]
    set measured [image::run [makeDirectory image_run_gain] [file join $cases nominal.par] \
        [file join $cases half_percent_high.par]]
    list [format %.3f $expected] [expr {abs($measured - $expected) < 0.001}]
} -result {52.065 1}

# With the testbench's phases half a step off the grid, Q's codes are exactly I's delayed by a
# quarter of the record, so identical channels leave no image at all.
test image-4.5 {identical channels leave an image bin of exactly zero} -body {
    image::run [makeDirectory image_run_same] [file join $cases nominal.par] [file join $cases nominal.par]
} -returnCodes error -result {image: the image bin is exactly zero, no finite image_db}

# With phases on the grid, Q's sample at phase 0 is a tie (63.5) that rounds to 64, while I's at
# 3 pi / 2 rounds to 63 on a cosine of -1.8e-16. One sample a code step (4.0 mV) off in a tone of
# 0.254 V over 4096 samples reads 20 log10(4096 * 0.254 / 0.004) = 108.30 dB.
test image-4.6 {on the phase grid identical channels leave the image of one tie} -body {
    format %.2f [image::run [makeDirectory image_run_tie] [file join $cases nominal.par] \
        [file join $cases nominal.par] 0]
} -result 108.30

cleanupTests
