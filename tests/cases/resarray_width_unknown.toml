# Width of a strip the array does not draw

[resistor_array]
width = "5p73"
unit_l = 20.0
units = 8
connection = "series"
dummies = 1
taps = { MID = 4 }

[ring]
kind = "ptap"
width = 0.6
space = 0.5
