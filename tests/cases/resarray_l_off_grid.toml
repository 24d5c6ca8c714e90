# Body length off the 5 nm grid

[resistor_array]
width = "2p85"
unit_l = 20.002
units = 8
connection = "series"
dummies = 1
taps = { MID = 4 }

[ring]
kind = "ptap"
width = 0.6
space = 0.5
