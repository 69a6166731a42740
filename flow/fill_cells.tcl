# ==========================================================================
# fill_cells.tcl : filler cells ahead of detailed routing
# ==========================================================================

# Fillers are placed before the detailed router runs, so that its
# violation count covers them.
filler_placement $::env(FILL_CELLS)
check_placement -verbose
