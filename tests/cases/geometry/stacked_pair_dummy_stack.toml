# The centred pair of two-device stacks, with a stack of two dummies at the row end whose both ends sit on S

gates = [
  # lower row, A B B A, the first device of each two-device stack
  { box = [0, 0, 1000, 1000], kind = "n", source = "S", drain = "a_1_0#", gate = "GA" },
  { box = [2000, 0, 3000, 1000], kind = "n", source = "S", drain = "a_2_0#", gate = "GB" },
  { box = [4000, 0, 5000, 1000], kind = "n", source = "S", drain = "a_3_0#", gate = "GB" },
  { box = [6000, 0, 7000, 1000], kind = "n", source = "S", drain = "a_4_0#", gate = "GA" },
  # upper row, A B B A, the second device of each stack
  { box = [0, 3000, 1000, 4000], kind = "n", source = "a_1_0#", drain = "DA", gate = "GA" },
  { box = [2000, 3000, 3000, 4000], kind = "n", source = "a_2_0#", drain = "DB", gate = "GB" },
  { box = [4000, 3000, 5000, 4000], kind = "n", source = "a_3_0#", drain = "DB", gate = "GB" },
  { box = [6000, 3000, 7000, 4000], kind = "n", source = "a_4_0#", drain = "DA", gate = "GA" },
  # dummy stack at the row end, from S back to S
  { box = [-2000, 0, -1000, 1000], kind = "n", source = "S", drain = "a_5_0#", gate = "S" },
  { box = [-2000, 3000, -1000, 4000], kind = "n", source = "a_5_0#", drain = "S", gate = "S" },
]

rings = [
  { kind = "ptap", outer = [-3500, -1500, 8500, 5500], hole = [-3000, -1000, 8000, 5000] },
]
