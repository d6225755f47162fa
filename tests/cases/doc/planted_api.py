from dataclasses import dataclass
from pathlib import Path


def documented(value, scale=2):
    """Twice the value."""
    return value * scale


def undocumented(value):
    return value


def blank(value):
    """   """
    return value


@dataclass
class Plain:
    name: str


@dataclass
class Described:
    """A named thing."""
    name: str


class Holder:
    """Holds one value."""

    def get(self):
        return self


def with_object_default(marker=object()):
    """A default that prints as an object."""
    return marker


imported = Path
