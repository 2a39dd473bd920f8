drc off
gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
set top lufdex_mult_cell
load $top
box values 0 0 0 0
units microns

# SIZES
# MOS: width and length of one finger (um) and the finger count, as in the schematic.
# rppd: width, whole length (um) and the number of equal series segments.
set mos_sizes {
    {XMB0}                  nmos 1.0  1.0 10
    {XMB1}                  nmos 1.0  1.0 2
    {XMT1 XMT2}             nmos 1.0  1.0 9
    {XMS1 XMS2}             nmos 1.0  1.0 16
    {XMD}                   nmos 1.0  1.0 5
    {XMDI}                  nmos 1.0  1.0 1
    {XM1 XM2}               nmos 10.0 0.5 1
    {XQ1 XQ2 XQ3 XQ4}       nmos 4.0  0.5 1
    {XMLEN}                 nmos 4.0  0.5 1
    {XSW1 XSW3 XSW5 XSW7}   nmos 2.0  0.5 1
    {XMCS1}                 nmos 2.0  0.5 1
    {XSW2 XSW4 XSW6 XSW8}   pmos 4.0  0.5 1
    {XMCS2}                 pmos 4.0  0.5 1
    {XMP0}                  pmos 2.0  1.0 2
    {XMF1 XMF2}             pmos 2.0  1.0 17
    {XMK1 XMK2}             pmos 2.0  0.5 4
    {XML1 XML2}             pmos 2.0  1.0 7
    {XMDU}                  pmos 0.25 2.0 32
    {XMU}                   pmos 0.25 2.0 1
    {XSN XSP}               pmos 0.5  0.5 1
}
set res_sizes {
    {XRC1 XRC2}             0.5 385  20
    {XRS1 XRS2}             0.5 430  20
    {XRD1 XRD3}             1.0 45.2 2
    {XRD2}                  1.0 182  8
}
foreach {names kind w l count} $mos_sizes {
    foreach name $names { set size($name) [list $kind $w $l $count] }
}
foreach {names w l count} $res_sizes {
    foreach name $names { set size($name) [list rppd $w $l $count] }
}

# Schematic port order, for the labels
set ports {inp inn cp cn chop trim0 trim1 trim2 trim3 trim4 len16 ib it outp outn cm gl vdd vss}

# GRID
# Tracks and trunks are 0.3 um wide on a 0.7 um pitch, stubs 0.2 um wide.
set track 0.7

# DRAWING PRIMITIVES
proc snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x0 y0 x1 y1} {
    box values [snap [expr {min($x0, $x1)}]] [snap [expr {min($y0, $y1)}]] \
        [snap [expr {max($x0, $x1)}]] [snap [expr {max($y0, $y1)}]]
    paint $layer
}

# A painted via is its cut plus 0.005 um of metal, so both metals get a 0.3 um pad.
proc via {n x y} {
    set upper [expr {$n + 1}]
    rect metal$n [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect metal$upper [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc stub {x y0 y1} {
    rect metal2 [expr {$x - 0.1}] $y0 [expr {$x + 0.1}] $y1
}

proc place {cell name x y} {
    select cell [getcell $cell child 0 0 parent [snap $x] [snap $y]]
    identify $name
}

# Substrate or well tie along a row: contact, implant, diffusion and metal1.
proc tap {kind x0 x1 y} {
    set contact [expr {$kind eq "nmos" ? "psc" : "nsc"}]
    set diffusion [expr {$kind eq "nmos" ? "psd" : "nsd"}]
    rect $diffusion [expr {$x0 - 0.07}] [expr {$y - 0.15}] [expr {$x1 + 0.07}] [expr {$y + 0.15}]
    rect $contact $x0 [expr {$y - 0.08}] $x1 [expr {$y + 0.08}]
    rect metal1 [expr {$x0 - 0.05}] [expr {$y - 0.08}] [expr {$x1 + 0.05}] [expr {$y + 0.08}]
}

# PARTS
# Each generated device is made twice: with port labels, only to read where its
# terminals are, and without, for placing. Only the top cell holds labels.
proc measure {probe cell pins} {
    global top
    load $probe
    select top cell
    set part [dict create cell $cell box [box values]]
    foreach pin $pins {
        findlabel $pin
        dict set part pin $pin [lrange [box values] 0 1]
    }
    load $top
    return $part
}

proc mos_part {kind w l} {
    global part
    set key $kind/$w/$l
    if {![info exists part($key)]} {
        set options [list w $w l $l nf 1 topc 1 botc 0]
        set probe [magic::gencell_makecell sg13g2::sg13_lv_$kind {*}$options doports 1]
        set cell [magic::gencell_makecell sg13g2::sg13_lv_$kind {*}$options doports 0]
        set part($key) [measure $probe $cell {D S G}]
        dict set part($key) kind $kind
        dict set part($key) w $w
        dict set part($key) pitch [expr {$l + 1.1}]
        dict set part($key) anchor [expr {($l + 1.1) / 2.0}]
    }
    return $key
}

proc res_part {w l} {
    global part
    set key rppd/$w/$l
    if {![info exists part($key)]} {
        set options [list w $w l $l bar 0 guard 0]
        set probe [magic::gencell_makecell sg13g2::rppd {*}$options doports 1]
        set cell [magic::gencell_makecell sg13g2::rppd {*}$options doports 0]
        set part($key) [measure $probe $cell {R1 R2}]
        dict set part($key) kind rppd
        dict set part($key) pitch [expr {$w + 0.9}]
        dict set part($key) anchor [expr {($w + 0.9) / 2.0}]
    }
    return $key
}

# A series stack on one diffusion: the fingers share their contacts, so only the two
# ends and the gate strap are wired. With the gate contacts on top only, the generator
# puts the diffusion centre 0.095 um below the cell origin.
proc stack_part {kind w l count} {
    global part
    set key stack/$kind/$w/$l/$count
    set cell [magic::gencell_makecell sg13g2::sg13_lv_$kind w $w l $l nf $count topc 1 botc 0 \
        conn_gates 1 viagate 0 viasrc 0 viadrn 0 doports 0]
    load $cell
    select top cell
    lassign [box values] x0 y0 x1 y1
    load $::top
    set end [expr {$x1 - 0.15}]
    set gate [expr {$end - $l / 2.0 - 0.19}]
    set part($key) [dict create cell $cell kind $kind w $w box [list $x0 $y0 $x1 $y1] \
        pin [dict create W [list -$end -0.095] E [list $end -0.095] G [list $gate [expr {$w / 2.0 + 0.125}]]] \
        pitch [expr {$x1 - $x0 + 0.42}] anchor [expr {($x1 - $x0 + 0.42) / 2.0}] stack 1]
    return $key
}

# The kit's inverter, from its own GDS: origin at the lower left, rails on metal1.
set part(inv) [dict create cell sg13g2_inv_1 kind cell box {0 -0.22 1.44 4.17} pitch 1.44 anchor 0 \
    pin [dict create A {0.4675 1.685} Y {0.97 2.9} VDD {0.25 3.78} VSS {1.2 0.0}]]

proc part_of {device} {
    global size
    lassign $size($device) kind w l count
    if {$kind eq "rppd"} {
        return [res_part $w [expr {double($l) / $count}]]
    }
    return [mos_part $kind $w $l]
}

proc dummy {device net} {
    return [list [part_of $device] {} [dict create D $net G $net S $net]]
}

# Pair order A B B A A B B A ..., common-centroid when both counts are even.
proc abba {a na b nb} {
    set order {}
    set i 0
    while {$na > 0 || $nb > 0} {
        set pick [expr {($i % 4 == 0 || $i % 4 == 3) ? "a" : "b"}]
        if {$pick eq "a" && $na == 0} { set pick b }
        if {$pick eq "b" && $nb == 0} { set pick a }
        if {$pick eq "a"} {
            lappend order $a
            incr na -1
        } else {
            lappend order $b
            incr nb -1
        }
        incr i
    }
    return $order
}

# ROWS
# A row is placed left to right from x0. Gates and upper resistor heads are strapped up
# to metal3 tracks above the row, sources, drains and lower heads down to tracks below
# it; a level may carry several nets that do not overlap, and an empty level only keeps
# two neighbours apart. Terminals on the row's tie net drop to the tie on metal1. Each
# track later runs to its net's metal4 trunk in a channel beside the rows.
set cursor 0.0
set rows {}

proc level_y {base direction index} {
    global track
    return [expr {$base + $direction * $index * $track}]
}

proc row {name elements north south {ties {}}} {
    global part cursor x0 track rows pins ties_of
    set top_y -1e9
    set bottom_y 1e9
    foreach element $elements {
        if {[lindex $element 0] eq "gap"} continue
        set info $part([lindex $element 0])
        lassign [dict get $info box] bx0 by0 bx1 by1
        set top_y [expr {max($top_y, $by1)}]
        set bottom_y [expr {min($bottom_y, $by0)}]
    }
    set tie_y [expr {$bottom_y - 0.45}]
    set south_base [expr {$tie_y - 0.75}]
    set depth [expr {[llength $south] == 0 ? 0 : ([llength $south] - 1) * $track}]
    set origin [expr {$cursor + 0.5 + $depth - $south_base}]
    set south_base [expr {$south_base + $origin}]
    set tie_y [expr {$tie_y + $origin}]
    set north_base [expr {$origin + $top_y + 0.6}]
    set height [expr {[llength $north] == 0 ? 0 : ([llength $north] - 1) * $track}]
    set cursor [expr {$north_base + $height + 0.5}]

    # LEVELS
    set net_level [dict create]
    foreach side {north south} base [list $north_base $south_base] direction {1 -1} {
        set index 0
        foreach nets [set $side] {
            foreach net $nets {
                dict set net_level $side $net [level_y $base $direction $index]
            }
            incr index
        }
    }

    # PLACEMENT
    set x $x0
    set slots {}
    foreach element $elements {
        lassign $element key instance nets pitch
        if {$key eq "gap"} {
            lappend slots [list $x [expr {$x + $pitch}] {} {} {}]
            set x [expr {$x + $pitch}]
            continue
        }
        set info $part($key)
        if {$pitch eq ""} { set pitch [dict get $info pitch] }
        set cx [expr {$x + $pitch / 2.0}]
        if {[dict get $info anchor] == 0} { set cx [expr {$x + ($pitch - [dict get $info pitch]) / 2.0}] }
        if {$instance eq ""} { set instance [format "dummy_%s_%d" $name [llength $slots]] }
        place [dict get $info cell] $instance $cx $origin
        lappend slots [list $x [expr {$x + $pitch}] $cx $info $nets]
        set x [expr {$x + $pitch}]
    }

    # TIES
    # Default: one tie under the whole row, on the rail of its device kind.
    if {$ties eq {}} {
        set first 0
        while {[lindex $slots $first 3] eq {}} { incr first }
        set kind [dict get [lindex $slots $first 3] kind]
        if {$kind eq "cell"} {
            set ties none
        } else {
            set ties [list [list $first [expr {[llength $slots] - 1}] [expr {$kind eq "pmos" ? "vdd" : "vss"}]]]
        }
    }
    set tie_nets {}
    if {$ties ne "none"} {
        foreach tie $ties {
            lassign $tie first last net
            set kind [dict get [lindex $slots $first 3] kind]
            set kind [expr {$kind eq "rppd" ? "nmos" : $kind}]
            set left [expr {[lindex $slots $first 0] - 0.55}]
            set right [lindex $slots $last 1]
            tap $kind $left $right $tie_y
            if {$kind eq "pmos"} {
                set well_top -1e9
                for {set i $first} {$i <= $last} {incr i} {
                    set info [lindex $slots $i 3]
                    if {$info eq {}} continue
                    set dy [lindex [dict get $info pin D] 1]
                    set well_top [expr {max($well_top, $origin + $dy + [dict get $info w] / 2.0 + 0.31)}]
                }
                rect nwell [expr {$left - 0.38}] [expr {$tie_y - 0.46}] [expr {$right + 0.38}] $well_top
            }
            # The first tie runs on metal1 to its trunk; the others go down to a level.
            if {$tie eq [lindex $ties 0]} {
                lappend ties_of($net) [list $tie_y [expr {$left - 0.05}]]
            } else {
                set px [expr {$left + 0.2}]
                via 1 $px $tie_y
                stub $px $tie_y [dict get $net_level south $net]
                via 2 $px [dict get $net_level south $net]
                lappend pins(south,$name,$net) $px
            }
            for {set i $first} {$i <= $last} {incr i} { dict set tie_nets $i $net }
        }
    }

    # STRAPS
    set index 0
    foreach slot $slots {
        lassign $slot left right cx info nets
        if {$info eq {}} {
            incr index
            continue
        }
        set tie_net [expr {[dict exists $tie_nets $index] ? [dict get $tie_nets $index] : ""}]
        dict for {pin net} $nets {
            lassign [dict get $info pin $pin] px py
            set px [expr {$cx + $px}]
            set py [expr {$origin + $py}]
            set side [expr {$pin in {G R1 Y VDD} ? "north" : "south"}]
            # Dummy gates are tied to their own source.
            if {$pin eq "G" && [dict exists $nets S] && $net eq [dict get $nets S]} {
                lassign [dict get $info pin S] sx sy
                set sx [expr {$cx + $sx}]
                set sy [expr {$origin + $sy}]
                rect metal2 [expr {$px - 0.1}] [expr {$py - 0.145}] [expr {$sx + 0.1}] [expr {$py + 0.145}]
                rect metal2 [expr {$sx - 0.1}] $sy [expr {$sx + 0.1}] [expr {$py + 0.145}]
                continue
            }
            if {$pin in {VDD VSS}} {
                lappend ties_of($net) [list $py [expr {$x0 + 0.1}]]
                continue
            }
            if {[dict exists $info stack] && $pin eq "G"} {
                rect metal1 [expr {$px - 0.15}] [expr {$py - 0.13}] [expr {$px + 0.15}] [expr {$py + 0.13}]
                rect via1 [expr {$px - 0.1}] [expr {$py - 0.1}] [expr {$px + 0.1}] [expr {$py + 0.1}]
                rect metal2 [expr {$px - 0.15}] [expr {$py - 0.15}] [expr {$px + 0.15}] [expr {$py + 0.15}]
            } elseif {[dict exists $info stack] || [dict get $info kind] eq "cell"} {
                via 1 $px $py
            }
            # A terminal dropped to the tie leaves its contact's metal2 pad alone, so the
            # pad is lengthened to the minimum area.
            if {$net eq $tie_net && $pin in {D S W E R2}} {
                rect metal1 [expr {$px - 0.13}] $py [expr {$px + 0.13}] $tie_y
                rect metal2 [expr {$px - 0.1}] $py [expr {$px + 0.1}] [expr {$py - 0.75}]
                continue
            }
            # The contacts of fingers narrower than 0.4 um fall short of the metal1 minimum
            # area, so their metal1 is lengthened downwards, away from the gate contact.
            # Tied terminals have their strip to the tie instead.
            if {$pin in {D S} && [dict get $info kind] in {nmos pmos} && [dict get $info w] < 0.4} {
                rect metal1 [expr {$px - 0.09}] [expr {$py - 0.45}] [expr {$px + 0.09}] [expr {$py + 0.1}]
            }
            if {![dict exists $net_level $side $net]} {
                error "row $name: net $net has no $side level"
            }
            set ly [dict get $net_level $side $net]
            stub $px $py $ly
            via 2 $px $ly
            lappend pins($side,$name,$net) $px
        }
        incr index
    }
    lappend rows [list $name $net_level $x]
}

# A string of equal rppd segments in series, wound from one end to the other:
# consecutive segments of one resistor are bridged alternately at their upper and
# lower heads. Returns the row's elements; bridge nets go into bridge(NAME,side).
proc resistor_row {sequence terminals} {
    global bridge
    set elements {}
    set seen [dict create]
    foreach device $sequence {
        if {[string match "dummy:*" $device]} {
            set of [string range $device 6 end]
            lappend elements [list [part_of $of] {} [dict create R1 vss R2 vss]]
            continue
        }
        dict incr seen $device
        set k [expr {[dict get $seen $device] - 1}]
        set count [lindex $::size($device) 3]
        lassign [dict get $terminals $device] first last
        # Even segments are entered at the lower head, odd ones at the upper.
        set lower [expr {$k == 0 ? $first : "$device.[expr {$k - 1}]"}]
        set upper "$device.$k"
        if {$k % 2 == 1} {
            set upper "$device.[expr {$k - 1}]"
            set lower "$device.$k"
        }
        if {$k == $count - 1} {
            if {$k % 2 == 0} { set upper $last } else { set lower $last }
        }
        if {$k > 0 && $k % 2 == 1} {
            lappend bridge($device,north) "$device.[expr {$k - 1}]"
        } elseif {$k > 0} {
            lappend bridge($device,south) "$device.[expr {$k - 1}]"
        }
        lappend elements [list [part_of $device] $device.s$k [dict create R1 $upper R2 $lower]]
    }
    return $elements
}

# TRUNKS
# The left channel, left to right: switching lines, then static lines, with every signal
# node between two static ones, nearest the rows. The trim DAC's unit nodes follow the
# summing nodes through their switches, so they get a channel of their own on the right of
# the array, where their tracks are short, at three times the pitch.
set trunk_order {
    chopp chopn chop vss cn len16p cp len16n len16
    trim4 trim3 trim2 trim1 trim0 ib it pm pc du
    inn pb inp gl dn cm dp vdd tn t4n tp t4p fn t3n fp t3p
    sn t2n sp t2p qb t1n qa t1p outn t0n outp t0p
}
set right_order {u0 u1 u2 u3 u4}
set index 0
foreach net $trunk_order {
    set trunk_x($net) [expr {0.5 + $index * $track}]
    incr index
}
set x0 [expr {0.5 + $index * $track + 1.5}]

# KIT INVERTERS
set elements {}
foreach {instance input output} {
    XILEN1 len16 len16n  XILEN2 len16n len16p  XICH1 chop chopn  XICH2 chopn chopp
    XIT0A trim0 t0n  XIT0B t0n t0p  XIT1A trim1 t1n  XIT1B t1n t1p  XIT2A trim2 t2n  XIT2B t2n t2p
    XIT3A trim3 t3n  XIT3B t3n t3p  XIT4A trim4 t4n  XIT4B t4n t4p
} {
    set nets [dict create A $input Y $output]
    if {$elements eq {}} { dict set nets VDD vdd; dict set nets VSS vss }
    lappend elements [list inv $instance $nets]
}
row inverters $elements \
    {len16n len16p chopn chopp t0n t0p t1n t1p t2n t2p t3n t3p t4n t4p} \
    {len16 chop trim0 trim1 trim2 trim3 trim4 len16n chopn t0n t1n t2n t3n t4n}

# CASCODE BIAS RESISTORS
set elements [resistor_row [list dummy:XRC1 {*}[abba XRC1 20 XRC2 20] dummy:XRC1] {XRC1 {pb pm} XRC2 {pm pc}}]
row bias_resistors $elements \
    [list $bridge(XRC1,north) $bridge(XRC2,north) vss] \
    [list $bridge(XRC1,south) $bridge(XRC2,south) pb pm pc]

# DEGENERATION
# The 16-point string takes both ends, the two halves of the split tail the middle.
set sequence [list dummy:XRD2 {*}[lrepeat 4 XRD2] XRD1 XRD3 XRD3 XRD1 {*}[lrepeat 4 XRD2] dummy:XRD2]
set elements [resistor_row $sequence {XRD1 {tp dp} XRD3 {dn tn} XRD2 {dp dn}}]
row degeneration $elements \
    [list $bridge(XRD2,north) $bridge(XRD1,north) $bridge(XRD3,north) vss] \
    [list $bridge(XRD2,south) tp tn dp dn]

# TAILS AND BIAS
set elements [list [dummy XMT1 vss] [list [part_of XMB1] XMB1.0 {D pc G ib S vss}]]
for {set i 0} {$i < 5} {incr i} { lappend elements [list [part_of XMB0] XMB0.$i {D ib G ib S vss}] }
set taken(XMT1) 0
set taken(XMT2) 0
foreach device [abba XMT1 9 XMT2 9] {
    set drain [expr {$device eq "XMT1" ? "tp" : "tn"}]
    lappend elements [list [part_of $device] $device.$taken($device) [dict create D $drain G ib S vss]]
    incr taken($device)
}
for {set i 5} {$i < 10} {incr i} { lappend elements [list [part_of XMB0] XMB0.$i {D ib G ib S vss}] }
lappend elements [list [part_of XMB1] XMB1.1 {D pc G ib S vss}] [dummy XMT1 vss]
row tails $elements {ib} {ib pc tp {} tn}

# TRANSCONDUCTOR
row input [list [dummy XM1 vss] \
    [list [part_of XM1] XM1 {D fp G inp S tp}] \
    [list [part_of XM2] XM2 {D fn G inn S tn}] \
    [dummy XM1 vss]] {inp {} inn} {fp {} fn tp {} tn}

# FOLD SOURCES
# The cascode-bias diode takes the middle of the row.
set elements [list [dummy XMF1 vdd]]
set taken(XMF1) 0
set taken(XMF2) 0
set taken(XMP0) 0
set order [linsert [abba XMF1 17 XMF2 17] 17 XMP0 XMP0]
foreach device $order {
    set drain [dict get {XMF1 fp XMF2 fn XMP0 pb} $device]
    lappend elements [list [part_of $device] $device.$taken($device) [dict create D $drain G pb S vdd]]
    incr taken($device)
}
lappend elements [dummy XMF1 vdd]
row fold $elements {pb} {fp {} fn pb}

# FOLD CASCODES
# Bulk on source: each group sits in a well of its own, A A | B B B B | A A.
set gap {gap {} {} 3.6}
set cascode [part_of XMK1]
set elements [list [dummy XMK1 fp] \
    [list $cascode XMK1.0 {D sp G pc S fp}] [list $cascode XMK1.1 {D sp G pc S fp}] \
    $gap \
    [list $cascode XMK2.0 {D sn G pc S fn}] [list $cascode XMK2.1 {D sn G pc S fn}] \
    [list $cascode XMK2.2 {D sn G pc S fn}] [list $cascode XMK2.3 {D sn G pc S fn}] \
    $gap \
    [list $cascode XMK1.2 {D sp G pc S fp}] [list $cascode XMK1.3 {D sp G pc S fp}] \
    [dummy XMK1 fp]]
row cascodes $elements {pc} {fn {} fp sp {} sn} {{0 2 fp} {4 7 fn} {9 11 fp}}

# SINKS
set elements [list [dummy XMS1 vss]]
set taken(XMS1) 0
set taken(XMS2) 0
foreach device [abba XMS1 16 XMS2 16] {
    set drain [expr {$device eq "XMS1" ? "sp" : "sn"}]
    lappend elements [list [part_of $device] $device.$taken($device) [dict create D $drain G ib S vss]]
    incr taken($device)
}
lappend elements [dummy XMS1 vss]
row sinks $elements {ib} {sp {} sn}

# QUAD AND DEGENERATION SWITCH
# Each pair of the quad is centred on the row: Q1 Q3 Q4 Q2.
row quad [list [dummy XQ1 vss] \
    [list [part_of XQ1] XQ1 {D qa G cp S sp}] \
    [list [part_of XQ3] XQ3 {D qb G cp S sn}] \
    [list [part_of XQ4] XQ4 {D qa G cn S sn}] \
    [list [part_of XQ2] XQ2 {D qb G cn S sp}] \
    [dummy XQ1 vss] \
    [list [part_of XMLEN] XMLEN {D dp G len16n S dn}] \
    [dummy XMLEN vss]] {cp len16n cn} {qa {} qb sp {} sn dp {} dn}

# LOADS
set elements [list [dummy XML1 vdd]]
set taken(XML1) 0
set taken(XML2) 0
foreach device [abba XML1 7 XML2 7] {
    set drain [expr {$device eq "XML1" ? "qa" : "qb"}]
    lappend elements [list [part_of $device] $device.$taken($device) [dict create D $drain G gl S vdd]]
    incr taken($device)
}
lappend elements [dummy XML1 vdd]
row loads $elements {gl} {qa {} qb}

# CHOP SWAP
row swap_n [list [dummy XSW1 vss] \
    [list [part_of XSW1] XSW1 {D qa G chopn S outp}] \
    [list [part_of XSW5] XSW5 {D qa G chopp S outn}] \
    [list [part_of XSW7] XSW7 {D qb G chopp S outp}] \
    [list [part_of XSW3] XSW3 {D qb G chopn S outn}] \
    [dummy XSW1 vss] \
    [list [part_of XMCS1] XMCS1 {D pm G len16n S pc}] \
    [dummy XMCS1 vss]] {chopn chopp len16n} {qa {} qb outp {} outn pm pc}
row swap_p [list [dummy XSW2 vdd] \
    [list [part_of XSW2] XSW2 {D qa G chopp S outp}] \
    [list [part_of XSW6] XSW6 {D qa G chopn S outn}] \
    [list [part_of XSW8] XSW8 {D qb G chopn S outp}] \
    [list [part_of XSW4] XSW4 {D qb G chopp S outn}] \
    [dummy XSW2 vdd] \
    [list [part_of XMCS2] XMCS2 {D pm G len16p S pc}] \
    [dummy XMCS2 vdd]] {chopp chopn len16p} {qa {} qb outp {} outn pm pc}

# COMMON-MODE SENSE RESISTORS
set elements [resistor_row [list dummy:XRS1 {*}[abba XRS1 20 XRS2 20] dummy:XRS1] {XRS1 {outp cm} XRS2 {outn cm}}]
row sense_resistors $elements \
    [list $bridge(XRS1,north) $bridge(XRS2,north) vss] \
    [list $bridge(XRS1,south) $bridge(XRS2,south) outp cm outn]

# TRIM DAC ARRAY
# u0 takes the centre slot. Every other group gets pairs of slots mirrored through the
# centre, dealt out nearest first in proportion to its size, so that each group spreads
# over the whole array with its centroid on the centre. Slots left over at the corners
# and a full ring around the array hold dummies.
set reference [lindex $size(XMDU) 3]
if {$reference % 2} { error "the DAC reference needs an even finger count" }
set active [expr {31 + $reference}]
set side 3
while {$side * $side < $active} { incr side 2 }
set centre [expr {($side - 1) / 2}]

set half {}
for {set r 0} {$r < $side} {incr r} {
    for {set c 0} {$c < $side} {incr c} {
        if {$r * $side + $c >= $centre * $side + $centre} break
        lappend half [list [expr {($r - $centre) ** 2 + ($c - $centre) ** 2}] $r $c]
    }
}
set half [lsort -integer -index 0 $half]
set need [dict create u4 8 du [expr {$reference / 2}] u3 4 u2 2 u1 1]
set pairs [expr {15 + $reference / 2}]
set given [dict create u4 0 du 0 u3 0 u2 0 u1 0]
set slot($centre,$centre) u0
for {set k 0} {$k < [llength $half]} {incr k} {
    lassign [lindex $half $k] distance r c
    set group dummy
    if {$k < $pairs} {
        set best -1e9
        dict for {name count} $need {
            set lag [expr {$count * ($k + 1.0) / $pairs - [dict get $given $name]}]
            if {[dict get $given $name] < $count && $lag > $best + 1e-9} {
                set best $lag
                set group $name
            }
        }
        dict incr given $group
    }
    set slot($r,$c) $group
    set slot([expr {$side - 1 - $r}],[expr {$side - 1 - $c}]) $group
}
set unit [part_of XMU]
set diode [part_of XMDU]
set dac_pitch [expr {max([dict get $part($unit) pitch], [dict get $part($diode) pitch])}]

# TRIM DAC STEERING
# The switches sit under the right-hand end of the array, next to the unit trunks.
set steering_width [expr {12 * [dict get $part([part_of XSN]) pitch]}]
set elements [list [list gap {} {} [expr {($side + 2) * $dac_pitch - $steering_width}]] [dummy XSN vdd]]
for {set bit 0} {$bit < 5} {incr bit} {
    lappend elements [list [part_of XSN] XSN$bit [dict create D u$bit G t${bit}n S outn]]
    lappend elements [list [part_of XSP] XSP$bit [dict create D u$bit G t${bit}p S outp]]
}
lappend elements [dummy XSN vdd]
row steering $elements {t0n t0p t1n t1p t2n t2p t3n t3p t4n t4p} {outp {} outn u0 u1 u2 u3 u4}

# TRIM DAC ROWS
set ring [lrepeat [expr {$side + 2}] [list $unit {} {D vdd G vdd S vdd} $dac_pitch]]
set dac_south {u4 {} du {} u3 {} u2 {} u1 {} u0}
set counter [dict create]
row dac_ring_0 $ring {du} $dac_south
for {set r 0} {$r < $side} {incr r} {
    set elements [list [list $unit {} {D vdd G vdd S vdd} $dac_pitch]]
    for {set c 0} {$c < $side} {incr c} {
        set group $slot($r,$c)
        dict incr counter $group
        set n [expr {[dict get $counter $group] - 1}]
        switch -glob $group {
            dummy { lappend elements [list $unit {} {D vdd G vdd S vdd} $dac_pitch] }
            du    { lappend elements [list $diode XMDU.$n {D du G du S vdd} $dac_pitch] }
            u*    { lappend elements [list $unit XMU[string index $group 1].$n [dict create D $group G du S vdd] $dac_pitch] }
        }
    }
    lappend elements [list $unit {} {D vdd G vdd S vdd} $dac_pitch]
    row dac_$r $elements {du} $dac_south
}
row dac_ring_1 $ring {du} $dac_south
puts "trim DAC array, $side x $side inside a ring of dummies:"
for {set r [expr {$side - 1}]} {$r >= 0} {incr r -1} {
    set line ""
    for {set c 0} {$c < $side} {incr c} { append line [format " %-5s" $slot($r,$c)] }
    puts $line
}

# TRIM DAC REFERENCE STACK
row reference [list [dummy XMB0 vss] \
    [list [part_of XMDI] XMDI {D it G it S vss}] \
    [list [stack_part nmos 1.0 1.0 5] XMD {W vss E du G it}] \
    [dummy XMB0 vss]] {it} {du it}

# RIGHT CHANNEL
set right 0
foreach entry $rows { set right [expr {max($right, [lindex $entry 2])}] }
set index 0
foreach net $right_order {
    set trunk_x($net) [expr {$right + 1.5 + $index * 3 * $track}]
    incr index
}

# TRACKS
foreach entry $rows {
    lassign $entry name net_level
    dict for {side levels} $net_level {
        dict for {net y} $levels {
            if {![info exists pins($side,$name,$net)]} continue
            set xs $pins($side,$name,$net)
            set left [tcl::mathfunc::min {*}$xs]
            set right [tcl::mathfunc::max {*}$xs]
            # Bridges between resistor segments (NAME.k) stay within their level.
            if {[string first . $net] < 0} {
                if {![info exists trunk_x($net)]} { error "net $net has no trunk" }
                set left [expr {min($left, $trunk_x($net))}]
                set right [expr {max($right, $trunk_x($net))}]
                via 3 $trunk_x($net) $y
                lappend trunk_y($net) $y
            }
            rect metal3 [expr {$left - 0.15}] [expr {$y - 0.15}] [expr {$right + 0.15}] [expr {$y + 0.15}]
        }
    }
}

# Ties and rails run on metal1 to the trunk and climb to metal4 there. The pads of the
# stack are lengthened to the minimum metal2 and metal3 area.
foreach net [array names ties_of] {
    foreach tie $ties_of($net) {
        lassign $tie y right
        rect metal1 [expr {$trunk_x($net) - 0.15}] [expr {$y - 0.08}] $right [expr {$y + 0.08}]
        via 1 $trunk_x($net) $y
        via 2 $trunk_x($net) $y
        via 3 $trunk_x($net) $y
        rect metal2 [expr {$trunk_x($net) - 0.15}] [expr {$y - 0.25}] [expr {$trunk_x($net) + 0.15}] [expr {$y + 0.25}]
        rect metal3 [expr {$trunk_x($net) - 0.15}] [expr {$y - 0.25}] [expr {$trunk_x($net) + 0.15}] [expr {$y + 0.25}]
        lappend trunk_y($net) $y
    }
}

# TRUNKS AND PORTS
set number 0
foreach net [concat $trunk_order $right_order] {
    if {![info exists trunk_y($net)]} {
        if {$net in $ports} { error "port $net is not connected" }
        continue
    }
    set low [tcl::mathfunc::min {*}$trunk_y($net)]
    set high [expr {[tcl::mathfunc::max {*}$trunk_y($net)] + 1.0}]
    set x $trunk_x($net)
    rect metal4 [expr {$x - 0.15}] [expr {$low - 0.15}] [expr {$x + 0.15}] $high
}
foreach net $ports {
    incr number
    set x $trunk_x($net)
    set high [expr {[tcl::mathfunc::max {*}$trunk_y($net)] + 1.0}]
    box values [snap [expr {$x - 0.15}]] [snap [expr {$high - 0.3}]] [snap [expr {$x + 0.15}]] [snap $high]
    label $net c metal4
    select area label
    port make $number
}

# OUTPUT
select top cell
puts "lufdex_mult_cell: [box width] x [box height] um"
gds write build/layout/lufdex_mult_cell_magic.gds
quit -noprompt
