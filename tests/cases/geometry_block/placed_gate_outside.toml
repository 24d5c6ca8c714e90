# The two centred pairs and one more gate, in a ring of its own, drawn in the top cell outside both instances

block = "two_pairs"

gates = [
  { box = [30000, 0, 31000, 1000], kind = "n", source = "VSS", drain = "IBIAS", gate = "IBIAS" },
]

rings = [
  { kind = "ptap", outer = [28500, -1500, 32500, 2500], hole = [29000, -1000, 32000, 2000] },
]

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
