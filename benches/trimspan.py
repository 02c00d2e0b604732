#!/usr/bin/env python3
import os
import re
import resource
import sys
from pathlib import Path

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))
from adc import trim  # noqa: E402
from trim import BenchError, Spice, blend  # noqa: E402  (benches/trim.py)

NAMES = ("cs", "c0", "c1", "c2", "fs", "f0", "f1", "f2")
GROUPS = {"top": ("cs",), "cf": ("c0", "c1", "c2", "fs"), "ff": ("f0", "f1", "f2")}

# Input common mode of each group as a fraction of VDD, that of the reference tap its comparators use
COMMON_MODE = {"top": 0.776, "cf": 0.800, "ff": 0.818}
POSITIVE = {"top": "top_n", "cf": "cf_p", "ff": "ff_p"}
NEGATIVE = {"top": "top_p", "cf": "cf_n", "ff": "ff_n"}

# Trim gates on the ends of the trim ladder
TAPS = {"low": "t0", "high": "t31"}

# CYCLE TIMING (ns), as in the trim bench
PERIOD = 12.0
RISE = 0.2
HIGH = 3.0
READ = 3.1
CHANGE = 3.2
EDGE = 0.05
STEP_MAX = 1.0

# Strobes before the search starts, so that the hold capacitors and ladder taps have settled
SETTLE = 4
SPAN = 0.2
RESOLUTION = 0.25e-3
NUDGE = 0.02e-3
CYCLES_MAX = 80


# SEARCH OF ONE INPUT GROUP
class Group:
    """Bisection of every comparator on one input pair, each strobe probing the widest bracket left."""

    def __init__(self, names):
        self.names = names
        self.low = {name: -SPAN for name in names}
        self.high = {name: SPAN for name in names}
        self.checked = {name: [False, False] for name in names}
        self.x = -SPAN
        self.retries = 0

    @property
    def done(self):
        return all(all(self.checked[name]) and self.high[name] - self.low[name] <= RESOLUTION * 1.0001
                   for name in self.names)

    def probe(self):
        return self.x

    def record(self, decisions):
        """Take the decisions at the last probe: +1 above the trip point, -1 below, 0 unresolved."""
        if 0 in decisions.values():
            self.retries += 1
            if self.retries > 3:
                raise BenchError(f"no decision near {self.x * 1e3:.3f} mV")
            self.x += NUDGE
            return
        self.retries = 0

        # both ends of the span first, each of which must decide its own way
        if self.x <= -SPAN or self.x >= SPAN:
            side = 1 if self.x > 0 else -1
            wrong = [name for name, decision in decisions.items() if decision != side]
            if wrong:
                raise BenchError(f"{', '.join(wrong)} trip outside plus or minus {SPAN * 1e3:.0f} mV")
            for name in self.names:
                self.checked[name][0 if side < 0 else 1] = True
            if side < 0:
                self.x = SPAN
                return
        else:
            for name, decision in decisions.items():
                if decision > 0 and self.x < self.high[name]:
                    self.high[name] = self.x
                elif decision < 0 and self.x > self.low[name]:
                    self.low[name] = self.x
        widest = max(self.names, key=lambda name: self.high[name] - self.low[name])
        self.x = (self.low[widest] + self.high[widest]) / 2

    def trips(self):
        return {name: (self.low[name] + self.high[name]) / 2 for name in self.names}


# DECK
def deck(tap, vdd, header, netlist):
    taps = " ".join(f"t{i}" for i in range(32))
    lines = [f"* trim span of the extracted array, trim gates on {tap}", f".include {header}",
             f".include {netlist}", f".include {ROOT / 'build' / 'netlist' / 'trim_ladder.spice'}",
             f".include {ROOT / 'build' / 'netlist' / 'tref_div.spice'}",
             f"Vdd vdd 0 {vdd}", "Vpd pd 0 0",
             f"xladder vdd 0 pd {taps} rt rc rch rcl rf rfh rfl trim_ladder"]

    # STROBES AND CHANGE PHASE
    lines.append(f"Vclock clock 0 pulse(0 {vdd} {RISE}n {EDGE}n {EDGE}n {HIGH - EDGE}n {PERIOD}n)")
    for strobe in ("sk_cs", "sk_cf", "sk_fs", "sk_ff"):
        lines.append(f"R{strobe} clock {strobe} 50")
    lines.append(f"Vphase phase 0 pulse(0 1 {CHANGE}n {EDGE}n {EDGE}n {PERIOD - EDGE}n {2 * PERIOD}n)")
    # An edge at the read time gives the stop a time point inside the read window
    lines.append(f"Vread read 0 pulse(0 1 {READ}n {EDGE}n {EDGE}n {EDGE}n {PERIOD}n)")
    lines.append("Rread read 0 1meg")

    # INPUTS THROUGH 50 OHM
    for group, fraction in COMMON_MODE.items():
        middle = fraction * vdd
        lines += blend(f"{group}_pos", f"{group}_pos_src", middle)
        lines += blend(f"{group}_neg", f"{group}_neg_src", middle)
        lines += [f"R{group}_pos {group}_pos_src {POSITIVE[group]} 50", f"R{group}_neg {group}_neg_src {NEGATIVE[group]} 50"]

    # ARRAY, BOTH REFERENCE GATES OF EVERY COMPARATOR ON ONE TAP, EVERY TRIM GATE ON ONE END OF THE LADDER
    lines.append("xarray top_p top_n cf_p cf_n ff_p ff_n rt rc rc rc rf rf rf tref " + " ".join([tap] * 8)
                 + " sk_cs sk_cf sk_fs sk_ff " + " ".join(f"dp{k}" for k in range(8)) + " "
                 + " ".join(f"dn{k}" for k in range(8)) + " vdd 0 cmp_array")
    lines.append("xtref t16 t15 tref 0 tref_div")
    return "\n".join(lines + [".end"]) + "\n"


def read(spice, names):
    text = spice("let last = length(time) - 1\nprint time[last] " + " ".join(f"v({name})[last]" for name in names))
    values = [float(value) for value in re.findall(r"(?m)^[\w().\[\]]+ = (\S+)$", text)]
    if len(values) != 1 + len(names):
        raise BenchError(f"unreadable values of {' '.join(names)}")
    return values[0] * 1e9, values[1:]


# ONE SETTING OF THE TRIM GATES
def run(setting, folder, vdd, header, netlist):
    groups = {group: Group(names) for group, names in GROUPS.items()}
    path = folder / f"span_{setting}.sp"
    path.write_text(deck(TAPS[setting], vdd, header, netlist))
    outputs = [f"{rail}{k}" for k in range(8) for rail in ("dp", "dn")]
    spice = Spice(folder, path.with_suffix(".log"))
    try:
        spice(f"source {path.name}")
        spice("save " + " ".join(f"v({name})" for name in outputs))
        spice(f"stop when time > {READ}n")
        spice(f"tran 10p {CYCLES_MAX * PERIOD}n 0 {STEP_MAX}n")
        for cycle in range(CYCLES_MAX):
            start = cycle * PERIOD
            now, values = read(spice, outputs)
            if not start + READ <= now <= start + CHANGE + 1e-3:
                raise BenchError(f"stopped at {now:.3f} ns, outside the read window of cycle {cycle}")
            if cycle >= SETTLE:
                for group in groups.values():
                    if group.done:
                        continue
                    decisions = {}
                    for name in group.names:
                        k = NAMES.index(name)
                        up, down = values[2 * k] > vdd / 2, values[2 * k + 1] > vdd / 2
                        decisions[name] = 1 if up and not down else -1 if down and not up else 0
                    group.record(decisions)
                if all(group.done for group in groups.values()):
                    found = {}
                    for group in groups.values():
                        found |= group.trips()
                    return found, cycle + 1

            # the next values go to the side that the phase moves to at the change
            side = "a" if cycle % 2 else "b"
            commands = []
            for name, group in groups.items():
                x = group.probe() if cycle + 1 >= SETTLE else 0.0
                middle = COMMON_MODE[name] * vdd
                commands.append(f"alter v{name}_pos_{side} dc = {middle + x / 2:.9f}")
                commands.append(f"alter v{name}_neg_{side} dc = {middle - x / 2:.9f}")
            commands += ["delete all", f"stop when time > {start + PERIOD + READ}n", "resume"]
            spice("\n".join(commands))
    finally:
        spice.close()
    raise BenchError(f"the {setting} search did not finish in {CYCLES_MAX} cycles")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if "SPICE_USERINIT_DIR" not in os.environ and not (folder / ".spiceinit").exists():
        kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
        (folder / ".spiceinit").write_text(kit.read_text() + "\nset num_threads=1\n")
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    vdd = float(os.environ["SIGNOFF_VDD"])

    table = {name: [None, None] for name in NAMES}
    for column, setting in enumerate(("low", "high")):
        found, cycles = run(setting, folder, vdd, header, netlist)
        print(f"cycles_{setting} = {cycles}")
        for name, value in found.items():
            table[name][column] = value * 1e3
    rows = [table[name] for name in NAMES]
    for name, (low, high) in zip(NAMES, rows):
        print(f"low_mv_{name} = {low:.4g}")
        print(f"high_mv_{name} = {high:.4g}")
    print(f"low_mv = {trim.low_mv(rows, codes=2):.4g}")
    print(f"high_mv = {trim.high_mv(rows, codes=2):.4g}")
    print(f"coverage_mv = {trim.coverage_mv(rows, codes=2):.4g}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, trim.TableError, OSError, KeyError) as error:
        print(f"trim span bench failed: {error}", file=sys.stderr)
        sys.exit(1)
