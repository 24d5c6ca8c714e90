# Two NMOS pairs of four plus four units, the block that the placed cases draw

[left]
primitive = "pair"
type = "nmos"
unit = { w = 1.0, l = 1.0, nf = 1 }
units = 4
pattern = "ABBA/BAAB"
dummies = 1
ring = { kind = "ptap", width = 0.6, space = 0.5 }

[right]
primitive = "pair"
type = "nmos"
unit = { w = 1.0, l = 1.0, nf = 1 }
units = 4
pattern = "ABBA/BAAB"
dummies = 1
ring = { kind = "ptap", width = 0.6, space = 0.5 }
