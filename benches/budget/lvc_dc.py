#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# lvc_dc.py    converter operating point and input capacitance
# ----------------------------------------------------------------------------
"""Usage: lvc_dc.py HEADER_RUN_SP OUT_DIR CELL_FILE
Runs benches/budget/lvc_dc.sp under the corner header of a signoff run."""

import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

run_sp, out_dir, cell = sys.argv[1], sys.argv[2], os.path.abspath(sys.argv[3])
os.makedirs(out_dir, exist_ok=True)
header = open(run_sp).read().split(".include cells.spice")[0]
deck = header + ".include %s\n" % cell + open(os.path.join(ROOT, "benches", "budget", "lvc_dc.sp")).read()
open(os.path.join(out_dir, "lvc_dc.sp"), "w").write(deck)
spiceinit = os.path.join(os.path.dirname(run_sp), "..", "..", "..", "spice", ".spiceinit")
open(os.path.join(out_dir, ".spiceinit"), "w").write(open(spiceinit).read())
result = subprocess.run(["ngspice", "-b", "lvc_dc.sp"], cwd=out_dir, capture_output=True, text=True)
figures = [l for l in result.stdout.splitlines() if l.startswith("lvc_")]
if result.returncode != 0 or len(figures) < 14:
    sys.exit("lvc_dc: ngspice failed in %s" % out_dir)
print("\n".join(figures))
