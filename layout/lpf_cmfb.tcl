set here [file dirname [file normalize [info script]]]
source [file join $here lib.tcl]

set sizes_path [expr {[info exists env(SIZES)] ? $env(SIZES) : "design/lpf_cmfb.sizes.toml"}]
set build [expr {[info exists env(BUILD)] ? $env(BUILD) : "build"}]
set sizes [lay::read_sizes $sizes_path]

# levels the refresh capacitors take in p1: the plate on the output side and the one on the cmfb side
set level_out vcm
set level_gate vbcm

# spacings, in um
set margin 0.6
set inset 0.2
set plate_gap 0.6
set tab_offset 1.25
set cut_top 0.62
# TopVia1 keeps 1.117 from the mim contact, 0.2 inside the mim edge (magic's TV1/MIM rule)
set cut_top_from 0.95
set cut_top_enclosure 0.32
set top_width 1.64
set track_pitch 0.55
set bus_pitch 0.55
set ring_width 0.40
set ring_gap 0.5
set well_margin 0.62
set gap 0.5

array set top_net {Sn cmfb Sp cmfb Rn rgn Rp rgp}
array set bottom_net {Sn outn Sp outp Rn ron Rp rop}
array set mirrored {outp outn outn outp rop ron ron rop rgp rgn rgn rgp cmfb cmfb}

# capacitor units
set unit_w [lay::size $sizes CSp w]
set unit_l [lay::size $sizes CSp l]
foreach group {CSp CSn CRp CRn} {
    if {[lay::size $sizes $group w] != $unit_w || [lay::size $sizes $group l] != $unit_l} {
        error "$group: every capacitor unit must have CSp's size, $unit_w x $unit_l um"
    }
    set count [lay::size $sizes $group units]
    if {$count != int($count) || $count < 1} {error "$group: units must be a whole number"}
    set units($group) [expr {int($count)}]
}
foreach size [list $unit_w $unit_l] {
    if {abs([lay::g [expr {$size / 2.0}]] * 2 - $size) > 1e-6} {error "capacitor unit size $size is off the 10 nm grid"}
}
if {min($unit_w, $unit_l) < 2 * $inset + $top_width} {
    error "capacitor units under [expr {2 * $inset + $top_width}] um leave the top plate narrower than TopMetal1 allows"
}
if {max($unit_w, $unit_l) + 2 * $margin > 30.0} {error "capacitor plates over 30 um would need slots"}

# Common-centroid core of four columns, top row first. Every place (i, j) of the upper left quarter
# starts a quad with its mirror images about the centre lines; a quad holds two units of each half of
# one group, the n units on one diagonal of the quad, so that each group centres on the array's centre
# and the left-right mirror exchanges p and n. The refresh quads take the inner columns nearest the
# centre, leaving sense units above and below them on every column.
proc arrangement {sense refresh} {
    if {$sense % 2 || $refresh % 2} {
        error "CS and CR need an even number of units each: a quad holds two of each half"
    }
    if {($sense + $refresh) % 4} {
        error "CS and CR units ($sense + $refresh a half) must fill an even number of rows of four"
    }
    set rows [expr {($sense + $refresh) / 2}]
    set quad_rows [expr {$rows / 2}]
    if {$refresh < 2 || $refresh / 2 > $quad_rows - 1} {
        error "CR needs 2 to [expr {2 * ($quad_rows - 1)}] units a half beside $sense sense units: the refresh units sit in the inner columns between rows of sense units"
    }
    set grid [lrepeat $rows [lrepeat 4 ""]]
    for {set i 0} {$i < $quad_rows} {incr i} {
        for {set j 0} {$j < 2} {incr j} {
            set kind [expr {$j == 1 && $i >= $quad_rows - $refresh / 2 ? "R" : "S"}]
            set mirror_i [expr {$rows - 1 - $i}]
            set mirror_j [expr {3 - $j}]
            if {($i + $j) % 2 == 0} {
                set n [list [list $i $j] [list $mirror_i $mirror_j]]
                set p [list [list $i $mirror_j] [list $mirror_i $j]]
            } else {
                set p [list [list $i $j] [list $mirror_i $mirror_j]]
                set n [list [list $i $mirror_j] [list $mirror_i $j]]
            }
            foreach place $n {lset grid {*}$place ${kind}n}
            foreach place $p {lset grid {*}$place ${kind}p}
        }
    }
    return $grid
}

foreach {p n} {CSp CSn CRp CRn} {
    if {$units($p) != $units($n)} {error "$p and $n must have the same number of units, so that the array mirrors p into n"}
}
set grid [arrangement $units(CSp) $units(CRp)]
set rows [llength $grid]
puts "lpf_cmfb array:"
foreach row $grid {puts "  [join $row { }]"}

proc code {i j} {
    global grid
    return [lindex $grid $i $j]
}

# rows whose inner units are sense units, joined across the channels
set joined_rows {}
for {set i 0} {$i < $rows} {incr i} {
    if {[string index [code $i 1] 0] eq "S"} {lappend joined_rows $i}
}

# Channel A runs between columns 0 and 1, channel B mirrors it between 2 and 3. The n half's nets run
# left of cmfb and the p half's right of it, in both channels, so that no net has its mirror net beside
# it; the refresh nets keep away from the outputs of the other half.
set preference {outn ron rgn cmfb rgp rop outp}
set present {cmfb}
for {set i 0} {$i < $rows} {incr i} {
    foreach j {0 1} {
        lappend present $bottom_net([code $i $j])
        if {[string index [code $i $j] 0] eq "R"} {lappend present $top_net([code $i $j])}
    }
}
set channel_nets {}
foreach net $preference {
    if {$net in $present} {lappend channel_nets $net}
}
foreach net $channel_nets {
    set side [expr {[lsearch $channel_nets $net] - [lsearch $channel_nets cmfb]}]
    if {$side != 0 && ($side < 0) != ([string index $net end] eq "n")} {
        error "$net runs on the wrong side of cmfb in the channels"
    }
}

# x of the columns, from the dummy column -1 to the dummy column 4
set tab_reach [expr {$cut_top_from + $cut_top + $cut_top_enclosure}]
set track_span [expr {([llength $channel_nets] - 1) * $track_pitch + 0.3}]
set channel [lay::g [expr {max($tab_reach + $top_width - $inset, $track_span + 0.4)}]]
set plate_w [expr {$unit_w + 2 * $margin}]
set plate_l [expr {$unit_l + 2 * $margin}]
set column_x(1) [lay::g [expr {-($plate_gap / 2.0 + $margin + $unit_w / 2.0)}]]
set column_x(0) [lay::g [expr {$column_x(1) - $unit_w - $channel}]]
set column_x(-1) [lay::g [expr {$column_x(0) - $plate_w - $plate_gap}]]
foreach j {-1 0 1} {set column_x([expr {3 - $j}]) [expr {-$column_x($j)}]}
set channel_x(A) [lay::g [expr {($column_x(0) + $column_x(1)) / 2.0}]]
set channel_x(B) [expr {-$channel_x(A)}]
set index 0
foreach net $channel_nets {
    set track(A,$net) [lay::g [expr {$channel_x(A) + ($index - ([llength $channel_nets] - 1) / 2.0) * $track_pitch}]]
    incr index
}
foreach net $channel_nets {set track(B,$mirrored($net)) [expr {-$track(A,$net)}]}

# switches: drain, gate and source of the p half; the n half mirrors it
set switch_nets [list \
    MVN [list rop p1 $level_out] \
    MON [list rop p2d outp] \
    MBN [list rgp p1d $level_gate] \
    MF [list rgp p2d cmfb] \
    MVP [list rop p1b $level_out] \
    MOP [list rop p2db outp] \
    MBP [list rgp p1db $level_gate]]
array set kind {MVN n MON n MBN n MF n MVP p MOP p MBP p}
foreach {name nets} $switch_nets {
    foreach key {w l ng} {
        if {[lay::size $sizes ${name}p $key] != [lay::size $sizes ${name}n $key]} {
            error "${name}p and ${name}n must have the same $key, so that the halves mirror"
        }
    }
    set ng [lay::size $sizes ${name}p ng]
    if {$ng != int($ng) || $ng < 1} {error "${name}p: ng must be a whole number"}
    if {[lay::finger $sizes ${name}p] < 2 * $lay::cut_enclosure + $lay::cut - 1e-6} {
        error "${name}p: fingers of [lay::finger $sizes ${name}p] um leave no room for a contact"
    }
}

proc swap_half {net} {
    global mirrored
    return [expr {[info exists mirrored($net)] ? $mirrored($net) : $net}]
}

# a device of the p half from its left net to its right net; with an even ng both ends are its drain
proc oriented {name left right} {
    global sizes switch_nets kind
    lassign [dict get $switch_nets $name] drain gate source
    set ng [expr {int([lay::size $sizes ${name}p ng])}]
    if {$ng % 2} {
        set columns [lay::alternate $left $right $ng]
    } else {
        set columns [lay::alternate $drain $source $ng]
    }
    return [dict create name $name kind $kind($name) w [lay::finger $sizes ${name}p] \
        l [lay::size $sizes ${name}p l] columns $columns gates [lay::repeat [list $gate b] $ng]]
}

proc reflected {device} {
    set columns {}
    foreach net [lreverse [dict get $device columns]] {lappend columns [swap_half $net]}
    dict set device columns $columns
    dict set device gates [lreverse [dict get $device gates]]
    return $device
}

# devices in a row share a diffusion where they meet on one net with one finger size
proc segments {devices} {
    set result {}
    foreach device $devices {
        if {$result ne {}} {
            set last [lindex $result end]
            if {[dict get $last kind] eq [dict get $device kind] && [dict get $last w] == [dict get $device w]
                    && [dict get $last l] == [dict get $device l]
                    && [lindex [dict get $last columns] end] eq [lindex [dict get $device columns] 0]} {
                dict set last columns [concat [dict get $last columns] [lrange [dict get $device columns] 1 end]]
                dict set last gates [concat [dict get $last gates] [dict get $device gates]]
                lset result end $last
                continue
            }
        }
        lappend result $device
    }
    return $result
}

proc segment_width {segment} {
    return [lay::row_width [dict get $segment l] [llength [dict get $segment gates]]]
}

# x0 of each segment, from x on with gaps between
proc laid {segments x} {
    global gap
    set result {}
    foreach segment $segments {
        dict set segment x0 [lay::g $x]
        lappend result $segment
        set x [expr {$x + [segment_width $segment] + $gap}]
    }
    return $result
}

proc extent {segments} {
    set left 1e9
    set right -1e9
    foreach segment $segments {
        set left [expr {min($left, [dict get $segment x0])}]
        set right [expr {max($right, [dict get $segment x0] + [segment_width $segment])}]
    }
    return [list $left $right]
}

proc mirror_segments {segments} {
    set result {}
    foreach segment $segments {
        set segment [reflected $segment]
        dict set segment x0 [lay::g [expr {-[dict get $segment x0] - [segment_width $segment]}]]
        lappend result $segment
    }
    return $result
}

# pmos in the middle, the p half to the right of the axis, MBP outermost with rgp nearest its bus
set p_half [list [oriented MVP $level_out rop] [oriented MOP rop outp] [oriented MBP $level_gate rgp]]
set n_half {}
foreach device [lreverse $p_half] {lappend n_half [reflected $device]}
set pmos [segments [concat $n_half $p_half]]
set width 0.0
foreach segment $pmos {set width [expr {$width + [segment_width $segment] + $gap}]}
set pmos [laid $pmos [expr {-($width - $gap) / 2.0}]]
lassign [extent $pmos] pmos_left pmos_right
if {abs($pmos_left + $pmos_right) > 1e-6} {error "the pmos row is not centred"}

# nmos of each half in its own ring beyond the tracks of the channel
set nmos_p [segments [list [oriented MVN $level_out rop] [oriented MON rop outp]]]
set nmos_p [concat $nmos_p [segments [list [oriented MBN $level_gate rgp] [oriented MF rgp cmfb]]]]
set pmos_well_right [expr {$pmos_right + $ring_gap + $ring_width + $well_margin}]
set tracks_right [expr {$channel_x(B) + $track_span / 2.0}]
# the ports come down between the well and the nmos ring, the most on the right
set ports_right [list vcm vbcm p2d p2db p1d]
set ports_left [list vcm vbcm p1 p1b p1db]
set port_count [expr {max([llength $ports_right], [llength $ports_left])}]
set ports_end [expr {$pmos_well_right + 0.5 + 0.6 * ($port_count - 1) + 0.5}]
set nmos_start [expr {max($pmos_well_right + $well_margin, $ports_end) + $ring_width + $ring_gap}]
set nmos_start [expr {max($nmos_start, $tracks_right + 0.45)}]
set nmos_p [laid $nmos_p $nmos_start]
set nmos_n [mirror_segments $nmos_p]

# y placement, bottom up
set clocks {p1 p1d p2d p1b p2db p1db}
set outer_bottom 0.0
set index 0
foreach net $clocks {
    set clock_y($net) [lay::g [expr {$outer_bottom + $ring_width + 0.6 + $index * $bus_pitch}]]
    incr index
}
set ring_bottom [lay::g [expr {$clock_y([lindex $clocks end]) + 0.15 + 0.6 + $well_margin}]]
set y0 [lay::g [expr {$ring_bottom + $ring_width + $ring_gap + 0.52}]]

# strap levels above a row: nets of one column on the first, then a level for each strapped net;
# a net and its mirror image share one, so that the halves stay mirrored. vcm and vbcm are never
# strapped: each of their columns has a lane to the level buses, which join them.
proc strapped {net count} {
    return [expr {$count > 1 && $net ni {vcm vbcm}}]
}

proc levels {segments} {
    set counts [dict create]
    foreach segment $segments {
        foreach net [dict get $segment columns] {dict incr counts $net}
    }
    set keys {}
    dict for {net count} $counts {
        if {[strapped $net $count]} {lappend keys [lindex [lsort [list $net [swap_half $net]]] 0]}
    }
    set keys [lsort -unique $keys]
    set result [dict create]
    dict for {net count} $counts {
        set key [lsearch $keys [lindex [lsort [list $net [swap_half $net]]] 0]]
        dict set result $net [expr {[strapped $net $count] ? $key + 1 : 0}]
    }
    return [list $result [expr {[llength $keys] + 1}]]
}

proc row_top {segments} {
    global y0
    set top 0
    foreach segment $segments {set top [expr {max($top, $y0 + [dict get $segment w])}]}
    return $top
}

foreach name {pmos nmos_p nmos_n} {
    lassign [levels [set $name]] level($name) count
    set y1($name) [row_top [set $name]]
    set top_level($name) [lay::g [expr {$y1($name) + 0.45 + ($count - 1) * 0.55}]]
    set ring_top($name) [lay::g [expr {$top_level($name) + 0.15 + 0.45}]]
}
set switches_top [expr {max($ring_top(pmos) + $ring_width + $well_margin, $ring_top(nmos_p) + $ring_width)}]

# buses under the array, the levels lowest: cmfb and the levels run across, the other nets of
# each half stay on its side, the p half's on the right, so that the two sides mirror
set buses [list vcm vbcm rop ron rgp rgn outp outn cmfb]
set index 0
foreach net $buses {
    if {[info exists bus_y([swap_half $net])]} {
        set bus_y($net) $bus_y([swap_half $net])
        continue
    }
    set bus_y($net) [lay::g [expr {$switches_top + 0.6 + $index * $bus_pitch}]]
    incr index
}
set bus_top [expr {$bus_y(cmfb) + 0.15}]

# The two channels' tracks of each pair join on two rows, twisted at the axis: the first net of the
# pair on the lower row on the left and the upper one on the right, the second the other way round.
# A vss row runs between the two. The outputs join above the array, on their way to the top edge; the
# refresh nets join below it, so that their tracks stop at their highest unit. The refresh pairs put
# their n net first, which leaves rgp half a fF less than the other way round and rop within 0.1 fF.
proc join_rows {pairs bottom} {
    global join_low join_high join_shield bus_pitch
    set index 0
    foreach {first second} $pairs {
        set join_low($first) [lay::g [expr {$bottom + $index * $bus_pitch}]]
        set join_shield($first) [lay::g [expr {$join_low($first) + $bus_pitch}]]
        set join_high($first) [lay::g [expr {$join_low($first) + 2 * $bus_pitch}]]
        set join_low($second) $join_high($first)
        set join_high($second) $join_low($first)
        incr index 3
    }
    return [expr {$bottom + ($index - 1) * $bus_pitch}]
}
set top_pairs {outp outn}
set bottom_pairs {ron rop rgn rgp}
set pairs [concat $top_pairs $bottom_pairs]
set joins_top [join_rows $bottom_pairs [expr {$bus_top + 0.4}]]

# array rows: 0 the top dummy row, rows + 1 the bottom one
set pitch_y [expr {$plate_l + $plate_gap}]
set array_bottom [lay::g [expr {$joins_top + 0.15 + 0.6}]]
for {set k 0} {$k <= $rows + 1} {incr k} {
    set row_y($k) [lay::g [expr {$array_bottom + $plate_l / 2.0 + ($rows + 1 - $k) * $pitch_y}]]
}
set array_top [expr {$row_y(0) + $plate_l / 2.0}]

set outer_top [lay::g [expr {[join_rows $top_pairs [expr {$array_top + 0.6}]] + 0.15 + 0.6}]]
set cell_top [expr {$outer_top + $ring_width}]
# ends of the metal3 that leaves at the edges, half a wire inside the outline
set edge_top [expr {$cell_top - 0.15}]
set edge_bottom [expr {$outer_bottom + 0.15}]

# start from an empty cell
file mkdir $build
foreach stale [list [file join $build lpf_cmfb.mag] lpf_cmfb.mag] {
    file delete -force $stale
}
load lpf_cmfb -silent
box values 0 0 0 0

# vertical metal3 wires, which must keep apart where they run side by side
set verticals {}
proc vertical {net x low high {vias {}}} {
    global verticals
    set x [lay::g $x]
    if {$low > $high} {lassign [list $high $low] low high}
    foreach other $verticals {
        lassign $other other_net other_x other_low other_high
        if {$other_net ne $net && abs($other_x - $x) < 0.55 - 1e-6 && $low < $other_high + 0.55 && $high > $other_low - 0.55} {
            error "the metal3 of $net at $x runs into $other_net"
        }
    }
    lappend verticals [list $net $x $low $high]
    lay::trunk $x $low $high $vias
}

# one capacitor unit centred on x y
proc unit {x y} {
    global unit_w unit_l margin inset
    set half_w [expr {$unit_w / 2.0}]
    set half_l [expr {$unit_l / 2.0}]
    lay::rect mimcap [expr {$x - $half_w}] [expr {$y - $half_l}] [expr {$x + $half_w}] [expr {$y + $half_l}]
    foreach type {mimcc m6} {
        lay::rect $type [expr {$x - $half_w + $inset}] [expr {$y - $half_l + $inset}] \
            [expr {$x + $half_w - $inset}] [expr {$y + $half_l - $inset}]
    }
    lay::rect m5 [expr {$x - $half_w - $margin}] [expr {$y - $half_l - $margin}] \
        [expr {$x + $half_w + $margin}] [expr {$y + $half_l + $margin}]
}

proc mim_edge {j side} {
    global column_x unit_w
    return [expr {$column_x($j) + $side * $unit_w / 2.0}]
}

# the top plate taken out on TopMetal1 to a TopVia1 beside the mim, a Via4 under it;
# side +1 or -1 is the direction; returns the Via4's point
proc top_tab {j y side} {
    global cut_top cut_top_from cut_top_enclosure top_width inset
    set edge [mim_edge $j $side]
    set near [expr {$edge + $side * $cut_top_from}]
    set far [expr {$near + $side * $cut_top}]
    set x [lay::g [expr {($near + $far) / 2.0}]]
    lay::square via5 $x $y $cut_top
    set half [expr {$cut_top / 2.0}]
    lay::rect m5 $near [expr {$y - $half - 0.5}] $far [expr {$y + $half}]
    lay::rect m6 [expr {$edge - $side * $inset}] [expr {$y - $top_width / 2.0}] \
        [expr {$far + $side * $cut_top_enclosure}] [expr {$y + $top_width / 2.0}]
    set via_y [lay::g [expr {$y - $half - 0.35}]]
    lay::via4 $x $via_y
    return [list $x $via_y]
}

# the bottom plate's tab with a Via4 0.85 um beyond the mim (MIM.i)
proc bottom_tab {j y side} {
    global margin
    set edge [mim_edge $j $side]
    set x [lay::g [expr {$edge + $side * 0.95}]]
    lay::rect m5 [expr {$edge + $side * $margin}] [expr {$y - 0.15}] [expr {$x + $side * 0.15}] [expr {$y + 0.15}]
    lay::via4 $x $y
    return [list $x $y]
}

# metal4 from a Via4 to its track, a Via3 onto it
array set track_ys {}
proc to_track {channel net point} {
    global track track_ys
    lassign $point x y
    set to $track($channel,$net)
    # a short stub keeps the least metal4 area
    if {abs($to - $x) < 0.2} {
        set middle [expr {($x + $to) / 2.0}]
        lay::wire4 $y [expr {$middle - 0.1}] [expr {$middle + 0.1}]
    }
    lay::wire4 $y $x $to
    lay::via3 $to $y
    lappend track_ys($channel,$net) $y
}

# units
for {set k 0} {$k <= $rows + 1} {incr k} {
    for {set j -1} {$j <= 4} {incr j} {
        unit $column_x($j) $row_y($k)
    }
}

# bottom plates to the channels; the outer units' tabs below their centre, the inner ones' above
for {set i 0} {$i < $rows} {incr i} {
    set y $row_y([expr {$i + 1}])
    foreach j {0 1 2 3} channel {A A B B} side {1 -1 1 -1} offset [list -$tab_offset $tab_offset $tab_offset -$tab_offset] {
        set code [code $i $j]
        to_track $channel $bottom_net($code) [bottom_tab $j [expr {$y + $offset}] $side]
        if {[string index $code 0] eq "R"} {
            if {$j == 0 || $j == 3} {error "a refresh unit in an outer column"}
            to_track $channel $top_net($code) [top_tab $j $y $side]
        }
    }
}

# sense top plates: the outer columns joined down their length, the inner units across the channels
set half_top [expr {$top_width / 2.0}]
foreach j {0 3} {
    for {set i 0} {$i < $rows - 1} {incr i} {
        lay::rect m6 [expr {$column_x($j) - $half_top}] $row_y([expr {$i + 2}]) \
            [expr {$column_x($j) + $half_top}] $row_y([expr {$i + 1}])
    }
}
foreach i $joined_rows {
    set y $row_y([expr {$i + 1}])
    lay::rect m6 $column_x(0) [expr {$y - $half_top}] $column_x(3) [expr {$y + $half_top}]
}

# cmfb down from the joined rows at the top and bottom into both channels
foreach i [list 0 [expr {$rows - 1}]] {
    set y $row_y([expr {$i + 1}])
    foreach channel {A B} {
        set x $channel_x($channel)
        lay::square via5 $x $y $cut_top
        set half [expr {$cut_top / 2.0}]
        lay::rect m5 [expr {$x - $half}] [expr {$y - $half - 0.5}] [expr {$x + $half}] [expr {$y + $half}]
        set via_y [lay::g [expr {$y - $half - 0.35}]]
        lay::via4 $x $via_y
        to_track $channel cmfb [list $x $via_y]
    }
}

# dummies: both plates joined around the ring, ties to vss on the outer sides
set last [expr {$rows + 1}]
foreach k [list 0 $last] {
    set y $row_y($k)
    lay::rect m6 $column_x(-1) [expr {$y - $half_top}] $column_x(4) [expr {$y + $half_top}]
    lay::rect m5 $column_x(-1) [expr {$y - 0.5}] $column_x(4) [expr {$y + 0.5}]
}
foreach j {-1 4} {
    lay::rect m6 [expr {$column_x($j) - $half_top}] $row_y($last) [expr {$column_x($j) + $half_top}] $row_y(0)
    lay::rect m5 [expr {$column_x($j) - 0.5}] $row_y($last) [expr {$column_x($j) + 0.5}] $row_y(0)
}
set tie_x [lay::g [expr {[mim_edge 4 1] + $cut_top_from + $cut_top + 0.25}]]
for {set k 0} {$k <= $last} {incr k} {
    set y $row_y($k)
    foreach j {-1 4} side {-1 1} {
        set edge [mim_edge $j $side]
        set near [expr {$edge + $side * $cut_top_from}]
        set far [expr {$near + $side * $cut_top}]
        set x [lay::g [expr {($near + $far) / 2.0}]]
        lay::square via5 $x $y $cut_top
        lay::rect m6 [expr {$edge - $side * $inset}] [expr {$y - $half_top}] \
            [expr {$far + $side * $cut_top_enclosure}] [expr {$y + $half_top}]
        set stack_x [expr {$side * $tie_x}]
        lay::rect m5 [expr {$edge + $side * $margin}] [expr {$y - $cut_top / 2.0}] \
            [expr {$stack_x + $side * 0.15}] [expr {$y + $cut_top / 2.0}]
        lay::stack $stack_x $y 5 v
    }
}

# Tracks: a net of the p half comes down to its bus in channel B, of the n half in channel A, cmfb in
# both; outn, outp and cmfb go on to the top edge. join_low is a net's row on the left.
foreach channel {A B} {
    foreach net $channel_nets {
        if {$channel eq "B"} {set net $mirrored($net)}
        set ys $track_ys($channel,$net)
        set vias {}
        if {$net eq "cmfb" || ($channel eq "A") == ([string index $net end] eq "n")} {
            lappend ys $bus_y($net)
            lappend vias $bus_y($net)
            lappend bus_x($net) $track($channel,$net)
        }
        if {[info exists join_low($net)]} {
            set join [expr {$channel eq "A" ? $join_low($net) : $join_high($net)}]
            lappend ys $join
            lappend vias $join
            set join_x($net,$channel) $track($channel,$net)
        }
        if {$net eq "cmfb" || $net eq [dict get {A outn B outp} $channel]} {
            lappend ys $edge_top
        }
        vertical $net $track($channel,$net) [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] $vias
    }
}

# the twist: the second net steps across on metal2 at the axis, the first over it on metal3
foreach {first second} $pairs {
    set low $join_low($first)
    set high $join_high($first)
    lay::wire2 $low $join_x($first,A) -0.55
    lay::via2 -0.55 $low
    lay::rect m3 -0.7 [expr {$low - 0.15}] 0.7 [expr {$low + 0.15}]
    lay::rect m3 0.4 [expr {$low - 0.15}] 0.7 [expr {$high + 0.15}]
    lay::via2 0.55 $high
    lay::wire2 $high 0.55 $join_x($first,B)
    lay::wire2 $high $join_x($second,A) 0.0
    lay::rect m2 -0.15 $low 0.15 $high
    lay::wire2 $low 0.0 $join_x($second,B)
}

# switches
array set placed {}
proc draw_row {name segments} {
    global y0 level placed
    set extend {}
    dict for {net index} $level($name) {
        lappend extend $net [expr {[level_y $name $net] + 0.15}]
    }
    set drawn {}
    foreach segment $segments {
        set device [lay::mos [dict get $segment kind] [dict get $segment x0] $y0 [dict get $segment w] \
            [dict get $segment l] [dict get $segment columns] [dict get $segment gates] -extend $extend]
        lappend drawn $device
    }
    set placed($name) $drawn
}

proc level_y {name net} {
    global level y1
    return [lay::g [expr {$y1($name) + 0.45 + [dict get $level($name) $net] * 0.55}]]
}

foreach name {pmos nmos_p nmos_n} {draw_row $name [set $name]}

# each net of a row up on its own lane from its column nearest the axis, the levels from every column;
# the levels' lanes cross both level buses
array set clock_x {}
foreach name {pmos nmos_p nmos_n} {
    set columns_of [dict create]
    foreach device $placed($name) {
        foreach x [dict get $device centers] net [dict get $device columns] {
            dict lappend columns_of $net $x
        }
    }
    dict for {net xs} $columns_of {
        set y [level_y $name $net]
        set xs [lsort -real $xs]
        set x [lindex $xs 0]
        foreach column $xs {
            lay::via1 $column $y
            lay::pad2 $column $y h
            if {abs($column) < abs($x) - 1e-6} {set x $column}
        }
        if {$net in {vcm vbcm}} {
            set high [expr {max($bus_y(vcm), $bus_y(vbcm))}]
            set lanes $xs
        } else {
            set high $bus_y($net)
            set lanes [list $x]
            if {[llength $xs] > 1} {lay::wire2 $y [lindex $xs 0] [lindex $xs end]}
        }
        foreach x $lanes {
            lay::via2 $x $y
            vertical $net $x $y $high [list $bus_y($net)]
            lappend bus_x($net) $x
        }
    }
    foreach device $placed($name) {
        foreach bar [dict get $device bars] {
            lassign $bar side net left low right high
            set x [lay::g [expr {($left + $right) / 2.0}]]
            set y [lay::g [expr {($low + $high) / 2.0}]]
            lay::stack13 $x $y h
            vertical $net $x $clock_y($net) $y [list $clock_y($net)]
            lappend clock_x($net) $x
        }
    }
}

# rings and the well
proc ring_around {kind segments top} {
    global ring_bottom ring_width ring_gap
    lassign [extent $segments] left right
    set box [list [expr {$left - $ring_gap - $ring_width}] $ring_bottom [expr {$right + $ring_gap + $ring_width}] [expr {$top + $ring_width}]]
    lay::ring $kind {*}$box
    return $box
}
set pmos_ring [ring_around n $pmos $ring_top(pmos)]
lassign $pmos_ring left bottom right top
lay::rect nwell [expr {$left - $well_margin}] [expr {$bottom - $well_margin}] [expr {$right + $well_margin}] [expr {$top + $well_margin}]
set nmos_ring(p) [ring_around p $nmos_p $ring_top(nmos_p)]
set nmos_ring(n) [ring_around p $nmos_n $ring_top(nmos_n)]

# outer ring, centred on the mirror axis
set outer_right [expr {max($tie_x + 0.2, [lindex $nmos_ring(p) 2] + 0.6 + $ring_width)}]
set outer_left [expr {-$outer_right}]
lay::ring p $outer_left $outer_bottom $outer_right $cell_top
if {$outer_right > $tie_x + 0.2 + 1e-6} {
    for {set k 0} {$k <= $last} {incr k} {
        foreach side {-1 1} {
            lay::wire1h $row_y($k) [expr {$side * ($tie_x - 0.15)}] [expr {$side * ($outer_right - 0.2)}] 0.3
        }
    }
}
# the vss rows between the joins, parted where the second net of the pair steps across, out to the ring
foreach {first second} $pairs {
    set y $join_shield($first)
    foreach side {-1 1} {
        set end [expr {$side * ($outer_right - 0.2)}]
        lay::wire2 $y [expr {$side * 0.55}] $end
        lay::via1 $end $y
    }
}
lassign $nmos_ring(p) left bottom right top
set y [lay::g [expr {($bottom + $top) / 2.0}]]
lay::wire1h $y [expr {$right - 0.2}] [expr {$outer_right - 0.2}] 0.3
lay::wire1h $y [expr {$outer_left + 0.2}] [expr {-$right + 0.2}] 0.3

foreach net $buses {
    if {![info exists bus_x($net)]} {error "bus $net has nothing on it"}
}

# ports at the bottom edge, between the pmos well and the nmos rings; vcm and vbcm come down on
# both sides, so that the outputs see the same of them, and are labelled on one
set free_left [expr {[lindex $pmos_ring 2] + $well_margin + 0.5}]
set free_right [expr {[lindex $nmos_ring(p) 0] - 0.5}]
set labelled [dict create 1 {vbcm p2d p2db p1d} -1 {vcm p1 p1b p1db}]
if {$free_right - $free_left < 0.6 * ($port_count - 1) - 0.01} {error "no room for the ports under the buses"}
foreach names [list $ports_right $ports_left] sign {1 -1} {
    set index 0
    foreach net $names {
        set x [lay::g [expr {$sign * ($free_left + $index * 0.6)}]]
        if {$net in $clocks} {
            vertical $net $x $edge_bottom $clock_y($net) [list $clock_y($net)]
            lappend clock_x($net) $x
        } else {
            vertical $net $x $edge_bottom $bus_y($net) [list $bus_y($net)]
            lappend bus_x($net) $x
        }
        if {$net in [dict get $labelled $sign]} {lay::pin $net m3 $x [expr {$outer_bottom + 0.2}]}
        incr index
    }
}
# the level buses span all the lanes of both, so that exchanging the levels moves only vias
set bus_x(vcm) [concat $bus_x(vcm) $bus_x(vbcm)]
set bus_x(vbcm) $bus_x(vcm)
foreach net $buses {
    set xs [lsort -real $bus_x($net)]
    if {$net ne [swap_half $net] && [lindex $xs 0] * [lindex $xs end] <= 0} {error "bus $net crosses the axis"}
    lay::wire2 $bus_y($net) [lindex $xs 0] [lindex $xs end]
}
foreach net $clocks {
    set xs [lsort -real $clock_x($net)]
    lay::wire2 $clock_y($net) [lindex $xs 0] [lindex $xs end]
}

# vdd from the well's ring down to the edge, both sides
lassign $pmos_ring left bottom right top
set y [expr {$bottom + $ring_width / 2.0}]
foreach x [list [expr {$left + 0.3}] [expr {$right - 0.3}]] {
    lay::stack13 $x $y h
    vertical vdd $x $edge_bottom $y [list $y]
}
lay::pin vdd m3 [lay::g [expr {$left + 0.3}]] [expr {$outer_bottom + 0.2}]
lay::pin vss m1 0.0 [expr {$outer_bottom + $ring_width / 2.0}]
lay::pin outn m3 $track(A,outn) [expr {$cell_top - 0.2}]
lay::pin outp m3 $track(B,outp) [expr {$cell_top - 0.2}]
lay::pin cmfb m3 $track(A,cmfb) [expr {$cell_top - 0.2}]

lay::finish $build lpf_cmfb
