# ============================================================================
# fill.tcl -- filler cells ahead of detailed routing
# ============================================================================

# Fill goes in before the router runs so that it routes around the final
# rows. The flow's own fill step afterwards then finds no empty site.
filler_placement $::env(FILL_CELLS)
check_placement
