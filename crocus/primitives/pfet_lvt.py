"""pfet_01v8_lvt unit in its own n-well: W (total, um), L from 0.35 um and fingers."""

from crocus.primitives.mos import Unit

DEVICE = "pfet_01v8_lvt"
UNIT = Unit("pfet_lvt", DEVICE)
TEMPLATE = UNIT.template
