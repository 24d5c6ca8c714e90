# A PMOS stack of 4 units in 2 rows beside a single diode

[load]
primitive = "devices"
type = "pmos"
devices = [{ name = "stack", w = 0.42, l = 4.0, stack = 4, rows = 2 }, { name = "diode", w = 2.0, l = 4.0, stack = 1, rows = 1 }]
ring = { kind = "nwell", width = 0.6, space = 0.5 }
