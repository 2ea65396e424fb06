# issel_ota from the sky130 device generators, wired in its top cell

# device kinds: generator, width, length, fingers
set kinds {
    pair     {pfet_01v8_lvt 1.75 20 1}
    pseudo   {pfet_01v8_lvt 0.42 20 1}
    gatepair {pfet_01v8_lvt 0.5 20 2}
    switch   {pfet_01v8_lvt 0.42 0.5 1}
    cascode  {pfet_01v8_lvt 2 4 1}
    dump     {pfet_01v8_lvt 10 4 1}
    mirror   {nfet_01v8 16 20 1}
    mirrorc  {nfet_01v8 8 1 1}
    cma      {cap_mim_m3_1 10.3 10.3}
    cmb      {cap_mim_m3_1 7.72 7.72}
    cg       {cap_mim_m3_1 12.1 12.1}
}

# divider unit, and the nets of the top and bottom plates of each letter in the array
set unit {14 14}
set plates {a {INP FGP} b {INN FGN} p {FGP VCM} n {FGN VCM} d {VCM VCM}}

# where each strapped net leaves the array, and its bus, counted outwards
set exits {FGP {s 0} INP {s 1} FGN {n 0} INN {n 1}}

# one array for both dividers, north row first, dummy ring; the sides hold alternate
# column pairs, so each floating gate is strapped over its own units only
set array {
    d d d d d d
    d p n n p d
    d p n n p d
    d p n b a d
    d p n n p d
    d p n n p d
    d d d d d d
}

# pair rows, drain nets, north first; VDD marks a dummy
set rowwest {VDD XP XN DP DN XN XP VDD}
set roweast {VDD XP XN XN XP XN XP VDD}

# The two rows face each other across the middle channel, which takes the sources and
# gates. They use opposite gate contacts, so that their gate drops never share a height.
proc pairs {drains side} {
    foreach drain $drains {
        if {$drain eq "VDD"} {
            set stripes {VDD VDD}
            set gate VDD
            set body [list VDD [expr {$side eq "w" ? "b" : "t"}] $side]
        } else {
            set stripes [expr {$side eq "w" ? [list $drain TAIL] : [list TAIL $drain]}]
            set gate [string map {DP FGP XP FGP DN FGN XN FGN} $drain]
            set body VDD
        }
        lappend rows [list pair $stripes [concat $gate [expr {$side eq "w" ? {t e} : {b w}}]] $body]
    }
    return $rows
}

# columns west to east, devices north to south
# transistor: kind {stripe nets west to east} {gate net, contact t or b, exit w or e} {body net, ring edge, exit}
# capacitor: kind {top bottom} exit
# Nothing but the floating gates leaves a pair column towards the middle. The rest of the
# gate network drops into the channel that the pair column shares with its gate column.
# CMA and CMB are stacked on one side, with the same exit, because their ratio sets the midpoint.
set columns [list \
    divider {} \
    pgate {
        {switch {VPR GP} {RST_N t e} {QP b e}}
        {switch {VPR QP} {RST_N b e} QP}
        {gatepair {VPR QP GP} {VPR2 t w} {QP b e}}
        {cg {MP GP} e}
        {pseudo {INP MP} {GP t e} {MP b e}}
        {switch {INP MP} {RST_N b e} {MP t e}}
    } \
    west [concat {
        {cma {INP MP} w}
        {cmb {MP VCM} w}
        {pseudo {MP FGP} {GP t w} {MP b w}}
        {switch {INP FGP} {RST_N t w} {MP b w}}
    } [pairs $rowwest w]] \
    east [concat [pairs $roweast e] {
        {switch {FGN INN} {RST_N b e} {MN t e}}
        {pseudo {FGN MN} {GN b e} {MN t e}}
        {cmb {MN VCM} e}
        {cma {INN MN} e}
    }] \
    ngate {
        {switch {MN INN} {RST_N t w} {MN b w}}
        {pseudo {MN INN} {GN b w} {MN t w}}
        {cg {MN GN} w}
        {gatepair {GN QN VPR} {VPR2 b e} {QN t w}}
        {switch {QN VPR} {RST_N t w} QN}
        {switch {GN VPR} {RST_N b w} {QN t w}}
    } \
    output {
        {cascode {MIR DP} {VBPC t w} {DP t e}}
        {cascode {OUT DN} {VBPC t w} {DN t e}}
        {dump {VSS XP} {VBPC t w} {XP t e}}
        {dump {VSS XN} {VBPC t w} {XN t e}}
        {mirrorc {MIR YP} {VBNC t w} {VSS t e}}
        {mirrorc {OUT YN} {VBNC t w} {VSS t e}}
        {mirror {YP VSS} {MIR t w} {VSS t e}}
        {mirror {YN VSS} {MIR t w} {VSS t e}}
    }]

# the device that align names sits at y = 0, or level with another column's device;
# transistors lean as justify says, capacitors towards their exit
set align {west {4} east {0} pgate {4 west 2} ngate {1 east 9}}
set justify {pgate e west e east w ngate w}

# channels that two column sides share
set channels {
    pgate,w divider,e
    pgate,e gate,P west,w gate,P
    west,e middle east,w middle
    east,e gate,N ngate,w gate,N
}

# tracks between the pair rows, in this order, shared by both rows
set middle {FGP VDD FGN TAIL}
set ports {VDD VSS TAIL INP INN VCM VBPC VBNC VPR VPR2 RST_N OUT}

# pitches (um)
set track 1.0
set riser 1.0
set margin 1.0
set spacing 1.4
set capx 17.2
set capy 15.6
set strap 3.4

proc g {v} { return [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box values [g [expr {min($x1, $x2)}]]um [g [expr {min($y1, $y2)}]]um \
        [g [expr {max($x1, $x2)}]]um [g [expr {max($y1, $y2)}]]um
    paint $layer
}

proc via {type x y} {
    set half [expr {[dict get {mcon 0.17 via1 0.26 via2 0.28 via3 0.32 via4 1.18} $type] / 2.0}]
    box values [g [expr {$x - $half}]]um [g [expr {$y - $half}]]um \
        [g [expr {$x + $half}]]um [g [expr {$y + $half}]]um
    sky130::${type}_draw
}

# the generators draw at the origin of their own cell, placed here by its origin
proc place {cell generator parameters x y} {
    if {![info exists ::drawn($cell)]} {
        cellname create $cell
        pushstack $cell
        sky130::sky130_fd_pr__${generator}_draw [dict merge [sky130::sky130_fd_pr__${generator}_defaults] $parameters]
        popstack
        set ::drawn($cell) 1
    }
    getcell $cell child 0 0 parent [g $x]um [g $y]um
}

# ring centre-line size and gate contact offset of a generated transistor, or the
# size of a capacitor with room for its exits; the offsets here and below are the
# generators' own contact, surround and ring spacings
proc outline {kind} {
    lassign [dict get $::kinds $kind] generator w l nf
    if {$generator eq "cap_mim_m3_1"} { return [list [expr {$w + 3.1}] [expr {$l + 4.0}] 0] }
    set gate [expr {[string match pfet* $generator] ? 0.32 : 0.275}]
    set width [expr {$nf * ($l + 0.29) + 0.29 + 0.85}]
    set height [expr {$w + 2 * $gate + 0.33 + 0.69}]
    return [list $width $height [expr {$w / 2.0 + $gate}]]
}

proc sides {device} {
    lassign $device kind stripes gate body
    if {[llength $device] == 3} { return [lmap net $stripes { list $net $gate }] }
    set out [list [list [lindex $stripes 0] w] [list [lindex $stripes end] e]]
    lappend out [list [lindex $gate 0] [lindex $gate 2]]
    if {[llength $body] == 3} { lappend out [list [lindex $body 0] [lindex $body 2]] }
    return $out
}

# a drop is a net leaving a column sideways on metal 2 at one height
proc drop {column net x y side {vias via1}} {
    foreach type $vias { via $type $x $y }
    lappend ::drops [list $column $side $net $x $y]
}

# a capacitor in a column: the top plate leaves north on metal 4, clear of the
# bottom plate's contact strip, and the bottom plate sideways on metal 3
proc capacitor {column device cx cy} {
    lassign $device kind plates side
    lassign [dict get $::kinds $kind] generator w l
    lassign $plates upper lower
    place issel_ota_$kind $generator [list w $w l $l] $cx $cy
    set plate [expr {$cx - 0.73}]
    set y [expr {$cy + $l / 2.0 + 2.0}]
    rect m4 [expr {$plate - 0.3}] $cy [expr {$plate + 0.3}] $y
    rect m3 [expr {$plate - 0.3}] [expr {$y - 0.3}] [expr {$plate + 0.3}] [expr {$y + 0.3}]
    drop $column $upper $plate $y $side {via3 via2}
    set edge [expr {$cx + ($side eq "e" ? 1 : -1) * ($w / 2.0 + 0.93)}]
    set x [expr {$edge + ($side eq "e" ? 0.6 : -0.6)}]
    rect m3 $edge [expr {$cy - 0.25}] $x [expr {$cy + 0.25}]
    drop $column $lower $x $cy $side via2
}

proc transistor {column device cx cy} {
    lassign $device kind stripes gate body
    lassign [dict get $::kinds $kind] generator w l nf
    lassign [outline $kind] width height reach
    place issel_ota_$kind $generator [list w $w l $l nf $nf] $cx $cy

    set pitch [expr {$l + 0.29}]
    set sign [expr {[lindex $gate 1] eq "t" ? 1 : -1}]
    set gy [expr {$cy + $sign * $reach}]
    set ring [expr {$cy - $sign * $height / 2.0}]
    for {set i 0} {$i <= $nf} {incr i} {
        set x [expr {$cx + ($i - $nf / 2.0) * $pitch}]
        set net [lindex $stripes $i]
        if {$i == 0} {
            drop $column $net $x $cy w
        } elseif {$i == $nf} {
            drop $column $net $x $cy e
        } else {
            # inner stripes only reach the body ring, on the side away from the gate drop
            via via1 $x $cy
            rect m2 [expr {$x - 0.13}] $cy [expr {$x + 0.13}] $ring
            via mcon $x $ring
            via via1 $x $ring
        }
    }

    set first [expr {$cx - ($nf - 1) / 2.0 * $pitch}]
    set last [expr {$cx + ($nf - 1) / 2.0 * $pitch}]
    if {$nf > 1} { rect m1 $first [expr {$gy - 0.115}] $last [expr {$gy + 0.115}] }
    drop $column [lindex $gate 0] [expr {[lindex $gate 2] eq "w" ? $first : $last}] $gy [lindex $gate 2]

    if {[llength $body] == 3} {
        lassign $body net edge side
        set y [expr {$cy + ($edge eq "t" ? 1 : -1) * $height / 2.0}]
        set x [expr {$cx + ($side eq "e" ? 1 : -1) * ($width / 2.0 - 0.5)}]
        via mcon $x $y
        drop $column $net $x $y $side
    }
}

proc group {column side} {
    if {[dict exists $::channels $column,$side]} { return [dict get $::channels $column,$side] }
    return $column,$side
}

proc divider {cx cy} {
    global array plates unit capx capy strap exits middle trackx
    lassign $unit w l
    set rows [llength [split [string trim $array] \n]]
    set cols [expr {[llength $array] / $rows}]
    set hx [expr {$w / 2.0 + 0.93}]
    set hy [expr {$l / 2.0 + 0.2}]
    set west [expr {$cx - ($cols - 1) / 2.0 * $capx}]
    set north [expr {$cy + ($rows - 1) / 2.0 * $capy}]
    set south [expr {$north - ($rows - 1) * $capy}]

    # common bottom plate, cleared around every unit that is not on it, because capm.11
    # keeps a capacitor 1.34 um from unrelated metal 3
    set vcm [dict get $trackx divider,e,VCM]
    rect m3 [expr {$west - $hx}] [expr {$north + $hy}] [expr {$vcm + 0.25}] [expr {$south - $hy}]
    set index 0
    foreach letter $array {
        set x [expr {$west + $index % $cols * $capx}]
        set y [expr {$north - $index / $cols * $capy}]
        if {[lindex [dict get $plates $letter] 1] ne "VCM"} {
            box values [g [expr {$x - $hx - 1.5}]]um [g [expr {$y - $hy - 1.5}]]um \
                [g [expr {$x + $hx + 1.5}]]um [g [expr {$y + $hy + 1.5}]]um
            erase m3
        }
        incr index
    }

    set index 0
    foreach letter $array {
        set i [expr {$index % $cols}]
        set x [expr {$west + $i * $capx}]
        set y [expr {$north - $index / $cols * $capy}]
        place issel_ota_unit cap_mim_m3_1 [list w $w l $l] $x $y
        lassign [dict get $plates $letter] upper lower
        if {$upper eq $lower} {
            rect m4 [expr {$x + $w / 2.0 - 1.2}] [expr {$y - $l / 2.0 + 1}] [expr {$x + $w / 2.0 + 0.6}] [expr {$y + $l / 2.0 - 1}]
        } else {
            lappend contacts($i,$upper) [list $y]
            if {$lower ne "VCM"} { lappend contacts($i,$lower) [list $y [expr {$x + $w / 2.0 + 0.67}]] }
        }
        incr index
    }

    # one metal 5 strap per net over its own column of units, down to a metal 4 bus outside the array;
    # a bottom plate joins its strap by a stub from its contact strip
    foreach key [lsort [array names contacts]] {
        lassign [split $key ,] i net
        lappend nets($i) $net
    }
    foreach i [array names nets] {
        set plate [expr {$west + $i * $capx - 0.73}]
        set order [lsort -command {apply {{a b} {expr {[string match FG* $a] - [string match FG* $b]}}}} $nets($i)]
        foreach net $order {
            set x [expr {[llength $order] == 1 ? $plate : $plate + ([lsearch $order $net] - 0.5) * $strap}]
            lassign [dict get $exits $net] side bus
            set edge [expr {$side eq "s" ? $south - $hy - 2.0 - $bus * 2.4 : $north + $hy + 2.0 + $bus * 2.4}]
            set ys [list $edge]
            foreach contact $contacts($i,$net) {
                lassign $contact y strip
                lappend ys $y
                if {$strip eq ""} {
                    via via4 $x $y
                } else {
                    via via4 $strip $y
                    rect m5 [expr {$x - 0.9}] [expr {$y - 0.9}] [expr {$strip + 0.9}] [expr {$y + 0.9}]
                }
            }
            rect m5 [expr {$x - 0.9}] [expr {[tcl::mathfunc::min {*}$ys] - 0.9}] [expr {$x + 0.9}] [expr {[tcl::mathfunc::max {*}$ys] + 0.9}]
            via via4 $x $edge
            lappend busx($net) $x
            set busy($net) $edge
        }
    }
    foreach net [array names busx] {
        set key [expr {$net in $middle ? "middle" : "divider,e"}]
        set landing [dict get $trackx $key,$net]
        rect m4 [expr {[tcl::mathfunc::min {*}$busx($net)] - 0.6}] [expr {$busy($net) - 0.6}] [expr {$landing + 0.6}] [expr {$busy($net) + 0.6}]
        via via3 $landing $busy($net)
        lappend ::ends($key,$net) $busy($net)
    }
    lappend ::ends(divider,e,VCM) $cy
    set reach [expr {$hy + 2.9 + 2.4 * [tcl::mathfunc::max {*}[lmap exit [dict values $exits] { lindex $exit 1 }]]}]
    return [list [expr {$north + $reach}] [expr {$south - $reach}]]
}

# tracks of every column side; the pair rows share the middle channel
set tracks [dict create middle $middle]
foreach {column devices} $columns {
    set width 0
    foreach device $devices {
        set width [expr {max($width, [lindex [outline [lindex $device 0]] 0] + 0.53)}]
        foreach exit [sides $device] {
            lassign $exit net side
            set key [group $column $side]
            if {![dict exists $tracks $key] || $net ni [dict get $tracks $key]} { dict lappend tracks $key $net }
        }
    }
    dict set widths $column $width
}
set straps {}
foreach letter $array {
    foreach net [dict get $plates $letter] {
        if {$net ne "VCM" && $net ni $straps} { lappend straps $net }
    }
}
set rows [llength [split [string trim $array] \n]]
dict set widths divider [expr {[llength $array] / $rows * $capx}]
set own [concat VCM [lmap net $straps { expr {$net in $middle ? [continue] : $net} }]]
set shared [expr {[dict exists $tracks divider,e] ? [dict get $tracks divider,e] : {}}]
dict set tracks divider,e [concat $own [lmap net $shared { expr {$net in $own ? [continue] : $net} }]]

# x of every column and track, west to east
set x 0
set trackx {}
set previous ""
foreach column [dict keys $columns] {
    if {$previous ne ""} {
        foreach key [list [group $previous e] [group $column w]] {
            if {![dict exists $tracks $key] || [dict exists $trackx $key,[lindex [dict get $tracks $key] 0]]} { continue }
            set x [expr {$x + $margin}]
            foreach net [dict get $tracks $key] {
                dict set trackx $key,$net [expr {$x + $track / 2.0}]
                set x [expr {$x + $track}]
            }
        }
        set x [expr {$x + $margin}]
    }
    dict set centre $column [expr {$x + [dict get $widths $column] / 2.0}]
    set x [expr {$x + [dict get $widths $column]}]
    set previous $column
}
if {[dict exists $tracks $previous,e]} {
    set x [expr {$x + $margin}]
    foreach net [dict get $tracks $previous,e] {
        dict set trackx $previous,e,$net [expr {$x + $track / 2.0}]
        set x [expr {$x + $track}]
    }
}

cellname rename (UNNAMED) issel_ota
load issel_ota
drc off
set drops {}

# transistor columns, north to south; abutting units of one kind and body share their ring
set pairy [expr {-([llength $rowwest] - 1) * [lindex [outline pair] 1] / 2.0}]
set top $pairy
foreach {column devices} $columns {
    if {$column eq "divider"} { continue }
    set y 0
    set centres {}
    set previous ""
    foreach device $devices {
        set height [lindex [outline [lindex $device 0]] 1]
        if {$previous ne ""} {
            if {[lindex $device 0] eq [lindex $previous 0] && [lindex $device 3 0] eq [lindex $previous 3 0]} {
                set y [expr {$y - $height}]
            } else {
                set y [expr {$y - ($height + [lindex [outline [lindex $previous 0]] 1]) / 2.0 - $spacing - 0.53}]
            }
        }
        lappend centres $y
        set previous $device
    }
    dict set heights $column $centres
}

# a column aligned on another one is shifted after it
foreach pass {own other} {
    foreach column [dict keys $heights] {
        set centres [dict get $heights $column]
        set rule [expr {[dict exists $align $column] ? [dict get $align $column] : {}}]
        if {([llength $rule] == 3) != ($pass eq "other")} { continue }
        lassign $rule index other place
        if {$rule eq ""} {
            set shift [expr {$pairy - ([lindex $centres 0] + [lindex $centres end]) / 2.0}]
        } elseif {$other eq ""} {
            set shift [expr {-[lindex $centres $index]}]
        } else {
            set shift [expr {[lindex [dict get $levels $other] $place] - [lindex $centres $index]}]
        }
        dict set levels $column [lmap cy $centres { expr {$cy + $shift} }]
    }
}

foreach {column devices} $columns {
    if {$column eq "divider"} { continue }
    foreach device $devices cy [dict get $levels $column] {
        set cx [dict get $centre $column]
        set lean [expr {[llength $device] == 3 ? [lindex $device 2] : ([dict exists $justify $column] ? [dict get $justify $column] : "")}]
        if {$lean ne ""} {
            set slack [expr {([dict get $widths $column] - [lindex [outline [lindex $device 0]] 0] - 0.53) / 2.0}]
            set cx [expr {$cx + ($lean eq "e" ? $slack : -$slack)}]
        }
        if {[llength $device] == 3} {
            capacitor $column $device $cx $cy
        } else {
            transistor $column $device $cx $cy
        }
        set top [expr {max($top, $cy + [lindex [outline [lindex $device 0]] 1] / 2.0 + 0.3)}]
    }
}

set top [expr {max($top, [lindex [divider [dict get $centre divider] $pairy] 0])}]

# drops on metal 2 to their tracks
foreach item $drops {
    lassign $item column side net x y
    set key [group $column $side]
    set tx [dict get $trackx $key,$net]
    rect m2 $x [expr {$y - 0.13}] $tx [expr {$y + 0.13}]
    via via2 $tx $y
    lappend ends($key,$net) $y
}

# nets on more than one track join on a metal 2 riser north of everything
set y [expr {$top + $margin}]
foreach key [array names ends] {
    set net [lindex [split $key ,] end]
    lappend members($net) $key
}
foreach net [lsort [array names members]] {
    if {[llength $members($net)] > 1} {
        set xs [lmap key $members($net) { dict get $trackx $key }]
        rect m2 [tcl::mathfunc::min {*}$xs] [expr {$y - 0.15}] [tcl::mathfunc::max {*}$xs] [expr {$y + 0.15}]
        foreach key $members($net) {
            via via2 [dict get $trackx $key] $y
            lappend ends($key) $y
        }
        set risery($net) $y
        set y [expr {$y + $riser}]
    }
}
foreach key [array names ends] {
    set tx [dict get $trackx $key]
    set ys $ends($key)
    rect m3 [expr {$tx - 0.25}] [expr {[tcl::mathfunc::min {*}$ys] - 0.3}] [expr {$tx + 0.25}] [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
}

# labels: ports in subcircuit order, inner nets for probes
foreach net [lsort [array names members]] {
    set key [lindex $members($net) 0]
    set tx [dict get $trackx $key]
    if {[info exists risery($net)]} {
        box values [g [expr {$tx - 0.15}]]um [g [expr {$risery($net) - 0.15}]]um [g [expr {$tx + 0.15}]]um [g [expr {$risery($net) + 0.15}]]um
        label $net c m2
    } else {
        set y [tcl::mathfunc::max {*}$ends($key)]
        box values [g [expr {$tx - 0.25}]]um [g [expr {$y - 0.3}]]um [g [expr {$tx + 0.25}]]um [g [expr {$y + 0.3}]]um
        label $net c m3
    }
    set index [lsearch $ports $net]
    if {$index >= 0} { port make [expr {$index + 1}] }
}
foreach net $ports {
    if {![info exists members($net)]} { error "port $net has no wire" }
}

select top cell
lassign [lmap v [box values] { expr {$v * 0.005} }] x1 y1 x2 y2
puts [format "issel_ota: %.2f x %.2f um" [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
gds write issel_ota.gds
quit -noprompt
