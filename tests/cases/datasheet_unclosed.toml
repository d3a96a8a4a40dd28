kind = "models"

[[spec]]
name = "swing"
figure = "swing.swing_mv"
min = 250
at = {fast = [1, 0}
