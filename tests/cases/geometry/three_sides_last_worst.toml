# Three sides on S: A 4 nm and C 6 nm from B, the larger offset on the last side

gates = [
  # one row, A B C C B A, two units a side on source S
  { box = [8, 0, 1008, 1000], kind = "n", source = "S", drain = "DA", gate = "G" },
  { box = [2000, 0, 3000, 1000], kind = "n", source = "S", drain = "DB", gate = "G" },
  { box = [4012, 0, 5012, 1000], kind = "n", source = "S", drain = "DC", gate = "G" },
  { box = [6000, 0, 7000, 1000], kind = "n", source = "S", drain = "DC", gate = "G" },
  { box = [8000, 0, 9000, 1000], kind = "n", source = "S", drain = "DB", gate = "G" },
  { box = [10000, 0, 11000, 1000], kind = "n", source = "S", drain = "DA", gate = "G" },
]

rings = [
  { kind = "ptap", outer = [-1500, -1500, 12500, 2500], hole = [-1000, -1000, 12000, 2000] },
]
