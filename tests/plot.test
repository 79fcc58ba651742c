package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts plot.tcl]

set output [file join $here .. build tests plot]
file mkdir $output

proc png_header {path} {
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    binary scan $data a8Ia4IIcc signature length type width height depth kind
    return [list [expr {$signature eq "\x89PNG\r\n\x1a\n"}] $type $width $height $depth $kind]
}

# every chunk's crc, and the image rows behind the filter bytes
proc png_rows {path} {
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    set at 8
    set pixels ""
    while {$at < [string length $data]} {
        binary scan $data @${at}Ia4 length type
        set body [string range $data [expr {$at + 8}] [expr {$at + 7 + $length}]]
        binary scan $data @[expr {$at + 8 + $length}]Iu crc
        if {$crc != [zlib crc32 $type$body]} {
            error "bad crc in $type"
        }
        if {$type eq "IDAT"} {
            append pixels $body
        }
        set at [expr {$at + 12 + $length}]
    }
    return [zlib decompress $pixels]
}

test plot-size-1 {a line plot has the size asked for, with a palette} -body {
    set path [file join $output lines.png]
    plot::lines $path {{"rising" {0 1 2 3} {0 1 4 9}} {"flat" {0 3} {2 2}}} \
        -width 320 -height 200 -title "Test" -xlabel "x (us)" -ylabel "y (V)"
    png_header $path
} -result {1 IHDR 320 200 8 3}

test plot-size-2 {each row carries its filter byte and one byte a pixel} -body {
    string length [png_rows [file join $output lines.png]]
} -result [expr {200 * 321}]

test plot-size-3 {the series are drawn in their own colours} -body {
    set rows [png_rows [file join $output lines.png]]
    list [expr {[string first \x03 $rows] >= 0}] [expr {[string first \x04 $rows] >= 0}]
} -result {1 1}

test plot-histogram-1 {histogram counts of a known set, lowest and highest in the end bins} -body {
    plot::histogram [file join $output histogram.png] {3 1 2 2 9 5 2 1} -bins 4 -width 300 -height 200
} -result {5 1 1 1}

test plot-histogram-2 {the order of the values does not move the counts} -body {
    plot::histogram [file join $output histogram.png] {1 2 1 5 2 9 2 3} -bins 4 -width 300 -height 200
} -result {5 1 1 1}

test plot-ticks-1 {ticks fall on 1, 2 or 5 times a power of ten} -body {
    lmap {value label} [plot::Ticks 0.0 1.0] {set label}
} -result {0.0 0.2 0.4 0.6 0.8 1.0}

test plot-ticks-2 {ticks of a span below zero} -body {
    lmap {value label} [plot::Ticks -7.0 12.0] {set label}
} -result {-5 0 5 10}

test plot-garbled-1 {a value that is not a number fails} -body {
    plot::lines [file join $output garbled.png] {{"bad" {0 1 2} {0 1.5e 2}}}
} -returnCodes error -result {plot: y value of 'bad' '1.5e' is not a finite number}

test plot-garbled-2 {a series whose lists differ in length fails} -body {
    plot::lines [file join $output garbled.png] {{"short" {0 1 2} {0 1}}}
} -returnCodes error -result {plot: series 'short' has 3 x values and 2 y values}

test plot-garbled-3 {a value that is not finite fails} -body {
    plot::histogram [file join $output garbled.png] {1 2 NaN}
} -returnCodes error -result {plot: histogram value 'NaN' is not a finite number}

test plot-garbled-4 {a garbled sample file from tests/cases fails} -body {
    set channel [open [file join $here cases offset_samples_garbled.csv]]
    set values {}
    foreach line [lrange [split [string trim [read $channel]] \n] 2 end] {
        lappend values [lindex [split $line ,] 1]
    }
    close $channel
    plot::histogram [file join $output garbled.png] $values
} -returnCodes error -result {plot: histogram value '0.4.1' is not a finite number}

test plot-garbled-5 {a character with no glyph fails} -body {
    plot::lines [file join $output garbled.png] {{"x" {0 1} {0 1}}} -title "\u00b5s"
} -returnCodes error -match glob -result {plot: no glyph for *}

test plot-empty-1 {no series fails} -body {
    plot::lines [file join $output empty.png] {}
} -returnCodes error -result {plot: no series to draw}

# the datasheet's reading of sign-off values, on a made-up values.csv
source [file join $here .. scripts datasheet.tcl]

set limits [datasheet::read_specs [list [file join $here .. signoff tollgatepump.limits.toml] specification]]

proc only {names} {
    return [lmap spec $::limits {expr {[dict get $spec name] in $names ? $spec : [continue]}}]
}

test datasheet-values-1 {a value with a quoted where is read under its corner} -body {
    set values [datasheet::read_values [file join $here cases values.csv]]
    list [dict get $values comparator_offset typical value] [dict get $values comparator_offset typical statistic] \
        [dict get $values ripple fast_cold value]
} -result {1.97 {sigma of 30 samples} 104.5}

test datasheet-values-2 {a row with an unclosed quote fails} -body {
    datasheet::read_values [file join $here cases values_garbled.csv]
} -returnCodes error -result {unclosed quote in 'ripple,"typical,41.6,mV,extracted'}

test datasheet-values-3 {a value that is not a number fails} -body {
    datasheet::read_values [file join $here cases values_unparsed.csv]
} -returnCodes error -match glob -result {*line 2: value '3.0o8' is not a number}

test datasheet-values-4 {a missing file fails} -body {
    datasheet::read_values [file join $here cases no_values.csv]
} -returnCodes error -match glob -result {*no_values.csv: no such file}

test datasheet-margin-1 {the margin is to the nearer limit, on either side} -body {
    set spec [lindex [only vout_mean] 0]
    list [datasheet::number [datasheet::margin $spec 3.008]] [datasheet::number [datasheet::margin $spec 2.9]] \
        [datasheet::number [datasheet::margin $spec 3.2]]
} -result {0.142 0.05 -0.05}

test datasheet-table-1 {each corner, a missed value, a row with no value, and the least margin} -body {
    set values [datasheet::read_values [file join $here cases values.csv]]
    datasheet::results_table [only {ripple startup supply_active}] [list datasheet::signoff_value $values]
} -result {| Row | Limit | typical | slow_cold | fast_cold | fast_hot | Least margin |
|---|---|---|---|---|---|---|
| ripple | at most 100 mV | 41.6 mV | 32 mV | 104.5 mV (missed) | 53.7 mV | -4.5 mV |
| startup | at most 4 us | no value | no value | no value | no value |  |
| supply_active | at most 1.0 mA | 0.59 mA |  |  |  | 0.41 mA |}

test datasheet-readme-1 {the results go between the markers, and a readme without them fails} -body {
    set text "a\n$datasheet::begin\nold\n$datasheet::end\nb"
    list [datasheet::replace_section $text new] [catch {datasheet::replace_section "a\nb" new}]
} -result [list "a\n$datasheet::begin\nnew\n$datasheet::end\nb" 1]

test datasheet-eta-1 {the equation at the design point} -body {
    format %.2f [datasheet::eta 3 4.0e-12 100.0 40e6 1.2 3.0 100e-6]
} -result 25.48

cleanupTests
