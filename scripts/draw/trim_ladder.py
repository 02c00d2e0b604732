import os
import sys
from schematic import Sch

SHEET = 260.0  # rppd ohms a square
END_OHM_UM = 35.0  # rppd resistance at each end, over the width
REFERENCE_OHMS = 22800.0
TRIM_OHMS = 8000.0
# The trim string is three copies of its resistors in parallel (m=3). After power-down its taps, the eight tap
# selectors' trees and the sixteen 180 fF hold capacitors of the load gates charge from VSS. With one copy, and
# tref on the reference string, the two load gates of each comparator were still 13 to 15 mV from their settled
# difference in a conversion 50 ns after release at ss_cold; with three copies and tref on this string, 0.25 mV.
TRIM_COPIES = 3

# tap voltages as fractions of vdd
# rch and rcl sit 0.0309 vdd from rc, where the comparator's threshold is about 1.4 times the
# difference of its reference gates, so that c0 and c2 trim near mid-code
# The lowest segment is drawn in two pieces, joined at rbot, as it was when tref was tapped there, so that the
# fixed-seed mismatch samples draw the same values for every device after the ladder.
REFERENCE = [("rch", 0.8287), ("rfh", 0.8193), ("rf", 0.8145), ("rfl", 0.8097), ("rc", 0.7978), ("rt", 0.7755),
             ("rcl", 0.7669), ("rbot", 0.3264)]
TRIM = [0.1150, 0.1424, 0.1628, 0.1821, 0.2004, 0.2184, 0.2315, 0.2442, 0.2561,
        0.2676, 0.2787, 0.2892, 0.2995, 0.3089, 0.3182, 0.3268, 0.3353, 0.3453, 0.3552, 0.3645, 0.3736, 0.3823,
        0.3907, 0.3989, 0.4068, 0.4146, 0.4225, 0.4300, 0.4370, 0.4440, 0.4508, 0.4577]
# tref, the gate of every comparator's fixed-side load, comes from a divider across t16 and t15 (tref_div), where
# the trim spans of ss_cold (short on the high side) and ff_hot (short on the low side) both reach 40 mV. Its
# resistance is low against the 1.7 pF of hold capacitors behind tref.
TREF = 0.3276
TREF_OHMS = 1000.0


def size(ohms):
    squares = ohms / SHEET
    width = 10.0 if squares < 0.5 else 4.0 if squares < 2.0 else 2.0 if squares < 8.0 else 1.0
    body = ohms - 2 * END_OHM_UM / width
    return f"{width:g}u", f"{body / SHEET * width:.3f}u"


def main():
    """Write the trim ladder and the tref divider into cells/."""
    sch = Sch(columns=8)
    for net in ("vdd", "vss"):
        sch.pin("iopin", net)
    sch.pin("ipin", "pd")
    for i in range(32):
        sch.pin("opin", f"t{i}")
    for net in ("rt", "rc", "rch", "rcl", "rf", "rfh", "rfl"):
        sch.pin("opin", net)

    # REFERENCE STRING
    sch.mos("pmos", "MPD", "top", "pd", "vdd", "vdd", "24u", "0.13u", note="power-down switch, 24 um so that the reference taps sag by less than 5 mV at ss and 1.08 V")
    sch.cpara("CWTOP", "top", "vss", "5f", note="wire")
    chain = [("top", 1.0)] + REFERENCE + [("vss", 0.0)]
    for k, ((upper, high), (lower, low)) in enumerate(zip(chain, chain[1:])):
        w, l = size((high - low) * REFERENCE_OHMS)
        note = {0: "reference taps, fractions of vdd like the full scale",
                len(chain) - 3: "lowest segment in two pieces, as when tref was tapped here, which keeps the mismatch draws",
                len(chain) - 2: "about 50 uA"}.get(k)
        sch.res(f"RR{k}", upper, lower, "vss", w, l, note=note)
    for name, _ in REFERENCE[:-1]:
        note = "97 fF against comparator kickback" if name == "rch" else None
        sch.cap(f"C{name}", name, "vss", "8u", "8u", note=note)

    # TRIM STRING
    sch.mos("pmos", "MPT", "ttop", "pd", "vdd", "vdd", f"{32 * TRIM_COPIES}u", "0.13u",
            note="own string without capacitors, so the hold charge of a code step settles within one reset; 32 um a copy")
    sch.cpara("CWTTOP", "ttop", "vss", "5f", note="wire")
    taps = [(f"t{i}", TRIM[i]) for i in range(31, -1, -1)]
    chain = [("ttop", 1.0)] + taps + [("vss", 0.0)]
    for k, ((upper, high), (lower, low)) in enumerate(zip(chain, chain[1:])):
        w, l = size((high - low) * TRIM_OHMS)
        note = {0: "8 kOhm a copy, 2.7 kOhm and 450 uA in all, for taps of about 0.7 kOhm",
                1: "tap spacing follows the measured trim slope for even steps",
                len(chain) - 2: "lowest trim tap, 0.115 vdd, low enough for 40 mV at ff_hot"}.get(k)
        sch.res(f"RT{k}", upper, lower, "vss", w, l, note=note, parallel=TRIM_COPIES)

    sch.text("Drawn by scripts/draw/trim_ladder.py. Change the script, not this file.", 0, -640)
    CELLS = os.path.join(os.path.dirname(os.path.abspath(__file__)), "../../cells")
    sch.write(os.path.join(CELLS, "trim_ladder.sch"))

    # TREF DIVIDER
    div = Sch(columns=4)
    for kind, net in (("iopin", "t16"), ("iopin", "t15"), ("opin", "tref"), ("iopin", "vss")):
        div.pin(kind, net)
    share = (TREF - TRIM[15]) / (TRIM[16] - TRIM[15])
    w, l = size((1 - share) * TREF_OHMS)
    div.res("RF0", "t16", "tref", "vss", w, l, note="tref from the trim string, so that it recovers from power-down as the trim gates do")
    w, l = size(share * TREF_OHMS)
    div.res("RF1", "tref", "t15", "vss", w, l, note=f"1 kOhm across t16 and t15, tref at {TREF} vdd, about 10 uA")
    div.text("Drawn by scripts/draw/trim_ladder.py. Change the script, not this file.", 0, -440)
    div.write(os.path.join(CELLS, "tref_div.sch"))


if __name__ == "__main__":
    main()
