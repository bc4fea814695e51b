# SRAM array layout

set out [file normalize [file join [file dirname [info script]] .. build layout]]
file mkdir $out
cd $out

# Delete old cells first, because load reads a stale .mag from disk
file delete {*}[glob -nocomplain *.mag]

units microns
snap internal
drc off

# Paint one rectangle in um
proc area {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Paint a patch under each label, because Magic moves a label that has no metal
# of its own cell under it to space
proc port_label {name layer x y} {
    area $layer [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make
}

# Draw a via1 with 0.05 um of Metal1 and Metal2 at its ends (V1.c1, M2.c1)
proc via1 {x y {dir v}} {
    if {$dir eq "v"} {
        area metal1 [expr {$x-0.105}] [expr {$y-0.15}] [expr {$x+0.105}] [expr {$y+0.15}]
    } else {
        area metal1 [expr {$x-0.15}] [expr {$y-0.105}] [expr {$x+0.15}] [expr {$y+0.105}]
    }
    area metal2 [expr {$x-0.1}] [expr {$y-0.15}] [expr {$x+0.1}] [expr {$y+0.15}]
    area via1 [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
}

proc via2 {x y} {
    area metal2 [expr {$x-0.105}] [expr {$y-0.15}] [expr {$x+0.105}] [expr {$y+0.15}]
    area metal3 [expr {$x-0.15}] [expr {$y-0.1}] [expr {$x+0.15}] [expr {$y+0.1}]
    area via2 [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
}

proc via3 {x y} {
    area metal3 [expr {$x-0.105}] [expr {$y-0.15}] [expr {$x+0.105}] [expr {$y+0.15}]
    area metal4 [expr {$x-0.1}] [expr {$y-0.15}] [expr {$x+0.1}] [expr {$y+0.15}]
    area via3 [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
}

# Stack via2 and via3, and via1 unless told not to, with Metal2 and Metal3
# pads of the minimum area (M2.d, M3.d) stretched along y
proc via_stack {x y {first 1}} {
    if {$first} {via1 $x $y v}
    via2 $x $y
    via3 $x $y
    area metal2 [expr {$x-0.1}] [expr {$y-0.36}] [expr {$x+0.1}] [expr {$y+0.36}]
    area metal3 [expr {$x-0.15}] [expr {$y-0.24}] [expr {$x+0.15}] [expr {$y+0.24}]
}

# Draw a poly contact, with its Metal1 along x (h), along y (v) or mostly below it (d)
proc poly_contact {x y {dir h}} {
    area poly [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}]
    switch $dir {
        h {area metal1 [expr {$x-0.13}] [expr {$y-0.08}] [expr {$x+0.13}] [expr {$y+0.08}]}
        v {area metal1 [expr {$x-0.08}] [expr {$y-0.13}] [expr {$x+0.08}] [expr {$y+0.13}]}
        d {area metal1 [expr {$x-0.08}] [expr {$y-0.13}] [expr {$x+0.08}] [expr {$y+0.10}]}
    }
    area pc [expr {$x-0.08}] [expr {$y-0.08}] [expr {$x+0.08}] [expr {$y+0.08}]
}

proc hwire {layer x1 x2 y half} {
    area $layer $x1 [expr {$y-$half}] $x2 [expr {$y+$half}]
}

proc vwire {layer x y1 y2 half} {
    area $layer [expr {$x-$half}] $y1 [expr {$x+$half}] $y2
}

# Draw device cells with the kit generators
# The generator contacts both ends of every device. Where two devices share an
# uncontacted node, that end is erased here and the node is painted in the cell.
set common {doports 0 viasrc 0 viadrn 0 viagate 0 topc 0 botc 0 guard 0}
set nmos [dict merge [sg13g2::sg13_lv_nmos_defaults] $common]
set pmos [dict merge [sg13g2::sg13_lv_pmos_defaults] $common]
foreach {cell type w l open} {
    dev_n030    n 0.30 0.13 {}
    dev_n030_r  n 0.30 0.13 r
    dev_n030_l  n 0.30 0.13 l
    dev_n015_r  n 0.15 0.13 r
    dev_n015_l  n 0.15 0.13 l
    dev_p030_r  p 0.15 0.30 r
    dev_p030_l  p 0.15 0.30 l
    dev_p013_r  p 0.15 0.13 r
    dev_p013_l  p 0.15 0.13 l
    dev_p013_lr p 0.15 0.13 lr
} {
    load $cell -silent
    box values 0 0 0 0
    if {$type eq "n"} {
        sg13g2::sg13_lv_nmos_draw [dict merge $nmos [list w $w l $l]]
    } else {
        sg13g2::sg13_lv_pmos_draw [dict merge $pmos [list w $w l $l]]
    }
    set half [expr {$l/2}]
    if {[string match *r* $open]} {
        box values ${half}um -1um 1um 1um
        erase
    }
    if {[string match *l* $open]} {
        box values -1um -1um -${half}um 1um
        erase
    }
    save $cell
}

proc place {cell x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0
}

# Set gate columns, rows and tracks
# Rows from the VSS rail up: read stack B, storage and access row A, pmos row P.
# The rails sit on the cell edges, so a mirrored row shares them. The cell
# pitch is 3.305 x 3.39 um.
# Columns: c1 carries QB (MR1, MNL, MPL), c2 WLA (MAL, MP1), c3 WLB (MAR, MP3)
# and c4 Q (MNR, MPR).
set c1 0.645                 ;# RBL contact 0.18 of Metal1 from the VSS drop on the edge
set c2 [expr {$c1+0.54}]     ;# MNL and MAL meet on one Q contact
set c3 [expr {$c2+0.62}]     ;# X bar between the gate contacts, MP2 0.18 from both gates
set c4 [expr {$c3+0.875}]    ;# MR2 gate contact 0.18 from the c3 contact and from c4
set width [expr {$c4+0.625}] ;# QB contact of row P 0.105 from the edge
set y_b 0.55                 ;# MR1 and MR2 stand over gaps in the substrate tie
set y_gate 0.92              ;# gate contacts 0.14 from rows B and A (Cnt.e)
set y_a 1.29
set y_qb 1.66                ;# QB track 0.185 over the Q via of row A
set y_q 2.03                 ;# Q via 0.185 over the QB track
set y_p 2.42                 ;# row P contacts 0.2 over the Q via
set y_bar [expr {$y_p+0.475}]  ;# MP2 gate ends 0.07 over the VDDA contact of row P
set height [expr {$y_p+0.97}]  ;# MP2 gate contact 0.07 under the well tie
set x_mid [expr {($c2+$c3)/2}]
set x_mp2 [expr {$c3+0.34}]  ;# MP2 0.21 from the c3 gate, beside the VR leg
set x_mr2 [expr {$c3+0.48}]
set x_wlp [expr {$c4}]       ;# MP2 gate contact over MPR, 0.07 from the VR leg
set y_wlp [expr {$y_p+0.60}]
set x_rbl [expr {$c1-0.255}]
set x_wla [expr {$c2+0.125}]
set x_wlb [expr {$c3-0.07}]
set x_wl $x_mr2
set x_vvss [expr {$x_mr2+0.435}]
set y_wl $y_p                 ;# WL line over row P, clear of the via stacks and of the mirrored row's WL
set y_vvss 0.255             ;# VVSS via2 0.21 of Metal2 from the mirrored row's

# Draw what the bit cell and the replica share
proc draw_core {} {
    global c1 c2 c3 c4 width height y_b y_a y_p y_gate y_qb y_q y_bar x_mid x_mp2 x_mr2 x_wlp y_wlp x_rbl y_wl y_vvss

    # Place row B: RBL | MR1 | X | MR2 | VVSS
    place dev_n030_r $c1 $y_b
    place dev_n030_l $x_mr2 $y_b
    area ndiff [expr {$c1+0.065}] [expr {$y_b-0.15}] [expr {$x_mr2-0.065}] [expr {$y_b+0.15}]

    # Place row A: VSS | MNL | Q | MAL | X | MAR | QB | MNR | VSS
    place dev_n030 $c1 $y_a
    place dev_n015_r $c2 $y_a
    place dev_n015_l $c3 $y_a
    place dev_n030_l $c4 $y_a
    area ndiff [expr {$c2+0.065}] [expr {$y_a-0.075}] [expr {$c3-0.065}] [expr {$y_a+0.075}]
    area ndiff [expr {$c3+0.285}] [expr {$y_a-0.15}] [expr {$c4-0.065}] [expr {$y_a+0.15}]

    # Join X of row A to X of row B with a bar, so X has no contact at all
    area ndiff [expr {$x_mid-0.075}] [expr {$y_b+0.1}] [expr {$x_mid+0.075}] [expr {$y_a-0.05}]

    # Place row P: Q | MPL | VL | MP1 | VDDA | MP3 | VR | MPR | QB
    place dev_p030_r $c1 $y_p
    place dev_p013_l $c2 $y_p
    place dev_p013_r $c3 $y_p
    place dev_p030_l $c4 $y_p
    set vl1 [expr {$c1+0.15}]
    set vl2 [expr {$c2-0.065}]
    set vr1 [expr {$c3+0.065}]
    set vr2 [expr {$c4-0.15}]
    area pdiff $vl1 [expr {$y_p-0.075}] $vl2 [expr {$y_p+0.075}]
    area pdiff $vr1 [expr {$y_p-0.075}] $vr2 [expr {$y_p+0.075}]

    # Close VL and VR through MP2 on a bar above row P, so neither has a contact
    set xl [expr {($vl1+$vl2)/2}]
    set xr [expr {$vr2-0.145}]
    set bar1 [expr {$y_bar-0.075}]
    set bar2 [expr {$y_bar+0.075}]
    area pdiff [expr {$xl-0.075}] $y_p [expr {$xl+0.075}] $bar2
    area pdiff [expr {$xr-0.075}] $y_p [expr {$xr+0.075}] $bar2
    area pdiff [expr {$xl-0.075}] $bar1 [expr {$xr+0.075}] $bar2
    place dev_p013_lr $x_mp2 $y_bar

    # Take the MP2 gate over the VR leg to its contact
    area poly [expr {$x_mp2-0.065}] [expr {$y_p+0.22}] [expr {$x_mp2+0.065}] [expr {$y_wlp+0.15}]
    area poly $x_mp2 [expr {$y_wlp+0.02}] $x_wlp [expr {$y_wlp+0.15}]
    poly_contact $x_wlp $y_wlp
    area metal1 [expr {$x_wlp-0.36}] [expr {$y_wlp-0.105}] [expr {$x_wlp+0.13}] [expr {$y_wlp+0.105}]

    # Draw wells, taps and rails
    # The taps leave gaps under MR1, MR2 and MP2, which sit closer to the
    # rails than the implant spacing to a gate allows (pSD.i, pSD.j).
    area nwell -0.40 [expr {$y_p-0.46}] [expr {$width+0.40}] [expr {$height+0.39}]
    area metal1 -0.08 -0.08 [expr {$width+0.08}] 0.08
    area metal1 -0.08 [expr {$height-0.08}] [expr {$width+0.08}] [expr {$height+0.08}]
    set x1 [expr {$c1+0.40}]
    set x2 [expr {$x_mr2-0.40}]
    area psd $x1 -0.15 $x2 0.15
    for {set t [expr {$x1+0.17}]} {$t <= $x2-0.17} {set t [expr {$t+0.5}]} {
        area psc [expr {$t-0.08}] -0.08 [expr {$t+0.08}] 0.08
    }
    foreach {x1 x2} [list 0 [expr {$x_mp2-0.475}] [expr {$x_mp2+0.475}] $width] {
        area nsd $x1 [expr {$height-0.15}] $x2 [expr {$height+0.15}]
        for {set t [expr {$x1+0.17}]} {$t <= $x2-0.175} {set t [expr {$t+0.5}]} {
            area nsc [expr {$t-0.08}] [expr {$height-0.08}] [expr {$t+0.08}] [expr {$height+0.08}]
        }
    }

    # Join gate columns: c1 from MR1 to MPL, c4 from MNR to MPR, c2 and c3 from their contacts to P
    vwire poly $c1 [expr {$y_b+0.3}] [expr {$y_p-0.2}] 0.065
    vwire poly $c4 [expr {$y_a+0.3}] [expr {$y_p-0.2}] 0.065
    foreach c [list $c2 $c3] {
        vwire poly $c $y_gate [expr {$y_p-0.2}] 0.065
    }
    vwire poly $x_mr2 [expr {$y_b+0.3}] $y_gate 0.065

    # Contact gates below row A
    poly_contact $c2 $y_gate d
    poly_contact $c3 $y_gate
    poly_contact $x_mr2 $y_gate
    area metal1 [expr {$x_mr2-0.15}] [expr {$y_gate-0.105}] [expr {$x_mr2+0.28}] [expr {$y_gate+0.105}]

    # Give the lone contacts of RBL and Q enough Metal1 (M1.d)
    area metal1 [expr {$x_rbl-0.13}] [expr {$y_b-0.15}] [expr {$x_rbl+0.13}] [expr {$y_b+0.2}]
    area metal1 [expr {$c1+0.055}] [expr {$y_gate-0.08}] [expr {$c1+0.215}] $y_a

    # Drop the VSS ends of row A to the rail down the cell edges, which the
    # next cell shares
    hwire metal1 0 [expr {$c1-0.255}] $y_a 0.105
    hwire metal1 [expr {$c4+0.13}] $width $y_a 0.105
    vwire metal1 0 -0.08 [expr {$y_a+0.105}] 0.08
    vwire metal1 $width -0.08 [expr {$y_a+0.105}] 0.08

    # Route QB on the lower track: row A, row P and the c1 gate
    poly_contact $c1 $y_qb
    hwire metal1 $c1 [expr {$c4+0.48}] $y_qb 0.08
    set xqb [expr {$c3+0.285}]
    vwire metal1 $xqb $y_a $y_qb 0.08
    vwire metal1 [expr {$c4+0.40}] [expr {$y_qb-0.08}] $y_p 0.08

    # Route Q on the upper track: row P, the c4 gate, and row A over Metal2
    poly_contact $c4 $y_q
    hwire metal1 [expr {$c1-0.45}] $c4 $y_q 0.08
    vwire metal1 [expr {$c1-0.37}] [expr {$y_q-0.08}] $y_p 0.08
    set xq [expr {$c1+0.215}]
    via1 $xq $y_a h
    via1 $xq $y_q h
    vwire metal2 $xq $y_a $y_q 0.1

    # Take VDDA from row P straight up over the bar
    vwire metal1 $x_mid $y_p $height 0.08

    # Draw row lines, which pass over the replica without contact
    hwire metal3 0 $width $y_vvss 0.1
    hwire metal3 0 $width $y_wl 0.1
}

# Number the ports, flatten the cell and run Magic's DRC on it
proc finish {work cell ports} {
    set order 1
    foreach name $ports {
        port $name index $order
        incr order
    }
    save $work

    flatten $cell
    load $cell
    select top cell
    drc check
    drc catchup
    puts "$cell: Magic DRC errors [drc list count total]"
    foreach {why boxes} [drc listall why] {puts "  $why: [lrange $boxes 0 1]"}
    save $cell
}

# Draw the bit cell
load bitcell_work -silent
draw_core

# Connect WLA on Metal2 and WLB on Metal4 to their gate contacts
# The column lines sit on different layers, because side by side on Metal2
# they coupled 13 fF.
via1 $x_wla $y_gate v
via_stack $x_wlb $y_gate
area metal1 [expr {$c2-0.13}] [expr {$y_gate-0.30}] [expr {$x_wla+0.105}] [expr {$y_gate+0.08}]
area metal1 [expr {$c3-0.18}] [expr {$y_gate-0.30}] [expr {$c3+0.13}] [expr {$y_gate+0.08}]
vwire metal2 $x_wla 0 $height 0.1
vwire metal4 $x_wlb 0 $height 0.1

# Connect the MR2 and MP2 gates to one Metal2 line and to the WL row line
via1 $x_wl $y_gate h
via1 $x_wlp $y_wlp h
vwire metal2 $x_wl $y_gate $y_wlp 0.1
area metal2 [expr {$x_wl-0.1}] [expr {$y_wlp-0.15}] [expr {$x_wlp+0.1}] [expr {$y_wlp+0.15}]
via2 $x_wl $y_wl

# Connect the MR2 source to the VVSS row line
area metal1 [expr {$x_mr2+0.125}] [expr {$y_b-0.155}] [expr {$x_vvss+0.15}] [expr {$y_b+0.08}]
via1 $x_vvss [expr {$y_b-0.05}] h
via2 $x_vvss $y_vvss
area metal2 [expr {$x_vvss-0.105}] [expr {$y_vvss-0.15}] [expr {$x_vvss+0.105}] [expr {$y_b+0.35}]

# Connect the MR1 drain to RBL on Metal4
via1 $x_rbl $y_b v
via_stack $x_rbl $y_gate 0
vwire metal4 $x_rbl 0 $height 0.1

# Label ports
set mid [expr {$width/2}]
set half [expr {$height/2}]
port_label WL metal3 $mid $y_wl
port_label VVSS metal3 $mid $y_vvss
port_label WLA metal2 $x_wla $half
port_label WLB metal4 $x_wlb $half
port_label RBL metal4 $x_rbl $half
port_label VDDA metal1 0.5 $height
port_label VSS metal1 0.5 0
finish bitcell_work bitcell {WL VVSS WLA WLB RBL VDDA VSS}

# Draw the replica cells
# Both variants carry the RWL column line on the WL track. The active one
# takes the MR2 gate from it, and the idle one ties that gate to VSS.
# They also strap the rails of every row together, since the bit cells have
# no Metal2 track to spare.
foreach {variant active} {bitcell_replica 1 bitcell_replica_idle 0} {
    load ${variant}_work -silent
    draw_core

    # Strap Q to VSS and QB to VDDA
    hwire metal1 [expr {$c1-0.255}] [expr {$c1+0.255}] $y_a 0.08
    vwire metal1 [expr {$c4+0.40}] $y_p $height 0.08

    # Tie the WLA, WLB and MP2 gates to Q
    hwire metal1 [expr {$c1+0.055}] $c3 $y_gate 0.08
    vwire metal1 [expr {$x_wlp-0.10}] [expr {$y_q-0.08}] $y_wlp 0.08

    # Take the MR2 gate from RWL, or from the WLA and WLB gates when idle
    if {$active} {
        via1 $x_mr2 $y_gate h
    } else {
        hwire metal1 $c3 $x_mr2 $y_gate 0.08
    }
    vwire metal2 $x_wl 0 $height 0.1

    # Drop the MR2 source to the VSS rail
    hwire metal1 [expr {$x_mr2+0.255}] $x_vvss $y_b 0.08
    vwire metal1 $x_vvss 0 [expr {$y_b+0.08}] 0.08

    # Connect the MR1 drain to RBL
    via1 $x_rbl $y_b v
    via_stack $x_rbl $y_gate 0
    vwire metal4 $x_rbl 0 $height 0.1

    # Strap the VSS rails on the WLA track and the VDDA rails on the outer edge
    # of the array, away from RWL and RBL0
    via1 $x_wla 0 h
    vwire metal2 $x_wla 0 $height 0.1
    via1 -0.03 $height h
    vwire metal2 -0.03 0 $height 0.1

    # Label ports
    port_label RWL metal2 $x_wl [expr {$height/2}]
    port_label RBL metal4 $x_rbl [expr {$height/2}]
    port_label VDDA metal1 0.5 $height
    port_label VSS metal1 0.5 0
    finish ${variant}_work $variant {RWL RBL VDDA VSS}
}

# Place 16 rows of 16 bit cells and the replica column on the left
# The replica column sits beside the row decoder and the replica timer, so
# RWL and STOP stay short.
# Odd rows are flipped, so each rail is shared by two rows.
set rows 16
set columns 16
load sram_array -silent
for {set r 0} {$r < $rows} {incr r} {
    for {set c 0} {$c <= $columns} {incr c} {
        if {$c < $columns} {
            set cell bitcell
        } elseif {$r >= $rows - 2} {
            set cell bitcell_replica
        } else {
            set cell bitcell_replica_idle
        }
        set xc [expr {$c < $columns ? ($c+1)*$width : 0}]
        if {$r % 2 == 0} {
            box values ${xc}um [expr {$r*$height}]um ${xc}um [expr {$r*$height}]um
            getcell $cell child 0 0
        } else {
            box values ${xc}um [expr {($r+1)*$height}]um ${xc}um [expr {($r+1)*$height}]um
            getcell $cell v child 0 0
        }
    }
}

proc row_y {r y} {
    global height
    if {$r % 2 == 0} {return [expr {$r*$height + $y}]}
    return [expr {($r+1)*$height - $y}]
}

# Label ports in the top cell
set ports {}
for {set r 0} {$r < $rows} {incr r} {
    port_label WL$r metal3 $mid [row_y $r $y_wl]
    lappend ports WL$r
}
for {set r 0} {$r < $rows} {incr r} {
    port_label VVSS$r metal3 $mid [row_y $r $y_vvss]
    lappend ports VVSS$r
}
foreach {name layer xl} [list WLA metal2 $x_wla WLB metal4 $x_wlb RBL metal4 $x_rbl] {
    for {set c 0} {$c < $columns} {incr c} {
        port_label $name$c $layer [expr {($c+1)*$width + $xl}] $half
        lappend ports $name$c
    }
}
port_label RWL metal2 $x_wl $half
port_label RBL_REP metal4 $x_rbl $half
port_label VDDA metal1 0.5 $height
port_label VSS metal1 0.5 0
lappend ports RWL RBL_REP VDDA VSS
set order 1
foreach name $ports {
    port $name index $order
    incr order
}
save sram_array
puts [format "sram_array: %.3f um x %.3f um" [expr {($columns+1)*$width}] [expr {$rows*$height}]]

# Write GDS
foreach cell {bitcell bitcell_replica sram_array} {
    load $cell
    gds write $cell.gds
    puts "$cell: wrote $out/$cell.gds"
}
quit -noprompt
