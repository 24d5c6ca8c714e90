# Two instances for the composition tests: an NMOS 1:2 mirror and one device

[pair]
primitive = "mirror"
type = "nmos"
unit = { w = 2.0, l = 4.0, nf = 1 }
ratio = [1, 2]
pattern = "centroid"
cascode = false
dummies = 1
stack = 1
separate_sources = false
ring = { kind = "ptap", width = 0.6, space = 0.5 }

[load]
primitive = "devices"
type = "pmos"
devices = [{ name = "diode", w = 2.0, l = 4.0, stack = 2, rows = 1 }]
ring = { kind = "nwell", width = 0.6, space = 0.5 }
