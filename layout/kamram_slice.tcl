# -----------------------------------------------------------------------------
# kamram_slice.tcl : column slice drawn from the kit's device generators
# -----------------------------------------------------------------------------

# =============================================================================
# Sizes
# =============================================================================

# One bit cell wide, and the bitline-pair pitch of the array. The column
# mux needs at least 3.5 um between pairs.
set pair_pitch 5.0

# The routes are drawn for single-finger devices, so nf must stay at 1.
# device             type  w     l     nf
array set size {
    precharge_pull   {pfet 0.84  0.25  1}
    precharge_eq     {pfet 0.42  0.25  1}
    colmux_n         {nfet 0.84  0.15  1}
    colmux_p         {pfet 1.5   0.25  1}
    wdriver_inv_p    {pfet 0.84  0.15  1}
    wdriver_inv_n    {nfet 0.42  0.15  1}
    wdriver_pull_p   {pfet 1.0   0.15  1}
    wdriver_enable_p {pfet 1.0   0.15  1}
    wdriver_enable_n {nfet 2.0   0.15  1}
    wdriver_pull_n   {nfet 2.0   0.15  1}
    bitcell_pull_down {nfet 1.0  0.15  1}
    bitcell_pull_up  {pfet 0.42  0.5   1}
    bitcell_access   {nfet 0.42  0.15  1}
}

# =============================================================================
# Primitives
# =============================================================================

# Magic internal units are 5 nm under the sky130A magscale.
proc grid {value} {
    return [expr {round($value * 200.0)}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

# via1 with its metal1 and metal2 pads, long along y unless told
proc via1 {x y {along y}} {
    if {$along eq "y"} {
        set dx 0.13
        set dy 0.16
    } else {
        set dx 0.16
        set dy 0.13
    }
    rect metal1 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    rect metal2 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# via2 with its metal2 and metal3 pads
proc via2 {x y} {
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.225}] [expr {$x + 0.185}] [expr {$y + 0.225}]
    rect metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Tap strip under a metal1 rail, kind n (to VDD) or p (to VSS). The
# diffusion stops short of the rail ends to keep its well overlap at a cell edge.
proc tap {kind x1 x2 y} {
    set a [expr {$x1 + 0.2}]
    set b [expr {$x2 - 0.2}]
    rect ${kind}subdiff $a [expr {$y - 0.205}] $b [expr {$y + 0.205}]
    rect locali [expr {$a + 0.04}] [expr {$y - 0.085}] [expr {$b - 0.04}] [expr {$y + 0.085}]
    rect ${kind}subdiffcont [expr {$a + 0.12}] [expr {$y - 0.085}] [expr {$b - 0.12}] [expr {$y + 0.085}]
    rect viali [expr {$a + 0.12}] [expr {$y - 0.085}] [expr {$b - 0.12}] [expr {$y + 0.085}]
    rect metal1 $x1 [expr {$y - 0.24}] $x2 [expr {$y + 0.24}]
}

# Every pin is also recorded, so the slice can find it in a placed cell. A
# mark is recorded alone, for a point that is no port.
proc mark {name x y} {
    global pins
    lappend pins([cellname list self],$name) [list $x $y]
}

proc pin {name layer x y} {
    mark $name $x $y
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    label $name c $layer
    port make
}

# Each device is its own cell, drawn once with the gate contact on top and
# no guard ring. Its stripe and gate positions are read back from the cell.
proc device {key {options {}}} {
    global size geometry
    set cell device_$key
    if {[info exists geometry($key)]} {
        return $cell
    }
    lassign $size($key) type w l nf
    load $cell
    snap internal
    box values 0 0 0 0
    set p [sky130::sky130_fd_pr__${type}_01v8_defaults]
    dict set p w $w
    dict set p l $l
    dict set p nf $nf
    dict set p guard 0
    dict set p topc 1
    dict set p botc 0
    foreach {name value} $options {
        dict set p $name $value
    }
    sky130::sky130_fd_pr__${type}_01v8_draw $p

    # stripe centres are 85 nm in from the contact edges, and the
    # diffusion ends 60 nm beyond them
    box values -2000 -2000 2000 2000
    select area [string index $type 0]diffc
    lassign [select bbox] x1 y1 x2 y2
    select clear
    select area polycont
    lassign [select bbox] gx1 gy1 gx2 gy2
    select clear
    set geometry($key) [list \
        left   [expr {($x1 + 17) / 200.0}] \
        right  [expr {($x2 - 17) / 200.0}] \
        top    [expr {($y2 + 12) / 200.0}] \
        bottom [expr {($y1 - 12) / 200.0}] \
        gate   [expr {($gy1 + $gy2) / 400.0}]]
    return $cell
}

# Place a device with its gate at x and the diffusion edge next to the gate
# contact at y. Flipped devices have the contact below. Returns the stripe
# x, the diffusion extent and the gate contact height in the parent.
proc place {key x y {flip 0}} {
    global geometry
    set g $geometry($key)
    if {$flip} {
        set oy [expr {$y + [dict get $g top]}]
        set s -1
    } else {
        set oy [expr {$y - [dict get $g top]}]
        set s 1
    }
    box values [grid $x] [grid $oy] [grid $x] [grid $oy]
    if {$flip} {
        getcell device_$key v child 0 0
    } else {
        getcell device_$key child 0 0
    }
    set a [expr {$oy + $s * [dict get $g top]}]
    set b [expr {$oy + $s * [dict get $g bottom]}]
    return [dict create \
        left   [expr {$x + [dict get $g left]}] \
        right  [expr {$x + [dict get $g right]}] \
        top    [expr {max($a, $b)}] \
        bottom [expr {min($a, $b)}] \
        gate   [expr {$oy + $s * [dict get $g gate]}]]
}

proc span {key} {
    return [expr {[dict get $::geometry($key) right] - [dict get $::geometry($key) left]}]
}

proc tall {key} {
    return [expr {[dict get $::geometry($key) top] - [dict get $::geometry($key) bottom]}]
}

proc new_cell {cell keys} {
    foreach key $keys {
        device $key
    }
    load $cell
    snap internal
}

# =============================================================================
# Precharge
# =============================================================================

proc draw_precharge {} {
    global pair_pitch
    new_cell kamram_precharge {precharge_pull precharge_eq}
    set width $pair_pitch
    set bl  [expr {$width / 4.0}]
    set blb [expr {$width * 3.0 / 4.0}]
    set rail_vdd 0.4
    set top [expr {$rail_vdd + 0.6 + max([tall precharge_pull], [tall precharge_eq])}]

    # devices, tops aligned
    set pull  [place precharge_pull [expr {$bl - [span precharge_pull] / 2.0}] $top]
    set eq    [place precharge_eq [expr {$width / 2.0}] $top]
    set pullb [place precharge_pull [expr {$blb + [span precharge_pull] / 2.0}] $top]
    set gate [dict get $pull gate]
    set height [expr {$gate + 0.6}]

    # well and tap
    rect nwell 0 0 $width $height
    tap n 0 $width $rail_vdd

    # pull-up sources down to the rail
    set low [expr {[dict get $pull bottom] + 0.1}]
    rect metal1 [expr {[dict get $pull left] - 0.115}] $rail_vdd [expr {[dict get $pull left] + 0.115}] $low
    rect metal1 [expr {[dict get $pullb right] - 0.115}] $rail_vdd [expr {[dict get $pullb right] + 0.115}] $low

    # Gate rail, stopped short of the cell edges, because each pair's
    # precharge has its own gate line.
    rect metal1 0.3 [expr {$gate - 0.115}] [expr {$width - 0.3}] [expr {$gate + 0.25}]

    # bitlines and the equaliser straps
    set strap [expr {$top - min([tall precharge_pull], [tall precharge_eq]) / 2.0}]
    rect metal1 $bl [expr {$strap - 0.15}] [dict get $eq left] [expr {$strap + 0.15}]
    rect metal1 [dict get $eq right] [expr {$strap - 0.15}] $blb [expr {$strap + 0.15}]
    via1 $bl $strap
    via1 $blb $strap
    rect metal2 [expr {$bl - 0.1}] 0 [expr {$bl + 0.1}] $height
    rect metal2 [expr {$blb - 0.1}] 0 [expr {$blb + 0.1}] $height

    # pins
    pin BL    metal2 $bl  [expr {$height - 0.1}]
    pin BLB   metal2 $blb [expr {$height - 0.1}]
    pin PCH_N metal1 0.5  $gate
    pin VDD   metal1 0.1  $rail_vdd
}

# =============================================================================
# Column mux
# =============================================================================

# One transmission gate under a bitline at x: the pfet above the nfet, both
# with their left stripe on the line, and the data-line stub down to the bus.
proc transmission_gate {x ptop ntop bus} {
    set pspan [span colmux_p]
    set nspan [span colmux_n]
    set p [place colmux_p [expr {$x + $pspan / 2.0}] $ptop]
    set n [place colmux_n [expr {$x + $nspan / 2.0}] $ntop]
    dict set p x [expr {$x + $pspan / 2.0}]
    dict set n x [expr {$x + $nspan / 2.0}]
    set pmid [expr {([dict get $p top] + [dict get $p bottom]) / 2.0}]
    set nmid [expr {([dict get $n top] + [dict get $n bottom]) / 2.0}]

    # bitline side
    via1 $x $pmid
    via1 $x $nmid

    # data-line side
    set pright [dict get $p right]
    set nright [dict get $n right]
    via1 $pright $pmid
    via1 $nright $nmid
    set stub [expr {($pright + $nright) / 2.0}]
    rect metal2 [expr {min($pright, $nright) - 0.13}] $nmid [expr {max($pright, $nright) + 0.13}] [expr {$pmid + 0.16}]
    rect metal2 [expr {$stub - 0.07}] [expr {$bus - 0.16}] [expr {$stub + 0.07}] $nmid
    via1 $stub $bus x
    return [list $p $n]
}

proc draw_colmux {} {
    global pair_pitch
    new_cell kamram_colmux {colmux_n colmux_p}
    set width [expr {4 * $pair_pitch}]

    # rows, bottom up, with a VSS shield between the data-line buses
    set bus_dlb 0.5
    set shield  1.1
    set bus_dl  1.7
    set rail_vss 2.4
    set ntop [expr {$rail_vss + 0.6 + [tall colmux_n]}]
    set pbottom [expr {$ntop + 0.9}]
    set ptop [expr {$pbottom + [tall colmux_p]}]
    set rail_vdd [expr {$ptop + 1.0}]
    set rail_sel [expr {$rail_vdd + 0.8}]
    set height [expr {$rail_sel + 7 * 0.6 + 0.4}]

    # wells and taps
    rect nwell 0 [expr {$pbottom - 0.4}] $width [expr {$rail_vdd + 0.4}]
    tap n 0 $width $rail_vdd
    tap p 0 $width $rail_vss

    # select rails, top down
    set names {SEL0 SEL1 SEL2 SEL3 SELN0 SELN1 SELN2 SELN3}
    for {set k 0} {$k < 8} {incr k} {
        set y [expr {$rail_sel + (7 - $k) * 0.6}]
        set rail([lindex $names $k]) $y
        rect metal1 0 [expr {$y - 0.15}] $width [expr {$y + 0.15}]
        pin [lindex $names $k] metal1 0.1 $y
    }

    # pairs
    for {set j 0} {$j < 4} {incr j} {
        set bl  [expr {($j + 0.25) * $pair_pitch}]
        set blb [expr {($j + 0.75) * $pair_pitch}]
        lassign [transmission_gate $bl  $ptop $ntop $bus_dl]  p n
        lassign [transmission_gate $blb $ptop $ntop $bus_dlb] pb nb
        lappend stubs(DL)  [expr {([dict get $p right] + [dict get $n right]) / 2.0}]
        lappend stubs(DLB) [expr {([dict get $pb right] + [dict get $nb right]) / 2.0}]

        # Both gates of a kind share one metal1 strap over the drains, and
        # one metal2 stub up to the select rail between the bitlines.
        set reach [expr {max([dict get $p right], [dict get $n right]) + 0.4}]
        foreach {a b target stub} [list $p $pb $rail(SELN$j) $reach $n $nb $rail(SEL$j) [expr {$reach + 0.4}]] {
            set gate [dict get $a gate]
            rect metal1 [expr {[dict get $a x] - 0.145}] [expr {$gate - 0.115}] [expr {[dict get $b x] + 0.145}] [expr {$gate + 0.115}]
            via1 $stub $gate
            rect metal2 [expr {$stub - 0.13}] $gate [expr {$stub + 0.13}] $target
            via1 $stub $target
        }
        set nmid [expr {$ntop - [tall colmux_n] / 2.0}]
        rect metal2 [expr {$bl - 0.1}] [expr {$nmid - 0.16}] [expr {$bl + 0.1}] $height
        rect metal2 [expr {$blb - 0.1}] [expr {$nmid - 0.16}] [expr {$blb + 0.1}] $height
        pin BL$j  metal2 $bl  [expr {$height - 0.1}]
        pin BLB$j metal2 $blb [expr {$height - 0.1}]
    }

    # Data-line buses from under the pair 0 bitlines to the last stub, joined
    # from below anywhere along their length. Buses and stubs are drawn
    # narrow, because every DLB stub crosses the DL bus.
    foreach name {DL DLB} y [list $bus_dl $bus_dlb] fraction {0.25 0.75} {
        set low [expr {$fraction * $pair_pitch - 0.2}]
        set high [expr {[lindex $stubs($name) end] + 0.3}]
        rect metal1 $low [expr {$y - 0.07}] $high [expr {$y + 0.07}]
        pin $name metal1 [expr {($low + $high) / 2.0}] $y
        mark ${name}_STUB [lindex $stubs($name) 0] $y
    }
    rect metal1 0.3 [expr {$shield - 0.1}] [expr {$width - 0.3}] [expr {$shield + 0.1}]
    rect metal1 0.3 [expr {$shield - 0.1}] 0.6 $rail_vss
    mark SHIELD [expr {$width / 2.0}] $shield

    pin VDD metal1 0.1 $rail_vdd
    pin VSS metal1 0.1 $rail_vss
}

# =============================================================================
# Write driver
# =============================================================================

# Columns left to right: data inverter, DL pull, DL enable, DLB enable, DLB
# pull. The pfets sit flipped over the nfets so that every gate contact faces
# the channel between the rows, where DIN runs on metal1 and DINB on metal2.
proc draw_wdriver {} {
    global pair_pitch
    set keys {wdriver_inv_p wdriver_inv_n wdriver_pull_p wdriver_enable_p wdriver_enable_n wdriver_pull_n}
    new_cell kamram_wdriver $keys
    set widest 0
    foreach key $keys {
        set widest [expr {max($widest, [span $key])}]
    }

    # columns, data lines half a pair apart
    set step [expr {$widest + 0.76}]
    set inverter [expr {$widest / 2.0 + 0.55}]
    set pull [expr {$inverter + $step}]
    set enable [expr {$pull + $step}]
    set enable_b [expr {$enable + [span wdriver_enable_n] + $pair_pitch / 2.0}]
    set pull_b [expr {$enable_b + $step}]
    set width [expr {$pull_b + $widest / 2.0 + 0.55}]

    # rows, bottom up
    set rail_vss 0.35
    set ntop [expr {0.9 + max([tall wdriver_inv_n], [tall wdriver_pull_n], [tall wdriver_enable_n])}]
    set gn [expr {$ntop + [dict get $::geometry(wdriver_pull_n) gate] - [dict get $::geometry(wdriver_pull_n) top]}]
    set din [expr {$gn + 0.6}]
    set gp [expr {$gn + 1.2}]
    set pbottom [expr {$gp + [dict get $::geometry(wdriver_pull_p) gate] - [dict get $::geometry(wdriver_pull_p) top]}]

    set ip  [place wdriver_inv_p    $inverter $pbottom 1]
    set pp  [place wdriver_pull_p   $pull     $pbottom 1]
    set ep  [place wdriver_enable_p $enable   $pbottom 1]
    set epb [place wdriver_enable_p $enable_b $pbottom 1]
    set ppb [place wdriver_pull_p   $pull_b   $pbottom 1]
    set in  [place wdriver_inv_n    $inverter $ntop]
    set pn  [place wdriver_pull_n   $pull     $ntop]
    set en  [place wdriver_enable_n $enable   $ntop]
    set enb [place wdriver_enable_n $enable_b $ntop]
    set pnb [place wdriver_pull_n   $pull_b   $ntop]

    set ptop [expr {$pbottom + max([tall wdriver_inv_p], [tall wdriver_pull_p], [tall wdriver_enable_p])}]
    set rail_vvdd [expr {$ptop + 0.5}]
    set rail_vdd [expr {$rail_vvdd + 0.9}]
    set height [expr {$rail_vdd + 0.45}]

    # wells, taps and rails
    rect nwell 0 [expr {$pbottom - 0.9}] $width $height
    tap n 0 $width $rail_vdd
    tap p 0 $width $rail_vss
    rect metal1 0 [expr {$rail_vvdd - 0.24}] $width [expr {$rail_vvdd + 0.24}]

    # sources to the rails
    foreach {device side} [list $ip left $pp left $ppb right] {
        set x [dict get $device $side]
        rect metal1 [expr {$x - 0.115}] [dict get $device bottom] [expr {$x + 0.115}] $rail_vvdd
    }
    foreach {device side} [list $in left $pn left $pnb right] {
        set x [dict get $device $side]
        rect metal1 [expr {$x - 0.115}] $rail_vss [expr {$x + 0.115}] [dict get $device top]
    }

    # series nodes PL, NL, PLB and NLB
    foreach {a b} [list $pp $ep $pn $en $epb $ppb $enb $pnb] {
        set y [expr {([dict get $a top] + [dict get $a bottom]) / 2.0}]
        rect metal1 [dict get $a right] [expr {$y - 0.15}] [dict get $b left] [expr {$y + 0.15}]
    }

    # DIN: inverter and DLB pull gates
    rect metal1 [expr {$inverter - 0.145}] [expr {$din - 0.15}] [expr {$pull_b + 0.145}] [expr {$din + 0.15}]
    foreach x [list $inverter $pull_b] {
        rect metal1 [expr {$x - 0.145}] [expr {$gn - 0.115}] [expr {$x + 0.145}] [expr {$gp + 0.115}]
    }

    # DINB: inverter output to the DL pull gates. The nfet gate via sits
    # 50 nm up its contact to clear the drain stripes below.
    set out [dict get $ip right]
    set pmid [expr {([dict get $ip top] + [dict get $ip bottom]) / 2.0}]
    set nmid [expr {([dict get $in top] + [dict get $in bottom]) / 2.0}]
    via1 $out $pmid
    via1 $out $nmid
    rect metal2 [expr {$out - 0.13}] $nmid [expr {$out + 0.13}] $pmid
    rect metal2 $out [expr {$din - 0.13}] $pull [expr {$din + 0.13}]
    via1 $pull $gp
    via1 $pull [expr {$gn + 0.05}]
    rect metal2 [expr {$pull - 0.13}] $gn [expr {$pull + 0.13}] $gp

    # enables
    rect metal1 [expr {$enable - 0.145}] [expr {$gp - 0.2}] [expr {$enable_b + 0.145}] [expr {$gp + 0.115}]
    rect metal1 [expr {$enable - 0.145}] [expr {$gn - 0.115}] [expr {$enable_b + 0.145}] [expr {$gn + 0.2}]

    # Data lines cross the cell from edge to edge, so the amplifier below
    # and the mux above meet them on one x, with a VSS shield between.
    set dl [dict get $en right]
    set dlb [dict get $enb left]
    foreach {x p n} [list $dl $ep $en $dlb $epb $enb] {
        set pmid [expr {([dict get $p top] + [dict get $p bottom]) / 2.0}]
        set nmid [expr {([dict get $n top] + [dict get $n bottom]) / 2.0}]
        via1 $x $pmid
        via1 $x $nmid
        rect metal2 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] $height
    }
    set middle [expr {($dl + $dlb) / 2.0}]
    via1 $middle $rail_vss
    rect metal2 [expr {$middle - 0.13}] [expr {$rail_vss - 0.16}] [expr {$middle + 0.13}] $height
    mark SHIELD $middle $height

    # pins
    pin DL    metal2 $dl  [expr {$height - 0.1}]
    pin DLB   metal2 $dlb [expr {$height - 0.1}]
    pin DIN   metal1 [expr {($inverter + $pull) / 2.0}] $din
    pin WREN  metal1 $middle $gn
    pin WRENN metal1 $middle $gp
    pin VVDD  metal1 0.1 $rail_vvdd
    pin VDD   metal1 0.1 $rail_vdd
    pin VSS   metal1 0.1 $rail_vss
}

# =============================================================================
# Bit cell
# =============================================================================

# Square mcon on local interconnect, enclosed by the metal1 wire drawn over it
proc bitcell_mcon {x y} {
    rect locali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect viali  [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# Heights in the cell, bottom up: VSS tap rail on the lower edge, VSSA rail,
# word line, the nfet row (access flipped, so that its gate contact meets the
# word line), the cross-coupling channel, the flipped pfet row and the VDD tap
# rail on the upper edge. The left half holds Q and the right half QB.
proc bitcell_rows {} {
    return {
        height     4.3
        rail_vssa  0.57
        nfet_base  1.25
        pull_down  2.35
        cross_q    2.635
        cross_qb   3.065
        pull_up    3.35
        well       2.9
    }
}

# Word-line height in the cell, at the gate contact of the flipped access device
proc bitcell_word_line {} {
    set g $::geometry(bitcell_access)
    return [expr {[dict get [bitcell_rows] nfet_base] + [dict get $g top] - [dict get $g gate]}]
}

# Cell x of the word line's climb to its metal3 track, between the BL
# riser (metal2 at 1.25 um) and the VSSA bridge (metal2 at 2.5 um)
proc bitcell_word_tap {} {
    return 1.9
}

# Cell heights of the four metal3 word-line tracks of a row, one a pair.
# The 0.8 um pitch keeps the via2 pads 0.3 um from the next track.
proc bitcell_word_tracks {} {
    return {1.5 2.3 3.1 3.9}
}

proc draw_bitcell {} {
    global pair_pitch
    array set rows [bitcell_rows]
    # The pull-down and pull-up gates are drawn without the metal1 pad, so
    # that the cross-coupling wires can run over their contacts.
    device bitcell_access
    device bitcell_pull_down {viagate 0}
    device bitcell_pull_up {viagate 0}
    new_cell kamram_bitcell {}

    set width  $pair_pitch
    set height $rows(height)
    set middle [expr {$width / 2.0}]
    set half_access [expr {[span bitcell_access] / 2.0}]

    # devices, left half then its mirror
    foreach side {0 1} {
        set access_x($side) [expr {$side ? $middle + 1.7 : $middle - 1.7}]
        set gate_x($side)   [expr {$side ? $middle + 0.7 : $middle - 0.7}]
        set node_x($side)   [expr {$side ? $gate_x($side) + [span bitcell_pull_up] / 2.0 \
                                         : $gate_x($side) - [span bitcell_pull_up] / 2.0}]
        set access($side)    [place bitcell_access    $access_x($side) $rows(nfet_base) 1]
        set pull_down($side) [place bitcell_pull_down $gate_x($side)   $rows(pull_down)]
        set pull_up($side)   [place bitcell_pull_up   $gate_x($side)   $rows(pull_up) 1]
    }

    # wells, taps and rails
    rect nwell 0 $rows(well) $width [expr {$height + 0.385}]
    tap p 0 $width 0
    tap n 0 $width $height
    rect metal1 0 [expr {$rows(rail_vssa) - 0.15}] $width [expr {$rows(rail_vssa) + 0.15}]
    # The word line joins the two access gates only and stops short of the
    # cell edges, so that each pair of a row can be driven on its own track.
    set wl [bitcell_word_line]
    rect metal1 [expr {$access_x(0) - 0.3}] [expr {$wl - 0.115}] [expr {$access_x(1) + 0.3}] [expr {$wl + 0.115}]

    # bitlines, dropped onto the outer access stripes
    set access_mid [expr {$rows(nfet_base) + [tall bitcell_access] / 2.0}]
    foreach side {0 1} line [list [expr {$width / 4.0}] [expr {$width * 3.0 / 4.0}]] {
        set stripe [expr {$side ? [dict get $access($side) left] : [dict get $access($side) right]}]
        via1 $stripe $access_mid
        rect metal2 $stripe [expr {$access_mid - 0.16}] $line [expr {$access_mid + 0.16}]
        rect metal2 [expr {$line - 0.1}] 0 [expr {$line + 0.1}] $height
    }

    # storage nodes: the inner access stripe hops over its device to the node
    # wire, which joins the pull-down and pull-up drains
    set hop [expr {$rows(nfet_base) + [tall bitcell_access] + 0.18}]
    foreach side {0 1} {
        set stripe [expr {$side ? [dict get $access($side) right] : [dict get $access($side) left]}]
        set node $node_x($side)
        rect metal1 [expr {$stripe - 0.115}] $rows(nfet_base) [expr {$stripe + 0.115}] [expr {$hop + 0.23}]
        rect metal1 $stripe $hop $node [expr {$hop + 0.23}]
        rect metal1 [expr {$node - 0.115}] $hop [expr {$node + 0.115}] [expr {$rows(pull_up) + 0.25}]
    }

    # Gate ties run on local interconnect. Poly also bridges the gap between
    # the two gate heads, which is narrower than the poly spacing.
    set gn [dict get $pull_down(0) gate]
    set gp [dict get $pull_up(0) gate]
    foreach side {0 1} {
        set x $gate_x($side)
        rect locali [expr {$x - 0.085}] [expr {$gn - 0.085}] [expr {$x + 0.085}] [expr {$rows(cross_qb) + 0.085}]
        rect poly   [expr {$x - 0.165}] [expr {$gn + 0.1}]   [expr {$x + 0.165}] [expr {$gp - 0.1}]
    }

    # cross-coupling, Q low in the channel and QB high
    foreach side {0 1} y [list $rows(cross_q) $rows(cross_qb)] {
        set target $gate_x([expr {1 - $side}])
        set from [expr {$side ? $node_x($side) + 0.115 : $node_x($side) - 0.115}]
        set to   [expr {$side ? $target - 0.115 : $target + 0.115}]
        rect metal1 $from [expr {$y - 0.145}] $to [expr {$y + 0.145}]
        bitcell_mcon $target $y
    }

    # VSSA: bridge between the pull-down sources, down over the word line on metal2
    set low  [dict get $pull_down(0) bottom]
    set high [dict get $pull_down(0) top]
    set mid  [expr {($low + $high) / 2.0}]
    rect metal1 [expr {[dict get $pull_down(0) right] - 0.115}] $low [expr {[dict get $pull_down(1) left] + 0.115}] $high
    via1 $middle $mid
    via1 $middle $rows(rail_vssa) x
    rect metal2 [expr {$middle - 0.13}] [expr {$rows(rail_vssa) - 0.13}] [expr {$middle + 0.13}] $mid

    # VDD: bridge between the pull-up sources, up to the rail
    rect metal1 [expr {[dict get $pull_up(0) right] - 0.115}] [dict get $pull_up(0) bottom] \
        [expr {[dict get $pull_up(1) left] + 0.115}] $height

    # storage node labels, kept off the port list
    foreach side {0 1} name {Q QB} {
        set x [grid $node_x($side)]
        set y [grid [expr {$hop + 0.5}]]
        box values $x $y $x $y
        label $name c metal1
    }

    # pins
    pin BL   metal2 [expr {$width / 4.0}]       [expr {$height / 2.0}]
    pin BLB  metal2 [expr {$width * 3.0 / 4.0}] [expr {$height / 2.0}]
    pin WL   metal1 [bitcell_word_tap] $wl
    pin VDD  metal1 0.1 $height
    pin VSSA metal1 0.1 $rows(rail_vssa)
    pin VSS  metal1 0.1 0
    save kamram_bitcell
}

# =============================================================================
# Array
# =============================================================================

# Height in the array of a point at height y in a cell of the given row. Odd
# rows are mirrored, so that rows 0 and 1 (2 and 3) share the VDD rail and
# rows 1 and 2 share the VSS rail.
proc bitcell_row_y {row y} {
    set height [dict get [bitcell_rows] height]
    if {$row % 2} {
        return [expr {($row + 1) * $height - $y}]
    }
    return [expr {$row * $height + $y}]
}

proc draw_array {} {
    global pair_pitch
    array set rows [bitcell_rows]
    new_cell kamram_array {}
    set width  $pair_pitch
    set height $rows(height)
    set right  [expr {4 * $width}]
    set top    [expr {4 * $height}]

    # cells
    for {set row 0} {$row < 4} {incr row} {
        for {set pair 0} {$pair < 4} {incr pair} {
            set x [grid [expr {$pair * $width}]]
            if {$row % 2} {
                box values $x [grid [expr {($row + 1) * $height}]] $x [grid [expr {($row + 1) * $height}]]
                getcell kamram_bitcell v child 0 0
            } else {
                box values $x [grid [expr {$row * $height}]] $x [grid [expr {$row * $height}]]
                getcell kamram_bitcell child 0 0
            }
            identify xcell${row}_$pair
        }
    }

    # Word lines, one metal3 track a pair across the row. Each cell's
    # metal1 word line climbs to its pair's track by via1, metal2 and via2.
    # The via1 sits 15 nm above the line's centre, so that its pad keeps
    # 0.14 um from the VSSA rail below.
    set wl  [bitcell_word_line]
    set tap [bitcell_word_tap]
    for {set row 0} {$row < 4} {incr row} {
        set y_wl [bitcell_row_y $row [expr {$wl + 0.015}]]
        for {set pair 0} {$pair < 4} {incr pair} {
            set y [bitcell_row_y $row [lindex [bitcell_word_tracks] $pair]]
            set x [expr {$pair * $width + $tap}]
            via1 $x $y_wl x
            rect metal2 [expr {$x - 0.13}] [expr {min($y, $y_wl) - 0.13}] [expr {$x + 0.13}] [expr {max($y, $y_wl) + 0.13}]
            via2 $x $y
            rect metal3 0 [expr {$y - 0.15}] $right [expr {$y + 0.15}]
            pin WL${row}_$pair metal3 0.2 $y
        }
    }

    # supply straps past the last pair, one metal2 strap a net
    foreach {net offset rail half} [list \
        VSSA  0.5  $rows(rail_vssa)  0.15 \
        VDD   1.1  $height           0.24 \
        VSS   1.7  0                 0.24] {
        set x [expr {$right + $offset}]
        set ys {}
        for {set row 0} {$row < 4} {incr row} {
            set y [format %.3f [bitcell_row_y $row $rail]]
            if {$y in $ys} {
                continue
            }
            lappend ys $y
            rect metal1 [expr {$right - 0.3}] [expr {$y - $half}] [expr {$x + 0.16}] [expr {$y + $half}]
            via1 $x $y x
        }
        set ys [lsort -real $ys]
        set low [lindex $ys 0]
        set high [lindex $ys end]
        rect metal2 [expr {$x - 0.13}] [expr {$low - 0.13}] [expr {$x + 0.13}] [expr {$high + 0.13}]
        pin $net metal2 $x [expr {($low + $high) / 2.0}]
    }

    # bitline pins on both edges
    for {set pair 0} {$pair < 4} {incr pair} {
        foreach name [list BL$pair BLB$pair] fraction {0.25 0.75} {
            set x [expr {($pair + $fraction) * $width}]
            rect metal2 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] 0.3
            rect metal2 [expr {$x - 0.1}] [expr {$top - 0.3}] [expr {$x + 0.1}] $top
            pin $name metal2 $x 0.1
            pin $name metal2 $x [expr {$top - 0.1}]
        }
    }
    save kamram_array
}

# =============================================================================
# Sense amplifier
# =============================================================================

# ------------------------------------------------------------- size table
# Device, type, total w, l (um) and fingers. Matched devices interleave ABBA,
# so their finger counts are even. Fingers share no diffusion.
set senseamp_size {
    XM1  nfet  2.0   0.5   2
    XM2  nfet  2.0   0.5   2
    XL1  pfet  24.0  0.25  4
    XL2  pfet  24.0  0.25  4
    XOP  pfet  8.0   0.5   2
    XRP  pfet  8.0   0.5   2
    XT   nfet  0.84  0.25  1
    XON  nfet  1.0   2.0   1
    XRN  nfet  1.0   2.0   1
    XSO  nfet  2.0   0.15  1
    XSR  nfet  2.0   0.15  1
    XR1  pfet  0.42  0.15  1
    XR2  pfet  0.42  0.15  1
    XRR  pfet  0.42  0.15  1
    XPS  pfet  0.42  0.15  1
    XNS  nfet  0.42  0.15  1
    XOR  nfet  0.42  0.15  1
}

# ------------------------------------------------------------- primitives
proc sa_paint {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc sa_label {name layer side x y} {
    global pins
    lappend pins([cellname list self],$name) [list $x $y]
    box ${x}um ${y}um ${x}um ${y}um
    label $name $side $layer
    port make
}

proc sa_via1 {x y} {
    sa_paint via1   [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
    sa_paint metal1 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
}

proc sa_via2 {x y} {
    sa_paint via2   [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
    sa_paint metal3 [expr {$x-0.165}] [expr {$y-0.165}] [expr {$x+0.165}] [expr {$y+0.165}]
}

# Tap strip with li and metal1 over it. A tap of li only has metal1 at its
# left end alone, so source and drain wires can cross it.
proc sa_tap {diff cont x1 x2 y {lionly 0}} {
    sa_paint $diff   $x1 [expr {$y-0.3}] $x2 [expr {$y+0.3}]
    sa_paint locali  $x1 [expr {$y-0.17}] $x2 [expr {$y+0.17}]
    for {set x [expr {$x1+0.3}]} {$x < $x2-0.3} {set x [expr {$x+0.5}]} {
        sa_paint $cont [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
    }
    set xm [expr {$lionly ? 0.4 : $x2}]
    sa_paint locali  0 [expr {$y-0.17}] $x1 [expr {$y+0.17}]
    sa_paint metal1  0 [expr {$y-0.25}] $xm [expr {$y+0.25}]
    for {set x 0.15} {$x < $xm-0.15} {set x [expr {$x+0.5}]} {
        sa_paint viali [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
    }
}

# One finger as a subcell, gate contact at the bottom, its bottom edge at base.
proc sa_device {type w l x base} {
    set name [format "kamram_senseamp_%s_w%03.0f_l%03.0f" $type [expr {$w*100}] [expr {$l*100}]]
    if {[lsearch [cellname list allcells] $name] < 0} {
        load $name
        set p [sky130::sky130_fd_pr__${type}_01v8_defaults]
        dict set p w $w
        dict set p l $l
        dict set p nf 1
        dict set p guard 0
        dict set p topc 0
        dict set p botc 1
        box values 0 0 0 0
        sky130::sky130_fd_pr__${type}_01v8_draw $p
        load kamram_senseamp
    }
    set y [expr {$base + $w/2.0}]
    box ${x}um ${y}um ${x}um ${y}um
    getcell $name child 0 0
}

# ------------------------------------------------------------- rows
# A row is a list of fingers {type w l gate source drain}, centred on x = middle.
# A gate of "-" ties a dummy's gate, source and drain to the source net. The
# gate tracks run in the given order, bottom up, and a net of that order
# that no gate uses becomes a shield track across the row.
proc sa_row {fingers middle ycur {gap 0.55} {order {}}} {
    set gnets {}
    set snets {}
    set wmax 0
    set length -0.35
    foreach f $fingers {
        lassign $f type w l g s d
        if {$g ne "-" && [lsearch $gnets $g] < 0} {lappend gnets $g}
        foreach n [list $s $d] {if {[lsearch $snets $n] < 0} {lappend snets $n}}
        if {$w > $wmax} {set wmax $w}
        set length [expr {$length + $l + 0.58 + 0.35}]
    }
    set left [expr {$middle - $length / 2.0}]
    set x0 [expr {$left + [lindex $fingers 0 2] / 2.0 + 0.29}]
    set shields {}
    foreach n $order {
        if {[lsearch $gnets $n] < 0} {lappend shields $n}
    }
    if {$order ne {}} {set gnets $order}

    # gate tracks below, source and drain tracks above
    set pitch 0.6
    set y [expr {$ycur + 0.5}]
    foreach n $gnets {set track($n,g) $y; set y [expr {$y + $pitch}]}
    set base [expr {$y - $pitch + 0.6}]
    set y [expr {$base + $wmax + 0.155 + $gap}]
    foreach n $snets {set track($n,s) $y; set y [expr {$y + $pitch}]}
    set ynext [expr {$y - $pitch + 0.35}]

    set x $x0
    set hwprev 0
    foreach f $fingers {
        lassign $f type w l g s d
        set hw [expr {$l/2.0 + 0.29}]
        if {$hwprev > 0} {set x [expr {$x + $hwprev + 0.35 + $hw}]}
        set hwprev $hw
        sa_device $type $w $l $x $base

        # gate or dummy tie
        set top [expr {$base + $w + 0.155}]
        set xs [expr {$x - $l/2.0 - 0.145}]
        set xd [expr {$x + $l/2.0 + 0.145}]
        if {$g eq "-"} {
            sa_paint metal1 [expr {$xs-0.115}] [expr {$base-0.235}] [expr {$xd+0.115}] [expr {$base+0.3}]
        } else {
            set yt $track($g,g)
            sa_paint metal1 [expr {$x-0.13}] [expr {$yt-0.16}] [expr {$x+0.13}] [expr {$base-0.1}]
            sa_via1 $x $yt
            sa_bus_add $g $yt $x
        }

        # source and drain up to their tracks
        foreach {xt n} [list $xs $s $xd $d] {
            set yt $track($n,s)
            sa_paint metal1 [expr {$xt-0.115}] [expr {$top-0.1}] [expr {$xt+0.115}] [expr {$yt+0.16}]
            sa_via1 $xt $yt
            sa_bus_add $n $yt $xt
        }
    }
    foreach n $shields {
        sa_bus_add $n $track($n,g) $x0
        sa_bus_add $n $track($n,g) $x
    }
    return [list $ynext [expr {$base + $wmax}] $left [expr {$x + $hwprev}]]
}

proc sa_bus_add {net y x} {
    global sa_bus
    set key "$net $y"
    if {[info exists sa_bus($key)]} {
        lassign $sa_bus($key) a b
        set sa_bus($key) [list [expr {min($a,$x)}] [expr {max($b,$x)}]]
    } else {
        set sa_bus($key) [list $x $x]
    }
}

# Metal2 buses run from their fingers to the net's metal3 trunk, on either side.
proc sa_trunks {column} {
    global sa_bus
    foreach key [array names sa_bus] {
        lassign $key net y
        lassign $sa_bus($key) a b
        set xt [dict get $column $net]
        sa_paint metal2 [expr {min($a, $xt) - 0.2}] [expr {$y-0.15}] [expr {max($b, $xt) + 0.2}] [expr {$y+0.15}]
        sa_via2 $xt $y
        lappend span($net) $y
    }
    foreach net [array names span] {
        set ys [lsort -real $span($net)]
        set lo($net) [lindex $ys 0]
        set hi($net) [lindex $ys end]
    }
    return [list [array get lo] [array get hi]]
}

# Two matched devices as a row of ABBA fingers with a tied dummy at each end.
proc sa_common {a anets b bnets tie} {
    global sa_size
    lassign $sa_size($a) type w l nf
    set fa [concat [list $type $w $l] $anets]
    set fb [concat [lrange $sa_size($b) 0 2] $bnets]
    set dummy [list $type $w $l - $tie $tie]
    set row [list $dummy]
    for {set i 0} {$i < $nf/2} {incr i} {lappend row $fa $fb $fb $fa}
    lappend row $dummy
    return $row
}

# ------------------------------------------------------------- cell
proc draw_senseamp {} {
    global senseamp_size sa_bus sa_size pair_pitch
    array unset sa_bus
    foreach {dev type w l nf} $senseamp_size {set sa_size($dev) [list $type [expr {$w/$nf}] $l $nf]}
    load kamram_senseamp
    box values 0 0 0 0

    # output stage and its replica interleaved, then the resets
    set p1 [sa_common XOP {OUTN VVDD SAOUT} XRP {MIR VVDD REF} VVDD]
    foreach {dev nets} {XR1 {SAE VVDD OUTN} XR2 {SAE VVDD MIR} XRR {SAE VVDD REF} XPS {SAE VVDD SAEN}} {
        lappend p1 [concat [lrange $sa_size($dev) 0 2] $nets]
    }

    # mirror
    set p2 [sa_common XL1 {MIR VVDD OUTN} XL2 {MIR VVDD MIR} VVDD]

    # tail, output sink and its replica, SAE inverter and output reset
    set n1 {}
    foreach {dev nets} {XT {SAE VSS TAIL} XON {REF ONS SAOUT} XSO {SAE VSS ONS} XRN {REF RNS REF} XSR {SAE VSS RNS} XNS {SAE VSS SAEN} XOR {SAEN VSS SAOUT}} {
        lappend n1 [concat [lrange $sa_size($dev) 0 2] $nets]
    }

    # input pair
    set n2 [sa_common XM1 {DL TAIL OUTN} XM2 {DLB TAIL MIR} VSS]

    # Rows run upward from the n-well tap. The mirror row leaves room above
    # it for a second well tap, since LU.3 allows 15 um from a tap.
    set width [expr {4 * $pair_pitch}]
    set middle [expr {$width / 2.0}]
    set y 0.8
    lassign [sa_row $p1 $middle $y] y t1
    lassign [sa_row $p2 $middle $y 1.75] y t2
    set ytap [expr {$t2 + 0.85}]
    set welltop [expr {$ytap + 0.5}]
    lassign [sa_row $n1 $middle $y] y t3
    lassign [sa_row $n2 $middle $y 0.55 {DL VSS DLB}] y t4

    # Trunks, one metal3 column a net, over the rows. DL and DLB sit a
    # quarter pair either side of the VSS trunk, under the write driver's
    # data lines. Their neighbours, REF and RNS, end in the row below, so
    # that no trunk runs beside a data line over the pair. VVDD is
    # outermost, so that its jog to the supply strap crosses no other trunk.
    set column [dict create \
        VSS $middle \
        DL  [expr {$middle - $pair_pitch / 4.0}] \
        DLB [expr {$middle + $pair_pitch / 4.0}]]
    foreach net {REF ONS TAIL OUTN MIR} k {0 1 2 3 4} {
        dict set column $net [expr {$middle - $pair_pitch / 4.0 - 0.8 * ($k + 1)}]
    }
    foreach net {RNS SAEN SAOUT SAE VVDD} k {0 1 2 3 4} {
        dict set column $net [expr {$middle + $pair_pitch / 4.0 + 0.8 * ($k + 1)}]
    }
    set top [expr {$y + 0.6}]
    lassign [sa_trunks $column] lo hi
    foreach net [dict keys $lo] {
        set y1 [dict get $lo $net]
        set y2 [dict get $hi $net]
        if {$net in {DL DLB VSS}} {set y2 $top}
        if {$net in {SAE SAOUT VVDD}} {set y1 0}
        if {$y2 - $y1 < 0.8} {
            set y1 [expr {$y1 - 0.4}]
            set y2 [expr {$y2 + 0.4}]
        }
        set xt [dict get $column $net]
        sa_paint metal3 [expr {$xt-0.15}] $y1 [expr {$xt+0.15}] $y2
    }

    # well, taps and rails
    sa_paint nwell 0 0 $width $welltop
    sa_tap nsubdiff nsubdiffcont 0.3 [expr {$width - 0.3}] 0.55
    sa_paint metal1 0 0.3 $width 0.8
    sa_tap nsubdiff nsubdiffcont 0.3 [expr {$width - 0.3}] $ytap 1
    sa_paint metal1 0 0.3 0.3 $ytap
    set yr [expr {$top - 0.4}]
    sa_tap psubdiff psubdiffcont 0.3 [expr {$width - 0.3}] $yr
    sa_paint metal1 0 [expr {$yr-0.25}] $width [expr {$yr+0.25}]
    set xv [dict get $column VSS]
    sa_paint metal2 [expr {$xv-0.75}] [expr {$yr-0.15}] [expr {$xv+0.3}] [expr {$yr+0.15}]
    sa_via1 [expr {$xv-0.55}] $yr
    sa_via2 $xv $yr

    # pins
    sa_label DL    metal3 n [dict get $column DL]    [expr {$top-0.1}]
    sa_label DLB   metal3 n [dict get $column DLB]   [expr {$top-0.1}]
    sa_label SAE   metal3 s [dict get $column SAE]   0.1
    sa_label SAOUT metal3 s [dict get $column SAOUT] 0.1
    sa_label VVDD  metal3 s [dict get $column VVDD]  0.1
    sa_label VDD   metal1 w 0.1 0.55
    sa_label VSS   metal1 w 0.1 $yr
    save kamram_senseamp
}

# =============================================================================
# Column slice
# =============================================================================

proc pin_at {cell name {which 0}} {
    return [lindex $::pins($cell,$name) $which]
}

proc bounds {cell} {
    load $cell
    select top cell
    set result {}
    foreach value [box values] {
        lappend result [expr {$value / 200.0}]
    }
    return $result
}

# Place a drawn cell with its origin at x, y, upside down if flipped, and
# record its offset.
proc put {instance cell x y {flip 0}} {
    global placed
    load kamram_slice
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    if {$flip} {
        getcell $cell v child 0 0
    } else {
        getcell $cell child 0 0
    }
    identify $instance
    set placed($instance) [list $cell $x $y [expr {$flip ? -1 : 1}]]
}

# A pin of a placed instance, in slice coordinates
proc at {instance name {which 0}} {
    lassign $::placed($instance) cell x y sign
    lassign [pin_at $cell $name $which] px py
    return [list [expr {$x + $px}] [expr {$y + $sign * $py}]]
}

# metal2 line between two points on one x
proc riser {x y1 y2 {half 0.1}} {
    rect metal2 [expr {$x - $half}] [expr {min($y1, $y2) - 0.1}] [expr {$x + $half}] [expr {max($y1, $y2) + 0.1}]
}

# A metal1 rail end at x1, y carried to a metal2 trunk at x2
proc tie {x1 y x2} {
    rect metal1 [expr {min($x1, $x2) - 0.16}] [expr {$y - 0.15}] [expr {max($x1, $x2) + 0.16}] [expr {$y + 0.15}]
    via1 $x2 $y x
}

proc draw_slice {} {
    global pair_pitch
    set gap 1.4
    set width [expr {4 * $pair_pitch}]
    set middle [expr {$width / 2.0}]
    cellname create kamram_slice
    load kamram_slice
    snap internal

    # amplifier at the foot, its VVDD jog below it
    set y_sense 1.0
    put xsense kamram_senseamp 0 $y_sense
    lassign [at xsense DL] - y_sense_top

    # The write driver stands on the amplifier, its data lines over the
    # amplifier's DL and DLB trunks.
    lassign [bounds kamram_wdriver] -> low -> high
    set x_write [expr {$middle - [lindex [pin_at kamram_wdriver SHIELD] 0]}]
    set y_write [expr {$y_sense_top + 0.2 - $low}]
    put xwrite kamram_wdriver $x_write $y_write
    set right_write [expr {$x_write + [lindex [bounds kamram_wdriver] 2]}]

    # Data-line precharge left of it and upside down, so that its VDD rail
    # and n-well continue the write driver's and its bitlines end under
    # the mux.
    lassign [at xwrite VDD] - y_vdd
    lassign [pin_at kamram_precharge VDD] - rail_precharge
    put xprecharge_data kamram_precharge [expr {$x_write - $pair_pitch}] [expr {$y_vdd + $rail_precharge}] 1
    set y [expr {$y_write + $high + 0.4}]

    # mux, array and bitline precharge
    lassign [bounds kamram_colmux] -> low -> high
    put xmux kamram_colmux 0 [expr {$y - $low}]
    set y [expr {$y - $low + $high + $gap}]

    lassign [bounds kamram_array] -> low -> high
    put xarray kamram_array 0 [expr {$y - $low}]
    set y [expr {$y - $low + $high + $gap}]

    lassign [bounds kamram_precharge] -> low -> high
    for {set pair 0} {$pair < 4} {incr pair} {
        put xprecharge$pair kamram_precharge [expr {$pair * $pair_pitch}] [expr {$y - $low}]
    }
    load kamram_slice

    # Data lines, from the amplifier's trunks through the write driver to
    # the mux. The precharge's bitlines end in the via pad of the mux's
    # pair 0 stub.
    foreach name {DL DLB} bit {BL BLB} {
        lassign [at xwrite $name] x y_top
        via2 $x [expr {$y_sense_top - 0.1}]
        lassign [at xmux $name] - y_bus
        riser $x [expr {$y_sense_top - 0.1}] $y_top 0.13
        riser $x $y_top $y_bus 0.07
        via1 $x $y_bus
        lassign [at xprecharge_data $bit] x y_precharge
        lassign [at xmux ${name}_STUB] x_stub
        riser $x $y_precharge $y_bus 0.07
        rect metal2 $x [expr {$y_bus - 0.13}] $x_stub [expr {$y_bus + 0.13}]
    }

    # shield, write driver up to the mux
    lassign [at xwrite SHIELD] x y_top
    lassign [at xmux SHIELD] - y_shield
    riser $x $y_top $y_shield 0.13
    via1 $x $y_shield x

    # bitlines, mux to array to precharge
    for {set pair 0} {$pair < 4} {incr pair} {
        foreach name [list BL$pair BLB$pair] bit {BL BLB} {
            lassign [at xmux $name] x y1
            lassign [at xarray $name 0] - y2
            riser $x $y1 $y2
            lassign [at xarray $name 1] - y3
            lassign [at xprecharge$pair $bit] - y4
            riser $x $y3 $y4
            pin $name metal2 $x $y4
        }
    }

    # supply trunks, the array straps carried the full height
    lassign [at xarray VDD] x_vdd -
    lassign [at xarray VSS] x_vss -
    set x_vvdd [expr {$x_vss + 0.6}]
    lassign [bounds kamram_slice] -> - -> top
    set bottom 0.0
    load kamram_slice
    foreach x [list $x_vdd $x_vss $x_vvdd] {
        rect metal2 [expr {$x - 0.13}] $bottom [expr {$x + 0.13}] $top
    }

    # rails to the trunks
    foreach {instance name x_trunk right} [list \
        xsense          VDD  $x_vdd  $width \
        xsense          VSS  $x_vss  $width \
        xwrite          VDD  $x_vdd  $right_write \
        xwrite          VVDD $x_vvdd $right_write \
        xmux            VDD  $x_vdd  $width \
        xmux            VSS  $x_vss  $width \
        xprecharge3     VDD  $x_vdd  $width] {
        lassign [at $instance $name] - y
        tie [expr {$right - 0.3}] $y $x_trunk
    }

    # amplifier VVDD, jogged under the amplifier to its strap
    lassign [at xsense VVDD] x_column y_column
    set y [expr {$y_sense - 0.7}]
    rect metal3 [expr {$x_column - 0.15}] [expr {$y - 0.15}] [expr {$x_column + 0.15}] $y_column
    rect metal3 [expr {$x_vvdd - 0.15}] [expr {$y - 0.15}] [expr {$x_column + 0.15}] [expr {$y + 0.15}]
    via2 $x_vvdd $y
    foreach name {SAE SAOUT} {
        lassign [at xsense $name] x y
        rect metal3 [expr {$x - 0.15}] [expr {$y - 0.1}] [expr {$x + 0.15}] [expr {$y + 0.1}]
        pin $name metal3 $x $y
    }

    # control pins
    foreach {instance name port} {
        xprecharge0     PCH_N PCH_N0
        xprecharge1     PCH_N PCH_N1
        xprecharge2     PCH_N PCH_N2
        xprecharge3     PCH_N PCH_N3
        xprecharge_data PCH_N PCHD_N
        xwrite          DIN   DIN
        xwrite          WREN  WREN
        xwrite          WRENN WRENN
        xmux            SEL0  SEL0
        xmux            SEL1  SEL1
        xmux            SEL2  SEL2
        xmux            SEL3  SEL3
        xmux            SELN0 SELN0
        xmux            SELN1 SELN1
        xmux            SELN2 SELN2
        xmux            SELN3 SELN3
    } {
        lassign [at $instance $name] x y
        rect metal1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        pin $port metal1 $x $y
    }
    for {set row 0} {$row < 4} {incr row} {
        for {set pair 0} {$pair < 4} {incr pair} {
            lassign [at xarray WL${row}_$pair] x y
            rect metal3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
            pin WL${row}_$pair metal3 $x $y
        }
    }
    lassign [at xarray VSSA] x y
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.2}] [expr {$x + 0.13}] [expr {$y + 0.2}]
    pin VSSA metal2 $x $y
    foreach {net x} [list VDD $x_vdd VSS $x_vss VVDD $x_vvdd] {
        pin $net metal2 $x [expr {$bottom + 0.2}]
    }
    save kamram_slice
}

# =============================================================================
# Drawing
# =============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]

# A Tcl error would leave Magic at its prompt, so it is caught, reported and
# the GDS is not written.
if {[catch {
    draw_precharge
    draw_colmux
    draw_wdriver
    draw_bitcell
    draw_array
    draw_senseamp
    draw_slice
    load kamram_slice
    gds write [file join $root build gds kamram_slice.gds]
} message]} {
    puts "kamram_slice.tcl: $message"
}
quit -noprompt
