# Fill before detailed routing

# Place the fillers now, so that the detailed router sees and checks them
filler_placement $::env(FILL_CELLS)
check_placement
