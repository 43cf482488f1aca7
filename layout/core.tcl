# ---------------------------------------------------------------------------
# core.tcl    Splitter, trim banks and quads of the Hogdub core
# ---------------------------------------------------------------------------

# ---------------------------------------------------------------------------
# Device sizes
# ---------------------------------------------------------------------------
# Schematic instance names, sizes in um. The N half takes the sizes of the
# P half. MOS entries hold total width and finger count as in the schematic.
# LVS holds these to the schematic, so a size changed there is copied here.

array set size {
    XCAP        {w 26   l 26}
    XRBP        {w 1    l 3.6}
    XRIP        {w 7    l 1.3}
    XCIP        {w 7.2  l 7.2}
    XCQP        {w 7.5  l 7.5}
    XRQP        {w 5    l 2.1}
    XMR         {w 5    l 0.13 ng 2}
    XRVI        {w 1    l 7.5}
    XCVI        {w 20   l 20}
    XCVQ        {w 20   l 20}
    unit        {w 3    l 3}
    XS0         {w 3    l 0.13 ng 2}
    XS1         {w 6    l 0.13 ng 4}
    XS2         {w 12   l 0.13 ng 8}
    XS3         {w 24   l 0.13 ng 16}
    XS4         {w 48   l 0.13 ng 32}
    XRSIP       {w 32   l 0.5}
    XDOUBLER    {w 10   l 0.13 ng 4}
    XMODULATOR  {w 20   l 0.13 ng 4}
}

set out_dir build/layout
if {[info exists env(LAYOUT_DIR)]} { set out_dir $env(LAYOUT_DIR) }

# ---------------------------------------------------------------------------
# Rules and pitches
# ---------------------------------------------------------------------------
# Widths and spaces keep a margin over the kit's minimums.

set wire       0.3      ;# Metal1 to Metal4 signal width
set track      0.9      ;# trunk pitch
set via_small  0.3      ;# Via1 to Via4 pad
set via_top    0.62     ;# TopVia1 pad
set tm_min     1.64     ;# TopMetal1 width and space
set m5_space   0.6      ;# Metal5 space to a plate
set mim_ring   0.6      ;# Metal5 around a MIM, drawn by the generator
set plate_tab  1.2      ;# Metal5 tab above each unit for its vias
set piece_gap  0.8      ;# space between MOS pieces in a row
set axis_gap   2.0      ;# extra space between the banks, against coupling
set block_gap  2.0      ;# space between blocks

# ---------------------------------------------------------------------------
# Drawing helpers
# ---------------------------------------------------------------------------

proc ongrid {v} { return [expr {round($v / 0.005) * 0.005}] }

proc rect {layer x1 y1 x2 y2} {
    box values [ongrid [expr {min($x1, $x2)}]] [ongrid [expr {min($y1, $y2)}]] \
        [ongrid [expr {max($x1, $x2)}]] [ongrid [expr {max($y1, $y2)}]]
    paint $layer
}

proc hwire {layer x1 x2 y {w 0.3}} {
    rect $layer $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}]
}

proc vwire {layer x y1 y2 {w 0.3}} {
    rect $layer [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2
}

proc square {layer x y s} {
    rect $layer [expr {$x - $s / 2.0}] [expr {$y - $s / 2.0}] \
        [expr {$x + $s / 2.0}] [expr {$y + $s / 2.0}]
}

# Via stack between metal levels lo and hi (6 is TopMetal1). Levels in
# between get a pad of the minimum metal area.
proc stack {lo hi x y} {
    global via_small via_top tm_min
    for {set k $lo} {$k < $hi} {incr k} {
        if {$k == 5} {
            square via5 $x $y $via_top
            square metal6 $x $y $tm_min
        } else {
            square via$k $x $y $via_small
        }
        if {$k > $lo && $k < 5} { square metal$k $x $y 0.4 }
    }
}

proc pin {name layer x y} {
    box values [ongrid $x] [ongrid $y] [ongrid $x] [ongrid $y]
    label $name c $layer
}

# Generator cell, one for each distinct parameter set
proc device {gen params} {
    global devices devbox
    set key "$gen $params"
    if {[info exists devices($key)]} { return $devices($key) }
    set name "${gen}_[array size devices]"
    load $name -silent
    box values 0 0 0 0
    sg13g2::${gen}_draw [dict merge [sg13g2::${gen}_defaults] $params]
    select top cell
    set devbox($name) [box values]
    select clear
    set devices($key) $name
    return $name
}

# Place a cell with its bounding box centred on (x, y); returns that box.
proc put {cell x y {orient 0}} {
    global top
    load $top
    box values 0 0 0 0
    set inst [getcell $cell $orient]
    select cell $inst
    lassign [box values] x1 y1 x2 y2
    move e [ongrid [expr {$x - ($x1 + $x2) / 2.0}]]
    move n [ongrid [expr {$y - ($y1 + $y2) / 2.0}]]
    set b [box values]
    select clear
    return $b
}

proc cell_size {cell} {
    global devbox
    lassign $devbox($cell) x1 y1 x2 y2
    return [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

# ---------------------------------------------------------------------------
# Device cells
# ---------------------------------------------------------------------------

proc cap_cell {name} {
    global size
    return [device cap_cmim $size($name)]
}

proc res_cell {name} {
    global size
    return [device rppd [dict merge $size($name) {bar 0 guard 0}]]
}

# MOS piece of nf fingers with gate contacts below the diffusion only
proc mos_cell {w l nf {outer_via 100}} {
    return [device sg13_lv_nmos [list w $w l $l nf $nf guard 0 \
        conn_gates 1 topc 0 botc 1 viadrn $outer_via]]
}

# Piece geometry: strip centres from the left (even strips are the outer
# diffusions), diffusion edges and the gate bar centre.
proc piece {cell x y w nf} {
    lassign [put $cell $x $y] x1 y1 x2 y2
    set pitch [expr {($x2 - $x1 - 0.3) / $nf}]
    set strips {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend strips [expr {$x1 + 0.15 + $i * $pitch}]
    }
    set dtop [expr {$y2 - 0.18}]
    set dbot [expr {$dtop - $w}]
    return [dict create x1 $x1 y1 $y1 x2 $x2 y2 $y2 strips $strips \
        dtop $dtop dbot $dbot gate [expr {$dbot - 0.22}]]
}

# Metal3 bar across a piece with Via2 on strips of one parity (or all)
proc piece_bar {p parity y} {
    global via_small
    set strips [dict get $p strips]
    set step [expr {$parity eq "all" ? 1 : 2}]
    set first [expr {$parity eq "all" ? 0 : $parity}]
    for {set i $first} {$i < [llength $strips]} {incr i $step} {
        square via2 [lindex $strips $i] $y $via_small
    }
    hwire metal3 [expr {[lindex $strips 0] - 0.15}] \
        [expr {[lindex $strips end] + 0.15}] $y $via_small
}

# Shorted dummy: every strip on one bar and the gate tied to the first strip
proc piece_dummy {p y} {
    piece_bar $p all $y
    set x [lindex [dict get $p strips] 0]
    rect metal1 [expr {$x - 0.13}] [dict get $p gate] [expr {$x + 0.13}] \
        [expr {[dict get $p dbot] + 0.3}]
}

proc resistor {name x y {orient 0}} {
    lassign [put [res_cell $name] $x $y $orient] x1 y1 x2 y2
    if {$orient eq "90"} {
        return [list [list [expr {$x1 + 0.19}] $y] [list [expr {$x2 - 0.19}] $y]]
    }
    return [list [list $x [expr {$y2 - 0.19}]] [list $x [expr {$y1 + 0.19}]]]
}

proc capacitor {name x y} {
    return [put [cap_cell $name] $x $y]
}

set top core
load $top -silent
units microns
snap internal

# ---------------------------------------------------------------------------
# Cells
# ---------------------------------------------------------------------------

foreach name {XCAP XCIP XCQP XCVI XCVQ unit} { cap_cell $name }
foreach name {XRBP XRIP XRQP XRVI XRSIP} { res_cell $name }
proc finger {name} {
    global size
    return [ongrid [expr {double([dict get $size($name) w]) / [dict get $size($name) ng]}]]
}
# The switches' outer (ground) strips stay on Metal1, which keeps Metal2
# off the sides of the capacitor-side strips.
foreach name {XS0 XS1 XS2 XS3 XS4} {
    set switch($name) [mos_cell [finger $name] [dict get $size($name) l] \
        [dict get $size($name) ng] 0]
}
foreach name {XDOUBLER XMODULATOR} {
    set pieces($name) [mos_cell [finger $name] [dict get $size($name) l] \
        [expr {[dict get $size($name) ng] / 2}]]
}
set bias_cell [mos_cell [finger XMR] [dict get $size(XMR) l] \
    [dict get $size(XMR) ng]]
load $top

# ---------------------------------------------------------------------------
# Quads
# ---------------------------------------------------------------------------
# Each device is split into two pieces of half its fingers, placed 1 2 3 4
# 4 3 2 1 about the axis with a shorted dummy at each end. Sources come up
# to two Metal3 trunks above the row, gates go down to two Metal2 trunks
# below it and drains down to two Metal3 trunks under those.

set quad_order {dummy 1 2 3 4 4 3 2 1 dummy}
set quad_pins  {1 {VO VC VI} 2 {VO VCB VIB} 3 {VOB VCB VI} 4 {VOB VC VIB}}

# Draws the quad whose upper source trunk is at y_source; nets maps the quad
# ports to core nets. Returns the trunk heights, the half width and the
# points where the dummies drop to ground.
proc quad {name y_source nets} {
    global size pieces quad_order quad_pins piece_gap track wire via_small
    set cell $pieces($name)
    set w [finger $name]
    set nf [expr {[dict get $size($name) ng] / 2}]
    lassign [cell_size $cell] pw ph

    set trunk([dict get $nets VI])  $y_source
    set trunk([dict get $nets VIB]) [expr {$y_source - $track}]
    set y_top [expr {$y_source - $track - 0.8}]
    set y_mid [expr {$y_top - $ph / 2.0}]
    set y_bot [expr {$y_top - $ph}]
    set trunk([dict get $nets VC])  [expr {$y_bot - 0.8}]
    set trunk([dict get $nets VCB]) [expr {$y_bot - 0.8 - $track}]
    set trunk([dict get $nets VO])  [expr {$y_bot - 0.8 - 2 * $track}]
    set trunk([dict get $nets VOB]) [expr {$y_bot - 0.8 - 3 * $track}]

    set n [llength $quad_order]
    set span [expr {$n * $pw + ($n - 1) * $piece_gap}]
    set x_left [expr {-$span / 2.0 - 0.6}]
    set x_right [expr {$span / 2.0 + 0.6}]
    foreach port {VI VIB} {
        hwire metal3 $x_left $x_right $trunk([dict get $nets $port]) 0.4
    }
    foreach port {VC VCB} {
        hwire metal2 $x_left $x_right $trunk([dict get $nets $port]) 0.4
    }
    foreach port {VO VOB} {
        hwire metal3 $x_left $x_right $trunk([dict get $nets $port]) 0.4
    }

    set dummies {}
    for {set i 0} {$i < $n} {incr i} {
        set x [expr {-$span / 2.0 + $pw / 2.0 + $i * ($pw + $piece_gap)}]
        set p [piece $cell $x $y_mid $w $nf]
        set strips [dict get $p strips]
        set y_s [expr {[dict get $p dtop] - 0.45}]
        set y_d [expr {[dict get $p dbot] + 0.45}]
        set device [lindex $quad_order $i]
        if {$device eq "dummy"} {
            piece_dummy $p $y_d
            lappend dummies [list [lindex $strips 0] $y_d]
            continue
        }
        lassign [dict get $quad_pins $device] drain gate source
        set y_sn $trunk([dict get $nets $source])
        set y_dn $trunk([dict get $nets $drain])
        set y_gn $trunk([dict get $nets $gate])

        # source up
        piece_bar $p 1 $y_s
        set xs [lindex $strips 1]
        vwire metal4 $xs $y_s $y_sn 0.26
        stack 3 4 $xs $y_s
        stack 3 4 $xs $y_sn

        # drain down
        piece_bar $p 0 $y_d
        set xd [lindex $strips 0]
        vwire metal4 $xd $y_d $y_dn 0.26
        stack 3 4 $xd $y_d
        stack 3 4 $xd $y_dn

        # gate down
        set xg [lindex $strips 1]
        vwire metal1 $xg [dict get $p gate] $y_gn $wire
        stack 1 2 $xg $y_gn
    }
    return [list [array get trunk] [expr {$span / 2.0}] $dummies]
}

# ---------------------------------------------------------------------------
# Floor plan
# ---------------------------------------------------------------------------
# From the bottom: quad ground trunk, modulator, doubler, top-plate
# collectors, unit array, trim tracks, switches and their ground bus, bias.
# The P half lies at negative x and the N half is its mirror image.

set unit_w   [dict get $size(unit) w]
set plate_w  [expr {$unit_w + 2 * $mim_ring}]
set plate_h  [expr {[dict get $size(unit) l] + 2 * $mim_ring}]
set pitch_x  [expr {$plate_w + $m5_space}]
set pitch_y  [expr {$plate_h + $plate_tab + $m5_space}]
set tab_y    [expr {$plate_h / 2.0 + $plate_tab / 2.0}]
set contact  [expr {$unit_w - 0.4}]
set strap_w  [expr {max($tm_min, $contact)}]

# Quad rows
lassign [quad XMODULATOR 0 {VI DP VIB DN VC BBP VCB BBN VO MP VOB MN}] \
    trunks_mod half_mod dummies_mod
array set trunk $trunks_mod
# the doubler's drain trunks are the modulator's source trunks
set y_doubler [expr {$trunk(DP) + 3 * $track + 1.6 + \
    [lindex [cell_size $pieces(XDOUBLER)] 1]}]
lassign [quad XDOUBLER $y_doubler {VI IPD VIB IND VC QP VCB QN VO DP VOB DN}] \
    trunks_dbl half_dbl dummies_dbl
array set trunk $trunks_dbl
set half_quad [expr {max($half_mod, $half_dbl)}]

# quad ground trunk with substrate taps, and the dummies' risers
set y_ground [expr {$trunk(MN) - $track - 0.2}]
rect psd -$half_quad [expr {$y_ground - 0.3}] $half_quad [expr {$y_ground + 0.3}]
rect psc [expr {-$half_quad + 0.1}] [expr {$y_ground - 0.1}] [expr {$half_quad - 0.1}] [expr {$y_ground + 0.1}]
rect metal1 -$half_quad [expr {$y_ground - 0.2}] $half_quad [expr {$y_ground + 0.2}]
for {set x [expr {-$half_quad + 0.5}]} {$x < $half_quad} {set x [expr {$x + 4.0}]} {
    stack 1 3 $x $y_ground
}
foreach d [concat $dummies_mod $dummies_dbl] {
    lassign $d x y
    vwire metal4 $x $y_ground $y 0.26
    stack 3 4 $x $y
    stack 3 4 $x $y_ground
}

# ---------------------------------------------------------------------------
# Source resistors and top-plate collectors
# ---------------------------------------------------------------------------
# Each source resistor stands beside the doubler at the end of its trunk,
# below the collector bar, and hangs down past the gate trunks, which cross
# it on Metal2. Its terminals stay on Metal1 for that reason. One TopMetal1
# bar for each bank lies over the doubler's source trunks.

set bar_bottom [expr {$trunk(IND) - 0.9}]
set bar_top    [expr {$trunk(IPD) + 0.9}]
set y_row0     [expr {$bar_top + $tm_min + $contact / 2.0 + 0.2}]
set rs_cell    [device rppd [dict merge $size(XRSIP) {bar 0 guard 0 vias 0}]]
load $top
lassign [cell_size $rs_cell] rs_w rs_h
set x_rs       [expr {$half_quad + 0.6 + 1.6 + $rs_h / 2.0}]
set x_stack    [expr {$x_rs + $rs_h / 2.0 + 1.2}]
foreach s {-1 1} net {IPD IND} {
    set y $trunk($net)
    set y_rs [expr {$bar_top - $rs_w / 2.0}]
    lassign [put $rs_cell [expr {$s * $x_rs}] $y_rs 90] x1 y1 x2 y2
    set inner [expr {$s < 0 ? $x2 - 0.19 : $x1 + 0.19}]
    set outer [expr {$s < 0 ? $x1 + 0.19 : $x2 - 0.19}]
    stack 1 3 $inner $y
    stack 1 3 $outer $y
    hwire metal3 [expr {$s * $half_quad}] [expr {$inner + $s * 0.25}] $y 0.4
    hwire metal3 [expr {$outer - $s * 0.25}] [expr {$s * ($x_stack + 0.35)}] $y 0.4
    stack 3 6 [expr {$s * $x_stack}] $y
}

# ---------------------------------------------------------------------------
# Unit array
# ---------------------------------------------------------------------------
# Ten columns by ten rows of units. The outer ring is dummy, shorted top to
# bottom and tied to ground through its Metal5. Each bank fills four columns
# of eight rows, 31 units and one spare that is shorted onto its top plate
# strap, as is the ring row below the banks, which the straps cross.
# Bank columns are counted from the axis; bit 4 takes columns 0 and 2, bit 3
# column 1, and column 3 holds bits 0, 1, 2 and the spare from the top, so
# the small bits' lines pass under no other bit's plates.

set columns 10
set rows    10
proc col_x {c} {
    global pitch_x columns axis_gap
    set side [expr {2 * $c < $columns ? -1 : 1}]
    return [expr {($c - ($columns - 1) / 2.0) * $pitch_x + $side * $axis_gap / 2.0}]
}
proc row_y {r} { global pitch_y y_row0;   return [expr {$y_row0 + $r * $pitch_y}] }

set fill_order {0 2 1 3}
set groups {4 16 3 8 0 1 1 2 2 4 spare 1}
set slots {}
foreach k $fill_order {
    for {set r [expr {$rows - 2}]} {$r >= 1} {incr r -1} { lappend slots [list $k $r] }
}
set i 0
foreach {bit count} $groups {
    for {set n 0} {$n < $count} {incr n} {
        lassign [lindex $slots $i] k r
        set role($k,$r) $bit
        incr i
    }
}
if {$i != [llength $slots]} { error "trim array: [llength $slots] slots for $i units" }

# bit lines: one Metal4 line for each bit in each column, spread across it
foreach k $fill_order {
    set bits {}
    for {set r [expr {$rows - 2}]} {$r >= 1} {incr r -1} {
        if {$role($k,$r) ne "spare" && [lsearch $bits $role($k,$r)] < 0} {
            lappend bits $role($k,$r)
        }
    }
    set n [llength $bits]
    for {set j 0} {$j < $n} {incr j} {
        set offset($k,[lindex $bits $j]) [expr {$n == 1 ? 0 : \
            (($j - ($n - 1) / 2.0) * 1.1)}]
    }
}

set unit_cell [cap_cell unit]
set y_ring_top [expr {[row_y [expr {$rows - 1}]] + $plate_h / 2.0 + $plate_tab}]
foreach s {-1 1} bank {P N} {
    foreach k $fill_order {
        set c [expr {$s < 0 ? $columns / 2 - 1 - $k : $columns / 2 + $k}]
        set x [col_x $c]
        # strap from the collector to the top active row
        vwire metal6 $x $bar_bottom [expr {[row_y [expr {$rows - 2}]] + $contact / 2.0}] $strap_w
        for {set r 0} {$r < $rows - 1} {incr r} {
            set y [row_y $r]
            put $unit_cell $x $y
            rect metal5 [expr {$x - $plate_w / 2.0}] [expr {$y + $plate_h / 2.0}] \
                [expr {$x + $plate_w / 2.0}] [expr {$y + $plate_h / 2.0 + $plate_tab}]
            set y_tab [expr {$y + $tab_y}]
            if {$r == 0 || $role($k,$r) eq "spare"} {
                stack 5 6 $x $y_tab
                vwire metal6 $x $y $y_tab $strap_w
                continue
            }
            set bit $role($k,$r)
            set xb [expr {$x + $s * $offset($k,$bit)}]
            stack 4 5 $xb $y_tab
            if {![info exists line_low($bank,$k,$bit)] || $y_tab < $line_low($bank,$k,$bit)} {
                set line_low($bank,$k,$bit) $y_tab
            }
            set line_x($bank,$k,$bit) $xb
        }
    }
    # collector bar
    set x_inner [expr {$s * ([col_x [expr {$columns / 2}]] - $strap_w / 2.0)}]
    set x_outer [expr {$s * ([col_x [expr {$columns - 2}]] + $strap_w / 2.0)}]
    set bar_outer($bank) [expr {$s * max(abs($x_outer), $x_stack + 0.63)}]
    rect metal6 $x_inner $bar_bottom $bar_outer($bank) $bar_top
}

# ring: side columns and top row, one Metal5 piece on ground
set x_ring [expr {[col_x [expr {$columns - 1}]] + $plate_w / 2.0}]
foreach c [list 0 [expr {$columns - 1}]] {
    set x [col_x $c]
    for {set r 0} {$r < $rows} {incr r} {
        put $unit_cell $x [row_y $r]
        stack 5 6 $x [expr {[row_y $r] + $tab_y}]
    }
    rect metal5 [expr {$x - $plate_w / 2.0}] [expr {[row_y 0] - $plate_h / 2.0}] \
        [expr {$x + $plate_w / 2.0}] $y_ring_top
    vwire metal6 $x [expr {[row_y 0] - $contact / 2.0}] \
        [expr {[row_y [expr {$rows - 1}]] + $tab_y + $tm_min / 2.0}] $strap_w
}
set y_top_row [row_y [expr {$rows - 1}]]
for {set c 1} {$c < $columns - 1} {incr c} {
    set x [col_x $c]
    put $unit_cell $x $y_top_row
    stack 5 6 $x [expr {$y_top_row + $tab_y}]
    vwire metal6 $x [expr {$y_top_row - $contact / 2.0}] \
        [expr {$y_top_row + $tab_y + $tm_min / 2.0}] $strap_w
}
rect metal5 -$x_ring [expr {$y_top_row - $plate_h / 2.0}] $x_ring $y_ring_top

# ---------------------------------------------------------------------------
# Switches
# ---------------------------------------------------------------------------
# One row for each bank, bit 4 next to the axis and the small bits beside
# it. The capacitor side is on the inner diffusions, which are fewer than
# the outer ones. Bit lines jog on Metal3 tracks to a drain riser, gates
# drop on Metal2 to the trim trunks and sources run up on Metal1 to the
# ground bus, which carries the taps.

set bit_order {4 3 2 1 0}
set switch_order {4 0 1 2 3}
set y_jog0  [expr {$y_ring_top + 1.0}]
set y_trim0 [expr {$y_jog0 + [llength $bit_order] * $track + 0.6}]
foreach bit $bit_order {
    set idx [lsearch $bit_order $bit]
    set y_jog($bit)  [expr {$y_jog0 + $idx * $track}]
    set y_trim($bit) [expr {$y_trim0 + $idx * $track}]
}
set switch_h [lindex [cell_size $switch(XS4)] 1]
set y_switch [expr {$y_trim(0) + 0.8 + $switch_h / 2.0}]

foreach s {-1 1} bank {P N} {
    set x [expr {$s * 1.8}]
    foreach bit $switch_order {
        set name XS$bit
        lassign [cell_size $switch($name)] sw sh
        set xc [expr {$x + $s * $sw / 2.0}]
        set x [expr {$x + $s * ($sw + $piece_gap)}]
        set p [piece $switch($name) $xc $y_switch [finger $name] [dict get $size($name) ng]]
        set strips [dict get $p strips]
        set y_d [expr {[dict get $p dbot] + 0.45}]
        piece_bar $p 1 $y_d

        # drain riser on the strip farthest from other bits' lines
        set best -1
        for {set i 1} {$i < [llength $strips]} {incr i 2} {
            set xs [lindex $strips $i]
            set clear 1e9
            foreach key [array names line_x $bank,*] {
                if {[lindex [split $key ,] 2] == $bit} { continue }
                set clear [expr {min($clear, abs($xs - $line_x($key)))}]
            }
            if {$clear > $best} { set best $clear; set x_riser $xs }
        }
        if {$best < 0.6} { error "$name: drain riser $best um from a bit line" }
        vwire metal4 $x_riser $y_jog($bit) $y_d 0.26
        stack 3 4 $x_riser $y_d
        stack 3 4 $x_riser $y_jog($bit)

        # bit lines and their jog
        set xs [list $x_riser]
        foreach key [array names line_x $bank,*] {
            if {[lindex [split $key ,] 2] != $bit} { continue }
            set lx $line_x($key)
            vwire metal4 $lx $line_low($key) $y_jog($bit) 0.26
            stack 3 4 $lx $y_jog($bit)
            lappend xs $lx
        }
        hwire metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] \
            $y_jog($bit) $via_small

        # gate to its trim trunk
        set xg [expr {([lindex $strips 0] + [lindex $strips 1]) / 2.0}]
        vwire metal2 $xg $y_trim($bit) [dict get $p gate] 0.2
        stack 2 3 $xg $y_trim($bit)

        # sources to the ground bus
        set y_bus [expr {[dict get $p dtop] + 0.5}]
        for {set i 0} {$i < [llength $strips]} {incr i 2} {
            vwire metal1 [lindex $strips $i] [expr {[dict get $p dtop] - 0.3}] \
                [expr {$y_bus + 0.4}] 0.26
        }
    }
    set row_end($bank) $x
}

set x_gnd [expr {max(abs($row_end(P)), abs($row_end(N))) + 1.2}]
set x_trim_end [expr {$x_gnd + 1.0}]
foreach bit $bit_order {
    hwire metal3 -$x_trim_end $x_trim_end $y_trim($bit) 0.4
}

# ground bus with substrate taps, tied to the ring at both ends
set y_bus [expr {$y_switch + $switch_h / 2.0 + 0.5}]
rect metal1 -$x_gnd $y_bus $x_gnd [expr {$y_bus + 0.8}]
rect psd [expr {-$x_gnd + 0.3}] [expr {$y_bus + 0.2}] [expr {$x_gnd - 0.3}] [expr {$y_bus + 0.6}]
rect psc [expr {-$x_gnd + 0.4}] [expr {$y_bus + 0.3}] [expr {$x_gnd - 0.4}] [expr {$y_bus + 0.5}]
set y_bus_mid [expr {$y_bus + 0.4}]
foreach s {-1 1} {
    set xg [expr {$s * $x_gnd}]
    rect metal5 [expr {$s * $x_ring}] [expr {$y_top_row + $tab_y - 0.5}] \
        [expr {$xg + $s * 0.5}] [expr {$y_top_row + $tab_y + 0.5}]
    stack 4 5 $xg [expr {$y_top_row + $tab_y}]
    vwire metal4 $xg [expr {$y_top_row + $tab_y}] $y_bus_mid 0.3
    stack 1 4 $xg $y_bus_mid
}

# ---------------------------------------------------------------------------
# Bias
# ---------------------------------------------------------------------------
# VQ and VI trunks run across the top. The diode device and the VI resistor
# sit between them and the two bias capacitors above.

set y_vq [expr {$y_bus + 0.8 + 1.0}]
set y_vi [expr {$y_vq + $track}]

# diode device: drain and gate on VQ, source on VI
set p [piece $bias_cell -1.5 [expr {$y_vi + 1.2 + [lindex [cell_size $bias_cell] 1] / 2.0}] \
    [finger XMR] [dict get $size(XMR) ng]]
lassign [dict get $p strips] x_drain x_source
set y_bar [expr {[dict get $p dbot] + 0.45}]
piece_bar $p 0 $y_bar
stack 3 4 $x_drain $y_bar
vwire metal4 $x_drain $y_vq $y_bar 0.26
stack 3 4 $x_drain $y_vq
stack 2 4 $x_source [expr {$y_bar + 0.7}]
vwire metal4 $x_source $y_vi [expr {$y_bar + 0.7}] 0.26
stack 3 4 $x_source $y_vi
set xg [expr {($x_drain + $x_source) / 2.0}]
vwire metal2 $xg $y_vq [dict get $p gate] 0.2
stack 2 3 $xg $y_vq
set y_bias_top [dict get $p y2]

# VI resistor to ground, lying along the trunks
lassign [cell_size [res_cell XRVI]] rw rh
set rvi_x [expr {1.0 + $rh / 2.0}]
lassign [resistor XRVI $rvi_x [expr {$y_vi + 1.5}] 90] t1 t2
lassign $t1 x1 y1
lassign $t2 x2 y2
stack 2 4 $x1 $y1
vwire metal4 $x1 $y_vi $y1 0.3
stack 3 4 $x1 $y_vi
stack 2 4 $x2 $y2
vwire metal4 $x2 $y_bus_mid $y2 0.3
stack 1 4 $x2 $y_bus_mid
set y_bias_top [expr {max($y_bias_top, $y_vi + 1.5 + $rw / 2.0)}]

# bias capacitors: tops down to their trunks, bottoms to the ground bus
foreach name {XCVQ XCVI} s {-1 1} net {VQ VI} {
    set cw [lindex [cell_size [cap_cell $name]] 0]
    set x [expr {$s * ($cw / 2.0 + 3.0)}]
    set y [expr {$y_bias_top + 1.5 + $cw / 2.0}]
    capacitor $name $x $y
    set y_net [expr {$net eq "VQ" ? $y_vq : $y_vi}]
    vwire metal6 $x $y_net $y $tm_min
    stack 3 6 $x $y_net
    set xt [expr {$x + $s * ($cw / 2.0 - 1.0)}]
    rect metal5 [expr {$xt - 0.6}] [expr {$y - $cw / 2.0 - 1.2}] [expr {$xt + 0.6}] [expr {$y - $cw / 2.0}]
    stack 4 5 $xt [expr {$y - $cw / 2.0 - 0.6}]
    vwire metal4 $xt $y_bus_mid [expr {$y - $cw / 2.0 - 0.6}] 0.3
    stack 1 4 $xt $y_bus_mid
}

# ---------------------------------------------------------------------------
# Splitter halves
# ---------------------------------------------------------------------------
# Outward from the core: the I capacitor under the collector bar, the I
# resistor, the AP line, the Q and bias resistors, the VQ and VI lines, and
# the Q and input capacitors. Distances are from the core's edge.

set x_edge [expr {max($x_trim_end + 0.5, abs($bar_outer(P)), $x_ring + 1.0, \
    [lindex [cell_size [cap_cell XCVQ]] 0] + 3.0) + $block_gap}]
lassign [cell_size [cap_cell XCIP]] cip_w
lassign [cell_size [res_cell XRIP]] rip_w rip_h
set width_b [expr {max([lindex [cell_size [res_cell XRQP]] 0], \
    [lindex [cell_size [res_cell XRBP]] 0])}]
set d_rip  [expr {$cip_w + $block_gap + $rip_h / 2.0}]
set d_ap   [expr {$cip_w + $block_gap + $rip_h + 1.5}]
set d_b    [expr {$d_ap + 1.5 + $width_b / 2.0}]
set d_vq   [expr {$d_b + $width_b / 2.0 + 1.5}]
set d_vi   [expr {$d_vq + 0.8}]
set d_caps [expr {$d_vi + 1.5}]
set d_gnd  [expr {$cip_w / 2.0 - 2.0}]
set y_bar  [expr {($bar_bottom + $bar_top) / 2.0}]

foreach s {-1 1} side {P N} {
    set x0 [expr {$s * $x_edge}]
    set ap   [expr {$x0 + $s * $d_ap}]
    set vq   [expr {$x0 + $s * $d_vq}]
    set vi   [expr {$x0 + $s * $d_vi}]
    set q    Q$side
    set y_q  $trunk($q)
    set ap_low  1e9
    set ap_high -1e9

    # I capacitor under the bar, bottom down to the ground trunk
    set x [expr {$x0 + $s * $cip_w / 2.0}]
    capacitor XCIP $x $y_bar
    rect metal6 $bar_outer($side) $bar_bottom [expr {$x0 + $s * ($d_rip - 0.5)}] $bar_top
    set xg [expr {$x0 + $s * $d_gnd}]
    set y_tab [expr {$y_bar - $cip_w / 2.0 - 0.6}]
    rect metal5 [expr {$xg - 0.6}] [expr {$y_tab - 0.6}] [expr {$xg + 0.6}] [expr {$y_tab + 0.6}]
    stack 4 5 $xg $y_tab
    vwire metal4 $xg $y_ground $y_tab 0.3
    stack 3 4 $xg $y_ground
    set ground_end($side) $xg

    # I resistor, lying along the bar
    lassign [resistor XRIP [expr {$x0 + $s * $d_rip}] $y_bar 90] t1 t2
    if {$s < 0} { lassign [list $t2 $t1] t1 t2 }
    lassign $t1 xi yi
    lassign $t2 xa ya
    stack 2 6 $xi $yi
    stack 2 3 $xa $ya
    hwire metal3 $xa $ap $ya 0.3
    stack 3 4 $ap $ya
    set ap_low [expr {min($ap_low, $ya)}]
    set ap_high [expr {max($ap_high, $ya)}]

    # Q capacitor: bottom on the gate trunk, top on the AP line
    lassign [cell_size [cap_cell XCQP]] cq_w
    set x_cq [expr {$x0 + $s * ($d_caps + $cq_w / 2.0)}]
    set y_cq [expr {$y_q + 1.2 + $cq_w / 2.0}]
    capacitor XCQP $x_cq $y_cq
    rect metal5 [expr {$x_cq - 0.6}] [expr {$y_q - 0.6}] [expr {$x_cq + 0.6}] [expr {$y_cq - $cq_w / 2.0}]
    stack 2 5 $x_cq $y_q
    hwire metal2 [expr {$s * $half_quad}] $x_cq $y_q 0.4
    hwire metal6 $ap $x_cq $y_cq $tm_min
    stack 4 6 $ap $y_cq
    set ap_low [expr {min($ap_low, $y_cq)}]

    # Q resistor from the gate trunk up to VQ
    lassign [cell_size [res_cell XRQP]] rq_w rq_h
    set x_b [expr {$x0 + $s * $d_b}]
    lassign [resistor XRQP $x_b [expr {$y_q - 0.19 + $rq_h / 2.0}]] t1 t2
    lassign $t1 xt yt
    stack 2 4 $vq $yt
    hwire metal2 $xt $vq $yt 0.3
    vwire metal4 $vq $yt $y_vq 0.3
    stack 3 4 $vq $y_vq

    # input capacitor, bottom plate on AP
    lassign [cell_size [cap_cell XCAP]] ca_w
    set x_ca [expr {$x0 + $s * ($d_caps + $ca_w / 2.0)}]
    set y_ca [expr {$y_cq + $cq_w / 2.0 + $block_gap + $ca_w / 2.0}]
    put [cap_cell XCAP] $x_ca $y_ca
    set y_tab [expr {$y_ca - $ca_w / 2.0 + 1.5}]
    rect metal5 $ap [expr {$y_tab - 0.6}] [expr {$x_ca - $s * $ca_w / 2.0}] [expr {$y_tab + 0.6}]
    stack 4 5 $ap $y_tab
    set ap_high [expr {max($ap_high, $y_tab)}]
    square metal6 $x_ca $y_ca $tm_min
    pin IN$side metal6 $x_ca $y_ca

    # bias resistor from AP to VI, above the Q resistor
    lassign [cell_size [res_cell XRBP]] rb_w rb_h
    set y_rb [expr {$y_q + $rq_h + $block_gap + $rb_h / 2.0}]
    lassign [resistor XRBP $x_b $y_rb] t1 t2
    lassign $t1 xt yt
    lassign $t2 xb yb
    hwire metal2 $xt $vi $yt 0.3
    stack 2 4 $vi $yt
    vwire metal4 $vi $yt $y_vi 0.3
    stack 3 4 $vi $y_vi
    hwire metal2 $ap $xb $yb 0.3
    stack 2 4 $ap $yb
    set ap_low [expr {min($ap_low, $yb)}]

    vwire metal4 $ap $ap_low $ap_high 0.3
    set trunk_end($side) [expr {$x0 + $s * ($d_vi + 0.3)}]
}

# ---------------------------------------------------------------------------
# Long trunks
# ---------------------------------------------------------------------------

hwire metal3 $ground_end(P) $ground_end(N) $y_ground 0.4
hwire metal3 $trunk_end(P) $trunk_end(N) $y_vq 0.4
hwire metal3 $trunk_end(P) $trunk_end(N) $y_vi 0.4

# ring to the quad ground trunk
foreach s {-1 1} {
    set x [expr {$s * [col_x 0]}]
    set y [expr {[row_y 0] - $plate_h / 2.0 + 0.3}]
    stack 4 5 $x $y
    vwire metal4 $x $y_ground $y 0.3
    stack 3 4 $x $y_ground
}

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------

foreach bit $bit_order { pin TRIM$bit metal3 -$x_trim_end $y_trim($bit) }
foreach net {DP DN MP MN} { pin $net metal3 [expr {-$half_quad - 0.3}] $trunk($net) }
foreach net {BBP BBN} { pin $net metal2 [expr {-$half_quad - 0.3}] $trunk($net) }
pin GND metal3 0 $y_ground
pin IB  metal3 0 $y_vq
set x_supply [expr {$half_quad + 2.0}]
foreach net {VCC VDD} y [list [expr {$y_ground - 1.5}] [expr {$y_ground - 3.0}]] {
    rect metal3 [expr {$x_supply - 0.5}] [expr {$y - 0.3}] [expr {$x_supply + 0.5}] [expr {$y + 0.3}]
    pin $net metal3 $x_supply $y
}

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

load $top
select top cell
puts "core: [box values]"
file mkdir $out_dir
gds write $out_dir/core.gds
quit -noprompt
