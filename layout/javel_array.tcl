# ------------------------------------------------------------------------------
# javel_array.tcl   Common-centroid layout of the Javel current array
# ------------------------------------------------------------------------------
# make layout runs this from the project root with the kit's magicrc. Lengths
# are in um. Strip, pad and contact positions follow the kit generators' own
# rules, so a change of size below redraws the whole array.

# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------
set source_w       24.0      ;# pfet_01v8_hvt source, total width
set source_l       3.35
set source_nf      2         ;# even, so both outer strips are the source
set cascode_w      24.0      ;# pfet_01v8_lvt cascode, total width
set cascode_l      0.5
set cascode_nf     2
set switch_w       4.0       ;# pfet_01v8_lvt switches P, N and dump
set switch_l       0.35
set dump_res_w     2.85      ;# res_high_po_2p85 R_dump, a width the kit offers
set dump_res_l     42.07     ;# 14.76 squares, 4.94 kOhm for dump near 1.0 V
set dump_cap_w     25.0      ;# cap_mim_m3_1 dump decoupling, 2 x 2 array of
set dump_cap_l     25.0      ;# 25 um MIMs for 5 pF within the 30 um limit

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# Column of each unit's source a, units 0 to 14. Source a sits in row
# (column mod 2) and source b in the other row at column 14 - column, so every
# unit is point-symmetric about the array centre. Consecutive units alternate
# between the two ends of the rows. The A sources of a run of k units are not
# balanced: their centre lies up to 7/k column pitches off the array centre
# along the rows (runs through unit 0 or across the wrap from 14 to 0).
set units          15
set unit_column    {7 0 14 1 13 2 12 3 11 4 10 5 9 6 8}

set contact_column 0.29      ;# S/D contact column between gate fingers
set diff_margin    0.145     ;# diffusion beyond the outer contact centre
set column_gap     0.43      ;# diffusion gap between source columns
set tap_gap        0.40      ;# device diffusion to n-tap diffusion
set tap_height     0.50
set pad_low        0.205     ;# gate contact pad beyond the diffusion end
set one_side       0.18      ;# generator's centre shift, gate contacted one side
set res_extension  0.16      ;# res_high_po length beyond its drawn body
set res_contact    2.16      ;# res_high_po end contact length
set res_ring_gap   0.565     ;# end contact to the substrate ring's centre
set bar_high       0.565     ;# top of a gate bar beyond the diffusion end
set bus_width      0.60
set bus_pitch      1.00
set tail           1.50      ;# gate lines below the bus channel
set switch_cascode 1.60      ;# diffusion gap, switches to cascodes
set rail_width     2.00
set out_dir        build/layout

# bus channel, bottom to top; shields on vdda
set channel        {vdda ion vdda dump vdda iop vdda}

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------
proc snapped {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box [snapped $x1]um [snapped $y1]um [snapped $x2]um [snapped $y2]um
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# metal layers and the vias above each, with pads that meet enclosure and area
set metal_layer    {1 metal1 2 metal2 3 metal3 4 metal4}
set via_layer      {1 via1 2 via2 3 via3}
set via_size       {1 0.26 2 0.28 3 0.32}
set pad_size       {1 0.34 2 0.38 3 0.56 4 0.56}

proc stack {x y from to} {
    global metal_layer via_layer via_size pad_size
    for {set level $from} {$level <= $to} {incr level} {
        square [dict get $metal_layer $level] $x $y [dict get $pad_size $level]
    }
    for {set level $from} {$level < $to} {incr level} {
        square [dict get $via_layer $level] $x $y [dict get $via_size $level]
    }
}

# strap every other strip of a device (parity 0 or 1) to a metal2 bar at y
# that reaches the anchor, and via the anchor up to metal3
proc strap {x y strip_offsets parity anchor} {
    set low $anchor
    set high $anchor
    set index 0
    foreach offset $strip_offsets {
        if {$index % 2 == $parity} {
            set sx [expr {$x + $offset}]
            stack $sx $y 1 2
            set low [expr {min($low, $sx)}]
            set high [expr {max($high, $sx)}]
        }
        incr index
    }
    rect metal2 [expr {$low - 0.16}] [expr {$y - 0.16}] [expr {$high + 0.16}] [expr {$y + 0.16}]
    stack $anchor $y 2 3
}

proc mcon {x y} {
    square locali $x $y 0.17
    square metal1 $x $y 0.35
    square viali $x $y 0.17
}

proc tag {name layer x1 y1 x2 y2 {port 0}} {
    box [snapped $x1]um [snapped $y1]um [snapped $x2]um [snapped $y2]um
    label $name c $layer
    if {$port > 0} {
        port make $port
    }
}

proc put {cell name x y} {
    box 0 0 0 0
    getcell $cell child 0 0 parent [snapped $x]um [snapped $y]um
    identify $name
}

proc device {generator args} {
    set parameters [sky130::${generator}_defaults]
    foreach {key value} $args {
        dict set parameters $key $value
    }
    return [magic::gencell_makecell sky130::$generator {*}$parameters]
}

# strip and gate-finger centres of a generated MOSFET, relative to its centre
proc strips {nf l} {
    global contact_column
    set pitch [expr {$l + $contact_column}]
    set result {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend result [expr {($k - $nf / 2.0) * $pitch}]
    }
    return $result
}

proc fingers {nf l} {
    global contact_column
    set pitch [expr {$l + $contact_column}]
    set result {}
    for {set k 0} {$k < $nf} {incr k} {
        lappend result [expr {($k + 0.5 - $nf / 2.0) * $pitch}]
    }
    return $result
}

proc half_width {nf l} {
    global contact_column diff_margin
    return [expr {$nf * ($l + $contact_column) / 2.0 + $diff_margin}]
}

# n-tap strip with its contact row on li, and on metal1 when asked
proc ntap {x1 x2 y {metal 1}} {
    global tap_height
    set half [expr {$tap_height / 2.0}]
    rect nsubdiff $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
    rect locali [expr {$x1 + 0.05}] [expr {$y - 0.165}] [expr {$x2 - 0.05}] [expr {$y + 0.165}]
    rect nsubdiffcont [expr {$x1 + 0.15}] [expr {$y - 0.085}] [expr {$x2 - 0.15}] [expr {$y + 0.085}]
    if {$metal} {
        rect metal1 [expr {$x1 + 0.05}] [expr {$y - 0.185}] [expr {$x2 - 0.05}] [expr {$y + 0.185}]
        rect viali [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    }
}

# ------------------------------------------------------------------------------
# Derived geometry
# ------------------------------------------------------------------------------
set source_finger  [expr {$source_w / $source_nf}]
set cascode_finger [expr {$cascode_w / $cascode_nf}]
set source_half    [half_width $source_nf $source_l]
set cascode_half   [half_width $cascode_nf $cascode_l]
set switch_pitch   [expr {$switch_l + $contact_column}]
set pair_half      [half_width 2 $switch_l]

# steering cell: cascode over a P/N switch pair sharing nc. The dump switch
# beside it is two half-width fingers with nc in the middle, so the P and N
# drain strips each face one dump strip at the same distance.
set dump_offset    [expr {2.0 * $pair_half + $column_gap}]
set cell_width     [expr {max(2.0 * $cascode_half, $dump_offset + 2.0 * $pair_half) + $column_gap}]

set column_pitch   [expr {max(2.0 * $source_half + $column_gap, 2.0 * $cell_width)}]
set column_pitch   [expr {ceil($column_pitch / 0.04) * 0.04}]
set row_pitch      [expr {$source_finger + $bar_high + 2.0 * $tap_gap + $tap_height}]
set row_pitch      [expr {ceil($row_pitch / 0.02) * 0.02}]

# x: left edge, vdda rail, vbp line, then the 17 source columns
set rail_left      1.0
set vbp_x          [expr {$rail_left + $rail_width + 1.8}]
set column_zero    [expr {$vbp_x + 1.4 + $source_half}]
set columns        [expr {$units + 2}]
proc column_x {k} {
    global column_zero column_pitch
    return [expr {$column_zero + $k * $column_pitch}]
}
set grid_left      [expr {[column_x 0] - $source_half}]
set grid_right     [expr {[column_x [expr {$columns - 1}]] + $source_half}]
set bank_left      [column_x 0]
set bank_right     [column_x [expr {$columns - 1}]]
set rail_right     [expr {$grid_right + 1.8}]

# y: gate tails, bus channel, switches, cascodes, then four source rows
set channel_count  [llength $channel]
proc bus_y {index} {
    global tail bus_width bus_pitch
    return [expr {$tail + $bus_width / 2.0 + $index * $bus_pitch}]
}
set channel_top    [expr {[bus_y [expr {$channel_count - 1}]] + $bus_width / 2.0}]
set bank_tap_y     [expr {$channel_top + 0.7}]
set switch_y       [expr {$bank_tap_y + $tap_height / 2.0 + 0.5 + $switch_w / 2.0 + 0.505}]
set switch_top     [expr {$switch_y + $switch_w / 2.0}]
set switch_bottom  [expr {$switch_y - $switch_w / 2.0}]
set cascode_y      [expr {$switch_top + $switch_cascode + $cascode_finger / 2.0}]
set middle_tap_y   [expr {$switch_top + $switch_cascode / 2.0}]
set nc_bar_y       [expr {$switch_top + $switch_cascode / 2.0}]
set vbcas_y        [expr {$cascode_y + $cascode_finger / 2.0 + ($pad_low + $bar_high) / 2.0}]
set grid_tap_y     [expr {$cascode_y + $cascode_finger / 2.0 + $bar_high + $tap_gap + $tap_height / 2.0}]
set row_zero       [expr {$grid_tap_y + $tap_height / 2.0 + $tap_gap + $source_finger / 2.0}]
proc row_y {j} {
    global row_zero row_pitch
    return [expr {$row_zero + $j * $row_pitch}]
}
set top_tap_y      [expr {[row_y 3] + $source_finger / 2.0 + $bar_high + $tap_gap + $tap_height / 2.0}]

# ------------------------------------------------------------------------------
# Devices from the kit generators
# ------------------------------------------------------------------------------
file mkdir $out_dir
cd $out_dir
foreach old [glob -nocomplain *.mag *.gds *.ext] {
    file delete $old
}
snap internal
load javel_array -force

set source_cell  [device sky130_fd_pr__pfet_01v8_hvt w $source_finger l $source_l nf $source_nf \
                      guard 0 topc 1 botc 0]
set cascode_cell [device sky130_fd_pr__pfet_01v8_lvt w $cascode_finger l $cascode_l nf $cascode_nf \
                      guard 0 topc 1 botc 0]
set pair_cell    [device sky130_fd_pr__pfet_01v8_lvt w $switch_w l $switch_l nf 2 \
                      guard 0 topc 0 botc 1]
set dump_cell    [device sky130_fd_pr__pfet_01v8_lvt w [expr {$switch_w / 2.0}] l $switch_l nf 2 \
                      guard 0 topc 0 botc 1]
set dummy_pair   [device sky130_fd_pr__pfet_01v8_lvt w $switch_w l $switch_l nf 2 \
                      guard 0 topc 1 botc 0]
set res_cell     [device sky130_fd_pr__res_high_po_2p85 w $dump_res_w l $dump_res_l]
set cap_cell     [device sky130_fd_pr__cap_mim_m3_1 w $dump_cap_w l $dump_cap_l nx 2 ny 2]

# ------------------------------------------------------------------------------
# Source grid
# ------------------------------------------------------------------------------
# Rows 0 and 3 are dummies, as are columns 0 and 16. Row 2 sits above row 1.
set source_strips  [strips $source_nf $source_l]
set source_gates   [fingers $source_nf $source_l]
set d_offset       [expr {-$source_finger / 2.0 + 0.8}]

# unit and source of each grid position
for {set unit 0} {$unit < $units} {incr unit} {
    set column [lindex $unit_column $unit]
    set row    [expr {$column % 2}]
    set owner([expr {2 - $row}],[expr {$column + 1}]) [list a $unit]
    set owner([expr {1 + $row}],[expr {$units - $column}]) [list b $unit]
}

for {set j 0} {$j < 4} {incr j} {
    set y [row_y $j]
    set bottom [expr {$y - $source_finger / 2.0}]
    set tap_y [expr {$bottom - $tap_gap - $tap_height / 2.0}]
    set bar_low [expr {$y + $source_finger / 2.0 + $pad_low}]
    set bar_top [expr {$y + $source_finger / 2.0 + $bar_high}]

    for {set k 0} {$k < $columns} {incr k} {
        set x [column_x $k]
        set real [info exists owner($j,$k)]
        if {$real} {
            lassign $owner($j,$k) source unit
            put $source_cell source_$source$unit $x [expr {$y + $one_side}]
        } else {
            put $source_cell dummy_${j}_$k $x [expr {$y + $one_side}]
        }

        # sources to the tap strip below; a dummy's drains too
        set index 0
        foreach offset $source_strips {
            if {!$real || $index % 2 == 0} {
                set sx [expr {$x + $offset}]
                rect metal1 [expr {$sx - 0.115}] $tap_y [expr {$sx + 0.115}] $bottom
            }
            incr index
        }

        # dummy gates tied to their own outer source strip
        if {!$real} {
            set first [expr {$x + [lindex $source_strips 0]}]
            set last  [expr {$x + [lindex $source_strips end]}]
            rect metal1 [expr {$first - 0.115}] $bar_low [expr {$last + 0.115}] $bar_top
            rect metal1 [expr {$first - 0.115}] [expr {$bar_low - 0.3}] [expr {$first + 0.115}] $bar_top
            continue
        }

        # drains to the net's own metal3 track
        set half [expr {$j == 2 ? -1 : 1}]
        set track [expr {$x + $half * $column_pitch / 4.0}]
        set track_x($source$unit) $track
        set dy [expr {$y + $d_offset}]
        strap $x $dy $source_strips 1 $track
        set track_top($source$unit) $dy
    }

    # gate bar of a real row, tied out to vbp on the left
    if {$j == 1 || $j == 2} {
        set first [expr {[column_x 1] + [lindex $source_strips 0] + 0.165}]
        set last  [expr {[column_x $units] + [lindex $source_strips end] - 0.165}]
        rect metal1 $first $bar_low $last $bar_top
        set via_x [expr {[column_x 1] + [lindex $source_gates 0]}]
        set bar_y [expr {($bar_low + $bar_top) / 2.0}]
        stack $via_x $bar_y 1 2
        rect metal2 [expr {$vbp_x - 0.2}] [expr {$bar_y - 0.16}] $via_x [expr {$bar_y + 0.16}]
        set vbp_bar($j) $bar_y
    }

    ntap [expr {$grid_left - 0.2}] [expr {$grid_right + 0.2}] $tap_y
    rect metal1 $rail_left [expr {$tap_y - 0.185}] [expr {$rail_right + $rail_width}] [expr {$tap_y + 0.185}]
    set tap_rows($j) $tap_y
}
ntap [expr {$grid_left - 0.2}] [expr {$grid_right + 0.2}] $top_tap_y
rect metal1 $rail_left [expr {$top_tap_y - 0.185}] [expr {$rail_right + $rail_width}] [expr {$top_tap_y + 0.185}]
set tap_rows(4) $top_tap_y

# vbp line joining both gate bars
rect metal2 [expr {$vbp_x - 0.2}] [expr {$vbp_bar(1) - 0.16}] [expr {$vbp_x + 0.2}] [expr {$vbp_bar(2) + 0.16}]

# ------------------------------------------------------------------------------
# Steering bank
# ------------------------------------------------------------------------------
# One cell under each source track: the cascode, the P/N pair sharing nc, and
# the dump switch. Every drain line crosses the whole channel and drops a via
# only on its own bus, so the three buses see the same crossings. The dump gate
# line runs under the dump drain line, midway between this cell's ion line and
# the next cell's iop line, so it couples to iop and ion alike.
#
# A dummy cell at each end gives the end cells the neighbours that every other
# cell has. Each of its devices has every terminal on one net, so LVS drops it.
set cascode_strips [strips $cascode_nf $cascode_l]
set pair_strips    [strips 2 $switch_l]
set pair_gates     [fingers 2 $switch_l]
set gate_pad_y     [expr {$switch_bottom - $pad_low - 0.115}]
set drain_via_y    [expr {$switch_bottom + 0.4}]
set dump_via_y     [expr {$switch_y - $switch_w / 4.0 + 0.4}]
set dump_pad_y     [expr {$switch_y - $switch_w / 4.0 - $pad_low - 0.115}]
set dump_top       [expr {$switch_y + $switch_w / 4.0}]
set ns_y           [expr {$cascode_y + $cascode_finger / 2.0 - 0.8}]
set cascode_bottom [expr {$cascode_y - $cascode_finger / 2.0}]
foreach name {iop ion dump} {
    set bus($name) [bus_y [lsearch $channel $name]]
}

set bank_cells [list dummy_left [expr {[column_x 0] + $column_pitch / 4.0}]]
for {set unit 0} {$unit < $units} {incr unit} {
    foreach source {a b} {
        lappend bank_cells $source$unit $track_x($source$unit)
    }
}
lappend bank_cells dummy_right [expr {[column_x [expr {$columns - 1}]] - $column_pitch / 4.0}]
set dummy_stub [dict create dummy_left iop dummy_right ion]
foreach {cell x} $bank_cells {
    if {![dict exists $dummy_stub $cell]} {
        dict set dummy_stub $cell ""
    }
}

foreach {cell x} $bank_cells {
    set real [expr {![string match dummy* $cell]}]
    set dump_x [expr {$x + $dump_offset}]
    put $cascode_cell cascode_$cell $x [expr {$cascode_y + $one_side}]
    if {$real} {
        put $pair_cell switch_pn_$cell $x [expr {$switch_y - $one_side}]
    } else {
        put $dummy_pair switch_pn_$cell $x [expr {$switch_y + $one_side}]
    }
    put $dump_cell switch_d_$cell $dump_x [expr {$switch_y - $one_side}]

    # ns from the source grid to the cascode's sources; a dummy's on its drain
    if {$real} {
        rect metal3 [expr {$x - 0.2}] $ns_y [expr {$x + 0.2}] $track_top($cell)
        strap $x $ns_y $cascode_strips 0 $x
        tag ns$cell metal3 [expr {$x - 0.2}] [expr {$vbcas_y + 0.6}] [expr {$x + 0.2}] [expr {$vbcas_y + 1.0}]
    } else {
        foreach offset $cascode_strips {
            stack [expr {$x + $offset}] $ns_y 1 2
        }
        rect metal2 [expr {$x + [lindex $cascode_strips 0] - 0.16}] [expr {$ns_y - 0.16}] \
                    [expr {$x + [lindex $cascode_strips end] + 0.16}] [expr {$ns_y + 0.16}]
    }

    # nc from the cascode drains to the three switch sources; a dummy cascode's
    # outer strip rises into its gate bar on vdda instead
    set pair_nc  [expr {$x + [lindex $pair_strips 1]}]
    if {$real} {
        set nc_left  $pair_nc
        set index 0
        foreach offset $cascode_strips {
            if {$index % 2 == 1} {
                set sx [expr {$x + $offset}]
                rect metal1 [expr {$sx - 0.115}] [expr {$nc_bar_y - 0.115}] [expr {$sx + 0.115}] $cascode_bottom
                set nc_left [expr {min($nc_left, $sx)}]
            }
            incr index
        }
        rect metal1 [expr {$nc_left - 0.115}] [expr {$nc_bar_y - 0.115}] [expr {$dump_x + 0.115}] [expr {$nc_bar_y + 0.115}]
        rect metal1 [expr {$pair_nc - 0.115}] $switch_top [expr {$pair_nc + 0.115}] $nc_bar_y
        rect metal1 [expr {$dump_x - 0.115}] $dump_top [expr {$dump_x + 0.115}] $nc_bar_y
        tag nc$cell metal1 [expr {$dump_x - 0.115}] [expr {$nc_bar_y - 0.115}] [expr {$dump_x + 0.115}] [expr {$nc_bar_y + 0.115}]
    } else {
        set sx [expr {$x + [lindex $cascode_strips 0]}]
        rect metal1 [expr {$sx - 0.115}] [expr {$cascode_y + $cascode_finger / 2.0}] [expr {$sx + 0.115}] $vbcas_y
    }

    # A dummy's P/N pair has every terminal on one bus (iop at the right end,
    # ion at the left) and its dump switch every terminal on dump, so each
    # strip facing a real cell carries the net that a real neighbour's would.
    # The other bus's drain line stops short of the joined strips. The pair's
    # gates are contacted at the top, away from the end cell's gate pads. The
    # gate lines stand on vdda for a real neighbour's gates, since on iop or
    # dump they would couple to the end cell's gate lines as much as a
    # neighbour's gate does.
    if {!$real} {
        set top_pad_y [expr {$switch_top + $pad_low + 0.115}]
        rect metal1 [expr {$pair_nc - 0.115}] $switch_top [expr {$pair_nc + 0.115}] [expr {$top_pad_y + 0.115}]
        rect metal1 [expr {$x + [lindex $pair_gates 0] - 0.155}] [expr {$top_pad_y - 0.115}] \
                    [expr {$x + [lindex $pair_gates 1] + 0.155}] [expr {$top_pad_y + 0.115}]
        rect metal1 [expr {$dump_x - 0.115}] [expr {$dump_pad_y - 0.115}] [expr {$dump_x + 0.115}] \
                    [expr {$switch_y - $switch_w / 4.0}]
        foreach offset $pair_strips {
            stack [expr {$x + $offset}] $drain_via_y 1 2
        }
        rect metal2 [expr {$x + [lindex $pair_strips 0] - 0.16}] [expr {$drain_via_y - 0.16}] \
                    [expr {$x + [lindex $pair_strips 2] + 0.16}] [expr {$drain_via_y + 0.16}]
        stack $dump_x $dump_via_y 1 2
    }

    # drains down through the channel, each via on its own bus
    foreach offset [list [lindex $pair_strips 0] [lindex $pair_strips 2]] {
        stack [expr {$dump_x + $offset}] $dump_via_y 1 2
    }
    rect metal2 [expr {$dump_x + [lindex $pair_strips 0] - 0.16}] [expr {$dump_via_y - 0.16}] \
                [expr {$dump_x + [lindex $pair_strips 2] + 0.16}] [expr {$dump_via_y + 0.16}]
    set drains [list iop [expr {$x + [lindex $pair_strips 0]}] $drain_via_y \
                     ion [expr {$x + [lindex $pair_strips 2]}] $drain_via_y \
                     dump $dump_x $dump_via_y]
    foreach {name dx dy} $drains {
        if {$name eq [dict get $dummy_stub $cell]} {
            set dy [expr {$dy - 0.6}]
        }
        if {$name ne "dump" && $real} {
            stack $dx $dy 1 2
        }
        rect metal2 [expr {$dx - 0.15}] $tail [expr {$dx + 0.15}] $dy
        stack $dx $bus($name) 2 3
    }

    # gates straight down to their ports; the dump fingers share one line
    rect metal1 [expr {$dump_x + [lindex $pair_gates 0] - 0.155}] [expr {$dump_pad_y - 0.115}] \
                [expr {$dump_x + [lindex $pair_gates 1] + 0.155}] [expr {$dump_pad_y + 0.115}]
    set gates [list p [expr {$x + [lindex $pair_gates 0]}] $gate_pad_y \
                    n [expr {$x + [lindex $pair_gates 1]}] $gate_pad_y \
                    d $dump_x $dump_pad_y]
    foreach {path gx gy} $gates {
        if {$real} {
            rect metal1 [expr {$gx - 0.1}] 0 [expr {$gx + 0.1}] $gy
            set gate_port(g$path$cell) $gx
        } else {
            set line_top [expr {$path eq "d" ? $gy - 0.315 : $gy + 0.115}]
            rect metal1 [expr {$gx - 0.1}] 0 [expr {$gx + 0.1}] $line_top
            mcon $gx $bank_tap_y
        }
    }
}

# vbcas bar over the cascode gate pads. It passes the left dummy on metal2,
# since a dummy's gate must join its other terminals on vdda for LVS to drop it.
set vbcas_low  [expr {$cascode_y + $cascode_finger / 2.0 + $pad_low}]
set vbcas_high [expr {$cascode_y + $cascode_finger / 2.0 + $bar_high}]
set dummy_left  [lindex $bank_cells 1]
set dummy_right [lindex $bank_cells end]
set jump_left  [expr {$dummy_left - $cascode_half - 0.4}]
set jump_right [expr {$dummy_left + $cascode_half + 0.4}]
rect metal1 [expr {$rail_left + $rail_width + 0.4}] $vbcas_low $jump_left $vbcas_high
rect metal1 $jump_right $vbcas_low [expr {$dummy_right - $cascode_half - 0.4}] $vbcas_high
foreach end [list $jump_left $jump_right] {
    stack $end $vbcas_y 1 2
}
rect metal2 $jump_left [expr {$vbcas_y - 0.19}] $jump_right [expr {$vbcas_y + 0.19}]

# dummy cascode gates up to the n-tap row under the source grid
foreach x [list $dummy_left $dummy_right] {
    rect metal1 [expr {$x - $cascode_half + 0.1}] $vbcas_low [expr {$x + $cascode_half - 0.1}] $vbcas_high
    rect metal1 [expr {$x - 0.115}] $vbcas_low [expr {$x + 0.115}] $grid_tap_y
}

# bank n-taps on li, metal only at the ends. The middle row's diffusion stops
# short of the dummy pairs' gate contacts, and its li runs on across them.
ntap [expr {$grid_left - 0.2}] [expr {$grid_right + 0.2}] $bank_tap_y 0
set tap_ends [list [expr {$grid_left - 0.2}]]
foreach x [list $dummy_left $dummy_right] {
    lappend tap_ends [expr {$x - 1.0}] [expr {$x + 1.0}]
}
lappend tap_ends [expr {$grid_right + 0.2}]
foreach {x1 x2} $tap_ends {
    ntap $x1 $x2 $middle_tap_y 0
}
rect locali [expr {$grid_left - 0.15}] [expr {$middle_tap_y - 0.165}] [expr {$grid_right + 0.15}] [expr {$middle_tap_y + 0.165}]
foreach tap_y [list $bank_tap_y $middle_tap_y] {
    foreach end [list [expr {$grid_left + 0.2}] [expr {$grid_right - 0.2}]] {
        rect viali [expr {$end - 0.3}] [expr {$tap_y - 0.085}] [expr {$end + 0.3}] [expr {$tap_y + 0.085}]
    }
    rect metal1 $rail_left [expr {$tap_y - 0.185}] [expr {$grid_left + 0.55}] [expr {$tap_y + 0.185}]
    rect metal1 [expr {$grid_right - 0.55}] [expr {$tap_y - 0.185}] [expr {$rail_right + $rail_width}] [expr {$tap_y + 0.185}]
}

# one n-well under the grid and the bank
rect nwell [expr {$grid_left - 1.0}] [expr {$bank_tap_y - $tap_height / 2.0 - 0.5}] \
           [expr {$grid_right + 1.0}] [expr {$top_tap_y + $tap_height / 2.0 + 0.5}]

# ------------------------------------------------------------------------------
# Bus channel
# ------------------------------------------------------------------------------
set index 0
foreach name $channel {
    set y [bus_y $index]
    set y1 [expr {$y - $bus_width / 2.0}]
    set y2 [expr {$y + $bus_width / 2.0}]
    switch $name {
        vdda {
            rect metal3 $rail_left $y1 [expr {$rail_right + $rail_width}] $y2
        }
        iop - ion {
            rect metal3 0 $y1 $bank_right $y2
        }
        dump {
            rect metal3 [expr {$bank_left - 0.6}] $y1 $bank_right $y2
        }
    }
    incr index
}

# ------------------------------------------------------------------------------
# vdda rails
# ------------------------------------------------------------------------------
set rail_bottom [expr {$tail}]
set rail_top    [expr {$top_tap_y + 0.4}]
foreach left [list $rail_left $rail_right] {
    set center [expr {$left + $rail_width / 2.0}]
    rect metal4 $left $rail_bottom [expr {$left + $rail_width}] $rail_top
    foreach j {0 1 2 3 4} {
        stack $center $tap_rows($j) 1 4
    }
    foreach tap_y [list $bank_tap_y $middle_tap_y] {
        stack $center $tap_y 1 4
    }
    set index 0
    foreach name $channel {
        if {$name eq "vdda"} {
            stack $center [bus_y $index] 3 4
        }
        incr index
    }
}

# ------------------------------------------------------------------------------
# vdda straps and bar
# ------------------------------------------------------------------------------
# A metal4 strap stands over the gap between each pair of source columns, where
# the outer source strips of both neighbours come down to the n-tap rows, and
# drops a via array into every tap row of the grid. The straps hang from a
# metal4 bar over the top dummy row. The bar joins both rails and carries the
# vdda port at its centre, so the feed is symmetric about the array centre
# like the units themselves.
set strap_width    6.0
set via_length     1.8
set bar_bottom     [expr {$tap_rows(3) - 0.6}]

proc via_array {x y length} {
    set half [expr {$length / 2.0}]
    rect metal1 [expr {$x - $half - 0.06}] [expr {$y - 0.185}] [expr {$x + $half + 0.06}] [expr {$y + 0.185}]
    rect metal2 [expr {$x - $half - 0.1}] [expr {$y - 0.25}] [expr {$x + $half + 0.1}] [expr {$y + 0.25}]
    rect metal3 [expr {$x - $half - 0.12}] [expr {$y - 0.28}] [expr {$x + $half + 0.12}] [expr {$y + 0.28}]
    rect via1 [expr {$x - $half}] [expr {$y - 0.13}] [expr {$x + $half}] [expr {$y + 0.13}]
    rect via2 [expr {$x - $half}] [expr {$y - 0.14}] [expr {$x + $half}] [expr {$y + 0.14}]
    rect via3 [expr {$x - $half}] [expr {$y - 0.16}] [expr {$x + $half}] [expr {$y + 0.16}]
}

for {set k 0} {$k < $columns - 1} {incr k} {
    set x [expr {[column_x $k] + $column_pitch / 2.0}]
    rect metal4 [expr {$x - $strap_width / 2.0}] [expr {$tap_rows(0) - 0.4}] \
                [expr {$x + $strap_width / 2.0}] $bar_bottom
    foreach j {0 1 2 3 4} {
        via_array $x $tap_rows($j) $via_length
    }
}
rect metal4 $rail_left $bar_bottom [expr {$rail_right + $rail_width}] $rail_top
set bar_center [expr {($rail_left + $rail_right + $rail_width) / 2.0}]

# ------------------------------------------------------------------------------
# R_dump and its decoupling
# ------------------------------------------------------------------------------
# R_dump stands beside the right rail, its lower end on the dump bus. C_dump is
# one 2 x 2 MIM array from the generator, which joins the plates within each
# column. A metal4 feed from the dump bus enters each column's top-plate tab
# from below, and a metal4 bar above the array joins both columns' bottom-plate
# contacts to R_dump's upper end on vssa.
set res_x      [expr {$rail_right + $rail_width + 4.0}]
set res_body   [expr {$dump_res_l - $res_extension}]
set res_pad    [expr {($res_body + $res_contact) / 2.0}]
set res_y      [expr {$bus(dump) + $res_pad}]
set res_ring   [expr {$res_body / 2.0 + $res_contact + $res_ring_gap}]
put $res_cell r_dump $res_x $res_y

# array geometry as the generator draws it: bottom plate 0.2 um around the
# MIM and 1.66 um beyond it on the contact side, 1.2 um between devices
set mim_pitch_x [expr {$dump_cap_w + 3.06}]
set mim_pitch_y [expr {$dump_cap_l + 1.6}]
set mim_half_x  [expr {$dump_cap_w + 2.46}]
set mim_shift   0.73
set cap_x       [expr {$res_x + $dump_res_w / 2.0 + 0.83 + 1.6 + $mim_half_x}]
set cap_y       [expr {$bus(dump) + 2.0 + $mim_pitch_y}]
put $cap_cell c_dump $cap_x $cap_y
set mim_columns [list [expr {$cap_x - $mim_pitch_x / 2.0 - $mim_shift}] \
                      [expr {$cap_x + $mim_pitch_x / 2.0 - $mim_shift}]]

# dump bus on to R_dump's lower end and both top-plate tabs
set dump_y1 [expr {$bus(dump) - $bus_width / 2.0}]
set dump_y2 [expr {$bus(dump) + $bus_width / 2.0}]
rect metal3 $bank_right $dump_y1 [expr {[lindex $mim_columns end] + 0.5}] $dump_y2
stack $res_x $bus(dump) 1 3
foreach column $mim_columns {
    stack $column $bus(dump) 3 4
    rect metal4 [expr {$column - 0.5}] [expr {$bus(dump) - 0.28}] [expr {$column + 0.5}] \
                [expr {$cap_y - $mim_pitch_y + 0.3}]
}
tag dump metal3 [expr {$bank_right + 0.5}] $dump_y1 [expr {$bank_right + 1.5}] $dump_y2

# vssa: R_dump's upper end, its substrate ring and both bottom-plate contacts
set vssa_y  [expr {$res_y + $res_pad}]
set ring_y  [expr {$res_y + $res_ring}]
mcon $res_x $ring_y
rect metal1 [expr {$res_x - 0.3}] $vssa_y [expr {$res_x + 0.3}] [expr {$ring_y + 0.175}]
stack $res_x $vssa_y 1 4
set bar_y [expr {$cap_y + $mim_pitch_y + 0.9}]
rect metal4 [expr {$res_x - 0.28}] [expr {$vssa_y - 0.28}] [expr {$res_x + 0.28}] [expr {$bar_y + 0.4}]
set contact_x [expr {[lindex $mim_columns end] + $dump_cap_w / 2.0 + 1.4}]
rect metal4 [expr {$res_x - 0.28}] [expr {$bar_y - 0.4}] [expr {$contact_x + 0.26}] [expr {$bar_y + 0.4}]
foreach column $mim_columns {
    set contact_x [expr {$column + $dump_cap_w / 2.0 + 1.4}]
    rect metal4 [expr {$contact_x - 0.26}] [expr {$cap_y + $mim_pitch_y - 0.3}] [expr {$contact_x + 0.26}] $bar_y
}

# ------------------------------------------------------------------------------
# Ports, in the schematic's order
# ------------------------------------------------------------------------------
tag vdda  metal4 [expr {$bar_center - 1.0}] [expr {$rail_top - 2.0}] [expr {$bar_center + 1.0}] $rail_top 1
tag vssa  metal1 [expr {$res_x - 0.3}] [expr {$vssa_y - 0.2}] [expr {$res_x + 0.3}] [expr {$vssa_y + 0.2}] 2
tag vbp   metal2 [expr {$vbp_x - 0.2}] [expr {$vbp_bar(1) + 1.0}] [expr {$vbp_x + 0.2}] [expr {$vbp_bar(1) + 2.0}] 3
tag vbcas metal1 [expr {$rail_left + $rail_width + 0.4}] $vbcas_low [expr {$rail_left + $rail_width + 1.4}] $vbcas_high 4
foreach {name port} {iop 5 ion 6} {
    set y [bus_y [lsearch $channel $name]]
    tag $name metal3 0 [expr {$y - $bus_width / 2.0}] 0.6 [expr {$y + $bus_width / 2.0}] $port
}
set port 7
foreach bus_name {gpa gna gda gpb gnb gdb} {
    for {set unit [expr {$units - 1}]} {$unit >= 0} {incr unit -1} {
        set gx $gate_port($bus_name$unit)
        tag $bus_name\[$unit\] metal1 [expr {$gx - 0.1}] 0 [expr {$gx + 0.1}] 0.6 $port
        incr port
    }
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
select top cell
writeall force
gds write javel_array.gds
units microns
lassign [box values] x1 y1 x2 y2
puts [format "javel_array: %.2f x %.2f um" [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
quit -noprompt
