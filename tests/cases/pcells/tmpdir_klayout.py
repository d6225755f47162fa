#!/usr/bin/env python3
# Stands in for klayout and fails with the temporary folder it was given, as the kit's PCell library would use it.
import json
import os
import sys
import tempfile

job = next(arg.split("=", 1)[1] for arg in sys.argv if arg.startswith("job="))
with open(job) as handle:
    status = json.load(handle)["status"]
with open(status, "w") as handle:
    json.dump({"error": f"temporary folder {tempfile.gettempdir()} (TMPDIR={os.environ.get('TMPDIR', '')})"}, handle)
