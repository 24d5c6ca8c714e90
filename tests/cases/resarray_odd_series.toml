# Five 0p69 units in series, tapped on a top and a bottom link

[resistor_array]
width = "0p69"
unit_l = 10.0
units = 5
connection = "series"
dummies = 1
taps = { T3 = 3, T2 = 2 }

[ring]
kind = "ptap"
width = 0.6
space = 0.5
