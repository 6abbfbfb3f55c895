# Primitives

from .base import Canvas, Device, Drawn, Fragment, Pin, Primitive, PrimitiveError
from .dac import DacUnit, binary_groups
from .mirror import MirrorArray, MirrorDevice
from .mos import MosUnit
from .pair import Pair
from .ring import GuardRing

GENERATORS = {"MosUnit": MosUnit, "Pair": Pair, "GuardRing": GuardRing, "MirrorArray": MirrorArray,
              "DacUnit": DacUnit}
