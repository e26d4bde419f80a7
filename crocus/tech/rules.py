"""Design rules of sky130A used by the layout generators, in nm.

Each value is named by the rule that sets it and by where the kit states it: the KLayout
deck ("klayout", by rule name), a DRC rule of the Magic tech file ("magic", by the tag in its
message) or a layer of Magic's GDS output ("cif", by layer). tests/test_tech.py reads every
value back from the kit.
"""

GRID = 5

# name: (value, source, rule)
RULES = {
    "diff_width_min": (420, "magic", "diff/tap.2"),
    "diff_space": (270, "klayout", "difftap.3"),
    "tap_width_min": (150, "klayout", "difftap.1_c"),
    "nwell_width": (840, "klayout", "nwell.1"),
    "nwell_space": (1270, "klayout", "nwell.2a"),
    "nwell_enclose_pdiff": (180, "magic", "diff/tap.8"),
    "nwell_enclose_ntap": (180, "magic", "diff/tap.10"),
    "nwell_space_ndiff": (340, "magic", "diff/tap.9"),
    "ptap_space_nwell": (130, "magic", "diff/tap.11"),
    "dnwell_enclose_nwell_hole": (1030, "klayout", "nwell.6"),
    # the outer overlap is stated only by the layer that Magic's DRC style builds to check it
    "nwell_overlap_dnwell": (400, "cif", "nwell_missing"),
    "mv_diff_space_lv_diff": (360, "magic", "diff/tap.23 + diff/tap.22"),
    "poly_width": (150, "klayout", "poly.1a"),
    "poly_space": (210, "klayout", "poly.2"),
    "poly_endcap": (130, "magic", "poly.8"),
    "diff_extend_poly": (250, "magic", "poly.7"),
    "poly_space_diff": (75, "magic", "poly.4"),
    "licon_size": (170, "magic", "licon.1"),
    "licon_space": (170, "klayout", "licon.2"),
    "diff_enclose_licon": (60, "magic", "licon.5c"),
    "tap_enclose_licon": (120, "magic", "licon.7"),
    "poly_enclose_licon": (80, "magic", "licon.8a"),
    "poly_enclose_licon_side": (50, "magic", "licon.8"),
    "licon_space_gate": (55, "magic", "licon.11"),
    "npc_enclose_licon": (100, "cif", "NPC"),
    "licon_poly_space_diff": (190, "magic", "licon.14"),
    "npc_width": (270, "klayout", "npc.1"),
    "implant_enclose_diff": (125, "cif", "baseNSDM"),
    "implant_width": (380, "klayout", "nsdm.2"),
    "lvtn_enclose_gate": (180, "cif", "LVTN"),
    "lvtn_width": (380, "klayout", "lvtn.1a"),
    "hvntm_enclose_diff": (185, "cif", "HVNTM"),
    "hvntm_width": (700, "klayout", "hvntm.1"),
    "lvid_enclose_gate": (100, "cif", "LVID"),
    "li_width": (170, "klayout", "li.1"),
    "li_space": (170, "klayout", "li.3"),
    "li_enclose_licon": (80, "klayout", "li.5"),
    "li_area": (56100, "klayout", "li.6"),
    "mcon_size": (170, "klayout", "ct.1_a"),
    "mcon_space": (190, "klayout", "ct.2"),
    "m1_width": (140, "klayout", "m1.1"),
    "m1_space": (140, "klayout", "m1.2"),
    "m1_enclose_mcon": (30, "magic", "met1.4"),
    "m1_enclose_mcon_end": (60, "klayout", "m1.5"),
    "m1_area": (83000, "klayout", "m1.6"),
    "via_size": (150, "klayout", "via.1a_a"),
    "via_space": (170, "klayout", "via.2"),
    "m1_enclose_via": (55, "klayout", "via.4a"),
    "m1_enclose_via_end": (85, "klayout", "via.5a"),
    "m2_width": (140, "klayout", "m2.1"),
    "m2_space": (140, "klayout", "m2.2"),
    "m2_enclose_via": (55, "klayout", "m2.4"),
    "m2_enclose_via_end": (85, "klayout", "m2.5"),
    "m2_area": (67600, "klayout", "m2.6"),
    "via2_size": (200, "klayout", "via2.1a_a"),
    "via2_space": (200, "klayout", "via2.2"),
    "m2_enclose_via2": (40, "klayout", "via2.4"),
    # the deck checks via2.5 on met2, although its message names met3
    "m2_enclose_via2_end": (85, "klayout", "via2.5"),
    "m3_width": (300, "klayout", "m3.1"),
    "m3_space": (300, "klayout", "m3.2"),
    # met3 wider than 3 um, such as a capacitor's bottom plate, keeps more space
    "m3_space_wide": (400, "klayout", "m3.3cd"),
    "m3_enclose_via2": (65, "klayout", "m3.4"),
    "m3_area": (240000, "klayout", "m3.6"),
    "capm_width": (1000, "klayout", "capm.1"),
    "capm_space": (840, "klayout", "capm.2a"),
    "capm_plate_space": (1200, "klayout", "capm.2b"),
    "m3_enclose_capm": (140, "klayout", "capm.3"),
    "capm_enclose_via3": (140, "klayout", "capm.4"),
    "capm_space_met3": (500, "klayout", "capm.11"),
    # Magic asks more than the deck, from the capm to any met3 but its own bottom plate
    "capm_space_unrelated_met3": (1340, "magic", "capm.11"),
    # Magic measures from the via2 cut grown by via2.4, so the cut itself must clear the capm by 140 nm
    "capm_space_via2": (100, "magic", "capm.8 - via2.4"),
    "via3_size": (200, "klayout", "via3.1_a"),
    "via3_space": (200, "klayout", "via3.2"),
    "m3_enclose_via3": (60, "klayout", "via3.4"),
    "m3_enclose_via3_end": (90, "klayout", "via3.5"),
    "m4_width": (300, "klayout", "m4.1"),
    "m4_space": (300, "klayout", "m4.2"),
    "m4_enclose_via3": (65, "klayout", "m4.3"),
    "m4_area": (240000, "klayout", "m4.4a"),
}


def rule(name):
    """The value of a rule in nm."""
    return RULES[name][0]


def snap_up(value, step=GRID):
    return -(-int(value) // step) * step


def snap_down(value, step=GRID):
    return int(value) // step * step
