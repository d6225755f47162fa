import itertools
import math

import gdstk
import pytest

from mouldkit import pairs, rings, rows, tech
from mouldkit.pcells import PcellCache
from mouldkit.rings import RingError

HOLE = (0.0, 0.0, 3.17, 2.065)
WIDTHS = [(1, None), (1, rings.tap_width(1) + tech.GRID), (2, None), (2, rings.tap_width(2) + tech.GRID)]


# GEOMETRY
def shapes(cell, layer):
    return [p for p in cell.polygons if (p.layer, p.datatype) == layer]


def merged(cell, layer):
    return gdstk.boolean(shapes(cell, layer), [], "or")


def box(x0, y0, x1, y1):
    return gdstk.rectangle((x0, y0), (x1, y1))


def bounds(polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return (x0, y0, x1, y1)


def band(ring):
    return gdstk.boolean(box(*ring.outer), box(*ring.hole), "not")


def encloses(outer, inner, margin):
    """True when every inner shape grown by margin, corners kept square, lies inside outer."""
    grown = gdstk.offset(inner, margin, join="miter")
    return not gdstk.boolean(grown, outer, "not")


def space(first, second):
    dx = max(0.0, second[0] - first[2], first[0] - second[2])
    dy = max(0.0, second[1] - first[3], first[1] - second[3])
    return math.hypot(dx, dy)


def least_space(boxes):
    return min(space(first, second) for first, second in itertools.combinations(boxes, 2))


def clearance(hole, inside):
    """Narrowest gap between a box and the hole around it."""
    return min(inside[0] - hole[0], inside[1] - hole[1], hole[2] - inside[2], hole[3] - inside[3])


def on_grid(value):
    return abs(value / tech.GRID - round(value / tech.GRID)) < 1e-6


def test_enclosure_one_grid_step_short_is_seen():
    inner = [box(0, 0, 1, 1)]
    assert encloses([box(-tech.PSD_C1, -tech.PSD_C1, 1 + tech.PSD_C1, 1 + tech.PSD_C1)], inner, tech.PSD_C1)
    short = tech.PSD_C1 - tech.GRID
    assert not encloses([box(-tech.PSD_C1, -tech.PSD_C1, 1 + tech.PSD_C1, 1 + short)], inner, tech.PSD_C1)
    assert not encloses([box(-short, -tech.PSD_C1, 1 + tech.PSD_C1, 1 + tech.PSD_C1)], inner, tech.PSD_C1)


def test_least_space_takes_the_smaller_gap_in_either_order():
    boxes = [(0, 0, 0.16, 0.16), (0.46, 0, 0.62, 0.16), (0.82, 0, 0.98, 0.16)]
    assert least_space(boxes) == pytest.approx(0.20)
    assert least_space(boxes[::-1]) == pytest.approx(0.20)
    assert least_space([(0, 0, 0.16, 0.16), (0.16 + tech.CNT_B - tech.GRID, 0, 0.5, 0.16)]) < tech.CNT_B
    assert space((0, 0, 1, 1), (1.3, 1.4, 2, 2)) == pytest.approx(0.5)


def test_clearance_takes_the_smaller_side_in_either_order():
    assert clearance((0, 0, 3, 3), (0.5, 0.5, 2.57, 2.5)) == pytest.approx(0.43)
    assert clearance((0, 0, 3, 3), (0.43, 0.5, 2.5, 2.5)) == pytest.approx(0.43)
    short = rings.CLEARANCE - tech.GRID
    assert clearance((0, 0, 3, 3), (short, short, 3 - short, 3 - short)) < rings.CLEARANCE


# TAP WIDTH
def test_tap_width_follows_the_contact_rules():
    assert rings.tap_width(1) == pytest.approx(tech.CNT_A + 2 * tech.CNT_C)
    assert rings.tap_width(2) == pytest.approx(2 * tech.CNT_A + tech.CNT_B + 2 * tech.CNT_C)
    assert rings.tap_width(1) >= max(tech.ACT_A, tech.M1_A)


@pytest.mark.parametrize("contacts", [0, -1, 1.5, "2", None])
def test_tap_width_refuses_other_counts(contacts):
    with pytest.raises(RingError):
        rings.tap_width(contacts)


def test_clearance_meets_every_rule_it_stands_for():
    assert on_grid(rings.CLEARANCE)
    for rule in (tech.ACT_B, tech.PSD_C1 + tech.PSD_D, tech.NW_F, tech.TGO_B, tech.M1_E, tech.PSD_C1 + tech.PSD_J1):
        assert rings.CLEARANCE >= rule - 1e-9


# RING OUTLINE
def test_ring_outer_outline_and_pin_point():
    substrate = rings.Ring("substrate", "sub", (0.0, 0.0, 2.0, 1.0), 0.3)
    well = rings.Ring("well", "well", (0.0, 0.0, 2.0, 1.0), 0.3)
    assert substrate.outer == pytest.approx((-0.3, -0.3, 2.3, 1.3))
    assert substrate.outline == pytest.approx((-0.33, -0.33, 2.33, 1.33))
    assert well.outline == pytest.approx((-0.54, -0.54, 2.54, 1.54))
    assert substrate.pin_point == pytest.approx((-0.15, 0.5))
    odd = rings.Ring("substrate", "sub", (0.0, 0.0, 2.0, 1.005), 0.305)
    assert all(on_grid(value) for value in odd.pin_point)
    assert gdstk.inside([odd.pin_point], band(odd)) == (True,)


# DRAWN RINGS
def drawn(kind, contacts=1, width=None, hole=HOLE):
    cell = gdstk.Cell(f"ring_{kind}")
    ring = rings.draw(cell, kind, hole, "b", contacts, width)
    return cell, ring


@pytest.mark.parametrize("kind", rings.KINDS)
@pytest.mark.parametrize("contacts, width", WIDTHS)
def test_tap_and_metal_close_around_one_hole(kind, contacts, width):
    cell, ring = drawn(kind, contacts, width)
    assert ring.hole == pytest.approx(HOLE)
    assert ring.width == pytest.approx(width or rings.tap_width(contacts))
    for layer in (tech.ACTIV, tech.METAL1):
        pieces = merged(cell, layer)
        assert len(pieces) == 1
        assert bounds(pieces[0]) == pytest.approx(ring.outer)
        openings = gdstk.boolean(box(*ring.outer), pieces, "not")
        assert len(openings) == 1
        assert bounds(openings[0]) == pytest.approx(ring.hole)
        assert openings[0].area() == pytest.approx((HOLE[2] - HOLE[0]) * (HOLE[3] - HOLE[1]))


def test_substrate_ring_has_its_psd_and_no_well():
    cell, ring = drawn("substrate")
    activ = merged(cell, tech.ACTIV)
    implant = merged(cell, tech.PSD)
    assert encloses(implant, activ, tech.PSD_C1)
    assert bounds(implant[0]) == pytest.approx(ring.outline)
    assert not shapes(cell, tech.NWELL)


def test_well_ring_has_its_nwell_over_the_hole_and_no_psd():
    cell, ring = drawn("well")
    well = merged(cell, tech.NWELL)
    assert encloses(well, merged(cell, tech.ACTIV), tech.NW_E)
    assert not gdstk.boolean(box(*ring.hole), well, "not")
    assert bounds(well[0]) == pytest.approx(ring.outline)
    assert not shapes(cell, tech.PSD)


# CONTACTS
@pytest.mark.parametrize("hole", [HOLE, (0.0, 0.0, 1.0, 1.0), (-0.503, 0.2, 0.75, 4.31)])
@pytest.mark.parametrize("kind", rings.KINDS)
@pytest.mark.parametrize("contacts, width", WIDTHS)
def test_contacts_keep_the_cont_rules(kind, contacts, width, hole):
    cell, ring = drawn(kind, contacts, width, hole)
    boxes = [bounds(p) for p in shapes(cell, tech.CONT)]
    for x0, y0, x1, y1 in boxes:
        assert (x1 - x0, y1 - y0) == pytest.approx((tech.CNT_A, tech.CNT_A))
        assert all(on_grid(value) for value in (x0, y0, x1, y1))
    assert len(set(boxes)) == len(boxes)
    assert least_space(boxes) >= tech.CNT_B - 1e-9
    cuts = shapes(cell, tech.CONT)
    assert encloses(merged(cell, tech.ACTIV), cuts, tech.CNT_C)
    assert encloses(merged(cell, tech.METAL1), cuts, max(tech.CNT_C, tech.METAL1_ENDCAP))


@pytest.mark.parametrize("contacts", [1, 2])
def test_every_side_and_corner_holds_its_rows(contacts):
    cell, ring = drawn("substrate", contacts)
    x0, y0, x1, y1 = ring.hole
    width = ring.width
    centres = [((b[0] + b[2]) / 2, (b[1] + b[3]) / 2) for b in (bounds(p) for p in shapes(cell, tech.CONT))]
    sides = {"bottom": (x0, y0 - width, x1, y0), "top": (x0, y1, x1, y1 + width),
             "left": (x0 - width, y0, x0, y1), "right": (x1, y0, x1 + width, y1)}
    for name, (sx0, sy0, sx1, sy1) in sides.items():
        inside = [(x, y) for x, y in centres if sx0 < x < sx1 and sy0 < y < sy1]
        across = {round(y if name in ("bottom", "top") else x, 3) for x, y in inside}
        assert len(across) == contacts, name
    corner = [(x, y) for x, y in centres if x < x0 and y < y0]
    assert len(corner) >= 1


def test_width_below_the_contacts_is_refused():
    for contacts in (1, 2):
        with pytest.raises(RingError):
            rings.draw(gdstk.Cell("narrow"), "substrate", HOLE, "b", contacts, rings.tap_width(contacts) - tech.GRID)


def test_hole_narrower_than_the_activ_space_is_refused():
    rings.draw(gdstk.Cell("hole"), "substrate", (0.0, 0.0, tech.ACT_B, 1.0), "b")
    with pytest.raises(RingError):
        rings.draw(gdstk.Cell("hole"), "substrate", (0.0, 0.0, tech.ACT_B - tech.GRID, 1.0), "b")
    with pytest.raises(RingError):
        rings.draw(gdstk.Cell("hole"), "substrate", (0.0, 0.0, 1.0, tech.ACT_B - tech.GRID), "b")


def test_unknown_kind_is_not_drawn():
    with pytest.raises(RingError):
        rings.draw(gdstk.Cell("nokit"), "nokit", HOLE, "b")


# ORDER OF RINGS
@pytest.mark.parametrize("kinds", [("substrate",), ("well",), ("well", "substrate"), ()])
def test_orders_that_are_taken(kinds):
    assert rings.check_order(list(kinds)) == kinds


@pytest.mark.parametrize("kinds", [("substrate", "well"), ("substrate", "substrate"), ("well", "well"),
                                   ("nokit",), ("well", "nokit")])
def test_orders_that_are_refused(kinds):
    with pytest.raises(RingError):
        rings.check_order(kinds)


def test_ring_plan_of_each_device():
    assert rows.ring_plan("lv_nmos") == (("substrate",), ["b"])
    assert rows.ring_plan("hv_nmos") == (("substrate",), ["b"])
    assert rows.ring_plan("lv_pmos") == (("well", "substrate"), ["b", "sub"])
    assert rows.ring_plan("lv_pmos", ("well",)) == (("well",), ["b"])
    with pytest.raises(ValueError):
        rows.ring_plan("lv_nmos", ("well", "substrate"))
    with pytest.raises(ValueError):
        rows.ring_plan("nokit_nmos")
    with pytest.raises(RingError):
        rows.ring_plan("lv_pmos", ("substrate", "well"))
    with pytest.raises(ValueError):
        rows.ring_plan("lv_nmos", ())


# NESTED RINGS
def content():
    cell = gdstk.Cell("content")
    cell.add(gdstk.rectangle((0.0, 0.0), (1.3, 0.7), layer=tech.ACTIV[0], datatype=tech.ACTIV[1]))
    return cell


def test_each_ring_clears_what_it_encloses():
    cell = content()
    inside = bounds(cell)
    inner, outer = rings.enclose(cell, ("well", "substrate"), ["b", "sub"])
    assert clearance(inner.hole, inside) >= rings.CLEARANCE - 1e-9
    assert clearance(outer.hole, inner.outline) >= rings.CLEARANCE - 1e-9
    assert bounds(merged(cell, tech.NWELL)[0]) == pytest.approx(inner.outline)
    assert bounds(merged(cell, tech.PSD)[0]) == pytest.approx(outer.outline)


def test_labels_sit_on_their_own_ring_metal():
    cell = content()
    drawn_rings = rings.enclose(cell, ("well", "substrate"), ["b", "sub"])
    labels = {label.text: label for label in cell.labels}
    assert set(labels) == {"b", "sub"}
    metal = merged(cell, tech.METAL1)
    for ring in drawn_rings:
        label = labels[ring.net]
        assert (label.layer, label.texttype) == (tech.METAL1[0], tech.TEXT)
        assert tuple(label.origin) == pytest.approx(ring.pin_point)
        assert gdstk.inside([label.origin], band(ring)) == (True,)
        assert gdstk.inside([label.origin], metal) == (True,)


def test_label_flags_choose_the_labelled_rings():
    cell = content()
    rings.enclose(cell, ("well", "substrate"), ["b", "sub"], labels=[False, True])
    assert [label.text for label in cell.labels] == ["sub"]


@pytest.mark.parametrize("nets, labels", [(["b"], None), (["b", "sub", "x"], None), (["b", "sub"], [True])])
def test_enclose_refuses_unmatched_nets_or_labels(nets, labels):
    with pytest.raises(RingError):
        rings.enclose(content(), ("well", "substrate"), nets, labels=labels)


def test_enclose_refuses_a_ring_outside_the_well_ring():
    with pytest.raises(RingError):
        rings.enclose(content(), ("substrate", "well"), ["sub", "b"])


def test_guard_ring_cell():
    made = rings.guard_ring("well", 2.0, 1.5)
    assert made.ports == ("well",)
    assert made.pins["well"] == {"layer": tech.METAL1, "point": made.ring.pin_point}
    assert made.name == "guard_ring_well_w2_h1p5"
    assert ".subckt guard_ring_well_w2_h1p5 well\n.ends" in made.spice
    assert [label.text for label in made.cell.labels] == ["well"]
    with pytest.raises(RingError):
        rings.guard_ring("nokit", 2.0, 1.5)


# RINGS OF PAIRS
WIDTH, LENGTH, PATTERN = 1.0, 0.5, "ABBA"


@pytest.fixture(scope="module")
def cache(tmp_path_factory):
    cache = PcellCache(folder=str(tmp_path_factory.mktemp("pcells")))
    wanted = []
    for device in ("lv_nmos", "lv_pmos"):
        wanted += pairs.interdigitated_pcells(device, WIDTH, LENGTH, PATTERN)
        wanted += pairs.single_pcells(device, WIDTH, LENGTH)
    cache.make(wanted)
    return cache


@pytest.fixture(scope="module")
def built(cache):
    return {device: pairs.interdigitated(device, WIDTH, LENGTH, PATTERN, name=f"ring_{device}", cache=cache)
            for device in ("lv_nmos", "lv_pmos")}


def ring_of(pair, net):
    return next(ring for ring in pair.rings if ring.net == net)


def piece_at(pieces, point):
    found = [k for k, piece in enumerate(pieces) if gdstk.inside([point], piece)[0]]
    assert len(found) == 1, point
    return found[0]


def test_pmos_pair_brings_out_its_substrate_ring(built):
    pair = built["lv_pmos"]
    assert pair.ports[-1] == "sub" and pair.ports[:-1] == pairs.PORTS
    label = next(label for label in pair.cell.labels if label.text == "sub")
    assert (label.layer, label.texttype) == (tech.METAL1[0], tech.TEXT)
    substrate = ring_of(pair, "sub")
    assert substrate.kind == "substrate"
    assert gdstk.inside([label.origin], band(substrate)) == (True,)
    assert gdstk.inside([label.origin], merged(pair.cell, tech.METAL1)) == (True,)


def test_nmos_pair_has_no_substrate_port(built):
    pair = built["lv_nmos"]
    assert pair.ports == pairs.PORTS
    assert "sub" not in {label.text for label in pair.cell.labels}
    assert [(ring.kind, ring.net) for ring in pair.rings] == [("substrate", "b")]


@pytest.mark.parametrize("device", ["lv_nmos", "lv_pmos"])
def test_body_ring_is_bridged_to_both_rails(built, device):
    pair = built[device]
    body = ring_of(pair, "b")
    rail_left, rail_right, _ = rows.Builder(device, WIDTH, LENGTH, cache=False).span(len(PATTERN) + 2)
    rail_y = pair.pins["b"]["point"][1]
    points = [body.pin_point, (rail_left + rows.RAIL_WIDTH / 2, rail_y), (rail_right - rows.RAIL_WIDTH / 2, rail_y)]
    metal = shapes(pair.cell, tech.METAL1)
    pieces = gdstk.boolean(metal, [], "or")
    assert len({piece_at(pieces, point) for point in points}) == 1
    for ring in pair.rings:
        if ring.net != "b":
            assert piece_at(pieces, ring.pin_point) != piece_at(pieces, body.pin_point)

    # Without the bridges the same test must see the ring apart from the rails.
    outer = body.outer
    bridges = [p for p in metal if (bounds(p)[0] == pytest.approx(outer[0]) and bounds(p)[2] < body.hole[2])
               or (bounds(p)[2] == pytest.approx(outer[2]) and bounds(p)[0] > body.hole[0])]
    bridges = [p for p in bridges if bounds(p)[3] - bounds(p)[1] < body.hole[3] - body.hole[1]]
    assert len(bridges) == 2
    pieces = gdstk.boolean([p for p in metal if p not in bridges], [], "or")
    assert piece_at(pieces, points[0]) not in {piece_at(pieces, point) for point in points[1:]}


@pytest.mark.parametrize("device, nets", [("lv_nmos", ("b",)), ("lv_pmos", ("b", "sub"))])
def test_single_device_in_its_rings(cache, device, nets):
    made = pairs.single(device, WIDTH, LENGTH, name=f"single_{device}", cache=cache)
    assert made.ports == ("d", "g", "s") + nets
    assert [group.kind for group in made.groups] == ["guarded device"]
    assert made.groups[0].rings == tuple(rows.ring_plan(device)[0])
    assert f".subckt single_{device} {' '.join(made.ports)}" in made.spice
    labels = {label.text: label for label in made.cell.labels}
    assert set(labels) == set(made.ports)
    for net in nets:
        assert gdstk.inside([labels[net].origin], band(ring_of(made, net))) == (True,)


@pytest.mark.parametrize("device, kinds", [("lv_pmos", ("substrate",)), ("lv_nmos", ())])
def test_single_refuses_a_plan_without_a_body_ring(cache, device, kinds):
    with pytest.raises(ValueError):
        pairs.single(device, WIDTH, LENGTH, name=f"bare_{device}", cache=cache, rings=kinds)
