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
