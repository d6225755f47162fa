import inspect
import re

import pytest

from mouldkit import arguments, build, caps, groups, mirrors, pairs, pcells, rings, rows, tech, wiring

MODULES = [arguments, build, caps, groups, mirrors, pairs, pcells, rings, rows, tech, wiring]

# The generators and writers that a user calls, whose every parameter the docstring must describe.
DOCUMENTED = [pairs.interdigitated, pairs.common_centroid, pairs.single, mirrors.current_mirror, caps.array,
              caps.side_by_side, rings.guard_ring, rings.enclose, rings.draw, build.write, pcells.PcellCache,
              rows.Builder, rows.ring_plan, rings.tap_width, rings.check_order, caps.binary, caps.check_sizes,
              caps.core_shape, caps.assign, caps.check_unit, caps.check_pitch, mirrors.unit_counts,
              pairs.check_interdigitated, pairs.check_common_centroid, wiring.capacitors, wiring.imbalance]


def public(module):
    """Public functions, classes and methods defined in module, by name."""
    for name, value in vars(module).items():
        if name.startswith("_") or getattr(value, "__module__", None) != module.__name__:
            continue
        if inspect.isfunction(value):
            yield f"{module.__name__}.{name}", value
        elif inspect.isclass(value):
            yield f"{module.__name__}.{name}", value
            for member, method in vars(value).items():
                if member.startswith("_"):
                    continue
                if isinstance(method, (classmethod, staticmethod)):
                    method = method.__func__
                elif isinstance(method, property):
                    method = method.fget
                if inspect.isfunction(method):
                    yield f"{module.__name__}.{name}.{member}", method


def undocumented(function):
    """Parameters of function that no line of its docstring starts to describe, as in `width: ...`."""
    text = inspect.getdoc(function) or ""
    described = set()
    for line in text.splitlines():
        match = re.match(r"\s*([\w, ]+):\s", line)
        if match:
            described |= {name.strip() for name in match.group(1).split(",")}
    parameters = inspect.signature(function).parameters
    return [name for name in parameters if name not in ("self", "_") and parameters[name].kind.name
            not in ("VAR_KEYWORD", "VAR_POSITIONAL") and name not in described]


@pytest.mark.parametrize("module", MODULES, ids=lambda module: module.__name__)
def test_every_module_has_a_docstring(module):
    assert (module.__doc__ or "").strip()


def test_every_public_name_has_a_docstring():
    missing = [name for module in MODULES for name, value in public(module) if not (value.__doc__ or "").strip()]
    assert not missing, missing


@pytest.mark.parametrize("function", DOCUMENTED, ids=lambda function: function.__qualname__)
def test_every_parameter_is_described(function):
    assert not undocumented(function)
    assert re.search(r"\b(Returns|Refuses|Raises)\b", inspect.getdoc(function))


# THE CHECK ITSELF
def test_a_parameter_left_out_is_found():
    def drawn(width, length, name=None):
        """A made-up generator.

        width, length: gate sizes in um.
        """

    assert undocumented(drawn) == ["name"]


def test_function_without_a_docstring_is_found():
    def bare(width):
        pass

    assert undocumented(bare) == ["width"]
