# Two NMOS pairs in a closed p-tap ring, 2 nm off on source S1 listed first, 8 nm off on S2

gates = [
  # pair 1, A B B A, 2 nm off
  { box = [4, 0, 1004, 1000], kind = "n", source = "S1", drain = "D1A", gate = "G1A" },
  { box = [2000, 0, 3000, 1000], kind = "n", source = "S1", drain = "D1B", gate = "G1B" },
  { box = [4000, 0, 5000, 1000], kind = "n", source = "S1", drain = "D1B", gate = "G1B" },
  { box = [6000, 0, 7000, 1000], kind = "n", source = "S1", drain = "D1A", gate = "G1A" },
  # pair 2, A B B A, 8 nm off
  { box = [16, 3000, 1016, 4000], kind = "n", source = "S2", drain = "D2A", gate = "G2A" },
  { box = [2000, 3000, 3000, 4000], kind = "n", source = "S2", drain = "D2B", gate = "G2B" },
  { box = [4000, 3000, 5000, 4000], kind = "n", source = "S2", drain = "D2B", gate = "G2B" },
  { box = [6000, 3000, 7000, 4000], kind = "n", source = "S2", drain = "D2A", gate = "G2A" },
]

rings = [
  { kind = "ptap", outer = [-1500, -1500, 8500, 5500], hole = [-1000, -1000, 8000, 5000] },
]
