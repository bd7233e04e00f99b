"""Sizing code of the regulator: the thesis equations, the folded model and their ngspice checks."""
