import os
import sys
from schematic import Sch

SHEET = 260.0  # rppd ohms a square
END_OHM_UM = 35.0  # rppd resistance at each end, over the width
REFERENCE_OHMS = 22800.0
TRIM_OHMS = 8000.0

# tap voltages as fractions of vdd
# rch and rcl sit 0.0309 vdd from rc, where the comparator's threshold is about 1.4 times the
# difference of its reference gates, so that c0 and c2 trim near mid-code
REFERENCE = [("rch", 0.8287), ("rfh", 0.8193), ("rf", 0.8145), ("rfl", 0.8097), ("rc", 0.7978), ("rt", 0.7755),
             ("rcl", 0.7669), ("tref", 0.3264)]  # tref near t15, which centres the trim between ss_cold and ff_hot
TRIM = [0.1200, 0.1424, 0.1628, 0.1821, 0.2004, 0.2184, 0.2315, 0.2442, 0.2561, 0.2676, 0.2787, 0.2892, 0.2995,
        0.3089, 0.3182, 0.3268, 0.3353, 0.3453, 0.3552, 0.3645, 0.3736, 0.3823, 0.3907, 0.3989, 0.4068, 0.4146,
        0.4225, 0.4300, 0.4370, 0.4440, 0.4508, 0.4577]


def size(ohms):
    squares = ohms / SHEET
    width = 10.0 if squares < 0.5 else 4.0 if squares < 2.0 else 2.0 if squares < 8.0 else 1.0
    body = ohms - 2 * END_OHM_UM / width
    return f"{width:g}u", f"{body / SHEET * width:.3f}u"


sch = Sch(columns=8)
for net in ("vdd", "vss"):
    sch.pin("iopin", net)
sch.pin("ipin", "pd")
for i in range(32):
    sch.pin("opin", f"t{i}")
for net in ("tref", "rt", "rc", "rch", "rcl", "rf", "rfh", "rfl"):
    sch.pin("opin", net)

# REFERENCE STRING
sch.mos("pmos", "MPD", "top", "pd", "vdd", "vdd", "24u", "0.13u", note="power-down switch, 24 um so that the reference taps sag by less than 5 mV at ss and 1.08 V")
sch.cpara("CWTOP", "top", "vss", "5f", note="wire")
chain = [("top", 1.0)] + REFERENCE + [("vss", 0.0)]
for k, ((upper, high), (lower, low)) in enumerate(zip(chain, chain[1:])):
    w, l = size((high - low) * REFERENCE_OHMS)
    note = {0: "reference taps, fractions of vdd like the full scale",
            len(chain) - 3: "tref here, away from the trim taps, because the eight hold capacitors behind it "
                            "would slow every code step on the trim string",
            len(chain) - 2: "about 50 uA"}.get(k)
    sch.res(f"RR{k}", upper, lower, "vss", w, l, note=note)
for name, _ in REFERENCE[:-1]:
    note = "97 fF against comparator kickback" if name == "rch" else None
    sch.cap(f"C{name}", name, "vss", "8u", "8u", note=note)

# TRIM STRING
sch.mos("pmos", "MPT", "ttop", "pd", "vdd", "vdd", "32u", "0.13u",
        note="own string without capacitors, so the hold charge of a code step settles within one reset")
sch.cpara("CWTTOP", "ttop", "vss", "5f", note="wire")
taps = [(f"t{i}", TRIM[i]) for i in range(31, -1, -1)]
chain = [("ttop", 1.0)] + taps + [("vss", 0.0)]
for k, ((upper, high), (lower, low)) in enumerate(zip(chain, chain[1:])):
    w, l = size((high - low) * TRIM_OHMS)
    note = {0: "8 kOhm in all, 150 uA, for taps of about 2 kOhm",
            1: "tap spacing follows the measured trim slope for even steps",
            len(chain) - 2: "lowest trim tap, 0.12 vdd"}.get(k)
    sch.res(f"RT{k}", upper, lower, "vss", w, l, note=note)

sch.text("Drawn by scripts/draw/trim_ladder.py. Change the script, not this file.", 0, -640)
sch.write(sys.argv[1] if len(sys.argv) > 1 else
          os.path.join(os.path.dirname(os.path.abspath(__file__)), "../../cells/trim_ladder.sch"))
