# A cascoded ABBA pair, its first lower A gate moved 16 nm, 4 nm between the centroids of the chains

gates = [
  # mirror row, A B B A, each unit on its own inner net
  { box = [16, 0, 1016, 1000], kind = "n", source = "S", drain = "a_1_0#", gate = "G" },
  { box = [2000, 0, 3000, 1000], kind = "n", source = "S", drain = "a_2_0#", gate = "G" },
  { box = [4000, 0, 5000, 1000], kind = "n", source = "S", drain = "a_3_0#", gate = "G" },
  { box = [6000, 0, 7000, 1000], kind = "n", source = "S", drain = "a_4_0#", gate = "G" },
  # cascode row, A B B A
  { box = [0, 3000, 1000, 4000], kind = "n", source = "a_1_0#", drain = "DA", gate = "VCAS" },
  { box = [2000, 3000, 3000, 4000], kind = "n", source = "a_2_0#", drain = "DB", gate = "VCAS" },
  { box = [4000, 3000, 5000, 4000], kind = "n", source = "a_3_0#", drain = "DB", gate = "VCAS" },
  { box = [6000, 3000, 7000, 4000], kind = "n", source = "a_4_0#", drain = "DA", gate = "VCAS" },
]

rings = [
  { kind = "ptap", outer = [-1500, -1500, 8500, 5500], hole = [-1000, -1000, 8000, 5000] },
]
