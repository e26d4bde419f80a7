import sys
from pathlib import Path

import laygo2.object.database as database

from crocus.export import gds
from crocus.primitives import diff_pair, mirror_cascode
from crocus.tech import LIBNAME, placement_grid, routing_grids

grid, metal = placement_grid(), routing_grids()["met2_met1"]
design = database.Design(name="mirror_and_pair", libname=LIBNAME)
mirror = mirror_cascode.TEMPLATE.generate(name="mirror", params={"polarity": "n", "w": 1, "l": 0.5, "units": [1, 1]})
pair = diff_pair.TEMPLATE.generate(name="pair", params={"polarity": "n", "w": 1, "l": 0.5, "units": [2, 2]})
design.place(inst=mirror, grid=grid, mn=[0, 0])
# one row apart, because p-tap rings that abut leave their psdm 0.22 um apart (psdm.1 asks 0.38 um)
design.place(inst=pair, grid=grid, mn=grid.mn.top_left(mirror) + [0, 1])

# route and via fail on pin objects, so each pin is reduced to a grid point first
out, tail = metal.mn.center(mirror.pins["out"]), metal.mn.center(pair.pins["s"])
wires = [[out, [out[0], tail[1]]]]
for step, net in enumerate(["d1", "d2"]):
    end = metal.mn.bbox(pair.pins[net])[1] - [step, 0]
    row = metal.mn.top_right(pair)[1] + 1 + step
    wires.append([end, [end[0], row]])
    design.append(metal.pin(name=net, mn=[[end[0], row], [end[0] + 3, row]], netname=net))
for ends in wires:
    design.append(metal.route(mn=ends))
    design.append(metal.via(mn=ends))

# the other ports on the straps of the primitives
for instance, net in [(mirror, "in"), (mirror, "vc"), (mirror, "s"), (mirror, "b"), (pair, "g1"), (pair, "g2"),
                      (pair, "b")]:
    design.append(metal.pin(name=f"{instance.name}_{net}", mn=instance.pins[net], netname=net))

gds.write(design, Path(sys.argv[1]) / "mirror_and_pair.gds")
top = [".subckt mirror_and_pair in vc s g1 g2 d1 d2 b", f"xmirror in tail vc s b {mirror.cellname}",
       f"xpair g1 g2 d1 d2 tail b {pair.cellname}", ".ends", ""]
cells = [mirror_cascode.MIRROR.subcircuit(mirror.params), diff_pair.PAIR.subcircuit(pair.params)]
(Path(sys.argv[1]) / "mirror_and_pair.spice").write_text("\n".join(["* mirror_and_pair", *cells, *top]))
