"""Current mirrors in one row on the row engine of mouldkit.rows, the diode-connected reference in the centre and
the outputs interleaved about it.
"""
from dataclasses import dataclass

from . import arguments
from . import rows as engine
from .groups import MatchedGroup
from .pairs import PatternError
from .pcells import PcellCache

__all__ = ["current_mirror", "Mirror", "unit_counts", "pattern", "mirror_pcells"]

REFERENCE = "R"
ROLE_LETTERS = "ABCEFGHI"   # outputs in order; D marks a dummy


@dataclass(kw_only=True)
class Mirror(engine.MosCell):
    """A current mirror; see mouldkit.rows.MosCell for the fields it shares with a pair.

    ratios: the current ratios, the reference's 1 first.
    reference_units: units of the reference.
    dummies: dummy units at each end of the row.
    """
    ratios: tuple
    reference_units: int
    dummies: int


def output_nets(count):
    """Drain nets of count outputs, out1 first."""
    count = arguments.whole("count", count, 0, error=PatternError)
    return [f"out{k}" for k in range(1, count + 1)]


def unit_counts(ratios, reference_units):
    """Units of the reference and of each output for integer ratios such as (1, 4) or (1, 1, 2).

    ratios: a list or tuple of whole numbers of at least 1, the reference's 1 first, then 1 to 8 outputs.
    reference_units: units of the reference, a whole number of at least 1.

    Returns the list of unit counts, the reference's first. Refuses (PatternError) other ratios, and counts
    that leave an output with an odd number of units, because only the reference can take the centre.
    """
    ratios = arguments.sequence("ratios", ratios, PatternError)
    if len(ratios) < 2 or len(ratios) > len(ROLE_LETTERS) + 1:
        raise PatternError(f"a mirror needs a reference and 1 to {len(ROLE_LETTERS)} outputs, not ratios {ratios}")
    if any(not isinstance(r, int) or isinstance(r, bool) or r < 1 for r in ratios):
        raise PatternError(f"ratios {ratios} must be whole numbers of at least 1")
    if ratios[0] != 1:
        raise PatternError(f"ratios {ratios} must start with the reference's 1")
    arguments.whole("reference_units", reference_units, 1, "a mirror needs at least one reference unit",
                    error=PatternError)
    counts = [reference_units * r for r in ratios]
    odd = [k for k, count in enumerate(counts) if count % 2]
    if odd and odd != [0]:
        raise PatternError(f"unit counts {counts} leave an output with an odd count; only the reference, "
                           f"which takes the centre, may be odd")
    return counts


def pattern(counts):
    """One row, the reference in the centre and the outputs interleaved outwards, mirror-symmetric.

    The right half is built from the centre out: the reference's units first, then the outputs dealt by
    share, each to the output furthest behind. The left half is its mirror image, so every role's
    centroid is the row's centre.

    counts: units of the reference and of each output, as unit_counts gives them; only the reference's count may
    be odd.

    Returns the row as text, R for the reference and A, B, C ... for the outputs. Refuses (PatternError) other
    counts.
    """
    counts = arguments.sequence("counts", counts, PatternError)
    if not 2 <= len(counts) <= len(ROLE_LETTERS) + 1:
        raise PatternError(f"counts {counts} must hold the reference's and 1 to {len(ROLE_LETTERS)} outputs'")
    for count in counts:
        arguments.whole("counts", count, 1, error=PatternError)
    if any(count % 2 for count in counts[1:]):
        raise PatternError(f"counts {counts} give an output an odd count, which no mirror-symmetric row holds")
    letters = [REFERENCE] + list(ROLE_LETTERS[:len(counts) - 1])
    half = {letter: count // 2 for letter, count in zip(letters, counts)}
    right = [REFERENCE] * half[REFERENCE]
    outputs = letters[1:]
    total = sum(half[letter] for letter in outputs)
    given = {letter: 0 for letter in outputs}
    for number in range(1, total + 1):
        letter = min((l for l in outputs if given[l] < half[l]),
                     key=lambda l: (given[l] - half[l] * number / total, outputs.index(l)))
        right.append(letter)
        given[letter] += 1
    centre = [REFERENCE] if counts[0] % 2 else []
    return "".join(right[::-1] + centre + right)


def roles_of(counts):
    """{letter: (drain net, gate net)} of the reference and every output, for unit counts as unit_counts gives."""
    nets = {REFERENCE: ("in", "in")}
    for letter, net in zip(ROLE_LETTERS, output_nets(len(counts) - 1)):
        nets[letter] = (net, "in")
    return nets


def check_dummies(dummies):
    """The dummy count as an int, at least 1; refuses (PatternError) anything else."""
    return arguments.whole("dummies", dummies, 1, "a mirror needs at least one dummy at each end",
                           error=PatternError)


def mirror_pcells(device, width, length, ratios=(1, 1), reference_units=2, dummies=1):
    """The PCells that current_mirror() asks for with these arguments, so that one klayout run can make them all.

    The arguments and what they refuse are those of current_mirror(). Returns a list of Pcell.
    """
    builder = engine.Builder(device, width, length, cache=False)
    counts = unit_counts(ratios, reference_units)
    return builder.pcells(sum(counts) + 2 * check_dummies(dummies))


def current_mirror(device, width, length, ratios=(1, 1), reference_units=2, dummies=1, name=None, cache=None,
                   rings=None):
    """A current mirror in one row: the diode-connected reference in the centre, outputs about it, dummies at
    both ends, inside its rings.

    device: lv_nmos, lv_pmos, hv_nmos or hv_pmos.
    width: gate width W of one unit in um, at least 0.5.
    length: gate length L of one unit in um, at least 0.4, and at least 0.45 for hv_nmos.
    ratios: current ratios of whole numbers, the reference's 1 first, default (1, 1); (1, 4) gives one output of
    four times the reference current.
    reference_units: units of the reference, at least 1, default 2; every output then has ratio times as many,
    and only the reference's count may be odd.
    dummies: dummy units at each end of the row, at least 1, default 1.
    name: the cell and subcircuit name, a SPICE and GDS identifier; by default one that carries the parameters,
    such as mirror_lv_nmos_w2_l2_r1_1_2_u2_d1.
    cache: the PcellCache that makes the kit's cells, default a new one under build/pcells.
    rings: ring kinds from the inside out, default well and substrate for a PMOS, substrate for an NMOS.

    Returns a Mirror with ports in, out1 to outN, s, b, and sub when the substrate ring is not the body ring.
    Every argument is checked before anything is drawn or klayout runs. Refuses (ArgumentError, PatternError or
    RingError, all ValueError) an unknown device, W or L that is not a finite number or is below its limit,
    ratios, unit or dummy counts that do not make a matched row, a name that is not an identifier, a cache of
    another type and rings that are not a possible order of known kinds.
    """
    if name is not None:
        arguments.cell_name(name)
    builder = engine.Builder(device, width, length, arguments.instance("cache", cache, PcellCache, optional=True))
    counts = unit_counts(ratios, reference_units)
    ratios = tuple(ratios)
    dummies = check_dummies(dummies)
    kinds, nets = engine.ring_plan(device, rings)
    source = arguments.call("mouldkit.mirrors.current_mirror", device=device, width=builder.width,
                            length=builder.length, ratios=ratios, reference_units=reference_units,
                            dummies=dummies, rings=kinds)
    parts = ["r" + "_".join(str(ratio) for ratio in ratios), f"u{reference_units}", f"d{dummies}"]
    name = name or engine.default_name("mirror", builder, parts, kinds)
    roles = "D" * dummies + pattern(counts) + "D" * dummies
    role_nets = roles_of(counts)

    drawing, units = engine.placed_row(builder, name, roles)
    engine.row_buses(drawing, units, ["in", "s"] + output_nets(len(counts) - 1), lambda unit: role_nets[unit.role])
    drawn = engine.row_tap_and_rings(builder, drawing, units, kinds, nets)

    # NETLIST AND GROUPS
    ports = ("in",) + tuple(output_nets(len(counts) - 1)) + ("s", "b") + tuple(net for net in nets if net != "b")
    spice = builder.subcircuit(name, units, "mouldkit.mirrors.current_mirror", ports, role_nets)

    role_names = {REFERENCE: "reference", **{letter: net for letter, net in zip(ROLE_LETTERS, output_nets(len(counts) - 1))}}
    group_roles = {role_names[letter]: {"drain": drain, "gate": gate, "source": "s"}
                   for letter, (drain, gate) in role_nets.items()}
    group_roles["dummy"] = {"drain": "b", "gate": "b", "source": "b"}
    groups = [MatchedGroup("mirror", "current mirror", builder.kind.model, group_roles, tuple(kinds),
                           units={role_names.get(letter, "dummy"): tuple(drawing.gate_centre(u) for u in units
                                                                         if u.role == letter)
                                  for letter in [REFERENCE, *ROLE_LETTERS[:len(counts) - 1], "D"]},
                           ratios=tuple(ratios))]
    return Mirror(name=name, device=builder.device, width=builder.width, length=builder.length, cell=drawing.cell,
                  pins=drawing.pins, spice=spice, groups=groups, units=units, ports=ports, rings=drawn, source=source,
                  ratios=ratios, reference_units=reference_units, dummies=dummies)
