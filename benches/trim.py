#!/usr/bin/env python3
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))
from adc import trim  # noqa: E402

NAMES = ("cs", "c0", "c1", "c2", "fs", "f0", "f1", "f2")
GROUP = {"cs": "top", "c0": "cf", "c1": "cf", "c2": "cf", "fs": "cf", "f0": "ff", "f1": "ff", "f2": "ff"}
STROBE = {"cs": "sk_cs", "c0": "sk_cf", "c1": "sk_cf", "c2": "sk_cf", "fs": "sk_fs", "f0": "sk_ff", "f1": "sk_ff", "f2": "sk_ff"}
# Comparators that share an input are searched one after another, in lanes. A lane simulates the whole array and
# ladder but only the tap selectors of its own comparators, because the 62 static pass devices of each selector
# cost as much simulation time as the rest of the array. The other comparators hold their trim gate on tap t16.
LANES = (("cs", "c0", "f0"), ("c1", "f1"), ("c2", "f2"), ("fs",))

# Input common mode of each group as a fraction of VDD, that of the reference tap its comparators use
COMMON_MODE = {"top": 0.776, "cf": 0.800, "ff": 0.818}

# The sign comparator takes top_n on its positive input
POSITIVE = {"top": "top_n", "cf": "cf_p", "ff": "ff_p"}
NEGATIVE = {"top": "top_p", "cf": "cf_n", "ff": "ff_n"}

# CYCLE TIMING (ns)
# New inputs and codes ramp in with the falling strobe edge, so a cycle has only the four breakpoints of its
# strobe. The strobe stays high for 3 ns because a probe close to the trip point can take 2 ns at ss_cold.
PERIOD = 12.0
RISE = 0.2
HIGH = 3.0
READ = 3.1
CHANGE = 3.2
EDGE = 0.05
STEP_MAX = 1.0

# A strobe is skipped until the difference of the two held load gates of every comparator under search
# moves less than this in a cycle (V), which takes two cycles after a code change. The whole ladder sags when a
# selector moves its hold capacitor to a new tap and recovers slowly, but that moves both gates alike. What is
# left after each decision is below 0.1 mV and shifts a trip point by less than 0.1 mV.
SETTLED = 0.12e-3

RESOLUTION = 0.25e-3
FIRST_GALLOP = 2e-3
DESIGN_STEP = 4e-3
SEARCH_LIMIT = 0.3
MIDDLE = 16
ORDER = list(range(MIDDLE, 32)) + list(range(MIDDLE - 1, -1, -1))

# A mismatch sample is judged only on how far trim reaches (trim_low_mismatch, trim_high_mismatch), so a sample
# run measures the two end codes alone. The shape of the curve (steps, reversals) is measured at the corners.
ENDS = [31, 0]


class BenchError(RuntimeError):
    pass


# SEARCH OF ONE COMPARATOR
class Search:
    """Trip point of each code in turn, from a guess that extends the codes already measured."""

    def __init__(self, codes=ORDER):
        self.codes = list(codes)
        self.trips = {}
        self.queue = list(codes)
        self.undecided = 0
        self.probes = 0
        self._start()

    @property
    def done(self):
        return not self.queue

    @property
    def code(self):
        return self.queue[0] if self.queue else self.codes[-1]

    def _guess(self, code):
        """First probe and gallop step: a line through the last few trip points on this side, or a wide start."""
        if not self.trips:
            return 0.37e-3, FIRST_GALLOP
        side = -1 if code < MIDDLE else 1
        known = [near for near in (code - side * n for n in range(1, 5)) if near in self.trips]
        if not known:
            # the other end of the curve is known: start from its mirror image
            return -next(iter(self.trips.values())), FIRST_GALLOP
        if len(known) < 2:
            return self.trips[known[0]] + side * DESIGN_STEP, 2 * RESOLUTION
        slope, intercept = np.polyfit(known, [self.trips[near] for near in known], 1)
        return slope * code + intercept, RESOLUTION

    def _start(self):
        if self.done:
            return
        self.x, self.gallop = self._guess(self.code)
        self.low = self.high = None
        self.moves = 0

    def probe(self):
        return self.x

    def record(self, decision):
        """Take the decision at the last probe: +1 above the trip point, -1 below, 0 unresolved."""
        self.probes += 1
        if decision == 0:
            self.undecided += 1
            if self.undecided > 3:
                raise BenchError(f"no decision at code {self.code} near {self.x * 1e3:.3f} mV")
            self.x += 0.01e-3
            return
        self.undecided = 0
        if decision > 0:
            self.high = self.x
        else:
            self.low = self.x
        if self.low is not None and self.high is not None:
            if self.high - self.low <= RESOLUTION * 1.0001:
                self.trips[self.code] = (self.low + self.high) / 2
                self.queue.pop(0)
                self._start()
            else:
                self.x = (self.low + self.high) / 2
            return

        # gallop away from the decision in steps of 1, 1, 2, 4 ... times the first
        self.moves += 1
        self.x -= decision * self.gallop * (1 if self.moves <= 2 else 2 ** (self.moves - 2))
        if abs(self.x) > SEARCH_LIMIT:
            raise BenchError(f"no trip point within {SEARCH_LIMIT * 1e3:.0f} mV at code {self.code}")


# NGSPICE IN PIPE MODE
class Spice:
    ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b|error:)|simulation\(s\) aborted|interrupted due to error|"
                       r"Timestep too small|no such command|Unable to open", re.M)

    def __init__(self, folder, log):
        environment = dict(os.environ, PDK="ihp-sg13g2")
        self.log = open(log, "w")
        self.process = subprocess.Popen(["ngspice", "-p"], cwd=folder, env=environment, text=True, bufsize=1,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.count = 0

    def __call__(self, command):
        self.count += 1
        mark = f"@@{self.count}@@"
        self.process.stdin.write(f"{command}\necho {mark}\n")
        self.process.stdin.flush()
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.write("".join(lines))
                raise BenchError(f"ngspice stopped during: {command}")
            if line.strip().endswith(mark):
                break
            lines.append(line)
        text = "".join(lines)
        self.log.write(text)
        if self.ERROR.search(text):
            raise BenchError(f"ngspice failed during {command}: {self.ERROR.search(text)[0].strip()}")
        return text

    def close(self):
        try:
            self.process.stdin.write("quit\nquit\n")
            self.process.stdin.close()
            self.process.wait(timeout=30)
        except (BrokenPipeError, subprocess.TimeoutExpired):
            self.process.kill()
            self.process.wait()
        self.log.close()


# DECK OF ONE LANE
def blend(name, net, first):
    """A source that moves from a to b, or back, in one 50 ps edge at each change time."""
    return [f"V{name}_a {name}_a 0 dc {first}", f"V{name}_b {name}_b 0 dc {first}",
            f"B{name} {net} 0 V = v({name}_a)*(1-v(phase)) + v({name}_b)*v(phase)"]


def code_bits(code):
    return [(code >> bit) & 1 for bit in (4, 3, 2, 1, 0)]


def deck(lane, searches, vdd, header, netlist):
    taps = " ".join(f"t{i}" for i in range(32))
    measured = {NAMES.index(name): name for name in lane}
    lines = [f"* trim bench lane {'-'.join(lane)}", f".include {header}", f".include {netlist}",
             f".include {ROOT / 'spice' / 'cmp_array.spice'}", ".option method=gear reltol=1e-4 trtol=20",
             f"Vdd vdd 0 {vdd}", "Vpd pd 0 0",
             f"xladder vdd 0 pd {taps} rt rc rch rcl rf rfh rfl trim_ladder"]

    # STROBES AND CHANGE PHASE
    busy = {STROBE[name] for name in lane}
    lines += [f"Vclock clock 0 pulse(0 {vdd} {RISE}n {EDGE}n {EDGE}n {HIGH - EDGE}n {PERIOD}n)", "Venable enable 0 dc 0"]
    for strobe in ("sk_cs", "sk_cf", "sk_fs", "sk_ff"):
        source = f"B{strobe} {strobe}_src 0 V = v(clock)*v(enable)" if strobe in busy else f"V{strobe} {strobe}_src 0 dc 0"
        lines += [source, f"R{strobe} {strobe}_src {strobe} 50"]
    lines.append(f"Vphase phase 0 pulse(0 1 {CHANGE}n {EDGE}n {EDGE}n {PERIOD - EDGE}n {2 * PERIOD}n)")
    # An edge at the read time gives the stop a time point inside the read window, which a long step at ss_cold
    # can otherwise jump over.
    lines.append(f"Vread read 0 pulse(0 1 {READ}n {EDGE}n {EDGE}n {EDGE}n {PERIOD}n)")
    lines.append("Rread read 0 1meg")

    # INPUTS THROUGH 50 OHM
    owner = {GROUP[name]: searches[name] for name in lane}
    for group, fraction in COMMON_MODE.items():
        middle = fraction * vdd
        x = owner[group].probe() if group in owner else 0.0
        lines += blend(f"{group}_pos", f"{group}_pos_src", middle + x / 2)
        lines += blend(f"{group}_neg", f"{group}_neg_src", middle - x / 2)
        lines += [f"R{group}_pos {group}_pos_src {POSITIVE[group]} 50", f"R{group}_neg {group}_neg_src {NEGATIVE[group]} 50"]

    # ARRAY, BOTH REFERENCE GATES OF EVERY COMPARATOR ON ONE TAP
    trims = [f"vtrim{k}" if k in measured else "t16" for k in range(8)]
    lines.append("xarray top_p top_n cf_p cf_n ff_p ff_n rt rc rc rc rf rf rf tref " + " ".join(trims)
                 + " sk_cs sk_cf sk_fs sk_ff " + " ".join(f"dp{k}" for k in range(8)) + " "
                 + " ".join(f"dn{k}" for k in range(8)) + " vdd 0 cmp_array")

    # TAP SELECTORS OF THE MEASURED COMPARATORS
    for k, name in measured.items():
        bits = code_bits(searches[name].code)
        lines.append(f"xsel{k} {taps} " + " ".join(f"b{k}_{bit}" for bit in (4, 3, 2, 1, 0)) + " "
                     + " ".join(f"bb{k}_{bit}" for bit in (4, 3, 2, 1, 0)) + f" vtrim{k} vdd 0 tapsel5")
        for bit, value in zip((4, 3, 2, 1, 0), bits):
            lines += blend(f"b{k}_{bit}", f"b{k}_{bit}", value * vdd)
            lines += blend(f"bb{k}_{bit}", f"bb{k}_{bit}", (1 - value) * vdd)
    # tref's divider comes last, so that the mismatch samples draw for the other devices as they did before it
    lines.append("xtref t16 t15 tref 0 tref_div")
    return "\n".join(lines + [".end"]) + "\n"


# ONE LANE
def read(spice, names):
    text = spice("let last = length(time) - 1\nprint time[last] " + " ".join(f"v({name})[last]" for name in names))
    values = [float(value) for value in re.findall(r"(?m)^[\w().\[\]]+ = (\S+)$", text)]
    if len(values) != 1 + len(names):
        raise BenchError(f"unreadable values of {' '.join(names)}")
    return values[0] * 1e9, values[1:]


def run_lane(lane, folder, vdd, header, netlist, codes=ORDER, cycles_max=6000):
    searches = {name: Search(codes) for name in lane}
    path = folder / f"lane_{'_'.join(lane)}.sp"
    path.write_text(deck(lane, searches, vdd, header, netlist))
    index = {name: NAMES.index(name) for name in lane}
    gates = [f"xarray.x{name}.{gate}" for name in lane for gate in ("gt", "gr")]
    outputs = [f"{rail}{k}" for k in index.values() for rail in ("dp", "dn")]
    spice = Spice(folder, path.with_suffix(".log"))
    held = {}
    strobes = 0
    try:
        spice(f"source {path.name}")
        spice("save " + " ".join(f"v({name})" for name in outputs + gates))
        spice(f"stop when time > {PERIOD + RISE - 0.1}n")
        spice(f"tran 10p {cycles_max * PERIOD}n 0 {STEP_MAX}n")
        for cycle in range(1, cycles_max):
            start = cycle * PERIOD

            # strobe only once every held gate has settled
            now, values = read(spice, gates)
            if not start - PERIOD + CHANGE < now <= start + RISE:
                raise BenchError(f"stopped at {now:.3f} ns, before the strobe of cycle {cycle}")
            difference = {name: values[2 * j] - values[2 * j + 1] for j, name in enumerate(lane)}
            moved = [abs(difference[name] - held.get(name, math.inf)) for name in lane if not searches[name].done]
            held = difference
            enable = max(moved) < SETTLED
            spice("\n".join([f"alter venable dc = {1 if enable else 0}", "delete all",
                             f"stop when time > {start + READ}n", "resume"]))

            now, values = read(spice, outputs)
            if not start + READ <= now <= start + CHANGE:
                raise BenchError(f"stopped at {now:.3f} ns, outside the read window of cycle {cycle}")
            if enable:
                strobes += 1
                for j, name in enumerate(lane):
                    if not searches[name].done:
                        up, down = values[2 * j] > vdd / 2, values[2 * j + 1] > vdd / 2
                        searches[name].record(1 if up and not down else -1 if down and not up else 0)
                if all(search.done for search in searches.values()):
                    return {name: search.trips for name, search in searches.items()}, cycle, strobes

            # the next values go to the side that the phase moves to at the change
            side = "a" if cycle % 2 else "b"
            commands = []
            owner = {GROUP[name]: searches[name] for name in lane}
            for group, fraction in COMMON_MODE.items():
                x = owner[group].probe() if group in owner else 0.0
                commands.append(f"alter v{group}_pos_{side} dc = {fraction * vdd + x / 2:.9f}")
                commands.append(f"alter v{group}_neg_{side} dc = {fraction * vdd - x / 2:.9f}")
            for name, k in index.items():
                for bit, value in zip((4, 3, 2, 1, 0), code_bits(searches[name].code)):
                    commands.append(f"alter vb{k}_{bit}_{side} dc = {value * vdd}")
                    commands.append(f"alter vbb{k}_{bit}_{side} dc = {(1 - value) * vdd}")
            commands += ["delete all", f"stop when time > {start + PERIOD + RISE - 0.1}n", "resume"]
            spice("\n".join(commands))
    finally:
        spice.close()
    raise BenchError(f"lane {'-'.join(lane)} did not finish in {cycles_max} cycles")


def environment():
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if "SPICE_USERINIT_DIR" not in os.environ and not (folder / ".spiceinit").exists():
        shutil.copy(ROOT / "build" / "dev" / ".spiceinit", folder / ".spiceinit")
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    return folder, float(os.environ["SIGNOFF_VDD"]), header, netlist


def main():
    folder, vdd, header, netlist = environment()
    codes = ENDS if os.environ.get("SIGNOFF_SEED") else ORDER
    lanes = LANES
    if len(sys.argv) > 1:
        lanes = [LANES[int(number)] for number in sys.argv[1:]]
    table = {}
    for lane in lanes:
        found, cycles, strobes = run_lane(lane, folder, vdd, header, netlist, codes)
        table |= found
        label = "_".join(lane)
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"cycles_{label} = {cycles}")
        print(f"strobes_{label} = {strobes}")
        print(f"cpu_s_{label} = {used.ru_utime + used.ru_stime:.1f}")
    rows = []
    for name in NAMES:
        if name not in table:
            continue
        trips = table[name]
        if len(trips) != len(codes):
            raise BenchError(f"comparator {name} has {len(trips)} trip points of {len(codes)}")
        rows.append([trips[code] * 1e3 for code in sorted(codes)])
    with open(folder / "trips.csv", "w") as file:
        file.write("comparator," + ",".join(f"code{code}" for code in sorted(codes)) + "\n")
        for name, row in zip([name for name in NAMES if name in table], rows):
            file.write(name + "," + ",".join(f"{value:.4f}" for value in row) + "\n")
    if len(rows) < 8:
        figures = {}
    elif codes == ENDS:
        figures = {"low_mv": trim.low_mv(rows, codes=2), "high_mv": trim.high_mv(rows, codes=2)}
    else:
        figures = trim.figures(rows, RESOLUTION * 1e3)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, trim.TableError, OSError) as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        sys.exit(1)
