# core layout

set out_dir [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "."}]
cd $out_dir
units microns
snap internal

# geometry helpers
proc rect {layer x0 y0 x1 y1} {
    box values [format %.3f $x0] [format %.3f $y0] [format %.3f $x1] [format %.3f $y1]
    paint $layer
}

proc via {cut lower upper x y {size 0.2} {enclosure 0.05}} {
    set h [expr {$size / 2.0}]
    set e [expr {$h + $enclosure}]
    rect $cut [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    rect $lower [expr {$x - $e}] [expr {$y - $e}] [expr {$x + $e}] [expr {$y + $e}]
    rect $upper [expr {$x - $e}] [expr {$y - $e}] [expr {$x + $e}] [expr {$y + $e}]
}

proc column {layer x y0 y1} {
    if {$y0 > $y1} {lassign [list $y0 $y1] y1 y0}
    rect $layer [expr {$x - 0.15}] $y0 [expr {$x + 0.15}] $y1
}

# device cells
# Each device is drawn once at the origin of its own cell; pins holds its labels' positions.
proc device {name generator parameters} {
    global pins bounds
    load $name
    box values 0 0 0 0
    sg13g2::${generator}_draw [dict merge [sg13g2::${generator}_defaults] $parameters]
    save $name
    set list {}
    box values 0 0 0 0
    set index [port first]
    while {$index >= 0} {
        set label [port $index name]
        findlabel $label
        lassign [box values] x0 y0 x1 y1
        lappend list $label $x0 $y0
        set index [port $index next]
    }
    # The generator leaves the last contact of an even finger count unlabelled; mirror the first.
    if {[dict exists $parameters nf] && [dict get $parameters nf] % 2 == 0} {
        lassign [lrange $list 1 2] x0 y0
        lappend list D_last [expr {-$x0}] $y0
    }
    set pins($name) $list
    select top cell
    set bounds($name) [box values]
}

# The generator takes w per finger. Gates are contacted at the top only and get their via from the script, to leave room for the
# drain and source columns beside them.
set fet {topc 1 botc 0 viagate 0 conn_gates 1 guard 0}
device pair_finger sg13_lv_nmos [dict merge $fet {w 2 l 1 nf 1}]
device lna_tail sg13_lv_nmos [dict merge $fet {w 2 l 2 nf 9}]
device pga_tail sg13_lv_nmos [dict merge $fet {w 2 l 2 nf 2}]
device lna_switch sg13_lv_pmos [dict merge $fet {w 16 l 0.13 nf 1}]
device pga_switch sg13_lv_pmos [dict merge $fet {w 8 l 0.13 nf 1}]
device shunt_switch sg13_lv_pmos [dict merge $fet {w 2 l 0.13 nf 1}]

# Resistors are straight segments; netgen merges each series string back into one device.
set res {guard 0 bar 0}
device lna_unit rppd [dict merge $res {w 1 l 0.84}]
device pga_unit rppd [dict merge $res {w 1 l 3.05}]
device lna_load rppd [dict merge $res {w 1 l 23.45}]
device pga_load rppd [dict merge $res {w 1 l 30.955}]
device pga_shunt rppd [dict merge $res {w 1 l 30.25}]
device pga_drop rppd [dict merge $res {w 1 l 39.9}]

# A guard ring turns cap_cmim into cap_rfcmim, so it is off.
set lna_cap_side 17.8
set pga_cap_side 8.7
device lna_cap cap_cmim [list w $lna_cap_side l $lna_cap_side guard 0]
device pga_cap cap_cmim [list w $pga_cap_side l $pga_cap_side guard 0]

load core

# main channel tracks, bottom to top
# Transistors sit below the channel and reach their tracks in Metal2, resistors and capacitors
# sit above it and reach them in Metal4. Tracks run in Metal3.
set main_nets {
    vssa vtail inp inn src_lna src_pga midp midn outp outn
    l1 l1b l2 l2b l3 l3b p1 p1b p2 p2b p3 p3b g1 vdda
    l_a0 l_a1 l_b1 l_a1r l_a2 l_b2 l_a2r l_a4b legp_l legn_l
    p_a0 p_a1 p_b1 p_a1r p_a2 p_b2 p_a2r p_a4b legp_p legn_p
    p_top p_lp2 p_ln2 p_sp2 p_sn2 shuntp shuntn
}
set pitch 0.55
set channel_bottom 0.0
set index 0
foreach net $main_nets {
    set track($net) [expr {$channel_bottom + 1.0 + $index * $pitch}]
    set taps($net) {}
    incr index
}
set channel_top [expr {$channel_bottom + 1.0 + $index * $pitch + 0.6}]

# top channel tracks
# Joints of resistor strings that touch no transistor are made above the resistor row.
set top_nets {l_a4a l_a4c l_a2a l_lp1 l_ln1 p_a4a p_a4c p_a2a p_cm1 p_lp1 p_lp3 p_ln1 p_ln3 p_sp1 p_sp3 p_sn1 p_sn3}
set row_bottom [expr {$channel_top + 1.5}]
set tallest 0
foreach cell {lna_load pga_load pga_shunt pga_drop} {
    set height [expr {[lindex $bounds($cell) 3] - [lindex $bounds($cell) 1]}]
    if {$height > $tallest} {set tallest $height}
}
set top_bottom [expr {$row_bottom + $tallest + 2.0}]
set index 0
foreach net $top_nets {
    set track($net) [expr {$top_bottom + $index * $pitch}]
    set top_taps($net) {}
    incr index
}

# transistor row
# Every transistor's bounding box ends at row_top, below the guard rings' top side.
set row_top -3.0

proc place {cell x y} {
    box values $x $y $x $y
    getcell $cell child 0 0 parent $x $y
}

# Drains, sources and gates of a transistor below the channel go up in metal2.
proc transistor {cell x drain gate source {gate_offset 0}} {
    global pins bounds row_top track taps
    set y [expr {$row_top - [lindex $bounds($cell) 3]}]
    place $cell $x $y
    foreach {label px py} $pins($cell) {
        set px [expr {$x + $px}]
        set py [expr {$y + $py}]
        switch -glob $label {
            D* {set net $drain}
            S* {set net $source}
            G* {
                set net $gate
                # step the gate out past the drain column where the device is too short for three
                if {$gate_offset != 0} {
                    set gx [expr {$px + $gate_offset}]
                    rect m1 $gx [expr {$py - 0.08}] $px [expr {$py + 0.08}]
                    set px $gx
                }
                via via1 m1 m2 $px $py
            }
            default {continue}
        }
        column m2 $px $py $track($net)
        via via2 m2 m3 $px $track($net)
        lappend taps($net) $px
    }
}

# Metal2 pad of a resistor terminal up to metal4, with a metal3 landing large enough for its area rule.
proc stack {x y} {
    via via2 m2 m3 $x $y
    rect m3 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    via via3 m3 m4 $x $y
}

proc drop {x y net} {
    global track taps
    column m4 $x $y $track($net)
    via via3 m3 m4 $x $track($net)
    lappend taps($net) $x
}

proc lift {x y net} {
    global track top_taps
    column m4 $x $y $track($net)
    via via3 m3 m4 $x $track($net)
    lappend top_taps($net) $x
}

# A resistor above the channel: its bottom end always drops to the main channel, its top end
# either lifts to the top channel (up) or drops beside the body (down).
proc resistor {cell x bottom top {direction up}} {
    global pins bounds row_bottom
    set y [expr {$row_bottom - [lindex $bounds($cell) 1]}]
    place $cell $x $y
    foreach {label px py} $pins($cell) {
        set py [expr {$y + $py}]
        if {$py < $y} {
            stack [expr {$x - 0.3}] $py
            drop [expr {$x - 0.3}] $py $bottom
        } elseif {$direction eq "up"} {
            stack $x $py
            lift $x $py $top
        } else {
            stack [expr {$x + 0.3}] $py
            drop [expr {$x + 0.3}] $py $top
        }
    }
}

# input pair, common centroid
# Nine fingers a side with a dummy in the middle put both centroids on the same point, which
# no full row of eighteen can do. The ends carry one dummy each.
set pattern {X A A B A B B A B B X A B B A A B A B A X}
set x 2.0
foreach slot $pattern {
    switch $slot {
        A {transistor pair_finger $x midn inp src_lna}
        B {transistor pair_finger $x midp inn src_lna}
        X {transistor pair_finger $x vssa vssa vssa}
    }
    set x [expr {$x + 2.2}]
}
set pair_end $x

# LNA tail
set width [expr {[lindex $bounds(lna_tail) 2] - [lindex $bounds(lna_tail) 0]}]
set x [expr {$x + 0.5 + $width / 2.0}]
transistor lna_tail $x src_lna vtail vssa
set x [expr {$x + $width / 2.0 + 2.0}]

# PGA pair, interdigitated with dummies
foreach slot {X C D D C X} {
    switch $slot {
        C {transistor pair_finger $x outn midp src_pga}
        D {transistor pair_finger $x outp midn src_pga}
        X {transistor pair_finger $x vssa vssa vssa}
    }
    set x [expr {$x + 2.2}]
}

# PGA tail
set width [expr {[lindex $bounds(pga_tail) 2] - [lindex $bounds(pga_tail) 0]}]
set x [expr {$x + $width / 2.0}]
transistor pga_tail $x src_pga vtail vssa
set nmos_end [expr {$x + $width / 2.0}]

# substrate ring around the nMOS
proc ring {x0 y0 x1 y1 diffusion contact} {
    foreach {a b c d} [list $x0 $y0 $x1 [expr {$y0 + 0.3}] $x0 [expr {$y1 - 0.3}] $x1 $y1 \
                           $x0 $y0 [expr {$x0 + 0.3}] $y1 [expr {$x1 - 0.3}] $y0 $x1 $y1] {
        rect $diffusion $a $b $c $d
    }
    rect $contact [expr {$x0 + 0.5}] [expr {$y0 + 0.07}] [expr {$x1 - 0.5}] [expr {$y0 + 0.23}]
    rect $contact [expr {$x0 + 0.5}] [expr {$y1 - 0.23}] [expr {$x1 - 0.5}] [expr {$y1 - 0.07}]
    rect $contact [expr {$x0 + 0.07}] [expr {$y0 + 0.5}] [expr {$x0 + 0.23}] [expr {$y1 - 0.5}]
    rect $contact [expr {$x1 - 0.23}] [expr {$y0 + 0.5}] [expr {$x1 - 0.07}] [expr {$y1 - 0.5}]
    foreach {a b c d} [list $x0 $y0 $x1 [expr {$y0 + 0.3}] $x0 [expr {$y1 - 0.3}] $x1 $y1 \
                           $x0 $y0 [expr {$x0 + 0.3}] $y1 [expr {$x1 - 0.3}] $y0 $x1 $y1] {
        rect m1 $a $b $c $d
    }
}

set nmos_low [expr {$row_top - ([lindex $bounds(lna_tail) 3] - [lindex $bounds(lna_tail) 1]) - 1.0}]
set ring_top [expr {$row_top + 1.2}]
ring 0.0 $nmos_low [expr {$nmos_end + 1.0}] $ring_top psd psc
via via1 m1 m2 0.8 [expr {$ring_top - 0.15}]
column m2 0.8 [expr {$ring_top - 0.15}] $track(vssa)
via via2 m2 m3 0.8 $track(vssa)
lappend taps(vssa) 0.8

# trim switches in an n-well with its tie ring
# Each switch is listed as drain, gate, source for the LNA trim (prefix l) and the PGA trim (p).
set well_left [expr {$nmos_end + 5.0}]
set x [expr {$well_left + 2.5}]
foreach {stage cell top} {l lna_switch vdda p pga_switch p_top} {
    foreach {drain gate source} [list \
            ${stage}_a1 ${stage}1 ${stage}_a0  ${stage}_b1 ${stage}1 $top \
            ${stage}_b1 ${stage}1b ${stage}_a0  ${stage}_a1 ${stage}1b $top \
            ${stage}_a2 ${stage}2 ${stage}_a1r  ${stage}_b2 ${stage}2 ${stage}_b1 \
            ${stage}_b2 ${stage}2b ${stage}_a1r  ${stage}_a2 ${stage}2b ${stage}_b1 \
            legp_${stage} ${stage}3 ${stage}_a2r  legn_${stage} ${stage}3 ${stage}_b2 \
            legn_${stage} ${stage}3b ${stage}_a2r  legp_${stage} ${stage}3b ${stage}_b2] {
        transistor $cell $x $drain $gate $source -0.8
        set x [expr {$x + 2.0}]
    }
}
transistor shunt_switch $x shuntp g1 shuntn -0.8
set well_right [expr {$x + 1.5}]

set well_low [expr {$row_top - ([lindex $bounds(lna_switch) 3] - [lindex $bounds(lna_switch) 1]) - 1.0}]
rect nwell [expr {$well_left - 0.6}] [expr {$well_low - 0.6}] [expr {$well_right + 0.6}] [expr {$ring_top + 0.6}]
ring $well_left $well_low $well_right $ring_top nsd nsc
set tie [expr {$well_left + 0.8}]
via via1 m1 m2 $tie [expr {$ring_top - 0.15}]
column m2 $tie [expr {$ring_top - 0.15}] $track(vdda)
via via2 m2 m3 $tie $track(vdda)
lappend taps(vdda) $tie

# resistor row
set x 2.0
proc advance {} {global x; set x [expr {$x + 2.0}]}

# LNA loads, legs interleaved
resistor lna_load $x legp_l l_lp1; advance
resistor lna_load $x legn_l l_ln1; advance
resistor lna_load $x midp l_lp1; advance
resistor lna_load $x midn l_ln1; advance
advance

# trim units of both stages, each row between two dummies
foreach {stage cell top} {l lna_unit vdda p pga_unit p_top} {
    resistor $cell $x vssa vssa down; advance
    resistor $cell $x $top ${stage}_a4a; advance
    resistor $cell $x ${stage}_a4b ${stage}_a4a; advance
    resistor $cell $x ${stage}_a4b ${stage}_a4c; advance
    resistor $cell $x ${stage}_a0 ${stage}_a4c; advance
    resistor $cell $x ${stage}_a1 ${stage}_a2a; advance
    resistor $cell $x ${stage}_a1r ${stage}_a2a; advance
    resistor $cell $x ${stage}_a2 ${stage}_a2r down; advance
    resistor $cell $x vssa vssa down; advance
    advance
}

# common-mode drop of the 6 dB stage
resistor pga_drop $x vdda p_cm1; advance
resistor pga_drop $x p_top p_cm1; advance
advance

# PGA loads, legs interleaved
resistor pga_load $x legp_p p_lp1; advance
resistor pga_load $x legn_p p_ln1; advance
resistor pga_load $x p_lp2 p_lp1; advance
resistor pga_load $x p_ln2 p_ln1; advance
resistor pga_load $x p_lp2 p_lp3; advance
resistor pga_load $x p_ln2 p_ln3; advance
resistor pga_load $x outp p_lp3; advance
resistor pga_load $x outn p_ln3; advance
advance

# load shunt halves
resistor pga_shunt $x outp p_sp1; advance
resistor pga_shunt $x outn p_sn1; advance
resistor pga_shunt $x p_sp2 p_sp1; advance
resistor pga_shunt $x p_sn2 p_sn1; advance
resistor pga_shunt $x p_sp2 p_sp3; advance
resistor pga_shunt $x p_sn2 p_sn3; advance
resistor pga_shunt $x shuntp p_sp3; advance
resistor pga_shunt $x shuntn p_sn3; advance

# load capacitors
# The top plate leaves on TopMetal1 and comes down through TopVia1 clear of the MIM contact;
# the bottom plate leaves on Metal5 and comes down clear of the MIM itself.
proc capacitor {cell size x top bottom} {
    global row_bottom
    set half [expr {$size / 2.0}]
    set y [expr {$row_bottom + 3.5 + $half}]
    place $cell $x $y
    set ty [expr {$y - $half - 2.0}]
    rect m6 [expr {$x - 0.85}] [expr {$ty - 0.65}] [expr {$x + 0.85}] $y
    via via5 m5 m6 $x $ty 0.62 0.32
    rect m5 [expr {$x - 0.31}] [expr {$ty - 0.31}] [expr {$x + 0.31}] [expr {$ty + 0.31}]
    via via4 m4 m5 $x $ty
    drop $x $ty $top
    set bx [expr {$x + $half + 2.5}]
    rect m5 [expr {$x + $half}] [expr {$y - 0.5}] [expr {$bx + 0.3}] [expr {$y + 0.5}]
    via via4 m4 m5 $bx $y
    drop $bx $y $bottom
}
set x [expr {$x + 2.0}]
capacitor pga_cap $pga_cap_side [expr {$x + $pga_cap_side / 2.0}] outp outn
set x [expr {$x + $pga_cap_side + 6.0}]
capacitor lna_cap $lna_cap_side [expr {$x + $lna_cap_side / 2.0}] midp midn

# tracks
foreach net $main_nets {
    if {[llength $taps($net)] == 0} {error "net $net has no tap in the main channel"}
    # a track with one tap is stretched to meet the Metal3 area rule
    set xs [lsort -real $taps($net)]
    set right [expr {max([lindex $xs end] + 0.15, [lindex $xs 0] + 0.6)}]
    rect m3 [expr {[lindex $xs 0] - 0.15}] [expr {$track($net) - 0.15}] $right [expr {$track($net) + 0.15}]
}
foreach net $top_nets {
    if {[llength $top_taps($net)] < 2} {error "joint $net has fewer than two taps"}
    set xs [lsort -real $top_taps($net)]
    rect m3 [expr {[lindex $xs 0] - 0.15}] [expr {$track($net) - 0.15}] \
        [expr {[lindex $xs end] + 0.15}] [expr {$track($net) + 0.15}]
}

# ports, on their tracks
set order 1
foreach net {inp inn outp outn vtail g1 l1 l1b l2 l2b l3 l3b p1 p1b p2 p2b p3 p3b vdda vssa} {
    set x0 [lindex [lsort -real $taps($net)] 0]
    box values [expr {$x0 - 0.15}] [expr {$track($net) - 0.15}] [expr {$x0 + 0.15}] [expr {$track($net) + 0.15}]
    label $net c m3
    port make $order
    incr order
}

# write the layout
select top cell
puts "core bounding box [box values]"
save core
gds write core.gds
quit -noprompt
