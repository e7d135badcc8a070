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
set dump_res_w     4.0       ;# res_high_po R_dump
set dump_res_l     59.04
set dump_cap_w     50.0      ;# cap_mim_m3_1 dump decoupling
set dump_cap_l     50.0

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# Column of each unit's source a, units 0 to 14. Source a sits in row
# (column mod 2) and source b in the other row at column 14 - column, so every
# unit is point-symmetric about the array centre. Consecutive units, which the
# pointer selects together, alternate between the two ends of the rows, so the
# A sources of any run of units are balanced as well.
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
set bank_left      [expr {[column_x 1] - $column_pitch / 2.0}]
set bank_right     [expr {[column_x $units] + $column_pitch / 2.0}]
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
# The fixed-width res_high_po generators take any width once their limits are
# lifted. The layout then extracts as the generic res_high_po of the schematic.
set res_cell     [device sky130_fd_pr__res_high_po_5p73 w $dump_res_w l $dump_res_l \
                      wmin $dump_res_w wmax $dump_res_w]
set cap_cell     [device sky130_fd_pr__cap_mim_m3_1 w $dump_cap_w l $dump_cap_l \
                      wmax $dump_cap_w lmax $dump_cap_l]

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
# only on its own bus, so the three buses see the same crossings.
set cascode_strips [strips $cascode_nf $cascode_l]
set pair_strips    [strips 2 $switch_l]
set pair_gates     [fingers 2 $switch_l]
set gate_pad_y     [expr {$switch_bottom - $pad_low - 0.115}]
set drain_via_y    [expr {$switch_bottom + 0.4}]
set dump_via_y     [expr {$switch_y - $switch_w / 4.0 + 0.4}]
set dump_pad_y     [expr {$switch_y - $switch_w / 4.0 - $pad_low - 0.115}]
set ns_y           [expr {$cascode_y + $cascode_finger / 2.0 - 0.8}]
set cascode_bottom [expr {$cascode_y - $cascode_finger / 2.0}]
foreach name {iop ion dump} {
    set bus($name) [bus_y [lsearch $channel $name]]
}

for {set unit 0} {$unit < $units} {incr unit} {
    foreach source {a b} {
        set x $track_x($source$unit)
        put $cascode_cell cascode_$source$unit $x [expr {$cascode_y + $one_side}]
        put $pair_cell switch_pn_$source$unit $x [expr {$switch_y - $one_side}]
        put $dump_cell switch_d_$source$unit [expr {$x + $dump_offset}] [expr {$switch_y - $one_side}]

        # ns from the source grid to the cascode's sources
        rect metal3 [expr {$x - 0.2}] $ns_y [expr {$x + 0.2}] $track_top($source$unit)
        strap $x $ns_y $cascode_strips 0 $x
        tag ns$source$unit metal3 [expr {$x - 0.2}] [expr {$vbcas_y + 0.6}] [expr {$x + 0.2}] [expr {$vbcas_y + 1.0}]

        # nc from the cascode drains to the three switch sources
        set pair_nc  [expr {$x + [lindex $pair_strips 1]}]
        set nc_left  $pair_nc
        set nc_right [expr {$x + $dump_offset}]
        set index 0
        foreach offset $cascode_strips {
            if {$index % 2 == 1} {
                set sx [expr {$x + $offset}]
                rect metal1 [expr {$sx - 0.115}] [expr {$nc_bar_y - 0.115}] [expr {$sx + 0.115}] $cascode_bottom
                set nc_left [expr {min($nc_left, $sx)}]
            }
            incr index
        }
        rect metal1 [expr {$nc_left - 0.115}] [expr {$nc_bar_y - 0.115}] [expr {$nc_right + 0.115}] [expr {$nc_bar_y + 0.115}]
        rect metal1 [expr {$pair_nc - 0.115}] $switch_top [expr {$pair_nc + 0.115}] $nc_bar_y
        rect metal1 [expr {$nc_right - 0.115}] [expr {$switch_y + $switch_w / 4.0}] [expr {$nc_right + 0.115}] $nc_bar_y
        tag nc$source$unit metal1 [expr {$nc_right - 0.115}] [expr {$nc_bar_y - 0.115}] [expr {$nc_right + 0.115}] [expr {$nc_bar_y + 0.115}]

        # drains down through the channel, each via on its own bus
        set dump_x [expr {$x + $dump_offset}]
        foreach offset [list [lindex $pair_strips 0] [lindex $pair_strips 2]] {
            stack [expr {$dump_x + $offset}] $dump_via_y 1 2
        }
        rect metal2 [expr {$dump_x + [lindex $pair_strips 0] - 0.16}] [expr {$dump_via_y - 0.16}] \
                    [expr {$dump_x + [lindex $pair_strips 2] + 0.16}] [expr {$dump_via_y + 0.16}]
        set drains [list iop [expr {$x + [lindex $pair_strips 0]}] $drain_via_y \
                         ion [expr {$x + [lindex $pair_strips 2]}] $drain_via_y \
                         dump $dump_x $dump_via_y]
        foreach {name dx dy} $drains {
            if {$name ne "dump"} {
                stack $dx $dy 1 2
            }
            rect metal2 [expr {$dx - 0.15}] $tail [expr {$dx + 0.15}] $dy
            stack $dx $bus($name) 2 3
        }

        # gates straight down to their ports; the dump fingers share one line
        set left_gate [expr {$dump_x + [lindex $pair_gates 0]}]
        rect metal1 [expr {$left_gate - 0.155}] [expr {$dump_pad_y - 0.115}] \
                    [expr {$dump_x + [lindex $pair_gates 1] + 0.155}] [expr {$dump_pad_y + 0.115}]
        set gates [list p [expr {$x + [lindex $pair_gates 0]}] $gate_pad_y \
                        n [expr {$x + [lindex $pair_gates 1]}] $gate_pad_y \
                        d $left_gate $dump_pad_y]
        foreach {path gx gy} $gates {
            rect metal1 [expr {$gx - 0.1}] 0 [expr {$gx + 0.1}] $gy
            set gate_port(g$path$source\[$unit\]) [list $gx]
        }
    }
}

# vbcas bar over the cascode gate pads
set vbcas_low  [expr {$cascode_y + $cascode_finger / 2.0 + $pad_low}]
set vbcas_high [expr {$cascode_y + $cascode_finger / 2.0 + $bar_high}]
rect metal1 [expr {$rail_left + $rail_width + 0.4}] $vbcas_low [expr {$bank_right - 0.6}] $vbcas_high

# bank n-taps on li, metal only at the ends
foreach tap_y [list $bank_tap_y $middle_tap_y] {
    ntap [expr {$grid_left - 0.2}] [expr {$grid_right + 0.2}] $tap_y 0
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
# R_dump and its decoupling
# ------------------------------------------------------------------------------
# R_dump stands beside the right rail, its lower end on the dump bus; the MIM
# top plate reaches the bus through metal4, its bottom plate joins vssa.
set res_x      [expr {$rail_right + $rail_width + 4.0}]
set res_body   [expr {$dump_res_l - $res_extension}]
set res_pad    [expr {($res_body + $res_contact) / 2.0}]
set res_y      [expr {$bus(dump) + $res_pad}]
set res_ring   [expr {$res_body / 2.0 + $res_contact + $res_ring_gap}]
put $res_cell r_dump $res_x $res_y
set cap_x      [expr {$res_x + $dump_res_w / 2.0 + 0.83 + 1.6 + $dump_cap_w / 2.0 + 0.93}]
set cap_y      [expr {max($res_y, $bus(dump) + $dump_cap_l / 2.0 + 4.0)}]
put $cap_cell c_dump $cap_x $cap_y

# dump bus on to R_dump's lower end and the MIM top plate
set dump_y1 [expr {$bus(dump) - $bus_width / 2.0}]
set dump_y2 [expr {$bus(dump) + $bus_width / 2.0}]
set plate_x [expr {$cap_x - $dump_cap_w / 2.0 + 4.0}]
rect metal3 $bank_right $dump_y1 [expr {$plate_x + 1.0}] $dump_y2
stack $res_x $bus(dump) 1 3
stack $plate_x $bus(dump) 3 4
rect metal4 [expr {$plate_x - 1.0}] [expr {$bus(dump) - 0.28}] [expr {$plate_x + 1.0}] \
            [expr {$cap_y - $dump_cap_l / 2.0 + 2.0}]
tag dump metal3 [expr {$bank_right + 0.5}] $dump_y1 [expr {$bank_right + 1.5}] $dump_y2

# vssa: R_dump's upper end, its substrate ring and the MIM bottom plate
set vssa_y  [expr {$res_y + $res_pad}]
set ring_y  [expr {$res_y + $res_ring}]
mcon $res_x $ring_y
rect metal1 [expr {$res_x - 0.3}] $vssa_y [expr {$res_x + 0.3}] [expr {$ring_y + 0.175}]
stack $res_x $vssa_y 1 3
set plate_top [expr {$cap_y + $dump_cap_l / 2.0 - 0.5}]
rect metal3 [expr {$res_x - 0.28}] [expr {$vssa_y - 0.28}] [expr {$plate_x + 1.0}] [expr {$vssa_y + 0.28}]
rect metal3 $plate_x [expr {min($vssa_y - 0.28, $plate_top)}] [expr {$plate_x + 1.0}] \
            [expr {max($vssa_y + 0.28, $plate_top)}]

# ------------------------------------------------------------------------------
# Ports, in the schematic's order
# ------------------------------------------------------------------------------
tag vdda  metal4 $rail_left [expr {$rail_top - 2.0}] [expr {$rail_left + $rail_width}] $rail_top 1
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
        set gx [lindex $gate_port($bus_name\[$unit\]) 0]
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
