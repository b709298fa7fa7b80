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
proc draw_cmfb_sc {} {
    error "draw_cmfb_sc: not drawn yet"
}
# ==== end cmfb_sc ===================================================================================

# ==== int1 ==========================================================================================
proc draw_int1 {} {
    error "draw_int1: not drawn yet"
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
