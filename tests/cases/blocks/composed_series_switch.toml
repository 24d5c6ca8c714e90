# Three NMOS in series with one gate each, and a sampling capacitor

[switch]
primitive = "devices"
type = "nmos"
devices = [{ name = "chain", w = 1.0, l = 0.8, stack = 3, rows = 1 }]
ring = { kind = "ptap", width = 0.6, space = 0.5 }

[cap]
primitive = "capacitor"
w = 22.2
l = 22.2
ring = { kind = "ptap", width = 0.6, space = 0.5 }
