# Primitives

from .base import Canvas, Device, Drawn, Fragment, Pin, Primitive, PrimitiveError
from .capacitor import CapArray
from .dac import DacUnit, binary_groups
from .link import Link
from .mirror import MirrorArray, MirrorDevice
from .mos import MosUnit
from .pair import Pair
from .resistor import Resistor, ResistorArray
from .ring import GuardRing, enclose
from .strap import Strap

GENERATORS = {"MosUnit": MosUnit, "Pair": Pair, "GuardRing": GuardRing, "CapArray": CapArray,
              "Resistor": Resistor, "ResistorArray": ResistorArray, "MirrorArray": MirrorArray, "DacUnit": DacUnit,
              "Link": Link, "Strap": Strap}
