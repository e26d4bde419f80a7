"""Closed p-tap guard ring around an inner box, for devices on the substrate."""

from crocus.primitives.ring import Ring

RING = Ring("ptap")
TEMPLATE = RING.template
