# A MiM capacitor whose side is outside the kit generator's 2 to 30 um

[cap]
primitive = "capacitor"
w = 1.5
l = 20.0
ring = { kind = "ptap", width = 0.6, space = 0.5 }
