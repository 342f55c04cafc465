import os, sys
for k, v in sorted(os.environ.items()):
    if "SPICE" in k or k in ("PDK", "PDK_ROOT", "OMP_NUM_THREADS"): print(k, v, file=sys.stderr)
open(os.environ["SIGNOFF_NETLIST"]).read()
print("x = 1")
