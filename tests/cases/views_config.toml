kind = "models"

[[cell]]
name = "pair_cell"
schematic = "spice/pair_cell.sp"
layout = "build/gds/pair_cell.gds"

[[cell]]
name = "header_cell"
schematic = "spice/header_cell.sp"
layout = "build/gds/header_cell.gds"

[[cell]]
name = "bias_cell"
schematic = "spice/bias_cell.sp"
