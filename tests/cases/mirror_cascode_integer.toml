# mirror_n4 with cascode given as an integer

[mirror]
type = "nmos"
unit = { w = 5.0, l = 10.0, nf = 1 }
ratio = [1, 4]
pattern = "centroid"
cascode = 1
dummies = 1
stack = 1
separate_sources = false

[ring]
kind = "ptap"
width = 0.6
space = 0.5
