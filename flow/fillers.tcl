# Fill cells go in ahead of the detailed router, so that it routes around them.
filler_placement $::env(FILL_CELLS)
check_placement
