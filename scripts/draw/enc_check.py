"""Write benches/enc_check.sp: every code once, bubbled thermometers, and a hold through power-down."""
import os
import sys

PERIOD = 10.0
STROBE = {0: 3.3, 1: 4.9, 2: 4.9, 3: 4.9, 4: 6.5, 5: 8.1, 6: 8.1, 7: 8.1}
RISE_AFTER = 0.3
FALL_AT = 10.6
EDGE = 0.05


def decisions(code):
    s = code >> 5
    mm = (code >> 3) & 3
    rr = (code >> 2) & 1
    ff = code & 3
    m = mm if s else 3 - mm
    r = rr if s else 1 - rr
    f = ff if s == r else 3 - ff
    return [s, m >= 1, m >= 2, m >= 3, r, f >= 1, f >= 2, f >= 3]


codes = [(n * 37) % 64 for n in range(64)]
pattern = [decisions(c) for c in codes]
# bubbled thermometers: t = 010 and 101 on both flashes
pattern += [[1, 0, 1, 0, 1, 1, 0, 1], [0, 1, 0, 1, 1, 0, 1, 0], [1, 1, 0, 1, 0, 0, 1, 0],
            [0, 0, 1, 0, 0, 1, 0, 1]]
NCONV = len(pattern)
PD_PERIODS = 10          # ck held low, decisions reset
tail = [decisions(21), decisions(42)]
schedule = [("conv", p) for p in pattern] + [("pd", None)] * PD_PERIODS + [("wake", None)] + \
           [("conv", p) for p in tail]
NPER = len(schedule) + 1


def pwl(points):
    out, last = [(0.0, 0)], 0
    for t, v in points:
        if v == last:
            continue
        out.append((t, last))
        out.append((t + EDGE, v))
        last = v
    words = [f"{t:g}n {'{hi}' if v else 0}" for t, v in out]
    lines, cur = [], ""
    for w in words:
        if len(cur) + len(w) > 90:
            lines.append(cur)
            cur = ""
        cur += (" " if cur else "") + w
    lines.append(cur)
    return "pwl(" + "\n+ ".join(lines) + ")"


def rail(k, positive):
    pts = []
    for n, (kind, p) in enumerate(schedule):
        if kind != "conv":
            continue
        if bool(p[k]) == positive:
            pts.append((n * PERIOD + STROBE[k] + RISE_AFTER, 1))
            pts.append((n * PERIOD + FALL_AT, 0))
    return pts


def ck_points():
    pts = []
    for n in range(NPER):
        kind = schedule[n][0] if n < len(schedule) else "conv"
        if kind == "pd":
            continue
        pts.append((n * PERIOD + 0.2, 1))
        pts.append((n * PERIOD + 2.7, 0))
    return pts


out = []
w = out.append
w("* Encoder check: every code once, bubbled thermometers and a hold through power-down")
w("* Written by scripts/draw/enc_check.py. Change the script, not this file.")
w("")
w(".include header.spice")
w(".include ../../netlist/enc.spice")
w("")
w(".param hi={vddd}")
w("")
w("* SUPPLY")
w("vddd vddd 0 {vddd}")
w("")
w("* REGISTER CLOCK")
w("* ck follows clk_s 0.2 ns late, as the sequencer buffer at the slow corner, and stays low in")
w("* power-down; the period after power-down registers reset decisions and is not judged.")
w("vck ck_in 0 " + pwl(ck_points()))
w("rck ck_in ck 50")
w("")
w("* DECISIONS")
w(f"* Codes 37 n mod 64 for n = 0 to 63, then four bubbled thermometers, {PD_PERIODS} periods of")
w("* power-down and two more conversions. Each rail rises 0.3 ns after its strobe and falls at 10.6 ns.")
for k in range(8):
    w(f"vdp{k} dp{k}_in 0 " + pwl(rail(k, True)))
    w(f"vdn{k} dn{k}_in 0 " + pwl(rail(k, False)))
for k in range(8):
    w(f"rdp{k} dp{k}_in dp{k} 50")
    w(f"rdn{k} dn{k}_in dn{k} 50")
w("")
w("* ENCODER")
w("xenc ck dp0 dn0 dp1 dn1 dp2 dn2 dp3 dn3 dp4 dn4 dp5 dn5 dp6 dn6 dp7 dn7 d5 d4 d3 d2 d1 d0 vddd 0 enc")
w("")
w("* LOADS")
w("* Each output drives one logic gate.")
for b in range(6):
    w(f"cl_d{b} d{b} 0 5f")
w("")
kinds = " ".join({"conv": "1", "pd": "2", "wake": "3"}[k] for k, _ in schedule)
ctl = open(os.path.join(os.path.dirname(os.path.abspath(__file__)), "enc_check_control.sp")).read()
ctl = ctl.replace("@NPER@", str(len(schedule))).replace("@STOP@", f"{NPER * PERIOD:g}n")
ctl = ctl.replace("@KINDS@", kinds)
w(ctl.rstrip())
w(".end")
open(sys.argv[1], "w").write("\n".join(out) + "\n")
print(len(schedule), "periods")
