"""Write xschem leaf cells of static CMOS gates from a compact gate list."""
import os
import sys

HEADER = """v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
"""

NMOS = "sg13g2_pr/sg13_lv_nmos.sym"
PMOS = "sg13g2_pr/sg13_lv_pmos.sym"
CPARA = "sg13g2_pr/cap_cpara.sym"


def fmt(w):
    s = f"{w:.3f}".rstrip("0").rstrip(".")
    return s + "u"


class Cell:
    def __init__(self, vdd="vddd", vss="vss"):
        self.vdd, self.vss = vdd, vss
        self.groups = []          # (title, note, [devices], [caps])
        self.pins = []            # (kind, name)
        self.sections = []        # index of first group of each section
        self.count = {"nmos": 0, "pmos": 0}
        self.node = 0

    def pin(self, kind, names):
        for n in names.split():
            self.pins.append((kind, n))

    def section(self, title):
        self.sections.append((len(self.groups), title))

    def group(self, title, note=""):
        self.groups.append([title, note, [], []])

    def mos(self, kind, d, g, s, w, l=0.13, ng=None):
        if ng is None:
            ng = max(1, int(round(w / 2.0))) if w > 2.5 else 1
        self.count[kind] += 1
        self.groups[-1][2].append((kind, d, g, s, w, l, ng))

    def cap(self, net, c):
        self.groups[-1][3].append((net, c))

    def fresh(self, base):
        self.node += 1
        return f"{base}_{self.node}"

    # networks: a leaf is an input net name; ("s", a, b, ...) series; ("p", a, b, ...) parallel
    def _net(self, kind, expr, top, bottom, w, l):
        if isinstance(expr, str):
            name, k = self.leaf(expr)
            if ":" in name:
                name, kn = name.split(":")
                self.mos("nmos", top, name, bottom, w * float(kn), l)
            else:
                self.mos("nmos", top, name, bottom, w, l)
            return
        op, items = expr[0], expr[1:]
        if op == "p":
            for it in items:
                self._net(kind, it, top, bottom, w, l)
        else:
            nodes = [top] + [self.fresh(top if kind == "nmos" else bottom) for _ in items[:-1]] + [bottom]
            for i, it in enumerate(items):
                self._net(kind, it, nodes[i], nodes[i + 1], w, l)

    @staticmethod
    def leaf(expr):
        # "net*k" scales the pull-up device of one leaf
        # "net:k" scales the pull-down device of one leaf
        name, k = expr, 1.0
        if "*" in expr:
            name, k = expr.split("*")
            k = float(k)
        return name, k

    @staticmethod
    def dual(expr):
        if isinstance(expr, str):
            return expr
        return ("p" if expr[0] == "s" else "s",) + tuple(Cell.dual(e) for e in expr[1:])

    def gate(self, out, pulldown, wn, wp, l=0.13):
        """Inverting static gate; the pull-up is the dual of the pull-down."""
        # n side: from out down to vss; p side: from vdd down to out
        self._net("nmos", pulldown, out, self.vss, wn, l)
        self._netp(self.dual(pulldown), out, wp, l)

    def _netp(self, expr, out, w, l):
        # build from vdd (top) to out (bottom); PMOS source toward vdd
        self._pnet(expr, self.vdd, out, w, l)

    def _pnet(self, expr, top, bottom, w, l):
        if isinstance(expr, str):
            name, k = self.leaf(expr)
            self.mos("pmos", bottom, name.split(":")[0], top, w * k, l)
            return
        op, items = expr[0], expr[1:]
        if op == "p":
            for it in items:
                self._pnet(it, top, bottom, w, l)
        else:
            nodes = [top] + [self.fresh(bottom + "_p") for _ in items[:-1]] + [bottom]
            for i, it in enumerate(items):
                self._pnet(it, nodes[i], nodes[i + 1], w, l)

    def inv(self, out, a, wn, wp, l=0.13):
        self.gate(out, a, wn, wp, l)

    def tg(self, a, b, en, enb, wn, wp):
        self.mos("nmos", a, en, b, wn)
        self.mos("pmos", b, enb, a, wp)

    # ------------------------------------------------------------------ output
    def write(self, path):
        lines = [HEADER.rstrip("\n")]
        pid = [0]

        def lab(x, y, net, flip):
            pid[0] += 1
            lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{pid[0]} lab={net}}}")

        # ports
        y = -60
        for kind, name in self.pins:
            pid[0] += 1
            sym = {"in": "ipin.sym", "out": "opin.sym", "io": "iopin.sym"}[kind]
            lines.append(f"C {{{sym}}} -300 {y} 0 0 {{name=p{pid[0]} lab={name}}}")
            y += 30

        # devices, one group per row, sections stacked
        names = {"nmos": 0, "pmos": 0}
        ycur = 0
        sec = dict(self.sections)
        for gi, (title, note, devs, caps) in enumerate(self.groups):
            if gi in sec:
                ycur += 140
                lines.append(f"T {{{sec[gi]}}} 0 {ycur - 60} 0 0 0.5 0.5 {{}}")
            ycur += 220
            lines.append(f"T {{{title}}} 0 {ycur - 150} 0 0 0.3 0.3 {{}}")
            if note:
                lines.append(f"T {{{note}}} 0 {ycur - 125} 0 0 0.2 0.2 {{}}")
            x = 60
            for kind, d, g, s, w, l, ng in devs:
                names[kind] += 1
                ref = ("MN" if kind == "nmos" else "MP") + str(names[kind])
                sym = NMOS if kind == "nmos" else PMOS
                lines.append(
                    f"C {{{sym}}} {x} {ycur} 0 0 {{name={ref} l={fmt(l)} w={fmt(w)} ng={ng} m=1 "
                    f"model=sg13_lv_{kind} spiceprefix=X}}")
                body = self.vss if kind == "nmos" else self.vdd
                if kind == "nmos":
                    lab(x + 20, ycur - 30, d, 1)
                    lab(x + 20, ycur + 30, s, 1)
                else:
                    lab(x + 20, ycur - 30, s, 1)
                    lab(x + 20, ycur + 30, d, 1)
                lab(x - 20, ycur, g, 0)
                lab(x + 20, ycur, body, 1)
                x += 260
            for net, c in caps:
                names["cap"] = names.get("cap", 0) + 1
                lines.append(f"C {{{CPARA}}} {x} {ycur} 0 0 {{name=C{names['cap']} model=cparasitic C={c}f spiceprefix=X}}")
                lab(x, ycur - 30, net, 0)
                lab(x, ycur + 30, self.vss, 0)
                x += 120
        script = os.path.basename(sys.argv[0])
        lines.append(f"T {{Drawn by scripts/draw/{script} from its gate list. Change the script, not this file.}} 0 -640 0 0 0.3 0.3 {{}}")
        with open(path, "w") as f:
            f.write("\n".join(lines) + "\n")
