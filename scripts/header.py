"""Print the kit's model lines of one corner, for decks run outside signoff."""
import os
import sys

CORNERS = {
    "tt": ("tt", "typ", 1.2, 27),
    "ss_cold": ("ss", "wcs", 1.08, 0),
    "ff_hot": ("ff", "bcs", 1.32, 85),
    "ss_hot": ("ss", "wcs", 1.08, 85),
    "ff_hot_low": ("ff", "bcs", 1.08, 85),
}

name = sys.argv[1]
process, passive, vdd, temp = CORNERS[name]
models = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/models")
print(f"* models at {name}")
print(f".lib {models}/cornerMOSlv.lib mos_{process}")
print(f".lib {models}/cornerMOShv.lib mos_{process}")
print(f".lib {models}/cornerRES.lib res_{passive}")
print(f".lib {models}/cornerCAP.lib cap_{passive}")
print(f".lib {models}/cornerHBT.lib hbt_{passive}")
print(f".lib {models}/cornerDIO.lib dio_{process}")
print(f".temp {temp}")
print(f".param vdd={vdd} vddd={vdd}")
print(".option gmin=1e-15 method=gear reltol=1e-4")
