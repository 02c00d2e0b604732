"""Write xschem leaf schematics as text: unrotated devices with a lab_pin on every pin."""

PINS = {
    "nmos": (("d", 20, -30), ("g", -20, 0), ("s", 20, 30), ("b", 20, 0)),
    "pmos": (("s", 20, -30), ("g", -20, 0), ("d", 20, 30), ("b", 20, 0)),
    "cap": (("c0", 0, -30), ("c1", 0, 30)),
    "cpara": (("c0", 0, -30), ("c1", 0, 30)),
    "res": (("p", 0, -30), ("m", 0, 30)),
}
SYMBOL = {"nmos": "sg13g2_pr/sg13_lv_nmos.sym", "pmos": "sg13g2_pr/sg13_lv_pmos.sym",
          "cap": "sg13g2_pr/cap_cmim.sym", "cpara": "sg13g2_pr/cap_cpara.sym", "res": "sg13g2_pr/rppd.sym"}


class Sch:
    def __init__(self, columns=8, pitch_x=260, pitch_y=200):
        self.lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        self.pins = []
        self.body = []
        self.count = 0
        self.labels = 0
        self.columns = columns
        self.pitch = (pitch_x, pitch_y)

    def _place(self):
        col, row = self.count % self.columns, self.count // self.columns
        self.count += 1
        return 200 + col * self.pitch[0], -200 - row * self.pitch[1] - 300

    def _label(self, x, y, net, right):
        self.labels += 1
        self.body.append(f"C {{lab_pin.sym}} {x} {y} 0 {1 if right else 0} {{name=l{self.labels} lab={net}}}")

    def device(self, kind, attrs, nets, note=None):
        x, y = self._place()
        self.body.append(f"C {{{SYMBOL[kind]}}} {x} {y} 0 0 {{{attrs}}}")
        for pin, dx, dy in PINS[kind]:
            self._label(x + dx, y + dy, nets[pin], dx > 0 or (dx == 0 and False))
        if note:
            self.body.append(f"T {{{note}}} {x + 40} {y + 40} 0 0 0.2 0.2 {{}}")

    def mos(self, kind, name, d, g, s, b, w, l, ng=1, note=None):
        model = f"sg13_lv_{kind}"
        self.device(kind, f"name={name} l={l} w={w} ng={ng} m=1 model={model} spiceprefix=X",
                    {"d": d, "g": g, "s": s, "b": b}, note)

    def res(self, name, p, m, body, w, l, note=None, parallel=1):
        self.device("res", f"name={name} w={w} l={l} model=rppd body={body} spiceprefix=X b=0 m={parallel}",
                    {"p": p, "m": m}, note)

    def cap(self, name, top, bottom, w, l, note=None):
        self.device("cap", f"name={name} model=cap_cmim w={w} l={l} m=1 spiceprefix=X", {"c0": top, "c1": bottom}, note)

    def cpara(self, name, net, ground, value, note=None):
        self.device("cpara", f"name={name} model=cparasitic C={value} spiceprefix=X", {"c0": net, "c1": ground}, note)

    def pin(self, kind, net):
        y = -300 - 30 * len(self.pins)
        self.pins.append(f"C {{{kind}.sym}} -200 {y} 0 0 {{name=p{len(self.pins) + 1} lab={net}}}")

    def text(self, words, x, y):
        self.body.append(f"T {{{words}}} {x} {y} 0 0 0.3 0.3 {{}}")

    def write(self, path):
        with open(path, "w") as file:
            file.write("\n".join(self.lines + self.pins + self.body) + "\n")
