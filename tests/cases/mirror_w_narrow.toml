# mirror_n4 with w just below the minimum width

[mirror]
type = "nmos"
unit = { w = 0.415, l = 10.0, nf = 1 }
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
