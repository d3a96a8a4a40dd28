# Configuration of the known answer, with its rows in an included file
include = "limits.toml"

[library]
cells = ["pixel", "column"]

[[bench]]
name = "swing"
deck = "bench/swing.spice"

[[bench]]
name       = "settle"
deck       = "bench/settle.spice"
as_printed = ["error_mv"]

[[bench]]
name    = "model"
command = "tclsh bench/model.tcl"
cell    = ["pixel", "column"]

[[bench]]
name       = "logic"
command    = "tclsh bench/logic.tcl"
no_corners = "logic simulation has no corner"
