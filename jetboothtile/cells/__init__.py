"""Leaf cells, one module each"""

from . import tap

CELLS = {module.NAME: module for module in (tap,)}
