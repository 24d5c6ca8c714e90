# One NMOS gate in a closed p-tap ring, no pair

gates = [
  { box = [0, 0, 1000, 1000], kind = "n", source = "S", drain = "D", gate = "G" },
]

rings = [
  { kind = "ptap", outer = [-1500, -1500, 8500, 5500], hole = [-1000, -1000, 8000, 5000] },
]
