# seastore column: sixteen 5T cells on one bitline, with precharge, sense and write driver below

set root [file normalize [file join [file dirname [info script]] ..]]
set out_dir [file join $root build layout]
file mkdir $out_dir

snap internal
set ::cell_count 16

# units and painting

# Magic's internal grid here is 5 nm
proc i {value} {return [expr {int(round($value * 200.0))}]}
proc r5 {value} {return [expr {round($value * 200.0) / 200.0}]}
proc up5 {value} {return [expr {ceil($value * 200.0 - 1e-6) / 200.0}]}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [i $x1] [i $y1] [i $x2] [i $y2]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Magic draws licon and mcon at the cut size, via1 and via2 with their enclosure included
proc licon {type x y} {square $type $x $y 0.17}
proc mcon {x y} {square mcon $x $y 0.17}
proc via1 {x y} {square via1 $x $y 0.26}
proc via2 {x y} {square via2 $x $y 0.28}

# Bitline stack from a via1 up to metal4. Metal3 is only a pad, stretched to its minimum area
# under the metal4 line.
proc bitline_stack {x y} {
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    via2 $x $y
    rect m3 [expr {$x - 0.165}] [expr {$y - 0.365}] [expr {$x + 0.165}] [expr {$y + 0.365}]
    square via3 $x $y 0.32
}

# li column over a contact, and the li between two points at one height
proc li_vertical {x y1 y2} {rect li [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2}
proc li_horizontal {x1 x2 y} {
    rect li [expr {min($x1, $x2) - 0.085}] [expr {$y - 0.085}] [expr {max($x1, $x2) + 0.085}] [expr {$y + 0.085}]
}

# Poly contact pad. li overlaps the cut by 0.08 um on both sides, so a pad sits 0.42 um from
# the nearest li column beside it.
proc poly_pad {x y {with_mcon 1}} {
    rect poly [expr {$x - 0.165}] [expr {$y - 0.135}] [expr {$x + 0.165}] [expr {$y + 0.135}]
    licon pc $x $y
    rect li [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    if {$with_mcon} {mcon $x $y}
}

# m1 from an mcon at (x, y) to a via1 at (to_x, y)
proc m1_stub {x to_x y} {
    rect m1 [expr {min($x, $to_x) - 0.16}] [expr {$y - 0.13}] [expr {max($x, $to_x) + 0.16}] [expr {$y + 0.13}]
    mcon $x $y
    via1 $to_x $y
}

# schematics

proc read_devices {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    regsub -all {\n\+} $text " " text
    set devices [dict create]
    foreach line [split $text "\n"] {
        set line [string trim [lindex [split $line "\$"] 0]]
        if {![regexp -nocase {^x} $line]} continue
        set words [regexp -all -inline {\S+} $line]
        set model [lindex $words 5]
        if {![string match sky130_fd_pr__* $model]} continue
        set device [dict create d [lindex $words 1] g [lindex $words 2] s [lindex $words 3] \
            b [lindex $words 4] model $model]
        foreach word [lrange $words 6 end] {
            if {[regexp {^([A-Za-z]+)=([0-9.eE+-]+)$} $word -> key value]} {
                dict set device [string tolower $key] [expr {double($value)}]
            }
        }
        foreach key {w l} {
            if {![dict exists $device $key]} {error "$path: [lindex $words 0] has no $key"}
            set value [dict get $device $key]
            if {abs($value * 100.0 - round($value * 100.0)) > 1e-6} {
                error "$path: [lindex $words 0] $key=$value is off the 10 nm grid the layout assumes"
            }
        }
        dict set devices [string toupper [string range [lindex $words 0] 1 end]] $device
    }
    return $devices
}

# The drawing assumes these connections; drain and source may be swapped.
proc expect {devices name gate ends body} {
    if {![dict exists $devices $name]} {error "device $name is missing"}
    set device [dict get $devices $name]
    set found [lsort [list [dict get $device d] [dict get $device s]]]
    if {[dict get $device g] ne $gate || $found ne [lsort $ends] || [dict get $device b] ne $body} {
        error "device $name is connected as $device, the layout expects gate $gate, ends $ends, body $body"
    }
    return $device
}

proc w {device} {dict get $device w}
proc l {device} {dict get $device l}
proc gap {device} {expr {[dict exists $device gap] ? [dict get $device gap] : 0.145}}
proc flavour {device} {
    set model [dict get $device model]
    if {[string match *_lvt $model]} {return lvt}
    if {[string match *_hvt $model]} {return hvt}
    return std
}
proc is_pfet {device} {string match *pfet* [dict get $device model]}

# devices from the kit's generators

set ::edit_cell ""
proc edit {cell} {
    load $cell -silent
    set ::edit_cell $cell
}

# One nf=1 device with no guard ring, no poly contacts and no metal on its contacts: every
# connection is drawn by hand so that neighbours can share contacts and gates can jog.
proc device_cell {device} {
    set gate_to_contact [gap $device]
    set model [dict get $device model]
    set name [format "dev_%s_w%d_l%d_g%d" [string map {sky130_fd_pr__ ""} $model] \
        [i [w $device]] [i [l $device]] [i $gate_to_contact]]
    if {![info exists ::drawn($name)]} {
        set parent $::edit_cell
        edit $name
        set parameters [sky130::${model}_defaults]
        dict set parameters w [w $device]
        dict set parameters l [l $device]
        foreach {key value} {nf 1 m 1 guard 0 topc 0 botc 0 viasrc 0 viadrn 0 viagate 0} {
            dict set parameters $key $value
        }
        # The generator's own n-well reaches 0.31 um past the diffusion along the gate; each
        # band paints its own well instead.
        dict set parameters dev_sub_type ""
        dict set parameters gate_to_diffcont $gate_to_contact
        sky130::${model}_draw $parameters
        set ::drawn($name) 1
        edit $parent
    }
    return $name
}

# Place a device centred on (x, y) and flatten it into the edit cell
proc device {device x y} {
    set cell [device_cell $device]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [i $x] [i $y]
    set instance [instance list self]
    flatten -doinplace $instance
    select clear
}

# contact centre offset from the gate centre
proc contact_offset {device} {
    return [r5 [expr {[l $device] / 2.0 + [gap $device]}]]
}

# Two devices that share a contact, left and right of it. The wider one's diffusion must clear
# the narrower one's gate end by 0.075 um, and gates of two threshold flavours stand apart
# across the diffusion (0.415 um, or 0.74 um between low and high Vt). A pitch wider than
# needed goes to the narrower device.
proc share {left_name right_name {pitch 0}} {
    upvar $left_name left $right_name right
    set g_left 0.145
    set g_right 0.145
    if {[w $left] < [w $right]} {set g_left 0.22}
    if {[w $right] < [w $left]} {set g_right 0.22}
    set narrow [expr {[w $left] < [w $right] ? "left" : "right"}]
    set extra 0
    set flavours [lsort [list [flavour $left] [flavour $right]]]
    set apart [dict get {{hvt hvt} 0 {lvt lvt} 0 {std std} 0 {hvt std} 0.415 {lvt std} 0.415 {hvt lvt} 0.74} $flavours]
    set extra [expr {max(0, $apart - $g_left - $g_right)}]
    set needed [expr {[l $left] / 2.0 + $g_left + $g_right + $extra + [l $right] / 2.0}]
    set extra [expr {$extra + max(0, $pitch - $needed)}]
    set g_$narrow [expr {[set g_$narrow] + $extra}]
    dict set left gap [r5 $g_left]
    dict set right gap [r5 $g_right]
    return [r5 [expr {max($pitch, $needed)}]]
}

# Vertical gate between an NMOS below and a PMOS above. Each half keeps its own device's length
# and they meet at the gate's pad, so a length step never leaves a notch beside the pad.
proc gate_link {x nmos y_n pmos y_p y_pad} {
    set half [expr {[l $nmos] / 2.0}]
    rect poly [expr {$x - $half}] [expr {$y_n + [w $nmos] / 2.0 + 0.05}] [expr {$x + $half}] $y_pad
    set half [expr {[l $pmos] / 2.0}]
    rect poly [expr {$x - $half}] $y_pad [expr {$x + $half}] [expr {$y_p - [w $pmos] / 2.0 - 0.05}]
}

# The generator keeps one gate-to-contact gap on both sides. The access device needs the wider
# gap only at Q, beside the wider N1, so its bitline side is cut back to the minimum: the contact
# moves to x_contact and the diffusion beyond it goes. This takes a fifth off the bitline
# junction (ad 0.35 to 0.24 um2 a cell).
proc trim_drain {device x y x_contact} {
    set gate_edge [expr {$x + [l $device] / 2.0}]
    set x_old [expr {$x + [contact_offset $device]}]
    set half [expr {[w $device] / 2.0}]
    box values [i $gate_edge] [i [expr {$y - $half}]] [i [expr {$x_old + 0.2}]] [i [expr {$y + $half}]]
    erase ndc
    erase ndiff
    box values [i [expr {$x_old - 0.085}]] [i [expr {$y - $half - 0.15}]] [i [expr {$x_old + 0.085}]] [i [expr {$y + $half + 0.15}]]
    erase li
    rect ndiff $gate_edge [expr {$y - $half}] [expr {$x_contact + 0.145}] [expr {$y + $half}]
    set count [expr {int(([w $device] - 0.29) / 0.34 + 1e-6) + 1}]
    for {set k 0} {$k < $count} {incr k} {
        set y_cut [expr {$y + ($k - ($count - 1) / 2.0) * 0.34}]
        licon ndc $x_contact $y_cut
    }
    set reach [expr {($count - 1) * 0.17 + 0.085 + 0.08}]
    li_vertical $x_contact [expr {$y - $reach}] [expr {$y + $reach}]
}

# bit cell

set cell_devices [read_devices [file join $root cells bitcell5t.sp]]
set P1 [expect $cell_devices P1 QB {Q VDDC} VDDC]
set N1 [expect $cell_devices N1 QB {Q VSS} VSS]
set P2 [expect $cell_devices P2 Q {QB VDDC} VDDC]
set N2 [expect $cell_devices N2 Q {QB VSS} VSS]
set N3 [expect $cell_devices N3 WL {BL Q} VSS]

proc build_bitcell {} {
    global P1 N1 P2 N2 N3

    share N1 N3

    # x, relative to the gate of P1 and N1. N2 and P2 have their sources on the left, so that VSS
    # and VDDC stand between Q and QB.
    set x_sa [expr {-[contact_offset $N1]}]
    set x_qn [contact_offset $N1]
    set x_wl [r5 [expr {$x_qn + [gap $N3] + [l $N3] / 2.0}]]
    set x_bl [r5 [expr {$x_wl + [l $N3] / 2.0 + 0.145}]]
    set x_sp1 [expr {-[contact_offset $P1]}]
    set x_qp [contact_offset $P1]
    set x_pa [r5 [expr {$x_qn - 0.42}]]
    set x_gb [up5 [expr {max(
        $x_bl + 0.56 + [contact_offset $N2],
        [contact_offset $P1] + 1.12 + [contact_offset $P2])}]]
    set x_sb [expr {$x_gb - [contact_offset $N2]}]
    set x_qbn [expr {$x_gb + [contact_offset $N2]}]
    set x_sp2 [expr {$x_gb - [contact_offset $P2]}]
    set x_qbp [expr {$x_gb + [contact_offset $P2]}]
    set x_qbc [expr {$x_qbn + 0.085}]
    set x_tap [r5 [expr {(([contact_offset $P1] + 0.145) + ($x_gb - [contact_offset $P2] - 0.145)) / 2.0}]]
    set x_qpad [r5 [expr {$x_wl + [l $N3] / 2.0 + 0.21 + 0.135}]]

    # width: each layer keeps half its spacing from the edge, pdiff keeps its n-well enclosure
    set features [list \
        ndiff [expr {$x_sa - 0.145}] [expr {$x_qbn + 0.145}] 0.135 \
        pdiff [expr {$x_sp1 - 0.145}] [expr {$x_qbp + 0.145}] 0.18 \
        poly [expr {min(-max([l $N1], [l $P1]) / 2.0, $x_pa - 0.165)}] \
             [expr {$x_gb + max([l $N2], [l $P2]) / 2.0}] 0.105 \
        li [expr {min($x_sa - 0.085, $x_sp1 - 0.085, $x_pa - 0.165)}] [expr {$x_qbc + 0.085}] 0.085 \
        m1 [expr {$x_pa - 0.16}] [expr {$x_qbc + 0.13}] 0.07 \
        m2 [expr {$x_bl - 0.14}] [expr {$x_qbc + 0.13}] 0.07 \
        m3 [expr {$x_bl - 0.165}] [expr {$x_bl + 0.165}] 0.15]
    set shift 0
    foreach {layer left right margin} $features {
        set shift [expr {max($shift, $margin - $left)}]
    }
    set shift [up5 $shift]
    set width 0
    foreach {layer left right margin} $features {
        set width [expr {max($width, $right + $shift + $margin)}]
    }
    # the periphery needs three tracks right of the bitline
    set width [expr {max($width, $x_bl + $shift + 1.46)}]
    set width [expr {ceil($width * 100.0 - 1e-6) / 100.0}]
    foreach name {x_sa x_qn x_wl x_bl x_sp1 x_qp x_pa x_gb x_sb x_qbn x_sp2 x_qbp x_qbc x_tap x_qpad} {
        set $name [expr [set $name] + $shift]
    }
    set x_ga $shift

    # y, from the bottom edge. Between the rows, Q's pad sits beside the access gate and the QB
    # lane runs above it, on the pad of the gate of N1 and P1. The PMOS row keeps that pad's
    # contact 0.235 um away, the spacing to p+.
    set wn [expr {max([w $N1], [w $N2], [w $N3])}]
    set wp [expr {max([w $P1], [w $P2])}]
    set y_tap 0.21
    set y_wl 0.675
    set y_n [up5 [expr {max($y_wl + 0.275 + max([w $N1], [w $N3]) / 2.0, 0.625 + $wn / 2.0)}]]
    set y_q [expr {$y_n + [w $N3] / 2.0 + 0.275}]
    set y_qb [up5 [expr {max($y_q + 0.2, $y_n + [w $N1] / 2.0 + 0.275)}]]
    set y_p [up5 [expr {$y_qb + 0.32 + $wp / 2.0}]]
    set y_p1 [expr {$y_p - $wp / 2.0 + [w $P1] / 2.0}]
    set y_qtop [expr {$y_p + $wp / 2.0 + 0.15}]
    set well_half [expr {max($wp / 2.0 + 0.18, 0.42)}]
    set well_bottom [expr {$y_p - $well_half}]
    set well_top [expr {$y_p + $well_half}]
    set height [expr {ceil(max($well_top + 0.065, $y_qtop + 0.085) * 100.0 - 1e-6) / 100.0}]
    set well_top [expr {$height - 0.065}]
    if {$height - ($well_top - $well_bottom) < 1.27} {error "bit cell: n-wells of two rows closer than 1.27 um"}
    if {$well_bottom < $y_n + $wn / 2.0 + 0.34} {error "bit cell: n-well too close to the NMOS"}
    if {$height - 0.34 - 0.235 < $y_p1 + [w $P1] / 2.0} {error "bit cell: no room for Q's pad over P1"}

    edit bitcell

    # devices
    device $N1 $x_ga $y_n
    device $N3 $x_wl $y_n
    trim_drain $N3 $x_wl $y_n $x_bl
    device $N2 $x_gb $y_n
    # P1 sits at the foot of its row, which keeps QB's gate link short inside the n-well
    device $P1 $x_ga $y_p1
    device $P2 $x_gb $y_p

    # substrate tap and VSS rail; the tap's implant grows 0.125 um, so it stops short of the sides
    rect psd 0.125 0.065 [expr {$width - 0.125}] 0.355
    rect li 0 0.125 $width 0.295
    rect m1 0 0.065 $width 0.355
    foreach x [list $x_sa $x_sb] {
        set x_cut [expr {min(max($x, 0.33), $width - 0.33)}]
        licon psc $x_cut $y_tap
        mcon $x_cut $y_tap
        li_vertical $x $y_tap $y_n
    }

    # wordline
    rect poly [expr {$x_wl - [l $N3] / 2.0}] $y_wl [expr {$x_wl + [l $N3] / 2.0}] [expr {$y_n - [w $N3] / 2.0 - 0.05}]
    rect poly [expr {$x_wl - max(0.135, [l $N3] / 2.0)}] [expr {$y_wl - 0.165}] \
        [expr {$x_wl + max(0.135, [l $N3] / 2.0)}] [expr {$y_wl + 0.165}]
    licon pc $x_wl $y_wl
    rect li [expr {$x_wl - 0.165}] [expr {$y_wl - 0.085}] [expr {$x_wl + 0.165}] [expr {$y_wl + 0.085}]
    rect m1 0 [expr {$y_wl - 0.115}] $width [expr {$y_wl + 0.115}]
    mcon $x_wl $y_wl

    # bitline contact, joined on metal4 by the column
    rect m1 [expr {$x_bl - 0.13}] [expr {$y_n - 0.17}] [expr {$x_bl + 0.13}] [expr {$y_n + 0.17}]
    mcon $x_bl $y_n
    via1 $x_bl $y_n
    bitline_stack $x_bl $y_n

    # VSS strap, against the left edge to keep it away from the bitline
    set x_vss 0.2
    via1 $x_vss $y_tap
    rect m2 [expr {$x_vss - 0.13}] 0 [expr {$x_vss + 0.13}] $height

    # gates of the two inverters. The long gate of N2 narrows to P2's length right above N2, so
    # that less poly runs beside QB.
    gate_link $x_ga $N1 $y_n $P1 $y_p1 $y_qb
    gate_link $x_gb $N2 $y_n $P2 $y_p [expr {$y_n + [w $N2] / 2.0 + 0.13}]

    # Q to the gate of N2 and P2, under the QB lane
    li_vertical $x_qn $y_n $y_q
    li_horizontal $x_qn $x_qpad $y_q
    rect poly [expr {$x_qpad - 0.135}] [expr {$y_q - 0.165}] [expr {$x_qpad + 0.135}] [expr {$y_q + 0.165}]
    licon pc $x_qpad $y_q
    rect li [expr {$x_qpad - 0.085}] [expr {$y_q - 0.165}] [expr {$x_qpad + 0.085}] [expr {$y_q + 0.165}]
    rect poly $x_qpad [expr {$y_q - 0.075}] $x_gb [expr {$y_q + 0.075}]

    # Q back to P1 through the gate of P2 and over the PMOS row, rather than across the rows, so
    # that the QB lane crosses Q only once, over the gate of N2 and P2. The pad's contact keeps
    # the p+ spacing from the tap of the cell above.
    set y_qpad [expr {$height - 0.255}]
    rect poly [expr {$x_gb - [l $P2] / 2.0}] [expr {$y_p + [w $P2] / 2.0 + 0.05}] [expr {$x_gb + [l $P2] / 2.0}] \
        [expr {$y_qtop + 0.075}]
    rect poly $x_qp [expr {$y_qtop - 0.075}] [expr {$x_gb + [l $P2] / 2.0}] [expr {$y_qtop + 0.075}]
    poly_pad $x_qp $y_qpad 0
    li_vertical $x_qp $y_p1 [expr {$y_qpad + 0.085}]
    li_vertical $x_sp1 $y_p1 [expr {$y_p + 0.085}]

    # QB down the right edge, then on metal2 to the gate of N1 and P1. The via beside the gate
    # pad stands one metal2 space from the VSS strap.
    set x_via [expr {$x_vss + 0.4}]
    li_vertical $x_qbc $y_n [expr {$y_p - [w $P2] / 2.0 + 0.145}]
    li_horizontal $x_qbp $x_qbc [expr {$y_p - [w $P2] / 2.0 + 0.06}]
    poly_pad $x_pa $y_qb 0
    m1_stub $x_pa $x_via $y_qb
    rect m1 [expr {$x_qbc - 0.13}] [expr {$y_qb - 0.17}] [expr {$x_qbc + 0.13}] [expr {$y_qb + 0.17}]
    mcon $x_qbc $y_qb
    via1 $x_qbc $y_qb
    foreach x [list $x_via $x_qbc] {
        rect m2 [expr {$x - 0.13}] [expr {$y_qb - 0.16}] [expr {$x + 0.13}] [expr {$y_qb + 0.16}]
    }
    rect m2 $x_via [expr {$y_qb - 0.07}] $x_qbc [expr {$y_qb + 0.07}]

    # VSS of N2 carried up between the rows. It screens Q's li from QB's, which would otherwise
    # face each other across the cell.
    li_vertical $x_sb $y_n [expr {$y_p - [w $P2] / 2.0 - 0.19}]

    # n-well, its tap and the VDDC rail
    rect nwell 0 $well_bottom $width $well_top
    rect nsd [expr {$x_tap - 0.145}] [expr {$y_p - 0.205}] [expr {$x_tap + 0.145}] [expr {$y_p + 0.205}]
    licon nsc $x_tap $y_p
    rect li [expr {$x_tap - 0.085}] [expr {$y_p - 0.17}] [expr {$x_tap + 0.085}] [expr {$y_p + 0.17}]
    rect m1 0 [expr {$y_p - 0.145}] $width [expr {$y_p + 0.145}]
    foreach x [list $x_sp1 $x_sp2 $x_tap] {mcon $x $y_p}

    return [dict create width $width height $height x_bl $x_bl y_bl $y_n x_vss $x_vss y_wl $y_wl y_vddc $y_p \
        well_bottom $well_bottom well_top $well_top]
}

set bitcell [build_bitcell]
set width [dict get $bitcell width]
set cell_height [dict get $bitcell height]

# periphery

set pre_devices [read_devices [file join $root cells precharge.sp]]
set sense_devices [read_devices [file join $root cells sense.sp]]
set write_devices [read_devices [file join $root cells wrdriver.sp]]

set PRE [expect $pre_devices P1 PRE_N {BL VDD} VDD]
set SP [expect $sense_devices P1 BL {SO VSENSE} VDD]
set SN [expect $sense_devices N1 BL {SO VSS} VSS]
set WP1 [expect $write_devices P1 WEN {WENB VDD} VDD]
set WN1 [expect $write_devices N1 WEN {WENB VSS} VSS]
set WP2 [expect $write_devices P2 D {PUB VDD} VDD]
set WP3 [expect $write_devices P3 WEN {PUB VDD} VDD]
set WN2 [expect $write_devices N2 WEN {PUB NS} VSS]
set WN3 [expect $write_devices N3 D {NS VSS} VSS]
set WP4 [expect $write_devices P4 WENB {PS VDD} VDD]
set WP5 [expect $write_devices P5 D {PDN PS} VDD]
set WN4 [expect $write_devices N4 D {PDN VSS} VSS]
set WN5 [expect $write_devices N5 WENB {PDN VSS} VSS]
set WP6 [expect $write_devices P6 PUB {BL VDD} VDD]
set WN6 [expect $write_devices N6 PDN {BL VSS} VSS]

# Vertical tracks, on metal2 except BL. VSS comes down from the cells. BL runs on metal4 from the
# driver to the top cell, since metal2 over the rails and beside the other tracks gave it some
# 2 fF more. The others are spaced 0.42 um so that a via2 pad beside a track still clears it.
# D shares BL's x, WENB shares PUB's track.
set track(VSS) [dict get $bitcell x_vss]
set track(BL) [dict get $bitcell x_bl]
set track(VDD) [r5 [expr {$track(VSS) + 0.42}]]
set track(D) $track(BL)
set track(PUB) [r5 [expr {$track(BL) + 0.42}]]
set track(WENB) $track(PUB)
set track(PDN) [r5 [expr {$track(BL) + 0.84}]]
set track(WEN) [r5 [expr {$track(BL) + 1.26}]]
set track(SO) $track(WEN)
if {$track(VDD) + 0.42 > $track(BL) + 1e-6} {error "no room for the VDD track left of the bitline"}
if {$track(WEN) + 0.13 + 0.07 > $width + 1e-6} {error "no room for the WEN track"}

foreach net {VSS VDD BL D PUB WENB PDN WEN} {set vias($net) {}}
proc track_via {net x y} {
    m1_stub $x $::track($net) $y
    lappend ::vias($net) $y
}

# A periphery row: substrate tap and VSS rail, NMOS band, middle levels for gate pads, PMOS
# band, n-tap and VDD rail. Returns the y of each band.
proc row_frame {y0 wn wp levels} {
    global width track
    set y_n [up5 [expr {$y0 + 0.625 + $wn / 2.0}]]
    set y_m {}
    for {set level 0} {$level < $levels} {incr level} {
        lappend y_m [r5 [expr {$y_n + $wn / 2.0 + 0.275 + 0.48 * $level}]]
    }
    set y_p [up5 [expr {[lindex $y_m end] + 0.32 + $wp / 2.0}]]
    set y_nt [r5 [expr {$y_p + $wp / 2.0 + 0.27 + 0.145}]]
    set well_top [expr {$y_nt + 0.145 + 0.18}]
    set height [expr {ceil(($well_top + 0.065 - $y0) * 100.0 - 1e-6) / 100.0}]
    set well_top [expr {$y0 + $height - 0.065}]

    # substrate tap and VSS rail
    set y_pt [expr {$y0 + 0.21}]
    rect psd 0.125 [expr {$y0 + 0.065}] [expr {$width - 0.125}] [expr {$y0 + 0.355}]
    rect li 0 [expr {$y_pt - 0.085}] $width [expr {$y_pt + 0.085}]
    rect m1 0 [expr {$y0 + 0.065}] $width [expr {$y0 + 0.355}]
    for {set x 0.4} {$x < $width - 0.33} {set x [expr {$x + 0.5}]} {
        licon psc $x $y_pt
        mcon $x $y_pt
    }
    via1 $track(VSS) $y_pt
    lappend ::vias(VSS) $y_pt

    # n-well, n-tap and VDD rail
    rect nwell 0 [expr {$y_p - $wp / 2.0 - 0.18}] $width $well_top
    rect nsd 0.18 [expr {$y_nt - 0.145}] [expr {$width - 0.18}] [expr {$y_nt + 0.145}]
    rect li 0.18 [expr {$y_nt - 0.085}] [expr {$width - 0.18}] [expr {$y_nt + 0.085}]
    rect m1 0 [expr {$y_nt - 0.145}] $width [expr {$y_nt + 0.145}]
    for {set x 0.4} {$x < $width - 0.33} {set x [expr {$x + 0.5}]} {
        licon nsc $x $y_nt
        mcon $x $y_nt
    }
    via1 $track(VDD) $y_nt
    lappend ::vias(VDD) $y_nt

    return [dict create y_n $y_n y_m $y_m y_p $y_p y_pt $y_pt y_nt $y_nt height $height]
}


# poly from a device's gate down or up through a pad at y
proc gate_stub {x device y_device y} {
    set half [expr {[l $device] / 2.0}]
    if {$y < $y_device} {
        set y [expr {$y - 0.135}]
        rect poly [expr {$x - $half}] $y [expr {$x + $half}] [expr {$y_device - [w $device] / 2.0 - 0.05}]
    } else {
        set y [expr {$y + 0.135}]
        rect poly [expr {$x - $half}] [expr {$y_device + [w $device] / 2.0 + 0.05}] [expr {$x + $half}] $y
    }
}

# source li down to the substrate tap or up to the n-tap
proc to_rail {x y_from y_rail} {li_vertical $x $y_rail $y_from}

# x of a device gate placed against the right edge of the column
proc right_gate {devices} {
    global width
    set x 1e9
    foreach device $devices {
        set margin [expr {[is_pfet $device] ? 0.18 : 0.135}]
        set x [expr {min($x, $width - $margin - [contact_offset $device] - 0.145)}]
    }
    return [r5 $x]
}

# Row E: WEN to WENB inverter, with the WEN port line
proc row_inverter {y0} {
    global WP1 WN1 track width
    set frame [row_frame $y0 [w $WN1] [w $WP1] 1]
    dict with frame {}
    set y_m0 [lindex $y_m 0]

    set x_g [r5 [expr {$track(WENB) - [contact_offset $WN1]}]]
    device $WN1 $x_g $y_n
    device $WP1 $x_g $y_p
    gate_link $x_g $WN1 $y_n $WP1 $y_p $y_m0

    to_rail [expr {$x_g - [contact_offset $WN1]}] $y_n $y_pt
    to_rail [expr {$x_g - [contact_offset $WP1]}] $y_p $y_nt

    set x_on [expr {$x_g + [contact_offset $WN1]}]
    set x_op [expr {$x_g + [contact_offset $WP1]}]
    li_vertical $x_on $y_n [expr {$y_m0 + 0.085}]
    li_vertical $x_op [expr {$y_m0 - 0.085}] $y_p
    li_horizontal $x_on $x_op $y_m0
    track_via WENB $x_on $y_n

    set x_pad [r5 [expr {min($x_on, $x_op) - 0.42}]]
    poly_pad $x_pad $y_m0
    rect m1 0 [expr {$y_m0 - 0.13}] $width [expr {$y_m0 + 0.13}]
    via1 $track(WEN) $y_m0
    lappend ::vias(WEN) $y_m0
    set ::port_at(WEN) [list m1 $y_m0]
    return $height
}

# Row D: NOR of D and WENB, giving PDN
proc row_nor {y0} {
    global WP4 WP5 WN4 WN5 track width
    set pitch [expr {max([share WN4 WN5], [share WP5 WP4])}]
    share WN4 WN5 $pitch
    share WP5 WP4 $pitch
    set frame [row_frame $y0 [expr {max([w $WN4], [w $WN5])}] [expr {max([w $WP4], [w $WP5])}] 2]
    dict with frame {}
    lassign $y_m y_m0 y_m1

    # N: PDN | D | VSS | WENB | PDN      P: PDN | D | PS | WENB | VDD
    set x_g2 [right_gate [list $WN5 $WP4]]
    set x_g1 [r5 [expr {$x_g2 - $pitch}]]
    device $WN4 $x_g1 $y_n
    device $WN5 $x_g2 $y_n
    device $WP5 $x_g1 $y_p
    device $WP4 $x_g2 $y_p
    gate_link $x_g1 $WN4 $y_n $WP5 $y_p $y_m0
    gate_link $x_g2 $WN5 $y_n $WP4 $y_p $y_m1

    set x_n0 [expr {$x_g1 - [contact_offset $WN4]}]
    set x_n1 [expr {$x_g1 + [contact_offset $WN4]}]
    set x_n2 [expr {$x_g2 + [contact_offset $WN5]}]
    set x_p0 [expr {$x_g1 - [contact_offset $WP5]}]
    set x_p2 [expr {$x_g2 + [contact_offset $WP4]}]
    to_rail $x_n1 $y_n $y_pt
    to_rail $x_p2 $y_p $y_nt

    # PDN: both NMOS drains on one metal1 strap, the PMOS drain by its own stub
    rect m1 [expr {min($x_n0 - 0.145, $track(PDN) - 0.16)}] [expr {$y_n - 0.13}] \
        [expr {max($x_n2 + 0.145, $track(PDN) + 0.16)}] [expr {$y_n + 0.13}]
    mcon $x_n0 $y_n
    mcon $x_n2 $y_n
    via1 $track(PDN) $y_n
    lappend ::vias(PDN) $y_n
    track_via PDN $x_p0 $y_p

    # Each pad sits on its own gate, 0.21 um of poly from the other gate's link.
    set half_1 [expr {max([l $WN4], [l $WP5]) / 2.0}]
    set half_2 [expr {max([l $WN5], [l $WP4]) / 2.0}]
    set x_pad_1 [r5 [expr {min($x_g1, $x_g2 - $half_2 - 0.375)}]]
    set x_pad_2 [r5 [expr {max($x_g2, $x_g1 + $half_1 + 0.375)}]]
    if {$x_pad_1 + 0.165 < $x_g1 - $half_1 || $x_pad_2 - 0.165 > $x_g2 + $half_2} {
        error "NOR: a gate pad no longer reaches its gate"
    }
    poly_pad $x_pad_1 $y_m0
    track_via D $x_pad_1 $y_m0
    set ::d_m3_at $y_m0
    poly_pad $x_pad_2 $y_m1
    track_via WENB $x_pad_2 $y_m1
    return $height
}

# Row C: NAND of D and WEN, giving PUB
proc row_nand {y0} {
    global WP2 WP3 WN2 WN3 track width
    set pitch [expr {max([share WN3 WN2], [share WP2 WP3])}]
    share WN3 WN2 $pitch
    share WP2 WP3 $pitch
    set frame [row_frame $y0 [expr {max([w $WN2], [w $WN3])}] [expr {max([w $WP2], [w $WP3])}] 2]
    dict with frame {}
    lassign $y_m y_m0 y_m1

    # N: VSS | D | NS | WEN | PUB      P: VDD | D | PUB | WEN | VDD
    # The D and WEN stubs share the upper level, so the WEN pad must not pass its track.
    set x_g2 [expr {min([right_gate [list $WN2 $WP3]], $track(WEN) - 0.42 + [contact_offset $WP3])}]
    set x_g1 [r5 [expr {$x_g2 - $pitch}]]
    device $WN3 $x_g1 $y_n
    device $WN2 $x_g2 $y_n
    device $WP2 $x_g1 $y_p
    device $WP3 $x_g2 $y_p
    gate_link $x_g1 $WN3 $y_n $WP2 $y_p $y_m1
    gate_link $x_g2 $WN2 $y_n $WP3 $y_p $y_m1

    set x_n0 [expr {$x_g1 - [contact_offset $WN3]}]
    set x_n2 [expr {$x_g2 + [contact_offset $WN2]}]
    set x_p0 [expr {$x_g1 - [contact_offset $WP2]}]
    set x_p1 [expr {$x_g1 + [contact_offset $WP2]}]
    set x_p2 [expr {$x_g2 + [contact_offset $WP3]}]
    to_rail $x_n0 $y_n $y_pt
    to_rail $x_p0 $y_p $y_nt
    to_rail $x_p2 $y_p $y_nt

    # PUB: NMOS drain to the shared PMOS drain, across the WEN gate on li
    li_vertical $x_n2 $y_n [expr {$y_m0 + 0.085}]
    li_horizontal $x_p1 $x_n2 $y_m0
    li_vertical $x_p1 [expr {$y_m0 - 0.085}] $y_p
    track_via PUB $x_p1 $y_m0

    if {$x_p1 - 0.42 < $track(D)} {error "NAND: the D pad is left of its track"}
    if {$x_g1 + max([l $WN3], [l $WP2]) / 2.0 + 0.21 > $x_p1 + 0.255 + 1e-6 ||
        $x_g2 - max([l $WN2], [l $WP3]) / 2.0 - 0.21 < $x_p1 - 0.255 - 1e-6} {
        error "NAND: a gate pad is too close to the other gate"
    }
    poly_pad [r5 [expr {$x_p1 - 0.42}]] $y_m1
    track_via D [r5 [expr {$x_p1 - 0.42}]] $y_m1
    poly_pad [r5 [expr {$x_p1 + 0.42}]] $y_m1
    track_via WEN [r5 [expr {$x_p1 + 0.42}]] $y_m1
    return $height
}

# Row B: the output pair onto BL
proc row_driver {y0} {
    global WP6 WN6 track width
    set frame [row_frame $y0 [w $WN6] [w $WP6] 2]
    dict with frame {}
    lassign $y_m y_m0 y_m1

    set x_g [r5 [expr {$track(BL) - [contact_offset $WN6]}]]
    device $WN6 $x_g $y_n
    device $WP6 $x_g $y_p
    to_rail [expr {$x_g - [contact_offset $WN6]}] $y_n $y_pt
    to_rail [expr {$x_g - [contact_offset $WP6]}] $y_p $y_nt

    set x_bn [expr {$x_g + [contact_offset $WN6]}]
    set x_bp [expr {$x_g + [contact_offset $WP6]}]
    li_vertical $x_bn $y_n [expr {$y_m0 + 0.085}]
    li_horizontal $x_bn $x_bp $y_m0
    li_vertical $x_bp [expr {$y_m0 - 0.085}] $y_p
    track_via BL $x_bn $y_n

    # separate gates: PDN from below to the lower level, PUB from above to the upper one
    set x_pad [r5 [expr {min($x_bn, $x_bp) - 0.42}]]
    gate_stub $x_g $WN6 $y_n $y_m0
    poly_pad $x_pad $y_m0
    track_via PDN $x_pad $y_m0
    gate_stub $x_g $WP6 $y_p $y_m1
    poly_pad $x_pad $y_m1
    track_via PUB $x_pad $y_m1
    return $height
}

# Row A: precharge and sense, with the PRE_N and VSENSE port lines
proc row_sense {y0} {
    global PRE SP SN track width
    set frame [row_frame $y0 [w $SN] [expr {max([w $PRE], [w $SP])}] 2]
    dict with frame {}
    lassign $y_m y_m0 y_m1

    set x_pre [r5 [expr {0.18 + 0.29 + [l $PRE] / 2.0}]]
    set x_s [right_gate [list $SP $SN]]
    if {$x_s - [l $SP] / 2.0 - 0.29 < $x_pre + [l $PRE] / 2.0 + 0.29 + 0.27 ||
        $x_s - [l $SP] / 2.0 < $x_pre + [l $PRE] / 2.0 + 0.74} {
        error "row A: precharge and sense PMOS too close"
    }
    device $PRE $x_pre $y_p
    device $SP $x_s $y_p
    device $SN $x_s $y_n
    gate_link $x_s $SN $y_n $SP $y_p $y_m1

    to_rail [expr {$x_pre + [contact_offset $PRE]}] $y_p $y_nt
    to_rail [expr {$x_s - [contact_offset $SN]}] $y_n $y_pt

    # VSENSE: the sense PMOS source on its own metal1 line between the PMOS band and the VDD
    # rail, clear of the bitline stub at the precharge drain. The n-well stays on VDD.
    set y_vs [r5 [expr {($y_p + 0.13 + $y_nt - 0.145) / 2.0}]]
    if {$y_vs - 0.115 - 0.14 < $y_p + 0.13 - 1e-6 || $y_vs + 0.115 + 0.14 > $y_nt - 0.145 + 1e-6} {
        error "row A: no room for the VSENSE line below the VDD rail"
    }
    set x_vs [expr {$x_s - [contact_offset $SP]}]
    li_vertical $x_vs $y_p [expr {$y_vs + 0.085}]
    rect m1 0 [expr {$y_vs - 0.115}] $width [expr {$y_vs + 0.115}]
    mcon $x_vs $y_vs
    set ::port_at(VSENSE) [list m1 $y_vs]

    # SO, out on metal3 beside the column
    set x_on [expr {$x_s + [contact_offset $SN]}]
    set x_op [expr {$x_s + [contact_offset $SP]}]
    li_vertical $x_on $y_n [expr {$y_m0 + 0.085}]
    li_horizontal $x_on $x_op $y_m0
    li_vertical $x_op [expr {$y_m0 - 0.085}] $y_p
    m1_stub $x_on $track(SO) $y_n
    rect m2 [expr {$track(SO) - 0.14}] [expr {$y_n - 0.185}] [expr {$track(SO) + 0.14}] [expr {$y_n + 0.185}]
    via2 $track(SO) $y_n
    set ::so_m3_at $y_n

    # BL: the precharge drain and the sense gate. The sense pad takes the upper level, clear of
    # the wide sense NMOS gate end.
    track_via BL [expr {$x_pre - [contact_offset $PRE]}] $y_p
    set x_pad [r5 [expr {min($x_on, $x_op) - 0.42}]]
    poly_pad $x_pad $y_m1
    track_via BL $x_pad $y_m1

    # PRE_N
    gate_stub $x_pre $PRE $y_p $y_m0
    poly_pad $x_pre $y_m0
    rect m1 0 [expr {$y_m0 - 0.13}] $width [expr {$y_m0 + 0.13}]
    set ::port_at(PRE_N) [list m1 $y_m0]
    return $height
}

# column

edit column_build
# The foot's substrate tap implant reaches 0.06 um below its row.
set y 0.06
foreach row {row_inverter row_nor row_nand row_driver row_sense} {
    set y [expr {$y + [$row $y]}]
}
set base $y

for {set k 0} {$k < $cell_count} {incr k} {
    box values 0 0 0 0
    getcell bitcell child 0 0 parent 0 [i [expr {$base + $k * $cell_height}]]
}
select clear
set top [expr {$base + $cell_count * $cell_height}]

# tracks
lappend vias(VSS) $base
# Signal tracks are drawn at the minimum width between their via pads, which takes 0.1 to
# 0.4 fF off each of them. The supplies keep the pad width.
foreach {net half} {VSS 0.13 VDD 0.13 D 0.07 PUB 0.07 WENB 0.07 PDN 0.07 WEN 0.07} {
    set ys [lsort -real $vias($net)]
    set x $track($net)
    rect m2 [expr {$x - $half}] [expr {[lindex $ys 0] - 0.16}] [expr {$x + $half}] [expr {[lindex $ys end] + 0.16}]
    foreach y $ys {rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]}
}

# bitline, ending at the top cell's contact
set y_bl_top [expr {$base + ($cell_count - 1) * $cell_height + [dict get $bitcell y_bl]}]
set ys [lsort -real $vias(BL)]
foreach y $ys {bitline_stack $track(BL) $y}
# metal3 pads closer than their spacing are merged
foreach lower [lrange $ys 0 end-1] upper [lrange $ys 1 end] {
    if {$upper - $lower < 0.73 + 0.3} {
        rect m3 [expr {$track(BL) - 0.165}] $lower [expr {$track(BL) + 0.165}] $upper
    }
}
rect m4 [expr {$track(BL) - 0.165}] [expr {[lindex $ys 0] - 0.165}] \
    [expr {$track(BL) + 0.165}] [expr {$y_bl_top + 0.165}]

# D and SO leave at the foot on metal3
set y_d [lindex [lsort -real $vias(D)] 0]
rect m2 [expr {$track(D) - 0.14}] [expr {$y_d - 0.185}] [expr {$track(D) + 0.14}] [expr {$y_d + 0.185}]
via2 $track(D) $y_d
rect m3 [expr {$track(D) - 0.165}] 0 [expr {$track(D) + 0.165}] [expr {$y_d + 0.165}]
rect m3 [expr {$track(SO) - 0.165}] 0 [expr {$track(SO) + 0.165}] [expr {$so_m3_at + 0.165}]

# flat copy with the ports
flatten column
edit column

proc port_label {name layer x1 y1 x2 y2 index} {
    box values [i $x1] [i $y1] [i $x2] [i $y2]
    label $name c $layer
    port make $index
}

set index 1
for {set k 0} {$k < $cell_count} {incr k} {
    set y_wl [expr {$base + $k * $cell_height + [dict get $bitcell y_wl]}]
    port_label WL$k m1 0 [expr {$y_wl - 0.1}] 0.2 [expr {$y_wl + 0.1}] $index
    incr index
}
for {set k 0} {$k < $cell_count} {incr k} {
    set y_vddc [expr {$base + $k * $cell_height + [dict get $bitcell y_vddc]}]
    port_label VDDC$k m1 0 [expr {$y_vddc - 0.1}] 0.2 [expr {$y_vddc + 0.1}] $index
    incr index
}
foreach name {PRE_N WEN} {
    lassign $port_at($name) layer y_port
    port_label $name $layer 0 [expr {$y_port - 0.1}] 0.2 [expr {$y_port + 0.1}] $index
    incr index
}
port_label D m3 [expr {$track(D) - 0.1}] 0 [expr {$track(D) + 0.1}] 0.2 $index
incr index
port_label SO m3 [expr {$track(SO) - 0.1}] 0 [expr {$track(SO) + 0.1}] 0.2 $index
incr index
lassign $port_at(VSENSE) layer y_port
port_label VSENSE $layer 0 [expr {$y_port - 0.1}] 0.2 [expr {$y_port + 0.1}] $index
incr index
set y_vdd [lindex [lsort -real $vias(VDD)] 0]
port_label VDD m2 [expr {$track(VDD) - 0.1}] [expr {$y_vdd - 0.1}] [expr {$track(VDD) + 0.1}] [expr {$y_vdd + 0.1}] $index
incr index
port_label VSS m2 [expr {$track(VSS) - 0.1}] [expr {$top - 0.3}] [expr {$track(VSS) + 0.1}] [expr {$top - 0.1}] $index
box values [i [expr {$track(BL) - 0.1}]] [i [expr {$y_bl_top - 0.1}]] [i [expr {$track(BL) + 0.1}]] [i [expr {$y_bl_top + 0.1}]]
label BL c m4

# size, for the report
puts [format "column: %.3f x %.3f um, bit cell %.3f x %.3f um, periphery %.3f um" \
    $width $top $width $cell_height $base]

gds write [file join $out_dir column.gds]
quit -noprompt
