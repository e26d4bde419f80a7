"""nfet_01v8_lvt unit: W (total, um), L (um) and fingers; its body is the ring around it, or its own isolated p-well."""

from crocus.primitives import ring
from crocus.primitives.mos import Unit
from crocus.tech import LayoutError

DEVICE = "nfet_01v8_lvt"


class NfetLvt(Unit):
    """The nfet unit, which with isolated = True draws its own deep n-well, rings and pins b and vdd."""

    def isolated(self, params):
        value = params.get("isolated", False)
        if not isinstance(value, bool):
            raise LayoutError(f"isolated must be True or False, not {value!r}")
        return value

    def cellname(self, params):
        name = super().cellname(params)
        return f"{name}_iso" if self.isolated(params) else name

    def ports(self, params):
        return (*self.pins, "vdd") if self.isolated(self.checked(params)) else self.pins

    def draw(self, params):
        device = super().draw(params)
        return ring.isolate(device).normalised() if self.isolated(params) else device


UNIT = NfetLvt("nfet_lvt", DEVICE)
TEMPLATE = UNIT.template
