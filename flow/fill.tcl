# Fill cells go in before detailed routing, so that the router sees them and
# the routed layout is already the filled one.
filler_placement $::env(FILL_CELLS)
check_placement
