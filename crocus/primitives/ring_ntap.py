"""Closed n-tap guard ring in n-well around an inner box, for pfets."""

from crocus.primitives.ring import Ring

RING = Ring("ntap")
TEMPLATE = RING.template
