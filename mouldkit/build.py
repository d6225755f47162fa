import sys
from pathlib import Path

import gdstk

from . import caps, groups as matched, mirrors, pairs
from .pcells import PcellCache

# TEST CELLS
CELLS = [
    ("pair_id_pmos_lv", pairs.interdigitated, dict(device="lv_pmos", width=1.25, length=0.5, pattern="ABBAABBA")),
    ("pair_id_nmos_lv", pairs.interdigitated, dict(device="lv_nmos", width=1.0, length=0.5, pattern="ABBA")),
    ("pair_cc_nmos_lv", pairs.common_centroid, dict(device="lv_nmos", width=1.0, length=0.5, rows=("ABBA", "BAAB"))),
    ("pair_cc_pmos_lv", pairs.common_centroid, dict(device="lv_pmos", width=1.25, length=0.5, rows=("ABBA", "BAAB"))),
    ("pair_id_nmos_hv", pairs.interdigitated, dict(device="hv_nmos", width=1.0, length=0.5, pattern="ABBA", dummies=2)),
    ("pair_cc_pmos_hv", pairs.common_centroid, dict(device="hv_pmos", width=1.0, length=0.5, rows=("AB", "BA"))),
    ("guard_ring_substrate", pairs.single, dict(device="lv_nmos", width=1.0, length=0.5, rings=("substrate",))),
    ("guard_ring_well", pairs.single, dict(device="lv_pmos", width=1.0, length=0.5, rings=("well",))),
    ("mirror_nmos_lv", mirrors.current_mirror, dict(device="lv_nmos", width=2.0, length=2.0, ratios=(1, 1, 2))),
    ("mirror_pmos_hv", mirrors.current_mirror, dict(device="hv_pmos", width=2.0, length=1.0, ratios=(1, 4))),
    ("mirror_pmos_lv_long", mirrors.current_mirror, dict(device="lv_pmos", width=2.0, length=10.0, ratios=(1, 1))),
    ("cap_array_small", caps.array, dict(sizes=caps.binary(4), unit=2.0)),
    ("cap_array_7bit", caps.array, dict(sizes=caps.binary(7), unit=2.0)),
]


def pair_cells():
    """(name, device, width, length, units per side) of every pair test cell."""
    for name, _, parameters in CELLS:
        if "pattern" not in parameters and "rows" not in parameters:
            continue
        pattern = parameters.get("pattern") or "".join(parameters["rows"])
        yield name, parameters["device"], parameters["width"], parameters["length"], pattern.count("A")


# The converter's DAC at full size, both sides: built only for the extraction time, outside make test.
ADC_SIDE = dict(caps.binary(9), ca=400)


def adc_size(root="build/cap_array_adc"):
    cache = PcellCache(folder=str(Path("build", "pcells")))
    side = caps.array(ADC_SIDE, name="cap_array_adc_side", cache=cache)
    made = caps.side_by_side(side, "cap_array_adc")
    write(made, root)
    print(f"cap_array_adc: {len(made.units)} cap_cmim units, {side.rows} x {side.columns} core a side")
    return made


def write(made, root):
    gds = Path(root, "gds", f"{made.name}.gds")
    spice = Path(root, "spice", f"{made.name}.spice")
    groups = Path(root, "groups", f"{made.name}.json")
    for path in (gds, spice, groups):
        path.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(made.cell, *made.cell.dependencies(True))
    library.write_gds(str(gds))
    spice.write_text(made.spice)
    groups.write_text(matched.dumps(made.name, made.groups, made.pins))


# PCells that each generator asks for, so that one klayout run makes all of them
PLANS = {pairs.interdigitated: pairs.interdigitated_pcells, pairs.common_centroid: pairs.common_centroid_pcells,
         pairs.single: pairs.single_pcells, caps.array: caps.array_pcells,
         mirrors.current_mirror: mirrors.mirror_pcells}


def main(root="build"):
    cache = PcellCache(folder=str(Path(root, "pcells")))
    cache.make([pcell for _, generator, parameters in CELLS
                for pcell in PLANS[generator](**{k: v for k, v in parameters.items() if k != "rings"})])
    for name, generator, parameters in CELLS:
        made = generator(name=name, cache=cache, **parameters)
        write(made, root)
        kind = "cap_cmim" if isinstance(made, caps.CapArray) else "MOS"
        print(f"{name}: {len(made.units)} {kind} units, rings {', '.join(ring.kind for ring in made.rings)}")
    print(f"klayout runs: {cache.runs}")


if __name__ == "__main__":
    if sys.argv[1:] == ["adc-size"]:
        adc_size()
    else:
        main()
