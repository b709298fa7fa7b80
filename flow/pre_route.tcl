# Before detailed routing: the filler cells (no decap cells on IHP), so that the router sees them.
filler_placement $::env(FILL_CELLS)
check_placement
