# Runs inside `klayout -zz -r`, with the job file passed as -rd job=PATH.
import json
import os
import sys

import pya


def finish(status, code):
    with open(status_path, "w") as handle:
        json.dump(status, handle, indent=1)
    sys.exit(code)


job_path = globals().get("job")
with open(job_path) as handle:
    job = json.load(handle)
status_path = job["status"]

library = pya.Library.library_by_name("SG13_dev")
if library is None:
    seen = os.environ.get("KLAYOUT_PATH", "")
    finish({"error": f"the SG13_dev PCell library is not loaded from KLAYOUT_PATH={seen or '(unset)'}; it must "
                     f"name the kit's ihp-sg13g2/libs.tech/klayout folder"}, 3)

made = []
for entry in job["devices"]:
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    if library.layout().pcell_declaration(entry["pcell"]) is None:
        finish({"error": f"SG13_dev has no PCell named {entry['pcell']}", "made": made}, 4)
    variant = layout.create_cell(entry["pcell"], "SG13_dev", entry["params"])
    top = layout.create_cell(entry["cell"])
    top.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
    top.flatten(True)

    if top.bbox().empty():
        finish({"error": f"PCell {entry['pcell']} with {entry['params']} came back empty", "made": made}, 5)
    for index in [i for i in layout.each_cell_bottom_up() if i != top.cell_index()]:
        layout.delete_cell(index)
    layout.write(entry["out"])
    made.append(entry["cell"])

finish({"error": None, "made": made}, 0)
