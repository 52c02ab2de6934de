# rk_slice: four rk_cell rows of one column with rk_pre, rk_wdrv, rk_sense and rk_lvlup.
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/rk_slice.tcl

# DEVICE SIZES (W, L in um)
set l_min 0.15         ;# every device but the latch pmos
set w_cell 0.42        ;# cell M1 to M6, M11, M12: minimum, no contention in the 16T cell
set w_cell_read 0.84   ;# cell M13 to M16: 2 x minimum for the low-mode read tail at ss_cold 0.95 V
set w_cell_write 0.84  ;# cell M7 to M10: 2 x minimum for write margin at fs_hot 0.95 V
set w_pre_inv_p 0.84   ;# rk_pre M1: a minimum pfet is too weak at sf_cold 0.95 V
set w_pre_inv_n 0.42   ;# rk_pre M2: minimum, the only gate fed from VDDL
set w_pre_drv_p 1.26   ;# rk_pre M3: 4 um of precharge gate off in 0.17 ns at ss_cold
set w_pre_drv_n 0.84   ;# rk_pre M4: starts the precharge
set w_pre 3.0          ;# rk_pre M5, M6: two fingers sharing the bit-line drain, back to VDDM in the low-mode phase at sf_cold
set w_wdrv_off_p 0.42  ;# rk_wdrv M3, M9: minimum, they only turn the driver off
set w_wdrv_data_p 0.84 ;# rk_wdrv M1, M4, M10: a minimum pfet is too slow at sf_cold 0.95 V
set w_wdrv_inv_n 0.84  ;# rk_wdrv M2: NOT WD down with mismatch at ss_cold 0.95 V
set w_wdrv_stack_n 1.26 ;# rk_wdrv M5, M6, M11, M12: a minimum stack stalls with mismatch at ss_cold 0.95 V
set w_wdrv_out_p 2.52  ;# rk_wdrv M7, M13: 60 fF to 90% of VDDM in 7 ns at sf_cold 0.95 V
set w_wdrv_out_n 0.84  ;# rk_wdrv M8, M14: 40 fF back to 0 in 0.46 ns at ss_cold
set w_sense_p 1.26     ;# rk_sense M1, M3: with M2, M4, trip at 40 to 58% of VDDM
set w_sense_n 2.0      ;# rk_sense M2, M4: trip 40 to 58% of VDDM over corners and modes
set l_lvl_p 0.35       ;# rk_lvlup M1, M3: the SQ nfet at 0.95 V beats it 2.2x at VDDL 1.98 V
set w_lvl_hold 0.42    ;# rk_lvlup M1 to M4: minimum, the latch only holds
set w_lvl_set 3.2      ;# rk_lvlup M5, M6: two fingers of 1.6, 2.2x the latch pfet at fs 70 C
set w_lvl_out_p 1.26   ;# rk_lvlup M7: drives the 20 fF DO load
set w_lvl_out_n 0.84   ;# rk_lvlup M8: drives the 20 fF DO load

# DRAWING GRID (um)
# Every band is a pmos row and an nmos row between two rails. Device terminals
# reach horizontal metal1 tracks by vertical local-interconnect stubs; metal2 runs
# vertically (column lines, risers, power straps).
set width 10.0        ;# slice pitch along the row
set rail_h 0.48
set track_h 0.26
set track_pitch 0.46
set stub_w 0.17

set out build/layout
file mkdir $out
cd $out
foreach old [glob -nocomplain *.mag rk_slice.gds] { file delete $old }
drc off
snap internal

proc iu {v} { return [expr {int(round($v / 0.005))}] }
proc paint_rect {layer x1 y1 x2 y2} {
    box values [iu $x1] [iu $y1] [iu $x2] [iu $y2]
    paint $layer
}

# DEVICES
# Each transistor is drawn by the kit's generator. The first of each size is also
# saved and read back, so that the stubs land on its contacts.
proc device_cell {type w l side} {
    global geom
    set key "$type $w $l $side"
    if {[info exists geom($key)]} { return $key }
    set p [sky130::sky130_fd_pr__${type}_01v8_defaults]
    dict set p w $w
    dict set p l $l
    dict set p nf 1
    dict set p guard 0
    dict set p full_metal 0
    dict set p viasrc 0
    dict set p viadrn 0
    dict set p viagate 0
    dict set p topc [expr {$side eq "top"}]
    dict set p botc [expr {$side eq "bottom"}]
    set name [magic::gencell_makecell sky130::sky130_fd_pr__${type}_01v8 {*}$p]
    load $name
    save $name
    set contacts {}
    set gates {}
    set box {1e9 1e9 -1e9 -1e9}
    set layer ""
    set handle [open $name.mag]
    foreach line [split [read $handle] "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} continue
        set r [list [expr {$a * 0.005}] [expr {$b * 0.005}] [expr {$c * 0.005}] [expr {$d * 0.005}]]
        if {$layer in {ndiffc pdiffc}} { lappend contacts $r }
        if {$layer eq "polycont"} { lappend gates $r }
        lassign $box x1 y1 x2 y2
        set box [list [expr {min($x1, [lindex $r 0])}] [expr {min($y1, [lindex $r 1])}] \
                     [expr {max($x2, [lindex $r 2])}] [expr {max($y2, [lindex $r 3])}]]
    }
    close $handle
    set geom($key) [list $p [lsort -real -index 0 $contacts] $gates $box]
    return $key
}

# Places a device with its bounding box centred on x and its top edge at top.
# Returns its terminals: left contact, right contact, gate contact, as {x y}.
proc place_device {inst type w l side x top} {
    global geom
    set key [device_cell $type $w $l $side]
    lassign $geom($key) p contacts gates box
    lassign $box bx1 by1 bx2 by2
    set dx [expr {$x - ($bx1 + $bx2) / 2.0}]
    set dy [expr {$top - $by2}]
    load rk_slice
    box values [iu [expr {$bx1 + $dx}]] [iu [expr {$by1 + $dy}]] [iu [expr {$bx1 + $dx}]] [iu [expr {$by1 + $dy}]]
    magic::gencell sky130::sky130_fd_pr__${type}_01v8 $inst {*}$p
    set terms {}
    foreach r [concat $contacts [list [lindex $gates 0]]] {
        lassign $r x1 y1 x2 y2
        lappend terms [list [expr {($x1 + $x2) / 2.0 + $dx}] [expr {($y1 + $y2) / 2.0 + $dy}]]
    }
    return [list $terms [expr {$by1 + $dy}] [lindex $gates 0] $dx $dy]
}

# TRACKS
# tracks(key) = {net y rail}; points(key) lists what lands on it, {x mcon|via}.
proc add_point {key x kind} {
    global points
    lappend points($key) [list $x $kind]
}

proc full_width {net} {
    return [regexp {^(VG|WLW|WLR)[0-9]$|^(PCB|WEN)$} $net]
}

proc draw_tracks {} {
    global tracks points width track_h rail_h
    foreach key [array names tracks] {
        lassign $tracks($key) net y rail
        set x1 1e9
        set x2 -1e9
        if {[info exists points($key)]} {
            foreach point $points($key) {
                lassign $point x kind
                set ext [expr {$kind eq "mcon" ? 0.145 : 0.13}]
                set x1 [expr {min($x1, $x - $ext)}]
                set x2 [expr {max($x2, $x + $ext)}]
            }
        }
        if {$rail || [full_width $net]} {
            set x1 0.0
            set x2 $width
        }
        if {$x1 > $x2} { error "track $key of $net has no point" }
        set h [expr {$rail ? $rail_h : $track_h}]
        if {!$rail && $x2 - $x1 < 0.33} { set h 0.32 }
        paint_rect metal1 $x1 [expr {$y - $h / 2}] $x2 [expr {$y + $h / 2}]
        if {[info exists points($key)]} {
            foreach point $points($key) {
                lassign $point x kind
                if {$kind eq "mcon"} {
                    paint_rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
                } else {
                    paint_rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
                    paint_rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
                }
            }
        }
    }
}

# Tap strip under a rail: substrate or well contacts the whole width.
proc draw_tap {net y} {
    global width
    set diff [expr {$net eq "VSS" ? "psubdiff" : "nsubdiff"}]
    set cont [expr {$net eq "VSS" ? "psubdiffcont" : "nsubdiffcont"}]
    paint_rect $diff 0.2 [expr {$y - 0.2}] [expr {$width - 0.2}] [expr {$y + 0.2}]
    paint_rect $cont 0.32 [expr {$y - 0.085}] [expr {$width - 0.32}] [expr {$y + 0.085}]
    paint_rect locali 0.24 [expr {$y - 0.085}] [expr {$width - 0.24}] [expr {$y + 0.085}]
    paint_rect viali 0.32 [expr {$y - 0.085}] [expr {$width - 0.32}] [expr {$y + 0.085}]
}

# BANDS
# A band is a list of elements from top to bottom:
#   {rail NET}, {chan {{nets of track 1} {nets of track 2} ...}},
#   {row p|n up|down {INST x w l {left right gate}} ...}
# A row's source and drain stubs go the named way, its gate stubs the other way.
# Nets in capitals are the slice's; others are local to the band.
set cursor 0.0
set last_rail ""
set last_rail_y 0.0
set last_rail_key ""

proc net_name {band net rowmap} {
    if {[dict exists $rowmap $net]} { return [dict get $rowmap $net] }
    if {$net in {VDDM VDDL VSS QT QF DT DF PCB WD WEN DO SQ0 SQ1}} { return $net }
    return "$band.$net"
}

proc build_band {band elements rowmap} {
    global cursor last_rail last_rail_y last_rail_key tracks rail_h track_pitch stub_w width
    set items {}
    set index 0
    set count [llength $elements]
    set nwells {}
    foreach element $elements {
        set kind [lindex $element 0]
        if {$kind eq "rail"} {
            set net [net_name $band [lindex $element 1] $rowmap]
            if {$index == 0 && $net eq $last_rail} {
                set y $last_rail_y
                set key $last_rail_key
            } else {
                if {$index > 0} {
                    set y [expr {$cursor - 0.14 - $rail_h / 2}]
                } elseif {$last_rail ne ""} {
                    set y [expr {$last_rail_y - $rail_h - 0.6}]
                } else {
                    set y 0.0
                }
                set key $band.$index.$net
                set tracks($key) [list $net $y 1]
                draw_tap $net $y
            }
            lappend items [list rail $net $y $key]
            set cursor [expr {$y - $rail_h / 2}]
            set last_rail $net
            set last_rail_y $y
            set last_rail_key $key
        } elseif {$kind eq "chan"} {
            set map {}
            set y [expr {$cursor - 0.3}]
            foreach track [lindex $element 1] {
                foreach net $track {
                    set net [net_name $band $net $rowmap]
                    set tracks($band.$index.$net) [list $net $y 0]
                    dict set map $net "$band.$index.$net"
                }
                set last $y
                set y [expr {$y - $track_pitch}]
            }
            lappend items [list chan $map]
            set cursor [expr {$last - 0.16}]
        } else {
            lassign $element kind type dir
            set top [expr {$cursor - 0.17}]
            set bottom $top
            set placed {}
            foreach device [lrange $element 3 end] {
                lassign $device inst x w l nets fingers
                if {$fingers eq ""} { set fingers 1 }
                set side [expr {$dir eq "up" ? "bottom" : "top"}]
                if {$fingers == 2} {
                    lassign $nets source drain gate
                    set parts [list [list ${inst}a [expr {$x - $l / 2 - 0.145}] [list $source $drain $gate]] \
                                   [list ${inst}b [expr {$x + $l / 2 + 0.145}] [list $drain $source $gate]]]
                } else {
                    set parts [list [list $inst $x $nets]]
                }
                set pads {}
                foreach part $parts {
                    lassign $part name px pnets
                    set result [place_device $band.$name ${type}fet $w $l $side $px $top]
                    lassign $result terms by1 gate dx dy
                    set bottom [expr {min($bottom, $by1)}]
                    lappend placed [list $terms $pnets]
                    lappend pads [list $gate $dx $dy]
                }
                if {$fingers == 2} {
                    # Join the two gate pads, as the generator's own fingers are joined.
                    lassign [lindex $pads 0] g1 dx1 dy1
                    lassign [lindex $pads 1] g2 dx2 dy2
                    set gy [expr {([lindex $g1 1] + [lindex $g1 3]) / 2 + $dy1}]
                    set gx1 [expr {([lindex $g1 0] + [lindex $g1 2]) / 2 + $dx1}]
                    set gx2 [expr {([lindex $g2 0] + [lindex $g2 2]) / 2 + $dx2}]
                    paint_rect poly [expr {$gx1 - 0.165}] [expr {$gy - 0.165}] [expr {$gx2 + 0.165}] [expr {$gy + 0.165}]
                    paint_rect locali [expr {$gx1 - 0.165}] [expr {$gy - 0.085}] [expr {$gx2 + 0.165}] [expr {$gy + 0.085}]
                }
            }
            if {$type eq "p"} { lappend nwells [list $index $top $bottom] }
            lappend items [list row $dir $placed]
            set cursor $bottom
        }
        incr index
    }

    # STUBS: source and drain to the next track their way, gate the other way.
    for {set i 0} {$i < $count} {incr i} {
        set item [lindex $items $i]
        if {[lindex $item 0] ne "row"} continue
        lassign $item - dir placed
        foreach device $placed {
            lassign $device terms nets
            foreach term $terms net [lrange $nets 0 [expr {[llength $terms] - 1}]] which {l r g} {
                set net [net_name $band $net $rowmap]
                set way [expr {($which ne "g") == ($dir eq "up") ? 1 : -1}]
                set key [find_track $items [expr {$i - $way}] $way $net]
                lassign $term x y
                set ty [lindex $tracks($key) 1]
                paint_rect locali [expr {$x - $stub_w / 2}] [expr {min($y, $ty - 0.085)}] \
                    [expr {$x + $stub_w / 2}] [expr {max($y, $ty + 0.085)}]
                add_point $key $x mcon
            }
        }
    }

    # WELLS
    foreach well $nwells {
        lassign $well index top bottom
        set above [lindex $items [expr {$index - 2}]]
        set below [lindex $items [expr {$index + 2}]]
        if {[lindex $above 0] eq "rail" && [lindex $above 1] ne "VSS"} {
            set y1 [expr {$bottom - 0.1}]
            set y2 [expr {[lindex $above 2] + 0.45}]
        } else {
            set y1 [expr {[lindex $below 2] - 0.45}]
            set y2 [expr {$top + 0.1}]
        }
        paint_rect nwell 0.0 $y1 $width $y2
    }
    puts [format "band %s: rails at %.3f and %.3f um" $band [lindex $items 0 2] [lindex $items end 2]]
}

# The track of net in the channel at index i of items, or the rail beyond it.
proc find_track {items i way net} {
    set item [lindex $items $i]
    if {[lindex $item 0] eq "chan" && [dict exists [lindex $item 1] $net]} {
        return [dict get [lindex $item 1] $net]
    }
    set beyond [lindex $items [expr {$i - $way}]]
    if {[lindex $beyond 0] eq "rail" && [lindex $beyond 1] eq $net} {
        return [lindex $beyond 3]
    }
    error "no track for $net next to element $i"
}

# Vertical metal2 line at x joining every track of net in the given bands.
proc vline {net x bands} {
    global tracks
    set ys {}
    foreach key [array names tracks] {
        lassign $tracks($key) tnet y
        set band [lindex [split $key .] 0]
        if {$tnet eq $net && $band in $bands} {
            lappend ys $y
            add_point $key $x via
        }
    }
    if {[llength $ys] < 2} { error "line $net at $x reaches [llength $ys] track" }
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.16}]
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.16}]
    paint_rect metal2 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
    return [list $y1 $y2]
}

proc label_at {net layer x y} {
    box values [iu [expr {$x - 0.05}]] [iu [expr {$y - 0.05}]] [iu [expr {$x + 0.05}]] [iu [expr {$y + 0.05}]]
    label $net c $layer
    port make
}

# CELL, ROW r
# VDDM on top for even rows; odd rows are mirrored so that pairs share a rail.
# Columns at 0.5 + i um. The cross-coupled pair (M1/M2, M3/M4) sits either side
# of the centre line; each row's VG is its own track and its own diffusion.
set cell_elements {
    {rail VDDM}
    {chan {{ST T F SF}}}
    {row p up
        {M11 2.5 $w_cell $l_min {VDDM ST DF}}
        {M5 3.5 $w_cell $l_min {ST VDDM WLW}}
        {M1 4.5 $w_cell $l_min {ST T F}}
        {M3 5.5 $w_cell $l_min {F SF T}}
        {M6 6.5 $w_cell $l_min {VDDM SF WLW}}
        {M12 7.5 $w_cell $l_min {SF VDDM DT}}}
    {chan {{WLW} {T} {F} {DF DT} {WLR}}}
    {row n down
        {M14 0.5 $w_cell_read $l_min {QF READ_F WLR}}
        {M13 1.5 $w_cell_read $l_min {READ_F VG T}}
        {M10 2.5 $w_cell_write $l_min {VSS WRITE_T DF}}
        {M8 3.5 $w_cell_write $l_min {WRITE_T T WLW}}
        {M2 4.5 $w_cell $l_min {VSS T F}}
        {M4 5.5 $w_cell $l_min {F VSS T}}
        {M7 6.5 $w_cell_write $l_min {F WRITE_F WLW}}
        {M9 7.5 $w_cell_write $l_min {WRITE_F VSS DT}}
        {M15 8.5 $w_cell_read $l_min {VG READ_T F}}
        {M16 9.5 $w_cell_read $l_min {READ_T QT WLR}}}
    {chan {{QF READ_F WRITE_T T F WRITE_F READ_T QT} {VG}}}
    {rail VSS}
}

proc mirror {elements} {
    set result {}
    foreach element [lreverse $elements] {
        switch [lindex $element 0] {
            rail { lappend result $element }
            chan { lappend result [list chan [lreverse [lindex $element 1]]] }
            row {
                set dir [expr {[lindex $element 2] eq "up" ? "down" : "up"}]
                lappend result [lreplace $element 2 2 $dir]
            }
        }
    }
    return $result
}

# PRECHARGE, mirrored: its pmos row shares VDDM with row 0
set pre_elements {
    {rail VSS}
    {chan {{PRECHARGE GATE}}}
    {row n up
        {M2 3.5 $w_pre_inv_n $l_min {PRECHARGE VSS PCB}}
        {M4 5.0 $w_pre_drv_n $l_min {GATE VSS PRECHARGE}}}
    {chan {{PCB} {PRECHARGE} {GATE}}}
    {row p down
        {M6 1.5 [expr {$w_pre / 2}] $l_min {VDDM QF GATE} 2}
        {M1 3.5 $w_pre_inv_p $l_min {PRECHARGE VDDM PCB}}
        {M3 5.0 $w_pre_drv_p $l_min {GATE VDDM PRECHARGE}}
        {M5 8.5 [expr {$w_pre / 2}] $l_min {VDDM QT GATE} 2}}
    {chan {{QF PRECHARGE GATE QT}}}
    {rail VDDM}
}

# WRITE DRIVER: the DF half mirrors the DT half, NOT WD at the right
set wdrv_elements {
    {rail VDDM}
    {chan {{DF NOT_DF NOT_DT DT NOT_WD}}}
    {row p up
        {M13 2.28 $w_wdrv_out_p $l_min {VDDM DF NOT_DF}}
        {M10 3.28 $w_wdrv_data_p $l_min {NOT_DF VDDM NOT_WD}}
        {M9 4.28 $w_wdrv_off_p $l_min {VDDM NOT_DF WEN}}
        {M3 5.72 $w_wdrv_off_p $l_min {NOT_DT VDDM WEN}}
        {M4 6.72 $w_wdrv_data_p $l_min {VDDM NOT_DT WD}}
        {M7 7.72 $w_wdrv_out_p $l_min {DT VDDM NOT_DT}}
        {M1 8.9 $w_wdrv_data_p $l_min {NOT_WD VDDM WD}}}
    {chan {{WEN} {WD NOT_DF} {NOT_DT} {NOT_WD}}}
    {row n down
        {M14 2.28 $w_wdrv_out_n $l_min {VSS DF NOT_DF}}
        {M12 3.28 $w_wdrv_stack_n $l_min {VSS STACK_F NOT_WD}}
        {M11 4.28 $w_wdrv_stack_n $l_min {STACK_F NOT_DF WEN}}
        {M5 5.72 $w_wdrv_stack_n $l_min {NOT_DT STACK_T WEN}}
        {M6 6.72 $w_wdrv_stack_n $l_min {STACK_T VSS WD}}
        {M8 7.72 $w_wdrv_out_n $l_min {DT VSS NOT_DT}}
        {M2 8.9 $w_wdrv_inv_n $l_min {NOT_WD VSS WD}}}
    {chan {{DF STACK_F NOT_DF NOT_DT STACK_T DT NOT_WD}}}
    {rail VSS}
}

# SENSE, mirrored: SQ1 = not QF at the left, SQ0 = not QT at the right
set sense_elements {
    {rail VSS}
    {chan {{SQ1 SQ0}}}
    {row n up
        {M4 3.0 $w_sense_n $l_min {VSS SQ1 QF}}
        {M2 7.0 $w_sense_n $l_min {SQ0 VSS QT}}}
    {chan {{QF QT}}}
    {row p down
        {M3 3.0 $w_sense_p $l_min {VDDM SQ1 QF}}
        {M1 7.0 $w_sense_p $l_min {SQ0 VDDM QT}}}
    {chan {{SQ1 SQ0}}}
    {rail VDDM}
}

# LEVEL-UP LATCH on VDDL, mirrored, symmetric about the centre line; output at the right
set lvlup_elements {
    {rail VSS}
    {chan {{LATCH_N LATCH DO}}}
    {row n up
        {M5 2.85 [expr {$w_lvl_set / 2}] $l_min {VSS LATCH_N SQ1} 2}
        {M2 4.35 $w_lvl_hold $l_min {LATCH_N VSS LATCH}}
        {M4 5.65 $w_lvl_hold $l_min {VSS LATCH LATCH_N}}
        {M6 7.15 [expr {$w_lvl_set / 2}] $l_min {VSS LATCH SQ0} 2}
        {M8 8.8 $w_lvl_out_n $l_min {DO VSS LATCH_N}}}
    {chan {{SQ1 SQ0} {LATCH_N} {LATCH}}}
    {row p down
        {M1 4.35 $w_lvl_hold $l_lvl_p {LATCH_N VDDL LATCH}}
        {M3 5.65 $w_lvl_hold $l_lvl_p {VDDL LATCH LATCH_N}}
        {M7 8.8 $w_lvl_out_p $l_min {DO VDDL LATCH_N}}}
    {chan {{LATCH_N LATCH DO}}}
    {rail VDDL}
}

# BUILD
load rk_slice
build_band pre [subst $pre_elements] {}
for {set r 0} {$r < 4} {incr r} {
    set elements [subst $cell_elements]
    if {$r % 2} { set elements [mirror $elements] }
    build_band c$r $elements [list WLW WLW$r WLR WLR$r VG VG$r]
}
build_band wdrv [subst $wdrv_elements] {}
build_band sense [subst $sense_elements] {}
build_band lvlup [subst $lvlup_elements] {}
load rk_slice

# METAL2: column lines, risers, power straps
set cells {c0 c1 c2 c3}
set lines {}
lappend lines [list QF 0.28 [concat pre $cells sense]]
lappend lines [list QT 9.72 [concat pre $cells sense]]
lappend lines [list DF 2.5 [concat $cells wdrv]]
lappend lines [list DT 7.5 [concat $cells wdrv]]
foreach r {0 1 2 3} {
    lappend lines [list c$r.T 4.72 c$r]
    lappend lines [list c$r.F 5.28 c$r]
}
lappend lines [list pre.PRECHARGE 3.28 pre] [list pre.GATE 4.78 pre]
lappend lines [list wdrv.NOT_DF 4.5 wdrv] [list wdrv.NOT_DT 5.5 wdrv] [list wdrv.NOT_WD 8.68 wdrv]
lappend lines [list SQ1 3.22 {sense lvlup}] [list SQ0 6.78 {sense lvlup}]
lappend lines [list lvlup.LATCH_N 4.03 lvlup] [list lvlup.LATCH 5.97 lvlup] [list DO 8.58 lvlup]
lappend lines [list VSS 1.4 [concat pre $cells wdrv sense lvlup]]
lappend lines [list VDDM 6.3 [concat pre $cells wdrv sense]]
foreach line $lines {
    lassign $line net x bands
    set span($net) [vline $net $x $bands]
}
draw_tracks

# LABELS
proc track_y {net} {
    global tracks
    foreach key [lsort [array names tracks]] {
        if {[lindex $tracks($key) 0] eq $net} { return [lindex $tracks($key) 1] }
    }
    error "no track $net"
}
foreach r {0 1 2 3} {
    foreach net [list WLW$r WLR$r VG$r] {
        label_at $net metal1 [expr {$width / 2}] [track_y $net]
    }
}
foreach net {PCB WEN} {
    label_at $net metal1 [expr {$width / 2}] [track_y $net]
}
label_at WD metal1 8.9 [track_y WD]
foreach {net x} {QT 9.72 QF 0.28 DT 7.5 DF 2.5 SQ0 6.78 SQ1 3.22} {
    lassign $span($net) y1 y2
    label_at $net metal2 $x [expr {($y1 + $y2) / 2}]
}
lassign $span(DO) y1 y2
label_at DO metal2 8.58 [expr {$y1 + 0.2}]
foreach net {VDDM VSS VDDL} {
    label_at $net metal1 [expr {$width / 2}] [track_y $net]
}

select top cell
puts "rk_slice bbox [box values] (internal units of 5 nm)"
save rk_slice
gds write rk_slice
quit -noprompt
