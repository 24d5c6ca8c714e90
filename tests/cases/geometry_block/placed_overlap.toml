# The two centred pairs, the mirrored right one with a metal1 sheet that spreads its box over the left one's gates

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
extent = [-1500, -1500, 22000, 5500]
nets = { S = "VSS", DA = "SM3", DB = "SM4", GA = "IBIAS", GB = "IBIAS" }
