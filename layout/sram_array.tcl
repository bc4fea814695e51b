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

proc poly_contact {x y} {
    area poly [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}]
    area metal1 [expr {$x-0.13}] [expr {$y-0.08}] [expr {$x+0.13}] [expr {$y+0.08}]
    area pc [expr {$x-0.08}] [expr {$y-0.08}] [expr {$x+0.08}] [expr {$y+0.08}]
}

proc hwire {layer x1 x2 y half} {
    area $layer $x1 [expr {$y-$half}] $x2 [expr {$y+$half}]
}

proc vwire {layer x y1 y2 half} {
    area $layer [expr {$x-$half}] $y1 [expr {$x+$half}] $y2
}

# Draw device cells with the kit generators
# Leave the gate contacts off, because each gate column is wired by hand.
set common {doports 0 viasrc 0 viadrn 0 viagate 0 topc 0 botc 0 guard 0}
set nmos [dict merge [sg13g2::sg13_lv_nmos_defaults] $common]
set pmos [dict merge [sg13g2::sg13_lv_pmos_defaults] $common]
foreach {cell type w l} {
    dev_n015 n 0.15 0.13
    dev_n030 n 0.30 0.13
    dev_p013 p 0.15 0.13
    dev_p030 p 0.15 0.30
} {
    load $cell -silent
    box values 0 0 0 0
    if {$type eq "n"} {
        sg13g2::sg13_lv_nmos_draw [dict merge $nmos [list w $w l $l]]
    } else {
        sg13g2::sg13_lv_pmos_draw [dict merge $pmos [list w $w l $l]]
    }
    save $cell
}

# Set cell pitch and tracks
# The rails sit on the cell edges, so a mirrored row shares them.
set width 7.65
set height 3.45
set pitch 1.25
set x0 0.70
for {set c 1} {$c <= 6} {incr c} {
    set x($c) [expr {$x0 + ($c-1)*$pitch}]
}
set y_n 0.85
set y_x 0.42
set y_q 1.30
set y_qb 1.70
set y_g 2.12
set y_v 2.52
set y_p 2.89
set y_vvss 0.30
set x_vss 0.40
set x_vdda 7.20

# Set source and drain contact offsets per device
array set sd {dev_n015 0.285 dev_n030 0.255 dev_p013 0.285 dev_p030 0.37}

proc place {cell x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0
}

proc gate_via {x y} {
    poly_contact $x $y
    area metal1 [expr {$x-0.23}] [expr {$y-0.105}] [expr {$x+0.23}] [expr {$y+0.105}]
    area metal2 [expr {$x-0.1}] [expr {$y-0.15}] [expr {$x+0.1}] [expr {$y+0.15}]
    area via1 [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
}

# Draw what the bit cell and the replica share
# The nmos row is MNL MAL MR2 MR1 MAR MNR and the pmos row MPL MP1 MP2 - MP3 MPR,
# so each pair in a column shares its gate poly.
proc draw_core {} {
    global x y_n y_x y_q y_qb y_g y_v y_p y_vvss width height sd nl nr pl pr x_vss x_vdda
    set nrow {dev_n030 dev_n015 dev_n030 dev_n030 dev_n015 dev_n030}
    set prow {dev_p030 dev_p013 dev_p013 {} dev_p013 dev_p030}
    for {set c 1} {$c <= 6} {incr c} {
        set n [lindex $nrow [expr {$c-1}]]
        set p [lindex $prow [expr {$c-1}]]
        place $n $x($c) $y_n
        set nl($c) [expr {$x($c) - $sd($n)}]
        set nr($c) [expr {$x($c) + $sd($n)}]
        if {$p ne ""} {
            place $p $x($c) $y_p
            set pl($c) [expr {$x($c) - $sd($p)}]
            set pr($c) [expr {$x($c) + $sd($p)}]
        }
    }

    # Draw wells, taps and rails
    area nwell -0.40 [expr {$y_p-0.46}] [expr {$width+0.40}] [expr {$height+0.39}]
    area psd 0 -0.15 $width 0.15
    area nsd 0 [expr {$height-0.15}] $width [expr {$height+0.15}]
    area metal1 0 -0.15 $width 0.15
    area metal1 0 [expr {$height-0.15}] $width [expr {$height+0.15}]
    for {set t 0.25} {$t < $width - 0.2} {set t [expr {$t+0.50}]} {
        area psc [expr {$t-0.08}] -0.08 [expr {$t+0.08}] 0.08
        area nsc [expr {$t-0.08}] [expr {$height-0.08}] [expr {$t+0.08}] [expr {$height+0.08}]
    }

    # Join gate columns
    foreach c {1 2 5 6} {
        area poly [expr {$x($c)-0.065}] [expr {$y_n+0.2}] [expr {$x($c)+0.065}] [expr {$y_p-0.2}]
    }
    area poly [expr {$x(4)-0.065}] [expr {$y_n+0.2}] [expr {$x(4)+0.065}] $y_qb

    # Drop sources to VSS and VDDA
    vwire metal1 $nl(1) 0 $y_n 0.08
    vwire metal1 $nr(6) 0 $y_n 0.08
    vwire metal1 $pr(2) $y_p $height 0.08
    vwire metal1 $pr(5) $y_p $height 0.08

    # Route X under the nmos row
    hwire metal1 [expr {$nr(2)-0.08}] [expr {$nl(5)+0.08}] $y_x 0.08
    foreach xd [list $nr(2) $nl(3) $nl(4) $nl(5)] {vwire metal1 $xd $y_x $y_n 0.08}

    # Route VL and VR under the pmos row
    hwire metal1 [expr {$pl(1)-0.08}] [expr {$pl(3)+0.08}] $y_v 0.08
    hwire metal1 [expr {$pr(3)-0.08}] [expr {$pr(6)+0.08}] $y_v 0.08
    foreach xd [list $pl(1) $pl(2) $pl(3) $pr(3) $pl(5) $pr(6)] {vwire metal1 $xd $y_v $y_p 0.08}

    # Join storage nodes to the access devices
    hwire metal1 $nr(1) $nl(2) $y_n 0.08
    hwire metal1 $nr(5) $nl(6) $y_n 0.08

    # Route Q, with the pmos drain down on Metal2
    vwire metal1 $nr(1) $y_n $y_q 0.08
    hwire metal1 [expr {$nr(1)-0.08}] [expr {$x(6)+0.13}] $y_q 0.08
    set xq $pr(1)
    via1 $xq $y_q h
    area metal1 [expr {$xq-0.15}] [expr {$y_p-0.105}] [expr {$xq+0.15}] [expr {$y_p+0.215}]
    via1 $xq $y_p h
    vwire metal2 $xq $y_q $y_p 0.1

    # Route QB with both drains on Metal2, so it never crosses the Q track
    set xqb [expr {$x(6)-0.31}]
    area metal2 [expr {$pl(6)-0.1}] [expr {$y_n-0.15}] [expr {$nl(6)+0.1}] [expr {$y_p+0.15}]
    area metal1 [expr {$nl(6)-0.105}] [expr {$y_n-0.30}] [expr {$nl(6)+0.105}] [expr {$y_n+0.15}]
    via1 $nl(6) $y_n v
    area metal1 [expr {$pl(6)-0.15}] [expr {$y_p-0.105}] [expr {$pl(6)+0.15}] [expr {$y_p+0.215}]
    via1 $pl(6) $y_p h
    hwire metal1 [expr {$x(1)-0.13}] $xqb $y_qb 0.08
    via1 $xqb $y_qb h

    # Contact cross-coupled gates
    poly_contact $x(1) $y_qb
    poly_contact $x(4) $y_qb
    poly_contact $x(6) $y_q

    # Strap the rails of every row together down the cell edges
    vwire metal2 $x_vss -0.15 $height 0.1
    via1 $x_vss 0 h
    vwire metal2 $x_vdda 0 [expr {$height+0.15}] 0.1
    via1 $x_vdda $height h

    # Draw row lines, which pass over the replica without contact
    hwire metal3 0 $width $y_vvss 0.1
    hwire metal3 0 $width $y_v 0.1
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
area poly [expr {$x(3)-0.065}] [expr {$y_n+0.2}] [expr {$x(3)+0.065}] [expr {$y_p-0.2}]

# Contact word line gates
gate_via $x(2) $y_g
gate_via $x(5) $y_g
gate_via $x(3) $y_g

# Connect the MR2 source to the VVSS row line
set xv $nr(3)
area metal1 [expr {$xv-0.15}] [expr {$y_n-0.105}] [expr {$xv+0.20}] [expr {$y_n+0.18}]
via1 $xv $y_n v
vwire metal2 $xv [expr {$y_vvss-0.15}] [expr {$y_n+0.15}] 0.105
via2 $xv $y_vvss

# Connect the MR1 drain to RBL
set xr $nr(4)
area metal1 [expr {$xr-0.15}] [expr {$y_n-0.105}] [expr {$xr+0.20}] [expr {$y_n+0.18}]
via1 $xr $y_n v
vwire metal2 $xr 0 $height 0.1

# Draw column lines WLA and WLB
vwire metal2 $x(2) 0 $height 0.1
vwire metal2 $x(5) 0 $height 0.1

# Connect the WL gates to their row line
vwire metal2 $x(3) [expr {$y_g-0.15}] [expr {$y_v+0.15}] 0.105
via2 $x(3) $y_v

# Label ports
set mid [expr {$width/2}]
set half [expr {$height/2}]
port_label WL metal3 $mid $y_v
port_label VVSS metal3 $mid $y_vvss
port_label WLA metal2 $x(2) $half
port_label WLB metal2 $x(5) $half
port_label RBL metal2 $xr $half
port_label VDDA metal1 0.5 $height
port_label VSS metal1 0.5 0
finish bitcell_work bitcell {WL VVSS WLA WLB RBL VDDA VSS}

# Draw the replica cells
# Both variants carry the RWL column line on the WLA track. The active one
# takes the MR2 gate from it, and the idle one ties that gate to VSS.
foreach {variant active} {bitcell_replica 1 bitcell_replica_idle 0} {
    load ${variant}_work -silent
    draw_core

    # Strap Q to VSS and QB to VDDA
    hwire metal1 $nl(1) $nr(1) $y_n 0.08
    hwire metal1 $pr(5) $pl(6) $y_p 0.08

    # Tie the WLA and WLB gates to the Q track
    poly_contact $x(2) $y_q
    poly_contact $x(5) $y_q

    # Tie the MP2 gate to the Q track
    # Its poly leaves column 3 above the MR2 gate contact and drops beside it.
    set xt [expr {$x(2)+0.65}]
    area poly [expr {$x(3)-0.065}] [expr {$y_v-0.065}] [expr {$x(3)+0.065}] [expr {$y_p-0.2}]
    hwire poly $xt [expr {$x(3)+0.065}] $y_v 0.065
    vwire poly $xt $y_q [expr {$y_v+0.065}] 0.065
    poly_contact $xt $y_q

    # Take the MR2 gate from RWL, or from the Q track when idle
    if {$active} {
        area poly [expr {$x(3)-0.065}] [expr {$y_n+0.2}] [expr {$x(3)+0.065}] $y_g
        gate_via $x(3) $y_g
        hwire metal2 $x(2) $x(3) $y_g 0.105
    } else {
        area poly [expr {$x(3)-0.065}] [expr {$y_n+0.2}] [expr {$x(3)+0.065}] $y_q
        poly_contact $x(3) $y_q
    }
    vwire metal2 $x(2) 0 $height 0.1

    # Drop the MR2 source to the VSS rail on Metal2
    set xv $nr(3)
    area metal1 [expr {$xv-0.15}] [expr {$y_n-0.105}] [expr {$xv+0.20}] [expr {$y_n+0.18}]
    via1 $xv $y_n v
    vwire metal2 $xv -0.15 [expr {$y_n+0.15}] 0.105
    via1 $xv 0 h

    # Connect the MR1 drain to RBL
    set xr $nr(4)
    area metal1 [expr {$xr-0.15}] [expr {$y_n-0.105}] [expr {$xr+0.20}] [expr {$y_n+0.18}]
    via1 $xr $y_n v
    vwire metal2 $xr 0 $height 0.1

    # Label ports
    port_label RWL metal2 $x(2) [expr {$height/2}]
    port_label RBL metal2 $xr [expr {$height/2}]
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
    port_label WL$r metal3 $mid [row_y $r $y_v]
    lappend ports WL$r
}
for {set r 0} {$r < $rows} {incr r} {
    port_label VVSS$r metal3 $mid [row_y $r $y_vvss]
    lappend ports VVSS$r
}
foreach {name xl} [list WLA $x(2) WLB $x(5) RBL $xr] {
    for {set c 0} {$c < $columns} {incr c} {
        port_label $name$c metal2 [expr {($c+1)*$width + $xl}] $half
        lappend ports $name$c
    }
}
port_label RWL metal2 $x(2) $half
port_label RBL_REP metal2 $xr $half
port_label VDDA metal1 0.5 $height
port_label VSS metal1 0.5 0
lappend ports RWL RBL_REP VDDA VSS
set order 1
foreach name $ports {
    port $name index $order
    incr order
}
save sram_array
puts [format "sram_array: %.2f um x %.2f um" [expr {($columns+1)*$width}] [expr {$rows*$height}]]

# Write GDS
foreach cell {bitcell bitcell_replica sram_array} {
    load $cell
    gds write $cell.gds
    puts "$cell: wrote $out/$cell.gds"
}
quit -noprompt
