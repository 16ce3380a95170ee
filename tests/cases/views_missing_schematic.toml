kind = "models"

[[cell]]
name = "pair_cell"
schematic = "tests/cases/absent_cell.sp"
layout = "build/gds/pair_cell.gds"
