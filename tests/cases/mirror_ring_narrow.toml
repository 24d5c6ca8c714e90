# mirror_n4 with a ring just narrower than the minimum tap width

[mirror]
type = "nmos"
unit = { w = 5.0, l = 10.0, nf = 1 }
ratio = [1, 4]
pattern = "centroid"
cascode = false
dummies = 1
stack = 1
separate_sources = false

[ring]
kind = "ptap"
width = 0.595
space = 0.5
