"""Write the front-end leaf cells as xschem schematics from device tables."""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]

PINS = {
    "nmos": [("d", 20, -30), ("g", -20, 0), ("s", 20, 30), ("b", 20, 0)],
    "pmos": [("s", 20, -30), ("g", -20, 0), ("d", 20, 30), ("b", 20, 0)],
    "cmim": [("c0", 0, -30), ("c1", 0, 30)],
    "cpara": [("c0", 0, -30), ("c1", 0, 30)],
    "rppd": [("p", 0, -30), ("m", 0, 30)],
}
SYMBOL = {
    "nmos": "sg13g2_pr/sg13_lv_nmos.sym",
    "pmos": "sg13g2_pr/sg13_lv_pmos.sym",
    "cmim": "sg13g2_pr/cap_cmim.sym",
    "cpara": "sg13g2_pr/cap_cpara.sym",
    "rppd": "sg13g2_pr/rppd.sym",
}


def attributes(kind, name, size):
    if kind in ("nmos", "pmos"):
        w, l, ng = size
        return f"name={name} l={l} w={w} ng={ng} m=1 model=sg13_lv_{kind} spiceprefix=X"
    if kind == "cmim":
        w, l = size
        return f"name={name} model=cap_cmim w={w} l={l} m=1 spiceprefix=X"
    if kind == "cpara":
        return f"name={name} model=cparasitic C={size} spiceprefix=X"
    if kind == "rppd":
        w, l, body = size
        return f"name={name} w={w} l={l} model=rppd body={body} spiceprefix=X b=0 m=1"
    raise ValueError(kind)


def schematic(ports, devices, per_row=4, pitch=(420, 220)):
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    label = 0
    y = -400
    for direction, net in ports:
        label += 1
        lines.append(f"C {{{direction}.sym}} 40 {y} 0 0 {{name=p{label} lab={net}}}")
        y += 30
    for index, (kind, name, size, nets, note) in enumerate(devices):
        x = 200 + pitch[0] * (index % per_row)
        y = -100 + pitch[1] * (index // per_row)
        lines.append(f"C {{{SYMBOL[kind]}}} {x} {y} 0 0 {{{attributes(kind, name, size)}}}")
        for (pin, dx, dy), net in zip(PINS[kind], nets):
            label += 1
            flip = 1 if dx > 0 else 0
            lines.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 {flip} {{name=p{label} lab={net}}}")
        if note:
            lines.append(f"T {{{note}}} {x + 30} {y - 80} 0 0 0.2 0.2 {{}}")
    return "\n".join(lines) + "\n"


def write(cell, ports, devices, **layout):
    path = ROOT / "cells" / f"{cell}.sch"
    note = "T {Drawn by scripts/draw/frontend.py from its device table. Change the script, not this file.} 0 -640 0 0 0.3 0.3 {}\n"
    path.write_text(schematic(ports, devices, **layout) + note)
    print(f"wrote {path}")


# BOTTOM-PLATE DRIVER
def dac_driver():
    ports = [("iopin", "out"), ("iopin", "bus"), ("ipin", "smp"), ("ipin", "smpb"), ("ipin", "hib"),
             ("iopin", "vdd"), ("iopin", "vlo"), ("iopin", "vss")]
    devices = [
        ("nmos", "M1", ("12u", "0.13u", 6), ("bus", "smp", "out", "vss"), "12 um pair for mid-rail tracking at ss_hot"),
        ("pmos", "M2", ("12u", "0.13u", 6), ("out", "smpb", "bus", "vdd"), ""),
        ("pmos", "M3", ("6u", "0.13u", 2), ("vdd", "hib", "up", "vdd"), "stack of two, 1 kohm up at ss_cold"),
        ("pmos", "M4", ("6u", "0.13u", 2), ("up", "smp", "out", "vdd"), ""),
        ("nmos", "M5", ("2u", "0.13u", 1), ("out", "smpb", "down", "vss"), "stack of two, 1 kohm down, also to vcal"),
        ("nmos", "M6", ("2u", "0.13u", 1), ("down", "hib", "vlo", "vss"), ""),
    ]
    write("dac_driver", ports, devices)


# CAPACITIVE DAC, ONE SIDE
GROUPS = [("u8", 8), ("u4", 4), ("u2", 2), ("u1", 1), ("d8", 8), ("d4", 4), ("d2", 2), ("d1", 1),
          ("c1", 1), ("r16", 16), ("r17", 17)]
UNIT = ("1.99u", "1.99u")


def cdac():
    ports = [("iopin", "top")] + [("iopin", f"b{group}") for group, _ in GROUPS]
    devices = []
    count = 0
    for group, units in GROUPS:
        for unit in range(units):
            count += 1
            note = "6.25 fF unit, MIM top plate on top" if count == 1 else ""
            devices.append(("cmim", f"C{count}", UNIT, ("top", f"b{group}"), note))
    devices.append(("cpara", "C65", "6f", ("top", "0"), "top-plate routing over the array"))
    write("cdac", ports, devices, per_row=8, pitch=(160, 160))


# FINE REFERENCE LADDER
def fine_ladder():
    ports = [("iopin", "vdd"), ("iopin", "vss"), ("ipin", "enb"), ("opin", "vcal")]
    taps = ["head", "t7", "t6", "t5", "t4", "t3", "t2", "vcal", "vss"]
    devices = [("pmos", "M1", ("8u", "0.13u", 4), ("vdd", "enb", "head", "vdd"), "about 5 % of the string, sets vcal a little under VDD/8")]
    for index in range(8):
        note = "550 ohm segments, 260 uA at tt in calibration only" if index == 0 else ""
        devices.append(("rppd", f"R{index + 1}", ("2u", "4u", "vss"), (taps[index], taps[index + 1]), note))
    devices.append(("cpara", "C1", "3f", ("vcal", "vss"), "route to the calibration driver"))
    write("fine_ladder", ports, devices)


if __name__ == "__main__":
    cells = sys.argv[1:] or ["dac_driver", "cdac", "fine_ladder"]
    for cell in cells:
        globals()[cell]()
