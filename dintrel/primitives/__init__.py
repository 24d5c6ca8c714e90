"""Primitives"""

from dintrel.primitives import binary_array, mirror, pair, resistor_array

MODULES = {"mirror": mirror, "pair": pair, "binary_array": binary_array, "resistor_array": resistor_array}
