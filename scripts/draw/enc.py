import sys
from gates import Cell

c = Cell()
c.pin("in", "ck dp0 dn0 dp1 dn1 dp2 dn2 dp3 dn3 dp4 dn4 dp5 dn5 dp6 dn6 dp7 dn7")
c.pin("out", "d5 d4 d3 d2 d1 d0")
c.pin("io", "vddd vss")

# ---------------------------------------------------------------- CLOCK PULSE
c.section("CLOCK PULSE")
c.group("delayed ck inverted", "three stages set the pulse width, about 0.12 ns at tt")
c.inv("ckd1", "ck", 0.5, 1.0)
c.inv("ckd2", "ckd1", 0.5, 1.0)
c.inv("ckd3", "ckd2", 0.5, 1.0)
c.group("write pulse after the rising edge of ck", "p and pb drive six latches, about 15 fF each")
c.gate("pb", ("s", "ck", "ckd3"), 3.0, 3.0)
c.inv("p", "pb", 2.0, 4.0)
c.cap("p", 2)
c.cap("pb", 2)

# ---------------------------------------------------------------- CODE
c.section("CODE")
c.group("m0 = dp1 dn2 + dp3 and f0 = dp5 dn6 + dp7", "static, both polarities, wide enough to write a latch through two transmission gates")
c.gate("m0b", ("p", ("s", "dp1", "dn2"), "dp3"), 2.0, 4.0)
c.inv("m0", "m0b", 1.0, 2.0)
c.gate("f0b", ("p", ("s", "dp5", "dn6"), "dp7"), 2.0, 4.0)
c.inv("f0", "f0b", 1.0, 2.0)
c.group("sr = s xor r, which is also the inverted d2", "static, it selects the fine bits and drives four transmission gates")
c.gate("sr", ("p", ("s", "dp0", "dp4"), ("s", "dn0", "dn4")), 2.0, 4.0)
c.inv("srb", "sr", 1.0, 2.0)
c.group("inverted d4 and d3 selected by the coarse sign rails",
        "transmission gates on rails that are complementary whenever the latch is open; wide enough to write a latch within the pulse")
c.tg("dn2", "x4", "dp0", "dn0", 1.0, 1.5)
c.tg("dp2", "x4", "dn0", "dp0", 1.0, 1.5)
c.tg("m0b", "x3", "dp0", "dn0", 1.0, 1.5)
c.tg("m0", "x3", "dn0", "dp0", 1.0, 1.5)
c.group("inverted d1 and d0 selected by sr", "same gates as above")
c.tg("dp6", "x1", "sr", "srb", 1.0, 1.5)
c.tg("dn6", "x1", "srb", "sr", 1.0, 1.5)
c.tg("f0", "x0", "sr", "srb", 1.0, 1.5)
c.tg("f0b", "x0", "srb", "sr", 1.0, 1.5)

# ---------------------------------------------------------------- OUTPUT REGISTER
c.section("OUTPUT REGISTER")
for bit, src in ((5, "dn0"), (4, "x4"), (3, "x3"), (2, "sr"), (1, "x1"), (0, "x0")):
    c.group(f"latch of d{bit}", "open during the pulse; minimum clocked feedback holds it through power-down")
    node = f"q{bit}"
    c.tg(src, node, "p", "pb", 1.0, 1.5)
    c.inv(f"d{bit}", node, 0.5, 1.0)
    # clocked feedback, on while p is low
    c.mos("pmos", f"fp{bit}", f"d{bit}", "vddd", 0.3)
    c.mos("pmos", node, "p", f"fp{bit}", 0.3)
    c.mos("nmos", node, "pb", f"fn{bit}", 0.3)
    c.mos("nmos", f"fn{bit}", f"d{bit}", "vss", 0.3)
    c.cap(node, 0.5)

c.write(sys.argv[1])
print("enc", c.count, sum(c.count.values()))
