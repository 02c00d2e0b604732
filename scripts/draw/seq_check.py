"""Write benches/seq_check.sp: stimulus tables and the self-checking control block."""
import os
import sys

PERIOD = 10.0
STROBES = {"cs": 3.3, "cf": 4.9, "fs": 6.5, "ff": 8.1}
RISE_AFTER = 0.3      # decision after its strobe
FALL_AT = 10.6        # decisions reset after the strobes fall at 10.5
EDGE = 0.05
MODE_AT = 1.0         # mode pins change inside track

# (mode, thr, s, m, r); mode: conv, cal, pd (rails reset), pds (rails driven), pdcal
conv = [(1, 0, 0), (1, 1, 1), (0, 2, 0), (1, 3, 0), (0, 0, 1), (1, 2, 1), (0, 1, 0), (0, 3, 1),
        (1, 0, 1), (0, 0, 0), (1, 1, 0), (0, 1, 1), (1, 2, 0), (0, 2, 1), (1, 3, 1), (0, 3, 0)]
periods = [("conv", 0) + p for p in conv]
noise = [(0, 3, 1), (1, 0, 0), (1, 2, 1), (0, 1, 0), (1, 3, 0)]
for thr, (s, m, r) in zip(range(5), noise):
    periods.append(("cal", thr, s, m, r))
periods += [("pd", 0, 0, 0, 0), ("pds", 0, 1, 2, 1), ("pdcal", 2, 0, 3, 0),
            ("conv", 2, 0, 3, 1), ("conv", 2, 1, 2, 0)]
NPER = len(periods)


def rails(s, m, r):
    t = [m >= 1, m >= 2, m >= 3]
    return {"dp0": s, "dn0": 1 - s, "dp1": t[0], "dn1": 1 - t[0], "dp2": t[1], "dn2": 1 - t[1],
            "dp3": t[2], "dn3": 1 - t[2], "dp4": r, "dn4": 1 - r}


RAIL_STROBE = {"dp0": "cs", "dn0": "cs", "dp1": "cf", "dn1": "cf", "dp2": "cf", "dn2": "cf",
               "dp3": "cf", "dn3": "cf", "dp4": "fs", "dn4": "fs"}


def pwl(points):
    """points: list of (time ns, level 0/1); level held until the next point."""
    out, last = [(0.0, 0)], 0
    for t, v in points:
        if v == last:
            continue
        out.append((t, last))
        out.append((t + EDGE, v))
        last = v
    words = []
    for t, v in out:
        words.append(f"{t:g}n {'{hi}' if v else 0}")
    lines, cur = [], ""
    for w in words:
        if len(cur) + len(w) > 90:
            lines.append(cur)
            cur = ""
        cur += (" " if cur else "") + w
    lines.append(cur)
    return "pwl(" + "\n+ ".join(lines) + ")"


def rail_points(name):
    pts = []
    for p, (mode, thr, s, m, r) in enumerate(periods):
        t0 = p * PERIOD
        if mode in ("pd",):
            continue
        if rails(s, m, r)[name]:
            pts.append((t0 + STROBES[RAIL_STROBE[name]] + RISE_AFTER, 1))
            pts.append((t0 + FALL_AT, 0))
    return pts


def mode_points(fn):
    pts = []
    for p, per in enumerate(periods):
        pts.append((p * PERIOD + MODE_AT, fn(per)))
    return pts


out = []
w = out.append
w("* Sequencer check: move code, calibration states, power-down and timing")
w("* Written by scripts/draw/seq_check.py. Change the script, not this file.")
w("")
w(".include header.spice")
w("../../netlist/seq.spice".join([".include ", ""]))
w("")
w(".param edge=50p hi={vddd}")
w("")
w("* SUPPLY")
w("vddd vddd 0 {vddd}")
w("")
w("* CLOCKS")
w("vclk_s clk_s_in 0 pulse(0 {hi} 0 {edge} {edge} {2.5n-edge} 10n)")
for name, t in STROBES.items():
    w(f"vclk_{name} clk_{name}_in 0 pulse({{hi}} 0 0.5n {{edge}} {{edge}} {{{t - 0.5:g}n-edge}} 10n)")
for name in ["s"] + list(STROBES):
    w(f"rclk_{name} clk_{name}_in clk_{name} 50")
w("")
w("* MODE")
w("* One period each: 16 conversions covering s, m and r, calibration states 0 to 4, power-down with")
w("* the decisions reset, with stale decisions and together with cal, then two conversions after wake.")
w("vpd pd_in 0 " + pwl(mode_points(lambda per: int(per[0].startswith("pd")))))
w("vcal cal_in 0 " + pwl(mode_points(lambda per: int(per[0] in ("cal", "pdcal")))))
for bit in (2, 1, 0):
    w(f"vthr{bit} thr{bit}_in 0 " + pwl(mode_points(lambda per, b=bit: (per[1] >> b) & 1)))
for name in ("pd", "cal", "thr2", "thr1", "thr0"):
    w(f"r{name} {name}_in {name} 50")
w("")
w("* DECISIONS")
w("* Each rail rises 0.3 ns after its strobe and falls 0.1 ns after the strobes fall.")
names = ["dp0", "dn0", "dp1", "dn1", "dp2", "dn2", "dp3", "dn3", "dp4", "dn4"]
for n in names:
    w(f"v{n} {n}_in 0 " + pwl(rail_points(n)))
for n in names:
    w(f"r{n} {n}_in {n} 50")
w("")
w("* SEQUENCER")
w("xseq clk_s clk_cs clk_cf clk_fs clk_ff pd cal thr2 thr1 thr0 dp0 dn0 dp1 dn1 dp2 dn2 dp3 dn3 dp4 dn4")
w("+ ck sk_cs sk_cf sk_fs sk_ff rstb boot smp smpb hbp_u8 hbp_u4 hbp_u2 hbp_u1 hbp_d8 hbp_d4 hbp_d2 hbp_d1")
w("+ hbp_c1 hbp_r16 hbp_r17 hbn_u8 hbn_u4 hbn_u2 hbn_u1 hbn_d8 hbn_d4 hbn_d2 hbn_d1 hbn_c1 hbn_r16 hbn_r17")
w("+ fcs fcx ffs ffx flb vddd 0 seq")
w("")
w("* LOADS")
w("* A driver input is about 14 fF for each of its m copies (u8 and d8 have two, r16 and r17 four).")
w("* The reset switches are 12 um of PMOS gate, a fold enable feeds two fold switches, a strobe one or")
w("* three comparators, and smp and smpb the transmission gates of every driver.")
loads = []
for side in "pn":
    for g, cap in (("u8", 28), ("u4", 14), ("u2", 14), ("u1", 14), ("d8", 28), ("d4", 14), ("d2", 14),
                   ("d1", 14), ("c1", 14), ("r16", 56), ("r17", 56)):
        loads.append((f"hb{side}_{g}", cap))
loads += [("fcs", 10), ("fcx", 10), ("ffs", 10), ("ffx", 10), ("flb", 10), ("rstb", 20), ("ck", 10),
          ("boot", 15), ("smp", "{csmp}"), ("smpb", "{csmp}"), ("sk_cs", 15), ("sk_cf", 40), ("sk_fs", 15),
          ("sk_ff", 40)]
w(".param csmp=150f")
for n, cval in loads:
    cs = cval if isinstance(cval, str) else f"{cval}f"
    w(f"cl_{n} {n} 0 {cs}")
w("")

periods_line = " ".join(per[0] for per in periods)
thr_line = " ".join(str(per[1]) for per in periods)
ctl = open(os.path.join(os.path.dirname(os.path.abspath(__file__)), "seq_check_control.sp")).read()
ctl = ctl.replace("@NPER@", str(NPER)).replace("@STOP@", f"{NPER * PERIOD:g}n")
ctl = ctl.replace("@MODES@", " ".join({"conv": "1", "cal": "2", "pd": "3", "pds": "4", "pdcal": "5"}[p[0]]
                                      for p in periods))
w(ctl.rstrip())
w(".end")
open(sys.argv[1], "w").write("\n".join(out) + "\n")
print(NPER, "periods")
