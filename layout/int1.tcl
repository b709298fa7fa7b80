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
proc draw_ota_fc {} {
    error "draw_ota_fc: not drawn yet"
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
# above the bottom plate (0.21 from it), Via4 and a Metal4 drop up to the track at yt
proc cmfb_sc_topstack {side sx yt} {
    cmfb_sc_paint $side metal6 [expr {$sx - 0.82}] 25.9 [expr {$sx + 0.82}] 28.84
    cmfb_sc_paint $side metal5 [expr {$sx - 0.41}] 27.7 [expr {$sx + 0.9}] 28.52
    cmfb_sc_paint $side via5 [expr {$sx - 0.31}] 27.8 [expr {$sx + 0.31}] 28.42
    cmfb_sc_paint $side via4 [expr {$sx + 0.45}] 27.8 [expr {$sx + 0.75}] 28.1
    cmfb_sc_paint $side metal4 [expr {$sx + 0.4}] 27.75 [expr {$sx + 0.8}] [expr {$yt + 0.15}]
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
