"""Leaf cells, one module each"""

from . import benc, bsel, fa_x1, tap

CELLS = {module.NAME: module for module in (tap, fa_x1, benc, bsel)}
