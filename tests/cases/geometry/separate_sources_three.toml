# Three branches of 2, 8 and 2 gates in one common-centroid row, each on a source net of its own, as in the
# block's core pair with the trim's feed; the order is that of interdigitate([2, 8, 2]) in the mirror primitive

gates = [
  { box = [0, 0, 1000, 1000], kind = "n", source = "SB", drain = "DB", gate = "G" },
  { box = [2000, 0, 3000, 1000], kind = "n", source = "SA", drain = "DA", gate = "G" },
  { box = [4000, 0, 5000, 1000], kind = "n", source = "SB", drain = "DB", gate = "G" },
  { box = [6000, 0, 7000, 1000], kind = "n", source = "SC", drain = "DC", gate = "G" },
  { box = [8000, 0, 9000, 1000], kind = "n", source = "SB", drain = "DB", gate = "G" },
  { box = [10000, 0, 11000, 1000], kind = "n", source = "SB", drain = "DB", gate = "G" },
  { box = [12000, 0, 13000, 1000], kind = "n", source = "SB", drain = "DB", gate = "G" },
  { box = [14000, 0, 15000, 1000], kind = "n", source = "SB", drain = "DB", gate = "G" },
  { box = [16000, 0, 17000, 1000], kind = "n", source = "SC", drain = "DC", gate = "G" },
  { box = [18000, 0, 19000, 1000], kind = "n", source = "SB", drain = "DB", gate = "G" },
  { box = [20000, 0, 21000, 1000], kind = "n", source = "SA", drain = "DA", gate = "G" },
  { box = [22000, 0, 23000, 1000], kind = "n", source = "SB", drain = "DB", gate = "G" },
]

rings = [
  { kind = "ptap", outer = [-1500, -1500, 24500, 2500], hole = [-1000, -1000, 24000, 2000] },
]
