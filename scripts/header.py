"""Print the kit's model lines of one corner, for decks run outside signoff."""
import os
import sys

# name: (process, passives, vdd, temp)
CORNERS = {
    # sign-off corners
    "tt": ("tt", "typ", 1.2, 27),
    "ss_cold": ("ss", "wcs", 1.08, 0),
    "ff_hot": ("ff", "bcs", 1.32, 85),

    # CROSSINGS
    "ss_hot": ("ss", "wcs", 1.08, 85),
    "ff_hot_low": ("ff", "bcs", 1.08, 85),
    # The passives are swapped against ss_cold and ff_hot at their own supply and temperature, so any
    # change from the sign-off corner is the passives' alone.
    "ss_cold_bcs": ("ss", "bcs", 1.08, 0),
    "ff_hot_wcs": ("ff", "wcs", 1.32, 85),
    # ss keeps the passives of its own sign-off corner at the high supply.
    "ss_cold_high": ("ss", "wcs", 1.32, 0),
}
CROSSINGS = ("ss_hot", "ff_hot_low", "ss_cold_bcs", "ff_hot_wcs", "ss_cold_high")


def lines(name):
    process, passive, vdd, temp = CORNERS[name]
    models = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/models")
    return [f"* models at {name}",
            f".lib {models}/cornerMOSlv.lib mos_{process}",
            f".lib {models}/cornerMOShv.lib mos_{process}",
            f".lib {models}/cornerRES.lib res_{passive}",
            f".lib {models}/cornerCAP.lib cap_{passive}",
            f".lib {models}/cornerHBT.lib hbt_{passive}",
            f".lib {models}/cornerDIO.lib dio_{process}",
            f".include {models}/sg13g2_bondpad.lib",
            ".option seed=1 method=gear reltol=1e-4",
            f".temp {temp}",
            f".param vdd={vdd}",
            f".param vddd={vdd}"]


if __name__ == "__main__":
    print("\n".join(lines(sys.argv[1])))
