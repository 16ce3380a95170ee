kind = "models"

[[cell]]
name = "pair_cell"
schematic = "tests/cases/views_cells.spice"
layout = "build/gds/pair_cell.gds"

[[cell]]
name = "header_cell"
schematic = "tests/cases/views_cells.spice"
layout = "build/gds/header_cell.gds"

[[cell]]
name = "cap_cell"
schematic = "tests/cases/views_cap_cell.sp"
layout = "build/gds/cap_cell.gds"

[[cell]]
name = "bias_cell"
schematic = "spice/bias_cell.sp"
