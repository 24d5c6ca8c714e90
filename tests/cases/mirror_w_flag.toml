# mirror_n4 with w given as a flag

[mirror]
type = "nmos"
unit = { w = true, l = 10.0, nf = 1 }
ratio = [1, 4]
pattern = "centroid"
cascode = false
dummies = 1
stack = 1
separate_sources = false

[ring]
kind = "ptap"
width = 0.6
space = 0.5
