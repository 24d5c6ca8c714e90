# N-well ring around the strips

[resistor_array]
width = "2p85"
unit_l = 20.0
units = 8
connection = "series"
dummies = 1
taps = { MID = 4 }

[ring]
kind = "nwell"
width = 0.6
space = 0.5
