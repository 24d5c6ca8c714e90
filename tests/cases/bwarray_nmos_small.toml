# a small NMOS array in one row

[binary_array]
type = "nmos"
unit = { w = 0.5, l = 20.0, nf = 1 }
input_units = 4
base_units = 8
bits = [1, 2, 4]
rows = 1
stack = 1
switch = { w = 2.0, l = 0.5, nf = 1 }
dummies = 1

[ring]
kind = "ptap"
width = 0.6
space = 0.5
