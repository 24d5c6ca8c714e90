# The separate-source pair with its last A gate moved 12 nm, which puts side A 6 nm off

gates = [
  { box = [0, 0, 1000, 1000], kind = "n", source = "SA", drain = "DA", gate = "G" },
  { box = [2000, 0, 3000, 1000], kind = "n", source = "SB", drain = "DB", gate = "G" },
  { box = [4000, 0, 5000, 1000], kind = "n", source = "SB", drain = "DB", gate = "G" },
  { box = [6012, 0, 7012, 1000], kind = "n", source = "SA", drain = "DA", gate = "G" },
]

rings = [
  { kind = "ptap", outer = [-1500, -1500, 8500, 2500], hole = [-1000, -1000, 8000, 2000] },
]
