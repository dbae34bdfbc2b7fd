# Fill is placed ahead of detailed routing so that the router's own check sees it.
filler_placement $::env(FILL_CELLS)
