from fractions import Fraction

from .members import enclosed
from .pair import TOLERANCE, drawn_counts, ends, listed_faults, mean, net_faults, point, rings, sizes, um
from .result import Result

TERMINALS = ("drain", "gate", "source")
REFERENCE = "reference"
DUMMY = "dummy"


def check(drawing, group):
    problem = role_problem(group)
    if problem:
        return [Result("devices", False, problem)] + unjudged(group, "the group's roles are unusable")
    members, result = devices(drawing, group)
    outputs = [role for role in group.roles if role not in (REFERENCE, DUMMY)]
    counted = units(members, group, outputs)
    if not members[REFERENCE] or not all(members[role] for role in outputs):
        return [result, counted] + unjudged(group, "the reference or an output has no device to judge")[1:]
    enclosed = [t for role in members for t in members[role]]
    return [result, counted, sizes(members), centroid(members, outputs), ends(members)] + rings(
        drawing, group, enclosed, "a current mirror")


def unjudged(group, reason):
    names = ["units", "sizes", "centroid", "ends"] + [f"{kind} ring" for kind in group.rings or ("rings",)]
    return [Result(name, False, f"not judged, because {reason}") for name in names]


def role_problem(group):
    for role, nets in group.roles.items():
        if set(nets) != set(TERMINALS):
            return f"role {role} must name exactly the nets {', '.join(TERMINALS)}"
    if REFERENCE not in group.roles or DUMMY not in group.roles:
        return f"a current mirror needs the roles {REFERENCE} and {DUMMY}"
    outputs = [role for role in group.roles if role not in (REFERENCE, DUMMY)]
    if not outputs:
        return "a current mirror needs at least one output role"
    reference = group.roles[REFERENCE]
    if reference["drain"] != reference["gate"]:
        return f"the reference must be diode-connected, not drain {reference['drain']} and gate {reference['gate']}"
    for role in outputs:
        nets = group.roles[role]
        if nets["gate"] != reference["gate"] or nets["source"] != reference["source"]:
            return f"output {role} must share the reference's gate {reference['gate']} and source {reference['source']}"
    drains = [group.roles[role]["drain"] for role in [REFERENCE] + outputs]
    if len(set(drains)) != len(drains):
        return f"the reference and the outputs must have drains of their own, not {', '.join(drains)}"
    if group.roles[DUMMY]["gate"] == reference["gate"]:
        return f"the dummies' gate must not be the mirror's gate {reference['gate']}"
    return ""


# DEVICES
def devices(drawing, group):
    """Devices of the group inside its ring (members.enclosed) by gate and drain net: the dummies by their gate,
    the others by their drain."""
    roles = [role for role in group.roles if role != DUMMY]
    by_diffusions = {frozenset((group.roles[role]["drain"], group.roles[role]["source"])): role for role in roles}
    gate = group.roles[REFERENCE]["gate"]
    dummy_gate = group.roles[DUMMY]["gate"]
    members = {role: [] for role in group.roles}
    candidates, faults = enclosed(drawing, group, {gate, dummy_gate})
    for transistor in candidates:
        if transistor.gate == dummy_gate:
            members[DUMMY].append(transistor)
            wanted = {group.roles[DUMMY]["drain"], group.roles[DUMMY]["source"]}
            if transistor.diffusions != wanted:
                faults.append(f"dummy at {transistor.where()} has source and drain on "
                              f"{', '.join(sorted(n or 'an unlabelled net' for n in transistor.diffusions))}")
            continue
        role = by_diffusions.get(transistor.diffusions)
        if role is None:
            faults.append(f"device at {transistor.where()} on gate {gate} has source and drain on "
                          f"{', '.join(sorted(n or 'an unlabelled net' for n in transistor.diffusions))}, "
                          f"which no role names")
            continue
        members[role].append(transistor)

    faults[:0] = net_faults(drawing, {net for nets in group.roles.values() for net in nets.values()}, "role nets")
    for role in roles:
        if not members[role]:
            faults.insert(0, f"no {role} device found")
    polarities = {t.polarity for role in members for t in members[role]}
    if len(polarities) > 1:
        faults.append("the group mixes nmos and pmos devices")

    counts = ", ".join(f"{role} {len(members[role])}" for role in group.roles)
    if faults:
        shown = "; ".join(faults[:4]) + (f"; and {len(faults) - 4} more" if len(faults) > 4 else "")
        return members, Result("devices", False, f"{counts}: {shown}")
    return members, Result("devices", True, f"{counts} {polarities.pop()} devices on their role nets")


# UNIT COUNTS
def units(members, group, outputs):
    """Every role holds the units the group file lists, and every output its ratio times the reference's units.

    The ratios are taken in the order the group file lists its roles, reference first.
    """
    drawn = drawn_counts(members)
    absent = [name for name, value in (("units", group.units), ("ratios", group.ratios)) if value is None]
    if absent:
        return Result("units", False, f"{drawn} drawn, but the group file lists no {' and no '.join(absent)} "
                                      f"to compare with")
    faults = listed_faults(members, group)
    ratios = group.ratios
    if len(ratios) != len(outputs) + 1:
        faults.append(f"the group file lists {len(ratios)} ratios for the reference and {len(outputs)} "
                      f"output{'s' * (len(outputs) > 1)}")
    else:
        reference = len(members[REFERENCE])
        for role, ratio in zip(outputs, ratios[1:]):
            wanted = Fraction(ratio * reference, ratios[0])
            if len(members[role]) != wanted:
                faults.append(f"{role} has {len(members[role])} units, but its ratio {ratio}:{ratios[0]} on the "
                              f"reference's {reference} asks for {wanted}")
    if faults:
        return Result("units", False, f"{drawn}: {'; '.join(faults)}")
    return Result("units", True, f"{drawn} as the group file lists, outputs in the ratios "
                                 f"{':'.join(str(ratio) for ratio in ratios)}")


# CENTROID
def centroid(members, outputs):
    """Every output's centroid on the reference's, within one grid step."""
    reference = mean([t.centre for t in members[REFERENCE]])
    offsets = []
    for role in outputs:
        x, y = mean([t.centre for t in members[role]])
        offsets.append((max(abs(x - reference[0]), abs(y - reference[1])), role, (x - reference[0], y - reference[1])))
    worst = max(offsets, key=lambda entry: (entry[0], entry[1]))
    text = f"reference {point(reference)}, " + ", ".join(f"{role} off by {point(shift)}" for _, role, shift in offsets)
    text += f" um, limit {um(TOLERANCE)} um"
    return Result("centroid", worst[0] <= TOLERANCE, text)
