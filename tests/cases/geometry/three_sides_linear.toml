# Three single units on S in a linear row, A B C, not matched by design

gates = [
  { box = [0, 0, 1000, 1000], kind = "n", source = "S", drain = "DA", gate = "G" },
  { box = [2000, 0, 3000, 1000], kind = "n", source = "S", drain = "DB", gate = "G" },
  { box = [4000, 0, 5000, 1000], kind = "n", source = "S", drain = "DC", gate = "G" },
]

rings = [
  { kind = "ptap", outer = [-1500, -1500, 8500, 5500], hole = [-1000, -1000, 8000, 5000] },
]
