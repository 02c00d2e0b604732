import os
import sys
from schematic import Sch

W, L = sys.argv[1] if len(sys.argv) > 1 else "6u", "0.13u"
WIDE = "12u"
sch = Sch(columns=16)
for i in range(32):
    sch.pin("ipin", f"t{i}")
for bit in (4, 3, 2, 1, 0):
    sch.pin("ipin", f"b{bit}")
for bit in (4, 3, 2, 1, 0):
    sch.pin("ipin", f"bb{bit}")
sch.pin("opin", "out")
sch.pin("iopin", "vdd")
sch.pin("iopin", "vss")

# tree level k merges pairs of nodes under bit k; level 0 reads the taps
nodes = [f"t{i}" for i in range(32)]
for bit in range(5):
    merged = [f"n{bit + 1}_{j}" for j in range(len(nodes) // 2)] if bit < 4 else ["out"]
    for j, node in enumerate(nodes):
        gate = f"b{bit}" if j % 2 else f"bb{bit}"
        note = {(0, 0): "NMOS leaves, 6 um, each passes one tap",
                (1, 0): "12 um from here on, because every code passes through these four levels and the top "
                        "taps near 0.46 vdd leave them little overdrive at ss and 0 C"}.get((bit, j))
        sch.mos("nmos", f"M{bit}_{j}", merged[j // 2], gate, node, "vss", W if bit == 0 else WIDE, L, note=note)
    nodes = merged
sch.text("Drawn by scripts/draw/tapsel5.py. Change the script, not this file.", 0, -640)
sch.write(sys.argv[2] if len(sys.argv) > 2 else os.path.join(os.path.dirname(os.path.abspath(__file__)), "../../cells/tapsel5.sch"))
