"""Dintrel, a SKY130 bias-and-trim primitive library."""

__version__ = "0.1.0"
