from .members import enclosed
from .pair import drawn_counts, listed_faults, rings
from .result import Result

ROLE = "M"
TERMINALS = ("drain", "gate", "source")


def check(drawing, group):
    if set(group.roles) != {ROLE} or set(group.roles[ROLE]) != set(TERMINALS):
        return [Result("devices", False, f"a guarded device has exactly one role {ROLE} with the nets "
                                         f"{', '.join(TERMINALS)}")]
    nets = group.roles[ROLE]
    members, faults = enclosed(drawing, group, {nets["gate"]})
    if not members:
        missing = "; ".join([f"no device found (no gate on net {nets['gate']})"] + faults)
        return [Result("devices", False, missing)] + [
            Result(f"{kind} ring", False, "not judged, because there is no device to judge")
            for kind in group.rings or ("rings",)]

    wanted = {nets["drain"], nets["source"]}
    wrong = [f"device at {t.where()} has source and drain on "
             f"{', '.join(sorted(name or 'an unlabelled net' for name in t.diffusions))}"
             for t in members if t.diffusions != wanted]
    count = f"{len(members)} {'/'.join(sorted({t.polarity for t in members}))} device{'s' * (len(members) > 1)}"
    if wrong:
        faults.append(f"{'; '.join(wrong)}, not {', '.join(sorted(wanted))}")
    if faults:
        result = Result("devices", False, f"{count}: {'; '.join(faults)}")
    else:
        result = Result("devices", True, f"{count} on {', '.join(sorted(wanted))} with gate {nets['gate']}")
    return [result, units(members, group)] + rings(drawing, group, members, "a guarded device")


def units(members, group):
    """The device count the group file lists."""
    found = {ROLE: members}
    if group.units is None:
        return Result("units", False, f"{drawn_counts(found)} drawn, but the group file lists no units to compare with")
    faults = listed_faults(found, group)
    if faults:
        return Result("units", False, f"{drawn_counts(found)}: {'; '.join(faults)}")
    return Result("units", True, f"{drawn_counts(found)} as the group file lists")
