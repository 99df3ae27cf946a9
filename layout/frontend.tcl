# ============================================================================
# frontend.tcl            front end layout, drawn from its schematic
# ============================================================================

# Devices, sizes and connections come from circuits/frontend.spice and the
# files it includes. Every subcircuit is drawn once as a block of its own,
# children first, and the floorplan only says where each instance goes. A
# block stacks rows of devices and child blocks between wiring channels. Each
# terminal drops a metal3 pin into a channel beside its row, each net has a
# metal2 track in that channel, and nets that span channels cross the rows
# on metal3 feedthroughs. The pins of a block's ports, its supplies among
# them, run straight through its outer channel to the track of the level
# above. In the top cell the supplies meet on metal3 risers at the right.

set root  [file normalize [file join [file dirname [info script]] ..]]
set build [file join $root build layout]
file mkdir $build
cd $build
foreach stale [glob -nocomplain *.mag *.ext *.gds] {file delete $stale}

drc off
snap internal

# ----------------------------------------------------------------------------
# Wiring rules, internal units (200 per um)
# ----------------------------------------------------------------------------

array set rule {
    pin_w        60
    pin_out      60
    track_w      28
    track_pitch  140
    supply_w     160
    riser_gap    100
    device_gap   280
    cap_gap      340
    cap_clear    300
    feed_pitch   160
    rail_out     160
    join_room    500
    merge        200
    gap          600
    band_gap     100
    margin       200
    in_w         80
    spare_count  8
}

set supplies {VSS VDD VB}

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

# Rows of each subcircuit (the first glob pattern that matches its name)
# from the bottom up, with a wiring channel between two rows and at both
# ends. A row gives the side its pins take when both channels would do (with
# a !, every pin but those on metal4), which child blocks face; the side of
# its gate contacts (top/bottom puts the gates at the top and the devices at
# the bottom of the row); the kind of part it takes (with the body for pmos
# and resistors); and instance patterns, glob style. NAME:N splits a device
# into N equal parts, NAME:N:K places the next K of them, and dummy:NAME
# adds a shorted copy of one of NAME's parts. A channel line puts the nets
# it names on metal4; at the edge of a block they are left open for the
# level above to join. A block's ports leave at the top, or at the bottom
# when its first line is the channel named ports. Instances that no row
# names fill rows of their own above the others.
set floorplan {
    frontend {
        row     amp     up    top     *         {XOTA}
        channel in_ch   -     -       -         {IN}
        row     near    up    top/bottom *      {XCF XSD XSW XSM}
        row     far     down  bottom  *         {XDRV XDRV/XGW XDRV/XSHD XPMP}
    }
    ota {
        row     ota_cap down  top     cap       {XC*}
        row     ota_res down  top     *         {XRPA XRPB XRBP XRBNC}
        row     ota_p   down  top     pmos:VDD  {XPA XPCA XPCB XPB XPBP XPBNC XPBPC}
        row     ota_n   down  top     *         {XNKA XNCA XNA XNB XNCB XNKB XRA XRB XNT XNIFE XNBP
                                                 XNBPC XNBNC}
        row     pair    down! top     nmos      {dummy:XNIN XNIN:2 XNREF:2 dummy:XNIN}
        channel ports   -     -       -         {INN}
    }
    vb_pump {
        channel ports   -     -       -         {}
        row     phase   down  top     *         {XK1N XK2N XK4N XK3N XK1P XK2P XK4P XK3P}
        row     pump    up    top     cap       {XCP1 XCP2}
        row     pass    down  top     *         {XNA XNB XDC XTA XTB XCL}
        row     bias    up    top     *         {XBN XGN1 XGN2 XVN XBP XGP XVP}
        row     store   down  top     cap       {XCRES XCG XCV}
    }
    vb_shift {
        channel ports   -     -       -         {}
        row     restore down  top     *         {XCG XNCG XRG XRGB XNCGB XCGB}
        row     invert  down  top     *         {XINN XDLN XNSG XNSGB XINP XDLP}
    }
    vb_gate {
        channel ports   -     -       -         {}
        row     drive   down  bottom  *         {XND XNC XSH XPU XPC}
    }
    reset_driver {
        row     bias    down  top     *         {XNRB XNRBC XNIH XNIL XNVT XNVP XNVN XNVC XMRH XMRL:2
                                                 XPVM XPVO XPRB XPIH XPIL XPHR XPLR XCVR XCHG XCLG}
        row     clock   up    top     *         {XI1N XI2N XS1N XS1I XI3N XS3N XS3I XI6N
                                                 XI1P XI2P XS1P XI3P XS3P XI6P XCS1 XCS3}
        row     late    up    top     *         {XS2N XS2I XSTN XL1N XL5N XL6N XL2N XL3N XL4N
                                                 XS2P XSTP XL1P XL5P XL6P XL2P XL3P XL4P XCS2}
        row     pulse   up    top     *         {XWAN XWBN XPAN XPBN XPCN XK1N XK2N XKAN XKBN XDAN XDBN
                                                 XWAP XWBP XPAP XPBP XPCP XK1P XK2P XKAP XKBP XDAP XDBP}
        row     shift   up    bottom  *         {XSKP XSLK XSDC XSHS XCSV XMKP XMLK XSH XDLK XSHD}
        row     out     up    bottom  *         {XGW XMFC XMFE XMRC XMRE XMRF XMRI XMFD XMPS XCRMP
                                                 XMPU XDPC XDPD XDPU XDPK}
    }
}

# subcircuits whose parts go into the parent's rows
set inline {}

# Order of the input pair halves along a row named pair (A first pattern).
# The gap in the middle lets the amplifier's other ports cross the row.
set centroid {A B | B A}

# ----------------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------------

proc read_spice {file} {
    global subckt
    set dir [file dirname $file]
    set handle [open $file]
    set lines [split [read $handle] \n]
    close $handle
    set current ""
    foreach line $lines {
        regsub {\$.*} $line {} line
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            if {$current ne ""} {
                lset subckt($current,body) end [concat [lindex $subckt($current,body) end] \
                    [regexp -all -inline {\S+} [string range $line 1 end]]]
            }
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set key [string tolower [lindex $words 0]]
        if {$key eq ".include"} {
            read_spice [file join $dir [string trim [lindex $words 1] {"'}]]
        } elseif {$key eq ".subckt"} {
            set current [lindex $words 1]
            set subckt($current,ports) [lrange $words 2 end]
            set subckt($current,body) {}
        } elseif {$key eq ".ends"} {
            set current ""
        } elseif {$current ne "" && [string match -nocase x* $key]} {
            lappend subckt($current,body) $words
        }
    }
}

# Instances of a subcircuit: name -> model, nets and parameters. An inline
# subcircuit is replaced by its own instances, named INST/NAME, so that its
# parts are placed in the parent's rows.
proc instances {name} {
    global subckt inline
    set result {}
    foreach words $subckt($name,body) {
        set nodes {}
        set params {}
        foreach word [lrange $words 1 end] {
            if {[string first = $word] > 0} {
                lassign [split $word =] key value
                dict set params [string tolower $key] $value
            } else {
                lappend nodes $word
            }
        }
        set inst [lindex $words 0]
        set model [lindex $nodes end]
        set nets [lrange $nodes 0 end-1]
        if {$model ni $inline} {
            dict set result $inst [dict create model $model nets $nets params $params]
            continue
        }
        set map {}
        foreach port $subckt($model,ports) net $nets {dict set map $port $net}
        dict for {child device} [instances $model] {
            dict set device nets [lmap net [dict get $device nets] {
                expr {[dict exists $map $net] ? [dict get $map $net] : "$inst/$net"}
            }]
            dict set result $inst/$child $device
        }
    }
    return $result
}

# subcircuits below and including name, children first
proc block_order {name} {
    set result {}
    dict for {inst device} [instances $name] {
        set model [dict get $device model]
        if {![info exists ::subckt($model,ports)]} continue
        foreach child [block_order $model] {
            if {$child ni $result} {lappend result $child}
        }
    }
    lappend result $name
}

proc block_cell {name} {expr {$name eq "frontend" ? $name : "frontend_$name"}}

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

set dry 0

proc paint_box {layer x1 y1 x2 y2} {
    if {$::dry} return
    box values [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] \
        [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]
    paint $layer
}

# contact cut area with its metal below and above, centred on x y
proc via {kind x y} {
    switch $kind {
        1  {set c 26; set below {m1 26 36}; set above {m2 26 36}}
        1h {set c 26; set below {m1 36 26}; set above {m2 36 26}}
        2  {set c 28; set below {m2 28 38}; set above {m3 38 33}}
        3  {set c 32; set below {m3 42 32}; set above {m4 33 33}}
    }
    foreach metal [list $below $above] {
        lassign $metal layer hx hy
        paint_box $layer [expr {$x-$hx}] [expr {$y-$hy}] [expr {$x+$hx}] [expr {$y+$hy}]
    }
    paint_box via[string index $kind 0] [expr {$x-$c}] [expr {$y-$c}] [expr {$x+$c}] [expr {$y+$c}]
}

proc stack {x y a b} {
    for {set m $a} {$m < $b} {incr m} {via $m $x $y}
}

proc hwire {layer x1 x2 y w} {
    paint_box $layer $x1 [expr {$y-$w/2}] $x2 [expr {$y+$w/2}]
}

proc vwire {layer x y1 y2 w} {
    paint_box $layer [expr {$x-$w/2}] $y1 [expr {$x+$w/2}] $y2
}

proc shift {r dx dy} {
    lassign $r a b c d
    return [list [expr {$a+$dx}] [expr {$b+$dy}] [expr {$c+$dx}] [expr {$d+$dy}]]
}

# ----------------------------------------------------------------------------
# Generated cells and their geometry
# ----------------------------------------------------------------------------

proc bbox_union {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $rects {
        lassign $r a b c d
        set x1 [expr {min($x1,$a)}]; set y1 [expr {min($y1,$b)}]
        set x2 [expr {max($x2,$c)}]; set y2 [expr {max($y2,$d)}]
    }
    return [list [expr {int($x1)}] [expr {int($y1)}] [expr {int($x2)}] [expr {int($y2)}]]
}

# Joins touching rectangles into regions and returns their bounding boxes.
proc regions {rects} {
    set n [llength $rects]
    for {set i 0} {$i < $n} {incr i} {set parent($i) $i}
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $rects $i] a1 b1 c1 d1
        for {set j [expr {$i+1}]} {$j < $n} {incr j} {
            lassign [lindex $rects $j] a2 b2 c2 d2
            if {$a1 <= $c2 && $a2 <= $c1 && $b1 <= $d2 && $b2 <= $d1} {
                set p $i; while {$parent($p) != $p} {set p $parent($p)}
                set q $j; while {$parent($q) != $q} {set q $parent($q)}
                set parent($p) $q
            }
        }
    }
    set groups {}
    for {set i 0} {$i < $n} {incr i} {
        set p $i; while {$parent($p) != $p} {set p $parent($p)}
        dict lappend groups $p [lindex $rects $i]
    }
    set boxes {}
    dict for {p members} $groups {lappend boxes [bbox_union $members]}
    return $boxes
}

proc read_mag {file} {
    set handle [open $file]
    set layer ""
    set layers {}
    while {[gets $handle line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            dict lappend layers $layer [list $a $b $c $d]
        }
        if {[regexp {^string FIXED_BBOX (.*)} $line -> fixed]} {dict set layers FIXED $fixed}
    }
    close $handle
    return $layers
}

proc layer_rects {layers names} {
    set rects {}
    foreach name $names {
        if {[dict exists $layers $name]} {lappend rects {*}[dict get $layers $name]}
    }
    return $rects
}

# Reads a generated cell back and finds its terminals, in cell coordinates.
proc device_geometry {kind file} {
    set layers [read_mag $file]
    set g [dict create fixed [dict get $layers FIXED]]
    set all {}
    dict for {name rects} $layers {
        if {$name ni {FIXED checkpaint}} {lappend all {*}$rects}
    }
    dict set g bbox [bbox_union $all]
    set metal1 [regions [layer_rects $layers {metal1 viali}]]
    if {$kind eq "cap"} {
        lassign [bbox_union [layer_rects $layers mimcapcontact]] cx1 cy1 cx2 cy2
        foreach r [regions [layer_rects $layers {metal4 mimcapcontact via3}]] {
            lassign $r a b c d
            if {$a <= $cx1 && $c >= $cx2 && $b <= $cy1 && $d >= $cy2} {
                dict set g top $r
            } else {
                dict set g bottom $r
            }
        }
        dict set g ring [bbox_union [layer_rects $layers {metal3}]]
        return $g
    }
    dict set g ring [bbox_union [layer_rects $layers {locali}]]
    lassign [dict get $g ring] rx1 ry1 rx2 ry2

    # the ring's contacted side, wide and low, at its top or bottom
    set inner {}
    foreach r $metal1 {
        lassign $r a b c d
        if {$c - $a > ($rx2 - $rx1)/2 && $d - $b < 100 && ($b > $ry2 - 80 || $d < $ry1 + 80)} {
            dict set g rail $r
        } else {
            lappend inner $r
        }
    }
    set metal1 $inner
    if {$kind eq "res"} {
        dict set g ends [lsort -integer -index 1 $metal1]
        return $g
    }
    lassign [bbox_union [layer_rects $layers {ndiff pdiff ndiffc pdiffc}]] dx1 dy1 dx2 dy2
    set strips {}; set top {}; set bottom {}
    foreach r $metal1 {
        lassign $r a b c d
        set ym [expr {($b+$d)/2}]
        if {$ym > $dy1 && $ym < $dy2} {
            lappend strips $r
        } elseif {$ym >= $dy2} {
            lappend top $r
        } else {
            lappend bottom $r
        }
    }
    dict set g strips [lsort -integer -index 0 $strips]
    dict set g top [lsort -integer -index 0 $top]
    dict set g bottom [lsort -integer -index 0 $bottom]
    return $g
}

# ----------------------------------------------------------------------------
# Parts
# ----------------------------------------------------------------------------

proc kind_of {model} {
    if {[info exists ::subckt($model,ports)]} {return block}
    if {[string match *cap_mim* $model]} {return cap}
    if {[string match *res_* $model]} {return res}
    if {[string match *pfet* $model]} {return pmos}
    if {[string match *nfet* $model]} {return nmos}
    error "$model is neither a subcircuit nor a device the layout knows"
}

proc group_of {device} {
    set kind [kind_of [dict get $device model]]
    if {$kind in {pmos res}} {append kind :[lindex [dict get $device nets] end]}
    return $kind
}

# Splits an instance into parts: a child block, or generated devices with
# their generator parameters and nets.
proc make_part {name device count dummy place} {
    global parts part_order blocks subckt
    lassign [split $place /] gates align
    if {$align eq ""} {set align $gates}
    set model [dict get $device model]
    set nets [dict get $device nets]
    set params [dict get $device params]
    set kind [kind_of $model]
    set generator sky130::$model
    switch $kind {
        block {
            set map {}
            foreach port $subckt($model,ports) net $nets {dict set map $port $net}
            dict set parts $name [dict create kind block model $model nets $nets gates $gates \
                map $map geometry [dict get $blocks $model]]
            lappend part_order $name
            return
        }
        cap {
            # the generator's limits are 2 to 30 um a side
            set gen [list w [dict get $params w] l [dict get $params l] wmin 1 lmin 1 wmax 40 lmax 40]
        }
        res {
            set w [dict get $params w]
            set suffix [string map {. p} [format %.2f $w]]
            set generator sky130::${model}_$suffix
            set gen [list w $w l [dict get $params l] guard 1]
            lappend gen [expr {$gates eq "top" ? "viagt" : "viagb"}] 100
            if {[lindex $nets 2] ne "VSS"} {lappend gen n_guard 1}
        }
        default {
            set nf [expr {[dict exists $params nf] ? [dict get $params nf] : 1}]
            set m [expr {[dict exists $params m] ? [dict get $params m] : 1}]
            set fingers [expr {$nf*$m}]
            set width [expr {[dict get $params w]*$m/double($fingers)}]
            set l [dict get $params l]
            if {$fingers % $count} {error "$name: $fingers fingers in $count parts"}
            set nf [expr {$fingers/$count}]
            set gen [list w [format %.3f $width] l $l nf $nf guard 1]
            if {$gates eq "top"} {
                lappend gen viagt 100
                if {$nf == 1 || $l >= 0.26} {lappend gen topc 1 botc 0}
            } else {
                lappend gen viagb 100
                if {$nf == 1 || $l >= 0.26} {lappend gen topc 0 botc 1}
            }
            if {$dummy} {set nets [lrepeat 4 [lindex $nets 3]]}
        }
    }
    dict set parts $name [dict create kind $kind generator $generator gen $gen nets $nets gates $gates \
        align $align]
    lappend part_order $name
}

# A child block faces the side of its row: its ports leave toward that
# channel, so it is drawn upside down when they leave the other way.
proc face {name side} {
    global parts
    set part [dict get $parts $name]
    if {[dict get $part kind] ne "block"} return
    set g [dict get $part geometry]
    set flip [expr {[dict get $g edge] ne $side}]
    if {$flip} {
        set height [lindex [dict get $g ring] 3]
        dict set g pins [lmap pin [dict get $g pins] {
            lassign $pin port x y from edge
            list $port $x [expr {$height - $y}] $from [expr {$edge eq "up" ? "down" : "up"}]
        }]
        dict set g edge $side
    }
    dict set parts $name geometry $g
    dict set parts $name flip $flip
}

# use names are global in Magic, so they carry the block's name
proc cell_name {name} {string map {/ _ : _} $::block/$name}

proc expand_pattern {pattern filter gates} {
    global devices placed parts parts_taken
    if {[regexp {^dummy:(.*)} $pattern -> base]} {
        set index 0
        while {[dict exists $parts dummy$index/$base]} {incr index}
        set name dummy$index/$base
        make_part $name [dict get $devices $base] [dummy_split $base] 1 $gates
        return [list $name]
    }
    set count 1
    set take ""
    regexp {^([^:]*):(\d+)(?::(\d+))?$} $pattern -> pattern count take
    if {$take eq ""} {set take $count}
    set names {}
    foreach name [lsort [dict keys $devices]] {
        set device [dict get $devices $name]
        if {![string match $pattern $name] || $name in $placed} continue
        if {![string match $filter [group_of $device]]} continue
        if {$count == 1} {
            lappend placed $name
            make_part $name $device 1 0 $gates
            lappend names $name
            continue
        }
        set first [expr {[dict exists $parts_taken $name] ? [dict get $parts_taken $name] : 0}]
        set last [expr {min($first + $take, $count)}]
        for {set i $first} {$i < $last} {incr i} {
            make_part $name:$i $device $count 0 $gates
            lappend names $name:$i
        }
        dict set parts_taken $name $last
        if {$last == $count} {lappend placed $name}
    }
    return $names
}

proc dummy_split {base} {
    global plan
    foreach {type name side gates filter patterns} $plan {
        foreach pattern $patterns {
            if {[regexp {^([^:]*):(\d+)} $pattern -> device count] && $device eq $base} {return $count}
        }
    }
    return 1
}

# ----------------------------------------------------------------------------
# Bands of a block
# ----------------------------------------------------------------------------

proc plan_bands {name} {
    global floorplan plan devices parts part_order placed parts_taken bands centroid rule
    set devices [instances $name]
    set plan {}
    dict for {pattern rows} $floorplan {
        if {[string match $pattern $name]} {set plan $rows; break}
    }
    set parts {}
    set part_order {}
    set placed {}
    set parts_taken {}

    set stack {}
    foreach {type band side gates filter patterns} $plan {
        if {$type eq "channel"} {
            lappend stack [dict create type channel name $band bar $patterns]
            continue
        }
        set members {}
        foreach pattern $patterns {lappend members {*}[expand_pattern $pattern $filter $gates]}
        if {$band eq "pair"} {
            set first [lindex [split [lindex $patterns 1] :] 0]
            set a [lsearch -all -inline $members $first:*]
            set b [lsearch -all -inline -not $members $first:*]
            set order [list [lindex $b 0]]
            set b [lrange $b 1 end-1]
            foreach half $centroid {
                switch $half {
                    A {set a [lassign $a next]}
                    B {set b [lassign $b next]}
                    | {
                        set next gap
                        dict set parts gap [dict create kind gap nets {} gates top align top \
                            geometry [dict create ring [list 0 0 $rule(gap) 0] bbox [list 0 0 $rule(gap) 0]]]
                    }
                }
                lappend order $next
            }
            set members [lappend order [lindex $members end]]
        }
        if {![llength $members]} continue
        foreach member $members {face $member [string trim $side !]}
        lappend stack [dict create type row name $band side $side gates $gates members $members]
    }

    # Instances that no row names fill rows of their own, grouped by kind,
    # so the layout always holds the whole schematic.
    set spare [lsort -index 0 [lmap inst [lsort [dict keys $devices]] {
        if {$inst in $placed} continue
        list [group_of [dict get $devices $inst]] $inst
    }]]
    for {set k 0} {$k < [llength $spare]} {incr k $rule(spare_count)} {
        set members {}
        foreach item [lrange $spare $k [expr {$k + $rule(spare_count) - 1}]] {
            set inst [lindex $item 1]
            lappend placed $inst
            make_part $inst [dict get $devices $inst] 1 0 top
            face $inst down
            lappend members $inst
        }
        lappend stack [dict create type row name spare$k side down gates top members $members]
    }

    # a channel between two rows and at both ends
    set bands {}
    foreach band $stack {
        set last [expr {[llength $bands] ? [dict get [lindex $bands end] type] : "row"}]
        if {[dict get $band type] eq "row" && $last eq "row"} {
            lappend bands [dict create type channel name ch[llength $bands] bar {}]
        }
        lappend bands $band
    }
    if {[dict get [lindex $bands end] type] eq "row"} {
        lappend bands [dict create type channel name ch[llength $bands] bar {}]
    }
    for {set i 0} {$i < [llength $bands]} {incr i} {
        lset bands $i [dict merge {bar {}} [lindex $bands $i] {nets {}}]
    }
}

# Magic refuses an exact copy on top of another, so each part starts apart.
proc generate_parts {} {
    global parts part_order
    set offset 0
    foreach name $part_order {
        set part [dict get $parts $name]
        if {[dict get $part kind] eq "block"} continue
        box values $offset -40000 $offset -40000
        incr offset 8000
        magic::gencell [dict get $part generator] [cell_name $name] {*}[dict get $part gen]
        dict set parts $name def [instance list celldef [cell_name $name]]
    }
    writeall force
    foreach name $part_order {
        set part [dict get $parts $name]
        if {[dict get $part kind] eq "block"} continue
        dict set parts $name geometry [device_geometry [dict get $part kind] [dict get $part def].mag]
        dict set parts $name origin [lrange [instance list abutment [cell_name $name]] 0 1]
    }
}

# ----------------------------------------------------------------------------
# Local wiring of one part, and the pins it leaves
# ----------------------------------------------------------------------------

# A pin is {net x ys from side}: a metal3 wire starts at one of the heights
# ys, the one nearer its track, over a via stack from metal "from" (4 for a
# capacitor plate, whose pin stays on metal4). A child block's pins are
# fixed to the channel on their side. Rows with their gates at the bottom
# are drawn as the mirror image of the others.
proc draw_part {name tx ty} {
    global parts rule
    set part [dict get $parts $name]
    set g [dict get $part geometry]
    set nets [dict get $part nets]
    set up [expr {[dict get $part gates] eq "bottom"}]
    lassign [shift [dict get $g ring] $tx $ty] rx1 ry1 rx2 ry2
    set gx [expr {$rx1 - $rule(pin_out)}]
    set sx [expr {$rx2 + $rule(pin_out)}]
    set pins {}
    switch [dict get $part kind] {
        gap {}
        block {
            foreach pin [dict get $g pins] {
                lassign $pin port x y from side
                lappend pins [list [dict get $part map $port] [expr {$x+$tx}] [expr {$y+$ty}] $from $side]
            }
        }
        cap {
            lassign [shift [dict get $g top] $tx $ty] ax1 ay1 ax2 ay2
            lassign [shift [dict get $g bottom] $tx $ty] bx1 by1 bx2 by2
            lappend pins [list [lindex $nets 0] [expr {($ax1+$ax2)/2}] [list $ay1 $ay2] 4 ""]
            lappend pins [list [lindex $nets 1] [expr {($bx1+$bx2)/2}] [list $by1 $by2] 4 ""]
        }
        res {
            lassign [lmap r [dict get $g ends] {shift $r $tx $ty}] low high
            set y [expr {[lindex $high 3] - 40}]
            hwire m1 [expr {$gx - 36}] [lindex $high 2] $y 46
            via 1 $gx $y
            lappend pins [list [lindex $nets 0] $gx $y 2 ""]
            set y [expr {[lindex $low 1] + 40}]
            hwire m1 [lindex $low 0] [expr {$sx + 36}] $y 46
            via 1 $sx $y
            lappend pins [list [lindex $nets 1] $sx $y 2 ""]
        }
        default {
            lassign $nets drain gate source
            set strips [lmap r [dict get $g strips] {shift $r $tx $ty}]
            set top [lmap r [dict get $g top] {shift $r $tx $ty}]
            set bottom [lmap r [dict get $g bottom] {shift $r $tx $ty}]

            # gate bars, joined at the left
            set ygates {}
            foreach row [list $top $bottom] {
                if {![llength $row]} continue
                lassign [lindex $row 0] - py1 - py2
                set y [expr {($py1+$py2)/2}]
                paint_box m1 [expr {$gx - 36}] $py1 [lindex $row end 2] $py2
                via 1 $gx $y
                lappend ygates $y
            }
            if {[llength $ygates] > 1} {vwire m2 $gx {*}$ygates 52}
            lappend pins [list $gate $gx $ygates 2 ""]
            set both [expr {[llength $top] && [llength $bottom]}]

            # Narrow fingers with gate contacts at both ends leave room for
            # one strap over the diffusion only. That suits a diode: each
            # drain joins the gate contacts beside it in metal1.
            lassign [lindex $strips 0] - sy1 - sy2
            if {$both && $sy2 - $sy1 < 240} {
                if {$drain ne $gate} {error "$name: narrow fingers with both gate rows need drain = gate"}
                set ys [expr {($sy1+$sy2)/2}]
                set xs {}
                foreach r $strips index [lsearch -all $strips *] {
                    lassign $r x1 y1 x2 y2
                    set xc [expr {($x1+$x2)/2}]
                    if {$index % 2} {
                        via 1h $xc $ys
                        lappend xs $xc
                        continue
                    }
                    foreach pad [concat $top $bottom] {
                        lassign $pad px1 py1 px2 py2
                        if {abs(($px1+$px2)/2 - $xc) > 60} continue
                        paint_box m1 [expr {min($px1,$x1)}] $py1 [expr {max($px2,$x2)}] $py2
                        paint_box m1 $x1 [expr {min($y1,$py1)}] $x2 [expr {max($y2,$py2)}]
                    }
                }
                foreach row [list $top $bottom] {
                    lassign [lindex $row 0] - py1 - py2
                    set y [expr {($py1+$py2)/2}]
                    foreach pad $row {via 1h [expr {([lindex $pad 0]+[lindex $pad 2])/2}] $y}
                    hwire m2 $gx [expr {[lindex $row end 2] + 10}] $y 60
                }
                hwire m2 [expr {[lindex $xs 0] - 36}] [expr {$sx + 28}] $ys 52
                lappend pins [list $source $sx $ys 2 ""]
                return $pins
            }

            # Drains on even strips, sources on odd ones. With gate contacts
            # on one side the strips run out of the ring on the other; with
            # both, the straps cross the fingers.
            if {$both} {
                set quarter [expr {($sy2 - $sy1)/4}]
                set yd [expr {$sy2 - $quarter}]
                set ys [expr {$sy1 + $quarter}]
            } elseif {$up} {
                set yd [expr {$ry2 + 90}]
                set ys [expr {$yd + 140}]
            } else {
                set yd [expr {$ry1 - 90}]
                set ys [expr {$yd - 140}]
            }
            set xd {}; set xs {}
            foreach r $strips index [lsearch -all $strips *] {
                lassign $r x1 y1 x2 y2
                set xc [expr {($x1+$x2)/2}]
                set y [expr {$index % 2 ? $ys : $yd}]
                if {$y < $y1} {paint_box m1 $x1 $y $x2 $y2}
                if {$y > $y2} {paint_box m1 $x1 $y1 $x2 $y}
                via 1 $xc $y
                if {$index % 2} {lappend xs $xc} else {lappend xd $xc}
            }
            hwire m2 [expr {[lindex $xd 0] - 26}] [expr {[lindex $xd end] + 26}] $yd 60
            hwire m2 [expr {[lindex $xs 0] - 26}] [expr {$sx + 28}] $ys 60
            set middle [expr {($rx1+$rx2)/2}]
            set xpin [lindex [lsort -real -index 1 [lmap x $xd {list $x [expr {abs($x-$middle)}]}]] 0 0]
            lappend pins [list $drain $xpin $yd 2 ""]
            lappend pins [list $source $sx $ys 2 ""]
        }
    }
    return $pins
}

# The reference height of a part: the top of its ring, or the bottom in a
# row with the gates at the bottom. A child block lines up by the edge its
# ports leave from.
proc part_reference {name} {
    global parts
    lassign [dict get $parts $name geometry ring] - ry1 - ry2
    expr {[part_align $name] eq "bottom" ? $ry1 : $ry2}
}

proc part_align {name} {
    global parts
    set part [dict get $parts $name]
    if {[dict get $part kind] eq "block"} {
        return [expr {[dict get $part geometry edge] eq "down" ? "bottom" : "top"}]
    }
    dict get $part align
}

# where a part of row i goes, once the row has its height
proc part_y {i name} {
    set band [lindex $::bands $i]
    set align [part_align $name]
    set y [expr {[dict exists $band $align] ? [dict get $band $align] : 0}]
    expr {$y - [part_reference $name]}
}

# how far a part reaches above and below its reference height
proc part_extent {name} {
    global parts
    set part [dict get $parts $name]
    set g [dict get $part geometry]
    lassign [dict get $g ring] - ry1 - ry2
    lassign [dict get $g bbox] - by1 - by2
    set escape [expr {[dict get $part kind] in {nmos pmos}
        && !([llength [dict get $g top]] && [llength [dict get $g bottom]])}]
    if {$escape && [dict get $part gates] eq "bottom"} {
        set by2 [expr {max($by2, $ry2 + 90 + 140 + 40)}]
    } elseif {$escape} {
        set by1 [expr {min($by1, $ry1 - 90 - 140 - 40)}]
    }
    set reference [part_reference $name]
    return [list [expr {$by2 - $reference}] [expr {$reference - $by1}]]
}

# terminals of a part, its body rail among them, with the side they must
# leave by ("" for either)
proc part_terminals {name} {
    global parts
    set part [dict get $parts $name]
    set nets [dict get $part nets]
    switch [dict get $part kind] {
        block {
            return [lsort -unique [lmap pin [dict get $part geometry pins] {
                list [dict get $part map [lindex $pin 0]] [lindex $pin 4]
            }]]
        }
        cap {set nets [lrange $nets 0 1]}
    }
    return [lmap net $nets {list $net ""}]
}

# ----------------------------------------------------------------------------
# Pins to channels
# ----------------------------------------------------------------------------

# neighbouring channel of row i on a side, or -1
proc neighbour {i side} {
    global bands
    set j [expr {$side eq "up" ? $i + 1 : $i - 1}]
    if {$j < 0 || $j >= [llength $bands]} {return -1}
    if {[dict get [lindex $bands $j] type] ne "channel"} {return -1}
    return $j
}

# Whether row i holds the net; beyond the ends, whether the net leaves the
# block that way.
proc wanted {i net} {
    global row_nets bands exits
    if {$i < 0 || $i >= [llength $bands]} {
        return [expr {[dict exists $exits $net] && [dict get $exits $net] eq ($i < 0 ? "down" : "up")}]
    }
    expr {[dict exists $row_nets $i] && $net in [dict get $row_nets $i]}
}

proc channel_of {i net} {
    global bands
    foreach side {up down} {
        set j [neighbour $i $side]
        if {$j >= 0 && $net in [dict get [lindex $bands $j] bar]} {return $j}
    }
    set up [neighbour $i up]
    set down [neighbour $i down]
    set side [dict get [lindex $bands $i] side]
    if {$side eq "up!"} {return $up}
    if {$side eq "down!"} {return $down}
    set above [expr {$up >= 0 && [wanted [expr {$i + 2}] $net]}]
    set below [expr {$down >= 0 && [wanted [expr {$i - 2}] $net]}]
    if {$above && !$below} {return $up}
    if {$below && !$above} {return $down}
    set j [expr {$side eq "up" ? $up : $down}]
    if {$j < 0} {set j [expr {$side eq "up" ? $down : $up}]}
    if {$j < 0} {error "row [dict get [lindex $bands $i] name] has no channel for $net"}
    return $j
}

# Whether a net runs on metal4 in channel j, and whether it leaves the block
# there: a port in the channel its ports leave by, or a metal4 net at an
# edge. Such a net has no track; its pins run on to the edge.
proc on_bar {j net} {expr {$net in [dict get [lindex $::bands $j] bar]}}

proc open_pin {j net} {
    global bands exits
    if {$j != 0 && $j != [llength $bands] - 1} {return 0}
    if {[on_bar $j $net]} {return 1}
    expr {[dict exists $exits $net] && ($j == 0) == ([dict get $exits $net] eq "down")}
}

proc terminal_channel {i net side} {
    if {$side eq ""} {return [channel_of $i $net]}
    set j [neighbour $i $side]
    if {$j < 0} {error "row [dict get [lindex $::bands $i] name] has no channel $side for $net"}
    return $j
}

proc assign_channels {} {
    global bands row_nets
    set row_nets {}
    for {set i 0} {$i < [llength $bands]} {incr i} {
        set band [lindex $bands $i]
        if {[dict get $band type] ne "row"} continue
        set nets {}
        foreach name [dict get $band members] {
            foreach terminal [part_terminals $name] {lappend nets [lindex $terminal 0]}
        }
        dict set row_nets $i [lsort -unique $nets]
    }
    for {set i 0} {$i < [llength $bands]} {incr i} {
        set band [lindex $bands $i]
        if {[dict get $band type] ne "row"} continue
        foreach name [dict get $band members] {
            foreach terminal [part_terminals $name] {
                lassign $terminal net side
                add_net [terminal_channel $i $net $side] $net
            }
        }
    }
}

proc add_net {j net} {
    global bands
    set band [lindex $bands $j]
    if {$net ni [dict get $band nets]} {
        dict lappend band nets $net
        lset bands $j $band
    }
}

# ----------------------------------------------------------------------------
# Placement along the rows
# ----------------------------------------------------------------------------

# x offset of every part; rings are a device gap apart
proc place_along_rows {} {
    global bands parts offsets right rule
    set offsets {}
    set right 0
    foreach band $bands {
        if {[dict get $band type] ne "row"} continue
        set x [expr {$rule(margin) + 2*$rule(pin_out) + 100}]
        set gap 0
        set members [dict get $band members]
        foreach name $members next [lrange $members 1 end] {
            # metal3 keeps 1.34 um from a MIM capacitor's plate
            set kind [dict get $parts $name kind]
            set cap [expr {$kind eq "cap"}]
            if {$cap} {set gap [expr {max($gap, $rule(cap_gap))}]}
            incr x $gap
            lassign [dict get $parts $name geometry ring] rx1 - rx2
            dict set offsets $name [expr {$x - $rx1}]
            set x [expr {$rx2 + $x - $rx1}]
            set gap [expr {$cap ? $rule(cap_gap) : $rule(device_gap)}]
            if {[run_ends $name $next]} {incr x [expr {$rule(pin_out) + $rule(rail_out)}]}
        }
        incr x $gap
        set right [expr {max($right, $x)}]
    }
}

# whether a part ends a run of devices whose rails line up on one body
proc run_ends {name next} {
    global parts
    set part [dict get $parts $name]
    if {[dict get $part kind] ni {nmos pmos res}} {return 0}
    if {$next eq "" || [dict get $parts $next kind] ni {nmos pmos res}} {return 1}
    if {[lindex [dict get $part nets] end] ne [lindex [dict get $parts $next nets] end]} {return 1}
    expr {[rail_height $name] != [rail_height $next]}
}

proc rail_height {name} {
    expr {[lindex [dict get $::parts $name geometry rail] 1] - [part_reference $name]}
}

# Pins of a row, drawn for real only once the row has its height. The body
# rails of a run of devices join in metal1 and leave by one pin at its right.
proc row_pins {i} {
    global bands parts offsets rule
    set pins {}
    set run {}
    set members [dict get [lindex $bands $i] members]
    foreach name $members next [concat [lrange $members 1 end] {{}}] {
        set tx [dict get $offsets $name]
        lappend pins {*}[draw_part $name $tx [part_y $i $name]]
        if {[dict get $parts $name kind] in {nmos pmos res}} {lappend run $name}
        if {![run_ends $name $next]} continue
        set rails {}
        set wells {}
        foreach part $run {
            set g [dict get $parts $part geometry]
            set tx [dict get $offsets $part]
            set ty [part_y $i $part]
            lappend rails [shift [dict get $g rail] $tx $ty]
            set body [lindex [dict get $parts $part nets] end]
            if {[dict get $parts $part kind] eq "pmos" || $body ne "VSS"} {
                lappend wells [shift [dict get $g bbox] $tx $ty]
            }
        }
        if {[llength $wells]} {paint_box nwell {*}[bbox_union $wells]}
        lassign [bbox_union $rails] x1 y1 x2 y2
        if {$y2 - $y1 > 100} {error "row [dict get [lindex $bands $i] name] has rails at several heights"}
        lassign [dict get $parts $part geometry ring] - - x2
        set x [expr {$x2 + $tx + $rule(pin_out) + $rule(rail_out)}]
        set y [expr {($y1 + $y2)/2}]
        paint_box m1 $x1 $y1 [expr {$x + 36}] $y2
        via 1 $x $y
        lappend pins [list $body $x $y 2 ""]
        set run {}
    }
    return [lmap pin $pins {
        lassign $pin net x ys from side
        set j [terminal_channel $i $net $side]
        list $j [expr {$i > $j ? "above" : "below"}] $net $x $ys $from
    }]
}

# ----------------------------------------------------------------------------
# Feedthroughs
# ----------------------------------------------------------------------------

proc free_place {rows want} {
    global taken rule
    set places {}
    foreach i $rows {
        if {[dict exists $taken $i]} {lappend places {*}[dict get $taken $i]}
    }
    for {set step 0} {$step < 40000} {incr step} {
        set x [expr {$want + ($step % 2 ? 1 : -1)*($step/2)*20}]
        if {$x < $rule(margin)} continue
        set clear 1
        foreach place $places {
            lassign $place x1 x2 keep
            if {$x > $x1 - $keep && $x < $x2 + $keep} {set clear 0; break}
        }
        if {$clear} {
            foreach i $rows {dict lappend taken $i [list $x $x $rule(feed_pitch)]}
            return $x
        }
    }
    error "rows $rows have no room for a feedthrough near $want"
}

# A net other than a supply that reaches several channels crosses the rows
# between them on metal3, at the free place nearest the middle of its pins.
# A port crosses on to the outer channel it leaves by.
proc feedthroughs {} {
    global all_pins bands parts offsets taken feeds exits risen rule
    set band_count [llength $bands]
    set spans {}
    set centres {}
    foreach pin $all_pins {
        lassign $pin j side net x
        if {$net in $risen || [open_pin $j $net]} continue
        dict lappend spans $net $j
        dict lappend centres $net $x
    }
    dict for {net side} $exits {
        if {[dict exists $spans $net]} {dict lappend spans $net [expr {$side eq "up" ? $band_count - 1 : 0}]}
    }

    # places taken in each row: its pins, capacitor plates and child blocks
    set taken {}
    foreach pin $all_pins {
        lassign $pin j side net x
        dict lappend taken [expr {$side eq "above" ? $j + 1 : $j - 1}] [list $x $x $rule(track_pitch)]
    }
    for {set i 0} {$i < $band_count} {incr i} {
        set band [lindex $bands $i]
        if {[dict get $band type] ne "row"} continue
        foreach name [dict get $band members] {
            set kind [dict get $parts $name kind]
            if {$kind ni {cap block}} continue
            lassign [shift [dict get $parts $name geometry ring] [dict get $offsets $name] 0] x1 - x2
            dict lappend taken $i [list $x1 $x2 [expr {$kind eq "cap" ? $rule(cap_clear) : $rule(feed_pitch)}]]
        }
    }

    set feeds {}
    dict for {net channels} $spans {
        set channels [lsort -integer -unique $channels]
        if {[llength $channels] < 2} continue
        set xs [lsort -integer [dict get $centres $net]]
        set want [lindex $xs [expr {[llength $xs]/2}]]
        set i [expr {[lindex $channels 0] + 1}]
        while {$i < [lindex $channels end]} {
            set x [free_place $i $want]
            lappend feeds [list $i $net $x]
            lappend all_pins [list [expr {$i - 1}] above $net $x]
            lappend all_pins [list [expr {$i + 1}] below $net $x]
            add_net [expr {$i - 1}] $net
            add_net [expr {$i + 1}] $net
            incr i 2
        }
    }
}

# ----------------------------------------------------------------------------
# Tracks
# ----------------------------------------------------------------------------

# A pin from above must land on a higher track than a pin from below that it
# would overlap. Where that goes round in a circle, one net takes two tracks,
# the top one for its pins from above and the bottom one for those from below,
# and a metal3 join links them.
proc track_order {j} {
    global bands all_pins rule
    set nets [lmap net [dict get [lindex $bands $j] nets] {if {[open_pin $j $net]} continue; set net}]
    set above {}; set below {}
    foreach pin $all_pins {
        lassign $pin k side net x
        if {$k == $j && ![open_pin $j $net]} {lappend $side [list $net $x]}
    }
    set higher {}
    foreach a $above {
        foreach b $below {
            if {[lindex $a 0] ne [lindex $b 0] && abs([lindex $a 1] - [lindex $b 1]) < $rule(track_pitch)} {
                dict lappend higher [lindex $a 0] [lindex $b 0]
            }
        }
    }
    set order {}
    set last {}
    set left $nets
    while {[llength $left]} {
        set found ""
        foreach net $left {
            set blocked 0
            if {[dict exists $higher $net]} {
                foreach lower [dict get $higher $net] {
                    if {$lower in $left} {set blocked 1}
                }
            }
            if {!$blocked} {set found $net; break}
        }
        if {$found eq ""} {
            set found [lindex $left 0]
            lappend order $found#below
            set last [linsert $last 0 $found#above]
        } else {
            lappend order $found
        }
        set left [lsearch -all -inline -not -exact $left $found]
    }
    return [concat $order $last]
}

# Tracks are packed: a net takes the lowest track above the nets it must
# clear where no other net's wire overlaps its own. Supplies run on to the
# risers and split nets keep room for their join.
proc track_slots {j} {
    global all_pins order rule risen
    set spans {}
    set above {}; set below {}
    foreach pin $all_pins {
        lassign $pin k side net x
        if {$k != $j || [open_pin $j $net]} continue
        set name [lindex [split [track_key $j $side $net] ,] 1]
        dict lappend spans $net $x
        lappend $side [list $name $x]
    }
    set lower {}
    foreach a $above {
        foreach b $below {
            if {[lindex $a 0] ne [lindex $b 0] && abs([lindex $a 1] - [lindex $b 1]) < $rule(track_pitch)} {
                dict lappend lower [lindex $a 0] [lindex $b 0]
            }
        }
    }
    set slots {}
    set used {}
    foreach name [dict get $order $j] {
        set net [lindex [split $name #] 0]
        set xs [dict get $spans $net]
        set margin [expr {[string match *#* $name] ? $rule(join_room) + 100 : 100}]
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - $margin}]
        set x2 [expr {$net in $risen ? 1e9 : [tcl::mathfunc::max {*}$xs] + $margin}]
        set slot 0
        if {[dict exists $lower $name]} {
            foreach other [dict get $lower $name] {set slot [expr {max($slot, [dict get $slots $other] + 1)}]}
        }
        while {1} {
            set clear 1
            foreach span [expr {[dict exists $used $slot] ? [dict get $used $slot] : {}}] {
                if {$x1 < [lindex $span 1] && [lindex $span 0] < $x2} {set clear 0; break}
            }
            if {$clear} break
            incr slot
        }
        dict set slots $name $slot
        dict lappend used $slot [list $x1 $x2]
    }
    return $slots
}

proc track_key {j side net} {
    global order
    if {"$net#$side" in [dict get $order $j]} {return $j,$net#$side}
    return $j,$net
}

# The two tracks of a split net meet on metal3 where no other pin crosses
# between them, near the net's own pins.
proc join_place {j net} {
    global all_pins tracks rule joins
    set low [dict get $tracks $j,$net#below]
    set high [dict get $tracks $j,$net#above]
    set xs {}
    set others {}
    foreach pin $all_pins {
        lassign $pin k side other x
        if {$k != $j} continue
        if {$other eq $net} {lappend xs $x; continue}
        set y [dict get $tracks [track_key $j $side $other]]
        if {($side eq "above" && $y < $high) || ($side eq "below" && $y > $low)} {lappend others $x}
    }
    dict for {key x} $joins {
        if {[string match $j,* $key]} {lappend others $x}
    }

    # on one of the net's own pins, or else clear of them, within the room
    # that track packing kept for the join
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - $rule(join_room)}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + $rule(join_room)}]
    set want [expr {($x1 + $x2)/2}]
    set candidates [lsort -integer -command [list by_distance $want] $xs]
    for {set step 0} {$step < 40000} {incr step} {
        lappend candidates [expr {$want + ($step % 2 ? 1 : -1)*($step/2)*20}]
    }
    foreach x $candidates {
        if {$x < max($x1, $rule(margin)) || $x > $x2} continue
        set blocks [expr {$x in $xs ? $others : [concat $others $xs]}]
        set clear 1
        foreach block $blocks {
            if {abs($block - $x) < $rule(feed_pitch)} {set clear 0; break}
        }
        if {$clear} {return $x}
    }
    error "channel $j has no room to join the tracks of $net"
}

proc by_distance {want a b} {expr {abs($a - $want) - abs($b - $want)}}

# ----------------------------------------------------------------------------
# Band heights and positions
# ----------------------------------------------------------------------------

proc stack_bands {} {
    global bands parts order slots tracks cell_top rule
    set y $rule(margin)
    for {set i 0} {$i < [llength $bands]} {incr i} {
        set band [lindex $bands $i]
        if {[dict get $band type] eq "channel"} {
            set count [expr {[dict size [dict get $slots $i]] ? 1 + max(0, [tcl::mathfunc::max {*}[dict values [dict get $slots $i]]]) : 0}]
            dict set band y0 $y
            set y [expr {$y + 200 + max(0, $count - 1)*$rule(track_pitch)}]
            dict set band y1 $y
        } else {
            # Parts line up at the top or the bottom of the row by their
            # reference heights. Metal3 keeps 1.34 um from a MIM plate.
            array set reach {top,up 0 top,down 0 bottom,up 0 bottom,down 0}
            set gap $rule(band_gap)
            foreach name [dict get $band members] {
                lassign [part_extent $name] up down
                set align [part_align $name]
                set reach($align,up) [expr {max($reach($align,up), $up)}]
                set reach($align,down) [expr {max($reach($align,down), $down)}]
                if {[dict get $parts $name kind] eq "cap"} {set gap $rule(cap_clear)}
            }
            set height 0
            foreach name [dict get $band members] {
                lassign [part_extent $name] up down
                if {[part_align $name] eq "top"} {
                    set height [expr {max($height, $reach(top,up) + $down)}]
                } else {
                    set height [expr {max($height, $reach(bottom,down) + $up)}]
                }
            }
            set y [expr {$y + $gap}]
            dict set band y0 $y
            dict set band bottom [expr {$y + $reach(bottom,down)}]
            dict set band top [expr {$y + $height - $reach(top,up)}]
            set y [expr {$y + $height + $gap}]
            dict set band y1 $y
        }
        lset bands $i $band
    }
    set cell_top [expr {$y + $rule(margin)}]

    # open pins end at the edge of the block
    set tracks {}
    dict for {j names} $order {
        set band [lindex $bands $j]
        dict for {name slot} [dict get $slots $j] {
            dict set tracks $j,$name [expr {[dict get $band y0] + 100 + $slot*$rule(track_pitch)}]
        }
        foreach net [dict get $band nets] {
            if {[open_pin $j $net]} {dict set tracks $j,$net [expr {$j == 0 ? 0 : $cell_top}]}
        }
    }
}

# ----------------------------------------------------------------------------
# One block
# ----------------------------------------------------------------------------

proc draw_block {name} {
    global block subckt bands all_pins exits order slots joins cell_top cell_right supplies risen \
        dry blocks
    set top [expr {$name eq "frontend"}]
    set risen [expr {$top ? $supplies : {}}]
    set block $name
    load [block_cell $name] -silent
    plan_bands $name
    set band_count [llength $bands]

    set exits {}
    set edge ""
    if {!$top} {
        set edge [expr {[dict get [lindex $bands 0] name] eq "ports" ? "down" : "up"}]
        foreach port $subckt($name,ports) {dict set exits $port $edge}
    }

    generate_parts
    assign_channels
    place_along_rows

    set dry 1
    set all_pins {}
    for {set i 0} {$i < $band_count} {incr i} {
        if {[dict get [lindex $bands $i] type] eq "row"} {lappend all_pins {*}[row_pins $i]}
    }
    set dry 0
    feedthroughs

    set order {}
    for {set j 0} {$j < $band_count} {incr j} {
        if {[dict get [lindex $bands $j] type] eq "channel"} {dict set order $j [track_order $j]}
    }
    set slots {}
    dict for {j names} $order {dict set slots $j [track_slots $j]}
    stack_bands

    set joins {}
    dict for {j names} $order {
        foreach net $names {
            if {[regexp {^(.*)#below$} $net -> base] && $base ni $risen} {
                dict set joins $j,$base [join_place $j $base]
            }
        }
    }

    place_parts
    set exports [draw_wires]
    if {$top} {label_ports $name}
    puts [format "%s: %d parts, %.2f x %.2f um" $name [llength [dict keys $::parts]] \
        [expr {$cell_right/200.0}] [expr {$cell_top/200.0}]]
    save
    dict set blocks $name [dict create ring [list 0 0 $cell_right $cell_top] \
        bbox [list 0 0 $cell_right $cell_top] pins $exports edge $edge]
}

# Moves every part to its place, draws its local wiring and collects the
# pins of the rows and feedthroughs.
proc place_parts {} {
    global bands parts offsets all_pins feeds
    set all_pins {}
    for {set i 0} {$i < [llength $bands]} {incr i} {
        set band [lindex $bands $i]
        if {[dict get $band type] ne "row"} continue
        foreach name [dict get $band members] {
            set part [dict get $parts $name]
            set g [dict get $part geometry]
            set tx [dict get $offsets $name]
            set ty [part_y $i $name]
            if {[dict get $part kind] eq "gap"} continue
            if {[dict get $part kind] eq "block"} {
                set cell [block_cell [dict get $part model]]
                if {[dict get $part flip]} {
                    getcell $cell v child 0 0 parent $tx [expr {$ty + [lindex [dict get $g ring] 3]}]
                } else {
                    getcell $cell child 0 0 parent $tx $ty
                }
                continue
            }
            lassign [dict get $part origin] ox oy
            lassign [dict get $g fixed] fx fy
            select cell [cell_name $name]
            lassign [box values] bx by
            move to [expr {$bx + $tx - ($ox - $fx)}] [expr {$by + $ty - ($oy - $fy)}]
            select clear
        }
        lappend all_pins {*}[row_pins $i]
    }
    foreach feed $feeds {
        lassign $feed i net x
        set y [expr {([dict get [lindex $bands $i] y0] + [dict get [lindex $bands $i] y1])/2}]
        lappend all_pins [list [expr {$i - 1}] above $net $x $y 3]
        lappend all_pins [list [expr {$i + 1}] below $net $x $y 3]
    }
}

# Draws pins, tracks, joins and risers, and returns the pins that run on to
# the edge for the level above.
proc draw_wires {} {
    global bands all_pins tracks joins risen risers riser_ends extent right cell_top cell_right rule

    # supplies of the top cell run up the right-hand side
    set right [expr {max($right, [tcl::mathfunc::max {*}[lmap pin $all_pins {lindex $pin 3}]] + 200)}]
    set risers {}
    set rx [expr {$right + $rule(margin)}]
    foreach net $risen {
        if {[lsearch -index 2 $all_pins $net] < 0} continue
        set half [expr {$rule(supply_w)/2}]
        dict set risers $net [expr {$rx + $half}]
        set rx [expr {$rx + 2*$half + $rule(riser_gap)}]
    }
    set cell_right [expr {$rx + $rule(margin)}]

    # Two pins of one net that land within a micron share one via, and
    # metal3 joins them at the track.
    set exports {}
    set extent {}
    set landed {}
    foreach pin $all_pins {
        lassign $pin j side net x span from
        set key [track_key $j $side $net]
        set ty [dict get $tracks $key]
        set bar [on_bar $j $net]
        set open [open_pin $j $net]
        set near {}
        if {[dict exists $landed $key]} {
            foreach other [dict get $landed $key] {
                if {abs($other - $x) < $rule(merge)} {lappend near $other}
            }
        }
        if {[llength $near] && !$open} {
            set xs [concat $x $near]
            paint_box m3 [expr {[tcl::mathfunc::min {*}$xs] - 38}] [expr {$ty - 33}] \
                [expr {[tcl::mathfunc::max {*}$xs] + 38}] [expr {$ty + 33}]
        }
        set y [lindex [lsort -integer -index 1 [lmap y $span {list $y [expr {abs($y - $ty)}]}]] 0 0]

        # A metal4 pin would cross another net's metal4 bar, so it turns to
        # metal3 just outside the channel.
        set bars [lsearch -all -inline -not -exact [dict get [lindex $bands $j] bar] $net]
        if {$from == 4 && !$bar && !$open && [llength $bars]} {
            set edge [expr {$y > $ty ? [dict get [lindex $bands $j] y1] + 60 : [dict get [lindex $bands $j] y0] - 60}]
            vwire m4 $x $y $edge $rule(pin_w)
            via 3 $x $edge
            set y $edge
            set from 3
        }

        if {$from == 4} {
            vwire m4 $x $y $ty $rule(pin_w)
            if {$bar || $open} {
            } elseif {[llength $near]} {
                via 3 $x $ty
            } else {
                stack $x $ty 2 4
                set grow [expr {$y > $ty ? 124 : -124}]
                paint_box m3 [expr {$x - 42}] [expr {$ty - ($grow > 0 ? 33 : -33)}] [expr {$x + 42}] [expr {$ty + $grow}]
            }
        } else {
            # metal3 needs 0.24 um2, so a short pin grows back over its device
            if {$from == 2} {via 2 $x $y}
            set end [expr {$y > $ty ? max($y, $ty + 124) : min($y, $ty - 124)}]
            vwire m3 $x $end $ty $rule(pin_w)
            if {![llength $near] && !$open} {via [expr {$bar ? 3 : 2}] $x $ty}
        }
        if {$open} {
            lappend exports [list $net $x $ty [expr {$from == 4 ? 4 : 3}] [expr {$ty == 0 ? "down" : "up"}]]
            continue
        }
        if {!($bar && $from == 4)} {dict lappend landed $key $x}
        dict lappend extent $key $x
    }

    set riser_ends {}
    foreach key [dict keys $extent] {
        lassign [split $key ,] j track
        set net [lindex [split $track #] 0]
        set xs [dict get $extent $key]
        set ty [dict get $tracks $key]
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 40}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 40}]
        if {[on_bar $j $net]} {
            hwire m4 $x1 $x2 $ty $rule(in_w)
            continue
        }
        if {[dict exists $risers $net]} {
            set x2 [expr {[dict get $risers $net] + 40}]
            via 2 [dict get $risers $net] $ty
            dict lappend riser_ends $net $ty
        } elseif {[dict exists $joins $j,$net]} {
            set xj [dict get $joins $j,$net]
            set x1 [expr {min($x1, $xj - 40)}]
            set x2 [expr {max($x2, $xj + 40)}]
            via 2 $xj $ty
        }
        hwire m2 $x1 $x2 $ty $rule(track_w)
    }
    dict for {key xj} $joins {
        lassign [split $key ,] j net
        vwire m3 $xj [dict get $tracks $j,$net#below] [dict get $tracks $j,$net#above] $rule(pin_w)
    }
    dict for {net xr} $risers {
        set ys [dict get $riser_ends $net]
        vwire m3 $xr [expr {[tcl::mathfunc::min {*}$ys] - 40}] [expr {[tcl::mathfunc::max {*}$ys] + 40}] $rule(supply_w)
    }
    return $exports
}

# every port on metal in the top cell: on its riser or its track
proc label_ports {name} {
    global subckt risers riser_ends extent tracks
    foreach net $subckt($name,ports) {
        if {[dict exists $risers $net]} {
            set x [dict get $risers $net]
            set y [tcl::mathfunc::max {*}[dict get $riser_ends $net]]
            set layer metal3
        } else {
            set key [lsearch -inline -regexp [dict keys $extent] ",$net\(#|$\)"]
            if {$key eq ""} {error "port $net is not drawn"}
            lassign [split $key ,] j
            set layer [expr {[on_bar $j $net] ? "metal4" : "metal2"}]
            set x [tcl::mathfunc::min {*}[dict get $extent $key]]
            set y [dict get $tracks $key]
        }
        box values [expr {$x - 30}] [expr {$y - 30}] [expr {$x + 30}] [expr {$y + 30}]
        label $net c $layer
    }
}

# ----------------------------------------------------------------------------
# Build, children first
# ----------------------------------------------------------------------------

read_spice [file join $root circuits frontend.spice]
set blocks {}
foreach name [block_order frontend] {draw_block $name}

load frontend
select top cell
writeall force
gds write frontend.gds
quit -noprompt
