# Fill before detailed routing

# Place the fill and check the rows
filler_placement $::env(FILL_CELLS)
check_placement
