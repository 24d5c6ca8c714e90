# Four 1p41 units in parallel, two dummies at each end

[resistor_array]
width = "1p41"
unit_l = 5.0
units = 4
connection = "parallel"
dummies = 2
taps = {}

[ring]
kind = "ptap"
width = 0.6
space = 0.5
