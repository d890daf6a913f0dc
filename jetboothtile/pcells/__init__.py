"""Parameterised cells drawn on klayout.db"""

from .canvas import Canvas
from .fet import fet
from .tap import tap
from .via import via_stack

__all__ = ["Canvas", "fet", "tap", "via_stack"]
