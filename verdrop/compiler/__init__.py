# Placement compiler: one description gives a block's netlist and its tiled GDS
