# Garbled file

[resistor_array
width = "2p85"
units = 8
