"""Leaf cells, one module each"""

from . import benc, tap

CELLS = {module.NAME: module for module in (benc, tap)}
