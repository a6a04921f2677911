"""Characterisation: kit -> netlist -> decks -> ngspice -> measure -> tables."""
