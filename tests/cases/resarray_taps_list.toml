# Taps as a list instead of a table

[resistor_array]
width = "2p85"
unit_l = 20.0
units = 8
connection = "series"
dummies = 1
taps = [4]

[ring]
kind = "ptap"
width = 0.6
space = 0.5
