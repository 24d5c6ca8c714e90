# Narrowest strips at the shortest body

[resistor_array]
width = "0p35"
unit_l = 0.51
units = 2
connection = "series"
dummies = 1
taps = {}

[ring]
kind = "ptap"
width = 0.6
space = 0.5
