import os
import sys

sys.path.insert(0, os.getcwd())
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import converter as bench  # noqa: E402

# GAIN LOSS AT EACH NODE
# Planned values, used only to scale the quarter-LSB settling band at each node.
GAIN = {"top": 0.84, "cf": 0.75, "ff": 0.68}

# INTERVALS
# name: DC input in LSB from zero, deciding comparator, its bench strobe, the node that must settle
# and the strobe that reads it. Each input puts half an LSB at the deciding comparator: the coarse
# sign at zero, c2 at 3 VDD/8 (the largest residue move, 12 LSB), the fine sign at the middle of
# the first segment and f1 at the middle of its half.
INTERVALS = [
    ("hold", 0.5, None, "clk_s", "top", "clk_cs"),
    ("coarse_sign", 0.5, 0, "clk_cs", "cf", "clk_cf"),
    ("coarse_flash", 24.5, 3, "clk_cf", "cf", "clk_fs"),
    ("fine_sign", 4.5, 4, "clk_fs", "ff", "clk_ff"),
]
NODES = {"top": ("top_n", "top_p"), "cf": ("cf_p", "cf_n"), "ff": ("ff_p", "ff_n")}
# sequencer outputs that a decision of each interval moves: the folds and the DAC group gates
MOVED = {"coarse_sign": ["fcs", "fcx"],
         "coarse_flash": [f"hb{side}_{group}" for side in "pn" for group in ("u4", "u2", "d4", "d2")],
         "fine_sign": ["ffs", "ffx"]}
FINE_INPUT_LSB = 6.5
PERIODS = 3
READ_PERIOD = 1


def bench_edge(name):
    start = bench.period_start(READ_PERIOD)
    if name == "clk_s":
        return start + bench.TRACK + bench.EDGE / 2
    return start + bench.STROBES[name] + bench.EDGE / 2


def rail_measures(corner, k, strobe):
    start = bench.period_start(READ_PERIOD)
    window = f"from={start + bench.STROBES[strobe]:.4e} to={start + bench.STROBE_FALL:.4e}"
    half = corner.vddd / 2
    return [(f"rise_p{k}", f"when v(dec{k})={half} rise=1 {window}"),
            (f"rise_n{k}", f"when v(xadc.dn{k})={half} rise=1 {window}")]


def interval_measures(corner, node, strobe_to):
    start = bench.period_start(READ_PERIOD)
    half = corner.vddd / 2
    target = bench_edge(strobe_to)
    return [("final", f"find d_{node} at={target - bench.EDGE / 2:.4e}"),
            ("strobe_to", f"when v(xadc.{bench.strobe_net(strobe_to)})={half} rise=1 from={start:.4e}")]


def settle_time(corner, run, node, final, strobe_from, strobe_to):
    """Last time before the next strobe that the node lies outside a quarter LSB of its value there."""
    band = 0.25 * corner.lsb * GAIN[node]
    start = bench_edge(strobe_from)
    stop = bench_edge(strobe_to) - bench.EDGE / 2
    times = []
    for index, level in enumerate((final - band, final + band)):
        value = run.measure(f"last{index}", f"when d_{node}={level:.6e} cross=LAST "
                                            f"from={start:.4e} to={stop:.4e}")
        if value is not None:
            times.append(value)
    return max(times) if times else start


class Deck:
    """One short converter deck at a DC input, kept open in ngspice's pipe mode for extra measures."""

    def __init__(self, corner, tag, level, codes, measures):
        nets = [bench.strobe_net(clock) for clock in bench.STROBES] + ["xenc.p", "xenc.q6"]
        nets += [f"dn{k}" for k in range(8)] + [net for moved in MOVED.values() for net in moved]
        text = bench.deck(corner, bench.dc_input(corner, level), PERIODS, bench.trim_pins(corner, codes),
                          control=False, saves=nets)
        folder = bench.run_folder(corner, tag, text)
        self.spice = bench.Spice(folder, os.path.join(folder, "bench.log"))
        self.spice("source bench.sp")
        self.spice(f"tran {bench.STEP:.3e} {bench.period_start(PERIODS):.4e}")
        self.spice("\n".join(f"let d_{node} = v(xadc.{plus}) - v(xadc.{minus})" for node, (plus, minus) in NODES.items()))
        self.values = {}
        for name, expression in measures:
            value = self.measure(name, expression)
            if value is not None:
                self.values[name] = value

    def measure(self, name, expression):
        """The value of one measure, or None where it found no crossing (the losing rail, say)."""
        try:
            text = self.spice(f"meas tran {name} {expression}")
        except bench.BenchError as error:
            if str(error).startswith(f"ngspice failed during meas tran {name} "):
                return None
            raise
        for line in text.splitlines():
            parts = line.split()
            if len(parts) >= 3 and parts[0] == name and parts[1] == "=":
                return float(parts[2])
        return None

    def close(self):
        self.spice.close()


def decision_time(values, k, strobe):
    times = [values[name] for name in (f"rise_p{k}", f"rise_n{k}") if name in values]
    if len(times) != 1:
        raise bench.SimulationError(f"comparator {k} gave {len(times)} rising rails")
    return times[0] - bench_edge(strobe)


def main():
    corner = bench.Corner()
    codes = [int(code) for code in os.environ["TRIM_CODES"].split(",")] if "TRIM_CODES" in os.environ \
        else bench.search(corner)
    print(f"trim_codes = {' '.join(str(code) for code in codes)}")

    for name, level, k, strobe_from, node, strobe_to in INTERVALS:
        measures = interval_measures(corner, node, strobe_to)
        if k is not None:
            measures += rail_measures(corner, k, strobe_from)
        deck = Deck(corner, name, level, codes, measures)
        try:
            values = deck.values
            settled = settle_time(corner, deck, node, values["final"], strobe_from, strobe_to)
            if k is not None:
                decided = decision_time(values, k, strobe_from)
                decided_at = bench_edge(strobe_from) + decided
                for net in MOVED[name]:
                    value = deck.measure(f"moved_{net}", f"when v(xadc.{net})={corner.vddd / 2} cross=1 "
                                                         f"from={decided_at:.4e}")
                    if value is not None:
                        values[f"moved_{net}"] = value
        finally:
            deck.close()
        print(f"{name}_input_lsb = {level}")
        if k is not None:
            moved = [values[f"moved_{net}"] for net in MOVED[name] if f"moved_{net}" in values]
            if not moved:
                raise bench.SimulationError(f"{name}: no sequencer output moved after the decision")
            print(f"{name}_decision_ns = {decided * 1e9:.3f}")
            print(f"{name}_sequencer_ns = {(min(moved) - decided_at) * 1e9:.3f}")
        print(f"{name}_settled_ns = {(settled - bench.period_start(READ_PERIOD)) * 1e9:.3f}")
        print(f"{name}_strobe_held_ns = {(values['strobe_to'] - bench_edge(strobe_to)) * 1e9:.3f}")
        print(f"{name}_slack_ns = {(values['strobe_to'] - settled) * 1e9:.3f}")

    # FINE FLASH TO THE OUTPUT REGISTER
    # The register pulse must close after the decision of a small input has arrived and before the
    # rails of the earlier comparators reset.
    start = bench.period_start(READ_PERIOD)
    half = corner.vddd / 2
    measures = rail_measures(corner, 6, "clk_ff")
    after = start + bench.STROBE_FALL
    measures += [("latch_closes", f"when v(xadc.xenc.p)={half} fall=1 from={start + bench.PERIOD:.4e}"),
                 ("rail_resets", f"when v(xadc.dn0)={half} fall=1 from={after:.4e}"),
                 ("rail_resets_p", f"when v(dec0)={half} fall=1 from={after:.4e}")]
    deck = Deck(corner, "fine_flash", FINE_INPUT_LSB, codes, measures)
    deck.close()
    values = deck.values
    decided = decision_time(values, 6, "clk_ff")
    resets = [values[name] for name in ("rail_resets", "rail_resets_p") if name in values]
    if "latch_closes" not in values or len(resets) != 1:
        raise bench.SimulationError("fine_flash: no register pulse or no rail reset of the coarse sign")
    print(f"fine_flash_input_lsb = {FINE_INPUT_LSB}")
    print(f"fine_flash_decision_ns = {decided * 1e9:.3f}")
    print(f"register_closes_ns = {(values['latch_closes'] - start) * 1e9:.3f}")
    print(f"register_setup_slack_ns = {(values['latch_closes'] - bench_edge('clk_ff') - decided) * 1e9:.3f}")
    print(f"register_hold_slack_ns = {(resets[0] - values['latch_closes']) * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (bench.SimulationError, bench.BenchError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
