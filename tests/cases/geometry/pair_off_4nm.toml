# The centred pair with its first A gate moved 16 nm in x, 4 nm between centroids

gates = [
  # row one, A B B A
  { box = [16, 0, 1016, 1000], kind = "n", source = "S", drain = "DA", gate = "GA" },
  { box = [2000, 0, 3000, 1000], kind = "n", source = "S", drain = "DB", gate = "GB" },
  { box = [4000, 0, 5000, 1000], kind = "n", source = "S", drain = "DB", gate = "GB" },
  { box = [6000, 0, 7000, 1000], kind = "n", source = "S", drain = "DA", gate = "GA" },
  # row two, B A A B
  { box = [0, 3000, 1000, 4000], kind = "n", source = "S", drain = "DB", gate = "GB" },
  { box = [2000, 3000, 3000, 4000], kind = "n", source = "S", drain = "DA", gate = "GA" },
  { box = [4000, 3000, 5000, 4000], kind = "n", source = "S", drain = "DA", gate = "GA" },
  { box = [6000, 3000, 7000, 4000], kind = "n", source = "S", drain = "DB", gate = "GB" },
]

rings = [
  { kind = "ptap", outer = [-1500, -1500, 8500, 5500], hole = [-1000, -1000, 8000, 5000] },
]
