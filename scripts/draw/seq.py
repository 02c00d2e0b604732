import sys
from gates import Cell

c = Cell()
c.pin("in", "clk_s clk_cs clk_cf clk_fs clk_ff pd cal thr2 thr1 thr0 dp0 dn0 dp1 dn1 dp2 dn2 dp3 dn3 dp4 dn4")
c.pin("out", "ck sk_cs sk_cf sk_fs sk_ff rstb boot smp smpb")
c.pin("out", "hbp_u8 hbp_u4 hbp_u2 hbp_u1 hbp_d8 hbp_d4 hbp_d2 hbp_d1 hbp_c1 hbp_r16 hbp_r17")
c.pin("out", "hbn_u8 hbn_u4 hbn_u2 hbn_u1 hbn_d8 hbn_d4 hbn_d2 hbn_d1 hbn_c1 hbn_r16 hbn_r17")
c.pin("out", "fcs fcx ffs ffx flb")
c.pin("io", "vddd vss")

# ---------------------------------------------------------------- MODE
c.section("MODE")
c.group("pd inverted", "wide, about 40 um of gates that pd forces")
c.inv("pdb", "pd", 2.0, 4.0)
c.cap("pdb", 3)
c.group("fine ladder enable flb = not (cal and not pd)", "one ladder switch gate")
c.gate("flb", ("s", "cal", "pdb"), 0.6, 0.6)

# ---------------------------------------------------------------- TRACK AND HOLD
c.section("TRACK AND HOLD")
c.group("reset gate rstb = not T", "wide for about 20 fF of reset switch gates, because its rise opens the top plates")
c.gate("rstb", ("s", "clk_s", "pdb"), 4.0, 5.0)
c.cap("rstb", 2)
c.group("register clock ck = T", "encoder pulse generator and the hold gates")
c.inv("ck", "rstb", 1.5, 3.0)
c.group("hold H", "minimum, one stage after ck, so the calibration zero is released after the top plates open")
c.inv("h", "ck", 0.5, 1.0)
c.cap("h", 1)
c.group("sample enable smp = T and not cal", "three stages ahead of smp, which sets the falling delay of Td; wide for the smpb buffer")
c.gate("smpl", ("p", "rstb", "cal"), 5.0, 16.0)
c.group("smp and smpb buffers", "driver transmission gates, about 150 fF per net, edges under 100 ps")
c.inv("smpb", "smpl", 16.0, 32.0)
c.inv("smpn", "smpl", 4.0, 8.0)
c.inv("smp", "smpn", 16.0, 32.0)
c.cap("smpl", 2)
c.group("bootstrap enable", "two bootstrapped input switches, about 15 fF")
c.inv("boot", "smpn", 1.0, 2.0)

# ---------------------------------------------------------------- STROBES
c.section("STROBES")
for name, wn, wp, wn2, wp2, note in (
        ("cs", 1.0, 0.8, 1.0, 2.0, "one comparator clock, about 15 fF"),
        ("cf", 2.0, 1.5, 2.0, 4.0, "three comparator clocks, about 40 fF"),
        ("fs", 1.0, 0.8, 1.0, 2.0, "one comparator clock, about 15 fF"),
        ("ff", 2.0, 1.5, 2.0, 4.0, "three comparator clocks, about 40 fF")):
    c.group(f"strobe sk_{name} gated by pd", note)
    c.gate(f"skb_{name}", ("s", f"clk_{name}", "pdb"), wn, wp)
    c.inv(f"sk_{name}", f"skb_{name}", wn2, wp2)

# ---------------------------------------------------------------- CONVERSION GATING
c.section("CONVERSION GATING")
c.group("hold in conversion hv = H and not cal and not pd", "from ck, because the decisions are reset whenever ck rises; wide three-stack pull-up")
c.gate("hv", ("p", "ck", "cal", "pd"), 0.8, 3.0)
c.cap("hv", 2)
c.group("coarse sign sp and sn", "fcx is sn and drives two fold switches besides four group gates")
c.gate("spb", ("s", "dp0", "hv"), 4.0, 2.0)
c.inv("sp", "spb", 1.0, 2.0)
c.gate("snb", ("s", "dn0", "hv"), 4.0, 2.0)
c.inv("fcx", "snb", 1.5, 3.0)
c.cap("sp", 2)
c.cap("fcx", 2)
c.cap("spb", 1)
c.cap("snb", 1)
c.group("fine sign rp and rn", "ffx is rn, two fold switches")
c.gate("rpb", ("s", "dp4", "hv"), 1.0, 1.0)
c.gate("rnb", ("s", "dn4", "hv"), 1.0, 1.0)
c.inv("ffx", "rnb", 1.5, 3.0)

# ---------------------------------------------------------------- CALIBRATION
c.section("CALIBRATION")
c.group("calibration hold ch = cal and not pd and H", "from ck, so the calibration states settle before the first strobe; eight branch gates")
c.gate("ch", ("p", "flb", "ck"), 1.5, 6.0)
c.cap("ch", 1)
c.group("calibration coarse fold chc = not (ch and cs decided)",
        "the fold closes on the coarse sign as in conversion, so the sign comparator is trimmed with the same load")
c.gate("chc", ("s", "ch", ("p", "dp0", "dn0")), 1.0, 1.0)
c.group("coarse straight fold fcs = sp or (ch and cs decided)", "two fold switches, about 10 fF")
c.gate("fcs", ("s", "spb", "chc"), 2.0, 3.0)
c.group("state decode inputs", "minimum")
c.inv("thr0b", "thr0", 0.5, 1.0)
c.inv("thr1b", "thr1", 0.5, 1.0)
c.group("fine fold in states 0, 3 and 4", "ceb = not (ch and thr0 = thr1 and fs decided), closing on the fine sign as in conversion")
c.gate("ceb", ("s", "ch", ("p", ("s", "thr0", "thr1"), ("s", "thr0b", "thr1b")), ("p", "dp4", "dn4")), 1.5, 3.0)
c.group("fine straight fold ffs = rp or (ch and thr0 = thr1)", "two fold switches, about 10 fF")
c.gate("ffs", ("s", "rpb", "ceb"), 2.0, 3.0)
c.group("calibration zero ct = cal and not pd and Td", "from H, after the top plates open; c1 buffers for one driver copy")
c.gate("ct", ("p", "flb", "h"), 1.0, 4.0)
c.inv("hbp_c1", "ct", 0.7, 1.4)
c.inv("hbn_c1", "ct", 0.7, 1.4)
c.group("r16 groups", "four driver copies, about 56 fF")
c.inv("hbp_r16", "ct", 1.5, 3.0)
c.inv("hbn_r16", "ct", 1.5, 3.0)
c.group("r17 groups never rise", "tied to vddd, minimum")
c.mos("pmos", "hbp_r17", "vss", "vddd", 0.5)
c.mos("pmos", "hbn_r17", "vss", "vddd", 0.5)

# ---------------------------------------------------------------- GROUP LEVELS
c.section("GROUP LEVELS")
c.group("inverted rails for k3, k1 and k0", "k3 = not dn2, k1 = (dp2 or dn2) and not dn4, k0 = dp4 or dn4; dn2b and dn4b start three-stage moves, so they are wide")
c.inv("dn2b", "dn2", 4.0, 8.0)
c.inv("dn4b", "dn4", 3.0, 6.0)
c.gate("k0b", ("p", "dp4", "dn4"), 1.5, 4.0)
c.cap("dn2b", 1)
c.cap("dn4b", 1)
c.cap("k0b", 1)

c.group("u8 and d8", "two driver copies, about 28 fF; the coarse-flash move of d8 takes three stages, so the dn2b pull-ups are wide")
c.gate("hbp_u8", ("s", "dp0", "hv", "dn2b*2"), 4.0, 3.0)
c.gate("hbn_u8", ("s", "dn0", "hv", "dn2b*2"), 4.0, 3.0)
c.gate("hbn_d8", ("s", "pdb", "hbp_u8"), 7.0, 6.0)
c.gate("hbp_d8", ("s", "pdb", "hbn_u8"), 7.0, 6.0)

c.group("u4 and d4 with calibration states 2 (P) and 1 (N)",
        "k2 = dn2 (dp1 + dp3) + dp2 dp3 in the gate, positive in the rails so it never glitches; one driver copy, about 14 fF")
k2 = ("p", ("s", "dn2", ("p", "dp1", "dp3")), ("s", "dp2", "dp3"))
c.gate("hbp_u4", ("p", ("s", "sp", k2), ("s", "ch:0.4", "thr1:0.4", "thr0b:0.4")), 5.0, 1.5)
c.gate("hbn_u4", ("p", ("s", "fcx", k2), ("s", "ch:0.4", "thr0:0.4", "thr1b:0.4")), 5.0, 1.5)
c.gate("hbn_d4", ("s", "pdb", "hbp_u4"), 5.0, 6.0)
c.gate("hbp_d4", ("s", "pdb", "hbn_u4"), 5.0, 6.0)

c.group("u2 and d2", "one driver copy; the fine-sign move of d2 takes three stages, so the dn4b pull-ups are wide")
c.gate("hbp_u2", ("s", "sp", ("p", "dp2", "dn2"), "dn4b*3"), 4.0, 1.5)
c.gate("hbn_u2", ("s", "fcx", ("p", "dp2", "dn2"), "dn4b*3"), 4.0, 1.5)
c.gate("hbn_d2", ("s", "pdb", "hbp_u2"), 6.0, 5.0)
c.gate("hbp_d2", ("s", "pdb", "hbn_u2"), 6.0, 5.0)

c.group("u1 and d1 with calibration states 4 (P) and 3 (N)", "one driver copy; d1 leaves out the calibration states of u1")
c.gate("hbp_u1", ("p", ("s", "sp", ("p", "dp4", "dn4")), ("s", "ch:0.7", "thr2:0.7")), 3.0, 1.5)
c.gate("hbn_u1", ("p", ("s", "fcx", ("p", "dp4", "dn4")), ("s", "ch:0.7", "thr0:0.7", "thr1:0.7")), 3.0, 1.5)
c.gate("hbn_d1", ("s", "pdb*0.5", ("p", "spb", "k0b")), 3.0, 6.0)
c.gate("hbp_d1", ("s", "pdb*0.5", ("p", "snb", "k0b")), 3.0, 6.0)

c.write(sys.argv[1])
print("seq", c.count, sum(c.count.values()))
