# ==============================================================================
# spiral_mirrored.toml : LVS of spiral_vco placed mirrored and unmirrored
# ==============================================================================
# Run once with --only lvs after tests/cases/spiral_mirrored/spiral_mirrored.py.
# Not part of CI.

kind = "analog"
kit  = "ihp-sg13g2"

[library]
cells     = ["spiral_mirrored", "spiral_vco"]
layout    = "build/gds/{cell}.gds"
schematic = "build/spice/{cell}.spice"

[[cell]]
name      = "spiral_mirrored"
layout    = "build/cases/spiral_mirrored/spiral_mirrored.gds"
schematic = "tests/cases/spiral_mirrored/spiral_mirrored.spice"

[spice]
include = ["models/inductor.lib"]
