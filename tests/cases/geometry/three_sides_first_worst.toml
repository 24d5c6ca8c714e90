# Three sides on S: A 6 nm and C 4 nm from B, the larger offset on the first side

gates = [
  # one row, A B C C B A, two units a side on source S
  { box = [12, 0, 1012, 1000], kind = "n", source = "S", drain = "DA", gate = "G" },
  { box = [2000, 0, 3000, 1000], kind = "n", source = "S", drain = "DB", gate = "G" },
  { box = [4008, 0, 5008, 1000], kind = "n", source = "S", drain = "DC", gate = "G" },
  { box = [6000, 0, 7000, 1000], kind = "n", source = "S", drain = "DC", gate = "G" },
  { box = [8000, 0, 9000, 1000], kind = "n", source = "S", drain = "DB", gate = "G" },
  { box = [10000, 0, 11000, 1000], kind = "n", source = "S", drain = "DA", gate = "G" },
]

rings = [
  { kind = "ptap", outer = [-1500, -1500, 12500, 2500], hole = [-1000, -1000, 12000, 2000] },
]
