name = "nestar_named"
include = "tests/cases/datasheet/config/limits.toml"

[library]
cells = ["nestar_core", "nestar_mirror",
         "nestar_mux"]
schematic = "cells/{cell}.spice"

[[cell]]
name = "nestar_ref"
layout = "build/layout/nestar_ref.gds"

[[bench]]
name = "function"
deck = "bench/function.sp"

# PROJECT ROWS
[[spec]]
name = "itest_copy"
about = "itest against the core unit current"
figure = "itest.copy_error_pct"
max = 5
unit = "%"

[[spec]]
name = "test_pin_mismatch"
about = "Test pin against the selected node, each of 50 mismatch samples"
figure = "offset.pin_error_mv"
max = 5
unit = "mV"
samples = 50
corners = ["tt"]
reason = "judged at typical"

[spice]
options = "gmin=1e-15 method=gear"
