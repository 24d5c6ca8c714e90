# Two centred pairs side by side, the right one placed mirrored in x

block = "two_pairs"

[[instance]]
cell = "two_pairs_left"
layout = "pair_centred"
origin = [0, 0]
nets = { S = "VSS", DA = "SM1", DB = "SM2", GA = "IBIAS", GB = "IBIAS" }

[[instance]]
cell = "two_pairs_right"
layout = "pair_centred"
origin = [20000, 0]
mirror = true
nets = { S = "VSS", DA = "SM3", DB = "SM4", GA = "IBIAS", GB = "IBIAS" }
