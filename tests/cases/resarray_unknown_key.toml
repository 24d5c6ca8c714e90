# Key the section does not know

[resistor_array]
width = "2p85"
unit_l = 20.0
units = 8
connection = "series"
dummies = 1
taps = { MID = 4 }
pitch = 3.33

[ring]
kind = "ptap"
width = 0.6
space = 0.5
