#!/usr/bin/env python3
# Stands in for klayout and never finishes within the test's time-out.
import time

time.sleep(60)
