# Fillers go in before detailed routing so that the router sees every cell.
filler_placement $::env(FILL_CELLS)
check_placement
