"""Agwire: re-characterised sky130 lpflow cells and three-moment wire delay."""
from importlib.metadata import PackageNotFoundError, version

try:
    __version__ = version("agwire")
except PackageNotFoundError:     # run from a tree that is not installed
    __version__ = "0.1.0"
