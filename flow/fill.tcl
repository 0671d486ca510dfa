# Fillers go in before detailed routing, where the router sees them and leaves them clean.
filler_placement $::env(FILL_CELLS)
check_placement -verbose
