#!/usr/bin/env python3
"""Two-port S-parameters of the whole chip in the ac bench's 27 settled gain states."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import ac_command  # noqa: E402

if __name__ == "__main__":
    sys.exit(ac_command.run_bench("sparam", "sparam_sweep.sp", "rf_tables.py"))
