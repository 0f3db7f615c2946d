"""Parametric cells"""

from oxscan.pcells.canvas import Canvas
from oxscan.pcells.contacts import contact_array, poly_contact
from oxscan.pcells.mos import Mos, mos
from oxscan.pcells.tap import tap
from oxscan.pcells.via import via_stack

__all__ = ["Canvas", "Mos", "contact_array", "mos", "poly_contact", "tap", "via_stack"]
