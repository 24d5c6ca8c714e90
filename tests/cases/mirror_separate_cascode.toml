# A 1:1:1 cascode mirror drawn 2:2:2 with a source net per branch

[mirror]
type = "nmos"
unit = { w = 2.5, l = 10.0, nf = 1 }
ratio = [2, 2, 2]
pattern = "centroid"
cascode = true
dummies = 1
stack = 1
separate_sources = true

[ring]
kind = "ptap"
width = 0.6
space = 0.5
