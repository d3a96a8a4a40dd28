# Limits of the figures test
kind = "models"

[[spec]]
name = "swing"
figure = "swing.swing_mv"
min = 250
unit = "mV"
