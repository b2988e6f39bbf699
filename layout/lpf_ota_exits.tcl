# trial views of lpf_ota with mirrored exits on its inputs, for the balance that the filter will see;
# EXITS is m2 (along the input channel to the cell's sides) or m4 (straight down out of the cell)
set build [expr {[info exists env(BUILD)] ? $env(BUILD) : "build"}]
set kind $env(EXITS)
set here [file dirname [file normalize [info script]]]
source [file join $here lib.tcl]

gds read [file join $build lpf_ota.gds]
load lpf_ota
units microns
select top cell
lassign [box values] left bottom right top

foreach net {inp inn} {
    box values 0 0 0 0
    findlabel $net
    lassign [box values] x1 y1 x2 y2
    if {$x1 == 0 && $y1 == 0 && $x2 == 0 && $y2 == 0} {error "no label $net"}
    set x($net) [expr {($x1 + $x2) / 2.0}]
    set y($net) [expr {($y1 + $y2) / 2.0}]
}

foreach net {inp inn} {
    set sign [expr {$x($net) < 0 ? -1 : 1}]
    if {$kind eq "m2"} {
        lay::via2 $x($net) $y($net)
        lay::pad2 $x($net) $y($net) h
        lay::wire2 $y($net) $x($net) [expr {$sign > 0 ? $right : $left}]
    } elseif {$kind eq "m4"} {
        lay::square via3 $x($net) $y($net) 0.2
        lay::rect m3 [expr {$x($net) - 0.15}] [expr {$y($net) - 0.25}] [expr {$x($net) + 0.15}] [expr {$y($net) + 0.25}]
        lay::rect m4 [expr {$x($net) - 0.15}] [expr {$bottom - 2.0}] [expr {$x($net) + 0.15}] [expr {$y($net) + 0.25}]
    } else {
        error "EXITS must be m2 or m4, not $kind"
    }
}

select top cell
gds write [file join $build lpf_ota_exits_$kind.gds]
quit -noprompt
