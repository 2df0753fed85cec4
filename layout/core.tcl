set out build/layout
file mkdir $out

# DEVICE SIZES
# Lengths in um. A new size is a change here and in the schematic.
set size {
    q_core      {npn13G2 Nx 8}
    c_tank      {cmim w 13.75 l 13.75}
    c_emitter   {cmim w 25.15 l 25.15}
    c_divtop    {cmim w 5.7 l 5.7}
    c_divbot    {cmim w 6.8 l 6.8}
    c_baselo    {cmim w 25.8 l 25.8}
    r_basehi    {rhigh w 0.5 l 1.8 b 0}
    r_baselo    {rppd w 1 l 0.5 b 0}
    q_ref       {npn13G2 Nx 1}
    r_ref       {rppd w 2 l 3.5 b 0}
    c_ref       {cmim w 25.8 l 25.8}
    r_collector {rppd w 2 l 5.4 b 0}
    q_follower  {npn13G2 Nx 10}
    r_follower  {rhigh w 3 l 1 b 0}
    r_bleed     {rhigh w 0.5 l 7.4 b 0}
    q_segment   {npn13G2 Nx 8 flip 1}
    r_fixed     {rppd w 4 l 12 b 0}
    r_step1     {rppd w 4 l 5.2 b 0}
    r_step2     {rppd w 4 l 6.4 b 0}
    r_step3     {rppd w 4 l 5.9 b 0}
    q_unit      {npn13G2 Nx 1 flip 1}
    r_bit0      {rppd w 0.5 l 5.0 b 0}
    r_bit1      {rppd w 1 l 5.0 b 0}
    r_bit2      {rppd w 2 l 5.0 b 0}
    r_bit3      {rppd w 4 l 5.0 b 0}
    r_bit4      {rppd w 8 l 5.0 b 0}
    m_p         {pmos w 2 l 0.13 ng 1}
    m_n         {nmos w 1 l 0.13 ng 1}
    m_p_long    {pmos w 2 l 0.5 ng 1}
    m_n_long    {nmos w 1 l 0.5 ng 1}
    m_switch    {pmos w 2 l 0.13 ng 1}
    m_pulldown  {nmos w 1 l 0.5 ng 1}
    ptap        {ptap1 w 0.78 l 2}
    ntap        {ntap1 w 1 l 2}
}

# Tail unit array, rows from the bottom, inside a ring of dummies.
# Digits are bits 0 to 4 of the emp side, letters a to e those of emn, x a dummy.
set array_map {
    0d2d1d2e4c3b3c3a
    e4e4e4d4e3e4e4e4
    4e4e4e3e4d4e4e4e
    x3c3b3c4e2d1d2dx
}

# Tail segments of Nx = 8 devices, each device with its own emitter resistor: name, devices a
# side, transistor, resistor, enable and the gates that decode the enable. A segment's bases
# follow vbl while its enable is low and are pulled to gnd otherwise. Segment S1 gives the base
# nets bs1p and bs1n and the base switches XMPpS1 and XMNpS1.
set segments {
    {X 4 q_segment r_fixed on_n {}}
    {S1 2 q_segment r_step1 step1_n {
        {XMPS1a m_p {S vddd G on D step1_n}}
        {XMPS1b m_p {S vddd G band[1] D ns1}}
        {XMPS1c m_p {S ns1 G band[0] D step1_n}}
        {XMNS1a m_n {S nd1 G on D step1_n}}
        {XMNS1b m_n {S gnd G band[1] D nd1}}
        {XMNS1c m_n {S gnd G band[0] D nd1}}
    }}
    {S2 1 q_segment r_step2 step2_n {
        {XMPS2a m_p {S vddd G on D step2_n}}
        {XMPS2b m_p {S vddd G band[1] D step2_n}}
        {XMNS2a m_n {S nd2 G band[1] D step2_n}}
        {XMNS2b m_n {S gnd G on D nd2}}
    }}
    {S3 2 q_segment r_step3 step3_n {
        {XMPS3a m_p {S vddd G band[1] D step3_n}}
        {XMPS3b m_p {S vddd G band[0] D step3_n}}
        {XMPS3c m_p {S vddd G on D step3_n}}
        {XMNS3a m_n {S nd3 G band[1] D step3_n}}
        {XMNS3b m_n {S nd4 G band[0] D nd3}}
        {XMNS3c m_n {S gnd G on D nd4}}
    }}
}

# DEVICE CELLS FROM THE KIT'S PCELLS
# Resistors are turned so that their heads lie left and right. A flipped transistor has its
# collector at the bottom, next to the channel, so the collector drop stays short.
set spec [open $out/devices.txt w]
dict for {name params} $size {
    puts $spec "$name $params"
}
close $spec

set pcells {
import pya

metal1, metal2, poly, metal5, topmetal1 = (8, 0), (10, 0), (5, 0), (67, 0), (126, 0)
kinds = {"npn13G2": "npn", "rppd": "res", "rhigh": "res", "nmos": "mos", "pmos": "mos",
         "cmim": "cap", "ptap1": "tap", "ntap1": "tap"}

layout = pya.Layout()
layout.dbu = 0.001
table = open(out + "/devices.tcl", "w")

def boxes(cell, layer):
    region = pya.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()
    return [p.bbox().to_dtype(layout.dbu) for p in region.each()]

def text(layer, b):
    return "{%s %.3f %.3f %.3f %.3f}" % (layer, b.left, b.bottom, b.right, b.top)

for line in open(out + "/devices.txt"):
    name, pcell, *values = line.split()
    params = {}
    for key, value in zip(values[::2], values[1::2]):
        params[key] = int(value) if key in ("Nx", "ng", "b", "flip") else value + "u"
    flip = params.pop("flip", 0)
    kind = kinds[pcell]
    cell = layout.create_cell(name)
    device = layout.create_cell(pcell, "SG13_dev", params)
    turn = pya.Trans.R90 if kind == "res" else pya.Trans.M0 if flip else pya.Trans.R0
    cell.insert(pya.CellInstArray(device.cell_index(), pya.Trans(turn, 0, 0)))
    cell.flatten(True)
    m1 = boxes(cell, metal1)
    if kind == "npn":
        top, bottom = max(m1, key=lambda b: b.bottom), min(m1, key=lambda b: b.top)
        if flip:
            top, bottom = bottom, top
        pins = {"C": text("m1", top), "B": text("m1", bottom),
                "E": text("m2", boxes(cell, metal2)[0])}
    elif kind == "res":
        m1.sort(key=lambda b: b.left)
        pins = {"A": text("m1", m1[0]), "B": text("m1", m1[-1])}
    elif kind == "mos":
        m1.sort(key=lambda b: b.left)
        pins = {"S": text("m1", m1[0]), "D": text("m1", m1[-1]),
                "G": text("poly", boxes(cell, poly)[0])}
    elif kind == "cap":
        pins = {"T": text("m6", boxes(cell, topmetal1)[0]),
                "B": text("m5", boxes(cell, metal5)[0])}
    else:
        pins = {"T": text("m1", m1[0])}
    b = cell.dbbox()
    table.write("dict set dev %s {kind %s flip %d bbox {%.3f %.3f %.3f %.3f} pins {%s}}\n" % (
        name, kind, flip, b.left, b.bottom, b.right, b.top,
        " ".join("%s %s" % item for item in pins.items())))

layout.write(out + "/devices.gds")
table.close()
}
set script [open $out/devices.py w]
puts $script "out = '$out'"
puts $script $pcells
close $script
set env(KLAYOUT_PATH) $env(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech
exec klayout -zz -r $out/devices.py >@ stdout 2>@ stderr

set dev [dict create]
source $out/devices.tcl
gds readonly true
gds read $out/devices.gds

# DRAWING PRIMITIVES
set pitch 1.0
set gap 0.6

# Tank and emitter nets take the tracks nearest the devices, each with two empty tracks on the
# side of the others, to hold their wiring capacitance down.
set quiet {em% out% emp emn}
set clear 2

proc g {v} { return [expr {round($v * 200) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box [g [expr {min($x1, $x2)}]] [g [expr {min($y1, $y2)}]] \
        [g [expr {max($x1, $x2)}]] [g [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y half} {
    return [list $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]
}

# Pads, then cuts, from a pin's metal to metal4
proc stack {layer x y} {
    set order {m1 m2 m3 m4}
    set cuts {via1 via2 via3}
    set shapes {}
    set contacts {}
    if {$layer eq "m5"} {
        lappend shapes [square m5 $x $y 0.2] [square m4 $x $y 0.2]
        lappend contacts [square via4 $x $y 0.1]
        return [list $shapes $contacts]
    }
    for {set i [lsearch $order $layer]} {$i < 4} {incr i} {
        lappend shapes [square [lindex $order $i] $x $y 0.2]
        if {$i < 3} { lappend contacts [square [lindex $cuts $i] $x $y 0.1] }
    }
    return [list $shapes $contacts]
}

# Tabs and via stacks that bring one pin to metal4, in the device's own frame
proc access {type pin} {
    global dev
    set kind [dict get $dev $type kind]
    lassign [dict get $dev $type pins $pin] layer x1 y1 x2 y2
    set shapes {}
    set contacts {}
    switch $kind {
        npn {
            set fraction [dict get {C 0.15 B 0.5 E 0.85} $pin]
            set x [expr {$x1 + $fraction * ($x2 - $x1)}]
            set side $pin
            if {[dict get $dev $type flip]} { set side [string map {C B B C} $pin] }
            switch $side {
                C { lappend shapes [list m1 [expr {$x - 0.2}] [expr {$y2 - 0.05}] [expr {$x + 0.2}] [expr {$y2 + 0.7}]]
                    set y [expr {$y2 + 0.5}] }
                B { lappend shapes [list m1 [expr {$x - 0.2}] [expr {$y1 - 0.7}] [expr {$x + 0.2}] [expr {$y1 + 0.05}]]
                    set y [expr {$y1 - 0.5}] }
                E { set y [expr {($y1 + $y2) / 2}] }
            }
        }
        res {
            set y [expr {($y1 + $y2) / 2}]
            if {$pin eq "A"} {
                lappend shapes [list m1 [expr {$x1 - 0.7}] [expr {$y - 0.2}] [expr {$x1 + 0.1}] [expr {$y + 0.2}]]
                set x [expr {$x1 - 0.45}]
            } else {
                lappend shapes [list m1 [expr {$x2 - 0.1}] [expr {$y - 0.2}] [expr {$x2 + 0.7}] [expr {$y + 0.2}]]
                set x [expr {$x2 + 0.45}]
            }
        }
        mos {
            set y [expr {($y1 + $y2) / 2}]
            switch $pin {
                S { lappend shapes [list m1 [expr {$x1 - 0.7}] [expr {$y - 0.2}] [expr {$x1 + 0.1}] [expr {$y + 0.2}]]
                    set x [expr {$x1 - 0.45}] }
                D { lappend shapes [list m1 [expr {$x2 - 0.1}] [expr {$y - 0.2}] [expr {$x2 + 0.7}] [expr {$y + 0.2}]]
                    set x [expr {$x2 + 0.45}] }
                G {
                    set x [expr {($x1 + $x2) / 2}]
                    set y [expr {$y2 + 0.35}]
                    lappend shapes [list poly $x1 [expr {$y2 - 0.05}] $x2 $y]
                    lappend shapes [square poly $x $y 0.18]
                    lappend contacts [square pc $x $y 0.08]
                    set layer m1
                }
            }
        }
        cap {
            if {$pin eq "B"} {
                set x [expr {$x1 + 0.25 * ($x2 - $x1)}]
                lappend shapes [list m5 [expr {$x - 0.3}] [expr {$y1 - 1.0}] [expr {$x + 0.3}] [expr {$y1 + 0.1}]]
                set y [expr {$y1 - 0.7}]
            } else {
                set x [expr {$x1 + 0.75 * ($x2 - $x1)}]
                set bottom [lindex [dict get $dev $type pins B] 2]
                set island [expr {$bottom - 1.5}]
                lappend shapes [list m6 [expr {$x - 0.9}] [expr {$island - 1.2}] [expr {$x + 0.9}] [expr {$y1 + 0.1}]]
                lappend shapes [list m5 [expr {$x - 0.45}] [expr {$island - 1.6}] [expr {$x + 0.45}] $island]
                lappend contacts [square via5 $x [expr {$island - 0.45}] 0.31]
                set y [expr {$island - 1.35}]
                set layer m5
            }
        }
        tap {
            set x [expr {($x1 + $x2) / 2}]
            set y [expr {($y1 + $y2) / 2}]
        }
    }
    set x [g $x]
    set y [g $y]
    lassign [stack $layer $x $y] padding cuts
    return [list [concat $shapes $padding] [concat $contacts $cuts] $x $y]
}

# Footprint of a device with its pin access, in its own frame
proc footprint {type pins} {
    global dev
    lassign [dict get $dev $type bbox] fx1 fy1 fx2 fy2
    foreach pin $pins {
        lassign [access $type $pin] shapes contacts
        foreach shape $shapes {
            lassign $shape layer x1 y1 x2 y2
            set fx1 [expr {min($fx1, $x1)}]
            set fy1 [expr {min($fy1, $y1)}]
            set fx2 [expr {max($fx2, $x2)}]
            set fy2 [expr {max($fy2, $y2)}]
        }
    }
    return [list [expr {$fx1 - 0.3}] [expr {$fy1 - 0.3}] [expr {$fx2 + 0.3}] [expr {$fy2 + 0.3}]]
}

# CELL ASSEMBLY
# A cell is a list of rows from the bottom, each a list of {instance type {pin net ...}}.
# Every row has a channel below it with one metal3 track per net, and every pin
# drops to its track on metal4. Quiet nets take metal5 tracks, further from the
# substrate and off the layer of the others. Nets that reach several channels,
# and ports, run on metal4 spines at the sides of the cell.
proc climb {x y key} {
    if {[lsearch -exact $::quiet $key] >= 0} {
        rect {*}[square m4 $x $y 0.2]
        rect {*}[square m5 $x $y 0.2]
        return [square via4 $x $y 0.1]
    }
    rect {*}[square m3 $x $y 0.2]
    rect {*}[square m4 $x $y 0.2]
    return [square via3 $x $y 0.1]
}

# Spine side in a cell that is not mirrored
set eastward {}
proc sideof {key quietside} {
    if {[lsearch -exact $::quiet $key] >= 0} { return $quietside }
    foreach pattern $::eastward {
        if {[string match $pattern $key]} { return right }
    }
    return left
}

# A block command, when given, draws above the rows and returns {left right ends cuts}, each end
# {net key y x} being a rail that the net's spine must reach, and its cuts still to be painted.
# A tail unit's base net, which moves 0.8 V when its bit switches, keeps an empty slot either side
proc unit_base {net} { return [regexp {^ub[pn][0-9]+$} $net] }

proc build {cell rows ports mirrored {wells {}} {quietside left} {block {}}} {
    global dev pitch gap
    load $cell
    set y 0.0
    set placed {}
    set tracks {}
    set drops {}
    set left 0.0
    set right 0.0
    set channel 0
    foreach row $rows {
        # place the row above its channel; mirrored nets (% for p or n) share a track height
        set keys {}
        foreach entry $row {
            foreach {pin key} [lindex $entry 2] {
                if {[lsearch -exact $keys $key] < 0} { lappend keys $key }
            }
        }
        set slots {}
        set index 0
        set loud {}
        set near {}
        foreach key $keys {
            if {[lsearch -exact $::quiet $key] >= 0} { lappend near $key } else { lappend loud $key }
        }
        foreach key [concat $loud $near] {
            set quiet [expr {[lsearch -exact $::quiet $key] >= 0}]
            incr index [expr {$quiet * $::clear}]
            if {[unit_base $key]} { incr index }
            dict set slots $key $index
            incr index
        }
        set rowbase [expr {$y + 0.8 + $index * $pitch}]
        set cursor [expr {$mirrored ? $gap / 2 : 0.0}]
        set height 0.0
        set rowleft 1e9
        set rowright -1e9
        set members {}
        foreach entry $row {
            lassign $entry name type connections
            lassign [footprint $type [dict keys $connections]] fx1 fy1 fx2 fy2
            set height [expr {max($height, $fy2 - $fy1)}]
            set originy [g [expr {$rowbase - $fy1}]]
            if {$mirrored} {
                set originx [g [expr {-$cursor - $fx2}]]
                lappend members [list $type $connections $originx $originy 0 p]
                lappend members [list $type $connections [expr {-$originx}] $originy 1 n]
                set rowleft [expr {min($rowleft, $originx + $fx1)}]
                set rowright [expr {max($rowright, -$originx - $fx1)}]
            } else {
                set originx [g [expr {$cursor - $fx1}]]
                lappend members [list $type $connections $originx $originy 0 p]
                set rowleft [expr {min($rowleft, $originx + $fx1)}]
                set rowright [expr {max($rowright, $originx + $fx2)}]
            }
            set cursor [expr {$cursor + $fx2 - $fx1 + $gap}]
        }
        dict for {key index} $slots {
            dict set tracks $channel $key [expr {$y + 0.8 + $index * $pitch}]
        }
        foreach member $members {
            lassign $member type connections originx originy flip side
            lappend placed [list $type $originx $originy $flip]
            foreach {pin key} $connections {
                lassign [access $type $pin] shapes contacts x py
                set x [expr {$flip ? $originx - $x : $originx + $x}]
                set net [string map [list % $side] $key]
                lappend drops [list $channel $net $x [expr {$originy + $py}] $shapes $contacts $originx $originy $flip $key]
            }
        }
        set left [expr {min($left, $rowleft)}]
        set right [expr {max($right, $rowright)}]
        if {[lsearch $wells $channel] >= 0} {
            rect nwell $rowleft $rowbase $rowright [expr {$rowbase + $height}]
        }
        set y [expr {$rowbase + $height + $gap}]
        incr channel
    }

    set ends {}
    set blockcuts {}
    if {$block ne ""} {
        lassign [{*}$block $y] blockleft blockright ends blockcuts
        set left [expr {min($left, $blockleft)}]
        set right [expr {max($right, $blockright)}]
    }

    # devices
    foreach item $placed {
        lassign $item type originx originy flip
        box $originx $originy $originx $originy
        if {$flip} {
            getcell $type h child 0 0 parent $originx $originy
        } else {
            getcell $type child 0 0 parent $originx $originy
        }
    }

    # tabs and stacks; every cut is painted last so that no later paint covers it
    set cuts {}
    set channels {}
    set keyof {}
    set sides {}
    foreach drop $drops {
        lassign $drop channel net x py shapes contacts originx originy flip key
        dict set channels $net $channel 1
        dict set keyof $net $key
        if {$mirrored} {
            set side [expr {$x < 0 ? "left" : "right"}]
        } else {
            set side [sideof $key $quietside]
        }
        dict set sides $net $side 1
        set sign [expr {$flip ? -1 : 1}]
        foreach shape $shapes {
            lassign $shape layer x1 y1 x2 y2
            rect $layer [expr {$originx + $sign * $x1}] [expr {$originy + $y1}] [expr {$originx + $sign * $x2}] [expr {$originy + $y2}]
        }
        foreach shape $contacts {
            lassign $shape layer x1 y1 x2 y2
            lappend cuts [list $layer [expr {$originx + $sign * $x1}] [expr {$originy + $y1}] [expr {$originx + $sign * $x2}] [expr {$originy + $y2}]]
        }
    }
    set reach {}
    foreach end $ends {
        lassign $end net key
        dict set keyof $net $key
        if {![dict exists $channels $net]} { dict set channels $net {} }
        dict set sides $net [sideof $key $quietside] 1
        dict lappend reach $net $end
    }

    # spines for nets on several channels and for ports, the two nets of a mirrored pair at equal distances
    # Quiet spines come first, nearest the cell with two empty slots either side, so that no track of
    # another net crosses them. They take the order of the quiet list, which puts emp inside emn
    # in the taildac, because emp carries more wiring than emn with the spines the other way round.
    set spines {}
    set next {left 0 right 0}
    set near {}
    set loud {}
    set keys [lsort -unique [dict values $keyof]]
    foreach key $::quiet {
        if {[lsearch -exact $keys $key] >= 0} { lappend near $key }
    }
    foreach key $keys {
        if {[lsearch -exact $::quiet $key] < 0} { lappend loud $key }
    }
    foreach key [concat $near $loud] {
        set quiet [expr {[lsearch -exact $::quiet $key] >= 0}]
        set taken {}
        dict for {net netkey} $keyof {
            if {$netkey ne $key} { continue }
            if {[dict size [dict get $channels $net]] < 2 && [lsearch -exact $ports $net] < 0
                && ![dict exists $reach $net]} { continue }
            foreach side {left right} {
                if {![dict exists $sides $net $side]} { continue }
                set index [expr {[dict get $next $side] + $quiet * $::clear + [unit_base $net]}]
                if {[dict exists $taken $side]} { set index [expr {[dict get $taken $side] + 1 + 2 * $quiet * $::clear}] }
                dict set taken $side $index
                if {$side eq "left"} {
                    lappend spines [list $net [expr {$left - 1.0 - $index * $pitch}]]
                } else {
                    lappend spines [list $net [expr {$right + 1.0 + $index * $pitch}]]
                }
            }
        }
        dict for {side index} $taken { dict set next $side [expr {$index + 1 + $quiet * $::clear + [unit_base $key]}] }
    }

    # tracks, one piece per net
    dict for {channel keys} $tracks {
        dict for {key ty} $keys {
            set xs {}
            foreach drop $drops {
                lassign $drop dropchannel net x
                if {$dropchannel == $channel && [lindex $drop 9] eq $key} { dict lappend xs $net $x }
            }
            foreach spine $spines {
                lassign $spine net sx
                if {[dict exists $xs $net]} { dict lappend xs $net $sx }
            }
            dict for {net positions} $xs {
                set positions [lsort -real $positions]
                set layer [expr {[lsearch -exact $::quiet $key] >= 0 ? "m5" : "m3"}]
                rect $layer [expr {[lindex $positions 0] - 0.2}] [expr {$ty - 0.15}] [expr {[lindex $positions end] + 0.2}] [expr {$ty + 0.15}]
            }
        }
    }

    # drops
    foreach drop $drops {
        lassign $drop channel net x py
        set ty [dict get $tracks $channel [lindex $drop 9]]
        rect m4 [expr {$x - 0.15}] $ty [expr {$x + 0.15}] $py
        lappend cuts [climb $x $ty [lindex $drop 9]]
    }

    # spines and port labels
    foreach spine $spines {
        lassign $spine net sx
        set ys {}
        foreach channel [dict keys [dict get $channels $net]] {
            set ty [dict get $tracks $channel [dict get $keyof $net]]
            lappend ys $ty
            lappend cuts [climb $sx $ty [dict get $keyof $net]]
        }
        if {[dict exists $reach $net]} {
            foreach end [dict get $reach $net] {
                lassign $end net key ey ex
                set layer [expr {[lsearch -exact $::quiet $key] >= 0 ? "m5" : "m3"}]
                rect $layer [expr {min($ex, $sx) - 0.2}] [expr {$ey - 0.15}] [expr {max($ex, $sx) + 0.2}] [expr {$ey + 0.15}]
                lappend ys $ey
                lappend cuts [climb $sx $ey $key]
            }
        }
        set ys [lsort -real $ys]
        set top [expr {max([lindex $ys end], [lindex $ys 0] + 2.0)}]
        rect m4 [expr {$sx - 0.15}] [expr {[lindex $ys 0] - 0.2}] [expr {$sx + 0.15}] $top
        if {[lsearch -exact $ports $net] >= 0} {
            box [g [expr {$sx - 0.15}]] [g [expr {$top - 1.0}]] [g [expr {$sx + 0.15}]] [g $top]
            label $net c m4
            port make
        }
    }
    foreach cut [concat $cuts $blockcuts] { rect {*}$cut }
}

# COLPITTS
# One half, placed from the centre line outward and mirrored; % is p or n.
set colpitts_rows {
    {
        {XCBL% c_baselo  {T bl% B gnd}}
        {XC2%  c_emitter {T em% B gnd}}
        {TAP%0 ptap      {T gnd}}
    }
    {
        {XCB2% c_divbot  {T bh% B vcc}}
        {XCB1% c_divtop  {T out% B bh%}}
        {XC1%  c_tank    {T out% B em%}}
    }
    {
        {XRBL% r_baselo  {A vb_lo B bl%}}
        {XRBH% r_basehi  {A vb_hi B bh%}}
        {XQL%  q_core    {C mid% B bl% E em%}}
        {XQH%  q_core    {C out% B bh% E mid%}}
        {TAP%2 ptap      {T gnd}}
    }
}
build colpitts $colpitts_rows {outp outn emp emn vb_hi vb_lo vcc gnd} 1
gds write $out/colpitts.gds

# TAILDAC
# Loud nets take a tighter pitch here than in colpitts, to keep the channels and spines short.
set pitch 0.7
# The emn side's unit nets take spines on the right, so that no array rail crosses the whole array.
set eastward {ubn? uen?}

# a substrate or well tie after every four transistors
proc tied {devices tie} {
    set row {}
    set count 0
    foreach device $devices {
        if {$count % 4 == 0} { lappend row [list TIE[incr ::ties] {*}$tie] }
        lappend row $device
        incr count
    }
    return [lappend row [list TIE[incr ::ties] {*}$tie]]
}

# a list cut into rows of at most count entries
proc wrapped {entries count} {
    set rows {}
    for {set first 0} {$first < [llength $entries]} {incr first $count} {
        lappend rows [lrange $entries $first [expr {$first + $count - 1}]]
    }
    return $rows
}

# code inverters and unit switches
set inverters_p {}
set inverters_n {}
set switches_p {}
set switches_n {}
foreach {index input output} {0 on on_n 1 code[0] code0_n 2 code[1] code1_n 3 code[2] code2_n 4 code[3] code3_n 5 code[4] code4_n} {
    set long [expr {$index > 0 ? "_long" : ""}]
    lappend inverters_p [list XMPI$index m_p$long [list S vddd G $input D $output]]
    lappend inverters_n [list XMNI$index m_n$long [list S gnd G $input D $output]]
}
foreach side {p n} {
    foreach bit {0 1 2 3 4} {
        lappend switches_p [list XMP$side$bit m_p [list S vbl$side G code${bit}_n D ub$side$bit]]
        lappend switches_n [list XMN$side$bit m_n_long [list S gnd G code${bit}_n D ub$side$bit]]
    }
}

# segment decode and base switches
foreach segment $segments {
    lassign $segment name count transistor resistor enable decode
    foreach gate $decode {
        if {[lindex [dict get $size [lindex $gate 1]] 0] eq "pmos"} {
            lappend inverters_p $gate
        } else {
            lappend inverters_n $gate
        }
    }
    set base b[string tolower $name]
    foreach side {p n} {
        lappend switches_p [list XMP$side$name m_switch [list S vbl$side G $enable D $base$side]]
        lappend switches_n [list XMN$side$name m_pulldown [list S gnd G $enable D $base$side]]
    }
}

# followers and reference at the bottom, then the switches, so that the emitter nets run short
set followers {}
foreach side {p n} {
    foreach index {1 2} {
        lappend followers [list XQF$side$index q_follower [list C cf$side B vb_dac E vbl$side]]
    }
}
lappend followers {XQR2 q_ref {C vb_dac B vb_dac E ref1}} {XQR1 q_ref {C ref1 B ref1 E ref2}} {TAP5 ptap {T gnd}}
set taildac_rows [list $followers \
    [tied [concat $inverters_n $switches_n] {ptap {T gnd}}] \
    [tied [concat $inverters_p $switches_p] {ntap {T vddd}}]]

# unit resistors in one row beside the reference capacitor, which sets the row's height anyway
set resistors {}
foreach side {p n} {
    foreach bit {0 1 2 3 4} {
        lappend resistors [list XRU$side$bit r_bit$bit [list A ue$side$bit B gnd]]
    }
}
lappend resistors {XCR c_ref {T vb_dac B gnd}} {TAPU ptap {T gnd}}
lappend taildac_rows $resistors

# follower, collector, bleed and reference resistors
set resistors {}
foreach side {p n} {
    lappend resistors [list XRF$side r_follower [list A vbl$side B gnd]]
    lappend resistors [list XRC$side r_collector [list A vcc B cf$side]]
    lappend resistors [list XRBL$side r_bleed [list A em$side B gnd]]
}
lappend resistors {XRR r_ref {A ref2 B gnd}} {TAPR ptap {T gnd}}
lappend taildac_rows $resistors

# SEGMENT ARRAY
# Segment transistors abut in rows no wider than the unit array, emp and emn devices taking turns,
# each with its emitter resistor straight above it. Two metal5 straps under a row take the
# collectors, and metal3 rails between transistors and resistors take the bases and gnd.
# A strap that changes height at the crossing. A rising strap jogs on metal5, and a falling one passes
# under that jog on metal4.
# Metal2 jumper from y up or down to a metal3 rail at ry; returns the via2 cut
proc rail_drop {x y ry} {
    rect m2 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $ry
    rect {*}[square m2 $x $ry 0.2]
    rect {*}[square m3 $x $ry 0.2]
    return [square via2 $x $ry 0.1]
}

proc crossover {first last crossing from to} {
    if {$from < $to} {
        rect m5 [expr {$first - 0.2}] [expr {$from - 0.15}] [expr {$crossing + 0.15}] [expr {$from + 0.15}]
        rect m5 [expr {$crossing - 0.15}] [expr {$from - 0.15}] [expr {$crossing + 0.15}] [expr {$to + 0.15}]
        rect m5 [expr {$crossing - 0.15}] [expr {$to - 0.15}] [expr {$last + 0.2}] [expr {$to + 0.15}]
        return {}
    }
    set west [expr {$crossing - 0.8}]
    set east [expr {$crossing + 0.8}]
    rect m5 [expr {$first - 0.2}] [expr {$from - 0.15}] $west [expr {$from + 0.15}]
    rect m4 [expr {$west - 0.15}] [expr {$to - 0.15}] [expr {$west + 0.15}] [expr {$from + 0.15}]
    rect m4 [expr {$west - 0.15}] [expr {$to - 0.15}] $east [expr {$to + 0.15}]
    rect m5 $east [expr {$to - 0.15}] [expr {$last + 0.2}] [expr {$to + 0.15}]
    set cuts {}
    foreach {x y} [list $west $from $east $to] {
        rect {*}[square m4 $x $y 0.2]
        rect {*}[square m5 $x $y 0.2]
        lappend cuts [square via4 $x $y 0.1]
    }
    return $cuts
}

proc tail_segments {bottom} {
    global dev pitch segments array_map
    lassign [dict get $dev q_unit bbox] ux1 uy1 ux2 uy2
    set limit [expr {([string length [lindex $array_map 0]] + 2) * ($ux2 - $ux1)}]

    # devices in turn from the two sides
    set devices {}
    set width 0.0
    set resistorheight 0.0
    foreach segment $segments {
        lassign $segment name count transistor resistor
        set lower [string tolower $name]
        lassign [dict get $dev $transistor bbox] x1 y1 x2 y2
        set width [expr {max($width, $x2 - $x1)}]
        lassign [dict get $dev $resistor bbox] x1 y1 x2 y2
        set resistorheight [expr {max($resistorheight, $y2 - $y1)}]
        for {set index 0} {$index < $count} {incr index} {
            foreach side {p n} {
                lappend devices [list $side $transistor $resistor b$lower$side]
            }
        }
    }
    set columns [expr {max(1, int($limit / $width))}]

    set spread 1.7
    set cuts {}
    set ends {}
    set y $bottom
    set rowindex 0
    foreach row [wrapped $devices $columns] {
        if {$rowindex % 2} { set row [lreverse $row] }
        set height 0.0
        foreach device $row {
            lassign [dict get $dev [lindex $device 1] bbox] x1 y1 x2 y2
            set height [expr {max($height, $y2 - $y1)}]
        }
        # the low strap is taken below the transistors, to keep it apart from the high one
        set y [expr {$y + $spread}]
        set originy [g [expr {$y - $y1}]]
        set low [g [expr {$originy - 3.5 - $spread}]]
        set high [g [expr {$originy - 1.8}]]
        set straps [expr {$rowindex % 2 ? [list emp $high emn $low] : [list emp $low emn $high]}]

        # the straps change places halfway along the row, so that both sides see the same surroundings
        set half [expr {[llength $row] / 2}]
        set crossing [g [expr {$half * $width}]]
        set swapped [list emp [dict get $straps emn] emn [dict get $straps emp]]

        # base rails, then gnd next to the resistors
        set rails {}
        foreach device $row { lappend rails [lindex $device 3] }
        set rails [lsort -unique $rails]
        lappend rails gnd
        set railys {}
        set index 0
        foreach net $rails {
            dict set railys $net [g [expr {$y + $height + 0.6 + $index * $pitch}]]
            incr index
        }
        set resistory [g [expr {[dict get $railys gnd] + 0.7}]]

        set taps {}
        set column 0
        foreach device $row {
            lassign $device side transistor resistor base
            lassign [dict get $dev $transistor bbox] x1
            set originx [g [expr {$column * $width - $x1}]]
            box $originx $originy $originx $originy
            getcell $transistor child 0 0 parent $originx $originy

            # collector tabs down to the side's strap
            lassign [dict get $dev $transistor pins C] layer cx1 cy1 cx2 cy2
            set sy [dict get [expr {$half > 0 && $column >= $half ? $swapped : $straps}] em$side]
            foreach fraction {0.1 0.5 0.9} {
                set x [g [expr {$originx + $cx1 + $fraction * ($cx2 - $cx1)}]]
                rect m1 [expr {$x - 0.2}] [expr {$sy - 0.2}] [expr {$x + 0.2}] [expr {$originy + ($cy1 + $cy2) / 2}]
                foreach layer {m1 m2 m3 m4 m5} { rect {*}[square $layer $x $sy 0.2] }
                foreach cut {via1 via2 via3 via4} { lappend cuts [square $cut $x $sy 0.1] }
                dict lappend taps em$side $x
            }

            # base tab and jumper
            lassign [dict get $dev $transistor pins B] layer bx1 by1 bx2 by2
            set bx [g [expr {$originx + $bx1 + 3.5}]]
            set jy [g [expr {$originy + $by2 + 0.65}]]
            rect m1 [expr {$bx - 0.2}] [expr {$originy + $by1 + 0.1}] [expr {$bx + 0.2}] [expr {$jy + 0.2}]
            rect {*}[square m2 $bx $jy 0.2]
            lappend cuts [square via1 $bx $jy 0.1]
            lappend cuts [rail_drop $bx $jy [dict get $railys $base]]
            dict lappend taps $base $bx

            # emitter straight up to its resistor, whose far end drops to gnd
            lassign [dict get $dev $transistor pins E] layer ex1 ey1 ex2 ey2
            lassign [dict get $dev $resistor pins A] layer ax1 ay1 ax2 ay2
            lassign [dict get $dev $resistor pins B] layer gx1 gy1 gx2 gy2
            set ex [g [expr {$originx + $ex1 + 0.4}]]
            set resistorx [g [expr {$ex - ($ax1 + $ax2) / 2}]]
            set ay [g [expr {$resistory + ($ay1 + $ay2) / 2}]]
            box $resistorx $resistory $resistorx $resistory
            getcell $resistor child 0 0 parent $resistorx $resistory
            rect m2 [expr {$ex - 0.15}] [expr {$originy + ($ey1 + $ey2) / 2}] [expr {$ex + 0.15}] $ay
            rect {*}[square m1 $ex $ay 0.2]
            rect {*}[square m2 $ex $ay 0.2]
            lappend cuts [square via1 $ex $ay 0.1]
            set gx [g [expr {$resistorx + ($gx1 + $gx2) / 2}]]

            if {$resistorx + [lindex [dict get $dev $resistor bbox] 2] > $originx + $x1 + $width - 0.6} {
                error "$resistor does not fit a segment column"
            }
            set gy [dict get $railys gnd]
            rect {*}[square m1 $gx $ay 0.2]
            rect {*}[square m2 $gx $ay 0.2]
            lappend cuts [square via1 $gx $ay 0.1]
            rect m2 [expr {$gx - 0.15}] $gy [expr {$gx + 0.15}] $ay
            rect {*}[square m2 $gx $gy 0.2]
            rect {*}[square m3 $gx $gy 0.2]
            lappend cuts [square via2 $gx $gy 0.1]
            dict lappend taps gnd $gx
            incr column
        }

        # rails from first tap to last, both straps over the whole row so that they are of one length
        set span [lsort -real [concat [dict get $taps emp] [dict get $taps emn]]]
        dict set taps emp $span
        dict set taps emn $span
        dict for {net xs} $taps {
            set xs [lsort -real $xs]
            if {[dict exists $railys $net]} {
                set ry [dict get $railys $net]
                rect m3 [expr {[lindex $xs 0] - 0.2}] [expr {$ry - 0.15}] [expr {[lindex $xs end] + 0.2}] [expr {$ry + 0.15}]
                lappend ends [list $net $net $ry [lindex $xs 0]]
            } elseif {$half == 0} {
                set sy [dict get $straps $net]
                rect m5 [expr {[lindex $xs 0] - 0.2}] [expr {$sy - 0.15}] [expr {[lindex $xs end] + 0.2}] [expr {$sy + 0.15}]
                lappend ends [list $net $net $sy [lindex $xs end]]
            } else {
                lappend cuts {*}[crossover [lindex $xs 0] [lindex $xs end] $crossing [dict get $straps $net] [dict get $swapped $net]]
                lappend ends [list $net $net [dict get $swapped $net] [lindex $xs end]]
            }
        }

        set y [expr {$resistory + $resistorheight + 0.6}]
        incr rowindex
    }
    return [list 0.0 [expr {$columns * $width}] $ends $cuts $y]
}

# UNIT ARRAY
# The units abut along a row at the device's own pitch. Two metal5 straps over each row take the
# collectors, and a band of metal3 rails above it takes one base and one emitter rail for every
# bit in the row, and gnd for the dummies. Rails and straps run out to their nets' spines.
proc tail_array {bottom} {
    global dev pitch array_map
    lassign [dict get $dev q_unit bbox] ux1 uy1 ux2 uy2
    set width [expr {$ux2 - $ux1}]
    set height [expr {$uy2 - $uy1}]

    # rows of the map inside the dummy ring; a unit is {side bit}, a dummy is empty
    set columns [expr {[string length [lindex $array_map 0]] + 2}]
    set ring [lrepeat $columns {}]
    set grid [list $ring]
    foreach line $array_map {
        set row [list {}]
        foreach code [split $line ""] {
            if {$code eq "x"} {
                lappend row {}
            } elseif {[string is digit $code]} {
                lappend row [list p $code]
            } else {
                lappend row [list n [expr {[scan $code %c] - 97}]]
            }
        }
        lappend grid [lappend row {}]
    }
    lappend grid $ring

    set cuts {}
    set ends {}
    set y $bottom
    set rowindex 0
    foreach row $grid {
        set originy [g [expr {$y - $uy1}]]

        # straps change places from row to row, so that emp and emn see the same surroundings
        set low [g [expr {$originy - 3.5}]]
        set high [g [expr {$originy - 1.8}]]
        set straps [expr {$rowindex % 2 ? [list emp $high emn $low] : [list emp $low emn $high]}]

        set rails {}
        foreach unit $row {
            if {$unit eq {}} {
                set nets gnd
            } else {
                lassign $unit side bit
                set nets [list ub$side$bit ue$side$bit]
            }
            foreach net $nets {
                if {[lsearch -exact $rails $net] < 0} { lappend rails $net }
            }
        }
        # A switching base would otherwise pull its neighbours' bases, or an emitter below ground, with it
        set railys {}
        set index 0
        set after 0
        foreach net [lsort $rails] {
            set base [unit_base $net]
            if {$base || $after} { incr index }
            set after $base
            dict set railys $net [g [expr {$y + $height + 0.6 + $index * $pitch}]]
            incr index
        }

        set taps {}
        set column 0
        foreach unit $row {
            set originx [g [expr {$column * $width - $ux1}]]
            box $originx $originy $originx $originy
            getcell q_unit child 0 0 parent $originx $originy

            # base tab and jumper; a dummy joins its three pins to the base first
            set bx [expr {$originx + 0.55}]
            rect m1 [expr {$bx - 0.2}] [expr {$originy + 1.1}] [expr {$bx + 0.2}] [expr {$originy + 2.1}]
            set jumpers [list $bx [expr {$originy + 1.9}]]
            if {$unit eq {}} {
                rect m1 [expr {$originx - 1.6}] [expr {$originy - 1.25}] [expr {$originx - 0.7}] [expr {$originy + 1.26}]
                rect m1 [expr {$originx - 0.9}] [expr {$originy - 0.2}] [expr {$originx - 0.2}] [expr {$originy + 0.2}]
                set nets {gnd}
            } else {
                lassign $unit side bit
                set nets [list ub$side$bit ue$side$bit]
                lappend jumpers [expr {$originx - 0.55}] [expr {$originy + 0.5}]

                # collector tab down to its strap
                set sy [dict get $straps em$side]
                rect m1 [expr {$originx - 0.2}] [expr {$sy - 0.2}] [expr {$originx + 0.2}] [expr {$originy - 1.1}]
                foreach layer {m1 m2 m3 m4 m5} { rect {*}[square $layer $originx $sy 0.2] }
                foreach cut {via1 via2 via3 via4} { lappend cuts [square $cut $originx $sy 0.1] }
                dict lappend taps em$side $originx
            }
            rect {*}[square m2 $bx [expr {$originy + 1.9}] 0.2]
            lappend cuts [square via1 $bx [expr {$originy + 1.9}] 0.1]

            foreach net $nets {x jy} $jumpers {
                lappend cuts [rail_drop $x $jy [dict get $railys $net]]
                dict lappend taps $net $x
            }
            incr column
        }

        # rails and straps, each from its first tap to its last
        dict for {net xs} $taps {
            set xs [lsort -real $xs]
            if {[dict exists $railys $net]} {
                set ry [dict get $railys $net]
                rect m3 [expr {[lindex $xs 0] - 0.2}] [expr {$ry - 0.15}] [expr {[lindex $xs end] + 0.2}] [expr {$ry + 0.15}]
                lappend ends [list $net $net $ry [lindex $xs 0]]
            } else {
                set sy [dict get $straps $net]
                rect m5 [expr {[lindex $xs 0] - 0.2}] [expr {$sy - 0.15}] [expr {[lindex $xs end] + 0.2}] [expr {$sy + 0.15}]
                lappend ends [list $net $net $sy [lindex $xs end]]
            }
        }

        set y [expr {$y + $height + 1.2 + ($index - 1) * $pitch}]
        incr rowindex
    }
    return [list 0.0 [expr {$columns * $width}] $ends $cuts]
}

proc tail_blocks {bottom} {
    lassign [tail_segments $bottom] left right ends cuts top
    lassign [tail_array $top] arrayleft arrayright arrayends arraycuts
    return [list [expr {min($left, $arrayleft)}] [expr {max($right, $arrayright)}] \
        [concat $ends $arrayends] [concat $cuts $arraycuts]]
}

build taildac $taildac_rows {emp emn on code[4] code[3] code[2] code[1] code[0] vb_dac vcc vddd gnd band[1] band[0]} 0 {2} right tail_blocks
gds write $out/taildac.gds

quit -noprompt
