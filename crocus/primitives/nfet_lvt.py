"""nfet_01v8_lvt unit: W (total, um), L (um) and fingers; its body is the ring around it."""

from crocus.primitives.mos import Unit

DEVICE = "nfet_01v8_lvt"
UNIT = Unit("nfet_lvt", DEVICE)
TEMPLATE = UNIT.template
