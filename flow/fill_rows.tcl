# Row fill ahead of detailed routing

# Place the fillers before the router, so that it routes around them
filler_placement $::env(FILL_CELLS)
