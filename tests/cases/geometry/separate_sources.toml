# A B B A pair whose sides have their own source nets, SA and SB, as a mirror with separate sources

gates = [
  { box = [0, 0, 1000, 1000], kind = "n", source = "SA", drain = "DA", gate = "G" },
  { box = [2000, 0, 3000, 1000], kind = "n", source = "SB", drain = "DB", gate = "G" },
  { box = [4000, 0, 5000, 1000], kind = "n", source = "SB", drain = "DB", gate = "G" },
  { box = [6000, 0, 7000, 1000], kind = "n", source = "SA", drain = "DA", gate = "G" },
]

rings = [
  { kind = "ptap", outer = [-1500, -1500, 8500, 2500], hole = [-1000, -1000, 8000, 2000] },
]
