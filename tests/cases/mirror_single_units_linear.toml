# A 1:1:1 mirror of single units drawn in a linear row, not matched by design

[mirror]
type = "nmos"
unit = { w = 5.0, l = 10.0, nf = 1 }
ratio = [1, 1, 1]
pattern = "linear"
cascode = true
dummies = 1
stack = 1
separate_sources = false

[ring]
kind = "ptap"
width = 0.6
space = 0.5
