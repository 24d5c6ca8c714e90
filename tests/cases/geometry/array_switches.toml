# A C B C A array with the one-unit side B and side C each behind a narrower switch to OUT

gates = [
  { box = [0, 0, 1000, 1000], kind = "n", source = "S", drain = "OUT", gate = "G" },
  { box = [2000, 0, 3000, 1000], kind = "n", source = "S", drain = "B1", gate = "G" },
  { box = [4000, 0, 5000, 1000], kind = "n", source = "S", drain = "a_b0#", gate = "G" },
  { box = [6000, 0, 7000, 1000], kind = "n", source = "S", drain = "B1", gate = "G" },
  { box = [8000, 0, 9000, 1000], kind = "n", source = "S", drain = "OUT", gate = "G" },
  # the switches, 500 nm long and 2000 nm wide, of the units' gate area, to the right of the array
  { box = [12000, 0, 12500, 2000], kind = "n", source = "OUT", drain = "a_b0#", gate = "T0" },
  { box = [14000, 0, 14500, 2000], kind = "n", source = "OUT", drain = "B1", gate = "T1" },
]

rings = [
  { kind = "ptap", outer = [-1500, -1500, 16000, 3500], hole = [-1000, -1000, 15500, 3000] },
]
