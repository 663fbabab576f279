import re
import shutil
import sys
from pathlib import Path

CASES = Path(__file__).resolve().parent

mode, deck = sys.argv[1], Path(sys.argv[-1])
outputs = re.findall(r"^wrdata (\S+)", deck.read_text(), re.M)

if mode == "error":
    print(" Reference value :  0.00000e+00Error: no such vector zz")
    print("ngspice-45 done")
elif mode == "status":
    print("ngspice-45 done")
    sys.exit(1)
elif mode == "partial":
    shutil.copyfile(CASES / "good_gate.txt", outputs[0])
    print("ngspice-45 done")
else:
    sys.exit(f"fake ngspice: unknown mode {mode}")
