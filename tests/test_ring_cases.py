import json
import shutil

import klayout.db as kdb
import pytest

from crocus import cells
from crocus.checks import rings
from crocus.primitives import ring
from crocus.tech import LAYERS

TAP = ring.TAP_WIDTH
STEP = 5
N_MIRROR = "mirror_simple_n_w1_l0p5_u1x1"
P_MIRROR = "mirror_simple_p_w2_l1_u1x2"
CASCODE = "mirror_cascode_n_w1_l0p5_u1x1"
UNIT = "nfet_lvt_w0p42_l0p15_nf1"
SPARE = "XSPARE in in s b sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5"


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    root = tmp_path_factory.mktemp("library")
    cells.build(root)
    return root


class Copy:
    """A built cell copied into a folder of its own, with its GDS, record and netlist open for change."""

    def __init__(self, built, name, folder):
        self.name, self.folder = name, folder
        for part in ("gds", "netlist"):
            (folder / part).mkdir(parents=True, exist_ok=True)
        for source in (built / "gds" / f"{name}.gds", built / "gds" / f"{name}.place.json",
                       built / "netlist" / f"{name}.spice"):
            if source.is_file():
                shutil.copy(source, folder / source.parent.name / source.name)
        self.layout = kdb.Layout()
        self.layout.read(str(self.gds))
        self.top = self.layout.cell(name)
        self.record = json.loads(self.path.read_text()) if self.path.is_file() else None
        self.netlist = (folder / "netlist" / f"{name}.spice").read_text()

    @property
    def gds(self):
        return self.folder / "gds" / f"{self.name}.gds"

    @property
    def path(self):
        return self.folder / "gds" / f"{self.name}.place.json"

    def shapes(self, layer):
        return self.top.shapes(self.layout.layer(*LAYERS[layer]["drawing"]))

    def __getitem__(self, layer):
        return kdb.Region(self.shapes(layer)).merged()

    def __setitem__(self, layer, region):
        self.shapes(layer).clear()
        self.shapes(layer).insert(region)

    def add(self, layer, box):
        self[layer] = self[layer] + kdb.Region(kdb.Box(*box))

    def ring(self, index=0):
        """Outer box and hole of a group's ring, and the band of tap between them."""
        x0, y0, x1, y1 = self.record["groups"][index]["ring"]
        outer, hole = kdb.Box(x0, y0, x1, y1), kdb.Box(x0 + TAP, y0 + TAP, x1 - TAP, y1 - TAP)
        return outer, hole, kdb.Region(outer) - kdb.Region(hole)

    def save(self):
        self.layout.write(str(self.gds))
        if self.record is not None:
            self.path.write_text(json.dumps(self.record, indent=1))
        (self.folder / "netlist" / f"{self.name}.spice").write_text(self.netlist)
        return self.path


def only(problems, text):
    """The problems, after checking that at least one of them says text."""
    assert any(text in problem for problem in problems), problems
    return problems


def around(box, amount):
    return (box[0] - amount, box[1] - amount, box[2] + amount, box[3] + amount)


def pfet_diffusion(cell, box):
    """A pfet's diffusion in its psdm and nwell, as a stray device would bring it."""
    cell.add("diff", box)
    cell.add("psdm", around(box, 125))
    cell.add("nwell", around(box, 180))


# the library

def test_every_library_cell_has_a_passing_record(built, capsys):
    unrecorded = [path.name for path in (built / "gds").glob("*.gds")
                  if not path.with_name(path.stem + ".place.json").is_file()]

    assert unrecorded == []
    assert rings.main([str(built / "gds")]) == 0, capsys.readouterr().out


@pytest.mark.parametrize("name, group", [(UNIT, "unit"), ("ring_ntap_3p01x2p8", "load"),
                                         ("nfet_lvt_w2_l0p5_nf2_iso", "unit")])
def test_unit_cell_record_names_its_own_ring(built, tmp_path, name, group):
    cell = Copy(built, name, tmp_path)
    outer, _, _ = cell.ring()
    taps = [polygon.bbox() for polygon in cell["tap"].each()]

    assert cell.record["groups"][0]["name"] == group
    assert min(taps, key=lambda box: box.area()) == outer
    assert rings.check(cell.path) == []


# device type against the ring

def test_nfet_group_in_ntap_ring_fails(built, tmp_path):
    cell = Copy(built, N_MIRROR, tmp_path)
    outer, hole, band = cell.ring()
    implant = cell["psdm"].interacting(band)
    cell["psdm"] = cell["psdm"] - implant
    cell["nsdm"] = cell["nsdm"] + implant
    cell["nwell"] = cell["nwell"] + (kdb.Region(outer.enlarged(180, 180)) - kdb.Region(hole))
    cell.record["groups"][0]["tap"] = "ntap"

    only(rings.check(cell.save()), "nfet gates lie in an ntap ring")


def test_pfet_group_in_ptap_ring_fails(built, tmp_path):
    cell = Copy(built, P_MIRROR, tmp_path)
    _, hole, band = cell.ring()
    implant = cell["nsdm"].interacting(band)
    cell["nsdm"] = cell["nsdm"] - implant
    cell["psdm"] = cell["psdm"] + implant
    cell["nwell"] = cell["nwell"] & kdb.Region(hole)
    cell.record["groups"][0]["tap"] = "ptap"

    only(rings.check(cell.save()), "pfet gates lie in a ptap ring")


@pytest.mark.parametrize("name, tap, text", [(N_MIRROR, "ntap", "nfet gates lie in an ntap ring"),
                                             (P_MIRROR, "ptap", "pfet gates lie in a ptap ring")])
def test_tap_flipped_in_the_record_names_the_device_type(built, tmp_path, name, tap, text):
    cell = Copy(built, name, tmp_path)
    cell.record["groups"][0]["tap"] = tap

    only(rings.check(cell.save()), text)


@pytest.mark.parametrize("overlap", [0, STEP])
def test_nwell_over_nfet_diffusion(built, tmp_path, overlap):
    cell = Copy(built, N_MIRROR, tmp_path)
    x0, y0, _, y1 = cell.record["groups"][0]["diffusion"][0]
    cell.add("nwell", (x0 - 300, y0, x0 + overlap, y1))
    problems = rings.check(cell.save())

    if overlap:
        only(problems, "is neither nfet")
    else:
        assert problems == []


# contacts and metal of the ring

@pytest.mark.parametrize("layers, text", [
    (("licon", "li1", "mcon", "met1"), "the ring lacks licon on the tap under li1 along its bottom, top, left and right sides"),
    (("licon",), "the ring lacks licon on the tap under li1"),
    (("li1",), "the ring lacks unbroken li1"),
    (("mcon",), "the ring lacks mcon between li1 and met1"),
    (("met1",), "the ring lacks unbroken met1"),
])
def test_ring_without_its_wiring_fails(built, tmp_path, layers, text):
    cell = Copy(built, N_MIRROR, tmp_path)
    _, _, band = cell.ring()
    for layer in layers:
        cell[layer] = cell[layer] - band
    problems = rings.check(cell.save())

    only(problems, text)
    if len(layers) == 4:
        for what in ("unbroken li1", "mcon between li1 and met1", "unbroken met1"):
            only(problems, f"the ring lacks {what} along its bottom, top, left and right sides")


@pytest.mark.parametrize("kept", [0, 1])
def test_side_with_its_licon_removed(built, tmp_path, kept):
    cell = Copy(built, N_MIRROR, tmp_path)
    outer, hole, _ = cell.ring()
    side = kdb.Region(kdb.Box(outer.left, hole.bottom, hole.left, hole.top))
    contacts = list(cell["licon"].overlapping(side).each())
    assert len(contacts) > 1
    cell["licon"] = cell["licon"] - kdb.Region(contacts[kept:]) if kept else cell["licon"] - side
    problems = rings.check(cell.save())

    if kept:
        assert problems == []
    else:
        assert problems == [f"{N_MIRROR}/mirror: the ring lacks licon on the tap under li1 along its left side"]


@pytest.mark.parametrize("layer", ["li1", "met1"])
@pytest.mark.parametrize("inside", [False, True])
def test_metal_cut_by_one_step_at_the_corner(built, tmp_path, layer, inside):
    cell = Copy(built, N_MIRROR, tmp_path)
    outer, hole, _ = cell.ring()
    x = hole.left if inside else hole.left - STEP
    cell[layer] = cell[layer] - kdb.Region(kdb.Box(x, outer.bottom, x + STEP, hole.bottom))
    problems = rings.check(cell.save())

    if inside:
        only(problems, f"the ring lacks unbroken {layer} along its bottom side")
    else:
        assert problems == []


# foreign diffusion inside the ring

def test_pfet_diffusion_inside_n_mirror_ring_fails(built, tmp_path):
    cell = Copy(built, N_MIRROR, tmp_path)
    _, hole, _ = cell.ring()
    pfet_diffusion(cell, (hole.left + 400, hole.bottom + 400, hole.left + 820, hole.bottom + 820))

    only(rings.check(cell.save()), "inside the ring is not the group's")


@pytest.mark.parametrize("inside", [False, True])
def test_stray_diffusion_at_the_ring_edge(built, tmp_path, inside):
    cell = Copy(built, N_MIRROR, tmp_path)
    outer, hole, _ = cell.ring()
    right = hole.left + 420 if inside else outer.left - STEP
    cell.add("diff", (right - 420, hole.bottom + 100, right, hole.bottom + 520))
    problems = rings.check(cell.save())

    if inside:
        assert problems == [f"{N_MIRROR}/mirror: diffusion at {hole.left} {hole.bottom + 100} {right} "
                            f"{hole.bottom + 520} inside the ring is not the group's"]
    else:
        assert problems == []


def test_stray_tap_inside_the_ring_fails(built, tmp_path):
    cell = Copy(built, N_MIRROR, tmp_path)
    _, hole, _ = cell.ring()
    cell.add("tap", (hole.left + 100, hole.bottom + 100, hole.left + 430, hole.bottom + 430))

    only(rings.check(cell.save()), "lies inside the ring")


# transistors of the netlist against the groups

def test_device_moved_to_another_group_fails(built, tmp_path):
    cell = Copy(built, CASCODE, tmp_path)
    cascode = next(group for group in cell.record["groups"] if group["name"] == "cascode")
    cascode["devices"][cascode["devices"].index("XMCIN_0")] = "XMIN_0"
    problems = rings.check(cell.save())

    only(problems, f"{CASCODE}: transistors of the netlist in no group: XMCIN_0")
    only(problems, f"{CASCODE}: transistors in more than one group: XMIN_0")


def test_device_dropped_from_every_group_fails(built, tmp_path):
    cell = Copy(built, N_MIRROR, tmp_path)
    cell.record["groups"][0]["devices"].remove("XMOUT_1")

    only(rings.check(cell.save()), "transistors of the netlist in no group: XMOUT_1")


@pytest.mark.parametrize("line, text", [
    (SPARE, "in no group: XSPARE"),
    (SPARE.replace(" sky130", "\n+ sky130"), "in no group: XSPARE"),
    ("XR0 in s sky130_fd_pr__res_generic_po W=0.33 L=1", None),
])
def test_netlist_instance_outside_every_group(built, tmp_path, line, text):
    cell = Copy(built, N_MIRROR, tmp_path)
    cell.netlist = cell.netlist.replace(".ends", f"{line}\n.ends")
    problems = rings.check(cell.save())

    if text:
        only(problems, text)
    else:
        assert problems == []


def test_netlist_model_of_the_other_type_fails(built, tmp_path):
    cell = Copy(built, N_MIRROR, tmp_path)
    cell.netlist = "\n".join(line.replace("__nfet", "__pfet") if line.startswith("XMIN_0 ") else line
                             for line in cell.netlist.splitlines())

    only(rings.check(cell.save()), "pfet in the netlist but in a ptap ring: XMIN_0")


# cells without a record

def test_cell_without_record_fails(built, tmp_path, capsys):
    Copy(built, N_MIRROR, tmp_path).save()
    cell = Copy(built, UNIT, tmp_path)
    cell.save().unlink(missing_ok=True)

    assert rings.main([str(tmp_path / "gds")]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert any(line.startswith(f"fail {UNIT}: GDS {UNIT}.gds holds transistor gates") for line in lines), lines


@pytest.mark.parametrize("gate", [False, True])
def test_stray_gds_without_record(built, tmp_path, capsys, gate):
    Copy(built, N_MIRROR, tmp_path).save()
    cell = Copy(built, N_MIRROR, tmp_path / "stray")
    x0, y0, _, _ = cell.record["groups"][0]["diffusion"][0]
    cell["poly"] = kdb.Region(kdb.Box(x0, y0, x0 + STEP, y0 + STEP)) if gate else kdb.Region()
    cell.save()
    shutil.copy(cell.gds, tmp_path / "gds" / "stray.gds")

    assert rings.main([str(tmp_path / "gds")]) == int(gate)
    if gate:
        assert "fail stray: GDS stray.gds holds transistor gates" in capsys.readouterr().out


def test_garbled_gds_without_record_fails(built, tmp_path, capsys):
    Copy(built, N_MIRROR, tmp_path).save()
    (tmp_path / "gds" / "stray.gds").write_bytes(b"\x00\x06\x00\x02" * 16)

    assert rings.main([str(tmp_path / "gds")]) == 1
    assert "fail stray: GDS stray.gds cannot be read" in capsys.readouterr().out
