kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
params = {vpulse = 1.2}

[[corner]]
name = "ss"
process = "ss"
params = {vpulse = 1.2}   # trailing comment

[[spec]]
name = "swing"
figure = "swing.swing_mv"
min = 250
unit = "mV"
about = "Output swing as CS falls from 16 to 6 fF"
at = {fast = [1, 0]}

[[spec]]
name = "settle"
figure = "settle.error_mv"
max = 1
unit = "mV"
about = "Output settling error"
at = {fast = [1, 0]}

[[spec]]
name = "model"
figure = "model.swing_error_pct"
max = 3
unit = "%"
about = "Real-number model swing against the transistors"

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
about = "Sequencer self-checking bench"
corners = ["tt"]
reason = "logic simulation has no process corner, so it runs once"
