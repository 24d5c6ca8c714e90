# A MiM capacitor in an n-well ring

[cap]
primitive = "capacitor"
w = 20.0
l = 20.0
ring = { kind = "nwell", width = 0.6, space = 0.5 }
