# Fillers ahead of detailed routing

# Place the fillers now so that detailed routing checks the wires against them
filler_placement $::env(FILL_CELLS)
check_placement -verbose
