# A mirror of ABBA/BAAB units drawn mirrored in turn, centred

gates = [
  # row one, A B B A, every second unit drawn mirrored so that its source and drain swap places
  { box = [0, 0, 1000, 1000], kind = "n", source = "S", drain = "DA", gate = "G" },
  { box = [2000, 0, 3000, 1000], kind = "n", source = "S", drain = "DB", gate = "G", mirrored = true },
  { box = [4000, 0, 5000, 1000], kind = "n", source = "S", drain = "DB", gate = "G" },
  { box = [6000, 0, 7000, 1000], kind = "n", source = "S", drain = "DA", gate = "G", mirrored = true },
  # row two, B A A B
  { box = [0, 3000, 1000, 4000], kind = "n", source = "S", drain = "DB", gate = "G" },
  { box = [2000, 3000, 3000, 4000], kind = "n", source = "S", drain = "DA", gate = "G", mirrored = true },
  { box = [4000, 3000, 5000, 4000], kind = "n", source = "S", drain = "DA", gate = "G" },
  { box = [6000, 3000, 7000, 4000], kind = "n", source = "S", drain = "DB", gate = "G", mirrored = true },
]

rings = [
  { kind = "ptap", outer = [-1500, -1500, 8500, 5500], hole = [-1000, -1000, 8000, 5000] },
]
