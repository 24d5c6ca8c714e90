# an unknown key

[binary_array]
type = "pmos"
unit = { w = 0.5, l = 20.0, nf = 1 }
input_units = 24
base_units = 36
bits = [1, 2, 4, 8, 16]
rows = 7
stack = 1
switch = { w = 2.0, l = 0.5, nf = 1 }
dummies = 1
fingers = 2
[ring]
kind = "nwell"
width = 0.6
space = 0.5
