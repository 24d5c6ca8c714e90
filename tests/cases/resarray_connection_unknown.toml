# Connection that is neither series nor parallel

[resistor_array]
width = "2p85"
unit_l = 20.0
units = 8
connection = "ladder"
dummies = 1
taps = { MID = 4 }

[ring]
kind = "ptap"
width = 0.6
space = 0.5
