# Body length on the 5 nm grid but not on 10 nm

[resistor_array]
width = "2p85"
unit_l = 20.005
units = 8
connection = "series"
dummies = 1
taps = { MID = 4 }

[ring]
kind = "ptap"
width = 0.6
space = 0.5
