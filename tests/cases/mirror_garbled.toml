# mirror_n4 with the unit line cut in half

[mirror]
type = "nmos"
unit = { w = 5.0, l =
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
