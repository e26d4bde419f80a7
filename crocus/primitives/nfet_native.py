"""nfet_03v3_nvt native unit: W (total, um), L from 0.5 to 0.908 um and fingers; its body is the ring around it."""

from crocus.primitives.mos import Unit

DEVICE = "nfet_03v3_nvt"
UNIT = Unit("nfet_native", DEVICE)
TEMPLATE = UNIT.template
