set here [file dirname [file normalize [info script]]]
source [file join $here lib.tcl]

set sizes_path [expr {[info exists env(SIZES)] ? $env(SIZES) : "design/lpf_ota.sizes.toml"}]
set build [expr {[info exists env(BUILD)] ? $env(BUILD) : "build"}]
set sizes [lay::read_sizes $sizes_path]

# spacings, in um
set gap 0.5
set ring_width 0.40
set ring_gap 0.6
set dummy_room 0.6
set input_channel 2.4
set input_x 0.6
set channel 1.8
set well_margin 0.62
set well_space 1.8

# device table: kind, columns, gate net and side, rails
array set kind {}
array set columns {}
array set gates {}
array set rails {}
proc device {name type device_columns gate side {device_rails {}}} {
    global kind columns gates rails sizes
    set fingers [lay::size $sizes $name ng]
    if {$fingers != int($fingers)} {error "$name: ng must be whole"}
    set fingers [expr {int($fingers)}]
    set kind($name) $type
    set columns($name) $device_columns
    if {[llength $device_columns] != $fingers + 1} {
        error "$name: [llength $device_columns] columns for $fingers fingers"
    }
    set gates($name) [lay::repeat [list $gate $side] $fingers]
    set rails($name) $device_rails
}

proc fingers {name} {
    global sizes
    return [expr {int([lay::size $sizes $name ng])}]
}

proc span {name} {
    global sizes gates
    return [lay::row_width [lay::size $sizes $name l] [llength $gates($name)]]
}

proc fw {name} {
    global sizes
    return [lay::finger $sizes $name]
}

array set placed {}
proc draw {name x0 y0 args} {
    global kind columns gates rails sizes placed
    set placed($name) [lay::mos $kind($name) $x0 $y0 [fw $name] [lay::size $sizes $name l] \
        $columns($name) $gates($name) -rails $rails($name) {*}$args]
    return $placed($name)
}

proc mirror {items} {
    return [lreverse $items]
}

# a dummy finger at each end, on the end column's own net so that LVS drops it
proc end_dummies {name side} {
    global columns gates
    set first [lindex $columns($name) 0]
    set last [lindex $columns($name) end]
    set columns($name) [concat [list $first] $columns($name) [list $last]]
    set gates($name) [concat [list [list $first $side]] $gates($name) [list [list $last $side]]]
}

# the first rail stack that fits in a finger of width w
proc fitting {w stacks} {
    foreach stack $stacks {
        if {[llength $stack] == 1 || ($w - 0.33) / ([llength $stack] - 1) >= 0.51} {return $stack}
    }
    error "no rail stack fits in a finger of $w um"
}

# units of two fingers in ABBA order from the outside in
proc abba {units} {
    set order {}
    for {set i 0} {$i < $units} {incr i} {
        lappend order [expr {($i % 4 == 0 || $i % 4 == 3) ? "a" : "b"}]
    }
    return $order
}

# units of the input pair: the mirror image of the row must exchange a and b, so that inp and inn
# route as mirror images. One unit of each mirrored pair of places is a, and the far one is taken for
# the set of pairs whose steps (units - 1 - 2 i) bring the a centroid nearest the axis; with units a
# multiple of 4 from 8 up both centroids sit on it, otherwise they stay one place apart.
proc pair_order {units} {
    set half [expr {$units / 2}]
    set wanted [expr {$units * ($units - 1) / 4.0 - $half * ($half - 1) / 2.0}]
    set reach [dict create 0 {}]
    for {set i 0} {$i < $half} {incr i} {
        set step [expr {$units - 1 - 2 * $i}]
        foreach sum [dict keys $reach] {
            set next [expr {$sum + $step}]
            if {![dict exists $reach $next]} {dict set reach $next [concat [dict get $reach $sum] $i]}
        }
    }
    set best ""
    foreach sum [lsort -integer [dict keys $reach]] {
        if {$best eq "" || abs($sum - $wanted) < abs($best - $wanted)} {set best $sum}
    }
    set far [dict get $reach $best]
    set order [lrepeat $units ""]
    for {set i 0} {$i < $half} {incr i} {
        set flip [expr {$i in $far}]
        lset order [expr {$flip ? $units - 1 - $i : $i}] a
        lset order [expr {$flip ? $i : $units - 1 - $i}] b
    }
    return $order
}

# a merged row of whole fingers; every device in it must share finger width and length
proc merged {name type devices columns_list gates_list device_rails} {
    global kind columns gates rails sizes
    set first [lindex $devices 0]
    foreach device $devices {
        if {[lay::finger $sizes $device] != [lay::finger $sizes $first]
                || [lay::size $sizes $device l] != [lay::size $sizes $first l]} {
            error "$name: [join $devices {, }] must share finger width and length"
        }
    }
    set kind($name) $type
    set columns($name) $columns_list
    set gates($name) $gates_list
    set rails($name) $device_rails
    dict set sizes $name l [lay::size $sizes $first l]
    dict set sizes $name ng [llength $gates_list]
    dict set sizes $name w [expr {[lay::finger $sizes $first] * [llength $gates_list]}]
}

# mirror devices as source-drain-source units on one diffusion, in the given order, a dummy at each end
proc mirror_row {name type units source gate side rail_levels} {
    set row_columns [list $source]
    set row_gates {}
    set devices {}
    foreach {device drain} $units {
        if {[fingers $device] % 2} {error "$device: ng must be even to end on $source"}
        lappend devices $device
        lappend row_columns {*}[lrange [lay::alternate $source $drain [fingers $device]] 1 end]
        lappend row_gates {*}[lay::repeat [list $gate $side] [fingers $device]]
    }
    merged $name $type $devices $row_columns $row_gates $rail_levels
    end_dummies $name [expr {$side eq "t" ? "b" : "t"}]
}

# top pmos row: gates on vbp below, sources up to the ring
foreach name {M7a M7b} {
    if {[fingers $name] % 4} {error "$name: the common-centroid source row needs ng a multiple of 4"}
}
if {[fingers M7a] != [fingers M7b]} {error "M7a and M7b must have the same ng"}
if {[fingers M0] % 2} {error "M0: ng must be even to end on vdd"}

# the pmos sources split about M0, so that M7a, M7b and M0 share one centroid
set half [abba [expr {[fingers M7a] / 2}]]
set source_columns {vdd vdd}
set source_gates {{vdd t}}
foreach unit $half {
    lappend source_columns p$unit vdd
    lappend source_gates {vbp b} {vbp b}
}
for {set i 1} {$i <= [fingers M0]} {incr i} {
    lappend source_columns [expr {$i % 2 ? "tailc" : "vdd"}]
    lappend source_gates {vbp b}
}
foreach unit [lreverse $half] {
    lappend source_columns p$unit vdd
    lappend source_gates {vbp b} {vbp b}
}
lappend source_columns vdd
lappend source_gates {vdd t}
# pa and pb each lie between a tailc rail and the other one, and vdd rails shield the stack
merged sources p {M7a M7b M0} $source_columns $source_gates \
    [fitting [fw M7a] {{vdd tailc pa pb tailc vdd} {tailc pa pb tailc} {pa tailc pb}}]
# the bias sources in one row, the reference MP2 in the middle
set pmos_mirrors {MP4 np4 MP2 np2 MP5 np5}
mirror_row mirrors_p p $pmos_mirrors vdd vbp b {np4 np2 np5}

# second pmos row: gates on vbpc above
device M9a p [lay::alternate pa outn [fingers M9a]] vbpc t {pa outn pa outn}
device M9b p [mirror [lay::alternate pb outp [fingers M9b]]] vbpc t {pb outp pb outp}
end_dummies M9a b
end_dummies M9b b
device M0c p [lay::alternate tailc tail [fingers M0c]] vbpc t {tail tailc tail tailc}
device MP2c p [lay::alternate np2 vbp [fingers MP2c]] vbpc t {np2 vbp}
foreach {name source drain} {MP4c np4 vbnc MP5c np5 vbcm} {
    device $name p [mirror [lay::alternate $source $drain [fingers $name]]] vbpc t [list $source $drain]
}
device MP3 p [lay::alternate vdd vbpc [fingers MP3]] vbpc t
device MS5 p [lay::alternate vdd vbp [fingers MS5]] pdb t
device MS6 p [mirror [lay::alternate vdd vbpc [fingers MS6]]] pdb t
device MI1 p [lay::alternate vdd pdb [fingers MI1]] pd t

# upper nmos row: gates on vbnc below, sources of the bias devices up to the ring
device M5a n [lay::alternate fa outn [fingers M5a]] vbnc b {outn fa outn}
device M5b n [mirror [lay::alternate fb outp [fingers M5b]]] vbnc b {outp fb outp}
end_dummies M5a t
end_dummies M5b t
device MN4 n [lay::alternate vss vbnc [fingers MN4]] vbnc b
foreach {name drain} {MI2 pdb MS1 ibias MS2 vbcm MS3 vbnc MS4 cmfb} {
    device $name n [lay::alternate vss $drain [fingers $name]] pd b
}

# lower nmos row: gates on cmfb above, sources down to the ring
# the folding sinks interdigitated in units of two fingers, a dummy at each end
foreach name {M3a M3b} {
    if {[fingers $name] % 2} {error "$name: the interdigitated sinks need an even ng"}
}
if {[fingers M3a] != [fingers M3b]} {error "M3a and M3b must have the same ng"}
set sink_columns {vss vss}
set sink_gates {{vss b}}
foreach unit [abba [fingers M3a]] {
    lappend sink_columns f$unit vss
    lappend sink_gates {cmfb t} {cmfb t}
}
lappend sink_columns vss
lappend sink_gates {vss b}
# vss rails shield fa and fb from the cmfb bar above and the ring below
merged sinks n {M3a M3b} $sink_columns $sink_gates \
    [fitting [fw M3a] {{vss fa fb fa fb vss} {fa fb fa fb} {fa fb}}]
# the bias sinks in one row, the diode MB1 in the middle; the drains of a unit meet on one rail level
mirror_row mirrors_n n {MB2 vbp MB1 ibias MB3 vbpc} vss ibias t {{vbp vbpc}}
device MN5 n [mirror [lay::alternate vss vbcm [fingers MN5]]] vbcm t
end_dummies MN5 b

# input pair: units of two fingers sharing a drain, a dummy at each end
foreach name {M1a M1b} {
    if {[fingers $name] % 2} {error "$name: the interdigitated pair needs an even ng"}
}
if {[fingers M1a] != [fingers M1b] || [fw M1a] != [fw M1b] \
        || [lay::size $sizes M1a l] != [lay::size $sizes M1b l]} {
    error "M1a and M1b must be the same size"
}
set pair_columns {tail tail}
set pair_gates {{tail t}}
foreach unit [pair_order [fingers M1a]] {
    if {$unit eq "a"} {
        lappend pair_columns fa tail
        lappend pair_gates {inp t} {inp t}
    } else {
        lappend pair_columns fb tail
        lappend pair_gates {inn b} {inn b}
    }
}
lappend pair_columns tail
lappend pair_gates {tail t}
set kind(pair) p
set columns(pair) $pair_columns
set gates(pair) $pair_gates
set rails(pair) {tail fa fb tail fa fb tail}
dict set sizes pair l [lay::size $sizes M1a l]
dict set sizes pair ng [llength $pair_gates]
dict set sizes pair w [expr {[fw M1a] * [llength $pair_gates]}]

# row heights
proc tallest {names} {
    set most 0
    foreach name $names {set most [expr {max($most, [fw $name])}]}
    return $most
}
set row_p1 {mirrors_p sources}
set row_p2 {MP4c MP2c MP5c M9a MI1 MS6 MS5 M0c MP3 M9b}
set row_n1 {MS3 MS2 MS1 MI2 MS4 M5a MN4 M5b}
set row_n2 {MN5 sinks mirrors_n}
set row_n2_low {MN5 mirrors_n}
set row_inner {MI1 MS6 MS5}
set switches {MS4 MI2 MS1 MS2 MS3}

# room for the wiring above the switches, above the bias devices and above the power-down devices
set n1_height [expr {max([tallest $row_n1], [tallest $switches] + 2.8)}]
set n2_height [expr {max([tallest $row_n2], [tallest $row_n2_low] + 0.6)}]
set p2_height [expr {max([tallest $row_p2], [tallest $row_inner] + 1.6)}]

# x placement
array set x0 {}
proc place_right {name from} {
    global x0 gap
    set x0($name) [lay::g [expr {$from + $gap}]]
    return [expr {$x0($name) + [span $name]}]
}
proc place_left {name from} {
    global x0 gap
    set x0($name) [lay::g [expr {$from - $gap - [span $name]}]]
    return $x0($name)
}
proc right {name} {
    global x0
    return [expr {$x0($name) + [span $name]}]
}
proc middle {name} {
    global x0
    return [expr {$x0($name) + [span $name] / 2.0}]
}

# from the left end of a row to the middle of the columns of a net, or to the first or last of them
proc offset {name net {which middle}} {
    global columns sizes
    set indices [lsearch -all $columns($name) $net]
    if {$indices eq {}} {error "$name has no $net column"}
    if {$which eq "first"} {set indices [lindex $indices 0]}
    if {$which eq "last"} {set indices [lindex $indices end]}
    set sum 0
    foreach index $indices {set sum [expr {$sum + $index}]}
    return [expr {0.15 + $sum / double([llength $indices]) * [lay::pitch [lay::size $sizes $name l]]}]
}

# top pmos row, the sources centred, the bias sources to the left
set x0(sources) [lay::g [expr {-[span sources] / 2.0}]]
place_left mirrors_p $x0(sources)
set pitch_sources [lay::pitch [lay::size $sizes sources l]]
set middle_pa [expr {$x0(sources) + 0.15 + [lsearch $columns(sources) pa] * $pitch_sources}]

# second pmos row: M9a and M9b under the outer source units unless the middle devices push them out
set x0(M0c) [lay::g [expr {-[span M0c] / 2.0}]]
# beside a shorter M9a or M0c the power-down devices keep so far away that the
# thick-oxide layer magic draws around them never meets theirs in a notch (TGO.e, TGO.f)
set inner_gap 0.8
set p2_full [expr {max([tallest $row_p2], [tallest $row_inner] + 1.6)}]
set end_left [expr {[fw M9a] >= $p2_full - 1e-6 ? $inner_gap : 1.45}]
set end_right [expr {[fw M0c] >= $p2_full - 1e-6 ? $inner_gap : 1.45}]
set inner_left [expr {[span MI1] + [span MS6] + [span MS5] + 2 * $inner_gap + $end_left + $end_right}]
set inner_right [expr {[span MP3] + 2 * $gap}]
set inner [expr {max($inner_left, $inner_right)}]
set edge [expr {min($middle_pa + [span M9a] / 2.0, $x0(M0c) - $inner)}]
set x0(M9a) [lay::g [expr {$edge - [span M9a]}]]
set x0(M9b) [lay::g [expr {-$edge}]]
set x [expr {[right M9a] + $end_left - $gap}]
foreach name {MI1 MS6 MS5} {set x [expr {[place_right $name $x] + $inner_gap - $gap}]}
set x0(MP3) [lay::g [expr {([right M0c] + $x0(M9b) - [span MP3]) / 2.0}]]
# each bias cascode under its source, from the inside out; where M9a pushes the inner one out, the row follows
lassign [lrange $pmos_mirrors end-1 end] name drain
set wanted [expr {$x0(mirrors_p) + [offset mirrors_p $drain] - [span ${name}c] / 2.0}]
set x0(mirrors_p) [lay::g [expr {$x0(mirrors_p) + min(0.0, $x0(M9a) - $gap - [span ${name}c] - $wanted)}]]
set x $x0(M9a)
foreach {drain name} [lreverse $pmos_mirrors] {
    set x0(${name}c) [lay::g [expr {min($x0(mirrors_p) + [offset mirrors_p $drain] - [span ${name}c] / 2.0, $x - $gap - [span ${name}c])}]]
    set x $x0(${name}c)
}

# input pair centred
set x0(pair) [lay::g [expr {-[span pair] / 2.0}]]

# upper nmos row: M5a under the outputs of M9a, MN4 between, switches to the left
set x0(M5a) [lay::g [expr {[middle M9a] - [span M5a] / 2.0}]]
set x0(M5b) [lay::g [expr {-[right M5a]}]]
set x0(MN4) [lay::g [expr {-[span MN4] / 2.0}]]
if {[right MN4] + $gap > $x0(M5b)} {error "MN4 does not fit between M5a and M5b"}
set x [expr {$x0(M5a) - 0.5}]
foreach name {MS4 MI2 MS1 MS2 MS3} {set x [place_left $name $x]}

# lower nmos row: the sinks centred, MN5 to the left, the bias sinks to the right
set x0(sinks) [lay::g [expr {-[span sinks] / 2.0}]]
# the lanes of the bias nets left of the signal path, cmfb, pdb, pd and ibias clear of those the bias cascodes fix
proc column_at {name net} {
    global x0
    return [lay::g [expr {$x0($name) + [offset $name $net first]}]]
}
proc clear_of {x others} {
    foreach other $others {
        if {abs($other - $x) < 0.6} {return 0}
    }
    return 1
}
set x_vbcm [column_at MP5c vbcm]
set x_vbnc [column_at MP4c vbnc]
set taken [list $x_vbcm $x_vbnc]
set x [expr {$x0(M5a) - 0.9}]
foreach net {cmfb pdb pd ibias} {
    while {![clear_of $x $taken]} {set x [expr {$x - 0.05}]}
    set x_$net [lay::g $x]
    lappend taken $x
    set x [expr {$x - 0.6}]
}
# beside the sinks, clear of the fold lanes and the sink rails carried out to them, so that fa and fb see the same
set fold_x [expr {$x0(M5a) + [offset M5a fa last]}]
if {$fold_x >= 0} {error "M5a reaches past the axis"}
set clear [expr {max([right sinks], abs($fold_x) + 0.15) + $gap}]
set x0(MN5) [lay::g [expr {-$clear - [span MN5]}]]
# the vbp lane rises from the first drain of the bias sinks, clear of M9b and of the mirror image of the cmfb lane
set x [expr {max([right M9b] + 0.65, 0.6 - $x_cmfb)}]
set x0(mirrors_n) [lay::g [expr {max($clear, $x - [offset mirrors_n vbp first])}]]

# y placement, bottom up
set y 0.0
set outer_bottom $y
set nmos_ring_bottom [expr {$y + $ring_width + 0.4}]
# the dummies' gate bars face the rings, hence the extra room there
set y_n2_top [lay::g [expr {$nmos_ring_bottom + $ring_width + $ring_gap + $dummy_room + $n2_height}]]
set y_n1 [lay::g [expr {$y_n2_top + $channel}]]
set nmos_ring_top [lay::g [expr {$y_n1 + $n1_height + $ring_gap + $dummy_room}]]
set y_inputs [lay::g [expr {$nmos_ring_top + $ring_width + ($well_margin + $input_channel) / 2.0}]]
set tail_well_bottom [expr {$nmos_ring_top + $ring_width + $well_margin + $input_channel}]
set tail_ring_bottom [expr {$tail_well_bottom + $well_margin}]
set y_pair [lay::g [expr {$tail_ring_bottom + $ring_width + 0.3 + 0.52}]]
set tail_ring_top [lay::g [expr {$y_pair + [fw M1a] + 0.52 + 0.3}]]
set tail_well_top [expr {$tail_ring_top + $ring_width + $well_margin}]
set vdd_well_bottom [expr {$tail_well_top + $well_space}]
set vdd_ring_bottom [expr {$vdd_well_bottom + $well_margin}]
set y_p2_top [lay::g [expr {$vdd_ring_bottom + $ring_width + $ring_gap + $dummy_room + $p2_height}]]
# a well tie between the pmos rows where they would stand too far from the ring (LU.a)
set p_tie [expr {[tallest $row_p1] + $p2_height + $channel + 2 * ($ring_gap + $dummy_room) > 34.0}]
set y_p1 [lay::g [expr {$y_p2_top + $channel + ($p_tie ? 1.0 : 0.0)}]]
set vdd_ring_top [lay::g [expr {$y_p1 + [tallest $row_p1] + $ring_gap + $dummy_room}]]
set vdd_well_top [expr {$vdd_ring_top + $ring_width + $well_margin}]
set outer_top [expr {$vdd_well_top + $well_margin}]

# start from an empty cell
file mkdir $build
foreach stale [list [file join $build lpf_ota.mag] lpf_ota.mag] {
    file delete -force $stale
}
load lpf_ota -silent
box values 0 0 0 0

# draw the rows
set ring_centre_top [expr {$vdd_ring_top + $ring_width / 2.0}]
set ring_centre_p_bottom [expr {$vdd_ring_bottom + $ring_width / 2.0}]
set ring_centre_n_top [expr {$nmos_ring_top + $ring_width / 2.0}]
set ring_centre_n_bottom [expr {$nmos_ring_bottom + $ring_width / 2.0}]
set y_inner [expr {$vdd_ring_bottom + $ring_width + $ring_gap + [tallest $row_inner]}]
foreach name $row_p1 {
    draw $name $x0($name) $y_p1 -extend [list vdd $ring_centre_top]
}
foreach name $row_p2 {
    set y0 [expr {($name in $row_inner ? $y_inner : $y_p2_top) - [fw $name]}]
    draw $name $x0($name) $y0 -extend [list vdd $ring_centre_p_bottom]
}
draw pair $x0(pair) $y_pair
foreach name $row_n1 {
    draw $name $x0($name) $y_n1 -extend [list vss $ring_centre_n_top]
}
# the bias devices at the foot of the row, under the cmfb strip
foreach name $row_n2 {
    set y0 [expr {$name in $row_n2_low ? $y_n2_top - $n2_height : $y_n2_top - [fw $name]}]
    draw $name $x0($name) $y0 -extend [list vss $ring_centre_n_bottom]
}

# geometry of the drawn devices
proc column {name net {which first}} {
    global placed
    set xs [lay::columns_of $placed($name) $net]
    if {$xs eq {}} {error "$name has no $net column"}
    if {$which eq "first"} {return [lindex $xs 0]}
    if {$which eq "last"} {return [lindex $xs end]}
    set best [lindex $xs 0]
    foreach x $xs {
        if {abs($x - $which) < abs($best - $which)} {set best $x}
    }
    return $best
}
proc rails_y {name net} {
    global placed
    set ys {}
    foreach rail [dict get $placed($name) rails] {
        if {[lindex $rail 0] eq $net} {lappend ys [lindex $rail 1]}
    }
    if {$ys eq {}} {error "$name has no $net rail"}
    return [lsort -real $ys]
}
proc rail_span {name net} {
    global placed
    foreach rail [dict get $placed($name) rails] {
        if {[lindex $rail 0] eq $net} {return [lrange $rail 2 3]}
    }
    error "$name has no $net rail"
}
proc bar_box {name net} {
    global placed
    return [lay::bar $placed($name) $net]
}
proc bar_mid {name net} {
    global placed
    return [lay::bar_y $placed($name) $net]
}
proc geometry {name key} {
    global placed
    return [dict get $placed($name) $key]
}
proc inside {x span {margin 0.15}} {
    lassign $span left right
    return [expr {$x >= $left + $margin - 1e-6 && $x <= $right - $margin + 1e-6}]
}
proc mid {a b} {
    return [lay::g [expr {($a + $b) / 2.0}]]
}

# metal1 strip joining the bars of a net across a row
proc strip {names net {left {}} {right {}}} {
    set low {}
    set high {}
    foreach name $names {
        lassign [bar_box $name $net] xl yl xr yh
        if {$left eq "" || $xl < $left} {set left $xl}
        if {$right eq "" || $xr > $right} {set right $xr}
        set low $yl
        set high $yh
    }
    lay::rect m1 $left $low $right $high
    return [mid $low $high]
}

# rails of a device carried sideways to x
proc carry {name net x} {
    foreach y [rails_y $name $net] {
        lassign [rail_span $name $net] left right
        lay::wire2 $y [expr {min($x, $left + 0.15)}] [expr {max($x, $right - 0.15)}]
    }
}

# vertical metal3 with vias down at the given heights, running on to the ends;
# lanes must keep apart where they run side by side
set lanes {}
proc clash {net x low high} {
    global lanes
    foreach other $lanes {
        lassign $other other_net other_x other_low other_high reach
        if {$reach eq ""} {set reach 0.55}
        if {$other_net ne $net && abs($other_x - $x) < $reach && $low < $other_high + 0.55 && $high > $other_low - 0.55} {
            return $other_net
        }
    }
    return ""
}
proc lane {net x vias {ends {}}} {
    global lanes
    set ys [lsort -real [concat $vias $ends]]
    set low [lindex $ys 0]
    set high [lindex $ys end]
    set other [clash $net $x $low $high]
    if {$other ne ""} {error "lane $net at $x runs into $other"}
    lappend lanes [list $net $x $low $high]
    lay::trunk $x $low $high $vias
}

# the first of the candidates where a lane is free to run
proc free_x {net candidates ys} {
    set ys [lsort -real $ys]
    foreach x $candidates {
        if {[clash $net $x [lindex $ys 0] [lindex $ys end]] eq ""} {return [lay::g $x]}
    }
    error "$net: no room for its lane"
}

# points from low to high on a 50 nm step, nearest to x first
proc near {x low high} {
    set points {}
    for {set p $low} {$p <= $high + 1e-6} {set p [expr {$p + 0.05}]} {
        lappend points [list [expr {abs($p - $x)}] [lay::g $p]]
    }
    set sorted {}
    foreach point [lsort -real -index 0 $points] {lappend sorted [lindex $point 1]}
    return $sorted
}

# rails of a matched pair run the whole row, so that both halves carry the same metal
proc widen {name nets} {
    global placed
    set left [expr {[geometry $name x0] + 0.15}]
    set right [expr {[geometry $name x1] - 0.15}]
    set widened {}
    foreach rail [dict get $placed($name) rails] {
        lassign $rail net y
        if {$net in $nets} {
            lay::wire2 $y $left $right
            set rail [list $net $y [lay::g [expr {$left - 0.15}]] [lay::g [expr {$right + 0.15}]]]
        }
        lappend widened $rail
    }
    dict set placed($name) rails $widened
}
widen sources {pa pb}
widen sinks {fa fb}

# the lone drains of the bias sinks widen on short fingers, to keep the least metal1 area (M1.d)
set height [expr {[fw mirrors_n] - 0.04}]
set half [expr {max(0.105, ceil(0.05 / $height / 0.005) * 0.005)}]
foreach net {vbp vbpc} {
    foreach x [lay::columns_of $placed(mirrors_n) $net] {
        lay::rect m1 [expr {$x - $half}] [expr {[geometry mirrors_n y0] + 0.02}] [expr {$x + $half}] [expr {[geometry mirrors_n y1] - 0.02}]
    }
}

# gate strips
set y_vbp [strip $row_p1 vbp]
set p2_top {MP4c MP2c MP5c M9a M0c MP3 M9b}
set y_vbpc_strip [lay::g [expr {$y_p2_top + 0.81}]]
foreach name $p2_top {
    lassign [bar_box $name vbpc] xl yl xr yh
    lay::rect m1 $xl $yl $xr [expr {$y_vbpc_strip + 0.13}]
}
# the vbnc and cmfb strips reach as far right as their lanes on the left need
set y_vbnc [strip {M5a MN4 M5b} vbnc [expr {$x0(M5a) - 0.7}] [expr {0.7 - $x0(M5a)}]]
set y_cmfb [strip {sinks} cmfb [expr {$x_cmfb - 0.25}] [expr {0.25 - $x_cmfb}]]
set y_pd [strip {MS3 MS2 MS1 MI2 MS4} pd]
set y_ibias [bar_mid mirrors_n ibias]
set y_pdb [strip {MS6 MS5} pdb]

# the lanes of each pair run over the same heights, so that each crosses the other's rails as its mirror does
proc heights {pieces} {
    set ys [lsort -real [concat {*}$pieces]]
    return [list [lindex $ys 0] [lindex $ys end]]
}
set upper_ends [lindex [heights [list [rails_y sources pa] [rails_y sources pb]]] end]
set fold_ends [heights [list [rails_y sinks fa] [rails_y sinks fb] [rails_y pair fa] [rails_y pair fb]]]

# signal path, each half
foreach side {a b} sign {-1 1} {
    set out [expr {$side eq "a" ? "outn" : "outp"}]
    set fold f$side
    set upper [expr {$side eq "a" ? "pa" : "pb"}]
    set outputs [rails_y M9$side $out]
    set out_x [column M5$side $out [mid {*}[rail_span M9$side $out]]]
    if {![inside $out_x [rail_span M9$side $out]]} {error "$out: M5$side is not under M9$side"}
    set fold_x [column M5$side $fold 0.0]
    if {![inside $fold_x [rail_span sinks $fold]]} {carry sinks $fold $fold_x}
    lane $out $out_x [concat [rails_y M5$side $out] $outputs]
    lassign [rail_span M9$side $upper] left right
    lassign [rail_span sources $upper] other_left other_right
    set upper_ys [concat [rails_y M9$side $upper] [rails_y sources $upper]]
    set preferred [expr {$out_x + 0.9 * $sign}]
    set low [expr {max($left, $other_left) + 0.15}]
    set high [expr {min($right, $other_right) - 0.15}]
    if {[catch {set upper_x [free_x $upper [near $preferred $low $high] $upper_ys]}]} {
        # no free place over both: the rails of M9 above the power-down devices come across
        set upper_ys [rails_y sources $upper]
        foreach y [rails_y M9$side $upper] {
            if {$y > $y_inner + 1.9} {lappend upper_ys $y}
        }
        if {[llength $upper_ys] == [llength [rails_y sources $upper]]} {error "$upper: no room for its lane"}
        set upper_x [free_x $upper [near $preferred [expr {$other_left + 0.15}] [expr {$other_right - 0.15}]] $upper_ys]
        lassign [rail_span M9$side $upper] left right
        foreach y $upper_ys {
            if {$y < $y_p2_top} {lay::wire2 $y [expr {min($upper_x, $left + 0.15)}] [expr {max($upper_x, $right - 0.15)}]}
        }
    }
    lane $upper $upper_x $upper_ys $upper_ends
    carry pair $fold $fold_x
    lane $fold $fold_x [concat [rails_y sinks $fold] [rails_y M5$side $fold] [rails_y pair $fold]] $fold_ends
    set port_x($out) $out_x
}

# tail and its cascode node
set tail_ring_y [expr {$tail_ring_top + $ring_width / 2.0}]
lane tail 0.0 [concat [rails_y pair tail] [rails_y M0c tail]]
lay::stack13 0.0 $tail_ring_y
foreach x {-1.0 1.0} {
    lane tailc $x [concat [rails_y M0c tailc] [rails_y sources tailc]]
}

# inputs brought down to mirrored pins in the channel under the pair
lay::stack13 [expr {-$input_x}] [bar_mid pair inp]
lane inp [expr {-$input_x}] {} [list $y_inputs [bar_mid pair inp]]
lay::stack13 $input_x [bar_mid pair inn]
lane inn $input_x {} [list $y_inputs [bar_mid pair inp]]

# lanes of the bias nets, left of the signal path
if {$x_vbcm != [column MP5c vbcm] || $x_vbnc != [column MP4c vbnc]} {error "the bias lanes moved after placement"}

# cascode bias stacks: the trunk stands near the source of the cascode
foreach {name net} $pmos_mirrors {
    set top mirrors_p
    set bottom ${name}c
    set x [column $bottom $net]
    set ys [concat [rails_y $bottom $net] [rails_y $top $net]]
    set low [expr {max($x0($top), $x0($bottom)) + 0.15}]
    set high [expr {min([right $top], [right $bottom]) - 0.15}]
    set x [free_x $net [near $x $low $high] $ys]
    carry $top $net $x
    carry $bottom $net $x
    lane $net $x $ys
}

set x [column MP2c vbp]
lay::rect m2 [expr {$x - 0.15}] [rails_y MP2c vbp] [expr {$x + 0.15}] [expr {$y_vbp + 0.15}]
lay::via1 $x $y_vbp
# a metal2 wire, kept as far from the lanes as their metal2 pads need
lappend lanes [list vbp $x [rails_y MP2c vbp] $y_vbp 0.65]

# the bias sinks at the right reach the vbp and vbpc strips on lanes of their own
set x_vbp [column mirrors_n vbp]
set x [column mirrors_n vbpc]
set x_vbpc [free_x vbpc [near $x $x [expr {$x + 2.0}]] [list [geometry mirrors_n y0] $y_vbpc_strip]]

# bias strips reach their lanes
lay::wire1h $y_vbp [lindex [bar_box sources vbp] 2] [expr {$x_vbp + 0.25}]
set left 1e9
set right -1e9
foreach name $p2_top {
    lassign [bar_box $name vbpc] xl - xr
    set left [expr {min($left, $xl)}]
    set right [expr {max($right, $xr)}]
}
lay::wire1h $y_vbpc_strip $left [expr {max($x_vbpc + 0.25, $right)}]

# power-down devices inside the second pmos row
set y_join [expr {max([bar_mid MI1 pd], $y_pdb) + 0.7}]
lassign [bar_box MI1 pd] xl yl xr yh
lay::rect m1 [expr {$x0(MI1) - 0.35}] $yl $xr $yh
set x_pd_riser [lay::g [expr {$x0(MI1) - 0.1}]]
set x_pdb_riser [mid [column MS6 vdd] [column MS5 vdd]]
set y_pd_track [lay::g [expr {$tail_ring_top + $ring_width + 0.9}]]
set y_pdb_track [lay::g [expr {$y_pd_track + 0.7}]]
lay::stack13 $x_pd_riser [bar_mid MI1 pd]
lane pd $x_pd_riser [list $y_pd_track] [list [bar_mid MI1 pd]]
lay::stack13 $x_pdb_riser $y_pdb
lane pdb $x_pdb_riser [list $y_pdb_track] [list $y_pdb]
set x [column MI1 pdb]
set y [expr {[geometry MI1 y0] + [fw MI1] / 2.0}]
lay::stack12 $x $y v
lay::rect m2 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $y_join
lay::wire2 $y_join $x $x_pdb_riser
lay::rect m2 [expr {$x_pdb_riser - 0.15}] $y_pdb [expr {$x_pdb_riser + 0.15}] $y_join
foreach {name net y_to} [list MS6 vbpc $y_vbpc_strip MS5 vbp $y_vbp] {
    set x [column $name $net]
    set y [expr {[geometry $name y0] + [fw $name] / 2.0}]
    lay::stack13 $x $y v
    lay::stack13 $x $y_to
    lane $net $x {} [list $y $y_to]
}
lay::wire2 $y_pd_track $x_pd $x_pd_riser
lay::wire2 $y_pdb_track $x_pdb $x_pdb_riser

# tracks above the nmos switches
set y_a [lay::g [expr {$y_n1 + [tallest $switches] + 0.5}]]
set tracks_a [list vbnc $y_a cmfb [expr {$y_a + 0.6}] pdb [expr {$y_a + 1.2}] \
    ibias [expr {$y_a + 1.8}] vbcm [expr {$y_a + 2.4}]]
if {[dict get $tracks_a vbcm] + 0.15 > $nmos_ring_top - 0.3} {error "no room for the tracks above the nmos switches"}
array set lane_x [list vbnc $x_vbnc cmfb $x_cmfb pdb $x_pdb ibias $x_ibias vbcm $x_vbcm]
foreach {name net} {MS3 vbnc MS4 cmfb MI2 pdb MS1 ibias MS2 vbcm} {
    set x [column $name $net]
    set y [dict get $tracks_a $net]
    lay::wire1v $x [expr {[geometry $name y1] - 0.02}] [expr {$y + 0.15}] 0.21
    lay::stack12 $x $y
    lay::wire2 $y $x $lane_x($net)
}
# vbcm comes down onto the gate bar of MN5
lassign [bar_box MN5 vbcm] left - right
set x [lay::g [expr {min(max($x_vbcm, $left + 0.25), $right - 0.25)}]]
set y_mn5 [bar_mid MN5 vbcm]
lay::stack12 $x $y_mn5
lay::wire2 $y_mn5 $x $x_vbcm

# vbnc drops onto its strip beside M5a, and an open drop beside M5b mirrors it for fb
set x [lay::g [expr {$x0(M5a) - 0.45}]]
lay::wire2 [dict get $tracks_a vbnc] $x_vbnc $x
foreach x [list $x [expr {-$x}]] {
    lay::rect m2 [expr {$x - 0.15}] [expr {$y_vbnc - 0.15}] [expr {$x + 0.15}] [dict get $tracks_a vbnc]
    lay::via1 $x $y_vbnc
}

# long lanes of the bias nets
lane vbnc $x_vbnc [list [dict get $tracks_a vbnc] [rails_y MP4c vbnc]]
lane vbcm $x_vbcm [list $y_mn5 [dict get $tracks_a vbcm] [rails_y MP5c vbcm]]
lay::stack13 $x_vbp $y_vbp
lane vbp $x_vbp [rails_y mirrors_n vbp] [list $y_vbp]
set y [rails_y mirrors_n vbpc]
lay::stack13 [column mirrors_n vbpc] $y v
if {$x_vbpc != [column mirrors_n vbpc]} {
    lay::rect m3 [expr {[column mirrors_n vbpc] - 0.15}] [expr {$y - 0.15}] [expr {$x_vbpc + 0.15}] [expr {$y + 0.15}]
}
lay::stack13 $x_vbpc $y_vbpc_strip
lane vbpc $x_vbpc {} [list $y $y_vbpc_strip]
# ibias rises from the bias sinks and runs along the channel between the nmos rows to the switches
set y_across [lay::g [expr {$y_n2_top + $channel / 2.0}]]
set x [column mirrors_n ibias]
lay::stack13 $x $y_ibias
lane ibias $x [list $y_across] [list $y_ibias]
lay::wire2 $y_across $x_ibias $x
lane ibias $x_ibias [list $y_across [dict get $tracks_a ibias]]
lay::stack13 $x_cmfb $y_cmfb
lane cmfb $x_cmfb [list [dict get $tracks_a cmfb]] [list $y_cmfb]
# an open lane beside M5b mirrors it, as the cmfb strip does
lay::stack13 [expr {-$x_cmfb}] $y_cmfb
lane cmfb [expr {-$x_cmfb}] {} [list $y_cmfb [dict get $tracks_a cmfb]]
lay::stack13 $x_pd $y_pd
lane pd $x_pd [list $y_pd_track] [list $y_pd]
lane pdb $x_pdb [list [dict get $tracks_a pdb] $y_pdb_track]

# extents of the rows
proc extent {names} {
    global placed
    set left 1e9
    set right -1e9
    foreach name $names {
        set left [expr {min($left, [dict get $placed($name) x0])}]
        set right [expr {max($right, [dict get $placed($name) x1])}]
    }
    return [list $left $right]
}
lassign [extent [concat $row_p1 $row_p2]] p_left p_right
lassign [extent {pair}] pair_left pair_right
lassign [extent [concat $row_n1 $row_n2]] n_left n_right

# wells and rings
set vdd_ring_left [expr {$p_left - $ring_gap - $ring_width}]
set vdd_ring_right [expr {max($p_right + $ring_gap, $x_vbpc + 0.5, $x_vbp + 0.5) + $ring_width}]
lay::ring n $vdd_ring_left $vdd_ring_bottom $vdd_ring_right [expr {$vdd_ring_top + $ring_width}]
if {$p_tie} {
    lay::tie n [expr {$y_p2_top + 1.62}] $vdd_ring_left $vdd_ring_right
}
lay::rect nwell [expr {$vdd_ring_left - $well_margin}] $vdd_well_bottom \
    [expr {$vdd_ring_right + $well_margin}] $vdd_well_top
set tail_ring_left [expr {$pair_left - $ring_gap - $ring_width}]
set tail_ring_right [expr {$pair_right + $ring_gap + $ring_width}]
lay::ring n $tail_ring_left $tail_ring_bottom $tail_ring_right [expr {$tail_ring_top + $ring_width}]
lay::rect nwell [expr {$tail_ring_left - $well_margin}] $tail_well_bottom \
    [expr {$tail_ring_right + $well_margin}] $tail_well_top
set nmos_ring_left [expr {$n_left - $ring_gap - $ring_width}]
set nmos_ring_right [expr {$n_right + $ring_gap + $ring_width}]
lay::ring p $nmos_ring_left $nmos_ring_bottom $nmos_ring_right [expr {$nmos_ring_top + $ring_width}]
set outer_left [expr {min($nmos_ring_left - 0.4, $vdd_ring_left - 2 * $well_margin, $tail_ring_left - 2 * $well_margin) - $ring_width}]
set outer_right [expr {max($nmos_ring_right + 0.4, $vdd_ring_right + 2 * $well_margin, $tail_ring_right + 2 * $well_margin) + $ring_width}]
# outline centred on the mirror axis
set outer_right [expr {max(-$outer_left, $outer_right)}]
set outer_left [expr {-$outer_right}]
lay::ring p $outer_left $outer_bottom $outer_right [expr {$outer_top + $ring_width}]
foreach x [list [expr {$nmos_ring_left + 1.0}] 0.0 [expr {$nmos_ring_right - 1.0}]] {
    lay::rect m1 [expr {$x - 0.5}] [expr {$outer_bottom + 0.3}] [expr {$x + 0.5}] [expr {$nmos_ring_bottom + 0.1}]
}

# ports
set y_channel [mid $tail_ring_top $vdd_ring_bottom]
lay::pin vdd m1 0.0 $ring_centre_top
lay::pin vss m1 0.0 [expr {$outer_bottom + $ring_width / 2.0}]
lay::pin inp m3 [expr {-$input_x}] $y_inputs
lay::pin inn m3 $input_x $y_inputs
lay::pin outp m3 $port_x(outp) $y_channel
lay::pin outn m3 $port_x(outn) $y_channel
lay::pin cmfb m1 0.0 $y_cmfb
lay::pin vbcm m3 $x_vbcm $y_channel
lay::pin ibias m1 [lindex [bar_box mirrors_n ibias] 0] $y_ibias
lay::pin pd m3 $x_pd [mid $y_pd $y_pd_track]

lay::finish $build lpf_ota
