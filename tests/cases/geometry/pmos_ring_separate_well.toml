# A centred PMOS pair in one n-well, its closed n-tap ring in a second n-well around the first

gates = [
  # row one, A B B A
  { box = [0, 0, 1000, 1000], kind = "p", source = "S", drain = "DA", gate = "GA" },
  { box = [2000, 0, 3000, 1000], kind = "p", source = "S", drain = "DB", gate = "GB" },
  { box = [4000, 0, 5000, 1000], kind = "p", source = "S", drain = "DB", gate = "GB" },
  { box = [6000, 0, 7000, 1000], kind = "p", source = "S", drain = "DA", gate = "GA" },
  # row two, B A A B
  { box = [0, 3000, 1000, 4000], kind = "p", source = "S", drain = "DB", gate = "GB" },
  { box = [2000, 3000, 3000, 4000], kind = "p", source = "S", drain = "DA", gate = "GA" },
  { box = [4000, 3000, 5000, 4000], kind = "p", source = "S", drain = "DA", gate = "GA" },
  { box = [6000, 3000, 7000, 4000], kind = "p", source = "S", drain = "DB", gate = "GB" },
]

rings = [
  { kind = "ntap", outer = [-1500, -1500, 8500, 5500], hole = [-1000, -1000, 8000, 5000] },
]

nwells = [
  # well of the gates
  [-700, -700, 7700, 4700],
  # well of the ring, four sides
  [-2000, -2000, 9000, -900],
  [-2000, 4900, 9000, 6000],
  [-2000, -900, -900, 4900],
  [7900, -900, 9000, 4900],
]
