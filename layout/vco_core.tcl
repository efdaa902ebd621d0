# ------------------------------------------------------------------------------
# vco_core.tcl   Magic layout of the VCO core
# ------------------------------------------------------------------------------

set out $env(LAYOUT_OUT)
set devcount 0

# nets between the V-to-I transistors and their resistors and caps, in the order they cross
set refnets {VSS VREFP A S1 S2 SR SL VSC VSW TA TB}

# width of the ring's bias entry, left of the first stage
set entry 5.6

# ------------------------------------------------------------------------------
# Grid, pitches and layers
# ------------------------------------------------------------------------------

set pitch    0.5
set trackw   0.24
set linkstep 0.6
set margin   0.6

array set level {1 metal1 2 metal2 3 metal3 4 metal4 5 metal5}
array set cut   {1 via1 2 via2 3 via3 4 via4}

proc g {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    box [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    paint $layer
}

# Metal3 pads keep to the track's height, so that two pads on one track leave no
# notch (M3.b); Metal4 pads are wider to meet its minimum area (M4.d).
proc via {n x y} {
    global level cut
    set m [expr {$n + 1}]
    foreach k [list $n $m] {
        switch $k {
            3       { lassign {0.2 0.12} h v }
            4       { lassign {0.25 0.15} h v }
            default { lassign {0.15 0.15} h v }
        }
        rect $level($k) [expr {$x - $h}] [expr {$y - $v}] [expr {$x + $h}] [expr {$y + $v}]
    }
    rect $cut($n)   [expr {$x - 0.1}]  [expr {$y - 0.1}]  [expr {$x + 0.1}]  [expr {$y + 0.1}]
}

proc stack {x y from to} {
    for {set n $from} {$n < $to} {incr n} { via $n $x $y }
}

proc vwire {layer x y1 y2 {w 0.2}} {
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    rect $layer [expr {$x - $w / 2}] $y1 [expr {$x + $w / 2}] $y2
}

proc hwire {layer y x1 x2 {w 0.24}} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    rect $layer $x1 [expr {$y - $w / 2}] $x2 [expr {$y + $w / 2}]
}

# a port label, on a patch of metal of the cell itself
proc tag {name layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    box [g $x]um [g $y]um [g $x]um [g $y]um
    label $name c $layer
}

# ------------------------------------------------------------------------------
# Devices from the kit's generators
# ------------------------------------------------------------------------------

# Each device is made at its own spot below the cell, measured, and moved into
# its row later, since Magic refuses a cell placed exactly on a copy of itself.
proc device {inst type params} {
    global dev curcell devcount
    incr devcount
    box 0um -[expr {1000 + 30 * $devcount}]um 0um -[expr {1000 + 30 * $devcount}]um
    magic::gencell sg13g2::$type $inst {*}$params
    select cell $inst
    lassign [box values] x1 y1 x2 y2
    set dev($inst,w) [expr {$x2 - $x1}]
    set dev($inst,h) [expr {$y2 - $y1}]
    set def [instance list celldef $inst]
    load $def
    select top cell
    lassign [box values] c1 c2
    switch -glob $type {
        sg13_* { set terms {D S G} }
        rppd   { set terms {R1 R2} }
        cap_*  { set terms {C1 C2} }
    }
    foreach t $terms {
        findlabel $t
        lassign [box values] lx ly
        set dev($inst,$t) [list [expr {$lx - $c1}] [expr {$ly - $c2}]]
    }
    load $curcell
}

proc put {inst x y} {
    select cell $inst
    move to [g $x]um [g $y]um
}

# ------------------------------------------------------------------------------
# Cell builder: rows of devices between channels of metal3 tracks
# ------------------------------------------------------------------------------

# Terminals leave their device on a metal2 strap, up or down to the channel next
# to the row, and land on their net's track there. Nets that appear in more than
# one channel are joined by metal2 columns in a link zone beside the rows.

proc cell_begin {name} {
    global cellpins links stubs edges curcell track tracks
    load $name
    set curcell $name
    foreach v {cellpins links stubs edges track tracks} { catch {unset $v} }
    array set cellpins {}
    set links {}
    set stubs {}
    set edges {}
}

# direction of each terminal per row kind
proc side {kind term} {
    switch $kind {
        n   { return [expr {$term eq "G" ? "down" : "up"}] }
        p   { return [expr {$term eq "G" ? "up" : "down"}] }
        res { return [expr {$term eq "R1" ? "up" : "down"}] }
    }
}

# items: {inst type params {term net ...}} or {gap width}
proc row {name kind below above x0 items {gap 0.4}} {
    global dev rowinfo cellpins
    set rowinfo($name,insts) {}
    set rowinfo($name,h) 0
    set x $x0
    foreach item $items {
        if {[lindex $item 0] eq "gap"} {
            set x [expr {$x + [lindex $item 1]}]
            continue
        }
        lassign $item inst type params nets
        switch $kind {
            n   { lappend params topc 0 botc 1 guard 0 }
            p   { lappend params topc 1 botc 0 guard 0 }
        }
        # Narrow devices get their gate contact further out: the generator's
        # default leaves Metal1 0.16 um from the diffusion contact (M1.b).
        set narrow [expr {[string match sg13_* $type] && [dict get $params w] < 0.6}]
        if {$narrow} { lappend params gate_to_polycont 0.37 }
        switch $kind {
            res { lappend params guard 0 bar 0 }
            default {}
        }
        device $inst $type $params
        set dev($inst,narrow) $narrow
        set dev($inst,x) $x
        lappend rowinfo($name,insts) $inst
        if {$dev($inst,h) > $rowinfo($name,h)} { set rowinfo($name,h) $dev($inst,h) }
        foreach {term net} $nets {
            set chan [expr {[side $kind $term] eq "up" ? $above : $below}]
            set px [expr {$x + [lindex $dev($inst,$term) 0]}]
            lappend cellpins($chan) [list $net $px $inst $term]
        }
        set x [expr {$x + $dev($inst,w) + $gap}]
    }
    return [expr {$x - $gap}]
}

# a metal2 column joining a net's tracks in several channels (or a rail)
proc link {net x places} {
    global links cellpins
    lappend links [list $net $x $places]
    foreach p $places {
        if {[string match rail:* $p] || [string match edge:* $p]} continue
        lassign [split $p /] chan alias
        if {$alias eq ""} { set alias $net }
        lappend cellpins($chan) [list $alias $x link {}]
    }
}

# a net whose track runs from x1 to x2 at least (edge to edge for shared nets)
proc span {chan net x1 x2} {
    global edges
    lappend edges [list $chan $net $x1 $x2]
}

# a track of fixed index, for the ring's abutment
proc fixed {chan index net x1 x2} {
    global stubs
    lappend stubs [list $chan $index $net $x1 $x2]
}

# left-edge packing of each channel's nets onto tracks
proc assign {chan} {
    global cellpins edges stubs track tracks
    array set lo {}
    array set hi {}
    if {[info exists cellpins($chan)]} {
        foreach p $cellpins($chan) {
            lassign $p net x
            if {![info exists lo($net)] || $x < $lo($net)} { set lo($net) $x }
            if {![info exists hi($net)] || $x > $hi($net)} { set hi($net) $x }
        }
    }
    foreach e $edges {
        lassign $e c net x1 x2
        if {$c ne $chan} continue
        if {![info exists lo($net)] || $x1 < $lo($net)} { set lo($net) $x1 }
        if {![info exists hi($net)] || $x2 > $hi($net)} { set hi($net) $x2 }
    }
    set used {}
    foreach s $stubs {
        lassign $s c index net x1 x2
        if {$c ne $chan} continue
        if {[info exists lo($net)]} {
            if {$x1 > $lo($net)} { set x1 $lo($net) }
            if {$x2 < $hi($net)} { set x2 $hi($net) }
            unset lo($net) hi($net)
        }
        lappend used [list $index $x1 $x2]
        set track($chan,$net) [list $index $x1 $x2]
    }
    set order [lsort -real -index 1 [lmap n [array names lo] { list $n $lo($n) }]]
    set count 0
    foreach u $used { if {[lindex $u 0] + 1 > $count} { set count [expr {[lindex $u 0] + 1}] } }
    foreach o $order {
        set net [lindex $o 0]
        set x1 $lo($net)
        set x2 $hi($net)
        for {set i 0} {1} {incr i} {
            set free 1
            foreach u $used {
                lassign $u ui u1 u2
                if {$ui == $i && $x1 < $u2 + 0.7 && $x2 > $u1 - 0.7} { set free 0; break }
            }
            if {$free} break
        }
        lappend used [list $i $x1 $x2]
        set track($chan,$net) [list $i $x1 $x2]
        if {$i + 1 > $count} { set count [expr {$i + 1}] }
    }
    set tracks($chan) $count
}

# stack from the bottom: {rail NET} {chan NAME} {row NAME} {space H} {well on|off}
proc stackup {width order} {
    global rowinfo dev track tracks pitch chanbase railat wells
    global mintracks
    set y 0.0
    set wells {}
    set wellstart {}
    foreach o $order {
        lassign $o what name
        switch $what {
            rail {
                set railat($name) [expr {$y + 0.4}]
                set diff   [expr {$name eq "VSS" ? "psubdiff" : "nsubdiff"}]
                rect $diff 0.3 [expr {$y + 0.1}] [expr {$width - 0.3}] [expr {$y + 0.7}]
                rect ${diff}cont 0.45 [expr {$y + 0.25}] [expr {$width - 0.45}] [expr {$y + 0.55}]
                rect metal1 0 [expr {$y + 0.1}] $width [expr {$y + 0.7}]
                set y [expr {$y + ($name eq "VSS" ? 0.8 : 1.1)}]
            }
            chan {
                assign $name
                if {[info exists mintracks($name)] && $mintracks($name) > $tracks($name)} {
                    set tracks($name) $mintracks($name)
                }
                set chanbase($name) [expr {$y + 0.45}]
                set y [expr {$y + 0.45 + $tracks($name) * $pitch + 0.2}]
            }
            row {
                set y [expr {$y + 0.3}]
                foreach inst $rowinfo($name,insts) {
                    set dev($inst,y) $y
                    put $inst $dev($inst,x) $y
                }
                set y [expr {$y + $rowinfo($name,h) + 0.3}]
            }
            space {
                set y [expr {$y + $name}]
            }
            well {
                if {$name eq "on"} { set wellstart $y } else {
                    lappend wells [list $wellstart $y]
                }
            }
        }
    }
    foreach w $wells {
        lassign $w y1 y2
        rect nwell 0 $y1 $width $y2
    }
    return $y
}

proc tracky {chan net} {
    global track chanbase pitch
    return [expr {$chanbase($chan) + [lindex $track($chan,$net) 0] * $pitch + 0.12}]
}

proc cell_draw {name width top} {
    global cellpins track chanbase dev links railat edges stubs
    global trackw
    foreach key [array names track] {
        lassign [split $key ,] chan net
        lassign $track($key) i x1 x2
        set y [tracky $chan $net]
        hwire metal3 $y [expr {$x1 - 0.15}] [expr {$x2 + 0.15}] $trackw
    }
    foreach chan [array names cellpins] {
        foreach p $cellpins($chan) {
            lassign $p net x inst term
            set y [tracky $chan $net]
            if {$inst eq "cap"} continue
            if {$inst ne "link"} {
                set ty [expr {$dev($inst,y) + [lindex $dev($inst,$term) 1]}]
                vwire metal2 $x $ty $y
                # narrow diffusion contacts are below the Metal1 minimum area (M1.d)
                if {[info exists dev($inst,narrow)] && $dev($inst,narrow) && $term ne "G"} {
                    set ey [expr {$y > $ty ? $ty + 0.4 : $ty - 0.4}]
                    vwire metal1 $x $ty $ey 0.26
                }
            }
            via 2 $x $y
        }
    }
    foreach l $links {
        lassign $l net x places
        set ys {}
        foreach p $places {
            if {[string match rail:* $p]} {
                set r [string range $p 5 end]
                lappend ys $railat($r)
                via 1 $x $railat($r)
            } elseif {$p eq "edge:top"} {
                lappend ys $top
            } elseif {$p eq "edge:bottom"} {
                lappend ys 0
            } elseif {[regexp {^edge:(left|right)@(\d+)$} $p -> side index]} {
                global sidebase
                set y [expr {$sidebase + $index * 0.5}]
                lappend ys $y
                via 2 $x $y
                hwire metal3 $y $x [expr {$side eq "left" ? 0 : $width}]
            } else {
                lassign [split $p /] chan alias
                if {$alias eq ""} { set alias $net }
                lappend ys [tracky $chan $alias]
            }
        }
        set ys [lsort -real $ys]
        vwire metal2 $x [lindex $ys 0] [lindex $ys end]
    }

    # the cell's extent, for placing it at the level above
    global cellbox cellw
    select top cell
    set cellbox($name) [box values]
    set cellw($name) $width
}

# A MIM cap sits over a channel: its bottom plate lands on the C2 net's track by
# a stack under the plate, its top plate leaves on TopMetal1 to an island beside.
proc cap_pins {inst w l x chan top bottom} {
    global dev cellpins capinfo
    device $inst cap_cmim [list w $w l $l]
    set dev($inst,x) $x
    set xi [expr {$x - 0.9}]
    set xc [expr {$x + $dev($inst,w) / 2}]
    set capinfo($inst) [list $chan $top $bottom $xi $xc]
    lappend cellpins($chan) [list $top $xi cap {}] [list $bottom $xc cap {}]
}

proc cap_draw {inst {hang 0}} {
    global dev capinfo
    lassign $capinfo($inst) chan top bottom xi xc
    set yt [tracky $chan $top]
    set yb [tracky $chan $bottom]
    set y [expr {$hang ? $yt + 1.8 - $dev($inst,h) : $yt - 1.8}]
    put $inst $dev($inst,x) $y
    stack $xc $yb 3 5
    stack $xi $yt 3 5
    rect metal5 [expr {$xi - 0.4}] [expr {$yt - 0.4}] [expr {$xi + 0.4}] [expr {$yt + 0.4}]
    rect metal6 [expr {$xi - 0.82}] [expr {$yt - 0.82}] $xc [expr {$yt + 0.82}]
    rect via5 [expr {$xi - 0.31}] [expr {$yt - 0.31}] [expr {$xi + 0.31}] [expr {$yt + 0.31}]
}

# ------------------------------------------------------------------------------
# Ring stage and its dummy
# ------------------------------------------------------------------------------

proc stage_cell {name dummy} {
    global rowinfo margin linkstep track stagew stagepins dev
    cell_begin $name
    set n {
        {MCA  sg13_lv_nmos {w 4 l 0.18}   {D VDD G VLG S ON}}
        {MA   sg13_lv_nmos {w 4 l 0.13}   {D ON G IP S T}}
        {MT1  sg13_lv_nmos {w 0.5 l 1.5}  {D T G NBR S SK}}
        {MT2  sg13_lv_nmos {w 0.5 l 1.5}  {D T G NBR S SK}}
        {MT3  sg13_lv_nmos {w 0.5 l 1.5}  {D T G NBR S SK}}
        {MT4  sg13_lv_nmos {w 0.5 l 1.5}  {D T G NBR S SK}}
        {MB   sg13_lv_nmos {w 4 l 0.13}   {D OP G IN S T}}
        {MCB  sg13_lv_nmos {w 4 l 0.18}   {D VDD G VLG S OP}}
        {MRT  sg13_lv_nmos {w 0.5 l 1.5}  {D R G NBR S SK}}
        {MSK  sg13_lv_nmos {w 1.3 l 1}    {D Y G NBR S SK}}
        {MNH  sg13_lv_nmos {w 0.15 l 0.13} {D PH G Y S VSS}}
        {MR2  sg13_lv_nmos {w 1 l 0.18}   {D VDD G ON S R}}
        {MR1  sg13_lv_nmos {w 1 l 0.18}   {D X G OP S R}}
    }
    set p {
        {MHA  sg13_lv_pmos {w 4 l 0.18}   {D ON G VHG S VSS}}
        {MLA1 sg13_lv_pmos {w 1 l 1}      {D ON G PBR S VDD}}
        {MLA2 sg13_lv_pmos {w 1 l 1}      {D ON G PBR S VDD}}
        {MLA3 sg13_lv_pmos {w 1 l 1}      {D ON G PBR S VDD}}
        {MLA4 sg13_lv_pmos {w 1 l 1}      {D ON G PBR S VDD}}
        {MLB1 sg13_lv_pmos {w 1 l 1}      {D OP G PBR S VDD}}
        {MLB2 sg13_lv_pmos {w 1 l 1}      {D OP G PBR S VDD}}
        {MLB3 sg13_lv_pmos {w 1 l 1}      {D OP G PBR S VDD}}
        {MLB4 sg13_lv_pmos {w 1 l 1}      {D OP G PBR S VDD}}
        {MHB  sg13_lv_pmos {w 4 l 0.18}   {D OP G VHG S VSS}}
        {MRL  sg13_lv_pmos {w 1 l 1}      {D X G PBR S VDD}}
        {MPY  sg13_lv_pmos {w 0.5 l 0.13} {D Y G X S VDD}}
        {MYU  sg13_lv_pmos {w 0.15 l 0.13} {D Y G PDB S VDD}}
        {MPH  sg13_lv_pmos {w 0.3 l 0.25} {D PH G Y S VDD}}
    }

    # dummies keep every terminal on the rail of their own well
    if {$dummy} {
        set n [lmap d $n { lassign $d i t s m; list $i $t $s [concat {*}[lmap {k v} $m { list $k VSS }]] }]
        set p [lmap d $p { lassign $d i t s m; list $i $t $s [concat {*}[lmap {k v} $m { list $k VDD }]] }]
    }

    set nend [row N n NG NS $margin $n 0.4]
    set pend [row P p PS PG $margin $p 0.3]
    set xl [expr {max($nend, $pend) + 0.8}]
    set columns {OP ON Y X PH VDD VSS}
    set width [expr {$xl + [llength $columns] * $linkstep + 0.4}]
    foreach c $columns {
        set col($c) $xl
        set xl [expr {$xl + $linkstep}]
    }

    if {$dummy} {
        cap_pins CS 5.37 5.37 [expr {$col(OP) - 7.6}] PG VDD VDD
        link VSS $col(VSS) {NG NS rail:VSS}
        link VDD $col(VDD) {PS PG rail:VDD}
    } else {
        cap_pins CS 5.37 5.37 [expr {$col(OP) - 7.6}] PG OP ON
        fixed NG 0 IP  0.15 -1e9
        fixed NG 0 OP> $col(OP) [expr {$width - 0.15}]
        fixed NG 1 IN  0.15 -1e9
        fixed NG 1 ON> $col(ON) [expr {$width - 0.15}]
        fixed PG 0 ON  1e9 -1e9
        fixed PG 1 OP  1e9 -1e9
        foreach net {NBR VLG} { span NG $net 0.15 [expr {$width - 0.15}] }
        foreach net {PBR VHG PDB} { span PG $net 0.15 [expr {$width - 0.15}] }
        span NS SK 0.15 [expr {$width - 0.15}]
        link OP  $col(OP)  {edge:bottom NG NG/OP> NS PS PG}
        link ON  $col(ON)  {edge:bottom NG NG/ON> NS PS PG}
        link Y   $col(Y)   {NG NS PS PG}
        link X   $col(X)   {NS PS PG}
        link PH  $col(PH)  {NS PS edge:top}
        link VDD $col(VDD) {NS PS rail:VDD}
        link VSS $col(VSS) {NS PS rail:VSS}
    }

    set top [stackup $width {
        {rail VSS} {chan NG} {row N} {chan NS} {well on} {chan PS} {row P} {chan PG} {space 3.0} {rail VDD}
        {well off}
    }]
    cap_draw CS
    cell_draw $name $width $top
    global wells mintracks tracks
    if {$dummy} { return $width }
    array set mintracks [array get tracks]
    lassign [lindex $wells 0] stagepins(well1) stagepins(well2)
    set stagew $width
    set stagepins(top) $top
    set stagepins(PH) $col(PH)
    set stagepins(OP) $col(OP)
    foreach net {IP IN NBR VLG} { set stagepins($net) [tracky NG $net] }
    foreach net {PBR VHG PDB} { set stagepins($net) [tracky PG $net] }
    set stagepins(SK) [tracky NS SK]
    return $width
}

# ------------------------------------------------------------------------------
# Ring: eight stages in a row, a dummy at each end
# ------------------------------------------------------------------------------

# place a cell with its origin at x y
proc place_cell {cell inst x y} {
    global cellbox
    lassign $cellbox($cell) c1 c2
    box [g [expr {$x + $c1}]]um [g [expr {$y + $c2}]]um [g [expr {$x + $c1}]]um [g [expr {$y + $c2}]]um
    getcell $cell
    identify $inst
    select cell $inst
    move to [g [expr {$x + $c1}]]um [g [expr {$y + $c2}]]um
}

proc ring {x0 y0} {
    global stagew stagepins ringinfo cellw entry
    set dummyw $cellw(vco_dummy)
    set xs0 [expr {$x0 + $dummyw + $entry}]
    place_cell vco_dummy DL $x0 $y0
    for {set k 0} {$k < 8} {incr k} {
        set x [expr {$xs0 + $k * $stagew}]
        place_cell vco_stage xs$k $x $y0
        tag PH$k metal2 [expr {$x + $stagepins(PH)}] [expr {$y0 + $stagepins(top) - 0.1}]
    }
    set xe [expr {$xs0 + 8 * $stagew}]
    set xd [expr {$xe + $entry}]
    place_cell vco_dummy DR $xd $y0
    set top [expr {$y0 + $stagepins(top)}]
    set xend [expr {$xd + $dummyw}]

    # rails and well across the gaps beside the dummies
    foreach gap [list [list [expr {$x0 + $dummyw}] $xs0] [list $xe $xd]] {
        lassign $gap a b
        rect metal1 $a [expr {$y0 + 0.1}] $b [expr {$y0 + 0.7}]
        rect metal1 $a [expr {$top - 1.0}] $b [expr {$top - 0.4}]
        rect nwell  $a [expr {$y0 + $stagepins(well1)}] $b [expr {$y0 + $stagepins(well2)}]
    }

    # crossing from the last stage back to the first
    set y0t [expr {$y0 + $stagepins(IP)}]
    set y1t [expr {$y0 + $stagepins(IN)}]
    set xp [expr {$xe - 0.3}]
    set xn [expr {$xe - 1.0}]
    set xa [expr {$xs0 + 1.6}]
    set xb [expr {$xs0 + 2.4}]
    set xc [expr {$xs0 + 0.5}]
    stack $xp $y0t 3 5
    hwire metal5 $y0t [expr {$xa - 0.12}] $xp
    vwire metal5 $xa [expr {$y1t - 0.12}] $y0t 0.24
    stack $xa $y1t 3 5
    via 3 $xn $y1t
    hwire metal4 $y1t [expr {$xb - 0.12}] $xn
    vwire metal4 $xb [expr {$y0t - 0.12}] [expr {$y1t + 0.12}] 0.24
    hwire metal4 $y0t $xc [expr {$xb + 0.12}]
    via 3 $xc $y0t

    # bias entry: each shared net leaves the first stage to the left and turns down
    set i 0
    foreach net {NBR VLG SK PBR VHG PDB} {
        set xcol [expr {$xs0 - 0.5 - $i * 0.6}]
        set y [expr {$y0 + $stagepins($net)}]
        hwire metal3 $y $xcol $xs0
        via 2 $xcol $y
        vwire metal2 $xcol [expr {$y0 - 1.0}] $y
        set ringinfo($net) $xcol
        incr i
    }
    set xcol [expr {$xs0 - 0.5 - $i * 0.6}]
    vwire metal2 $xcol [expr {$y0 - 1.0}] [expr {$top - 0.4}]
    via 1 $xcol [expr {$top - 0.4}]
    set ringinfo(VDD) $xcol
    set ringinfo(KICK) [expr {$xs0 + $stagepins(OP)}]
    set ringinfo(bottom) $y0
    set ringinfo(top) $top
    set ringinfo(x2) $xend
    return $xend
}

# ------------------------------------------------------------------------------
# V-to-I, ring bias and swing reference
# ------------------------------------------------------------------------------

proc mos {inst type w l d g s} {
    return [list $inst $type [list w $w l $l] [list D $d G $g S $s]]
}

proc copies {count inst type w l d g s} {
    set out {}
    for {set k 1} {$k <= $count} {incr k} { lappend out [mos $inst$k $type $w $l $d $g $s] }
    return $out
}

# interleave two lists of copies, a b a b ...
proc weave {a b} {
    set out {}
    foreach x $a y $b {
        if {$x ne ""} { lappend out $x }
        if {$y ne ""} { lappend out $y }
    }
    return $out
}

# series segments of one rppd, turned alternately so that every inner node
# stays in one channel
proc segment {inst index l nodes} {
    set a [lindex $nodes $index]
    set b [lindex $nodes [expr {$index + 1}]]
    set nets [expr {$index % 2 ? [list R2 $a R1 $b] : [list R1 $a R2 $b]}]
    return [list $inst[expr {$index + 1}] rppd [list w 0.5 l $l] $nets]
}

proc vtoi_cell {name} {
    global margin linkstep cellpins cellbox cellw vtoipins refnets
    cell_begin $name
    set n sg13_lv_nmos
    set p sg13_lv_pmos

    # input pair ABBA between dummies, then the I0 copies around their master
    set nrow [list \
        [mos DN1 $n 10 2 VSS VSS VSS] \
        [mos M1P_A $n 10 2 D1 VINP S1] [mos M1N_A $n 10 2 D2 VINN S2] \
        [mos M1N_B $n 10 2 D2 VINN S2] [mos M1P_B $n 10 2 D1 VINP S1] \
        [mos DN2 $n 10 2 VSS VSS VSS] \
        [mos MT1 $n 1.5 2 S1 G SK] [mos MSN $n 2 2 VSC G SK] [mos MCP $n 2 2 PR G SK] \
        [mos MREF $n 2 2 A G SK] \
        [mos MRD $n 2 2 RDY G SK] [mos MT2 $n 1.5 2 S2 G SK] \
        [mos MLDA $n 1 1 DA DA SK] [mos MLDB $n 1 1 G DA SK] \
        [mos MCC $n 10 10 VSS G VSS] \
        [mos MDN $n 2 2 DN DN SK] [mos MNN $n 2 2 NBR DN SK] \
    ]
    set nbr [weave [copies 8 MNB $n 0.5 1.5 NBR NBR SK] [copies 8 MPC $n 0.5 1.5 PBR NBR SK]]
    set nrow [concat $nrow $nbr [list \
        [mos MRHS1 $n 0.5 1.5 VHG NBR SK] [mos MRHS2 $n 0.5 1.5 VHG NBR SK] \
        [mos MRLS1 $n 0.5 1.5 SL NBR SK] [mos MRLS2 $n 0.5 1.5 SL NBR SK] \
        [mos MKICK $n 0.25 4.5 KICK NBR SK] \
        [mos MRL $n 4 0.18 VDD VLG SR] \
        [mos MEL1 $n 1 1 EA EA SK] [mos MEL2 $n 1 1 VLG EA SK] \
        [mos MCL $n 2 2 VSS VLG VSS] \
        [mos MSA1 $n 2 0.13 TA PHI1 VSC] [mos MSB1 $n 2 0.13 TB PHI2 VSC] \
        [mos MPV $n 0.5 0.13 VSC RDY PVS] [mos MPVS $n 0.5 0.13 PVS PDB VREFN] \
        [mos MRU $n 0.15 0.13 RDY PD SK] [mos MI2 $n 0.15 0.13 PDB PD VSS] \
        [mos MFT $n 4 0.13 SK PDB VSS] \
        [mos MO4 $n 0.3 0.13 NBR PD SK] [mos MO5 $n 0.3 0.13 VLG PD SK] \
        [mos MPD $n 0.3 0.13 G PD SK] \
    ]]

    # PMOS master of I0 among its copies
    set i0 [list \
        [mos MPI1 $p 0.5 2 PIC PR VDD] [mos MPR1 $p 0.5 2 PR PR VDD] \
        [mos MPI2 $p 0.5 2 PIC PR VDD] [mos MPR2 $p 0.5 2 PR PR VDD] \
        [mos MB1 $p 0.5 2 D1 PR VDD] [mos MPR3 $p 0.5 2 PR PR VDD] \
        [mos MB2 $p 0.5 2 D2 PR VDD] [mos MPR4 $p 0.5 2 PR PR VDD] \
        [mos MPI3 $p 0.5 2 PIC PR VDD] [mos MPR5 $p 0.5 2 PR PR VDD] \
        [mos MPI4 $p 0.5 2 PIC PR VDD] [mos MPI5 $p 0.5 2 PIC PR VDD] \
    ]
    set prow [concat [list \
        [mos MTAIL $p 1 1 CS PB VDD] [mos MINA $p 1 2 DA A CS] [mos MINB $p 1 2 G VREFN CS] \
        [mos M3P $p 2 2 NBR D1 VDD] [mos M2P $p 2 2 S1 D1 VDD] \
        [mos M2N $p 2 2 S2 D2 VDD] [mos M3N $p 2 2 DN D2 VDD] \
    ] $i0 [list [mos MPIC $p 2 0.5 NBR VSS PIC]] [copies 16 MD $p 1 1 PBR PBR VDD] [list \
        [mos MRH $p 4 0.18 VHG VHG VREFP] \
        [mos MET1 $p 1 1 CE PB VDD] [mos MEA $p 1 2 EA VSW CE] \
        [mos MEB $p 1 2 VLG SL CE] [mos MET2 $p 1 1 CE PB VDD] \
        [mos MSA2 $p 1 0.13 TA PHI1 VREFP] [mos MSB2 $p 1 0.13 TB PHI2 VREFP] \
        [mos MRP $p 1 1 RDY PB VDD] [mos MI1 $p 0.3 0.13 PDB PD VDD] \
        [mos MO1 $p 0.3 0.13 D1 PDB VDD] [mos MO2 $p 0.3 0.13 D2 PDB VDD] \
        [mos MO3 $p 0.3 0.13 PBR PDB VDD] [mos MO6 $p 0.3 0.13 PR PDB VDD] \
    ]]

    set exits {
        VINP bottom VINN bottom VREFP bottom VREFN bottom PB bottom PD bottom PHI1 bottom PHI2 bottom
        PBR top NBR top VHG top VLG top PDB top SK top KICK top VDD top
    }

    set nend [row N n NG NS $margin $nrow 0.4]
    set pend [row P p PS PG $margin $prow 0.3]
    set where [channels [list n $nrow p $prow]]

    # a column in the link zone for every net found in two places; the nets of the
    # reference cell leave on the right, at the height of the NMOS row
    set xl [expr {max($nend, $pend) + 0.8}]
    foreach net [lsort [dict keys $where]] {
        set places [dict get $where $net]
        if {[dict exists $exits $net] && $net ne "VDD"} { lappend places edge:[dict get $exits $net] }
        if {$net eq "VSS"} { lappend places rail:VSS }
        if {$net eq "VDD"} { lappend places rail:VDD edge:top }
        set side [lsearch $refnets $net]
        if {$side >= 0} { lappend places edge:right@$side }
        if {[llength $places] < 2} continue
        link $net $xl $places
        set vtoipins($net) $xl
        set xl [expr {$xl + $linkstep}]
    }
    set width [expr {$xl + 0.4}]

    set top [stackup $width {
        {rail VSS} {chan NG} {row N} {chan NS} {well on} {chan PS} {row P} {chan PG} {space 1.0} {rail VDD}
        {well off}
    }]
    global sidebase rowinfo dev
    set sidebase [expr {$dev([lindex $rowinfo(N,insts) 0],y) + 0.5}]
    set vtoipins(side) $sidebase
    cell_draw $name $width $top
    set vtoipins(top) $top
    return $width
}

# channels of every net, from a cell's device tables
proc channels {tables} {
    set where {}
    foreach {kind items} $tables {
        foreach item $items {
            if {[lindex $item 0] eq "gap"} continue
            foreach {term net} [lindex $item 3] {
                set up [expr {[side $kind $term] eq "up"}]
                switch $kind {
                    n   { set chan [expr {$up ? "NS" : "NG"}] }
                    p   { set chan [expr {$up ? "PG" : "PS"}] }
                    res { set chan [expr {$up ? "RT" : "RB"}] }
                }
                if {![dict exists $where $net] || $chan ni [dict get $where $net]} { dict lappend where $net $chan }
            }
        }
    }
    return $where
}

# Resistors and the swing reference caps, beside the transistors. Their nets
# enter on the left, each at the height given by its place in refnets.
proc ref_cell {name} {
    global margin linkstep cellbox cellw refnets refpins sidebase dev rowinfo
    cell_begin $name

    # R0 and RDEG interdigitated, same width and near-equal segments, dummies at the ends
    set r0 [list VREFP RA1 RA2 RA3 RA4 RA5 RA6 RA7 A]
    set rd [list S1 RD1 S2]
    set rs [list SR RS1 SL]
    set rf [list VSC RF1 RF2 RF3 RF4 RF5 RF6 RF7 VSW]
    set lr0 18.885
    set lrd 19.865
    set rrow [list \
        [list RDUM1 rppd [list w 0.5 l $lr0] {R1 VSS R2 VSS}] \
        [segment RREF 0 $lr0 $r0] [segment RREF 1 $lr0 $r0] [segment RDEG 0 $lrd $rd] \
        [segment RREF 2 $lr0 $r0] [segment RREF 3 $lr0 $r0] [segment RREF 4 $lr0 $r0] \
        [segment RREF 5 $lr0 $r0] [segment RDEG 1 $lrd $rd] \
        [segment RREF 6 $lr0 $r0] [segment RREF 7 $lr0 $r0] \
        [list RDUM2 rppd [list w 0.5 l $lr0] {R1 VSS R2 VSS}] \
        {gap 2.0} \
        [segment RS 0 17.865 $rs] [segment RS 1 17.865 $rs] \
        {gap 2.0} \
    ]
    for {set k 0} {$k < 8} {incr k} { lappend rrow [segment RF $k 23.76 $rf] }

    set caps {CA 16.5 TA CB 16.5 TB CF 28.9 VSC CF2 18.3 VSW}
    set where [channels [list res $rrow]]
    foreach {inst size top} $caps {
        foreach net [list $top VSS] {
            if {![dict exists $where $net] || "RT" ni [dict get $where $net]} { dict lappend where $net RT }
        }
    }

    set xl 0.4
    foreach net $refnets {
        link $net $xl [concat [dict get $where $net] edge:left@[lsearch $refnets $net]]
        set xl [expr {$xl + $linkstep}]
    }
    set rend [row R res RB RT [expr {$xl + 1.0}] $rrow 0.6]

    # caps hang from the upper channel, beside the resistors
    set x [expr {$rend + 3.0}]
    foreach {inst size top} $caps {
        cap_pins $inst $size $size $x RT $top VSS
        set x [expr {$x + $size + 1.2 + 3.0}]
    }
    fixed RT 0 VSS 1e9 -1e9
    fixed RT 1 TA  1e9 -1e9
    fixed RT 2 TB  1e9 -1e9
    fixed RT 3 VSC 1e9 -1e9
    fixed RT 4 VSW 1e9 -1e9
    set width [expr {$x - 2.0}]

    set top [stackup $width {{space 0.5} {chan RB} {row R} {chan RT} {space 2.0}}]
    foreach {inst size net} $caps { cap_draw $inst 1 }
    set sidebase [expr {$dev([lindex $rowinfo(R,insts) 0],y) + 1.0}]
    set refpins(side) $sidebase
    cell_draw $name $width $top
    set refpins(top) $top
    return $width
}

# ------------------------------------------------------------------------------
# Core: V-to-I below the ring, inside its own guard ring
# ------------------------------------------------------------------------------

proc guard {x1 y1 x2 y2} {
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + 0.6}]  $x1 [expr {$y2 - 0.6}] $x2 $y2 \
                            $x1 $y1 [expr {$x1 + 0.6}] $y2  [expr {$x2 - 0.6}] $y1 $x2 $y2] {
        rect psubdiff $a $b $c $d
        rect metal1 $a $b $c $d
    }
    foreach {a b c d} [list [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y1 + 0.45}] \
                            [expr {$x1 + 0.15}] [expr {$y2 - 0.45}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}] \
                            [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x1 + 0.45}] [expr {$y2 - 0.15}] \
                            [expr {$x2 - 0.45}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]] {
        rect psubdiffcont $a $b $c $d
    }
}

proc core {} {
    global vtoipins refpins ringinfo curcell cellw refnets
    load vco_core
    set curcell vco_core

    # V-to-I placement, its resistors and caps to the right at the height of their nets
    set xv 2.0
    set yv 0.0
    place_cell vco_vtoi xvi $xv $yv
    set vright [expr {$xv + $cellw(vco_vtoi)}]
    set xr [expr {$vright + 1.0}]
    set yr [expr {$yv + $vtoipins(side) - $refpins(side)}]
    place_cell vco_ref xref $xr $yr
    for {set i 0} {$i < [llength $refnets]} {incr i} {
        hwire metal3 [expr {$yv + $vtoipins(side) + $i * 0.5}] $vright $xr
    }
    set vtop [expr {$yv + $vtoipins(top)}]
    set gtop [expr {max($vtop, $yr + $refpins(top)) + 1.6}]
    set gbottom [expr {min($yv, $yr) - 1.6}]
    guard [expr {$xv - 1.6}] $gbottom [expr {$xr + $cellw(vco_ref) + 1.6}] $gtop
    rect metal1 $xv [expr {$gbottom + 0.6}] [expr {$xv + 0.3}] [expr {$yv + 0.7}]

    set nets {NBR VLG SK PBR VHG PDB KICK VDD}
    set ybus [expr {$gtop + 1.0}]
    set y0 [expr {$ybus + [llength $nets] * 0.6 + 1.6}]
    ring 0 $y0

    # bias bus from the V-to-I exits to the ring's entry
    set i 0
    foreach net $nets {
        set y [expr {$ybus + $i * 0.6}]
        set xa [expr {$xv + $vtoipins($net)}]
        set xb $ringinfo($net)
        set yb [expr {$net eq "KICK" ? $y0 + 0.2 : $y0 - 1.0}]
        vwire metal2 $xa $vtop $y
        via 2 $xa $y
        hwire metal3 $y $xa $xb
        via 2 $xb $y
        vwire metal2 $xb $y $yb
        incr i
    }

    # ring ground to the guard ring
    rect metal1 [expr {$xv - 1.6}] [expr {$gtop - 0.6}] [expr {$xv - 1.0}] [expr {$y0 + 0.7}]
    rect metal1 [expr {$xv - 1.6}] [expr {$y0 + 0.1}] [expr {$xv + 0.3}] [expr {$y0 + 0.7}]

    # ports
    foreach net {VINP VINN VREFP VREFN PB PD PHI1 PHI2} {
        set x [expr {$xv + $vtoipins($net)}]
        vwire metal2 $x [expr {$gbottom - 0.8}] [expr {$yv + 0.1}]
        tag $net metal2 $x [expr {$gbottom - 0.7}]
    }
    tag VSS metal1 [expr {$xv - 1.3}] [expr {$gbottom + 0.3}]
    tag VDD metal1 0.5 [expr {$ringinfo(top) - 0.7}]
}

# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------

stage_cell vco_stage 0
stage_cell vco_dummy 1
ref_cell vco_ref
vtoi_cell vco_vtoi
core
load vco_core
select top cell
writeall force
gds write $out/vco_core.gds
quit -noprompt
