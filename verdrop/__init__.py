"""Verdrop: SKY130 layout primitives and an array compiler."""

__version__ = "0.1.0"
