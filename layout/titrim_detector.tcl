# titrim_detector layout, drawn with the kit's Magic device generators

drc off
snap internal

# Ports in the order of the subcircuit's port list
set ports {}
set schematic [open cells/titrim_detector.spice]
set in_header 0
while {[gets $schematic line] >= 0} {
    if {[regexp {^\.subckt\s+titrim_detector\s+(.*)$} $line -> rest]} {
        set in_header 1
        set ports [concat $ports $rest]
    } elseif {$in_header && [regexp {^\+\s*(.*)$} $line -> rest]} {
        set ports [concat $ports $rest]
    } elseif {$in_header} {
        break
    }
}
close $schematic

set out [file normalize build/layout]
file delete -force $out
file mkdir $out
cd $out
load titrim_detector -silent
box values 0 0 0 0

# Grid and pitches, in um
set track_pitch 0.6
set wire 0.26
set device_gap 0.9
set ring_margin 1.0
set cap_pitch_x 17.0
set cap_pitch_y 18.0

# Riser columns line up with the gaps of the capacitor array
set columns {0.0 17.0 34.0 51.0 68.0 85.0 102.0}
set column_halfwidth 2.0
set column_slots {-1.5 -0.9 -0.3 0.3 0.9 1.5}

proc snap {v} {expr {round($v * 200.0) / 200.0}}

proc rect {layer x1 y1 x2 y2} {
    if {!$::drawing} return
    box [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Wires end 0.2 um past their end points, which covers the via endcap rules
proc vwire {layer x y1 y2} {
    set h [expr {$::wire / 2.0}]
    if {$y1 > $y2} {lassign [list $y1 $y2] y2 y1}
    rect $layer [expr {$x - $h}] [expr {$y1 - 0.2}] [expr {$x + $h}] [expr {$y2 + 0.2}]
}

proc hwire {layer y x1 x2} {
    set h [expr {$::wire / 2.0}]
    if {$x1 > $x2} {lassign [list $x1 $x2] x2 x1}
    rect $layer [expr {$x1 - 0.2}] [expr {$y - $h}] [expr {$x2 + 0.2}] [expr {$y + $h}]
}

# Terminals: {net channel kind x y}. An "up" terminal reaches its channel's
# track on Metal2 from below, a "down" terminal on Metal4 from above.
set terminals {}
proc terminal {net channel kind x y} {
    lappend ::terminals [list $net $channel $kind $x $y]
}

# MOSFETs
# The gate contact is drawn below the device and the drain and source strips
# are reached from above, so gates go to the channel below the row and the
# strips to the channel above it. With nf > 1 the even strips are drains.
proc device_pitch {l} {expr {$l + 0.38}}

proc device_width {l nf} {expr {$nf * [device_pitch $l] + 0.30}}

proc mos {model name w l nf x y drain gate source row} {
    set pitch [device_pitch $l]
    set ox [expr {$x + $nf * $pitch / 2.0 + 0.15}]
    set oy [expr {$y - 0.095 + $w / 2.0}]
    if {$::drawing} {
        box values 0 0 0 0
        magic::gencell sg13g2::sg13_lv_$model $name w $w l $l nf $nf guard 0 \
            viasrc 0 viadrn 0 viagate 0 topc 0 botc 1 conn_gates 1 doports 0
        set def [instance list celldef $name]
        select cell $name
        delete
        getcell $def child 0 0 parent [snap $ox]um [snap $oy]um
        identify $name
    }

    # strips to the channel above
    set top [expr {$y + $w - 0.07 - 0.2}]
    if {$top < $y + $w / 2.0} {set top [expr {$y + $w / 2.0}]}
    for {set k 0} {$k <= $nf} {incr k} {
        set sx [expr {$ox + ($k - $nf / 2.0) * $pitch}]
        rect m1 [expr {$sx - 0.13}] [expr {$top - 0.18}] [expr {$sx + 0.13}] [expr {$top + 0.18}]
        square via1 $sx $top $::wire
        terminal [expr {$k % 2 ? $source : $drain}] [expr {$row + 1}] up $sx $top
    }

    # gate via stack below the device
    set gx [expr {$ox + (0.5 - $nf / 2.0) * $pitch}]
    set gy [expr {$y - 0.22}]
    set vy [expr {$gy - 0.45}]
    rect m1 [expr {$gx - 0.13}] [expr {$vy - 0.2}] [expr {$gx + 0.13}] $gy
    square via1 $gx $vy $::wire
    square m2 $gx $vy 0.4
    square via2 $gx $vy $::wire
    square m3 $gx $vy 0.4
    square via3 $gx $vy $::wire
    terminal $gate $row down $gx $vy
}

proc row_height {devices} {
    set h 0.0
    foreach d $devices {
        set w [lindex $d 1]
        if {$w > $h} {set h $w}
    }
    return $h
}

# Guard ring: substrate ties around an NMOS row, well ties in the N-well
# around a PMOS row, about 1.3 um outside the devices.
proc guard {type x1 y1 x2 y2 row} {
    if {$type eq "nmos"} {
        set parameters [dict merge $sg13g2::ruleset \
            {plus_diff_type psd plus_contact_type psc sub_type psub full_metal 1}]
        set supply vss
    } else {
        set parameters [dict merge $sg13g2::ruleset \
            {plus_diff_type nsd plus_contact_type nsc sub_type nwell full_metal 1}]
        rect nwell [expr {$x1 - 0.5}] [expr {$y1 - 0.5}] [expr {$x2 + 0.5}] [expr {$y2 + 0.5}]
        set supply vdd
    }
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    if {$::drawing} {
        box [snap $cx]um [snap $cy]um [snap $cx]um [snap $cy]um
        sg13g2::guard_ring [snap [expr {$x2 - $x1}]] [snap [expr {$y2 - $y1}]] $parameters
    }

    # tie to the supply track above
    set tx [expr {$x1 + 0.6}]
    square m1 $tx $y2 0.3
    square via1 $tx $y2 $::wire
    terminal $supply [expr {$row + 1}] up $tx $y2
}

# Devices keep out of the riser columns, which carry the vertical wires. A
# device marked "joined" stays against its left neighbour instead, and the
# column it covers carries no riser past its row.
proc clear_of_columns {x width} {
    foreach c $::columns {
        set lo [expr {$c - $::column_halfwidth}]
        set hi [expr {$c + $::column_halfwidth}]
        if {$x < $hi && $x + $width > $lo} {set x $hi}
    }
    return $x
}

proc block_columns {x width row} {
    set i 0
    foreach c $::columns {
        if {$x < $c + $::column_halfwidth && $x + $width > $c - $::column_halfwidth} {
            lappend ::blocked [list $i $row]
        }
        incr i
    }
}

proc place_row {row type devices x y} {
    set dx [expr {$x + $::ring_margin + 0.3}]
    foreach d $devices {
        lassign $d name w l nf drain gate source joined
        if {[dict exists $::start_at $name]} {
            set dx [dict get $::start_at $name]
            block_columns $dx [device_width $l $nf] $row
        } elseif {$joined eq "joined"} {
            block_columns $dx [device_width $l $nf] $row
        } else {
            set dx [clear_of_columns $dx [device_width $l $nf]]
        }
        mos $type $name $w $l $nf $dx $y $drain $gate $source $row
        set dx [expr {$dx + [device_width $l $nf] + $::device_gap}]
    }
    set x2 [expr {$dx - $::device_gap + $::ring_margin}]
    set y1 [expr {$y - 1.3}]
    set y2 [expr {$y + [row_height $devices] + 0.5}]
    guard $type $x $y1 $x2 $y2 $row
}

# MIM capacitors
# The bottom plate leaves through a Metal5 tab and Via4 well clear of the
# MIM (MIM.i); the top plate through a TopMetal1 tab and TopVia1 1.17 um
# below the MIM contact. Both reach the channel below on Metal4.
# A dummy has its plates joined and tied to vss.
proc cap {name w top bottom cx cy row} {
    set h [expr {$w / 2.0}]
    if {$::drawing} {
        box values 0 0 0 0
        magic::gencell sg13g2::cap_cmim $name w $w l $w doports 0
        set def [instance list celldef $name]
        select cell $name
        delete
        getcell $def child 0 0 parent [snap $cx]um [snap $cy]um
        identify $name
    }

    set reach [expr {$h < 4.5 ? $h : 4.0}]
    set bx [expr {$cx - $reach}]
    set by [expr {$cy - $h - 1.1}]
    rect m5 [expr {$bx - 0.3}] [expr {$cy - $h - 0.6}] [expr {$bx + 0.3}] [expr {$by - 0.3}]
    square via4 $bx $by $::wire

    set tx [expr {$cx + ($h < 4.5 ? $h - 1.02 : 4.0)}]
    set ty [expr {$cy - $h - 1.5}]
    rect m6 [expr {$tx - 0.82}] [expr {$cy - $h + 0.2}] [expr {$tx + 0.82}] [expr {$ty - 0.72}]
    if {$top eq $bottom} {
        rect m5 [expr {$tx - 0.4}] [expr {$ty + 0.4}] [expr {$tx + 0.4}] [expr {$cy - $h - 0.5}]
    }
    square via5 $tx $ty 0.8

    terminal $bottom $row down $bx $by
    if {$top ne $bottom} {
        square via4 $tx $ty $::wire
        terminal $top $row down $tx $ty
    }
}

# Comparator, drawn mirror-symmetric about its own axis between riser
# column 0 and a column of its own on the far side, which carry its risers
# in mirrored slots. The devices right of the axis list their drain and
# source swapped, so that every strip faces its mirror image. Both rows are
# centred on the axis and joined, so no riser column opens inside them.
set comparator_pmos {
    {cmp_p_inva   1.12 0.13 1 cmp_a    cmp_x   vdd}
    {cmp_p_setn_a 1.12 0.13 1 cmp_setn cmp_a   vdd      joined}
    {cmp_p_setn_b 1.12 0.13 1 det_n    det_bit cmp_setn joined}
    {cmp_p9       0.5  0.13 1 cmp_p    dlat    vdd      joined}
    {cmp_p7       0.5  0.13 1 cmp_x    dlat    vdd      joined}
    {cmp_p5       1.0  0.2  1 cmp_x    cmp_y   vdd      joined}
    {cmp_p6       1.0  0.2  1 vdd      cmp_x   cmp_y    joined}
    {cmp_p8       0.5  0.13 1 vdd      dlat    cmp_y    joined}
    {cmp_p10      0.5  0.13 1 vdd      dlat    cmp_q    joined}
    {cmp_p_setp_b 1.12 0.13 1 cmp_setp det_n   det_bit  joined}
    {cmp_p_setp_a 1.12 0.13 1 vdd      cmp_b   cmp_setp joined}
    {cmp_p_invb   1.12 0.13 1 vdd      cmp_y   cmp_b    joined}
}
set comparator_nmos {
    {cmp_n_inva   0.74 0.13 1 cmp_a    cmp_x   vss}
    {cmp_n_setn_a 0.74 0.13 1 det_n    cmp_a   vss      joined}
    {cmp_n_setn_b 0.74 0.13 1 det_n    det_bit vss      joined}
    {cmp_n3       1.0  0.2  1 cmp_x    cmp_y   cmp_p    joined}
    {cmp_n1a      1.5  0.3  1 cmp_p    y2      cmp_tail joined}
    {cmp_n2a      1.5  0.3  1 cmp_q    y1      cmp_tail joined}
    {cmp_n0       2.0  0.13 1 cmp_tail dlat    vss      joined}
    {cmp_n1b      1.5  0.3  1 cmp_tail y2      cmp_p    joined}
    {cmp_n2b      1.5  0.3  1 cmp_tail y1      cmp_q    joined}
    {cmp_n4       1.0  0.2  1 cmp_q    cmp_x   cmp_y    joined}
    {cmp_n_setp_b 0.74 0.13 1 vss      det_n   det_bit  joined}
    {cmp_n_setp_a 0.74 0.13 1 vss      cmp_b   det_bit  joined}
    {cmp_n_invb   0.74 0.13 1 vss      cmp_y   cmp_b    joined}
}

proc group_width {devices} {
    set width [expr {-$::device_gap}]
    foreach d $devices {
        set width [expr {$width + [device_width [lindex $d 2] [lindex $d 3]] + $::device_gap}]
    }
    return $width
}

set comparator_x [expr {[lindex $columns 0] + $column_halfwidth}]
set comparator_width [expr {max([group_width $comparator_pmos], [group_width $comparator_nmos])}]
set comparator_axis [expr {$comparator_x + $comparator_width / 2.0}]
set start_at [dict create]
foreach group [list $comparator_pmos $comparator_nmos] {
    dict set start_at [lindex $group 0 0] [expr {$comparator_axis - [group_width $group] / 2.0}]
}
set comparator_column [expr {2.0 * $comparator_axis - [lindex $columns 0]}]
set columns [lsort -real [concat $columns $comparator_column]]

# Comparator risers, {left right offset}, by slot offset from column 0 and
# mirrored in the comparator's column. The vss shields keep the decision
# lines off the latch and off the amplifier's input risers next door, where
# 0.5 fF from det_bit to one input gave a step that followed the decision
# ahead of the PN swap. A shield follows the decision line on its side.
set comparator_risers {
    {vss vss -1.5} {det_n det_bit -0.9} {vss vss -0.3} {cmp_a cmp_b 0.3}
    {cmp_x cmp_y 0.9} {cmp_p cmp_q 1.5}
}
set comparator_channels {0 3}

# Devices, one list per row from the bottom up, {name w l nf drain gate
# source ?joined?} with w per finger. Paired devices sit side by side in
# mirrored order. The input pairs are split into units placed ABBA, joined so
# that no riser column opens between them.
set mos_rows [subst {
    {nmos {
        {ota_nn  4.0  1.0  2 ota_vbn  ota_vbn  vss}
        {ota_ncb 2.0  1.0  1 ota_vcasp ota_vbn vss}
        {ota_ntr 3.2  1.0  2 ota_vbp  ota_vbn  vss}
        {ota_nsc 1.6  0.5  1 ota_vbp  ota_vcasn ota_nsg}
        {ota_nsg 0.48 6.0  1 ota_nsg  vcm      vss}
        {ota_k1a 0.6  3.0  1 ota_sinkn ao1    vss}
        {ota_k1b 0.6  3.0  1 ota_sinkn ao2    vss}
        {ota_nc1 4.0  0.5  2 ao2      ota_vcasn ota_sinkn}
        {ota_nc2 4.0  0.5  2 ao1      ota_vcasn ota_sinkp}
        {ota_k2b 0.6  3.0  1 ota_sinkp ao2    vss}
        {ota_k2a 0.6  3.0  1 ota_sinkp ao1    vss}
        {ota_ncn 0.5  2.0  1 ota_vcasn ota_vcasn vss}
    }}
    {pmos {[concat $comparator_pmos {
        {ota_mb  4.0  1.0  1 ibias    ibias    vdd}
        {ota_pn  4.0  1.0  1 ota_vbn  ibias    vdd}
        {ota_pcn 1.0  1.0  1 ota_vcasn ibias   vdd}
        {ota_pbd 4.0  1.0  1 ota_vbp  ota_vbp  vdd}
        {ota_s1  5.0  1.0  4 ota_foldn ota_vbp vdd}
        {ota_pc1 6.0  0.5  2 ao2      ota_vcasp ota_foldn}
        {ota_pcb 2.0  4.0  1 ota_vcasp ota_vcasp vdd}
        {ota_pc2 6.0  0.5  2 ao1      ota_vcasp ota_foldp}
        {ota_s2  5.0  1.0  4 ota_foldp ota_vbp vdd}
    }]}}
    {nmos {[concat $comparator_nmos {
        {ota_ta  4.0  1.0  8 ota_tail ota_vbn  vss}
        {ota_m1a 3.0  0.5  2 ota_foldn ai2    ota_tail joined}
        {ota_m2a 3.0  0.5  2 ota_foldp ai1    ota_tail joined}
        {ota_m2b 3.0  0.5  2 ota_foldp ai1    ota_tail joined}
        {ota_m1b 3.0  0.5  2 ota_foldn ai2    ota_tail joined}
        {ota_m1c 3.0  0.5  2 ota_foldn ai2    ota_tail joined}
        {ota_m2c 3.0  0.5  2 ota_foldp ai1    ota_tail joined}
        {ota_m2d 3.0  0.5  2 ota_foldp ai1    ota_tail joined}
        {ota_m1d 3.0  0.5  2 ota_foldn ai2    ota_tail joined}
        {ota_tb  4.0  1.0  8 ota_tail ota_vbn  vss joined}
    }]}}
    {pmos {
        {so1p    4.0  0.13 1 ao1     p2_n   ao1b}
        {so2p    4.0  0.13 1 ao2     p2_n   ao2b}
        {sy1p    4.0  0.13 1 ao1b    pn_n   y1}
        {sy3p    4.0  0.13 1 ao1b    pn     y2}
        {sy4p    4.0  0.13 1 ao2b    pn     y1}
        {sy2p    4.0  0.13 1 ao2b    pn_n   y2}
        {sryp    2.0  0.13 1 y1      wrst_n y2}
        {srx1p   1.0  0.13 1 vcm     wrst_n x1}
        {srx2p   1.0  0.13 1 x2      wrst_n vcm}
        {sx1p    4.0  0.13 1 w1      p2_n   x1}
        {sx2p    4.0  0.13 1 w2      p2_n   x2}
        {sw1p    4.0  0.13 2 ai1     pn_n   w1}
        {sw3p    4.0  0.13 2 ai1     pn     w2}
        {sw4p    4.0  0.13 2 ai2     pn     w1}
        {sw2p    4.0  0.13 2 ai2     pn_n   w2}
        {sp2pp   4.0  0.13 2 tp      p2_n   ai1}
        {sp2np   4.0  0.13 2 tn      p2_n   ai2}
        {ipn_p   1.0  0.13 1 pn_n    pn     vdd}
        {sinsp   4.0  0.13 4 binp    p2_n   binn}
        {sresp_p 4.0  0.13 1 voutp   p2_n   bresp}
        {sress_p 4.0  0.13 1 bresp   p1_n   bresn}
        {sresn_p 4.0  0.13 1 voutn   p2_n   bresn}
        {sresc_p 2.0  0.13 1 bresp   p1_n   vcm}
        {srescn_p 2.0 0.13 1 bresn   p1_n   vcm}
        {sdacc_p 2.0  0.13 1 bdacp   p1_n   vcm}
        {sdaccn_p 2.0 0.13 1 bdacn   p1_n   vcm}
        {sdacs_p 4.0  0.13 1 bdacp   p1_n   bdacn}
        {sdhi    2.0  0.13 1 refhi   p2_n   vrefp}
        {sdpp    2.0  0.13 1 bdacp   d_hi_n refhi}
        {sdnp    2.0  0.13 1 bdacn   d_lo_n refhi}
        {idhp    1.0  0.13 1 d_hi_n  d_hi   vdd}
        {idlp    1.0  0.13 1 d_lo_n  d_lo   vdd}
        {fn1     1.0  0.13 1 fn1     det_bit vdd}
        {fn2     1.0  0.13 1 sum_n   wrst   fn1}
        {fi1     1.0  0.13 1 sum     sum_n  vdd}
        {fm1p    1.0  0.13 1 sum     pn_n   pol}
        {fm2p    1.0  0.13 1 sum_n   pn     pol}
        {fi3     1.0  0.13 1 pol_n   pol    vdd}
        {fa1     1.0  0.13 1 fadrv   pol    vrefp}
        {fb1     1.0  0.13 1 fbdrv   pol_n  vrefp}
        {fta_p   1.0  0.13 1 fadrv   p1_n   fa}
        {ftb_p   1.0  0.13 1 fbdrv   p1_n   fb}
        {fpap    1.0  0.13 1 fa      p2_n   tp}
        {fpbp    1.0  0.13 1 fb      p2_n   tn}
    }}
    {nmos {
        {so1n    2.0  0.13 1 ao1     p2     ao1b}
        {so2n    2.0  0.13 1 ao2     p2     ao2b}
        {sy1n    2.0  0.13 1 ao1b    pn     y1}
        {sy3n    2.0  0.13 1 ao1b    pn_n   y2}
        {sy4n    2.0  0.13 1 ao2b    pn_n   y1}
        {sy2n    2.0  0.13 1 ao2b    pn     y2}
        {sry     1.0  0.13 1 y1      wrst   y2}
        {srx1    0.5  0.13 1 vcm     wrst   x1}
        {srx2    0.5  0.13 1 x2      wrst   vcm}
        {sx1     2.0  0.13 1 w1      p2     x1}
        {sx2     2.0  0.13 1 w2      p2     x2}
        {sw1     4.0  0.13 1 ai1     pn     w1}
        {sw3     4.0  0.13 1 ai1     pn_n   w2}
        {sw4     4.0  0.13 1 ai2     pn_n   w1}
        {sw2     4.0  0.13 1 ai2     pn     w2}
        {sp2p    4.0  0.13 1 tp      p2     ai1}
        {sp2n    4.0  0.13 1 tn      p2     ai2}
        {ipn_n   0.5  0.13 1 pn_n    pn     vss}
        {sinsn   4.0  0.13 2 binp    p2     binn}
        {relp    5.0  0.13 2 tp      rel    vcm}
        {reln    5.0  0.13 2 tn      rel    vcm}
        {sresp_n 2.0  0.13 1 voutp   p2     bresp}
        {sress_n 2.0  0.13 1 bresp   p1     bresn}
        {sresn_n 2.0  0.13 1 voutn   p2     bresn}
        {sresc_n 1.0  0.13 1 bresp   p1     vcm}
        {srescn_n 1.0 0.13 1 bresn   p1     vcm}
        {sdacc_n 1.0  0.13 1 bdacp   p1     vcm}
        {sdaccn_n 1.0 0.13 1 bdacn   p1     vcm}
        {sdacs_n 2.0  0.13 1 bdacp   p1     bdacn}
        {sdlo    1.0  0.13 1 reflo   p2     vrefn}
        {sdpn    1.0  0.13 1 bdacp   d_lo   reflo}
        {sdnn    1.0  0.13 1 bdacn   d_hi   reflo}
        {idhn    0.5  0.13 1 d_hi_n  d_hi   vss}
        {idln    0.5  0.13 1 d_lo_n  d_lo   vss}
        {fn3     0.5  0.13 1 sum_n   det_bit vss}
        {fn4     0.5  0.13 1 sum_n   wrst   vss}
        {fi2     0.5  0.13 1 sum     sum_n  vss}
        {fm1     0.5  0.13 1 sum     pn     pol}
        {fm2     0.5  0.13 1 sum_n   pn_n   pol}
        {fi4     0.5  0.13 1 pol_n   pol    vss}
        {fa2     0.5  0.13 1 fadrv   pol    vrefn}
        {fb2     0.5  0.13 1 fbdrv   pol_n  vrefn}
        {fta_n   0.5  0.13 1 fadrv   p1     fa}
        {ftb_n   0.5  0.13 1 fbdrv   p1     fb}
        {fpa     0.5  0.13 1 fa      p2     tp}
        {fpb     0.5  0.13 1 fb      p2     tn}
    }}
}]

# Capacitor array, rows from the bottom up, {name w top bottom}. Opposite
# units are point-symmetric about the centre, each two-unit input group
# shares the centre, and a ring of dummies (plates joined, on vss) surrounds
# them. "D" stands for a dummy. The 9 fF feedback capacitor takes the corner
# above its switches: every femtofarad on its plates adds to the feedback
# step, and a difference between them makes the two signs of the step unequal.
set unit 14.1
set cap_units [dict create \
    cin1p [list $unit tp binp]  cin2p [list $unit tp binp] \
    cresp [list $unit tp bresp] cdacp [list $unit tp bdacp] \
    cin1n [list $unit tn binn]  cin2n [list $unit tn binn] \
    cresn [list $unit tn bresn] cdacn [list $unit tn bdacn] \
    ci1 [list $unit x1 y1] ci2 [list $unit x2 y2] cf {2.4 fa fb}]
set cap_plan {
    {D D     D     D     D     cf}
    {D cin1p cresp cdacn cin1n D}
    {D D     ci1   ci2   D     D}
    {D cin2n cdacp cresn cin2p D}
    {D D     D     D     D     D}
}
set cap_rows {}
set dummy_count 0
foreach plan_row $cap_plan {
    set row {}
    foreach name $plan_row {
        if {$name eq "D"} {
            lappend row [list dummy[incr dummy_count] $unit vss vss]
        } else {
            lappend row [concat $name [dict get $cap_units $name]]
        }
    }
    lappend cap_rows $row
}

# Channels and risers
# A channel runs below each row of devices or capacitors. Every net that
# meets it gets a Metal3 track spanning its terminals, and nets whose spans
# do not overlap share a track. A net that meets more than one channel also
# gets a Metal4 riser in a column slot, which its tracks reach.
set drawing 0
set track_count [dict create]
set channel_bottom [dict create]

proc channel_top {c bottom} {
    dict set ::channel_bottom $c $bottom
    set n 0
    if {[dict exists $::track_count $c]} {set n [dict get $::track_count $c]}
    expr {$bottom + 0.4 + $n * $::track_pitch}
}

proc track_y {c net} {
    expr {[dict get $::channel_bottom $c] + 0.4 + [dict get $::track_index $c $net] * $::track_pitch}
}

proc place_all {} {
    set ::terminals {}
    set ::blocked {}
    set y 0.0
    set r 0
    foreach row $::mos_rows {
        lassign $row type devices
        set base [expr {[channel_top $r $y] + 1.9}]
        place_row $r $type $devices 0.0 $base
        set y [expr {$base + [row_height $devices] + 1.5}]
        incr r
    }
    set previous_cy {}
    foreach row $::cap_rows {
        set bottom [expr {$previous_cy eq {} ? $y : $previous_cy + 8.2}]
        set cy [expr {[channel_top $r $bottom] + 9.65}]
        if {$previous_cy ne {} && $cy < $previous_cy + $::cap_pitch_y} {
            set cy [expr {$previous_cy + $::cap_pitch_y}]
        }
        set cx [expr {$::cap_pitch_x / 2.0}]
        foreach c $row {
            lassign $c name w top_net bottom_net
            cap $name $w $top_net $bottom_net $cx $cy $r
            set cx [expr {$cx + $::cap_pitch_x}]
        }
        set previous_cy $cy
        incr r
    }
}

# Plan: terminal x positions follow from the tables alone
place_all
set extent [dict create]
set channels_of [dict create]
foreach t $terminals {
    lassign $t net c kind x
    dict lappend extent "$c $net" $x
    if {![dict exists $channels_of $net] || $c ni [dict get $channels_of $net]} {
        dict lappend channels_of $net $c
    }
}
foreach p $ports {
    if {![dict exists $channels_of $p]} {
        dict set channels_of $p 0
        dict set extent "0 $p" -1.0
    }
}

# vss meets every channel, for the shields
for {set c 0} {$c < [llength $mos_rows] + [llength $cap_rows]} {incr c} {
    if {$c ni [dict get $channels_of vss]} {
        dict lappend channels_of vss $c
        dict set extent "$c vss" {}
    }
}

# Quiet nets carry the integrator's charge after the PN swap, the feedback
# capacitor's plates and the summing nodes. A few femtofarads from a residue
# or a decision line onto one of them gave the extracted detector an offset
# of many feedback steps, so each gets a track of its own with an empty track
# above it, and a riser with its neighbouring slots left empty. Where their
# risers climb into the capacitor array they take only the middle slots of a
# column, which pass between the plates rather than under them, and each
# capacitor row's channel runs in the gap above the row below it for the
# same reason. The comparator's nodes, its clock, its decision lines and the
# amplifier's outputs are quiet too.
set quiet {tp tn ai1 ai2 w1 w2 x1 x2 y1 y2 ao1b ao2b fa fb
    cmp_p cmp_q cmp_x cmp_y cmp_a cmp_b det_bit det_n ao1 ao2 dlat}

# Shielded nets also get vss on the empty tracks on both sides and in the
# slots beside their riser, which therefore keeps off the edge of a column.
# The comparator decides while the integrator's outputs float, and an empty
# track still left it tens of millivolts off zero. The feedback plates and
# summing nodes stay unshielded, since vss on them adds to the feedback step
# and the summing-node load.
set shielded {y1 y2 x1 x2 ao1b ao2b cmp_p cmp_q cmp_x cmp_y cmp_a cmp_b det_bit det_n dlat}

# The shorter track of a balanced pair is drawn as long as its partner
set balanced {{y1 y2} {x1 x2} {fa fb} {ao1 ao2} {ao1b ao2b}}

# Risers take the free slot nearest the middle of their terminals
set slots {}
set i 0
foreach c $columns {
    set used {}
    foreach b $blocked {
        lassign $b column row
        if {$column == $i} {lappend used [list $row $row]}
    }
    foreach o $column_slots {lappend slots [list [expr {$c + $o}] $used [expr {abs($o) < 0.5}]]}
    incr i
}
# A slot that is never free keeps the last column from neighbouring the spare slots
lappend slots [list 1e9 {{0 99}} 0]
for {set i 0} {$i < 60} {incr i} {lappend slots [list [expr {-2.5 - $i * $track_pitch}] {} 1]}

set riser_x [dict create]
set shields {}
foreach o $column_slots {
    foreach c [list [lindex $columns 0] $comparator_column] {
        set i [lsearch -exact -real -index 0 $slots [expr {$c + $o}]]
        lset slots $i 1 [concat [lindex $slots $i 1] [list $comparator_channels]]
    }
}
proc channel_range {n} {
    set cs [dict get $::channels_of $n]
    list [tcl::mathfunc::min {*}$cs] [tcl::mathfunc::max {*}$cs]
}
foreach r $comparator_risers {
    lassign $r left right o
    set left_x [expr {[lindex $columns 0] + $o}]
    set right_x [expr {$comparator_column - $o}]
    foreach n [list $left $right] x [list $left_x $right_x] line {det_n det_bit} {
        set reach [channel_range [expr {$n eq "vss" ? $line : $n}]]
        if {$n eq "vss"} {
            lappend shields [list $x {*}$reach]
        } else {
            dict set riser_x $n $x
        }
        set i [lsearch -exact -real -index 0 $slots $x]
        lset slots $i 1 [concat [lindex $slots $i 1] [list $reach]]
    }
}

foreach n [lsort [dict keys $channels_of]] {
    set cs [dict get $channels_of $n]
    if {[llength $cs] < 2 || [dict exists $riser_x $n]} {continue}
    set c1 [tcl::mathfunc::min {*}$cs]
    set c2 [tcl::mathfunc::max {*}$cs]
    set xs {}
    foreach c $cs {set xs [concat $xs [dict get $extent "$c $n"]]}
    set middle [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
    set reach [expr {$n in $quiet ? 1 : 0}]
    set best -1
    for {set i $reach} {$i < [llength $slots] - $reach} {incr i} {
        lassign [lindex $slots $i] x used clear
        set free [expr {$clear || !$reach || $c2 <= [llength $mos_rows]}]
        if {$n in $shielded} {
            foreach j [list [expr {$i - 1}] [expr {$i + 1}]] {
                if {abs([lindex $slots $j 0] - $x) > 0.7} {set free 0}
            }
        }
        for {set j [expr {$i - $reach}]} {$j <= $i + $reach} {incr j} {
            foreach span [lindex $slots $j 1] {
                if {$c1 <= [lindex $span 1] && $c2 >= [lindex $span 0]} {set free 0}
            }
        }
        if {$free && ($best < 0 || abs($x - $middle) < abs([lindex $slots $best 0] - $middle))} {
            set best $i
        }
    }
    for {set j [expr {$best - $reach}]} {$j <= $best + $reach} {incr j} {
        lset slots $j 1 [concat [lindex $slots $j 1] [list [list $c1 $c2]]]
        if {$j != $best && $n in $shielded && [lindex $slots $j 0] < 1e9} {
            lappend shields [list [lindex $slots $j 0] $c1 $c2]
        }
    }
    dict set riser_x $n [lindex $slots $best 0]
}

foreach s $shields {
    lassign $s x c1 c2
    for {set c $c1} {$c <= $c2} {incr c} {dict lappend extent "$c vss" $x}
}

# Tracks, packed from the left
set span [dict create]
dict for {key xs} $extent {
    lassign $key c n
    if {[dict exists $riser_x $n]} {lappend xs [dict get $riser_x $n]}
    set x1 [tcl::mathfunc::min {*}$xs]
    set x2 [tcl::mathfunc::max {*}$xs]
    if {$x2 - $x1 < 0.6} {set x2 [expr {$x1 + 0.6}]}
    dict lappend span $c [list $x1 $x2 $n]
}
dict for {c list} $span {
    foreach pair $balanced {
        set i [lsearch -index 2 $list [lindex $pair 0]]
        set j [lsearch -index 2 $list [lindex $pair 1]]
        if {$i < 0 || $j < 0} {continue}
        lassign [lindex $list $i] a1 a2
        lassign [lindex $list $j] b1 b2
        if {$a2 - $a1 > $b2 - $b1} {lassign [list $i $j] j i}
        lassign [lindex $list $i] x1 x2 n
        set grow [expr {abs(($a2 - $a1) - ($b2 - $b1))}]
        if {[dict get $riser_x $n] > ($x1 + $x2) / 2.0} {
            set x1 [expr {$x1 - $grow}]
        } else {
            set x2 [expr {$x2 + $grow}]
        }
        lset list $i [list $x1 $x2 $n]
    }
    dict set span $c $list
}
set track_index [dict create]
dict for {c list} $span {
    set ends {}
    foreach item $list {
        if {[lindex $item 2] in $shielded} {set ends {1e9}}
    }
    foreach item [lsort -index 2 $list] {
        lassign $item x1 x2 n
        if {$n in $quiet} {
            dict set track_index $c $n [llength $ends]
            lappend ends 1e9 1e9
        }
    }
    set first [llength $ends]
    foreach item [lsort -real -index 0 $list] {
        lassign $item x1 x2 n
        if {$n in $quiet} {continue}
        set t $first
        while {$t < [llength $ends] && [lindex $ends $t] > $x1 - 1.0} {incr t}
        if {$t == [llength $ends]} {lappend ends $x2} else {lset ends $t $x2}
        dict set track_index $c $n $t
    }
    dict set track_count $c [llength $ends]
}

# Drawing
set drawing 1
place_all

foreach t $terminals {
    lassign $t net c kind x ty
    set yt [track_y $c $net]
    if {$kind eq "up"} {
        vwire m2 $x $ty $yt
        square via2 $x $yt $wire
    } else {
        vwire m4 $x $ty $yt
        square via3 $x $yt $wire
    }
}

set track_x1 [dict create]
dict for {c list} $span {
    foreach item $list {
        lassign $item x1 x2 n
        set yt [track_y $c $n]
        hwire m3 $yt $x1 $x2
        if {[dict exists $riser_x $n]} {square via3 [dict get $riser_x $n] $yt $wire}
        dict set track_x1 $n [list $x1 $yt]
    }
}

# Shields
set ground [dict get $riser_x vss]
dict for {c list} $span {
    set quiet_spans {}
    foreach item $list {
        lassign $item x1 x2 n
        if {$n in $shielded} {dict set quiet_spans [dict get $track_index $c $n] [list $x1 $x2]}
    }
    set sides [dict create]
    dict for {t xs} $quiet_spans {
        foreach u [list [expr {$t - 1}] [expr {$t + 1}]] {
            if {$u < 0} {continue}
            lassign $xs x1 x2
            if {[dict exists $sides $u]} {
                lassign [dict get $sides $u] a b
                set x1 [expr {min($x1, $a)}]
                set x2 [expr {max($x2, $b)}]
            }
            dict set sides $u [list $x1 $x2]
        }
    }
    dict for {u xs} $sides {
        lassign $xs x1 x2
        set yt [expr {[dict get $channel_bottom $c] + 0.4 + $u * $track_pitch}]
        hwire m3 $yt [expr {min($x1 - 0.6, $ground)}] [expr {max($x2 + 0.6, $ground)}]
        square via3 $ground $yt $wire
        vwire m4 $ground $yt [track_y $c vss]
    }
}
foreach s $shields {
    lassign $s x c1 c2
    vwire m4 $x [track_y $c1 vss] [track_y $c2 vss]
    for {set c $c1} {$c <= $c2} {incr c} {square via3 $x [track_y $c vss] $wire}
}

dict for {n x} $riser_x {
    set ys {}
    foreach c [dict get $channels_of $n] {lappend ys [track_y $c $n]}
    vwire m4 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
}

# Port labels, on the riser or else at the left end of the track
foreach p $ports {
    if {[dict exists $riser_x $p]} {
        set x [dict get $riser_x $p]
        set ys {}
        foreach c [dict get $channels_of $p] {lappend ys [track_y $c $p]}
        set y [lindex [lsort -real $ys] 0]
        set layer metal4
    } else {
        lassign [dict get $track_x1 $p] x y
        set layer metal3
    }
    box [snap [expr {$x - 0.13}]]um [snap [expr {$y - 0.13}]]um [snap [expr {$x + 0.13}]]um [snap [expr {$y + 0.13}]]um
    label $p c $layer
    select area label
    port make
    select clear
}

# Output
select top cell
box values 0 0 0 0
writeall force
gds write titrim_detector.gds
puts "bbox [box values]"
quit -noprompt
