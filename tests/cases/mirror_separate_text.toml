# mirror_n4 with the separate-sources flag written as text

[mirror]
type = "nmos"
unit = { w = 5.0, l = 10.0, nf = 1 }
ratio = [1, 4]
pattern = "centroid"
cascode = false
dummies = 1
stack = 1
separate_sources = "yes"

[ring]
kind = "ptap"
width = 0.6
space = 0.5
