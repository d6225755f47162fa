import math

import gdstk
import numpy
import pytest

from mouldkit import arguments, build, caps, mirrors, pairs, rings, rows, wiring
from mouldkit.arguments import ArgumentError
from mouldkit.pcells import Pcell, PcellCache

NAN, INF = math.nan, math.inf


class NoKlayout(PcellCache):
    """A cache that fails the test when a generator gets as far as making PCells."""

    def make(self, pcells):
        raise AssertionError(f"klayout would run for {len(pcells)} PCells")


# CHECKS
@pytest.mark.parametrize("value, passed", [(0.5, True), (0.4999, False), (1, True), (numpy.float64(0.75), True),
                                           (NAN, False), (INF, False), (-INF, False), ("1.0", False), (True, False),
                                           (None, False), ([1.0], False), (1j, False)])
def test_number_at_its_least(value, passed):
    if passed:
        assert arguments.number("width", value, least=0.5) == float(value)
    else:
        with pytest.raises(ArgumentError, match="width"):
            arguments.number("width", value, least=0.5)


@pytest.mark.parametrize("value, passed", [(1e-9, True), (0.0, False), (-1e-9, False)])
def test_number_above_its_bound(value, passed):
    if passed:
        arguments.number("gap", value, above=0)
    else:
        with pytest.raises(ArgumentError, match="gap = .* must be above 0"):
            arguments.number("gap", value, above=0)


def test_limit_error_gives_the_value_the_unit_and_the_reason():
    with pytest.raises(ArgumentError, match=r"^length = 0.39 um is below 0.4 um, too short$"):
        arguments.length("length", 0.39, 0.4, "too short")


@pytest.mark.parametrize("value, passed", [(1, True), (0, False), (numpy.int64(3), True), (1.0, False),
                                           (True, False), ("1", False), (None, False)])
def test_whole_at_its_least(value, passed):
    if passed:
        assert arguments.whole("dummies", value, 1) == int(value)
        assert type(arguments.whole("dummies", value, 1)) is int
    else:
        with pytest.raises(ArgumentError, match="dummies"):
            arguments.whole("dummies", value, 1)


@pytest.mark.parametrize("value, says", [("nokit", "unknown device 'nokit'; choose from a, b"),
                                         (None, "device must be one of a, b, not None"),
                                         (["a"], "not \\['a'\\]")])
def test_choice_names_the_options(value, says):
    assert arguments.choice("device", "b", ("a", "b")) == "b"
    with pytest.raises(ArgumentError, match=says):
        arguments.choice("device", value, ("a", "b"))


@pytest.mark.parametrize("check, value", [
    (arguments.sequence, "substrate"), (arguments.sequence, {"substrate"}), (arguments.sequence, None),
    (arguments.mapping, [("c0", 1)]), (arguments.mapping, [1, 2, 4]), (arguments.mapping, None),
    (arguments.flag, 1), (arguments.flag, None), (arguments.path, None), (arguments.path, ""),
    (arguments.box, (0, 0, 1)), (arguments.box, (1, 0, 0, 1)), (arguments.box, (0, 1, 1, 1)),
    (arguments.box, (0, 0, NAN, 1)), (arguments.box, "0011"),
])
def test_containers_of_the_wrong_kind_are_refused(check, value):
    with pytest.raises(ArgumentError, match="thing"):
        check("thing", value)


def test_containers_that_are_taken():
    assert arguments.sequence("rings", ["well"]) == ("well",)
    assert arguments.mapping("sizes", {"b": 2, "a": 1}) == {"b": 2, "a": 1}
    assert arguments.box("hole", [0, 0, 1, 2.5]) == (0.0, 0.0, 1.0, 2.5)
    assert arguments.instance("cache", None, PcellCache, optional=True) is None
    with pytest.raises(ArgumentError, match="cache must be a PcellCache or None, not 'build/pcells'"):
        arguments.instance("cache", "build/pcells", PcellCache, optional=True)


# PUBLIC FUNCTIONS
def pair(**change):
    arguments = dict(device="lv_nmos", width=1.0, length=0.5, cache=NoKlayout())
    return lambda: pairs.interdigitated(**{**arguments, **change})


def centroid_pair(**change):
    arguments = dict(device="lv_nmos", width=1.0, length=0.5, cache=NoKlayout())
    return lambda: pairs.common_centroid(**{**arguments, **change})


def single(**change):
    arguments = dict(device="lv_pmos", width=1.0, length=0.5, cache=NoKlayout())
    return lambda: pairs.single(**{**arguments, **change})


def mirror(**change):
    arguments = dict(device="lv_nmos", width=2.0, length=2.0, cache=NoKlayout())
    return lambda: mirrors.current_mirror(**{**arguments, **change})


def array(**change):
    arguments = dict(sizes=caps.binary(2), cache=NoKlayout())
    return lambda: caps.array(**{**arguments, **change})


def tiny_array(name="cap_array_tiny", ports=("top", "c0", "shield")):
    """A CapArray object that side_by_side can refuse before it reads the cell."""
    return caps.CapArray(name, 2.0, 4.0, {"c0": 1}, 1, 1, gdstk.Cell(name), {}, "", [], [], ports)


def filled_cell():
    cell = gdstk.Cell("content")
    cell.add(gdstk.rectangle((0, 0), (1, 1), layer=1))
    return cell


CASES = {
    # pairs
    "W NaN": (pair(width=NAN), "width must be a finite number, not nan"),
    "W text": (pair(width="1.0"), "width must be a number, not '1.0'"),
    "W True": (pair(width=True), "width must be a number, not True"),
    "W infinite": (pair(width=INF), "width must be a finite number"),
    "W negative": (pair(width=-1.0), "width = -1 um is below 0.5 um"),
    "W just below": (pair(width=0.495), "width = 0.495 um is below 0.5 um"),
    "L zero": (pair(length=0.0), "length = 0 um is below 0.4 um"),
    "L negative": (pair(length=-0.5), "length = -0.5 um is below 0.4 um"),
    "L just below": (pair(length=0.395), "length = 0.395 um is below 0.4 um"),
    "hv L just below": (pair(device="hv_nmos", length=0.445), "below 0.45 um"),
    "L NaN": (pair(length=NAN), "length must be a finite number"),
    "device unknown": (pair(device="nokit_nmos"), "unknown device 'nokit_nmos'"),
    "device None": (pair(device=None), "device must be one of lv_nmos"),
    "pattern list": (pair(pattern=["A", "B", "B", "A"]), "pattern must be text"),
    "pattern number": (pair(pattern=1221), "pattern must be text"),
    "dummies True": (pair(dummies=True), "dummies must be a whole number, not True"),
    "dummies zero": (pair(dummies=0), "dummies = 0 is below 1"),
    "dummies float": (pair(dummies=1.0), "dummies must be a whole number, not 1.0"),
    "rings text": (pair(rings="substrate"), "rings must be a list or a tuple, not 'substrate'"),
    "rings unknown": (pair(rings=("nokit",)), "unknown ring kind 'nokit'"),
    "rings empty": (pair(rings=()), "rings \\(\\) leave no ring"),
    "well ring in substrate": (pair(rings=("well", "substrate")), "lv_nmos pair sits in the substrate"),
    "cache text": (pair(cache="build/pcells"), "cache must be a PcellCache or None"),
    "cache False": (pair(cache=False), "cache must be a PcellCache or None, not False"),
    "rows text": (centroid_pair(rows="ABBA"), "rows must be a list or a tuple, not 'ABBA'"),
    "rows numbers": (centroid_pair(rows=(1, 2)), "rows must be texts"),
    "rows one": (centroid_pair(rows=("ABBA",)), "two rows, not 1"),
    "cc W text": (centroid_pair(width="1.0"), "width must be a number"),
    "single W NaN": (single(width=NAN), "width must be a finite number"),
    "single no body ring": (single(rings=("substrate",)), "must include the well ring"),
    "plan W NaN": (lambda: pairs.interdigitated_pcells("lv_nmos", NAN, 0.5), "width must be a finite number"),
    "cc plan L text": (lambda: pairs.common_centroid_pcells("lv_nmos", 1.0, "0.5"), "length must be a number"),
    "single plan device": (lambda: pairs.single_pcells("nokit", 1.0, 0.5), "unknown device 'nokit'"),
    # mirrors
    "ratios number": (mirror(ratios=4), "ratios must be a list or a tuple, not 4"),
    "ratios text": (mirror(ratios="14"), "ratios must be a list or a tuple"),
    "ratios bool": (mirror(ratios=(1, True)), "whole numbers"),
    "reference units float": (mirror(reference_units=2.0), "reference_units must be a whole number"),
    "reference units True": (mirror(reference_units=True), "reference_units must be a whole number"),
    "mirror dummies zero": (mirror(dummies=0), "dummies = 0 is below 1"),
    "mirror W NaN": (mirror(width=NAN), "width must be a finite number"),
    "mirror plan dummies": (lambda: mirrors.mirror_pcells("lv_nmos", 2.0, 2.0, dummies="1"),
                            "dummies must be a whole number"),
    "unit counts text": (lambda: mirrors.unit_counts("11", 2), "ratios must be a list or a tuple"),
    "pattern with an odd output": (lambda: mirrors.pattern([2, 3]), "give an output an odd count"),
    "pattern without outputs": (lambda: mirrors.pattern([2]), "1 to 8 outputs"),
    "pattern count zero": (lambda: mirrors.pattern([2, 0]), "counts = 0 is below 1"),
    "output nets negative": (lambda: mirrors.output_nets(-1), "count = -1 is below 0"),
    # capacitor arrays
    "sizes list": (array(sizes=[1, 2, 4]), "sizes must be a dict, not \\[1, 2, 4\\]"),
    "sizes pairs": (array(sizes=[("c0", 1)]), "sizes must be a dict"),
    "size bool": (array(sizes={"c0": True}), "group c0 needs a whole number of units, not True"),
    "size float": (array(sizes={"c0": 2.0}), "whole number"),
    "group leading digit": (array(sizes={"1c": 1}), "group name '1c' must be one word, a SPICE identifier"),
    "group slash": (array(sizes={"c/0": 1}), "group name 'c/0'"),
    "groups apart only in case": (array(sizes={"c0": 1, "C0": 2}), "differ only in case"),
    "group TOP": (array(sizes={"TOP": 1}), "group name 'TOP' must be one word"),
    "unit NaN": (array(unit=NAN), "unit must be a finite number"),
    "unit text": (array(unit="2"), "unit must be a number, not '2'"),
    "unit just below": (array(unit=1.135), "1.135 um unit is below the kit's smallest MIM"),
    "pitch NaN": (array(pitch=NAN), "pitch must be a finite number"),
    "pitch just below": (array(pitch=3.995), "3.995 um pitch is below 4.00 um"),
    "rows alone": (array(rows=5), "rows 5 and columns None must be given together"),
    "rows float": (array(rows=3.0, columns=3), "rows must be a whole number"),
    "rows even": (array(rows=4, columns=5), "no centre"),
    "array cache": (array(cache=object()), "cache must be a PcellCache"),
    "array rings text": (array(rings="substrate"), "rings must be a list or a tuple"),
    "array well ring": (array(rings=("well",)), "no well ring"),
    "binary True": (lambda: caps.binary(True), "at least one bit"),
    "aspect NaN": (lambda: caps.core_shape(caps.binary(2), aspect=NAN), "aspect must be a finite number"),
    "tracks zero": (lambda: caps.assign(caps.binary(2), 3, 3, 0), "tracks = 0 is below 1"),
    "pitch text": (lambda: caps.check_pitch(2.0, "4"), "pitch must be a number"),
    "plan unit NaN": (lambda: caps.array_pcells(unit=NAN), "unit must be a finite number"),
    "plan unit just below": (lambda: caps.array_pcells(unit=1.135), "1.135 um unit is below the kit's smallest MIM"),
    "ring positions zero": (lambda: caps.ring_positions(0, 1), "columns = 0 is below 1"),
    "copies of no array": (lambda: caps.side_by_side(object(), "both"), "made must be a CapArray"),
    "copy under its own name": (lambda: caps.side_by_side(tiny_array("both"), "both"), "is the array's own"),
    "copy under its own name in capitals": (lambda: caps.side_by_side(tiny_array("both"), "BOTH"),
                                            "is the array's own"),
    "sides apart only in case": (lambda: caps.side_by_side(tiny_array(), "both", sides=("p", "P")),
                                 "each copy once"),
    "one side twice": (lambda: caps.side_by_side(tiny_array(), "both", sides=("p", "p")), "each copy once"),
    "sides text": (lambda: caps.side_by_side(tiny_array(), "both", sides="pn"), "sides must be a list"),
    "side number": (lambda: caps.side_by_side(tiny_array(), "both", sides=(1, 2)), "sides must be texts"),
    "side with a space": (lambda: caps.side_by_side(tiny_array(), "both", sides=("p", "n 2")), "identifier"),
    "sides that join nets": (lambda: caps.side_by_side(tiny_array(ports=("top", "c", "c_p")), "both",
                                                       sides=("p_p", "p")), "join their nets"),
    "gap zero": (lambda: caps.side_by_side(tiny_array(), "both", gap=0), "gap = 0 um must be above 0"),
    # rings
    "enclose an empty cell": (lambda: rings.enclose(gdstk.Cell("empty"), ("substrate",), ["sub"]),
                              "cell empty holds no shapes"),
    "enclose no cell": (lambda: rings.enclose("content", ("substrate",), ["sub"]), "cell must be a Cell"),
    "enclose nets text": (lambda: rings.enclose(filled_cell(), ("substrate",), "sub"), "nets must be a list"),
    "enclose net with a space": (lambda: rings.enclose(filled_cell(), ("substrate",), ["s b"]), "identifier"),
    "enclose labels numbers": (lambda: rings.enclose(filled_cell(), ("substrate",), ["sub"], labels=[1]),
                               "labels must be True or False"),
    "enclose no contacts": (lambda: rings.enclose(filled_cell(), ("substrate",), ["sub"], contacts=0),
                            "at least one row of contacts"),
    "enclose kinds text": (lambda: rings.enclose(filled_cell(), "well", ["b"]), "rings must be a list"),
    "draw hole NaN": (lambda: rings.draw(gdstk.Cell("c"), "substrate", (0, 0, NAN, 1), "sub"), "hole\\[2\\]"),
    "draw hole reversed": (lambda: rings.draw(gdstk.Cell("c"), "substrate", (1, 0, 0, 1), "sub"), "x0 < x1"),
    "draw net slash": (lambda: rings.draw(gdstk.Cell("c"), "substrate", (0, 0, 1, 1), "a/b"), "identifier"),
    "draw label number": (lambda: rings.draw(gdstk.Cell("c"), "substrate", (0, 0, 1, 1), "sub", label=1),
                          "label must be True or False"),
    "draw width NaN": (lambda: rings.draw(gdstk.Cell("c"), "substrate", (0, 0, 1, 1), "sub", width=NAN),
                       "width must be a finite number"),
    "draw kind number": (lambda: rings.draw(gdstk.Cell("c"), 5, (0, 0, 1, 1), "sub"), "kind must be one of"),
    "ring W NaN": (lambda: rings.guard_ring("well", NAN, 1.0), "width must be a finite number"),
    "ring W just below": (lambda: rings.guard_ring("well", 0.205, 1.0), "width = 0.205 um is below 0.21 um"),
    "ring height text": (lambda: rings.guard_ring("well", 1.0, "1"), "height must be a number"),
    "ring contacts True": (lambda: rings.guard_ring("well", 1.0, 1.0, contacts=True), "contacts must be a whole"),
    "ring net with a space": (lambda: rings.guard_ring("well", 1.0, 1.0, net="v dd"), "net 'v dd'"),
    "ring kind unknown": (lambda: rings.guard_ring("nokit", 1.0, 1.0), "unknown ring kind 'nokit'"),
    "tap width True": (lambda: rings.tap_width(True), "contacts must be a whole number"),
    "order text": (lambda: rings.check_order("well"), "rings must be a list or a tuple, not 'well'"),
    "plan rings text": (lambda: rows.ring_plan("lv_pmos", "well"), "rings must be a list or a tuple"),
    # build, cache and wiring
    "write nothing": (lambda: build.write(None, "out"), "made.name"),
    "write to no folder": (lambda: build.write(rings.guard_ring("well", 1.0, 1.0), None), "root must be a path"),
    "build into no folder": (lambda: build.main(root=None), "root must be a path"),
    "cache timeout zero": (lambda: PcellCache("pcells", timeout=0), "timeout = 0 s must be above 0"),
    "cache timeout text": (lambda: PcellCache("pcells", timeout="600"), "timeout must be a number"),
    "cache timeout NaN": (lambda: PcellCache("pcells", timeout=NAN), "timeout must be a finite number"),
    "cache folder None": (lambda: PcellCache(None), "folder must be a path"),
    "cache program number": (lambda: PcellCache("pcells", klayout=5), "klayout must be a path"),
    "netlist None": (lambda: wiring.net_capacitance(None), "path must be a path"),
    "make from text": (lambda: PcellCache("pcells").make("nmos"), "pcells must be a list or a tuple"),
    "make from names": (lambda: PcellCache("pcells").make(["nmos"]), "pcells must be a Pcell"),
    "cell of a name": (lambda: PcellCache("pcells").cell("nmos"), "pcell must be a Pcell"),
    "PCell without a name": (lambda: Pcell.of(None, w="1u"), "name must be the text of a PCell name"),
    "totals list": (lambda: wiring.imbalance([("d1", 1.0)], "d1", "d2"), "totals must be a dict"),
}


@pytest.mark.parametrize("case", CASES)
def test_bad_argument_is_refused_by_name(case):
    call, says = CASES[case]
    with pytest.raises(ValueError, match=says):
        call()


def test_zero_wiring_on_both_nets_is_undecided():
    with pytest.raises(ValueError, match="undecided"):
        wiring.imbalance({"d1": 0.0, "d2": 0.0}, "d1", "d2")
    with pytest.raises(ValueError, match="undecided"):
        wiring.imbalance({"d1": 0.0, "d2": 0.0}, "d2", "d1")
    assert wiring.imbalance({"d1": 0.0, "d2": 1.0}, "d1", "d2") == 2.0


def test_garbled_capacitor_value_names_its_line(tmp_path):
    (tmp_path / "garbled.spice").write_text("* pair\nc1 d1 d2 1.2.3f\n")
    with pytest.raises(ValueError, match="garbled.spice:2"):
        wiring.net_capacitance(tmp_path / "garbled.spice")


def test_every_error_is_an_argument_error():
    for module_error in (pairs.PatternError, caps.ArrayError, rings.RingError, build.NameClash):
        assert issubclass(module_error, ArgumentError) and issubclass(module_error, ValueError)


@pytest.mark.parametrize("value, passed", [(2147483.0, True), (2147483.648, False), (1e308, False)])
def test_length_that_no_gds_file_holds_is_refused(value, passed):
    if passed:
        assert arguments.length("width", value, 0.5) == value
    else:
        with pytest.raises(ArgumentError, match="width = .* um is above 2.14748e\\+06 um, the largest coordinate"):
            arguments.length("width", value, 0.5)


@pytest.mark.parametrize("call", [pair(width=1e308), pair(length=1e308), array(unit=1e308), array(pitch=1e308),
                                  lambda: rings.guard_ring("well", 1e308, 1.0)],
                         ids=["W", "L", "unit", "pitch", "ring width"])
def test_huge_sizes_are_refused_by_name(call):
    with pytest.raises(ArgumentError, match="is above"):
        call()


def test_cell_with_labels_only_is_not_enclosed():
    cell = gdstk.Cell("labelled")
    cell.add(gdstk.Label("x", (0, 0)))
    with pytest.raises(rings.RingError, match="holds no shapes"):
        rings.enclose(cell, ("substrate",), ["sub"])
    cell.add(gdstk.Reference(filled_cell()))
    assert rings.enclose(cell, ("substrate",), ["sub"])
