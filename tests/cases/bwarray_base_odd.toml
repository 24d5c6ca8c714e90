# bwarray_p5 with an odd base count, which would take the array centre from the LSB

[binary_array]
type = "pmos"
unit = { w = 0.5, l = 20.0, nf = 1 }
input_units = 24
base_units = 37
bits = [1, 2, 4, 8, 16]
rows = 7
stack = 1
switch = { w = 2.0, l = 0.5, nf = 1 }
dummies = 1

[ring]
kind = "nwell"
width = 0.6
space = 0.5
