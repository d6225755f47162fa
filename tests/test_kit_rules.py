import json
import os
from pathlib import Path

import pytest

from mouldkit import caps, tech

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout")
DRC_RULES = KIT / "tech/drc/rule_decks/sg13g2_tech_default.json"
PCELL_RULES = KIT / "python/sg13g2_pycell_lib/sg13g2_tech.json"
FIXTURES = Path(__file__).parent / "fixtures"


class KitRuleError(AssertionError):
    pass


# RULE CONSTANTS
# constant: kit key, or several keys where one constant stands for the rule on several layers
TECH_RULES = {
    "GRID": "grid",
    "ACT_A": "Act_a",
    "ACT_B": "Act_b",
    "CNT_A": "Cnt_a",
    "CNT_B": "Cnt_b",
    "CNT_C": "Cnt_c",
    "M1_A": "M1_a",
    "M1_E": "M1_e",
    "M1_F": "M1_f",
    "MN_E": "Mn_e",
    "MN_F": "Mn_f",
    "TM2_BR": "TM2_bR",
    "LU_B": "LU_b",
    "PSD_A": "pSD_a",
    "PSD_C1": "pSD_c1",
    "PSD_D": "pSD_d",
    "PSD_J1": "pSD_j1",
    "NW_E": "NW_e",
    "NW_F": "NW_f",
    "TGO_B": "TGO_b",
    "CONT_SIZE": "Cnt_a",
    "CONT_POLY_ENCLOSURE": "Cnt_d",
    "CONT_POLY_TO_ACTIV": "Cnt_e",
    "METAL1_WIDTH": "M1_a",
    "METAL1_SPACE": "M1_b",
    "METAL1_ENDCAP": "M1_c1",
    "VIA_SIZE": ("V1_a", "Vn_a"),
    "VIA_SIDE_ENCLOSURE": "V1_c",
    "VIA_ENDCAP": ("V1_c1", "Vn_c1"),
    "METAL_SPACE": "Mn_b",
    "ACTIV_SPACE": "Act_b",
}

CAPS_RULES = {
    "MIM_C": "Mim_c",
    "M5_E": "Mn_e",
    "TV1_A": "TV1_a",
    "TV1_C": "TV1_c",
    "TV1_D": "TV1_d",
    "TM1_A": "TM1_a",
    "TM1_B": "TM1_b",
    "TV2_A": "TV2_a",
    "TV2_C": "TV2_c",
    "TM2_A": "TM2_a",
    "TM2_B": "TM2_b",
    "VIA_SIZE": "Vn_a",
}

MIN_LENGTH = {"lv_nmos": "Gat_a1", "lv_pmos": "Gat_a2", "hv_nmos": "Gat_a3", "hv_pmos": "Gat_a4"}

# Metal2 to Metal5 share the kit's Mn rules.
WIDE_RULES = {"Metal1": ["M1.e", "M1.f"], "Metal2": ["Mn.e", "Mn.f"], "Metal3": ["Mn.e", "Mn.f"],
              "Metal4": ["Mn.e", "Mn.f"], "Metal5": ["Mn.e", "Mn.f"], "TopMetal2": ["TM2.bR"]}


def equal_constants():
    """[(constant, value, kit key)] of every constant that must equal the kit's rule."""
    found = []
    for module, rules in ((tech, TECH_RULES), (caps, CAPS_RULES)):
        for name, keys in rules.items():
            for key in [keys] if isinstance(keys, str) else keys:
                found.append((f"{module.__name__.split('.')[-1]}.{name}", getattr(module, name), key))
    for device, key in MIN_LENGTH.items():
        found.append((f"tech.DEVICES[{device}].min_length", tech.DEVICES[device].min_length, key))
    for layer, (_, entries) in tech.WIDE_SPACING.items():
        for rule, width, run, space in entries:
            key = rule.replace(".", "_")
            found += [(f"tech.WIDE_SPACING[{layer}] {rule} width", width, f"{key}_w"),
                      (f"tech.WIDE_SPACING[{layer}] {rule} run", run, f"{key}_cr"),
                      (f"tech.WIDE_SPACING[{layer}] {rule} space", space, key)]
    return found


# A routing choice or a PCell's drawn outline may be wider or further apart than the rule, so it is held only to
# at least the rule's value.
AT_LEAST = [
    ("caps.TRACK_WIDTH", caps.TRACK_WIDTH, "Mn_a"),
    ("caps.TRACK_PITCH - caps.TRACK_WIDTH", caps.TRACK_PITCH - caps.TRACK_WIDTH, "Mn_b"),
    ("caps.BUS_WIDTH", caps.BUS_WIDTH, "Mn_a"),
    ("caps.BUS_PITCH - caps.BUS_WIDTH", caps.BUS_PITCH - caps.BUS_WIDTH, "Mn_b"),
    ("caps.PAD", caps.PAD, "Mn_a"),
    ("caps.BAND", caps.BAND, "TM1_a"),
    ("tech.DEVICES[lv_pmos].outline", tech.DEVICES["lv_pmos"].outline, "NW_c"),
    ("tech.DEVICES[hv_nmos].outline", tech.DEVICES["hv_nmos"].outline, "TGO_a"),
    ("tech.DEVICES[hv_pmos].outline", tech.DEVICES["hv_pmos"].outline, "NW_c1"),
]


# constants that are not kit rules, and what each one is
NOT_RULES = {
    "tech.SOURCE_DRAIN": "Activ that the kit's one-finger PCell draws beyond its gate",
    "tech.GDS_EXTENT": "the largest coordinate a GDS file holds at 1 nm, the upper bound of every length argument",
    "caps.TRACK_MARGIN": "a bottom-plate track's edge inside the plate edge",
    "caps.HALF": "half of TM1_A",
    "caps.EXIT_LENGTH": "the top-plate wire beyond the ring band",
    "caps.PIN_DROP": "how far a bus ends below the ring's Metal5",
}


def constants():
    """[(constant, value, kit key, at_least)] of everything compared with the kit."""
    return ([(name, value, key, False) for name, value, key in equal_constants()]
            + [(name, value, key, True) for name, value, key in AT_LEAST])


# COMPARISON
def read_rules(path, table):
    """{key: value} of one table of a kit rule file."""
    try:
        found = json.loads(Path(path).read_text()).get(table)
    except (OSError, json.JSONDecodeError, AttributeError) as error:
        raise KitRuleError(f"can't read the kit's rules in {path}: {error}") from None
    if not isinstance(found, dict) or not found:
        raise KitRuleError(f"{path} has no {table} table")
    return found


def miss(name, value, key, at_least, rules):
    """Why one constant does not hold against the kit's rules, or None when it does."""
    if key not in rules:
        return f"{name}: the kit has no {key}"
    rule = rules[key]
    if isinstance(rule, bool) or not isinstance(rule, (int, float)):
        return f"{name}: the kit's {key} is {rule!r}, not a number"
    if at_least:
        if round(value, 6) < round(rule, 6):
            return f"{name} = {value:g} is under the kit's {key} = {rule:g}, which it must be at least"
    elif round(value, 6) != round(rule, 6):
        return f"{name} = {value:g}, but the kit's {key} = {rule:g}"
    return None


def check(rules, cases):
    """Raises with one line for each constant that does not hold against the kit's rules."""
    misses = [found for case in cases if (found := miss(*case, rules))]
    if misses:
        raise KitRuleError("\n".join(misses))


def case_id(case):
    return f"{case[0]}={case[2]}"


def test_every_constant_in_microns_is_compared_or_said_to_be_no_rule():
    compared = {part for name, *_ in constants() for part in name.split(" - ")}
    for module in (tech, caps):
        prefix = module.__name__.split(".")[-1]
        for name, value in vars(module).items():
            if name.isupper() and isinstance(value, float):
                assert (f"{prefix}.{name}" in compared) != (f"{prefix}.{name}" in NOT_RULES), f"{prefix}.{name}"


# THE KIT'S DRC DECK
@pytest.fixture(scope="module")
def drc_rules():
    return read_rules(DRC_RULES, "drc_rules")


@pytest.mark.parametrize("case", constants(), ids=case_id)
def test_constant_holds_against_the_drc_deck(drc_rules, case):
    check(drc_rules, [case])


def test_wide_spacing_table_holds_the_rules_of_every_layer():
    assert {layer: [entry[0] for entry in entries] for layer, (_, entries) in tech.WIDE_SPACING.items()} == WIDE_RULES


# THE KIT'S PCELL LIBRARY
# The PCell library's file carries no TM2.bR, which only the DRC deck judges.
PCELL_LACKS = {"TM2_bR", "TM2_bR_w", "TM2_bR_cr"}


@pytest.fixture(scope="module")
def pcell_rules():
    return read_rules(PCELL_RULES, "techParams")


def test_pcell_library_lacks_only_the_listed_keys(pcell_rules):
    keys = {case[2] for case in constants()}
    assert keys - set(pcell_rules) == PCELL_LACKS


@pytest.mark.parametrize("case", [case for case in constants() if case[2] not in PCELL_LACKS], ids=case_id)
def test_constant_holds_against_the_pcell_library(pcell_rules, case):
    check(pcell_rules, [case])


# A KIT THAT DIFFERS
def edited_rules(tmp_path, name, table, key, value):
    """A copy of a fixture with one key set to `value`, or removed when `value` is None."""
    data = json.loads((FIXTURES / name).read_text())
    assert key in data[table]
    if value is None:
        del data[table][key]
    else:
        data[table][key] = value
    path = tmp_path / name
    path.write_text(json.dumps(data, indent=4))
    return read_rules(path, table)


def test_fixtures_hold_against_the_constants():
    check(read_rules(FIXTURES / "sg13g2_tech_default.json", "drc_rules"), constants())
    check(read_rules(FIXTURES / "sg13g2_tech.json", "techParams"),
          [case for case in constants() if case[2] not in PCELL_LACKS])


@pytest.mark.parametrize("name, table, cases", [
    ("sg13g2_tech_default.json", "drc_rules", constants()),
    ("sg13g2_tech.json", "techParams", [case for case in constants() if case[2] not in PCELL_LACKS]),
], ids=["drc deck", "pcell library"])
def test_changed_kit_value_fails_with_the_constant(tmp_path, name, table, cases):
    rules = edited_rules(tmp_path, name, table, "LU_b", 25.0)
    with pytest.raises(KitRuleError) as failure:
        check(rules, cases)
    assert str(failure.value) == "tech.LU_B = 20, but the kit's LU_b = 25"


@pytest.mark.parametrize("value", [0.235, 0.245])
def test_one_grid_step_either_way_fails(tmp_path, value):
    rules = edited_rules(tmp_path, "sg13g2_tech_default.json", "drc_rules", "Mn_e", value)
    with pytest.raises(KitRuleError) as failure:
        check(rules, constants())
    lines = str(failure.value).splitlines()
    assert lines == [f"{name} = 0.24, but the kit's Mn_e = {value:g}" for name in
                     ["tech.MN_E", "caps.M5_E"] + [f"tech.WIDE_SPACING[Metal{n}] Mn.e space" for n in range(2, 6)]]


def test_routing_choice_holds_at_the_rule_and_fails_one_step_past(tmp_path):
    case = next(case for case in constants() if case[0] == "caps.TRACK_PITCH - caps.TRACK_WIDTH")
    check(edited_rules(tmp_path, "sg13g2_tech_default.json", "drc_rules", "Mn_b", 0.21), [case])
    check(edited_rules(tmp_path, "sg13g2_tech_default.json", "drc_rules", "Mn_b", 0.205), [case])
    with pytest.raises(KitRuleError, match=r"caps.TRACK_PITCH - caps.TRACK_WIDTH = 0.21 is under the kit's Mn_b"):
        check(edited_rules(tmp_path, "sg13g2_tech_default.json", "drc_rules", "Mn_b", 0.215), [case])


def test_missing_key_fails_with_the_constant(tmp_path):
    rules = edited_rules(tmp_path, "sg13g2_tech_default.json", "drc_rules", "TV1_d", None)
    with pytest.raises(KitRuleError, match=r"^caps.TV1_D: the kit has no TV1_d$"):
        check(rules, constants())


def test_value_that_is_no_number_fails(tmp_path):
    rules = edited_rules(tmp_path, "sg13g2_tech_default.json", "drc_rules", "M1_b", "0.18")
    with pytest.raises(KitRuleError, match=r"tech.METAL1_SPACE: the kit's M1_b is '0.18', not a number"):
        check(rules, constants())


def test_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(KitRuleError, match="can't read"):
        read_rules(tmp_path / "none.json", "drc_rules")
    (tmp_path / "garbled.json").write_text((FIXTURES / "sg13g2_tech_default.json").read_text()[:500])
    with pytest.raises(KitRuleError, match="can't read"):
        read_rules(tmp_path / "garbled.json", "drc_rules")
    (tmp_path / "list.json").write_text("[1, 2]")
    with pytest.raises(KitRuleError, match="can't read"):
        read_rules(tmp_path / "list.json", "drc_rules")
    with pytest.raises(KitRuleError, match="has no techParams table"):
        read_rules(FIXTURES / "sg13g2_tech_default.json", "techParams")
