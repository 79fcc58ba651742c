namespace eval plot {
    namespace export lines histogram

    # white, black, grid, then the series colours
    variable palette {
        {255 255 255} {0 0 0} {216 216 216} {31 90 180} {200 40 40} {30 140 60}
        {230 130 0} {120 60 160} {110 110 110}
    }
    variable canvas {}
    variable width 0
    variable height 0

    # 5 x 7 glyphs, one string of five pixels for each row, and two rows more for descenders
    variable font
    array set font {
        " " {..... ..... ..... ..... ..... ..... .....}
        0 {.###. #...# #..## #.#.# ##..# #...# .###.}
        1 {..#.. .##.. ..#.. ..#.. ..#.. ..#.. .###.}
        2 {.###. #...# ....# ...#. ..#.. .#... #####}
        3 {##### ...#. ..#.. ...#. ....# #...# .###.}
        4 {...#. ..##. .#.#. #..#. ##### ...#. ...#.}
        5 {##### #.... ####. ....# ....# #...# .###.}
        6 {..##. .#... #.... ####. #...# #...# .###.}
        7 {##### ....# ...#. ..#.. .#... .#... .#...}
        8 {.###. #...# #...# .###. #...# #...# .###.}
        9 {.###. #...# #...# .#### ....# ...#. .##..}
        A {.###. #...# #...# ##### #...# #...# #...#}
        B {####. #...# #...# ####. #...# #...# ####.}
        C {.###. #...# #.... #.... #.... #...# .###.}
        D {###.. #..#. #...# #...# #...# #..#. ###..}
        E {##### #.... #.... ####. #.... #.... #####}
        F {##### #.... #.... ####. #.... #.... #....}
        G {.###. #...# #.... #.### #...# #...# .####}
        H {#...# #...# #...# ##### #...# #...# #...#}
        I {.###. ..#.. ..#.. ..#.. ..#.. ..#.. .###.}
        J {..### ...#. ...#. ...#. ...#. #..#. .##..}
        K {#...# #..#. #.#.. ##... #.#.. #..#. #...#}
        L {#.... #.... #.... #.... #.... #.... #####}
        M {#...# ##.## #.#.# #.#.# #...# #...# #...#}
        N {#...# #...# ##..# #.#.# #..## #...# #...#}
        O {.###. #...# #...# #...# #...# #...# .###.}
        P {####. #...# #...# ####. #.... #.... #....}
        Q {.###. #...# #...# #...# #.#.# #..#. .##.#}
        R {####. #...# #...# ####. #.#.. #..#. #...#}
        S {.#### #.... #.... .###. ....# ....# ####.}
        T {##### ..#.. ..#.. ..#.. ..#.. ..#.. ..#..}
        U {#...# #...# #...# #...# #...# #...# .###.}
        V {#...# #...# #...# .#.#. .#.#. ..#.. ..#..}
        W {#...# #...# #...# #.#.# #.#.# #.#.# .#.#.}
        X {#...# #...# .#.#. ..#.. .#.#. #...# #...#}
        Y {#...# #...# .#.#. ..#.. ..#.. ..#.. ..#..}
        Z {##### ....# ...#. ..#.. .#... #.... #####}
        a {..... ..... .###. ....# .#### #...# .####}
        b {#.... #.... #.##. ##..# #...# #...# ####.}
        c {..... ..... .###. #.... #.... #...# .###.}
        d {....# ....# .##.# #..## #...# #...# .####}
        e {..... ..... .###. #...# ##### #.... .###.}
        f {..##. .#..# .#... ###.. .#... .#... .#...}
        g {..... ..... .#### #...# #...# #...# .#### ....# .###.}
        h {#.... #.... #.##. ##..# #...# #...# #...#}
        i {..#.. ..... .##.. ..#.. ..#.. ..#.. .###.}
        j {...#. ..... ..##. ...#. ...#. ...#. ...#. #..#. .##..}
        k {#.... #.... #..#. #.#.. ##... #.#.. #..#.}
        l {.##.. ..#.. ..#.. ..#.. ..#.. ..#.. .###.}
        m {..... ..... ##.#. #.#.# #.#.# #...# #...#}
        n {..... ..... #.##. ##..# #...# #...# #...#}
        o {..... ..... .###. #...# #...# #...# .###.}
        p {..... ..... ####. #...# #...# #...# ####. #.... #....}
        q {..... ..... .#### #...# #...# #...# .#### ....# ....#}
        r {..... ..... #.##. ##..# #.... #.... #....}
        s {..... ..... .###. #.... .###. ....# ####.}
        t {.#... .#... ###.. .#... .#... .#..# ..##.}
        u {..... ..... #...# #...# #...# #..## .##.#}
        v {..... ..... #...# #...# #...# .#.#. ..#..}
        w {..... ..... #...# #...# #.#.# #.#.# .#.#.}
        x {..... ..... #...# .#.#. ..#.. .#.#. #...#}
        y {..... ..... #...# #...# #...# #...# .#### ....# .###.}
        z {..... ..... ##### ...#. ..#.. .#... #####}
        . {..... ..... ..... ..... ..... .##.. .##..}
        , {..... ..... ..... ..... .##.. ..#.. .#...}
        - {..... ..... ..... ##### ..... ..... .....}
        + {..... ..#.. ..#.. ##### ..#.. ..#.. .....}
        % {##... ##..# ...#. ..#.. .#... #..## ...##}
        ( {...#. ..#.. .#... .#... .#... ..#.. ...#.}
        ) {.#... ..#.. ...#. ...#. ...#. ..#.. .#...}
        / {..... ....# ...#. ..#.. .#... #.... .....}
        : {..... .##.. .##.. ..... .##.. .##.. .....}
        ; {..... .##.. .##.. ..... .##.. ..#.. .#...}
        = {..... ..... ##### ..... ##### ..... .....}
        _ {..... ..... ..... ..... ..... ..... #####}
        ' {..#.. ..#.. .#... ..... ..... ..... .....}
        * {..... ..#.. #.#.# .###. #.#.# ..#.. .....}
        < {...#. ..#.. .#... #.... .#... ..#.. ...#.}
        > {.#... ..#.. ...#. ....# ...#. ..#.. .#...}
        ! {..#.. ..#.. ..#.. ..#.. ..#.. ..... ..#..}
        ? {.###. #...# ....# ...#. ..#.. ..... ..#..}
        | {..#.. ..#.. ..#.. ..#.. ..#.. ..#.. ..#..}
        # {.#.#. .#.#. ##### .#.#. ##### .#.#. .#.#.}
    }
    set font(\[) {.###. .#... .#... .#... .#... .#... .###.}
    set font(\]) {.###. ...#. ...#. ...#. ...#. ...#. .###.}
    set font(\") {.#.#. .#.#. ..... ..... ..... ..... .....}

    # text is drawn at twice the glyph size
    variable scale 2
}

proc plot::New {w h} {
    variable canvas
    variable width $w
    variable height $h
    set canvas [lrepeat $h [lrepeat $w 0]]
}

proc plot::Pixel {x y colour} {
    variable canvas
    variable width
    variable height
    if {$x >= 0 && $y >= 0 && $x < $width && $y < $height} {
        lset canvas $y $x $colour
    }
}

proc plot::Fill {x0 y0 x1 y1 colour} {
    for {set y [expr {min($y0, $y1)}]} {$y <= max($y0, $y1)} {incr y} {
        for {set x [expr {min($x0, $x1)}]} {$x <= max($x0, $x1)} {incr x} {
            Pixel $x $y $colour
        }
    }
}

proc plot::Segment {x0 y0 x1 y1 colour {thick 1}} {
    set dx [expr {abs($x1 - $x0)}]
    set dy [expr {-abs($y1 - $y0)}]
    set sx [expr {$x0 < $x1 ? 1 : -1}]
    set sy [expr {$y0 < $y1 ? 1 : -1}]
    set error [expr {$dx + $dy}]
    while {1} {
        Pixel $x0 $y0 $colour
        if {$thick > 1} {
            Pixel [expr {$x0 + 1}] $y0 $colour
            Pixel $x0 [expr {$y0 + 1}] $colour
        }
        if {$x0 == $x1 && $y0 == $y1} {
            break
        }
        set twice [expr {2 * $error}]
        if {$twice >= $dy} {
            incr error $dy
            incr x0 $sx
        }
        if {$twice <= $dx} {
            incr error $dx
            incr y0 $sy
        }
    }
}

proc plot::TextWidth {text} {
    variable scale
    return [expr {[string length $text] * 6 * $scale - $scale}]
}

# text from its top left corner, or read upwards from its bottom left corner when vertical
proc plot::Text {x y text colour {vertical 0}} {
    variable font
    variable scale
    set position 0
    foreach character [split $text ""] {
        if {![info exists font($character)]} {
            error "plot: no glyph for '$character' in '$text'"
        }
        set row 0
        foreach bits $font($character) {
            set column 0
            foreach bit [split $bits ""] {
                if {$bit eq "#"} {
                    set across [expr {$position + $column * $scale}]
                    set down [expr {$row * $scale}]
                    for {set i 0} {$i < $scale} {incr i} {
                        for {set j 0} {$j < $scale} {incr j} {
                            if {$vertical} {
                                Pixel [expr {$x + $down + $j}] [expr {$y - $across - $i}] $colour
                            } else {
                                Pixel [expr {$x + $across + $i}] [expr {$y + $down + $j}] $colour
                            }
                        }
                    }
                }
                incr column
            }
            incr row
        }
        incr position [expr {6 * $scale}]
    }
}

proc plot::Png {path note} {
    variable canvas
    variable width
    variable height
    variable palette
    set rows {}
    foreach row $canvas {
        append rows [binary format cc* 0 $row]
    }
    set colours {}
    foreach rgb $palette {
        append colours [binary format ccc {*}$rgb]
    }
    set data "\x89PNG\r\n\x1a\n"
    append data [Chunk IHDR [binary format IIccccc $width $height 8 3 0 0 0]]
    append data [Chunk PLTE $colours]
    if {$note ne ""} {
        append data [Chunk tEXt "Comment\0$note"]
    }
    append data [Chunk IDAT [zlib compress $rows 9]]
    append data [Chunk IEND ""]
    set channel [open $path wb]
    puts -nonewline $channel $data
    close $channel
}

proc plot::Chunk {type body} {
    set crc [zlib crc32 $type$body]
    return [binary format I [string length $body]]$type$body[binary format I $crc]
}

proc plot::Number {value what} {
    if {![string is double -strict $value] || $value != $value || abs($value) > 1e300} {
        error "plot: $what '$value' is not a finite number"
    }
    return [expr {double($value)}]
}

# ticks at 1, 2 or 5 times a power of ten, about five to a span
proc plot::Ticks {low high} {
    set span [expr {$high - $low}]
    set rough [expr {$span / 5.0}]
    set power [expr {10.0 ** floor(log10($rough))}]
    foreach factor {1 2 5 10} {
        set step [expr {$factor * $power}]
        if {$step >= $rough} {
            break
        }
    }
    set digits [expr {max(0, -int(floor(log10($step) + 1e-9)))}]
    set ticks {}
    set k [expr {int(ceil($low / $step - 1e-9))}]
    while {$k * $step <= $high + 1e-9 * $span} {
        lappend ticks [expr {$k * $step}] [format "%.${digits}f" [expr {$k * $step}]]
        incr k
    }
    return $ticks
}

proc plot::Range {values given} {
    if {[llength $given] == 2} {
        lassign $given low high
        set low [Number $low "range limit"]
        set high [Number $high "range limit"]
        if {$high <= $low} {
            error "plot: range $low to $high is empty"
        }
        return [list $low $high]
    }
    set low [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    set pad [expr {$high > $low ? 0.05 * ($high - $low) : max(abs($low) * 0.05, 1e-12)}]
    return [list [expr {$low - $pad}] [expr {$high + $pad}]]
}

# frame, grid, ticks, labels and titles; returns the mapping of the plot area
proc plot::Axes {options xrange yrange} {
    variable width
    variable height
    variable scale
    set left 110
    set right [expr {$width - 30}]
    set top 50
    set bottom [expr {$height - 70}]
    lassign $xrange xlow xhigh
    lassign $yrange ylow yhigh
    set area [dict create left $left right $right top $top bottom $bottom \
        xlow $xlow xhigh $xhigh ylow $ylow yhigh $yhigh]

    foreach {value label} [Ticks $xlow $xhigh] {
        set x [MapX $area $value]
        Segment $x $top $x $bottom 2
        Segment $x $bottom $x [expr {$bottom + 6}] 1
        Text [expr {$x - [TextWidth $label] / 2}] [expr {$bottom + 12}] $label 1
    }
    foreach {value label} [Ticks $ylow $yhigh] {
        set y [MapY $area $value]
        Segment $left $y $right $y 2
        Segment [expr {$left - 6}] $y $left $y 1
        Text [expr {$left - 12 - [TextWidth $label]}] [expr {$y - 7 * $scale / 2}] $label 1
    }
    Segment $left $top $right $top 1
    Segment $left $bottom $right $bottom 1
    Segment $left $top $left $bottom 1
    Segment $right $top $right $bottom 1

    set title [dict get $options -title]
    Text [expr {($left + $right - [TextWidth $title]) / 2}] 14 $title 1
    set xlabel [dict get $options -xlabel]
    Text [expr {($left + $right - [TextWidth $xlabel]) / 2}] [expr {$height - 30}] $xlabel 1
    set ylabel [dict get $options -ylabel]
    Text 14 [expr {($top + $bottom + [TextWidth $ylabel]) / 2}] $ylabel 1 1
    return $area
}

proc plot::MapX {area value} {
    dict with area {}
    return [expr {int(round($left + ($value - $xlow) / ($xhigh - $xlow) * ($right - $left)))}]
}

proc plot::MapY {area value} {
    dict with area {}
    return [expr {int(round($bottom - ($value - $ylow) / ($yhigh - $ylow) * ($bottom - $top)))}]
}

proc plot::Inside {area x y} {
    dict with area {}
    return [expr {$x >= $left && $x <= $right && $y >= $top && $y <= $bottom}]
}

proc plot::Clip {area y} {
    dict with area {}
    return [expr {min(max($y, $top), $bottom)}]
}

proc plot::Legend {area entries {corner top}} {
    variable scale
    if {[llength $entries] == 0} {
        return
    }
    set widest 0
    foreach {name colour style} $entries {
        set widest [expr {max($widest, [TextWidth $name])}]
    }
    set line [expr {9 * $scale + 4}]
    set right [expr {[dict get $area right] - 10}]
    set left [expr {$right - $widest - 50}]
    set rows [expr {[llength $entries] / 3}]
    if {$corner eq "bottom"} {
        set top [expr {[dict get $area bottom] - 18 - $line * $rows}]
    } else {
        set top [expr {[dict get $area top] + 10}]
    }
    set bottom [expr {$top + $line * $rows + 8}]
    Fill $left $top $right $bottom 0
    Segment $left $top $right $top 8
    Segment $left $bottom $right $bottom 8
    Segment $left $top $left $bottom 8
    Segment $right $top $right $bottom 8
    set y [expr {$top + 6}]
    foreach {name colour style} $entries {
        set middle [expr {$y + 7 * $scale / 2}]
        if {$style eq "points"} {
            Fill [expr {$left + 18}] [expr {$middle - 3}] [expr {$left + 24}] [expr {$middle + 3}] $colour
        } elseif {$style eq "bars"} {
            Fill [expr {$left + 10}] [expr {$middle - 5}] [expr {$left + 32}] [expr {$middle + 5}] $colour
        } else {
            Segment [expr {$left + 8}] $middle [expr {$left + 34}] $middle $colour 2
        }
        Text [expr {$left + 42}] $y $name 1
        incr y $line
    }
}

proc plot::Options {arguments defaults} {
    if {[llength $arguments] % 2} {
        error "plot: options come in pairs: $arguments"
    }
    set options $defaults
    foreach {key value} $arguments {
        if {![dict exists $defaults $key]} {
            error "plot: unknown option $key"
        }
        dict set options $key $value
    }
    return $options
}

# each series is {name xs ys ?lines|points?}; a series of more points than pixels is drawn as the
# span of its values in each pixel column, so that a ripple keeps its envelope
proc plot::lines {path series args} {
    set options [Options $args {-width 800 -height 500 -title "" -xlabel "" -ylabel "" -xrange {} -yrange {} -note "" -legend top}]
    if {[llength $series] == 0} {
        error "plot: no series to draw"
    }
    if {[dict get $options -legend] ni {top bottom}} {
        error "plot: -legend is top or bottom, not '[dict get $options -legend]'"
    }
    set checked {}
    set xs_all {}
    set ys_all {}
    foreach entry $series {
        lassign $entry name xs ys style
        if {$style eq ""} {
            set style lines
        }
        if {$style ni {lines points}} {
            error "plot: series '$name' has style '$style', not lines or points"
        }
        if {[llength $xs] != [llength $ys]} {
            error "plot: series '$name' has [llength $xs] x values and [llength $ys] y values"
        }
        if {[llength $xs] == 0} {
            error "plot: series '$name' is empty"
        }
        set x_values {}
        set y_values {}
        foreach x $xs y $ys {
            lappend x_values [Number $x "x value of '$name'"]
            lappend y_values [Number $y "y value of '$name'"]
        }
        lappend checked [list $name $x_values $y_values $style]
        lappend xs_all {*}$x_values
        lappend ys_all {*}$y_values
    }
    New [dict get $options -width] [dict get $options -height]
    set area [Axes $options [Range $xs_all [dict get $options -xrange]] [Range $ys_all [dict get $options -yrange]]]

    set colour 3
    set entries {}
    foreach entry $checked {
        lassign $entry name xs ys style
        if {$style eq "points"} {
            foreach x $xs y $ys {
                set px [MapX $area $x]
                set py [MapY $area $y]
                if {[Inside $area $px $py]} {
                    Fill [expr {$px - 4}] [expr {$py - 4}] [expr {$px + 4}] [expr {$py + 4}] $colour
                }
            }
        } else {
            DrawLine $area $xs $ys $colour
        }
        if {$name ne ""} {
            lappend entries $name $colour $style
        }
        set colour [expr {$colour == 8 ? 3 : $colour + 1}]
    }
    Legend $area $entries [dict get $options -legend]
    Png $path [dict get $options -note]
}

proc plot::DrawLine {area xs ys colour} {
    set columns [dict create]
    set previous {}
    foreach x $xs y $ys {
        set px [MapX $area $x]
        set py [MapY $area $y]
        if {$px < [dict get $area left] || $px > [dict get $area right]} {
            set previous {}
            continue
        }
        set py [Clip $area $py]
        if {[llength $previous] == 2} {
            lassign $previous qx qy
            if {$qx == $px} {
                dict lappend columns $px $qy $py
            } else {
                Segment $qx $qy $px $py $colour 2
            }
        }
        set previous [list $px $py]
    }
    dict for {px values} $columns {
        Segment $px [tcl::mathfunc::min {*}$values] $px [tcl::mathfunc::max {*}$values] $colour 2
    }
}

proc plot::histogram {path values args} {
    set options [Options $args {-width 800 -height 500 -title "" -xlabel "" -ylabel "count" -bins 10 -name "" -note ""}]
    if {[llength $values] == 0} {
        error "plot: no values for the histogram"
    }
    set numbers {}
    foreach value $values {
        lappend numbers [Number $value "histogram value"]
    }
    set bins [dict get $options -bins]
    if {![string is integer -strict $bins] || $bins < 1} {
        error "plot: bins must be a positive whole number, not '$bins'"
    }
    set low [tcl::mathfunc::min {*}$numbers]
    set high [tcl::mathfunc::max {*}$numbers]
    if {$high == $low} {
        set low [expr {$low - 0.5}]
        set high [expr {$high + 0.5}]
    }
    set step [expr {($high - $low) / $bins}]
    set counts [lrepeat $bins 0]
    foreach value $numbers {
        set bin [expr {min($bins - 1, int(($value - $low) / $step))}]
        lset counts $bin [expr {[lindex $counts $bin] + 1}]
    }
    New [dict get $options -width] [dict get $options -height]
    set area [Axes $options [list [expr {$low - $step}] [expr {$high + $step}]] \
        [list 0 [expr {[tcl::mathfunc::max {*}$counts] * 1.15}]]]
    for {set bin 0} {$bin < $bins} {incr bin} {
        set count [lindex $counts $bin]
        if {$count == 0} {
            continue
        }
        set x0 [MapX $area [expr {$low + $bin * $step}]]
        set x1 [MapX $area [expr {$low + ($bin + 1) * $step}]]
        set y [MapY $area $count]
        Fill [expr {$x0 + 1}] $y [expr {$x1 - 1}] [expr {[dict get $area bottom] - 1}] 3
    }
    set name [dict get $options -name]
    if {$name ne ""} {
        Legend $area [list $name 3 bars]
    }
    Png $path [dict get $options -note]
    return $counts
}
