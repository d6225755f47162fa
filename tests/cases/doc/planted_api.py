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


class Counter:
    """Counts up."""

    def step(self):
        """One more."""
        return self

    @classmethod
    def start(cls):
        """From zero."""
        return cls()

    def _hidden(self):
        return self

    @property
    def value(self):
        return 0


__all__ = ["documented", "Counter", "imported", "LIMIT"]

LIMIT = 3
