# ----------------------------------------------------------------------------
# fill_before_route.tcl  Filler cells ahead of detailed routing
# ----------------------------------------------------------------------------
# Fill is placed before detailed routing so that the router checks the
# routes against its shapes too. The flow's own fill step then finds the rows
# full.
filler_placement $::env(FILL_CELLS)
check_placement
