# int1.tcl: Levsum's first integrator drawn in Magic on IHP SG13G2, from the kit's device generators.
# One script for this core only: it draws ota_fc and cmfb_sc as subcells, the common-centroid cap_cmim
# array, and int1 around them, and writes every cell (with the generators' device cells) as .mag files.
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/int1.tcl
#
# Environment: LAYOUT_OUT (default build/layout) is where the .mag files go; LAYOUT_CELLS (default
# "ota_fc cmfb_sc int1") the cells to draw, in order (int1 needs the other two).
#
# Layers: the subcells use Metal1 to Metal3 only, so int1 routes on Metal3 and Metal4 over them; Metal5
# and TopMetal1 are the cap_cmim plates (bottom plate Metal5, top plate TopMetal1, which is the device's
# first terminal). Every cell records its ports as ::port(CELL,NAME) = {layer x1 y1 x2 y2} in its own
# microns, so the level above can route to them after adding the instance's offset.

# ---------------------------------------------------------------------------------------------------
# common
# ---------------------------------------------------------------------------------------------------
set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
set cells [expr {[info exists env(LAYOUT_CELLS)] ? $env(LAYOUT_CELLS) : "ota_fc cmfb_sc int1"}]
file mkdir $out
cd $out                ;# new cells, the generators' ones too, are written where Magic stands
random seed 1          ;# the generators' cell names repeat from run to run
snap internal

# ==== ota_fc ========================================================================================
# ota_fc: the folded-cascode OTA, drawn in rows of two-finger units (nf = 2, drain in the middle, so each
# drain column is shared by two fingers: less drain capacitance on FP/FN and the outputs).
# Floorplan, bottom to top (x mirrored about xc, P side left where a pair is split):
#   VSSA strap (Metal2, bottom edge), p-tap ring on VSSA around the NMOS rows:
#     4 rows fixed sinks XMSFP/XMSFN (checkerboard ABABABABA / BABABABAB: common centroid),
#     1 row CM sinks XMSCP/XMSCN (ABAB...), 1 row NMOS cascodes XMCNP/XMCNN (ABAB...)
#   VDDA strap (Metal2, across the cell)
#   two VDDA n-wells (left and right columns, n-tap rings) with the PMOS cascodes, loads and tail halves,
#   each pair split ABAB... on the left and its mirror (A and B swapped) on the right;
#   between them the input pair in an n-well of its own on TAIL (n-tap ring on TAIL), two rows
#   ABBA ABBA ABBA / BAAB BAAB BAAB (common centroid), TAIL fed from both tail halves alike.
#   Joining wires for the split nets (LP, LN, VBP, VBPC) and the Metal3 port stubs on the top edge.
# Every row sits between two tap stripes (metal1 on contacted tap diffusion), so no device is more than
# a row height from its tap (LU.b asks 20 um) and each row has its own guard.
# Inside a row: Metal1 columns on each source/drain, Metal2 tracks along the row (one per net, via1 where
# a column meets its net's track), the gates joined by a Metal1 bar over the gate contacts with a Metal2
# strap on it; sources on a rail run down in Metal1 to the tap stripe below. Rows are joined by vertical
# Metal3 lines with via2 on the tracks and gate straps. Dummies (row ends) have gate, source and drain
# on one Metal1 block down to the stripe below, so they sit on the rail (VSSA, VDDA; TAIL in the pair's
# well, whose junctions must stay on TAIL) and LVS drops them as shorted devices.

set ::ota_fc_gap 0.34     ;# between unit diffusions (Act.b 0.21, with room for metal1 spacing)
set ::ota_fc_tap 0.6      ;# tap stripe and ring side width

proc ota_fc_g {v} { return [expr {round($v * 200.0) / 200.0}] }

# box values takes microns here (and prints nothing); every value is put on the 5 nm grid
proc ota_fc_i {v} { return [expr {round($v * 200.0)}] }
proc ota_fc_rect {layer x1 y1 x2 y2} {
    box values [ota_fc_g $x1] [ota_fc_g $y1] [ota_fc_g $x2] [ota_fc_g $y2]
    paint $layer
}

# a 0.2 um via (Magic's via1/via2 tiles carry the 0.19 cut and its 0.005 enclosure) centred at x y
proc ota_fc_via {layer x y} { ota_fc_rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] }

# one kit device cell per size, placed again with getcell (origin at the centre of the diffusion in x)
proc ota_fc_unitcell {dev w l nf} {
    set key $dev,$w,$l,$nf
    if {![info exists ::ota_fc_cells($key)]} {
        box 0um 0um 0um 0um
        magic::gencell sg13g2::sg13_lv_$dev ota_fc_tmp w $w l $l nf $nf guard 0 \
            viasrc 0 viadrn 0 viagate 0 topc 1 botc 0
        set ::ota_fc_cells($key) [instance list celldef ota_fc_tmp]
        select cell ota_fc_tmp
        delete
        select clear
    }
    return $::ota_fc_cells($key)
}

# tap: horizontal stripe or ring side; kind p (p-tap, substrate) or n (n-tap, in an n-well). Each run is
# a small cell of its own (contacts as single 0.16 um squares at 0.5 um pitch): Magic's GDS writer took
# minutes over the same contacts painted in ota_fc itself, next to the device cells, and seconds this way.
proc ota_fc_tapcell {kind len hor} {
    set name ota_fc_[expr {$kind eq "p" ? "ptap" : "ntap"}][expr {$hor ? "h" : "v"}][ota_fc_i $len]
    if {[info exists ::ota_fc_taps($name)]} { return $name }
    set ::ota_fc_taps($name) 1
    load $name -silent
    set d [expr {$kind eq "p" ? "psubdiff" : "nsubdiff"}]
    set c [expr {$kind eq "p" ? "psubdiffcont" : "nsubdiffcont"}]
    set t $::ota_fc_tap
    if {$hor} {
        ota_fc_rect $d 0 0 $len $t
        # a stripe's contacts stop short of the ring sides' contacts
        for {set x 0.88} {$x <= $len - 0.88} {set x [expr {$x + 0.5}]} {
            ota_fc_rect $c [expr {$x - 0.08}] [expr {$t / 2 - 0.08}] [expr {$x + 0.08}] [expr {$t / 2 + 0.08}]
        }
        ota_fc_rect metal1 0 0 $len $t
    } else {
        ota_fc_rect $d 0 0 $t $len
        for {set y 0.3} {$y <= $len - 0.3} {set y [expr {$y + 0.5}]} {
            ota_fc_rect $c [expr {$t / 2 - 0.08}] [expr {$y - 0.08}] [expr {$t / 2 + 0.08}] [expr {$y + 0.08}]
        }
        ota_fc_rect metal1 0 0 $t $len
    }
    save $name
    load ota_fc
    return $name
}
proc ota_fc_tapbox {kind x1 y1 x2 y2} {
    set hor [expr {$x2 - $x1 > $y2 - $y1}]
    set cell [ota_fc_tapcell $kind [expr {$hor ? $x2 - $x1 : $y2 - $y1}] $hor]
    getcell $cell child 0 0 parent [ota_fc_g $x1]um [ota_fc_g $y1]um
}

# guard ring: four sides of width ota_fc_tap, outer corners x1 y1 x2 y2
proc ota_fc_ring {kind x1 y1 x2 y2} {
    set t $::ota_fc_tap
    ota_fc_tapbox $kind $x1 $y1 $x2 [expr {$y1 + $t}]
    ota_fc_tapbox $kind $x1 [expr {$y2 - $t}] $x2 $y2
    ota_fc_tapbox $kind $x1 $y1 [expr {$x1 + $t}] $y2
    ota_fc_tapbox $kind [expr {$x2 - $t}] $y1 $x2 $y2
}

# One row of units. seq: A, B (the pair's devices, nf 2), D (dummy nf 2), d (dummy nf 1).
# units: A {S net D net G net} B {...}. tracks: Metal2 track nets, bottom to top. rail: the net of the tap
# stripe below (sources on it go straight down). split: "" (one gate net, bar on the contacts) or the
# device (A/B) whose gates stay on band 1 (Metal2 strap); the other one rises to a Metal1 bar on band 2.
# The diffusion runs from yb to yb + w; the row starts at x0. Records ::ota_fc_row(NAME,...).
proc ota_fc_row {name dev w l x0 yb seq units tracks rail {split ""}} {
    set p [expr {$l + 0.38}]              ;# finger pitch: gate + contact column (0.16) + 2 x 0.11
    set lo [expr {$yb + 0.12}]
    set hi [expr {$yb + $w - 0.12}]
    set n [llength $tracks]
    set tw [expr {($hi - $lo - ($n - 1) * 0.24) / $n}]   ;# M2.e: 0.24 between wide tracks
    if {$tw > 1.0} { set tw 1.0 }
    set ty {}
    for {set k 0} {$k < $n} {incr k} {
        set yc [expr {$n == 1 ? ($lo + $hi) / 2.0 : $lo + $tw / 2.0 + $k * ($hi - $lo - $tw) / ($n - 1)}]
        lappend ty [ota_fc_g $yc]
    }
    set b1 [expr {$yb + $w + 0.14}]       ;# band 1: gate contacts (0.14 above the diffusion)
    set b2 [expr {$yb + $w + 0.65}]       ;# band 2: second gate net of a split row
    set x $x0
    set gx1 {}; set gx2 {}
    foreach u [split $seq ""] {
        set nf [expr {$u eq "d" ? 1 : 2}]
        set uw [expr {$nf * $l + ($nf - 1) * 0.38 + 0.68}]
        set ux [expr {$x + $uw / 2.0}]
        set cell [ota_fc_unitcell $dev $w $l $nf]
        getcell $cell child 0 0 parent [ota_fc_g $ux]um [ota_fc_g [expr {$yb + $w / 2.0 + 0.095}]]um
        set c0 [expr {$ux - $nf * $p / 2.0}]
        set pl [expr {$c0 + 0.19 + 0.02}]                 ;# first gate contact pad, left edge
        set pr [expr {$c0 + ($nf - 1) * $p + 0.19 + $l - 0.02}]
        if {$u eq "d" || $u eq "D"} {
            # dummy: source, drain and gate on one block, down to the rail stripe
            ota_fc_rect metal1 [expr {$x + 0.02}] [expr {$yb - 0.35}] [expr {$x + $uw - 0.02}] [expr {$b1 + 0.16}]
        } else {
            set nets [dict get $units $u]
            for {set i 0} {$i <= $nf} {incr i} {
                set cx [expr {$c0 + $i * $p}]
                set net [dict get $nets [expr {$i % 2 ? "D" : "S"}]]
                set k [lsearch $tracks $net]
                if {$k >= 0} { ota_fc_via via1 $cx [lindex $ty $k] }
                if {$net eq $rail} {
                    ota_fc_rect metal1 [expr {$cx - 0.13}] [expr {$yb - 0.35}] [expr {$cx + 0.13}] [expr {$yb + 0.2}]
                }
            }
            if {$split eq "" || $split eq $u} {
                ota_fc_rect metal1 $pl $b1 $pr [expr {$b1 + 0.26}]
                ota_fc_via via1 [expr {($pl + $pr) / 2.0}] [expr {$b1 + 0.13}]
                lappend gx1 $pl $pr
            } else {
                ota_fc_rect metal1 $pl $b1 $pr [expr {$b2 + 0.26}]
                lappend gx2 $pl $pr
            }
        }
        set x [expr {$x + $uw + $::ota_fc_gap}]
    }
    set x1 $x0
    set x2 [expr {$x - $::ota_fc_gap}]
    for {set k 0} {$k < $n} {incr k} {
        set yc [lindex $ty $k]
        ota_fc_rect metal2 $x1 [expr {$yc - $tw / 2.0}] $x2 [expr {$yc + $tw / 2.0}]
        set ::ota_fc_row($name,trk,[lindex $tracks $k]) [list $x1 $x2 $yc $tw]
    }
    # gate strap on band 1 (Metal2 over the Metal1 bar) and, in a split row, the Metal1 bar on band 2
    set g1 [lsort -real $gx1]
    ota_fc_rect metal2 [lindex $g1 0] $b1 [lindex $g1 end] [expr {$b1 + 0.26}]
    if {$split eq ""} {
        ota_fc_rect metal1 [lindex $g1 0] $b1 [lindex $g1 end] [expr {$b1 + 0.26}]
        set gn [dict get $units A G]
    } else {
        set gn [dict get $units $split G]
        set other [expr {$split eq "A" ? "B" : "A"}]
        set g2 [lsort -real $gx2]
        ota_fc_rect metal1 [lindex $g2 0] $b2 [lindex $g2 end] [expr {$b2 + 0.26}]
        set ::ota_fc_row($name,g2) [list [dict get $units $other G] [lindex $g2 0] [lindex $g2 end] [expr {$b2 + 0.13}]]
    }
    set ::ota_fc_row($name,g1) [list $gn [lindex $g1 0] [lindex $g1 end] [expr {$b1 + 0.13}]]
    return [list $x1 $x2]
}

# Vertical Metal3 line of a net from y1 to y2 at x, with a via2 on that net's track or gate strap in
# each listed row (the line crosses the other rows' Metal2 untouched).
proc ota_fc_line {net x y1 y2 rows} {
    ota_fc_rect metal3 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
    foreach r $rows {
        set hit 0
        if {[info exists ::ota_fc_row($r,trk,$net)]} {
            lassign $::ota_fc_row($r,trk,$net) a b yc
            if {$x < $a + 0.3 || $x > $b - 0.3} { error "ota_fc_line $net at $x is off row $r" }
            ota_fc_via via2 $x $yc
            set hit 1
        }
        foreach g {g1 g2} {
            if {![info exists ::ota_fc_row($r,$g)]} continue
            lassign $::ota_fc_row($r,$g) gn a b yc
            if {$gn ne $net} continue
            if {$x < $a + 0.3 || $x > $b - 0.3} { error "ota_fc_line $net at $x is off the gates of $r" }
            if {$g eq "g2"} {
                # band 2 is Metal1 only: via1 and a Metal2 pad (M2.d 0.144 um2) under the via2
                ota_fc_via via1 $x $yc
                ota_fc_rect metal2 [expr {$x - 0.3}] [expr {$yc - 0.15}] [expr {$x + 0.3}] [expr {$yc + 0.15}]
            }
            ota_fc_via via2 $x $yc
            set hit 1
        }
        if {!$hit} { error "ota_fc_line: $net not in row $r" }
    }
}

# a run of 0.2 um vias at pitch 0.5 along x (y fixed) or along y (x fixed)
proc ota_fc_vias {layer x1 y1 x2 y2} {
    if {$x2 - $x1 >= $y2 - $y1} {
        set y [expr {($y1 + $y2) / 2.0}]
        for {set x [expr {$x1 + 0.2}]} {$x <= $x2 - 0.2} {set x [expr {$x + 0.5}]} { ota_fc_via $layer $x $y }
    } else {
        set x [expr {($x1 + $x2) / 2.0}]
        for {set y [expr {$y1 + 0.2}]} {$y <= $y2 - 0.2} {set y [expr {$y + 0.5}]} { ota_fc_via $layer $x $y }
    }
}

proc ota_fc_port {name n layer x1 y1 x2 y2 side} {
    ota_fc_rect $layer $x1 $y1 $x2 $y2
    box values [ota_fc_g $x1] [ota_fc_g $y1] [ota_fc_g $x2] [ota_fc_g $y2]
    label $name $side $layer
    port make $n
    set ::port(ota_fc,$name) [list $layer [ota_fc_g $x1] [ota_fc_g $y1] [ota_fc_g $x2] [ota_fc_g $y2]]
}

proc draw_ota_fc {} {
    load ota_fc -silent
    box values 0 0 0 0
    set t $::ota_fc_tap
    set g $::ota_fc_gap
    # unit widths (nf 2: 2 l + 1.06; nf 1: l + 0.68) and row lengths
    set sfw [expr {9 * 13.06 + 2 * 6.68 + 10 * $g}]    ;# 4 rows: 9 units + 2 one-finger dummies
    set colw [expr {15 * 3.06 + 14 * $g}]             ;# a column: 13 units + 2 dummies (l = 1 um)
    set cpw [expr {15 * 1.66 + 14 * $g}]              ;# half of the PMOS cascodes (l = 0.3 um)
    set ipw [expr {14 * 1.66 + 13 * $g}]              ;# an input pair row: 12 units + 2 dummies
    # x: input pair well in the middle, VDDA columns either side (NW.b1: 1.8 um of p-well between
    # n-wells on different nets)
    set ipx1 [expr {0.54 + $t + 0.4 + $colw + 0.4 + $t + 0.24 + 1.8 + 0.24 + $t + 0.4}]
    set xc [ota_fc_g [expr {$ipx1 + $ipw / 2.0}]]
    set W [expr {2 * $xc}]
    set colx1 [expr {0.54 + $t + 0.4}]                ;# left column rows start
    set colx2 [expr {$colx1 + $colw}]

    # ---- NMOS: rows from the bottom, one tap stripe (VSSA) under each row ----
    set nx1 [expr {$xc - $sfw / 2.0}]
    set ys 1.4                                        ;# bottom ring side, under the VSSA strap
    set sfA {A {S VSSA D FP G VBN} B {S VSSA D FN G VBN}}
    set rows {}
    foreach r {1 2 3 4} seq {dABABABABAd dBABABABABd dABABABABAd dBABABABABd} {
        set yb [expr {$ys + $t + 0.35}]
        ota_fc_row sf$r nmos 12 6 $nx1 $yb $seq $sfA {FP FN} VSSA
        set ys [expr {$yb + 12 + 0.65}]
        ota_fc_tapbox p [expr {$nx1 - 1.0}] $ys [expr {$nx1 + $sfw + 1.0}] [expr {$ys + $t}]
    }
    set yb [expr {$ys + $t + 0.35}]
    set scw [expr {14 * 3.06 + 13 * $g}]
    ota_fc_row sc nmos 4 1 [expr {$xc - $scw / 2.0}] $yb DABABABABABABD \
        {A {S VSSA D FP G CMC} B {S VSSA D FN G CMC}} {FP FN} VSSA
    set ys [expr {$yb + 4 + 0.65}]
    ota_fc_tapbox p [expr {$nx1 - 1.0}] $ys [expr {$nx1 + $sfw + 1.0}] [expr {$ys + $t}]
    set yb [expr {$ys + $t + 0.35}]
    set cnw [expr {36 * 3.06 + 35 * $g}]
    ota_fc_row cn nmos 4 1 [expr {$xc - $cnw / 2.0}] $yb D[string repeat AB 17]D \
        {A {S FP D OUTP G VBNC} B {S FN D OUTN G VBNC}} {FP OUTP OUTN FN} VSSA
    set ys [expr {$yb + 4 + 0.65}]
    set ntop [expr {$ys + $t}]
    ota_fc_ring p [expr {$nx1 - 1.0}] 1.4 [expr {$nx1 + $sfw + 1.0}] $ntop
    # VSSA strap along the bottom edge, on the ring's bottom side (via1 run), edge to edge
    ota_fc_vias via1 [expr {$nx1 - 1.0}] 1.4 [expr {$nx1 + $sfw + 1.0}] 2.0
    ota_fc_port VSSA 2 metal2 0 0 $W 2.0 w

    # ---- VDDA strap between the sections: 0.5 um over the cascodes' gate strap, 2 um wide ----
    set vs [expr {$yb + 4 + 0.40 + 0.5}]
    set pb [expr {$vs + 1.4}]                         ;# bottom ring sides of the PMOS wells
    ota_fc_port VDDA 1 metal2 0 $vs $W [expr {$vs + 2.0}] w

    # ---- PMOS columns (VDDA wells): cascodes at the bottom (next to the NMOS cascodes), loads, tail ----
    set cpA {A {S LP D OUTP G VBPC} B {S LN D OUTN G VBPC}}
    set lA  {A {S VDDA D LP G VBP} B {S VDDA D LN G VBP}}
    set mtA {A {S VDDA D TAIL G VBP}}
    foreach side {L R} {
        if {$side eq "L"} {
            set cx1 $colx1
            set cpx [expr {$colx2 - $cpw}]            ;# cascodes at the inner end: short outputs
            set s13 D[string repeat AB 6]AD
        } else {
            set cx1 [expr {$W - $colx2}]
            set cpx $cx1
            set s13 D[string repeat BA 6]BD
        }
        set yb [expr {$pb + $t + 0.35}]
        ota_fc_row cp$side pmos 2 0.3 $cpx $yb $s13 $cpA {LP OUTP OUTN LN} VDDA
        set ys [expr {$yb + 2 + 0.65}]
        ota_fc_tapbox n [expr {$cx1 - 1.0}] $ys [expr {$cx1 + $colw + 1.0}] [expr {$ys + $t}]
        set yb [expr {$ys + $t + 0.35}]
        ota_fc_row l$side pmos 4 1 $cx1 $yb $s13 $lA {LP LN} VDDA
        set ys [expr {$yb + 4 + 0.65}]
        ota_fc_tapbox n [expr {$cx1 - 1.0}] $ys [expr {$cx1 + $colw + 1.0}] [expr {$ys + $t}]
        set yb [expr {$ys + $t + 0.35}]
        ota_fc_row mt$side pmos 4 1 $cx1 $yb D[string repeat A 13]D $mtA {TAIL} VDDA
        set ctop [expr {$yb + 4 + 0.65 + $t}]
        set rx1 [expr {$cx1 - 1.0}]
        set rx2 [expr {$cx1 + $colw + 1.0}]
        ota_fc_ring n $rx1 $pb $rx2 $ctop
        ota_fc_rect nwell [expr {$rx1 - 0.24}] [expr {$pb - 0.24}] [expr {$rx2 + 0.24}] [expr {$ctop + 0.24}]
        ota_fc_vias via1 $rx1 $pb $rx2 [expr {$pb + $t}]
        set ::ota_fc_col($side) [list $rx1 $rx2]
    }
    set mty [lindex $::ota_fc_row(mtL,trk,TAIL) 2]

    # ---- input pair well (TAIL), two rows, common centroid; INP/INN on band 1 alternately ----
    set ipA {A {S TAIL D FN G INP} B {S TAIL D FP G INN}}
    set yb [expr {$pb + $t + 0.35}]
    ota_fc_row ip1 pmos 10 0.3 $ipx1 $yb DABBAABBAABBAD $ipA {FP FN} TAIL A
    set ys [expr {$yb + 10 + 1.2}]
    ota_fc_tapbox n [expr {$ipx1 - 1.0}] $ys [expr {$ipx1 + $ipw + 1.0}] [expr {$ys + $t}]
    set yb [expr {$ys + $t + 0.35}]
    ota_fc_row ip2 pmos 10 0.3 $ipx1 $yb DBAABBAABBAABD $ipA {FP FN} TAIL B
    set itop [expr {$yb + 10 + 1.2 + $t}]
    set ix1 [expr {$ipx1 - 1.0}]
    set ix2 [expr {$ipx1 + $ipw + 1.0}]
    ota_fc_ring n $ix1 $pb $ix2 $itop
    ota_fc_rect nwell [expr {$ix1 - 0.24}] [expr {$pb - 0.24}] [expr {$ix2 + 0.24}] [expr {$itop + 0.24}]
    # TAIL: each tail half's drain track runs in Metal2 to the pair well's ring (TAIL), via1 run there
    set tw [lindex $::ota_fc_row(mtL,trk,TAIL) 3]
    ota_fc_rect metal2 [lindex $::ota_fc_row(mtL,trk,TAIL) 1] [expr {$mty - $tw / 2}] [expr {$ix1 + $t}] [expr {$mty + $tw / 2}]
    ota_fc_rect metal2 [expr {$ix2 - $t}] [expr {$mty - $tw / 2}] [lindex $::ota_fc_row(mtR,trk,TAIL) 0] [expr {$mty + $tw / 2}]
    ota_fc_vias via1 $ix1 [expr {$mty - $tw / 2}] [expr {$ix1 + $t}] [expr {$mty + $tw / 2}]
    ota_fc_vias via1 [expr {$ix2 - $t}] [expr {$mty - $tw / 2}] $ix2 [expr {$mty + $tw / 2}]

    # ---- joining wires above the pair well, then the port stubs to the top edge ----
    set jy [expr {$itop + 0.24 + 0.6}]
    set H [expr {$jy + 4 * 0.9 + 1.0}]
    set nrows {sf1 sf2 sf3 sf4 sc cn}
    # FP/FN: pair drains down to the cascodes and sinks, interleaved (mirror with P and N swapped)
    set ybot [lindex $::ota_fc_row(sf1,trk,FP) 2]
    set ip2y [lindex $::ota_fc_row(ip2,trk,FN) 2]
    foreach {net dx} {FP -9 FN -3 FP 3 FN 9} {
        set n2 [expr {$net eq "FP" ? "FN" : "FP"}]
        ota_fc_line $net [expr {$xc + $dx}] [expr {$ybot - 0.3}] [expr {$ip2y + 0.6}] [concat $nrows ip1 ip2]
    }
    # INP/INN: both pair rows, up to the top edge
    set iy [lindex $::ota_fc_row(ip1,g1) 3]
    ota_fc_line INP [expr {$xc - 6}] [expr {$iy - 0.3}] $H {ip1 ip2}
    ota_fc_line INN [expr {$xc + 6}] [expr {$iy - 0.3}] $H {ip1 ip2}
    # column lines: left at xc - d, right at xc + d with P and N swapped
    set cny [lindex $::ota_fc_row(cn,trk,FP) 2]
    set mtg [lindex $::ota_fc_row(mtL,g1) 3]
    set cpy [lindex $::ota_fc_row(cpL,trk,LP) 2]
    set j(LP) $jy
    set j(LN) [expr {$jy + 0.9}]
    set j(VBPC) [expr {$jy + 1.8}]
    set j(VBP) [expr {$jy + 2.7}]
    foreach side {L R} s {-1 1} {
        set sw [expr {$side eq "L" ? {} : {P N N P}}]
        set op [expr {$side eq "L" ? "OUTP" : "OUTN"}]
        set on [expr {$side eq "L" ? "OUTN" : "OUTP"}]
        set lp [expr {$side eq "L" ? "LP" : "LN"}]
        set ln [expr {$side eq "L" ? "LN" : "LP"}]
        # outputs: cascode drains (PMOS and NMOS); the left OUTP and right OUTN go on to the top edge
        ota_fc_line $op [expr {$xc + $s * 24.5}] [expr {$cny - 0.5}] $H [list cn cp$side]
        ota_fc_line $on [expr {$xc + $s * 28}] [expr {$cny - 0.5}] [expr {$cpy + 2.0}] [list cn cp$side]
        # load drains to cascode sources, then on to the joining wires
        ota_fc_line $lp [expr {$xc + $s * 31.5}] [expr {$cpy - 0.3}] [expr {$j($lp) + 0.5}] [list cp$side l$side]
        ota_fc_line $ln [expr {$xc + $s * 35}] [expr {$cpy - 0.3}] [expr {$j($ln) + 0.5}] [list cp$side l$side]
        set cg [lindex $::ota_fc_row(cp$side,g1) 3]
        ota_fc_line VBPC [expr {$xc + $s * 38.5}] [expr {$cg - 0.3}] [expr {$side eq "L" ? $H : $j(VBPC) + 0.5}] [list cp$side]
        set lg [lindex $::ota_fc_row(l$side,g1) 3]
        ota_fc_line VBP [expr {$xc + $s * 42}] [expr {$lg - 0.3}] [expr {$side eq "L" ? $H : $j(VBP) + 0.5}] [list l$side mt$side]
        # NMOS gates: both sides for symmetry, the left one on to the top edge
        set top [expr {$side eq "L" ? $H : [lindex $::ota_fc_row(cn,g1) 3] + 0.3}]
        ota_fc_line CMC [expr {$xc + $s * 17}] [expr {[lindex $::ota_fc_row(sc,g1) 3] - 0.3}] \
            [expr {$side eq "L" ? $H : [lindex $::ota_fc_row(sc,g1) 3] + 0.3}] {sc}
        ota_fc_line VBNC [expr {$xc + $s * 50}] [expr {[lindex $::ota_fc_row(cn,g1) 3] - 0.3}] $top {cn}
        ota_fc_line VBN [expr {$xc + $s * 56}] [expr {[lindex $::ota_fc_row(sf1,g1) 3] - 0.3}] \
            [expr {$side eq "L" ? $H : [lindex $::ota_fc_row(sf4,g1) 3] + 0.3}] {sf1 sf2 sf3 sf4}
    }
    # joining wires (Metal2) across the pair well: the split nets of the two columns
    foreach {net a b} [list LP -31.5 35 LN -35 31.5 VBPC -38.5 38.5 VBP -42 42] {
        ota_fc_rect metal2 [expr {$xc + $a - 0.3}] $j($net) [expr {$xc + $b + 0.3}] [expr {$j($net) + 0.5}]
        ota_fc_via via2 [expr {$xc + $a}] [expr {$j($net) + 0.25}]
        ota_fc_via via2 [expr {$xc + $b}] [expr {$j($net) + 0.25}]
    }
    # ports on the top edge: Metal3 stubs of the lines, schematic order
    set k 3
    foreach {net x} [list INP [expr {$xc - 6}] INN [expr {$xc + 6}] OUTP [expr {$xc - 24.5}] \
                         OUTN [expr {$xc + 24.5}] CMC [expr {$xc - 17}] VBP [expr {$xc - 42}] \
                         VBPC [expr {$xc - 38.5}] VBN [expr {$xc - 56}] VBNC [expr {$xc - 50}]] {
        ota_fc_port $net $k metal3 [expr {$x - 0.2}] [expr {$H - 0.6}] [expr {$x + 0.2}] $H n
        incr k
    }
    set ::ota_fc_size [list $W $H]
    puts "ota_fc: $W x $H um"
    select clear
    save ota_fc
}
# ==== end ota_fc ====================================================================================

# ==== cmfb_sc =======================================================================================
# Floorplan (y up, um; the cell is symmetric about the axis x = 22, side P left, side N right):
#   y  0.0-17.5  sense caps XCSP | XCSN side by side, bottom plates (CMC) joined into one Metal5 plate
#   y 18.1-27.5  switched caps XCCAP XCCBP | XCCBN XCCAN, side N the mirror of side P
#   y 27.5-31.5  stack tops and the channel: Metal3 tracks (CMC lowest, then the cap plates, the
#                output), Metal4 drops from the switched caps' stacks, Metal2 drops from the switches
#   y 32.0-36.3  NMOS row in a p-tap ring (VSSA strap on Metal3 over its lower side)
#   y 36.7-41.8  PMOS row in an n-well with an n-tap ring (VDDA strap on Metal3 over its upper side)
#   y 42.0-43.5  VCMO and VBX tracks, port stubs to the top edge
# The region below y = 31.6 is the capacitor area; Metal4 is used only there, in the plates' via
# stacks. Each transmission gate is a column: its PMOS straight above its NMOS, the two joined by Metal2
# over the rings. Clocks are Metal1 lines inside the rings, P1x above the devices and P2x below them
# (each gate contacted on one side only). CMC's riser to its port crosses the rows at the axis on
# Metal3 over a VSSA Metal2 strip, which lies between it and the four clock lines.

namespace eval cmfb_sc {
    variable W  44.0        ;# cell width; the axis of symmetry is at W/2
    variable X0 22.0
    variable yn 34.5        ;# NMOS row centre
    variable yp 38.9        ;# PMOS row centre
    variable pitch 2.3      ;# transmission-gate column pitch
    # Metal3 track centres (channel below the rows, bias tracks above them)
    variable trk
    array set trk {CMC 28.3 CB 28.9 CA 29.5 OB 30.1 OA 30.7 OUT 31.3 VCMO 42.2 VBX 42.8}
    variable ytop 43.5      ;# top edge, where the signal ports end
    # the capacitor area with its stacks and the channel (Metal4 inside): the level above routes
    # nothing over it (x1 y1 x2 y2, cell um)
    variable caparea {0 0 44 31.6}
}

# paint LAYER over x1 y1 x2 y2 (um); on side N the rectangle is mirrored about the axis
proc cmfb_sc_paint {side layer x1 y1 x2 y2} {
    if {$side eq "N"} {
        set t [expr {$cmfb_sc::W - $x2}]; set x2 [expr {$cmfb_sc::W - $x1}]; set x1 $t
    }
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# LAYER centred on (x, y), half sizes hw and hh
proc cmfb_sc_at {side layer x y hw hh} {
    cmfb_sc_paint $side $layer [expr {$x - $hw}] [expr {$y - $hh}] [expr {$x + $hw}] [expr {$y + $hh}]
}

# a vertical wire of half width hw at x, from y1 to y2
proc cmfb_sc_vwire {side layer x hw y1 y2} {
    cmfb_sc_paint $side $layer [expr {$x - $hw}] $y1 [expr {$x + $hw}] $y2
}

# x of a column's centre on side P, position 1 (outer) to 8 (next to the axis)
proc cmfb_sc_col {pos} {
    return [expr {$cmfb_sc::X0 - 1.6 - (8 - $pos) * $cmfb_sc::pitch}]
}

# a kit device placed with its diffusion centred on (cx, cy); the generator puts the instance's
# lower-left corner at the box, so the offsets below are the device's own half sizes
proc cmfb_sc_fet {name type cx cy topc} {
    set botc [expr {1 - $topc}]
    if {$type eq "n"} {
        set dx 0.59; set dy [expr {$botc ? 1.12 : 0.93}]
        set gen sg13g2::sg13_lv_nmos; set l 0.5
    } else {
        set dx 0.715; set dy [expr {$botc ? 1.12 : 1.06}]
        set gen sg13g2::sg13_lv_pmos; set l 0.13
    }
    set x [format %.3fum [expr {$cx - $dx}]]; set y [format %.3fum [expr {$cy - $dy}]]
    box $x $y $x $y
    # own vias (viasrc/viadrn/viagate 0): the generator's Metal2 patches fail M2.d
    magic::gencell $gen $name w 1.5 l $l nf 1 guard 0 viasrc 0 viadrn 0 viagate 0 topc $topc botc $botc
}

# Via1 (or Via2) cut area of 0.26 x 0.29 centred on (x, y): one cut, 0.035/0.05 enclosure
proc cmfb_sc_via {side type x y} {
    cmfb_sc_at $side $type $x $y 0.13 0.145
}

# one transmission gate: column pos on side P or N; terminal a (cap plate) on the column's axis-facing
# side, terminal b (VCMO, VBX, output or CMC) on the other; p1: 1 for a P1 clock (gate contacts on
# top, to P1D/P1DB), 0 for P2 (gate contacts below, to P2D/P2DB)
proc cmfb_sc_tg {side pos inst anet bnet p1} {
    variable ::cmfb_sc::trk
    set yn $cmfb_sc::yn; set yp $cmfb_sc::yp
    set c [cmfb_sc_col $pos]
    set cm [expr {$side eq "N" ? $cmfb_sc::W - $c : $c}]
    cmfb_sc_fet XMN$inst n $cm $yn $p1
    cmfb_sc_fet XMP$inst p $cm $yp $p1
    set xa [expr {$c + 0.44}]; set xb [expr {$c - 0.44}]
    # NMOS contacts up to Metal2; PMOS contacts (0.255 off centre) reach the same x on Metal1 pads
    foreach x [list $xa $xb] {
        cmfb_sc_via $side via1 $x $yn
        set x0 [expr {$x > $c ? $c + 0.125 : $x - 0.13}]
        set x1 [expr {$x > $c ? $x + 0.13 : $c - 0.125}]
        cmfb_sc_paint $side metal1 $x0 [expr {$yp - 0.145}] $x1 [expr {$yp + 0.145}]
        cmfb_sc_via $side via1 $x $yp
    }
    # a: down to its plate's channel track
    set ya $trk([cmfb_sc_trackof $anet])
    cmfb_sc_vwire $side metal2 $xa 0.13 [expr {$ya - 0.15}] [expr {$yp + 0.145}]
    cmfb_sc_at $side via2 $xa $ya 0.13 0.15
    # b: bias nets up to their tracks above the rows, the output and CMC down into the channel
    set yb $trk([cmfb_sc_trackof $bnet])
    if {$yb > $yp} {
        cmfb_sc_vwire $side metal2 $xb 0.13 [expr {$yn - 0.145}] [expr {$yb + 0.15}]
    } else {
        cmfb_sc_vwire $side metal2 $xb 0.13 [expr {$yb - 0.15}] [expr {$yp + 0.145}]
    }
    cmfb_sc_at $side via2 $xb $yb 0.13 0.15
    return [list $xa $xb]
}

# channel track of a net: OAP/OAN share track OA, and so on
proc cmfb_sc_trackof {net} {
    switch -glob -- $net {
        CMC - VCMO - VBX {return $net}
        OUT? {return OUT}
        O?? {return [string range $net 0 1]}
        C?? {return [string range $net 0 1]}
        default {return $net}
    }
}

# top-plate stack of a switched cap: TopMetal1 tab up out of the MIM, TopVia1 onto a Metal5 island
# above the bottom plate, Via4 and a Metal4 drop up to the track at yt. The island is 0.26 above the
# plate (top edge 27.49): the plate is wider than 0.39 and the island runs 1.31 along it, so M5.e's
# 0.24 applies, not M5.b's 0.21.
proc cmfb_sc_topstack {side sx yt} {
    cmfb_sc_paint $side metal6 [expr {$sx - 0.82}] 25.95 [expr {$sx + 0.82}] 28.89
    cmfb_sc_paint $side metal5 [expr {$sx - 0.41}] 27.75 [expr {$sx + 0.9}] 28.57
    cmfb_sc_paint $side via5 [expr {$sx - 0.31}] 27.85 [expr {$sx + 0.31}] 28.47
    cmfb_sc_paint $side via4 [expr {$sx + 0.45}] 27.85 [expr {$sx + 0.75}] 28.15
    cmfb_sc_paint $side metal4 [expr {$sx + 0.4}] 27.8 [expr {$sx + 0.8}] [expr {$yt + 0.15}]
    cmfb_sc_at $side via3 [expr {$sx + 0.6}] $yt 0.15 0.15
}

# bottom-plate stack of a switched cap: Via4 in the plate's 0.6 um margin above the MIM, Metal4 drop
proc cmfb_sc_botstack {side cx yt} {
    cmfb_sc_paint $side via4 [expr {$cx - 0.15}] 27.1 [expr {$cx + 0.15}] 27.4
    cmfb_sc_paint $side metal4 [expr {$cx - 0.2}] 27.05 [expr {$cx + 0.2}] [expr {$yt + 0.15}]
    cmfb_sc_at $side via3 $cx $yt 0.15 0.15
}

# a guard ring: 0.5 um tap diffusion band with a 0.3 um contact band (and its Metal1) inside
proc cmfb_sc_ring {diff cont x1 y1 x2 y2} {
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + 0.5}]  $x1 [expr {$y2 - 0.5}] $x2 $y2 \
                           $x1 $y1 [expr {$x1 + 0.5}] $y2  [expr {$x2 - 0.5}] $y1 $x2 $y2] {
        cmfb_sc_paint P $diff $a $b $c $d
    }
    foreach {a b c d} [list [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y1 + 0.4}] \
                           [expr {$x1 + 0.1}] [expr {$y2 - 0.4}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}] \
                           [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x1 + 0.4}] [expr {$y2 - 0.1}] \
                           [expr {$x2 - 0.4}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]] {
        cmfb_sc_paint P $cont $a $b $c $d
    }
}

# a supply strap's tie to its ring at x: Via1 and Via2 side by side on a 0.72 um Metal2 patch
proc cmfb_sc_tie {x y} {
    cmfb_sc_paint P metal2 [expr {$x - 0.36}] [expr {$y - 0.145}] [expr {$x + 0.36}] [expr {$y + 0.145}]
    cmfb_sc_paint P via1 [expr {$x - 0.36}] [expr {$y - 0.145}] [expr {$x - 0.07}] [expr {$y + 0.145}]
    cmfb_sc_paint P via2 [expr {$x + 0.07}] [expr {$y - 0.145}] [expr {$x + 0.36}] [expr {$y + 0.145}]
}

# a port: label on the rectangle, in the schematic's order, and recorded for the level above
proc cmfb_sc_port {name n layer x1 y1 x2 y2 facing} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name $facing $layer
    port make $n
    set r {}
    foreach v [list $x1 $y1 $x2 $y2] {lappend r [format %.3f $v]}
    set ::port(cmfb_sc,$name) [list $layer {*}$r]
}

proc draw_cmfb_sc {} {
    variable ::cmfb_sc::trk
    set W $cmfb_sc::W; set X0 $cmfb_sc::X0; set yn $cmfb_sc::yn; set yp $cmfb_sc::yp
    set ytop $cmfb_sc::ytop
    # start from an empty cell: 'load' would read the last run's cmfb_sc.mag from LAYOUT_OUT and
    # draw over it
    file delete -force cmfb_sc.mag
    load cmfb_sc -silent
    box values 0 0 0 0

    # ---- capacitors -------------------------------------------------------------------------------
    # Sense caps: MIMs 1.3 apart (their top plates then keep TM1.b's 1.64), bottom plates joined by
    # Metal5 over the full height of the 0.1 gap left between them: one CMC plate, nothing else
    # under or between them.
    box 4.42um 0um 4.42um 0um
    magic::gencell sg13g2::cap_cmim XCSP w 16.33 l 16.33
    box 22.05um 0um 22.05um 0um
    magic::gencell sg13g2::cap_cmim XCSN w 16.33 l 16.33
    cmfb_sc_paint P metal5 [expr {$X0 - 0.3}] 0 [expr {$X0 + 0.3}] 17.53
    # Switched caps in one row 0.6 above (plates 0.6 apart, MIMs 1.8): A outside, B inside, side N the
    # mirror of side P; all four have their stacks above them and the sense plate below.
    foreach {name x} {XCCAP 2.08 XCCBP 12.04 XCCBN 22.6 XCCAN 32.56} {
        box ${x}um 18.13um ${x}um 18.13um
        magic::gencell sg13g2::cap_cmim $name w 8.16 l 8.16
    }

    # ---- switches ----------------------------------------------------------------------------------
    # Column order from the outside in: the bias-side gates (1: VCMO, 2: VBX) outside, under their
    # tracks above the rows; the output gates (3) and the CMC gates (4) next to the axis, so the CMC
    # track stays short. p1 = 1: the gate is clocked by P1D/P1DB.
    set xs {}
    foreach side {P N} {
        set s $side
        foreach {pos inst a b p1} [list \
                1 A${s}1 OA$s VCMO 1   2 A${s}2 CA$s VBX 1   3 B${s}1 OB$s VCMO 0 \
                4 B${s}2 CB$s VBX 0    5 A${s}3 OA$s OUT$s 0  6 B${s}3 OB$s OUT$s 1 \
                7 A${s}4 CA$s CMC 0    8 B${s}4 CB$s CMC 1] {
            lassign [cmfb_sc_tg $side $pos $inst $a $b $p1] xa xb
            lappend span($side,[cmfb_sc_trackof $a]) $xa
            lappend span($side,[cmfb_sc_trackof $b]) $xb
        }
    }

    # ---- clock lines (Metal1, inside the rings; each gate's contact sits on its own clock only) ------
    set xl 1.95
    foreach {y net} [list [expr {$yn + 0.99}] P1D [expr {$yn - 0.99}] P2D \
                          [expr {$yp + 0.99}] P1DB [expr {$yp - 0.99}] P2DB] {
        cmfb_sc_paint P metal1 $xl [expr {$y - 0.1}] [expr {$W - $xl}] [expr {$y + 0.1}]
    }
    # risers to the top edge at the rows' ends: P1 clocks on side P, P2 clocks on side N
    foreach {side x y net} [list P 2.7 [expr {$yn + 0.99}] P1D  P 2.1 [expr {$yp + 0.99}] P1DB \
                                 N 2.7 [expr {$yn - 0.99}] P2D  N 2.1 [expr {$yp - 0.99}] P2DB] {
        cmfb_sc_at $side metal1 $x $y 0.15 0.15
        cmfb_sc_via $side via1 $x $y
        cmfb_sc_paint $side metal2 [expr {$x - 0.13}] [expr {$y - 0.145}] [expr {$x + 0.13}] $ytop
        set rx($net) [expr {$side eq "N" ? $W - $x : $x}]
    }

    # ---- rings and wells ---------------------------------------------------------------------------
    cmfb_sc_ring psd psc 1.0 32.0 [expr {$W - 1.0}] 36.3
    cmfb_sc_paint P nwell 0.7 36.7 [expr {$W - 0.7}] 41.8
    cmfb_sc_ring nsd nsc 1.0 37.0 [expr {$W - 1.0}] 41.5
    # supply straps on Metal3 from edge to edge, tied to the rings between the columns
    cmfb_sc_paint P metal3 0 31.95 $W 32.55
    cmfb_sc_paint P metal3 0 41.05 $W 41.45
    set ties {}
    for {set k 1} {$k < 8} {incr k} {
        set x [expr {[cmfb_sc_col $k] + 1.15}]
        lappend ties $x [expr {$W - $x}]
    }
    foreach x $ties {
        cmfb_sc_tie $x 41.25
    }
    # the VSSA strap also at the rows' ends (the clock risers there start above it)
    foreach x [concat $ties 2.0 [expr {$W - 2.0}]] {
        cmfb_sc_tie $x 32.25
    }

    # ---- capacitor stacks --------------------------------------------------------------------------
    foreach side {P N} {
        # every switched cap has its stacks at the same place: top plate 1.2 left of its centre,
        # bottom plate 0.3 right of it (centres: XCCA 6.76, XCCB 16.72)
        foreach {cc o c} {6.76 OA CA 16.72 OB CB} {
            cmfb_sc_topstack $side [expr {$cc - 1.2}] $trk($o); lappend span($side,$o) [expr {$cc - 0.6}]
            cmfb_sc_botstack $side [expr {$cc + 0.3}] $trk($c); lappend span($side,$c) [expr {$cc + 0.3}]
        }
        # sense cap top plate (output): TopMetal1 tab out to the left of the MIM, TopVia1 on a Metal5
        # island, Via4 and Via3, then a Metal3 riser along the outer edge up to the output track
        cmfb_sc_paint $side metal6 0.88 14.5 6.0 16.14
        cmfb_sc_paint $side metal5 1.0 13.5 2.22 15.92
        cmfb_sc_paint $side via5 1.3 15.0 1.92 15.62
        cmfb_sc_paint $side via4 1.05 13.6 1.35 13.9
        cmfb_sc_paint $side metal4 1.0 13.55 1.4 14.6
        cmfb_sc_paint $side via3 1.05 14.25 1.35 14.55
        cmfb_sc_paint $side metal3 1.0 14.2 1.4 $trk(OUT)
        # output port riser at the outer edge
        cmfb_sc_via $side via2 0.43 $trk(OUT)
        cmfb_sc_paint $side metal2 0.3 [expr {$trk(OUT) - 0.145}] 0.56 $ytop
        lappend span($side,OUT) 0.3
        # channel tracks of this side
        foreach t {OA OB CA CB OUT} {
            set lo [tcl::mathfunc::min {*}$span($side,$t)]
            set hi [tcl::mathfunc::max {*}$span($side,$t)]
            cmfb_sc_paint $side metal3 [expr {$lo - 0.13}] [expr {$trk($t) - 0.15}] \
                [expr {$hi + 0.15}] [expr {$trk($t) + 0.15}]
        }
    }

    # ---- CMC ---------------------------------------------------------------------------------------
    # Via4 and Via3 on the joined sense plates between the MIMs, one Metal3 riser on the axis (between
    # the switched caps) straight into the CMC track
    cmfb_sc_paint P via4 [expr {$X0 - 0.145}] 15.0 [expr {$X0 + 0.145}] 16.0
    cmfb_sc_paint P metal4 [expr {$X0 - 0.2}] 14.95 [expr {$X0 + 0.2}] 17.35
    cmfb_sc_paint P via3 [expr {$X0 - 0.145}] 16.3 [expr {$X0 + 0.145}] 17.3
    cmfb_sc_paint P metal3 [expr {$X0 - 0.2}] 16.25 [expr {$X0 + 0.2}] $trk(CMC)
    set lo [tcl::mathfunc::min {*}$span(P,CMC)]
    cmfb_sc_at P metal3 $X0 $trk(CMC) [expr {$X0 - $lo + 0.13}] 0.15
    # up through the VSSA strap on Metal2, over the rows on Metal3 above a VSSA Metal2 strip (the
    # clock lines cross under the strip), then Metal2 again under the VDDA strap to the top edge
    cmfb_sc_via P via2 $X0 $trk(CMC)
    cmfb_sc_paint P metal2 [expr {$X0 - 0.13}] [expr {$trk(CMC) - 0.145}] [expr {$X0 + 0.13}] 33.06
    cmfb_sc_paint P via2 [expr {$X0 - 0.13}] 32.76 [expr {$X0 + 0.13}] 33.06
    cmfb_sc_paint P metal3 [expr {$X0 - 0.15}] 32.76 [expr {$X0 + 0.15}] 40.81
    cmfb_sc_paint P via2 [expr {$X0 - 0.13}] 40.51 [expr {$X0 + 0.13}] 40.81
    cmfb_sc_paint P metal2 [expr {$X0 - 0.13}] 40.51 [expr {$X0 + 0.13}] $ytop
    cmfb_sc_paint P metal2 [expr {$X0 - 0.75}] 33.3 [expr {$X0 + 0.75}] 40.3
    foreach x [list [expr {$X0 - 0.6}] [expr {$X0 + 0.6}]] {
        cmfb_sc_via P via1 $x 36.05
    }

    # ---- bias tracks above the rows, their stubs to the top edge ----------------------------------
    foreach {t side xs} [list VCMO P 12.35 VBX N 12.35] {
        set lo [tcl::mathfunc::min {*}$span(P,$t)]
        cmfb_sc_at P metal3 $X0 $trk($t) [expr {$X0 - $lo + 0.13}] 0.15
        cmfb_sc_via $side via2 $xs $trk($t)
        cmfb_sc_vwire $side metal2 $xs 0.13 [expr {$trk($t) - 0.145}] $ytop
        set rx($t) [expr {$side eq "N" ? $W - $xs : $xs}]
    }

    # ---- ports (schematic order) ------------------------------------------------------------------
    cmfb_sc_port VDDA 1 metal3 0 41.05 $W 41.45 w
    cmfb_sc_port VSSA 2 metal3 0 31.95 $W 32.55 w
    set rx(OUTP) 0.43; set rx(OUTN) [expr {$W - 0.43}]; set rx(CMC) $X0
    set n 3
    foreach net {OUTP OUTN CMC VBX VCMO P1D P1DB P2D P2DB} {
        set x $rx($net)
        cmfb_sc_port $net $n metal2 [expr {$x - 0.13}] [expr {$ytop - 0.5}] [expr {$x + 0.13}] $ytop n
        incr n
    }
    select clear
}
# ==== end cmfb_sc ===================================================================================

# ==== int1 ==========================================================================================
# int1 is drawn as two subcells of its own and the assembly around ota_fc and cmfb_sc:
#   int1_caps  the 72 cap_cmim units of both sides in one common-centroid array inside a ring of dummy
#              units, over a grounded Metal4 plane, with a routing band under it that joins each net's
#              column tracks; every net leaves on the band's bottom edge.
#   int1_sw    the switches in one row under the array, NMOS in p-tap rings on VSSA, PMOS in n-wells
#              with n-tap rings on VDDA.
# Sizes come from the unit's outline and the kit's rules (um); the subcells' sizes and ports are read
# at run time from their bounding boxes and ::port entries.

# a dict's value, or an empty list
proc int1_dget {d k} {expr {[dict exists $d $k] ? [dict get $d $k] : {}}}

# paint one rectangle (um)
proc int1_r {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# The array: 12 columns x 6 rows of units. A quadrant cell (c, r), c 0..5, r 0..2, holds one group and
# gives four units: side A at (c, r) and (11-c, 5-r), side B at the mirror images (11-c, r) and
# (c, 5-r). Each group of either side is thus centred on the array's centre (its units pair off
# through it), and side B is side A mirrored left to right, so both sides see the same gradients
# (a two-unit group cannot be point-symmetric to its twin and centred at once: they would share
# places). Cs and Cr (the input and reference ratios to Cint1) take the two middle columns, their
# replicas C4s and C4r the next, C3 and Cint1 the outside.
set ::int1_quad {
    {Cint Cint Cint}
    {Cint Cint Cint}
    {C3   Cint Cint}
    {C3   C3   C3}
    {C4s  C4rA C4rB}
    {Cs   CrA  CrB}
}
# group: top and bottom net on side A, then on side B (top plate = TopMetal1 = first terminal)
array set ::int1_grp {
    Cs   {SA BSA   SB BSB}
    CrA  {SA CRPA  SB CRNA}
    CrB  {SA CRPB  SB CRNB}
    Cint {IA1 IA2  IB1 IB2}
    C3   {QA OUTP  QB OUTN}
    C4s  {QA B4A   QB B4B}
    C4rA {QA C4RPA QB C4RNA}
    C4rB {QA C4RPB QB C4RNB}
}

# side A's net -> side B's, and back
foreach {g nets} [array get ::int1_grp] {
    lassign $nets ta ba tb bb
    array set ::int1_ab [list $ta $tb $tb $ta $ba $bb $bb $ba]
}

# unit at (c, r): side, top net, bottom net
proc int1_unit {c r} {
    set qr [expr {$r <= 2 ? $r : 5 - $r}]
    set qc [expr {$c <= 5 ? $c : 11 - $c}]
    set side [expr {(($c <= 5) == ($r <= 2)) ? "A" : "B"}]
    lassign $::int1_grp([lindex $::int1_quad $qc $qr]) ta ba tb bb
    return [expr {$side eq "A" ? [list A $ta $ba] : [list B $tb $bb]}]
}

proc int1_caps {} {
    file delete -force int1_caps.mag    ;# start from an empty cell, not last run's file
    load int1_caps -silent
    set U 14.06        ;# unit outline: the Metal5 bottom plate of a 12.86 um cap_cmim (0.6 um MIM.c)
    set TM 0.80        ;# its TopMetal1 top plate lies 0.8 um inside the outline
    set CH 10.40       ;# channel: three TopMetal1 tracks (1.8 wide, 1.64 apart, 0.84 off the plates)
    set RG 1.00        ;# gap between rows: tabs leave sideways, so only the plates' spacing counts
    set PX [expr {$U + $CH}]
    set PY [expr {$U + $RG}]
    set TW 1.80        ;# TopMetal1 track (TM1.a 1.64)
    set TS 1.64        ;# TopMetal1 space (TM1.b)
    set MW 0.60        ;# Metal4 track
    set MP 1.20        ;# Metal4 pitch
    set NI 14; set NJ 8 ;# grid with the dummy ring: i = c + 1, j = r + 1
    set W [expr {($NI - 1) * $PX + $U}]
    set H [expr {($NJ - 1) * $PY + $U}]
    set TIE 3.0        ;# dummy tie pads reach this far out of the ring

    # --- units: one generated cell, placed 112 times ---
    box 0 0 0 0
    magic::gencell sg13g2::cap_cmim int1_tmp w 12.86 l 12.86
    set unit [lindex [cellname list children int1_caps] 0]
    select cell int1_tmp
    delete
    for {set j 0} {$j < $NJ} {incr j} {
        for {set i 0} {$i < $NI} {incr i} {
            set x [expr {$i * $PX}]; set y [expr {$j * $PY}]
            box ${x}um ${y}um ${x}um ${y}um
            getcell $unit
            if {$i == 0 || $i == $NI - 1 || $j == 0 || $j == $NJ - 1} {
                identify CD_${i}_$j
            } else {
                identify C_[expr {$i - 1}]_[expr {$j - 1}]
            }
        }
    }
    select clear

    # --- tracks: which nets leave each column, and where ---
    # Bottom plates: a Metal5 tab into the channel on the column's outer side (left for columns 0..5,
    # right for 6..11, so the centre channel carries no bottom plate) down to a Metal4 track.
    # Top plates: side A's units into the left channel, side B's into the right one, on TopMetal1;
    # a column's tracks on one side are ordered so that a nearer track ends below every farther tab.
    set bot {}      ;# channel k (between grid i = k and k + 1) -> list of bottom nets
    set tops {}     ;# "k L" / "k R" -> top nets, nearest first (L: from column i = k, R: from i = k + 1)
    for {set c 0} {$c < 12} {incr c} {
        set i [expr {$c + 1}]
        set kb [expr {$c <= 5 ? $i - 1 : $i}]
        foreach side {A B} {
            set nets {}
            for {set r 0} {$r < 6} {incr r} {
                lassign [int1_unit $c $r] s t b
                if {$s ne $side} continue
                if {$b ni [int1_dget $bot $kb]} {dict lappend bot $kb $b}
                if {![dict exists $nets $t]} {dict set nets $t [list $r $r]}
                lassign [dict get $nets $t] lo hi
                dict set nets $t [list [expr {min($lo, $r)}] [expr {max($hi, $r)}]]
            }
            set order [lsort -command [list apply {{d a b} {
                expr {[lindex [dict get $d $a] 1] - [lindex [dict get $d $b] 1]}}} $nets] [dict keys $nets]]
            for {set n 1} {$n < [llength $order]} {incr n} {
                set lo [lindex [dict get $nets [lindex $order $n]] 0]
                set hi [lindex [dict get $nets [lindex $order [expr {$n - 1}]]] 1]
                if {$lo <= $hi} {error "int1_caps: column $c side $side: top tracks would cross"}
            }
            if {$side eq "A"} {dict set tops "[expr {$i - 1}] R" $order} else {dict set tops "$i L" $order}
        }
    }

    # the channel k spans x from (k * PX + U) to ((k + 1) * PX)
    set trk {}      ;# net -> list of {layer x} of its tracks that reach the band
    # Metal4 shield plane under the whole array (VSSA), opened where the channels' Metal4 tracks run
    int1_r metal4 0 -$TIE $W $H
    for {set k 0} {$k < $NI - 1} {incr k} {
        set x0 [expr {$k * $PX + $U}]
        set xm [expr {$x0 + $CH / 2.0}]
        set nets [int1_dget $bot $k]
        if {$k > 6} {
            # the mirror image of channel 12 - k, with side B's nets for side A's: the tracks mirror too
            set nets {}
            foreach b [lreverse [int1_dget $bot [expr {12 - $k}]]] {lappend nets $::int1_ab($b)}
        }
        if {[llength $nets] == 0} continue
        set n [llength $nets]
        if {$n > 6} {error "int1_caps: channel $k holds $n bottom-plate tracks"}
        set xs [expr {$xm - ($n * $MP - ($MP - $MW)) / 2.0}]
        # the plane's opening: tracks plus 0.6 um, from the top of the highest tab down
        set ytop 0
        foreach b $nets {
            for {set c 0} {$c < 12} {incr c} {
                set kb [expr {$c <= 5 ? $c : $c + 1}]
                if {$kb != $k} continue
                for {set r 0} {$r < 6} {incr r} {
                    if {[lindex [int1_unit $c $r] 2] eq $b} {set ytop [expr {max($ytop, ($r + 2) * $PY)}]}
                }
            }
        }
        box [expr {$xs - 0.6}]um -${TIE}um [expr {$xs + $n * $MP - ($MP - $MW) + 0.6}]um ${ytop}um
        erase metal4
        set m 0
        foreach b $nets {
            set x [expr {$xs + $m * $MP}]
            set yt 0
            for {set c 0} {$c < 12} {incr c} {
                set kb [expr {$c <= 5 ? $c : $c + 1}]
                if {$kb != $k} continue
                for {set r 0} {$r < 6} {incr r} {
                    if {[lindex [int1_unit $c $r] 2] ne $b} continue
                    # Metal5 tab from the bottom plate's lower part to the track, via4 on the track
                    set y0 [expr {($r + 1) * $PY + 1.0}]
                    set px [expr {$c <= 5 ? ($c + 1) * $PX : ($c + 1) * $PX + $U}]
                    int1_r metal5 [expr {min($x, $px)}] $y0 [expr {max($x + $MW, $px)}] [expr {$y0 + 0.8}]
                    int1_r via4 $x $y0 [expr {$x + $MW}] [expr {$y0 + 0.8}]
                    set yt [expr {max($yt, $y0 + 0.8)}]
                }
            }
            int1_r metal4 $x -$TIE [expr {$x + $MW}] $yt
            dict lappend trk $b [list metal4 $x]
            incr m
        }
    }
    # TopMetal1 tracks: "k L" from the left column of channel k (near its left edge), "k R" from the
    # right column (near its right edge)
    dict for {key nets} $tops {
        lassign $key k s
        set m 0
        foreach t $nets {
            if {$s eq "L"} {
                set x [expr {$k * $PX + $U + 0.84 + $m * ($TW + $TS)}]
                set c [expr {$k - 1}]
            } else {
                set x [expr {($k + 1) * $PX - 0.84 - $TW - $m * ($TW + $TS)}]
                set c $k
            }
            set yt 0
            for {set r 0} {$r < 6} {incr r} {
                lassign [int1_unit $c $r] side tn
                if {$tn ne $t} continue
                # TopMetal1 tab from the top plate's upper part to the track
                set y1 [expr {($r + 2) * $PY - $RG - $TM}]
                set px [expr {$s eq "L" ? ($c + 1) * $PX + $U - $TM : ($c + 1) * $PX + $TM}]
                int1_r metal6 [expr {min($x, $px)}] [expr {$y1 - 2.0}] [expr {max($x + $TW, $px)}] $y1
                set yt [expr {max($yt, $y1)}]
            }
            int1_r metal6 $x -$TIE [expr {$x + $TW}] $yt
            dict lappend trk $t [list metal6 $x]
            incr m
        }
    }
    # the plane must not run wider than 30 um unslotted (Slt.c.M4): a 1 um slit down every channel
    # that has no Metal4 tracks; the plane stays joined along the top dummy row
    for {set k 0} {$k < $NI - 1} {incr k} {
        if {[llength [int1_dget $bot $k]] > 0} continue
        set xm [expr {$k * $PX + $U + $CH / 2.0}]
        box [expr {$xm - 0.5}]um -${TIE}um [expr {$xm + 0.5}]um [expr {($NJ - 1) * $PY}]um
        erase metal4
    }
    # check that no channel got more than three TopMetal1 tracks
    for {set k 0} {$k < $NI - 1} {incr k} {
        set n [expr {[llength [int1_dget $tops "$k L"]] + [llength [int1_dget $tops "$k R"]]}]
        if {$n > 3} {error "int1_caps: channel $k holds $n TopMetal1 tracks"}
    }

    # --- dummies: both plates on VSSA, tied outward (outside the ring there are no tracks) ---
    for {set j 0} {$j < $NJ} {incr j} {
        for {set i 0} {$i < $NI} {incr i} {
            if {!($i == 0 || $i == $NI - 1 || $j == 0 || $j == $NJ - 1)} continue
            set x [expr {$i * $PX}]; set y [expr {$j * $PY}]
            # direction out of the ring: left, right, down or up (corners go left or right)
            if {$i == 0} {
                set m5 [list [expr {$x - $TIE}] [expr {$y + 2}] $x [expr {$y + $U - 2}]]
            } elseif {$i == $NI - 1} {
                set m5 [list [expr {$x + $U}] [expr {$y + 2}] [expr {$x + $U + $TIE}] [expr {$y + $U - 2}]]
            } elseif {$j == 0} {
                set m5 [list [expr {$x + 2}] [expr {$y - $TIE}] [expr {$x + $U - 2}] $y]
            } else {
                set m5 [list [expr {$x + 2}] [expr {$y + $U}] [expr {$x + $U - 2}] [expr {$y + $U + $TIE}]]
            }
            lassign $m5 a b c d
            int1_r metal5 $a $b $c $d
            # TopMetal1 from the top plate over the pad, TopVia1 and Via4 to the plane in it
            set ta [expr {min($a, $x + $TM)}]; set tb [expr {min($b, $y + $TM)}]
            set tc [expr {max($c, $x + $U - $TM)}]; set td [expr {max($d, $y + $U - $TM)}]
            if {$i == 0 || $i == $NI - 1} {set tb [expr {$y + 2}]; set td [expr {$y + $U - 2}]} else {set ta [expr {$x + 2}]; set tc [expr {$x + $U - 2}]}
            int1_r metal6 $ta $tb $tc $td
            if {$i == 0 || $i == $NI - 1} {
                set va [expr {$a + 0.3}]; set vc [expr {$c - 0.3}]; set vb [expr {$b + 0.6}]; set vd [expr {$d - 0.6}]
            } else {
                set va [expr {$a + 0.6}]; set vc [expr {$c - 0.6}]; set vb [expr {$b + 0.3}]; set vd [expr {$d - 0.3}]
            }
            # TopVia1 on one half, Via4 to the plane on the other (no stacked cuts)
            int1_r metal4 $a $b $c $d
            if {$i == 0 || $i == $NI - 1} {
                set vm [expr {($vb + $vd) / 2.0}]
                int1_r via5 $va $vb $vc [expr {$vm - 0.3}]
                int1_r via4 $va [expr {$vm + 0.3}] $vc $vd
            } else {
                set vm [expr {($va + $vc) / 2.0}]
                int1_r via5 $va $vb [expr {$vm - 0.3}] $vd
                int1_r via4 [expr {$vm + 0.3}] $vb $vc $vd
            }
        }
    }

    # --- the band under the ring. Bottom-plate nets: each Metal4 track runs on down to a Metal3 bus
    # across its net's columns (Via3), and the track nearest the middle on to the band's bottom edge,
    # the net's port. Top-plate nets: their TopMetal1 tracks end on a Metal5 bus (TopVia1), nearest
    # the array, and one Metal4 drop (Via4) under a column's body, where the band has no track, is
    # the port: the top plates stay on TopMetal1 and Metal5 inside the array and its band.
    set xmid [expr {$W / 2.0}]
    set topnets {SA SB QA QB IA1 IB1}
    set drop {}
    foreach t {SA QA IA1} dx {-2.0 0 2.0} {
        # under the body nearest side A's middle-most track (nets sharing a body 2 um apart); side B's
        # drop is its mirror image
        set best ""
        foreach e [dict get $trk $t] {
            set x [lindex $e 1]
            if {$best eq "" || abs($x - $xmid) < abs($best - $xmid)} {set best $x}
        }
        set i [expr {int(round(($best - $U / 2.0) / $PX))}]
        set i [expr {max(1, min(12, $i))}]
        set x [expr {$i * $PX + $U / 2.0 - 0.15 + $dx}]
        dict set drop $t $x
        dict set drop $::int1_ab($t) [expr {$W - $x - 0.3}]
    }
    set ybus {}
    set y [expr {-$TIE - 0.8}]
    foreach t $topnets {
        set xs [lmap e [dict get $trk $t] {lindex $e 1}]
        set xd [dict get $drop $t]
        set y1 [expr {$y - 1.6}]
        int1_r metal5 [expr {min($xd, [tcl::mathfunc::min {*}$xs])}] $y1 [expr {max($xd + 0.3, [tcl::mathfunc::max {*}$xs] + $TW)}] $y
        foreach x $xs {
            int1_r metal6 $x $y1 [expr {$x + $TW}] -$TIE
            int1_r via5 [expr {$x + 0.35}] [expr {$y1 + 0.25}] [expr {$x + $TW - 0.35}] [expr {$y - 0.25}]
        }
        int1_r via4 $xd [expr {$y1 + 0.4}] [expr {$xd + 0.3}] [expr {$y - 0.4}]
        dict set ybus $t $y1
        set y [expr {$y1 - 0.6}]
        # a VSSA line between two top-plate buses (A's and B's run side by side over the whole width),
        # and under the last, so that each bus runs between VSSA (the dummies' ties above the first)
        if {1} {
            set y2 [expr {$y - 0.6}]
            int1_r metal5 [expr {-$TIE + 0.2}] $y2 [expr {$W + $TIE - 0.2}] $y
            int1_r via4 [expr {-$TIE + 0.4}] [expr {$y2 + 0.15}] -0.4 [expr {$y - 0.15}]
            int1_r via4 [expr {$W + 0.4}] [expr {$y2 + 0.15}] [expr {$W + $TIE - 0.4}] [expr {$y - 0.15}]
            set y [expr {$y2 - 0.6}]
        }
    }
    set y [expr {$y - 0.4}]
    set bots {}
    foreach b [lsort [dict keys $trk]] {
        if {$b in $topnets} continue
        lappend bots $b
        set xs [lmap e [dict get $trk $b] {lindex $e 1}]
        dict set ybus $b $y
        if {[llength $xs] < 2} continue
        set y1 [expr {$y - $MW}]
        int1_r metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.1}] $y1 [expr {[tcl::mathfunc::max {*}$xs] + $MW + 0.1}] $y
        foreach x $xs {int1_r via3 $x $y1 [expr {$x + $MW}] $y}
        dict set ybus $b $y1
        set y [expr {$y1 - ($MP - $MW)}]
    }
    set ybot [expr {$y - 1.0}]
    set n 0
    foreach net [lsort [concat $bots $topnets]] {
        if {$net in $topnets} {
            set x [dict get $drop $net]
            set w 0.3
            int1_r metal4 $x $ybot [expr {$x + $w}] [expr {[dict get $ybus $net] + 1.2}]
        } else {
            set x ""
            foreach e [dict get $trk $net] {
                set xe [lindex $e 1]
                int1_r metal4 $xe [dict get $ybus $net] [expr {$xe + $MW}] -$TIE
                if {$x eq "" || abs($xe + $MW / 2.0 - $xmid) < abs($x + $MW / 2.0 - $xmid)} {set x $xe}
            }
            set w $MW
            int1_r metal4 $x $ybot [expr {$x + $w}] -$TIE
        }
        set ::port(int1_caps,$net) [list metal4 $x $ybot [expr {$x + $w}] [expr {$ybot + 1.0}]]
        box ${x}um ${ybot}um [expr {$x + $w}]um [expr {$ybot + 1.0}]um
        label $net s metal4
        port make [incr n]
    }
    # VSSA: the plane, reachable at the ring's left and right edges
    foreach {x1 x2} [list [expr {-$TIE}] 0 $W [expr {$W + $TIE}]] {
        int1_r metal4 $x1 $ybot $x2 [expr {$H + $TIE}]
    }
    box -${TIE}um ${ybot}um 0um [expr {$H + $TIE}]um
    label VSSA w metal4
    port make [incr n]
    set ::port(int1_caps,VSSA) [list metal4 -$TIE $ybot 0 [expr {$H + $TIE}]]
    set ::port(int1_caps,VSSA_R) [list metal4 $W $ybot [expr {$W + $TIE}] [expr {$H + $TIE}]]
    set ::int1_caps_trk $trk
}
# --- int1: the array, the switches under it, the buses between them, ota_fc and cmfb_sc below ---
# Nets that reach the capacitors (and the summing nodes) run on Metal3 buses with Metal4 verticals;
# clocks, inputs and biases on Metal2 buses with Metal3 verticals, so that a Metal3 VSSA line or strip
# can lie between a clock and SA/SB wherever one passes the other.
set ::int1_upper {CRPA CRPB CRNA CRNB C4RPA C4RPB C4RNA C4RNB BSA BSB B4A B4B QA QB IA1 IB1 IA2 IB2 OUTP OUTN}
set ::int1_sum {SA SB}
set ::int1_lower {VINP VINN VCMI VCMO CMC VBX VBP VBPC VBN VBNC P1 P2 P1D P1DB P2D P2DB RST RSTB}
set ::int1_ports {VDDA VSSA VINP VINN CRPA CRPB CRNA CRNB C4RPA C4RPB C4RNA C4RNB OUTP OUTN VCMI VCMO
    VBP VBPC VBN VBNC VBX P1 P1B P1D P1DB P2 P2B P2D P2DB RST RSTB}
# side A's switches from the centre outwards: name, type, total w, l, fingers, D, G, S. The summing-node
# switches first (SA short), then QA's, the input and replica bottom-plate TGs, the output TG and its
# charge-compensation dummies. Side B is the mirror image with B's nets.
set ::int1_devA {
    MQA2 n 10 0.2 2   QA  P1   SA
    MIA1 n 10 0.2 2   IA1 P2   SA
    MQA1 n 10 0.2 2   QA  P2   VCMI
    MSA1 n 5 0.5 1    BSA P1D  VINP
    MSA2 p 5 0.13 1   BSA P1DB VINP
    MSA3 n 5 0.5 1    BSA P2D  VINN
    MSA4 p 5 0.13 1   BSA P2DB VINN
    M4A1 n 5 0.5 1    B4A P2D  VINP
    M4A2 p 5 0.13 1   B4A P2DB VINP
    M4A3 n 5 0.5 1    B4A P1D  VINN
    M4A4 p 5 0.13 1   B4A P1DB VINN
    MIA2 n 32 0.5 8   IA2 P2D  OUTP
    MDA1 n 16 0.5 4   IA2 P2DB IA2
    MIA3 p 32 0.13 8  IA2 P2DB OUTP
    MDA2 p 16 0.13 4  IA2 P2D  IA2
}
# the reset devices between the sides, in the middle
set ::int1_devC {
    MR1 n 4 0.5 1     IA1 RST  IB1
    MR3 n 4 0.5 1     IA2 RST  IB2
    MR5 p 4 0.13 1    IA2 RSTB IB2
}
array set ::int1_bmap {QA QB SA SB IA1 IB1 IA2 IB2 BSA BSB B4A B4B OUTP OUTN VINP VINN VINN VINP}

# one generator cell per device size (the kit's generator, guard ring on: p-tap for NMOS, n-tap and
# n-well for PMOS). Drain vias on the lower 40% of the stripes, source vias on the middle 40%, so that
# one Metal2 strap takes each; gates joined in poly and contacted at both ends (the kit's pSD rules
# fail with the bottom contacts off), gate via drawn here (the generator's own sits 0.205 um from the
# drain vias, under M2.b)
proc int1_devcell {type wf l nf} {
    set key "$type $wf $l $nf"
    if {[info exists ::int1_defs($key)]} {return $::int1_defs($key)}
    box 0 0 0 0
    magic::gencell sg13g2::sg13_lv_${type}mos int1_tmp w $wf l $l nf $nf guard 1 conn_gates 1 \
        viasrc 40 viadrn +40 viagate 0
    select cell int1_tmp
    set def [instance list celldef]
    delete
    load $def
    set fb [property FIXED_BBOX]
    load int1
    set ::int1_defs($key) [list $def [lindex $fb 2] [lindex $fb 3]]
    return $::int1_defs($key)
}

# a vertical wire of a net, remembered for the crossing check
proc int1_v {net layer x1 y1 x2 y2} {
    if {$y1 > $y2} {lassign [list $y1 $y2] y2 y1}
    int1_r $layer $x1 $y1 $x2 $y2
    lappend ::int1_wires [list $net $layer $x1 $y1 $x2 $y2]
}
# no two wires of different nets on one layer closer than 0.22 um (Metal2 to Metal4 spacing 0.21)
proc int1_check {} {
    set w $::int1_wires
    set n [llength $w]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $w $i] na la ax1 ay1 ax2 ay2
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            lassign [lindex $w $j] nb lb bx1 by1 bx2 by2
            if {$la ne $lb || $na eq $nb} continue
            if {$ax1 < $bx2 + 0.22 && $bx1 < $ax2 + 0.22 && $ay1 < $by2 + 0.22 && $by1 < $ay2 + 0.22} {
                error "int1: $la of $na at ($ax1, $ay1) runs into $nb at ($bx1, $by1)"
            }
        }
    }
}
# a staircase of vias from Metal1 up to Metal4 at (x, y), 2.2 um long, 0.6 um tall
proc int1_stack {x y} {
    int1_r metal2 $x $y [expr {$x + 1.2}] [expr {$y + 0.6}]
    int1_r metal3 [expr {$x + 0.8}] $y [expr {$x + 2.0}] [expr {$y + 0.6}]
    int1_r via1 [expr {$x + 0.05}] [expr {$y + 0.1}] [expr {$x + 0.4}] [expr {$y + 0.5}]
    int1_r via2 [expr {$x + 0.85}] [expr {$y + 0.1}] [expr {$x + 1.15}] [expr {$y + 0.5}]
    int1_r via3 [expr {$x + 1.6}] [expr {$y + 0.1}] [expr {$x + 1.95}] [expr {$y + 0.5}]
}

# from a strap on Metal1, 2 or 3 up to Metal4 at (x, y): vias side by side, 2 um long, 0.6 um tall
proc int1_up {layer x y} {
    set ls {metal1 metal2 metal3 metal4}
    set vs {via1 via2 via3}
    for {set i [lsearch $ls $layer]} {$i < 3} {incr i} {
        set a [expr {$x + 0.1 + $i * 0.6}]
        int1_r [lindex $ls $i] $a $y [expr {$a + 0.6}] [expr {$y + 0.6}]
        int1_r [lindex $ls [expr {$i + 1}]] $a $y [expr {$a + 0.6}] [expr {$y + 0.6}]
        int1_r [lindex $vs $i] [expr {$a + 0.15}] [expr {$y + 0.15}] [expr {$a + 0.45}] [expr {$y + 0.45}]
    }
}

proc draw_int1 {} {
    int1_caps
    file delete -force int1.mag
    load int1 -silent
    set ::int1_wires {}
    box 0 0 0 0
    getcell int1_caps child 0 0
    identify XCAPS
    # the array's band: its bottom edge and the middle
    set ybot 1e9; set W 0
    foreach k [array names ::port int1_caps,*] {
        lassign $::port($k) l x1 y1 x2 y2
        set ybot [expr {min($ybot, $y1)}]
        set W [expr {max($W, $x2)}]
    }
    lassign $::port(int1_caps,VSSA_R) l W
    set xm [expr {$W / 2.0}]
    set hasota [info exists ::port(ota_fc,INN)]

    # --- bus rows, from the array down: port-only capacitor nets, the switch-side capacitor nets,
    # VSSA, SA and SB, VSSA, then the Metal2 rows ---
    set y [expr {$ybot - 1.0}]
    set ybus {}
    foreach net [concat $::int1_upper VSSA $::int1_sum VSSA] {
        set y [expr {$y - 0.5}]
        if {$net eq "VSSA"} {lappend ::int1_shield $y} else {dict set ybus $net $y}
        set y [expr {$y - 0.5}]
    }
    set yshield [list [expr {[lindex $::int1_shield 0]}] [expr {[lindex $::int1_shield 1]}]]
    set lower $::int1_lower
    if {!$hasota} {set lower [lsearch -all -inline -not -regexp $lower {^(VCMO|CMC|VBX|VBP|VBPC|VBN|VBNC)$}]}
    foreach net $lower {
        set y [expr {$y - 0.5}]
        dict set ybus $net $y
        set y [expr {$y - 0.5}]
    }
    set ylow $y

    # --- the switch row ---
    set devs {}
    foreach {nm t w l nf d g s} $::int1_devC {lappend devs [list C $nm $t $w $l $nf $d $g $s]}
    foreach {nm t w l nf d g s} $::int1_devA {
        lappend devs [list A $nm $t $w $l $nf $d $g $s]
        set nb [string map {QA QB IA IB SA SB 4A 4B DA DB} $nm]
        set m {}
        foreach n [list $d $g $s] {lappend m [expr {[info exists ::int1_bmap($n)] ? $::int1_bmap($n) : $n}]}
        lappend devs [list B $nb $t $w $l $nf {*}$m]
    }
    set fby 0
    foreach dv $devs {
        lassign $dv side nm t w l nf
        lassign [int1_devcell $t [expr {$w / double($nf)}] $l $nf] def fx fy
        set fby [expr {max($fby, $fy)}]
    }
    set yvdd [expr {$ylow - 1.2}]                      ;# VDDA rail (Metal1), 0.8 tall
    set yrow [expr {$yvdd - 0.8 - 0.8 - $fby}]         ;# device centres
    set yvss [expr {$yrow - $fby - 0.8}]               ;# VSSA rail top
    set GAP 2.0         ;# between guard rings (NW.b 0.62 between the n-wells round them)
    set SGAP 4.0        ;# the lane beside the middle where SA (SB) runs down to the OTA
    # x of every device: the middle block, then side A to the right, side B its mirror image
    set wc 0
    foreach dv $devs {
        lassign $dv side nm t w l nf
        if {$side ne "C"} continue
        lassign [int1_devcell $t [expr {$w / double($nf)}] $l $nf] def fx
        set wc [expr {$wc + 2 * $fx + $GAP}]
    }
    set xc [expr {$xm - ($wc - $GAP) / 2.0}]
    set xa [expr {$xm + ($wc - $GAP) / 2.0 + $SGAP}]
    set ::int1_lane [list [expr {$xm - ($wc - $GAP) / 2.0 - $SGAP / 2.0}] [expr {$xm + ($wc - $GAP) / 2.0 + $SGAP / 2.0}]]
    # a device moves on (0.2 um steps) until none of its terminals, nor its side-B twin's, lies under
    # a port of the array, whose Metal4 comes down across the switches' buses
    set capx {}
    foreach net [concat $::int1_upper $::int1_sum] {
        lassign $::port(int1_caps,$net) l x1 y1 x2
        lappend capx [list $x1 $x2]
    }
    set place {}
    foreach dv $devs {
        lassign $dv side nm t w l nf d g s
        if {$side eq "B"} continue
        lassign [int1_devcell $t [expr {$w / double($nf)}] $l $nf] def fx
        set x0 [expr {$side eq "C" ? $xc : $xa}]
        while 1 {
            set cx [expr {$x0 + $fx}]
            set clash 0
            foreach c [list $cx [expr {2 * $xm - $cx}]] {
                foreach dx {-0.6 -0.5 0 0.5 0.6} {
                    foreach p $capx {
                        lassign $p p1 p2
                        if {$c + $dx - 0.5 < $p2 && $p1 < $c + $dx + 0.5} {set clash 1}
                    }
                }
            }
            if {!$clash || $side eq "C"} break
            set x0 [expr {$x0 + 0.2}]
        }
        dict set place $nm $cx
        if {$side eq "C"} {set xc [expr {$x0 + 2 * $fx + $GAP}]} else {set xa [expr {$x0 + 2 * $fx + $GAP}]}
    }
    foreach dv $devs {
        lassign $dv side nm t w l nf
        if {$side eq "B"} {
            set na [string map {QB QA IB IA SB SA 4B 4A DB DA} $nm]
            dict set place $nm [expr {2 * $xm - [dict get $place $na]}]
        }
    }
    set xmin 1e9; set xmax -1e9
    set pts {}          ;# net -> {x layer yend} verticals still to run to the bus
    foreach dv $devs {
        lassign $dv side nm t w l nf d g s
        set wf [expr {$w / double($nf)}]
        lassign [int1_devcell $t $wf $l $nf] def fx fy
        set cx [dict get $place $nm]
        box ${cx}um ${yrow}um ${cx}um ${yrow}um
        getcell $def child 0 0
        identify X$nm
        set xmin [expr {min($xmin, $cx - $fx)}]; set xmax [expr {max($xmax, $cx + $fx)}]
        # ring to its rail
        if {$t eq "n"} {
            int1_r metal1 [expr {$cx - 0.3}] $yvss [expr {$cx + 0.3}] [expr {$yrow - $fy + 0.05}]
        } else {
            int1_r metal1 [expr {$cx - 0.3}] [expr {$yrow + $fy - 0.05}] [expr {$cx + 0.3}] $yvdd
        }
        # straps: drain low, source in the middle, gate over the top gate contacts. The gate contacts
        # get a Metal1 bar 0.18 um from the stripes and the ring (M1.b), and one Via1 on it; the bottom
        # contacts a bar too (M1.d).
        set hs [expr {$fx - 0.3}]
        set ys [expr {$yrow + 0.25}]
        set yd [expr {$yrow - $wf / 2.0 + 0.65}]
        set yg [expr {$yrow + $wf / 2.0 + 0.255}]
        int1_r metal2 [expr {$cx - $hs}] [expr {$ys - 0.25}] [expr {$cx + $hs}] [expr {$ys + 0.25}]
        int1_r metal2 [expr {$cx - $hs}] [expr {$yd - 0.25}] [expr {$cx + $hs}] [expr {$yd + 0.25}]
        int1_r metal2 [expr {$cx - $hs}] [expr {$yg - 0.195}] [expr {$cx + $hs}] [expr {$yg + 0.195}]
        set hb [expr {max(0.25, $fx - 0.75)}]
        int1_r metal1 [expr {$cx - $hb}] [expr {$yrow + $wf / 2.0 + 0.11}] [expr {$cx + $hb}] [expr {$yrow + $wf / 2.0 + 0.33}]
        int1_r metal1 [expr {$cx - $hb}] [expr {$yrow - $wf / 2.0 - 0.33}] [expr {$cx + $hb}] [expr {$yrow - $wf / 2.0 - 0.11}]
        int1_r via1 [expr {$cx - 0.25}] [expr {$yrow + $wf / 2.0 + 0.11}] [expr {$cx + 0.25}] [expr {$yrow + $wf / 2.0 + 0.33}]
        # the terminals' x: a summing-node source keeps its gate 1.2 um away, for the shield between
        if {$s in $::int1_sum} {set off {-0.6 0 0.6}} else {set off {-0.5 0.5 0}}
        foreach net [list $s $d $g] yt [list $ys $yd $yg] dx $off {
            set x [expr {$cx + $dx - 0.13}]
            int1_r via2 $x [expr {$yt - 0.15}] [expr {$x + 0.26}] [expr {$yt + 0.15}]
            if {$net in $lower} {
                int1_v $net metal3 $x [expr {$yt - 0.15}] [expr {$x + 0.26}] $yt
                dict lappend pts $net [list $x metal3 $yt]
            } else {
                int1_v $net metal3 $x [expr {$yt - 0.15}] [expr {$x + 0.26}] [expr {$yt + 0.95}]
                int1_r via3 $x [expr {$yt + 0.55}] [expr {$x + 0.26}] [expr {$yt + 0.95}]
                dict lappend pts $net [list $x metal4 [expr {$yt + 0.55}]]
                if {$net in $::int1_sum} {
                    # VSSA strip in Metal3 beside and under SA from above the device to the shield line
                    set ::int1_sumx($nm) [list $x [expr {$yrow + $fy + 0.3}]]
                }
            }
        }
    }
    # the capacitor array's ports
    foreach net [concat $::int1_upper $::int1_sum] {
        lassign $::port(int1_caps,$net) l x1 y1 x2 y2
        dict lappend pts $net [list $x1 metal4 $y1 [expr {$x2 - $x1}]]
    }
    # P1B and P2B: ports of int1 that no device of int1 uses (int2's phases pass through); each gets
    # a Metal2 row of its own at the edge
    set xl [expr {min(-10.0, $xmin - 10.0)}]
    set xr [expr {max($W + 10.0, $xmax + 10.0)}]
    # --- ota_fc and cmfb_sc under the switch row, their signal ports on their top edges: each port
    # rises in Metal3 to a lane of its own, runs along it in Metal2 to a place where its vertical
    # meets nothing on its way up (the lane beside the middle for SA and SB), and rises to its bus.
    set ysub [expr {$yvss - 0.8}]
    if {$hasota} {
        set sub {}
        foreach c {ota_fc cmfb_sc} {
            load $c
            select top cell
            dict set sub $c [box values]
            select clear
            load int1
        }
        set conn {
            ota_fc  {INP SB INN SA OUTP OUTP OUTN OUTN CMC CMC VBP VBP VBPC VBPC VBN VBN VBNC VBNC}
            cmfb_sc {OUTP OUTP OUTN OUTN CMC CMC VBX VBX VCMO VCMO P1D P1D P1DB P1DB P2D P2D P2DB P2DB}
        }
        set nl 0
        dict for {c m} $conn {incr nl [expr {[llength $m] / 2}]}
        set ytop [expr {$ysub - 1.5 - $nl * 0.8 - 0.5}]      ;# the subcells' top edge
        lassign [dict get $sub ota_fc] a1 b1 a2 b2
        lassign [dict get $sub cmfb_sc] c1 d1 c2 d2
        set ox [expr {$xm - ($a1 + $a2) / 2.0}]
        set oy [expr {$ytop - $b2}]
        set cx [expr {$ox + $a2 + 6.0 - $c1}]
        set cy [expr {$ytop - $d2}]
        set off [dict create ota_fc [list $ox $oy] cmfb_sc [list $cx $cy]]
        set ysubbot [expr {min($oy + $b1, $cy + $d1)}]
        set xsubr [expr {$cx + $c2}]
        foreach c {ota_fc cmfb_sc} inst {XOTA XCMFB} {
            lassign [dict get $off $c] dx dy
            box ${dx}um ${dy}um ${dx}um ${dy}um
            getcell $c child 0 0
            identify $inst
        }
        # the ports' first legs, registered before any place is chosen
        set legs {}
        set k 0
        dict for {c m} $conn {
            lassign [dict get $off $c] dx dy
            foreach {p net} $m {
                lassign $::port($c,$p) layer x1 y1 x2 y2
                set xp [expr {($x1 + $x2) / 2.0 + $dx - 0.13}]
                set yp [expr {$y2 + $dy}]
                set yl [expr {$ytop + 1.0 + $k * 0.8}]
                if {$layer eq "metal2"} {
                    int1_r metal2 [expr {$x1 + $dx}] [expr {$yp - 0.3}] [expr {$x2 + $dx}] [expr {$yp + 0.6}]
                    int1_r via2 $xp [expr {$yp + 0.2}] [expr {$xp + 0.26}] [expr {$yp + 0.5}]
                    int1_v $net metal3 $xp [expr {$yp + 0.2}] [expr {$xp + 0.26}] [expr {$yl + 0.3}]
                } else {
                    int1_v $net metal3 [expr {$x1 + $dx}] [expr {$yp - 0.3}] [expr {$x2 + $dx}] $yp
                    int1_v $net metal3 $xp [expr {$yp - 0.3}] [expr {$xp + 0.26}] [expr {$yl + 0.3}]
                }
                lappend legs [list $net $xp $yl]
                incr k
            }
        }
        # SA and SB first: their lanes are fixed, and their shields are in the way of the others
        set legs [concat [lsearch -all -inline -regexp $legs {^S[AB] }] [lsearch -all -inline -not -regexp $legs {^S[AB] }]]
        foreach lg $legs {
            lassign $lg net xp yl
            set up [expr {$net in $lower ? "metal3" : "metal4"}]
            set yb [dict get $ybus $net]
            if {$net in $::int1_sum} {
                set xf [expr {[lindex $::int1_lane [expr {$net eq "SA"}]] - 0.13}]
            } else {
                # nearest place, in 0.1 um steps, where the rise meets no other net on its layer
                set xf ""
                # the wires drawn so far and the rises still to be drawn
                set ws $::int1_wires
                dict for {n2 ps} $pts {
                    foreach p $ps {
                        lassign $p x2 l2 ye ww
                        if {$ww eq ""} {set ww 0.26}
                        set y2 [dict get $ybus $n2]
                        lappend ws [list $n2 $l2 $x2 [expr {min($ye, $y2 - 0.5)}] [expr {$x2 + $ww}] [expr {max($ye, $y2)}]]
                    }
                }
                foreach nm [array names ::int1_sumx] {
                    lassign $::int1_sumx($nm) x2 y0
                    lappend ws [list VSSA metal3 [expr {$x2 - 0.25}] $y0 [expr {$x2 + 0.51}] [lindex $::int1_shield 1]]
                }
                for {set s 0} {$s < 800} {incr s} {
                    set t [expr {$xp + (($s % 2) ? -1 : 1) * (($s + 1) / 2) * 0.1}]
                    set ok 1
                    foreach w $ws {
                        lassign $w n2 l2 p1 q1 p2 q2
                        if {$n2 eq $net} continue
                        if {$l2 eq "metal3" && $t - 0.35 < $p2 && $p1 < $t + 0.61 && $yl - 0.3 < $q2 && $q1 < $yl + 1.2} {set ok 0; break}
                        if {$l2 eq $up && $t - 0.25 < $p2 && $p1 < $t + 0.51 && $yl < $q2 && $q1 < $yb} {set ok 0; break}
                    }
                    if {$ok} {set xf $t; break}
                }
                if {$xf eq ""} {error "int1: no way up for $net from ($xp, $yl)"}
            }
            int1_v $net metal2 [expr {min($xp, $xf) - 0.2}] $yl [expr {max($xp, $xf) + 0.46}] [expr {$yl + 0.3}]
            int1_r via2 $xp $yl [expr {$xp + 0.26}] [expr {$yl + 0.3}]
            int1_r via2 $xf $yl [expr {$xf + 0.26}] [expr {$yl + 0.3}]
            if {$up eq "metal3"} {
                int1_v $net metal3 $xf $yl [expr {$xf + 0.26}] [expr {$yl + 0.3}]
                dict lappend pts $net [list $xf metal3 $yl]
            } else {
                int1_v $net metal3 $xf $yl [expr {$xf + 0.26}] [expr {$yl + 0.9}]
                int1_r via3 $xf [expr {$yl + 0.55}] [expr {$xf + 0.26}] [expr {$yl + 0.9}]
                dict lappend pts $net [list $xf metal4 [expr {$yl + 0.55}]]
                if {$net in $::int1_sum} {set ::int1_sumx(X$net) [list $xf [expr {$yl + 1.2}]]}
            }
        }
    } else {
        set ysubbot [expr {$ysub - 2.0}]
        set xsubr $W
    }
    # --- verticals to the buses, and the buses ---
    dict for {net ps} $pts {
        if {![dict exists $ybus $net]} {error "int1: no bus for $net"}
        set yb [dict get $ybus $net]
        set lo 1e9; set hi -1e9
        foreach p $ps {
            lassign $p x layer ye ww
            if {$ww eq ""} {set ww 0.26}
            set blayer [expr {$layer eq "metal4" ? "metal3" : "metal2"}]
            set via [expr {$layer eq "metal4" ? "via3" : "via2"}]
            int1_v $net $layer $x $ye [expr {$x + $ww}] [expr {$ye > $yb ? $yb - 0.5 : $yb}]
            int1_r $via $x [expr {$yb - 0.5}] [expr {$x + $ww}] $yb
            set lo [expr {min($lo, $x)}]; set hi [expr {max($hi, $x + $ww)}]
        }
        set blayer [expr {$net in $lower ? "metal2" : "metal3"}]
        if {$net in $::int1_ports} {set lo $xl}
        int1_v $net $blayer [expr {$lo - 0.2}] [expr {$yb - 0.5}] [expr {$hi + 0.2}] $yb
    }
    # shield lines (Metal3, VSSA) from the left trunk to the right one
    foreach ys $::int1_shield {
        int1_v VSSA metal3 -3.0 [expr {$ys - 0.5}] [expr {$W + 3.0}] $ys
        int1_r via3 -2.6 [expr {$ys - 0.45}] -0.4 [expr {$ys - 0.05}]
        int1_r via3 [expr {$W + 0.4}] [expr {$ys - 0.45}] [expr {$W + 2.6}] [expr {$ys - 0.05}]
    }
    # under every Metal4 rise of SA and SB, a Metal3 VSSA strip from the device (or lane) up to the
    # lower shield line: the clock rows and lanes (Metal2) it crosses see VSSA, not the summing node
    foreach nm [array names ::int1_sumx] {
        lassign $::int1_sumx($nm) x y0
        int1_v VSSA metal3 [expr {$x - 0.25}] $y0 [expr {$x + 0.51}] [lindex $::int1_shield 1]
    }
    # --- supplies: rails under and over the row, trunks at both sides of the array ---
    int1_r metal1 -7.0 [expr {$yvdd}] [expr {$W + 7.0}] [expr {$yvdd + 0.8}]
    int1_r metal1 -7.0 [expr {$yvss - 0.8}] [expr {$W + 7.0}] $yvss
    set ytr [expr {$ysubbot - 2.0}]
    foreach {x1 x2} [list -3.0 0 $W [expr {$W + 3.0}]] {int1_r metal4 $x1 $ytr $x2 $ybot}
    foreach {x1 x2} [list -6.5 -4.5 [expr {$W + 4.5}] [expr {$W + 6.5}]] {int1_r metal4 $x1 $ytr $x2 [expr {$yvdd + 0.8}]}
    int1_stack -2.9 [expr {$yvss - 0.7}]
    int1_stack [expr {$W + 0.8}] [expr {$yvss - 0.7}]
    int1_stack -6.7 [expr {$yvdd + 0.1}]
    int1_stack [expr {$W + 4.3}] [expr {$yvdd + 0.1}]
    # the subcells' supply straps: ota_fc's from its left end to the left trunks, cmfb_sc's from its
    # right end to the right ones
    if {$hasota} {
        foreach c {ota_fc cmfb_sc} {
            lassign [dict get $off $c] dx dy
            foreach p {VDDA VSSA} {
                lassign $::port($c,$p) layer x1 y1 x2 y2
                set y1 [expr {$y1 + $dy}]; set y2 [expr {$y2 + $dy}]
                set ym [expr {($y1 + $y2) / 2.0}]
                if {$c eq "ota_fc"} {
                    set xt [expr {$p eq "VSSA" ? -3.0 : -6.5}]
                    int1_r $layer [expr {$xt - 0.3}] $y1 [expr {$x1 + $dx}] $y2
                } else {
                    set xt [expr {$p eq "VSSA" ? $W : $W + 4.5}]
                    int1_r $layer [expr {$x2 + $dx}] $y1 [expr {$xt + 2.3}] $y2
                }
                int1_up $layer $xt [expr {$ym - 0.3}]
            }
        }
    }
    int1_check
    # --- ports of int1, in the schematic's order ---
    set n 0
    foreach p $::int1_ports {
        incr n
        if {$p eq "VSSA"} {
            box -3.0um ${ytr}um 0um [expr {$ytr + 1.0}]um
            label VSSA w metal4
        } elseif {$p eq "VDDA"} {
            box -6.5um ${ytr}um -4.5um [expr {$ytr + 1.0}]um
            label VDDA w metal4
        } elseif {[dict exists $ybus $p]} {
            set yb [dict get $ybus $p]
            set layer [expr {$p in $lower ? "metal2" : "metal3"}]
            box [expr {$xl - 0.2}]um [expr {$yb - 0.5}]um [expr {$xl + 0.8}]um ${yb}um
            label $p w $layer
        } elseif {$p in {P1B P2B}} {
            set y [expr {$ytr - 2.0 - ($p eq "P2B" ? 1.5 : 0)}]
            int1_r metal2 [expr {$xl - 0.2}] [expr {$y - 0.5}] [expr {$xl + 1.8}] $y
            box [expr {$xl - 0.2}]um [expr {$y - 0.5}]um [expr {$xl + 0.8}]um ${y}um
            label $p w metal2
        } else {
            continue
        }
        port make $n
    }
}
# ==== end int1 ======================================================================================

# ---------------------------------------------------------------------------------------------------
# main
# ---------------------------------------------------------------------------------------------------
foreach c $cells {
    if {[catch {draw_$c} msg]} {
        puts stderr "int1.tcl: $c: $msg"
        exit 1
    }
}
writeall force
quit -noprompt
