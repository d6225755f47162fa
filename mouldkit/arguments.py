"""Checks that every public function of the library runs on its arguments before it draws or writes anything.

Each check returns the value it accepted, in the form the caller goes on with, or raises an ArgumentError whose
text names the argument and the value it was given.
"""
import math
import numbers
import os
import re
from collections.abc import Mapping
from pathlib import Path

from .tech import GDS_EXTENT

__all__ = ["ArgumentError"]

IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


class ArgumentError(ValueError):
    """An argument that a function refuses, for its type as well as for its value."""


def number(name, value, least=None, above=None, most=None, unit="", reason="", error=ArgumentError):
    """The value as a float.

    name: the argument's name, as the error gives it.
    value: a real number, finite; bool and text are refused.
    least: the smallest value taken, or None.
    above: a value that must be exceeded, or None.
    most: the largest value taken, or None.
    unit: the unit that the error prints after each number, for example " um".
    reason: why the limit holds, added to the error.
    error: the class raised, ArgumentError or a subclass of it.

    Returns the value as a float. Refuses every other type, NaN, the infinities and a value past a limit.
    """
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise error(f"{name} must be a number, not {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise error(f"{name} must be a finite number, not {value!r}")
    limit = None
    if least is not None and value < least:
        limit = f"is below {least:g}{unit}"
    elif above is not None and value <= above:
        limit = f"must be above {above:g}{unit}"
    elif most is not None and value > most:
        limit = f"is above {most:g}{unit}"
    if limit:
        raise error(f"{name} = {value:g}{unit} {limit}" + (f", {reason}" if reason else ""))
    return value


def length(name, value, least=None, reason="", error=ArgumentError):
    """A length in um of at least least and at most GDS_EXTENT, which a GDS file can still hold; see number."""
    value = number(name, value, least=least, unit=" um", reason=reason, error=error)
    return number(name, value, most=GDS_EXTENT, unit=" um", reason="the largest coordinate a GDS file holds",
                  error=error)


def whole(name, value, least=None, reason="", error=ArgumentError):
    """The value as an int.

    name: the argument's name, as the error gives it.
    value: a whole number; bool, float and text are refused.
    least: the smallest value taken, or None.
    reason: why the limit holds, added to the error.
    error: the class raised, ArgumentError or a subclass of it.

    Returns the value as an int. Refuses every other type and a value below least.
    """
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise error(f"{name} must be a whole number, not {value!r}")
    value = int(value)
    if least is not None and value < least:
        raise error(f"{name} = {value} is below {least}" + (f", {reason}" if reason else ""))
    return value


def choice(name, value, options, what=None, error=ArgumentError):
    """The value, which must be one of the strings in options.

    name: the argument's name, as the error gives it.
    value: the string given.
    options: the strings taken.
    what: the word the error uses for the value (device, ring kind), the argument's name by default.
    error: the class raised.

    Returns the value. Refuses anything that is not one of options.
    """
    if not isinstance(value, str):
        raise error(f"{name} must be one of {', '.join(options)}, not {value!r}")
    if value not in options:
        raise error(f"unknown {what or name} {value!r}; choose from {', '.join(options)}")
    return value


def identifier(name, value, error=ArgumentError):
    """The value, which must be a SPICE and GDS identifier of letters, digits and underscores, not starting with a
    digit.

    name: the argument's name, as the error gives it.
    value: the string given.
    error: the class raised.

    Returns the value. Refuses any other string, such as one with a space, a slash or a leading digit, and
    every other type.
    """
    if not isinstance(value, str) or not IDENTIFIER.fullmatch(value):
        raise error(f"{name} {value!r} must be a SPICE and GDS identifier (letters, digits and underscores, "
                    f"not starting with a digit)")
    return value


def cell_name(value, name="name"):
    """A cell name given to a generator; see identifier."""
    return identifier(name, value)


def sequence(name, value, error=ArgumentError):
    """The value as a tuple.

    name: the argument's name, as the error gives it.
    value: a list or a tuple.
    error: the class raised.

    Returns a tuple of the same items. Refuses text, which would be taken one letter at a time, and every other
    type, a set or a dict among them.
    """
    if not isinstance(value, (list, tuple)):
        raise error(f"{name} must be a list or a tuple, not {value!r}")
    return tuple(value)


def mapping(name, value, error=ArgumentError):
    """The value as a dict, in its own order.

    name: the argument's name, as the error gives it.
    value: a dict or another mapping.
    error: the class raised.

    Returns a dict of the same items. Refuses a list, even one of pairs, and every other type.
    """
    if not isinstance(value, Mapping):
        raise error(f"{name} must be a dict, not {value!r}")
    return dict(value)


def flag(name, value, error=ArgumentError):
    """The value, which must be True or False."""
    if not isinstance(value, bool):
        raise error(f"{name} must be True or False, not {value!r}")
    return value


def instance(name, value, kind, optional=False, error=ArgumentError):
    """The value, which must be an instance of kind, or None when optional is true."""
    if value is None and optional:
        return value
    if not isinstance(value, kind):
        none = " or None" if optional else ""
        raise error(f"{name} must be a {kind.__name__}{none}, not {value!r}")
    return value


def box(name, value, error=ArgumentError):
    """The value as a tuple of four floats x0, y0, x1, y1 in um, with x0 < x1 and y0 < y1."""
    items = sequence(name, value, error)
    if len(items) != 4:
        raise error(f"{name} must be a box (x0, y0, x1, y1), not {value!r}")
    x0, y0, x1, y1 = (number(f"{name}[{k}]", item, error=error) for k, item in enumerate(items))
    if x0 >= x1 or y0 >= y1:
        raise error(f"{name} {value!r} must have x0 < x1 and y0 < y1")
    return (x0, y0, x1, y1)


def path(name, value, error=ArgumentError):
    """The value as a Path; text or a path object, not empty."""
    if not isinstance(value, (str, os.PathLike)) or os.fspath(value) == "":
        raise error(f"{name} must be a path, not {value!r}")
    return Path(value)


def call(function, **parameters):
    """The text of a generator call, such as mouldkit.pairs.single(device='lv_nmos', width=1.0), for messages."""
    listed = ", ".join(f"{key}={value!r}" for key, value in parameters.items())
    return f"{function}({listed})"
