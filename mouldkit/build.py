import json
from pathlib import Path

import gdstk

from . import pairs
from .pcells import PcellCache

# TEST CELLS
CELLS = [
    ("pair_id_pmos_lv", pairs.interdigitated, dict(device="lv_pmos", width=1.25, length=0.5, pattern="ABBAABBA")),
    ("pair_id_nmos_lv", pairs.interdigitated, dict(device="lv_nmos", width=1.0, length=0.5, pattern="ABBA")),
    ("pair_cc_nmos_lv", pairs.common_centroid, dict(device="lv_nmos", width=1.0, length=0.5, rows=("ABBA", "BAAB"))),
    ("pair_cc_pmos_lv", pairs.common_centroid, dict(device="lv_pmos", width=1.25, length=0.5, rows=("ABBA", "BAAB"))),
    ("pair_id_nmos_hv", pairs.interdigitated, dict(device="hv_nmos", width=1.0, length=0.5, pattern="ABBA", dummies=2)),
    ("pair_cc_pmos_hv", pairs.common_centroid, dict(device="hv_pmos", width=1.0, length=0.5, rows=("AB", "BA"))),
]


def write(pair, root):
    gds = Path(root, "gds", f"{pair.name}.gds")
    spice = Path(root, "spice", f"{pair.name}.spice")
    groups = Path(root, "groups", f"{pair.name}.json")
    for path in (gds, spice, groups):
        path.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(pair.cell, *pair.cell.dependencies(True))
    library.write_gds(str(gds))
    spice.write_text(pair.spice)
    groups.write_text(json.dumps({"cell": pair.name, "groups": pair.groups, "pins": pair.pins}, indent=1) + "\n")


PLANS = {pairs.interdigitated: pairs.interdigitated_pcells, pairs.common_centroid: pairs.common_centroid_pcells}


def main(root="build"):
    cache = PcellCache(folder=str(Path(root, "pcells")))
    cache.make([pcell for _, generator, parameters in CELLS for pcell in PLANS[generator](**parameters)])
    for name, generator, parameters in CELLS:
        pair = generator(name=name, cache=cache, **parameters)
        write(pair, root)
        print(f"{name}: {len(pair.units)} units, build/gds/{name}.gds")
    print(f"klayout runs: {cache.runs}")


if __name__ == "__main__":
    main()
