# The two pairs with the first A unit of the mirrored right pair moved 24 nm, its sides 6 nm apart

block = "two_pairs"

[[instance]]
cell = "two_pairs_left"
layout = "pair_centred"
origin = [0, 0]
nets = { S = "VSS", DA = "SM1", DB = "SM2", GA = "IBIAS", GB = "IBIAS" }

[[instance]]
cell = "two_pairs_right"
layout = "pair_off_6nm"
origin = [20000, 0]
mirror = true
nets = { S = "VSS", DA = "SM3", DB = "SM4", GA = "IBIAS", GB = "IBIAS" }
