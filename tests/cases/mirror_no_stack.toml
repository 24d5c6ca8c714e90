# mirror_n4 without stack in [mirror]

[mirror]
type = "nmos"
unit = { w = 5.0, l = 10.0, nf = 1 }
ratio = [1, 4]
pattern = "centroid"
cascode = false
dummies = 1
separate_sources = false

[ring]
kind = "ptap"
width = 0.6
space = 0.5
