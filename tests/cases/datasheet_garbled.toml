kind = "models"

[[corner]]
name = "tt"

[[spec]]
name = "swing"
figure = "swing.swing_mv"
min =
unit = "mV"
