from . import tech
from .groups import MatchedGroup
from .pairs import Builder, Pair, PatternError, placed_row, ring_plan, row_buses, row_tap_and_rings

REFERENCE = "R"
ROLE_LETTERS = "ABCEFGHI"   # outputs in order; D marks a dummy


def output_nets(count):
    return [f"out{k}" for k in range(1, count + 1)]


def unit_counts(ratios, reference_units):
    """Units of the reference and of each output for integer ratios such as (1, 4) or (1, 1, 2)."""
    ratios = tuple(ratios)
    if len(ratios) < 2 or len(ratios) > len(ROLE_LETTERS) + 1:
        raise PatternError(f"a mirror needs a reference and 1 to {len(ROLE_LETTERS)} outputs, not ratios {ratios}")
    if any(not isinstance(r, int) or isinstance(r, bool) or r < 1 for r in ratios):
        raise PatternError(f"ratios {ratios} must be whole numbers of at least 1")
    if ratios[0] != 1:
        raise PatternError(f"ratios {ratios} must start with the reference's 1")
    if not isinstance(reference_units, int) or reference_units < 1:
        raise PatternError(f"a mirror needs at least one reference unit, not {reference_units!r}")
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
    """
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
    """{letter: (drain net, gate net)} of the reference and every output."""
    nets = {REFERENCE: ("in", "in")}
    for letter, net in zip(ROLE_LETTERS, output_nets(len(counts) - 1)):
        nets[letter] = (net, "in")
    return nets


def mirror_pcells(device, width, length, ratios=(1, 1), reference_units=2, dummies=1):
    counts = unit_counts(ratios, reference_units)
    return Builder(device, width, length, cache=False).pcells(sum(counts) + 2 * dummies)


def current_mirror(device, width, length, ratios=(1, 1), reference_units=2, dummies=1, name=None, cache=None,
                   rings=None):
    """A current mirror in one row: the diode-connected reference in the centre, outputs about it, dummies at
    both ends, inside its rings. ratios (1, 4) gives one output of four times the reference current."""
    counts = unit_counts(ratios, reference_units)
    if not isinstance(dummies, int) or dummies < 1:
        raise PatternError(f"a mirror needs at least one dummy at each end, not {dummies!r}")
    kinds, nets = ring_plan(device, rings)
    name = name or f"mirror_{device}"
    builder = Builder(device, width, length, cache)
    roles = "D" * dummies + pattern(counts) + "D" * dummies
    role_nets = roles_of(counts)

    drawing, units = placed_row(builder, name, roles)
    shape = drawing.shape
    row_buses(drawing, units, ["in", "s"] + output_nets(len(counts) - 1), lambda unit: role_nets[unit.role])
    drawn = row_tap_and_rings(builder, drawing, units, kinds, nets)

    # NETLIST AND GROUPS
    ports = ("in",) + tuple(output_nets(len(counts) - 1)) + ("s", "b") + tuple(net for net in nets if net != "b")
    spice = builder.subcircuit(name, units, "mouldkit.mirrors.current_mirror", ports, role_nets)

    def gate_centre(unit):
        x = drawing.to_x(unit, (shape.gate[0] + shape.gate[1]) / 2)
        return (tech.snap(x), tech.snap(drawing.to_y(unit, shape.width / 2)))

    role_names = {REFERENCE: "reference", **{letter: net for letter, net in zip(ROLE_LETTERS, output_nets(len(counts) - 1))}}
    group_roles = {role_names[letter]: {"drain": drain, "gate": gate, "source": "s"}
                   for letter, (drain, gate) in role_nets.items()}
    group_roles["dummy"] = {"drain": "b", "gate": "b", "source": "b"}
    groups = [MatchedGroup("mirror", "current mirror", builder.kind.model, group_roles, tuple(kinds),
                           units={role_names.get(letter, "dummy"): tuple(gate_centre(u) for u in units if u.role == letter)
                                  for letter in [REFERENCE, *ROLE_LETTERS[:len(counts) - 1], "D"]},
                           ratios=tuple(ratios))]
    return Pair(name, device, builder.width, builder.length, drawing.cell, drawing.pins, spice, groups, units, ports,
                drawn)
