"""Matched groups: what a layout must match, written by the generators and read back by the layout-rule script.

Each primitive lists its matched groups beside its layout. The file ``groups/NAME.json`` that ``build.write``
leaves holds the cell's name, its groups and its pins; the layout-rule script reads the groups through
``read`` and judges them against the drawn geometry, never against the generator's own pins.
"""
import json
import math
from dataclasses import dataclass

__all__ = ["MatchedGroup", "GroupError", "read", "document", "dumps"]

KINDS = ("differential pair", "current mirror", "capacitor array", "guarded device", "ring")
RINGS = ("well", "substrate")


class GroupError(ValueError):
    """A group file or group entry that can't be read as a matched group."""


@dataclass(frozen=True)
class MatchedGroup:
    """One matched group of a cell.

    name: one word, unique in its cell. kind: one of KINDS. device: the kit model of its units (cap_cmim for an
    array, "" for a bare ring). roles: {role: {terminal: net}}. rings: ring kinds around the group, innermost
    first. units: {role: ((x, y), ...)}, the gate centre in um of every unit the generator drew for that role
    (MOS groups). ratios: the mirror's current ratios, reference first. sizes: {group net: unit count} of a
    capacitor array. hole: (x0, y0, x1, y1) in um, the area a bare ring must enclose.
    """
    name: str
    kind: str
    device: str
    roles: dict
    rings: tuple
    units: dict = None
    ratios: tuple = None
    sizes: dict = None
    hole: tuple = None

    def counts(self):
        """{role: number of units} from the units the generator drew, or {} for a group without units."""
        return {role: len(points) for role, points in (self.units or {}).items()}

    def to_json(self):
        """The JSON object of the group, as the group file holds it."""
        entry = {"name": self.name, "kind": self.kind, "device": self.device,
                 "roles": {role: dict(nets) for role, nets in self.roles.items()}}
        if self.ratios is not None:
            entry["ratios"] = list(self.ratios)
        if self.sizes is not None:
            entry["sizes"] = dict(self.sizes)
        entry["rings"] = list(self.rings)
        if self.units is not None:
            entry["units"] = {role: [list(point) for point in points] for role, points in self.units.items()}
        if self.hole is not None:
            entry["hole"] = list(self.hole)
        return entry

    @classmethod
    def from_json(cls, entry, where="the group file"):
        """The group that one JSON object of a group file describes; GroupError names what is wrong with it."""
        if not isinstance(entry, dict):
            raise GroupError(f"{where}: a group is not a JSON object")
        for key, kind in (("name", str), ("kind", str), ("roles", dict), ("rings", list)):
            if not isinstance(entry.get(key), kind):
                raise GroupError(f"{where}: group {entry.get('name')!r} has no {kind.__name__} {key!r}")
        name = entry["name"]
        if not name or name.split() != [name]:
            raise GroupError(f"{where}: group name {name!r} must be one word, because it is a field of the "
                             f"report line")
        device = entry.get("device", "")
        if not isinstance(device, str):
            raise GroupError(f"{where}: group {name} has a device that is not a string")
        roles = {}
        for role, nets in entry["roles"].items():
            if not isinstance(nets, dict) or not nets or not all(
                    isinstance(k, str) and isinstance(v, str) and v for k, v in nets.items()):
                raise GroupError(f"{where}: role {role} of group {name} is not a map of terminals to net names")
            roles[role] = dict(nets)
        for ring in entry["rings"]:
            if ring not in RINGS:
                raise GroupError(f"{where}: group {name} names ring {ring!r}, not one of {', '.join(RINGS)}")
        if len(set(entry["rings"])) != len(entry["rings"]):
            raise GroupError(f"{where}: group {name} names a ring kind twice")
        return cls(name, entry["kind"], device, roles, tuple(entry["rings"]), _units(entry, name, where),
                   _ratios(entry, name, where), _sizes(entry, name, where), _hole(entry, name, where))


def _whole(value):
    return isinstance(value, int) and not isinstance(value, bool) and value > 0


def _finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _units(entry, name, where):
    units = entry.get("units")
    if units is None:
        return None
    if not isinstance(units, dict) or not all(isinstance(role, str) and isinstance(points, list)
                                              for role, points in units.items()):
        raise GroupError(f"{where}: group {name} has units that are not a map of roles to lists of points")
    for role, points in units.items():
        for point in points:
            if not isinstance(point, list) or len(point) != 2 or not all(_finite(value) for value in point):
                raise GroupError(f"{where}: unit {point!r} of role {role} in group {name} is not an (x, y) point")
    return {role: tuple(tuple(point) for point in points) for role, points in units.items()}


def _ratios(entry, name, where):
    ratios = entry.get("ratios")
    if ratios is None:
        return None
    if not isinstance(ratios, list) or len(ratios) < 2 or not all(_whole(value) for value in ratios):
        raise GroupError(f"{where}: group {name} has ratios that are not two or more whole numbers")
    return tuple(ratios)


def _sizes(entry, name, where):
    sizes = entry.get("sizes")
    if sizes is None:
        return None
    if not isinstance(sizes, dict) or not sizes or not all(
            isinstance(k, str) and _whole(v) for k, v in sizes.items()):
        raise GroupError(f"{where}: group {name} has sizes that are not a map of group names to unit counts")
    return dict(sizes)


def _hole(entry, name, where):
    hole = entry.get("hole")
    if hole is None:
        return None
    if (not isinstance(hole, list) or len(hole) != 4 or not all(_finite(value) for value in hole)
            or hole[0] >= hole[2] or hole[1] >= hole[3]):
        raise GroupError(f"{where}: group {name} has a hole that is not a box x0, y0, x1, y1")
    return tuple(hole)


# GROUP FILE
def document(cell, groups, pins):
    """The JSON object of a cell's group file."""
    return {"cell": cell, "groups": [group.to_json() for group in groups], "pins": pins}


def dumps(cell, groups, pins):
    """The text of a cell's group file."""
    return json.dumps(document(cell, groups, pins), indent=1) + "\n"


def read(path, cell_name):
    """Matched groups of one cell from its group file; the generator's pins are never read."""
    try:
        data = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise GroupError(f"unreadable group file {path}: {error}") from None
    if not isinstance(data, dict):
        raise GroupError(f"{path} holds no JSON object")
    if data.get("cell") != cell_name:
        raise GroupError(f"{path} names cell {data.get('cell')!r}, not {cell_name}")
    if not isinstance(data.get("groups"), list):
        raise GroupError(f"{path} has no list of groups")
    groups = [MatchedGroup.from_json(entry, path) for entry in data["groups"]]
    names = [group.name for group in groups]
    if len(set(names)) != len(names):
        raise GroupError(f"{path} names a group twice")
    return groups
