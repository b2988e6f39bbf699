namespace eval lay {
    # finger geometry of the thick-oxide devices, in um
    variable cut 0.16
    variable cut_enclosure 0.07
    variable cut_to_gate 0.11
    variable column_width 0.21
    variable gate_extension 0.18
    variable bar_gap 0.22
    variable rail_width 0.30
    variable via 0.20
    variable trunk_width 0.30
}

proc lay::g {value} {
    format %.3f [expr {round($value / 0.005) * 0.005}]
}

proc lay::rect {type x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    paint $type
}

# centred on the grid, so that a via cut always fits
proc lay::square {type x y size} {
    set x [g $x]
    set y [g $y]
    set half [expr {$size / 2.0}]
    rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# sizes file: [device.NAME] tables of key = number
proc lay::read_sizes {path} {
    set sizes [dict create]
    set device ""
    set file [open $path]
    set lines [split [read $file] \n]
    close $file
    foreach line $lines {
        set line [string trim [lindex [split $line #] 0]]
        if {$line eq ""} continue
        if {[regexp {^\[device\.([A-Za-z0-9_]+)\]$} $line -> name]} {
            set device $name
            continue
        }
        if {[string index $line 0] eq "\["} {
            set device ""
            continue
        }
        if {$device ne "" && [regexp {^(\w+)\s*=\s*([-+0-9.eE]+)$} $line -> key value]} {
            dict set sizes $device $key $value
        }
    }
    return $sizes
}

proc lay::size {sizes device key} {
    if {![dict exists $sizes $device $key]} {
        error "sizes: no $key for $device"
    }
    return [dict get $sizes $device $key]
}

# finger width of a device, on the 5 nm grid
proc lay::finger {sizes device} {
    set ng [size $sizes $device ng]
    return [g [expr {[size $sizes $device w] / $ng}]]
}

proc lay::pitch {l} {
    variable cut
    variable cut_to_gate
    return [expr {$l + $cut + 2 * $cut_to_gate}]
}

# width of the diffusion of a row of fingers
proc lay::row_width {l fingers} {
    variable cut
    variable cut_enclosure
    return [expr {$fingers * [pitch $l] + $cut + 2 * $cut_enclosure}]
}

proc lay::via1 {x y} {
    variable via
    square via1 $x $y $via
}

proc lay::via2 {x y} {
    variable via
    square via2 $x $y $via
}

# metal2 pad of legal area, long along h or v
proc lay::pad2 {x y along} {
    set x [g $x]
    set y [g $y]
    if {$along eq "h"} {
        rect m2 [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]
    } else {
        rect m2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    }
}

# metal1 to metal3 at one point
proc lay::stack13 {x y {along h}} {
    via1 $x $y
    via2 $x $y
    pad2 $x $y $along
}

proc lay::stack12 {x y {along h}} {
    via1 $x $y
    pad2 $x $y $along
}


# source and drain nets of a row of fingers: first, second, first, ...
proc lay::alternate {first second fingers} {
    set columns {}
    for {set i 0} {$i <= $fingers} {incr i} {
        lappend columns [expr {$i % 2 ? $second : $first}]
    }
    return $columns
}

proc lay::repeat {item count} {
    set items {}
    for {set i 0} {$i < $count} {incr i} {lappend items $item}
    return $items
}

# vertical metal3 wire with vias down to metal2 at the listed heights
proc lay::trunk {x y1 y2 {vias {}}} {
    variable trunk_width
    set x [g $x]
    set half [expr {$trunk_width / 2.0}]
    rect m3 [expr {$x - $half}] [expr {$y1 - $half}] [expr {$x + $half}] [expr {$y2 + $half}]
    foreach y $vias {
        via2 $x $y
    }
}

# horizontal metal2 wire
proc lay::wire2 {y x1 x2 {width 0.30}} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    set half [expr {$width / 2.0}]
    rect m2 [expr {$x1 - $half}] [expr {$y - $half}] [expr {$x2 + $half}] [expr {$y + $half}]
}

proc lay::wire1v {x y1 y2 {width 0.26}} {
    set half [expr {$width / 2.0}]
    rect m1 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc lay::wire1h {y x1 x2 {width 0.26}} {
    set half [expr {$width / 2.0}]
    rect m1 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}


# A row of fingers on one diffusion.
#   kind     n or p (thick oxide)
#   x0 y0    lower left corner of the diffusion
#   w l      finger width and gate length
#   columns  net of each source/drain column, left to right (fingers + 1)
#   gates    {net side} of each finger, side t or b: where its contact bar is
#   options  -rails {net ...}      metal2 rails over the diffusion, bottom up;
#                                  a level of several nets draws them side by side
#            -extend {net y ...}   metal1 of that net's columns runs on to height y
# A column joins a bar of its own net when every gate beside it on that
# side belongs to that bar. Returns a dict of the drawn geometry.
proc lay::mos {kind x0 y0 w l columns gates args} {
    variable cut
    variable cut_enclosure
    variable cut_to_gate
    variable column_width
    variable gate_extension
    variable bar_gap
    variable rail_width

    array set option {-rails {} -extend {}}
    array set option $args
    set fingers [llength $gates]
    if {[llength $columns] != $fingers + 1} {
        error "mos: [llength $columns] columns for $fingers fingers"
    }
    if {$l < 2 * $cut_enclosure + $cut} {
        error "mos: gate length $l too short for a gate contact"
    }
    set diffusion [expr {$kind eq "n" ? "hvndiff" : "hvpdiff"}]
    set contact [expr {$kind eq "n" ? "hvndc" : "hvpdc"}]
    set pitch [pitch $l]
    set x1 [expr {$x0 + [row_width $l $fingers]}]
    set y1 [expr {$y0 + $w}]

    # column and gate positions
    set centers {}
    for {set i 0} {$i <= $fingers} {incr i} {
        lappend centers [g [expr {$x0 + $cut_enclosure + $cut / 2.0 + $i * $pitch}]]
    }
    set gate_edges {}
    for {set i 0} {$i < $fingers} {incr i} {
        set left [expr {$x0 + $cut_enclosure + $cut + $cut_to_gate + $i * $pitch}]
        lappend gate_edges [list [g $left] [g [expr {$left + $l}]]]
    }

    # bars: runs of same-net gates on one side
    set bars {}
    foreach side {t b} {
        set run_net ""
        set run {}
        for {set i 0} {$i < $fingers} {incr i} {
            lassign [lindex $gates $i] net gate_side
            if {$gate_side ne $side} continue
            if {$net ne $run_net && $run ne {}} {
                lappend bars [list $side $run_net $run]
                set run {}
            }
            set run_net $net
            lappend run $i
        }
        if {$run ne {}} {
            lappend bars [list $side $run_net $run]
        }
    }

    # columns that join a bar
    set joins [dict create]
    set bar_index 0
    foreach bar $bars {
        lassign $bar side net members
        for {set i 0} {$i <= $fingers} {incr i} {
            if {[lindex $columns $i] ne $net} continue
            set beside {}
            foreach j [list [expr {$i - 1}] $i] {
                if {$j < 0 || $j >= $fingers} continue
                if {[lindex $gates $j 1] eq $side} {lappend beside $j}
            }
            if {$beside eq {}} continue
            set inside 1
            foreach j $beside {
                if {$j ni $members} {set inside 0}
            }
            if {$inside} {dict lappend joins $bar_index $i}
        }
        incr bar_index
    }

    # diffusion, gates, contacts
    rect $diffusion $x0 $y0 $x1 $y1
    set bar_low [expr {$y0 - $bar_gap - 0.30}]
    set bar_high [expr {$y1 + $bar_gap + 0.30}]
    for {set i 0} {$i < $fingers} {incr i} {
        lassign [lindex $gate_edges $i] left right
        set side [lindex $gates $i 1]
        set bottom [expr {$side eq "b" ? $bar_low : $y0 - $gate_extension}]
        set top [expr {$side eq "t" ? $bar_high : $y1 + $gate_extension}]
        rect poly $left $bottom $right $top
        if {$side eq "t"} {
            rect pc [expr {$left + $cut_enclosure}] [expr {$y1 + $bar_gap + 0.07}] \
                [expr {$right - $cut_enclosure}] [expr {$y1 + $bar_gap + 0.23}]
        } else {
            rect pc [expr {$left + $cut_enclosure}] [expr {$y0 - $bar_gap - 0.23}] \
                [expr {$right - $cut_enclosure}] [expr {$y0 - $bar_gap - 0.07}]
        }
    }
    set half [expr {$column_width / 2.0}]
    foreach center $centers {
        rect $contact [expr {$center - $cut / 2.0}] [expr {$y0 + $cut_enclosure}] \
            [expr {$center + $cut / 2.0}] [expr {$y1 - $cut_enclosure}]
        rect m1 [expr {$center - $half}] [expr {$y0 + 0.02}] [expr {$center + $half}] [expr {$y1 - 0.02}]
    }

    # bar metal and joined columns
    set bar_boxes {}
    set bar_index 0
    foreach bar $bars {
        lassign $bar side net members
        set left [expr {[lindex $gate_edges [lindex $members 0] 0] + 0.02}]
        set right [expr {[lindex $gate_edges [lindex $members end] 1] - 0.02}]
        if {$side eq "t"} {
            set low [expr {$y1 + $bar_gap + 0.02}]
            set high [expr {$y1 + $bar_gap + 0.28}]
        } else {
            set low [expr {$y0 - $bar_gap - 0.28}]
            set high [expr {$y0 - $bar_gap - 0.02}]
        }
        if {[dict exists $joins $bar_index]} {
            foreach i [dict get $joins $bar_index] {
                set center [lindex $centers $i]
                if {$side eq "t"} {
                    rect m1 [expr {$center - $half}] [expr {$y1 - 0.02}] [expr {$center + $half}] $high
                } else {
                    rect m1 [expr {$center - $half}] $low [expr {$center + $half}] [expr {$y0 + 0.02}]
                }
                set left [expr {min($left, $center - $half)}]
                set right [expr {max($right, $center + $half)}]
            }
        }
        rect m1 $left $low $right $high
        lappend bar_boxes [list $side $net [g $left] [g $low] [g $right] [g $high]]
        incr bar_index
    }

    # columns running on
    foreach {net height} $option(-extend) {
        for {set i 0} {$i <= $fingers} {incr i} {
            if {[lindex $columns $i] ne $net} continue
            set center [lindex $centers $i]
            if {$height > $y1} {
                rect m1 [expr {$center - $half}] [expr {$y1 - 0.02}] [expr {$center + $half}] $height
            } else {
                rect m1 [expr {$center - $half}] $height [expr {$center + $half}] [expr {$y0 + 0.02}]
            }
        }
    }

    # rails
    set rails {}
    set count [llength $option(-rails)]
    if {$count > 0} {
        set low [expr {$y0 + 0.165}]
        set high [expr {$y1 - 0.165}]
        if {$count == 1} {
            set step 0
            set low [expr {($low + $high) / 2.0}]
        } else {
            set step [expr {($high - $low) / ($count - 1)}]
            if {$step < $rail_width + 0.21} {
                error "mos: no room for $count rails in a finger of $w um"
            }
        }
        set index 0
        foreach level $option(-rails) {
            set y [g [expr {$low + $index * $step}]]
            set level_rails {}
            foreach net $level {
                set xs {}
                for {set i 0} {$i <= $fingers} {incr i} {
                    if {[lindex $columns $i] eq $net} {lappend xs [lindex $centers $i]}
                }
                if {$xs eq {}} {error "mos: rail $net has no column"}
                foreach x $xs {via1 $x $y}
                set start [lindex $xs 0]
                set end [lindex $xs end]
                if {$end - $start < 0.25} {
                    set start [expr {($start + $end) / 2.0 - 0.125}]
                    set end [expr {$start + 0.25}]
                }
                wire2 $y $start $end $rail_width
                lappend level_rails [list $net $y [g [expr {$start - 0.15}]] [g [expr {$end + 0.15}]]]
            }
            set level_rails [lsort -real -index 2 $level_rails]
            for {set i 1} {$i < [llength $level_rails]} {incr i} {
                if {[lindex $level_rails $i 2] - [lindex $level_rails [expr {$i - 1}] 3] < 0.21} {
                    error "mos: rails [lindex $level_rails [expr {$i - 1}] 0] and [lindex $level_rails $i 0] meet"
                }
            }
            lappend rails {*}$level_rails
            incr index
        }
    }

    set poly_low [expr {$y0 - $gate_extension}]
    set poly_high [expr {$y1 + $gate_extension}]
    foreach gate $gates {
        if {[lindex $gate 1] eq "b"} {set poly_low $bar_low}
        if {[lindex $gate 1] eq "t"} {set poly_high $bar_high}
    }
    return [dict create x0 [g $x0] y0 [g $y0] x1 [g $x1] y1 [g $y1] \
        centers $centers gates $gate_edges columns $columns \
        bars $bar_boxes rails $rails bottom [g $poly_low] top [g $poly_high]]
}

# x of the columns of one net in a drawn row
proc lay::columns_of {device net} {
    set xs {}
    foreach x [dict get $device centers] column [dict get $device columns] {
        if {$column eq $net} {lappend xs $x}
    }
    return $xs
}


# bar of a net in a drawn row: {xleft ylow xright yhigh}
proc lay::bar {device net} {
    foreach bar [dict get $device bars] {
        if {[lindex $bar 1] eq $net} {return [lrange $bar 2 end]}
    }
    error "bar: no bar $net"
}

proc lay::bar_y {device net} {
    lassign [bar $device $net] left low right high
    return [g [expr {($low + $high) / 2.0}]]
}

# tap ring of outer edges x1 y1 x2 y2; kind n (in a well) or p (substrate)
proc lay::ring {kind x1 y1 x2 y2 {width 0.40}} {
    set diffusion [expr {$kind eq "n" ? "hvnsd" : "hvpsd"}]
    set contact [expr {$kind eq "n" ? "hvnsc" : "hvpsc"}]
    # diffusion, contacts and metal1 of the four sides, each inset from the side's edges
    foreach layer [list $diffusion $contact m1] inset [list 0.0 [expr {($width - 0.16) / 2.0}] [expr {($width - 0.30) / 2.0}]] {
        foreach {a b c d} [list \
            $x1 $y1 $x2 [expr {$y1 + $width}] \
            $x1 [expr {$y2 - $width}] $x2 $y2 \
            $x1 $y1 [expr {$x1 + $width}] $y2 \
            [expr {$x2 - $width}] $y1 $x2 $y2] {
            rect $layer [expr {$a + $inset}] [expr {$b + $inset}] [expr {$c - $inset}] [expr {$d - $inset}]
        }
    }
}

# straight horizontal tap between x1 and x2, centred on y
proc lay::tie {kind y x1 x2 {width 0.40}} {
    set diffusion [expr {$kind eq "n" ? "hvnsd" : "hvpsd"}]
    set contact [expr {$kind eq "n" ? "hvnsc" : "hvpsc"}]
    set half [expr {$width / 2.0}]
    rect $diffusion $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
    rect $contact [expr {$x1 + 0.12}] [expr {$y - 0.08}] [expr {$x2 - 0.12}] [expr {$y + 0.08}]
    rect m1 [expr {$x1 + 0.05}] [expr {$y - 0.15}] [expr {$x2 - 0.05}] [expr {$y + 0.15}]
}

# port label on a metal layer at a point
proc lay::pin {name layer x y} {
    box values [g [expr {$x - 0.05}]]um [g [expr {$y - 0.05}]]um [g [expr {$x + 0.05}]]um [g [expr {$y + 0.05}]]um
    label $name c $layer
    port make
}

proc lay::via3 {x y} {
    variable via
    square via3 $x $y $via
}

proc lay::via4 {x y} {
    variable via
    square via4 $x $y $via
}

# pad of legal area on one of metal2 to metal5, long along h or v
proc lay::pad {layer x y along} {
    set x [g $x]
    set y [g $y]
    if {$along eq "h"} {
        rect $layer [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]
    } else {
        rect $layer [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    }
}

# vias from metal1 up to metal top at one point, a pad on each metal between
proc lay::stack {x y top {along h}} {
    variable via
    for {set level 1} {$level < $top} {incr level} {
        square via$level $x $y $via
        if {$level + 1 < $top} {pad m[expr {$level + 1}] $x $y $along}
    }
}

# horizontal metal4 wire
proc lay::wire4 {y x1 x2 {width 0.30}} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    set half [expr {$width / 2.0}]
    rect m4 [expr {$x1 - $half}] [expr {$y - $half}] [expr {$x2 + $half}] [expr {$y + $half}]
}

# write the GDS and the .mag of the top cell; with MAGIC_DRC set, report magic's own rules first
proc lay::finish {build name} {
    select top cell
    gds write [file join $build $name.gds]
    save [file join $build $name.mag]
    if {[info exists ::env(MAGIC_DRC)]} {
        drc check
        drc catchup
        puts "magic drc: [drc list count total]"
        foreach {why boxes} [drc listall why] {
            puts "  $why: [llength $boxes] at [lrange $boxes 0 2]"
        }
    }
    quit -noprompt
}
