# mirror_n4 with dummies given as text

[mirror]
type = "nmos"
unit = { w = 5.0, l = 10.0, nf = 1 }
ratio = [1, 4]
pattern = "centroid"
cascode = false
dummies = "one"
stack = 1
separate_sources = false

[ring]
kind = "ptap"
width = 0.6
space = 0.5
