# mirror_n4 with w and l exactly at their minimums

[mirror]
type = "nmos"
unit = { w = 0.42, l = 0.5, nf = 1 }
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
