import json
from dataclasses import dataclass

RINGS = ("well", "substrate")


class GroupError(ValueError):
    pass


@dataclass(frozen=True)
class Group:
    name: str
    kind: str
    roles: dict    # role -> {terminal: net}
    rings: tuple   # ring kinds, innermost first
    sizes: dict = None   # capacitor group -> unit count


def read(path, cell_name):
    """Matched groups of one cell; the generator's own units and pins are never read."""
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
    groups = [group(path, entry) for entry in data["groups"]]
    names = [g.name for g in groups]
    if len(set(names)) != len(names):
        raise GroupError(f"{path} names a group twice")
    return groups


def group(path, entry):
    if not isinstance(entry, dict):
        raise GroupError(f"{path}: a group is not a JSON object")
    for key, kind in (("name", str), ("kind", str), ("roles", dict), ("rings", list)):
        if not isinstance(entry.get(key), kind):
            raise GroupError(f"{path}: group {entry.get('name')!r} has no {kind.__name__} {key!r}")
    name = entry["name"]
    if not name or name.split() != [name]:
        raise GroupError(f"{path}: group name {name!r} must be one word, because it is a field of the report line")
    roles = {}
    for role, nets in entry["roles"].items():
        if not isinstance(nets, dict) or not nets or not all(
                isinstance(k, str) and isinstance(v, str) and v for k, v in nets.items()):
            raise GroupError(f"{path}: role {role} of group {name} is not a map of terminals to net names")
        roles[role] = dict(nets)
    for ring in entry["rings"]:
        if ring not in RINGS:
            raise GroupError(f"{path}: group {name} names ring {ring!r}, not one of {', '.join(RINGS)}")
    if len(set(entry["rings"])) != len(entry["rings"]):
        raise GroupError(f"{path}: group {name} names a ring kind twice")
    sizes = entry.get("sizes")
    if sizes is not None:
        if not isinstance(sizes, dict) or not sizes or not all(
                isinstance(k, str) and isinstance(v, int) and not isinstance(v, bool) and v > 0 for k, v in sizes.items()):
            raise GroupError(f"{path}: group {name} has sizes that are not a map of group names to unit counts")
        sizes = dict(sizes)
    return Group(name, entry["kind"], roles, tuple(entry["rings"]), sizes)
