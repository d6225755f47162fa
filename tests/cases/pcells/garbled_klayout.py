#!/usr/bin/env python3
# Stands in for klayout and writes a status file that is not JSON.
import json
import sys

job = next(arg.split("=", 1)[1] for arg in sys.argv if arg.startswith("job="))
with open(job) as handle:
    status = json.load(handle)["status"]
with open(status, "w") as handle:
    handle.write("{made: [")
