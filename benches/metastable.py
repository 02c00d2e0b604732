import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import converter as bench  # noqa: E402
from adc.metastable import PLATES, flip_bracket, midrail_plates, within_one  # noqa: E402

# comparator index and the DC inputs, in LSB from zero, between which its decision flips: cs at
# zero, c0 at VDD/8 (codes 39 and 40) and fs at the middle of the first coarse segment (codes 35 and 36)
TARGETS = {"cs": (0, (-3.0, 3.0)), "c0": (1, (3.0, 13.0)), "fs": (4, (1.0, 7.0))}
COMPARATOR, BRACKET_LSB = TARGETS[sys.argv[1] if len(sys.argv) > 1 else "c0"]
LEVELS = 8
ROUNDS = 5
PERIODS = 4
MID_CODE = 16

# read after the fine flash has decided and before the strobes fall
READ = 9.8e-9

# A bisection to microvolts needs a tighter tolerance than the converter benches. At reltol 1e-3 the
# decisions of c0 at ss_cold were not monotonic over levels 0.07 mV apart.
TRAN_OPTIONS = ".option reltol=1e-4 rshunt=1e12 klu"


def measures(periods):
    found = bench.code_measures(1, periods - 2)
    for index in range(1, periods - 1):
        when = bench.period_start(index) + READ
        found += [(f"dp_{index}", f"find v(dec{COMPARATOR}) at={when:.4e}"),
                  (f"dn_{index}", f"find v(xadc.dn{COMPARATOR}) at={when:.4e}")]
        found += [(f"{plate}_{index}", f"find v(xadc.xdac.{plate}) at={when:.4e}") for plate in PLATES]
    return found


def start(corner, tag, level):
    wanted = measures(PERIODS)
    saves = [f"dn{COMPARATOR}"] + [f"xdac.{plate}" for plate in PLATES]
    text = bench.deck(corner, bench.dc_input(corner, level), PERIODS, bench.trim_pins(corner, [MID_CODE] * 8),
                      measures=wanted, saves=saves)
    return bench.Run(corner, tag, text, wanted)


def decision(corner, values, index):
    return int(values[f"dp_{index}"] > corner.vddd / 2)


def main():
    bench.TRAN_OPTIONS = TRAN_OPTIONS
    corner = bench.Corner()
    low, high = BRACKET_LSB

    # BISECTION ON THE DC INPUT
    for round_index in range(ROUNDS):
        levels = list(np.linspace(low, high, LEVELS))
        runs = [start(corner, f"round{round_index}_{k}", level) for k, level in enumerate(levels)]
        decisions = [decision(corner, run.values(), 1) for run in runs]
        low, high = flip_bracket(levels, decisions)
        print(f"bracket_{round_index}_lsb = {low:.6f} {high:.6f}")
    trip = 0.5 * (low + high)

    # AT THE TRIP POINT AND HALF AN LSB EITHER SIDE
    cases = {"below": trip - 0.5, "trip": trip, "above": trip + 0.5}
    runs = {name: start(corner, name, level) for name, level in cases.items()}
    values = {name: run.values() for name, run in runs.items()}
    codes = {}
    for name in cases:
        codes[name] = []
        for index in range(1, PERIODS - 1):
            bits = [values[name][f"d{bit}_{index}"] for bit in range(6)]
            codes[name].append(sum(int(level > corner.vddd / 2) << bit for bit, level in enumerate(bits)))

    failures = 0
    print(f"trip_lsb = {trip:.6f}")
    print(f"trip_resolution_uv = {(high - low) * corner.lsb * 1e6:.1f}")
    for index in range(1, PERIODS - 1):
        at_trip = values["trip"]
        rails = (at_trip[f"dp_{index}"], at_trip[f"dn_{index}"])
        plates = {plate: at_trip[f"{plate}_{index}"] for plate in PLATES}
        middle = midrail_plates(plates, corner.vdd)
        code = codes["trip"][index - 1]
        below, above = codes["below"][index - 1], codes["above"][index - 1]
        near = within_one(code, below, above)
        failures += (not near) + len(middle)
        print(f"period_{index}_codes = {below} {code} {above}")
        print(f"period_{index}_rails_v = {rails[0]:.3f} {rails[1]:.3f}")
        print(f"period_{index}_midrail_plates = {len(middle)} {' '.join(middle)}")
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (bench.SimulationError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
