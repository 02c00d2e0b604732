import os
import re
import shutil
import subprocess
import sys
import time

import numpy as np

sys.path.insert(0, os.getcwd())
from adc.measure import (RecordError, as_codes, code_edges, edge_owner, linearity, ramp_figures,  # noqa: E402
                         sndr_db, supply_power_mw, wake_figures, wake_gate_errors)
from trim import BenchError, Spice, read  # noqa: E402  (benches/trim.py)
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts", "draw"))
from trim_ladder import TRIM  # noqa: E402  (scripts/draw/trim_ladder.py, the trim taps as drawn)

ROOT = os.getcwd()
LEVELS = ["spice/seq.spice", "spice/enc.spice", "spice/cmp_array.spice", "spice/dac.spice", "spice/adc_core.spice"]

# CLOCKS, NS FROM THE START OF A PERIOD
PERIOD = 10e-9
START = 2e-9
EDGE = 50e-12
SOURCE_OHMS = 50
TRACK = 2.0e-9
STROBES = {"clk_cs": 2.7e-9, "clk_cf": 4.6e-9, "clk_fs": 6.7e-9, "clk_ff": 8.7e-9}
STROBE_FALL = 10.5e-9
STEP = 40e-12

# reltol of 1e-3 halves the Newton iterations against 1e-4 and moved no
# top-plate voltage at a strobe by more than 0.07 mV in a comparison run.
# rshunt gives every node 1e12 ohm to ground, which let the operating point of
# a calibration deck converge at ss_cold where it had failed. KLU gave the
# strobe inputs of the default solver within 2 uV in four-period runs at tt,
# ss_cold and ff_hot; it shortens the matrix factoring, not the device loads.
TRAN_OPTIONS = ".option reltol=1e-3 rshunt=1e12 klu"

# COMPARATORS
COMPARATORS = ["cs", "c0", "c1", "c2", "fs", "f0", "f1", "f2"]
STATE_OF = [0, 2, 0, 1, 0, 4, 0, 3]
STROBE_OF = ["clk_cs", "clk_cf", "clk_cf", "clk_cf", "clk_fs", "clk_ff", "clk_ff", "clk_ff"]
INPUT_OF = [("top_n", "top_p"), ("cf_p", "cf_n"), ("cf_p", "cf_n"), ("cf_p", "cf_n"),
            ("cf_p", "cf_n"), ("ff_p", "ff_n"), ("ff_p", "ff_n"), ("ff_p", "ff_n")]
STATES = 5
TRIM_BITS = 5
CAL_STEPS = STATES * TRIM_BITS

# Each trial code is held for two periods and read at the end of the second,
# as the calibration logic drops the first decision after a code change. A
# code step is not settled by the first strobe after it (benches/trimpath.sp).
HOLD = 2
CAL_PERIODS = CAL_STEPS * HOLD

# bootstrap capacitor plates inside the switches
SWITCHES = ["xboot_p", "xboot_n"] + [f"xfold_{fold}_{side}" for fold in ("cs", "cx", "fs", "fx") for side in "pn"]
SLEEP_NODES = [f"{switch}.{plate}" for switch in SWITCHES for plate in ("cap", "boot")]

SINE_CYCLES = 63
RECORD = 128
SINE_AMPLITUDE_LSB = 31.4

# The record runs as parallel segments, each with its own warm-up periods,
# because one segment of 128 conversions outlasts CI at about 40 s a period.
SEGMENTS = 8
# The first conversion after the operating point still settles: at tt it read 31 at 32.26 LSB where a
# slow ramp puts the edge of code 32 at 32.13 LSB, and the wake bench's first conversion at ff_hot read
# 31 for an input in code 32, while later ones read 32.
WARMUP = 3

# Slow ramp for the code edges, outside CI: a pitch of 66/511 LSB places every edge within 1/8 LSB.
LINEARITY_RECORD = 512
LINEARITY_SEGMENTS = 16


class SimulationError(RuntimeError):
    pass


class Corner:
    def __init__(self):
        self.folder = os.environ["SIGNOFF_DIR"]
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.vddd = float(os.environ.get("SIGNOFF_VDDD") or self.vdd)
        self.name = os.environ.get("SIGNOFF_CORNER", "tt")
        self.lsb = self.vdd / 64


def strobe_net(clock):
    """The gated strobe inside the IP that a bench clock of a comparator drives."""
    return "sk" + clock[len("clk"):]


def period_start(index):
    return START + index * PERIOD


def sample_time(index):
    return period_start(index) + TRACK


# SOURCES

def pulse(name, rise, fall, vhigh):
    width = fall - rise - EDGE
    return [f"v{name} {name}_src 0 pulse(0 {vhigh} {START + rise:.4e} {EDGE} {EDGE} {width:.4e} {PERIOD})",
            f"r{name} {name}_src {name} {SOURCE_OHMS}"]


def level_source(name, value):
    return [f"v{name} {name}_src 0 {value}", f"r{name} {name}_src {name} {SOURCE_OHMS}"]


def sine_input(corner, first_period, first_sample):
    frequency = SINE_CYCLES / RECORD / PERIOD
    amplitude = SINE_AMPLITUDE_LSB * corner.lsb / 2
    phase = 360.0 * (SINE_CYCLES * first_sample / RECORD - frequency * sample_time(first_period)) + 17.0
    lines = []
    for pin, sign in (("inp", 1), ("inn", -1)):
        lines.append(f"v{pin} {pin}_src 0 sin({{vdd/2}} {sign * amplitude:.6e} {frequency:.6e} 0 0 {phase:.4f})")
        lines.append(f"r{pin} {pin}_src {pin} {SOURCE_OHMS}")
    return lines


def ramp_input(corner, first_period, count, first_lsb, last_lsb):
    first = sample_time(first_period)
    last = sample_time(first_period + count - 1)
    lines = []
    for pin, sign in (("inp", 1), ("inn", -1)):
        low = corner.vdd / 2 + sign * (first_lsb - 32) * corner.lsb / 2
        high = corner.vdd / 2 + sign * (last_lsb - 32) * corner.lsb / 2
        if count == 1:
            last = first + PERIOD
        lines.append(f"v{pin} {pin}_src 0 pwl(0 {low:.6f} {first:.4e} {low:.6f} {last:.4e} {high:.6f} 1 {high:.6f})")
        lines.append(f"r{pin} {pin}_src {pin} {SOURCE_OHMS}")
    return lines


def dc_input(corner, lsb_from_zero):
    value = lsb_from_zero * corner.lsb
    return level_source("inp", f"{corner.vdd / 2 + value / 2:.6f}") + \
        level_source("inn", f"{corner.vdd / 2 - value / 2:.6f}")


# TRIM SEARCH

# The search runs in the bench, outside the IP, as the calibration logic would: HOLD calibration periods a step, the
# five states in order, bit 4 down to bit 0. ngspice runs in pipe mode and stops at the falling clk_ff that ends each
# step, where a trial bit is cleared if its comparator decided low, because a higher code raises the trip point.
# The deck holds no digital code models: their event handling doubled the time points of every period.

# The logic samples dec and moves its pins on the falling edge of clk_ff, 0.5 ns into the next period. A fine
# flash decision held back by the strobes before it can arrive after the rising clk_s, and the rails hold until
# about 0.5 ns after the strobes fall.
SAMPLE = STROBE_FALL - PERIOD
# A code or mode pin moves this long after that edge, as a flip-flop clocked by it would.
LATCH = 35e-12
# The decisions are read this long before that edge.
READ_AHEAD = 20e-12


def pin_edge(period):
    return period_start(period) + SAMPLE


def step_end(step):
    return pin_edge(HOLD * step + HOLD)


def rise_at(name, when):
    return f"v{name} {name} 0 pwl(0 0 {when:.4e} 0 {when + EDGE:.4e} 1)"


def search_pins(corner):
    high = corner.vddd
    lines = []

    # mode pins, a fixed schedule: cal until the last step ends, and thr2 to thr0 the number of the state
    fall = pin_edge(CAL_PERIODS) + LATCH
    lines.append(f"vcal cal_src 0 pwl(0 {high} {fall:.4e} {high} {fall + EDGE:.4e} 0)")
    for bit in range(3):
        points = ["0 0"]
        for state in range(1, STATES):
            was, now = (state - 1) >> bit & 1, state >> bit & 1
            if was != now:
                when = pin_edge(HOLD * TRIM_BITS * state) + LATCH
                points += [f"{when:.4e} {was * high}", f"{when + EDGE:.4e} {now * high}"]
        lines.append(f"vthr{bit} thr{bit}_src 0 pwl({' '.join(points)})")
    for pin in ("cal", "thr0", "thr1", "thr2"):
        lines.append(f"r{pin} {pin}_src {pin} {SOURCE_OHMS}")

    # trim bits: set at the start of their step, cleared at its end when vclear has been raised
    for k in range(8):
        for bit in range(TRIM_BITS):
            step = TRIM_BITS * STATE_OF[k] + TRIM_BITS - 1 - bit
            name = f"{k}_{bit}"
            lines += [rise_at(f"trial{name}", pin_edge(HOLD * step) + LATCH),
                      rise_at(f"end{name}", step_end(step) + LATCH),
                      f"vclear{name} clear{name} 0 dc 0",
                      f"btr{name} tr{name} 0 v={high}*v(trial{name})*(1-v(clear{name})*v(end{name}))",
                      f"btrb{name} trb{name} 0 v={high}-v(tr{name})"]
    return lines


# DECK

def trim_pins(corner, codes):
    lines = []
    for k, code in enumerate(codes):
        for bit in range(TRIM_BITS):
            high = (code >> bit) & 1
            lines.append(f"vtr{k}_{bit} tr{k}_{bit} 0 {corner.vddd if high else 0}")
            lines.append(f"vtrb{k}_{bit} trb{k}_{bit} 0 {0 if high else corner.vddd}")
    return lines + level_source("cal", 0) + level_source("thr0", 0) + level_source("thr1", 0) + \
        level_source("thr2", 0)


def deck(corner, input_lines, periods, mode_lines, pd_lines=None, extra=None, measures=(), control=True, saves=()):
    lines = [f"converter bench {corner.name}",
             f".include {corner.header}",
             f".include {corner.netlist}"]
    lines += [f".include {os.path.join(ROOT, level)}" for level in LEVELS]
    lines += ["vdda vdda 0 {vdd}", "vddd vddd 0 {vddd}", "vssa vssa 0 0"]

    lines += pulse("clk_s", 0.0, TRACK, corner.vddd)
    for name, rise in STROBES.items():
        lines += pulse(name, rise, STROBE_FALL, corner.vddd)
    lines += mode_lines
    lines += pd_lines or level_source("pd", 0)
    lines += input_lines

    pins = ["vdda vssa vddd inp inn clk_s clk_cs clk_cf clk_fs clk_ff pd cal thr2 thr1 thr0"]
    for k in range(8):
        pins.append(" ".join(f"tr{k}_{b}" for b in (4, 3, 2, 1, 0)))
        pins.append(" ".join(f"trb{k}_{b}" for b in (4, 3, 2, 1, 0)))
    pins.append(" ".join(f"dec{k}" for k in range(7, -1, -1)))
    pins.append(" ".join(f"d{b}" for b in range(5, -1, -1)))
    lines.append("xadc " + "\n+ ".join(pins) + "\n+ adc_core")

    # output loads
    for bit in range(6):
        lines.append(f"xload_p{bit} dl{bit} d{bit} vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1")
        lines.append(f"xload_n{bit} dl{bit} d{bit} vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1")
    lines += extra or []

    # the code of the last conversion is read 2 ns into the period after it
    stop = period_start(periods) + 2.5e-9
    probes = sorted({f"v(xadc.{net})" for pair in INPUT_OF for net in pair} | {f"v(xadc.{net})" for net in saves})
    saved = [f"v(d{b})" for b in range(6)] + [f"v(dec{k})" for k in range(8)] + probes
    lines += [TRAN_OPTIONS, ".save " + " ".join(saved) + " i(vdda) i(vddd)"]
    if not control:
        return "\n".join(lines + [".end"]) + "\n"
    lines += [".control",
              f"tran {STEP:.3e} {stop:.4e}"]
    lines += [f"meas tran {name} {expression}" for name, expression in measures]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_folder(corner, tag, text):
    folder = os.path.join(corner.folder, tag)
    os.makedirs(folder, exist_ok=True)
    spiceinit = os.path.join(corner.folder, ".spiceinit")
    if os.path.exists(spiceinit):
        shutil.copy(spiceinit, folder)
    with open(os.path.join(folder, "bench.sp"), "w") as handle:
        handle.write(text)
    return folder


def measured(log, measures, tag):
    values = {}
    for line in log.splitlines():
        match = re.match(r"^(\w+)\s+=\s+([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(?:\s|$)", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    missing = [name for name, _ in measures if name not in values]
    if missing:
        raise SimulationError(f"{tag}: measures {missing[:3]} gave no value; see {tag}/bench.log")
    return values


class Run:
    def __init__(self, corner, tag, text, measures):
        self.tag = tag
        self.measures = measures
        self.folder = run_folder(corner, tag, text)
        self.log = open(os.path.join(self.folder, "bench.log"), "w")
        self.process = subprocess.Popen(["ngspice", "-b", "bench.sp"], cwd=self.folder,
                                        stdout=self.log, stderr=subprocess.STDOUT)

    def values(self):
        code = self.process.wait()
        self.log.close()
        with open(os.path.join(self.folder, "bench.log")) as handle:
            log = handle.read()
        failed = [line for line in log.splitlines()
                  if line.lstrip().startswith("Error") or "too small" in line or "interrupted" in line
                  or ("meas" in line and "failed" in line)]
        if code != 0 or failed:
            raise SimulationError(f"ngspice failed in {self.tag}: {failed[:1]}; see {self.tag}/bench.log")
        return measured(log, self.measures, self.tag)


def cpu_seconds():
    times = os.times()
    return times.children_user + times.children_system


# MEASURES

def level_bit(corner, level, name):
    if corner.vddd * 0.2 < level < corner.vddd * 0.8:
        raise SimulationError(f"{name} is at {level:.3f} V, neither 0 nor 1")
    return int(level > corner.vddd / 2)


def logic(corner, values, name):
    return level_bit(corner, values[name], name)


def code_measures(first, count):
    measures = []
    for index in range(first, first + count):
        when = period_start(index + 1) + 2e-9
        measures += [(f"d{bit}_{index}", f"find v(d{bit}) at={when:.4e}") for bit in range(6)]
    return measures


def read_codes(corner, values, first, count):
    return [sum(logic(corner, values, f"d{bit}_{index}") << bit for bit in range(6))
            for index in range(first, first + count)]


def strobe_measure(corner, name, net, clock, period):
    """A net of the IP where the gated strobe of a bench clock first rises in a period."""
    strobe = f"v(xadc.{strobe_net(clock)})={corner.vddd / 2:.4f} rise=1 from={period_start(period):.4e}"
    return (name, f"find v(xadc.{net}) when {strobe}")


def common_mode_measures(tag, period):
    when = period_start(period) + STROBES["clk_cs"]
    return [(f"cm_{tag}_p", f"find v(xadc.top_p) at={when:.4e}"),
            (f"cm_{tag}_n", f"find v(xadc.top_n) at={when:.4e}")]


def common_mode(values, tag):
    return 0.5 * (values[f"cm_{tag}_p"] + values[f"cm_{tag}_n"])


def power_measures(first, last):
    span = f"from={period_start(first):.4e} to={period_start(last):.4e}"
    return [("iavg_a", f"avg i(vdda) {span}"), ("iavg_d", f"avg i(vddd) {span}")]


def power_mw(corner, values):
    return supply_power_mw(values["iavg_a"], values["iavg_d"], corner.vdd, corner.vddd)


# TRIM SEARCH RUN

def search(corner):
    text = deck(corner, dc_input(corner, 0.0), CAL_PERIODS, search_pins(corner), control=False,
                saves=[strobe_net(clock) for clock in STROBES])
    folder = run_folder(corner, "search", text)
    last = CAL_STEPS - 1

    owners = {step: [(k, TRIM_BITS - 1 - step % TRIM_BITS) for k in range(8) if STATE_OF[k] == step // TRIM_BITS]
              for step in range(CAL_STEPS)}
    codes = [0] * 8
    spice = Spice(folder, os.path.join(folder, "bench.log"))
    try:
        spice("source bench.sp")
        spice(f"stop when time > {step_end(0) - READ_AHEAD:.4e}")
        spice(f"tran {STEP:.3e} {step_end(last) + 2 * LATCH:.4e}")
        for step in range(CAL_STEPS):
            names = [f"dec{k}" for k, _ in owners[step]]
            now, levels = read(spice, names)
            if not step_end(step) - READ_AHEAD < now * 1e-9 <= step_end(step) + LATCH:
                raise SimulationError(f"search stopped at {now:.3f} ns, outside the read of step {step}")
            commands = []
            for (k, bit), level in zip(owners[step], levels):
                if level_bit(corner, level, f"dec{k} in step {step}"):
                    codes[k] |= 1 << bit
                else:
                    commands.append(f"alter vclear{k}_{bit} dc = 1")
            commands += ["delete all"]
            if step < last:
                commands.append(f"stop when time > {step_end(step + 1) - READ_AHEAD:.4e}")
            spice("\n".join(commands + ["resume"]))

        measures = common_mode_measures("cal", 0)
        # each comparator's input where its own gated strobe crosses half the supply
        for k in range(8):
            period = HOLD * TRIM_BITS * STATE_OF[k] + 1
            plus, minus = INPUT_OF[k]
            measures += [strobe_measure(corner, f"tp{k}", plus, STROBE_OF[k], period),
                         strobe_measure(corner, f"tn{k}", minus, STROBE_OF[k], period)]
        text = spice("\n".join(f"meas tran {name} {expression}" for name, expression in measures))
    finally:
        spice.close()
    values = measured(text, measures, "search")

    for k, name in enumerate(COMPARATORS):
        print(f"trim_code_{name} = {codes[k]}")
        print(f"trip_target_mv_{name} = {1e3 * (values[f'tp{k}'] - values[f'tn{k}']):.3f}")
    print(f"top_cm_cal_v = {common_mode(values, 'cal'):.4f}")
    return codes


# BENCHES

def ramp_segment(corner, first, length, pitch):
    """Input of a ramp segment from its first conversion, on a ramp from 1 LSB below code 0."""
    return ramp_input(corner, WARMUP, length, -1.0 + first * pitch, -1.0 + (first + length - 1) * pitch)


def convert_segments(corner, codes, tag, segments, length, source, extra_measures=()):
    """Converts a record as parallel segments after their warm-up and returns its codes and each run's values."""
    runs = []
    for segment in range(segments):
        measures = code_measures(WARMUP, length) + list(extra_measures)
        text = deck(corner, source(segment * length), length + WARMUP, trim_pins(corner, codes), measures=measures)
        runs.append(Run(corner, f"{tag}{segment}", text, measures))
    record, values = [], []
    for run in runs:
        values.append(run.values())
        record += read_codes(corner, values[-1], WARMUP, length)
    with open(os.path.join(corner.folder, "codes.txt"), "w") as handle:
        handle.write("\n".join(str(code) for code in record) + "\n")
    return record, values


def run_record(corner, kind):
    codes = search(corner)
    started = cpu_seconds()
    # The continuous record, outside CI, converts the sine of the sndr bench in one segment.
    segments = 1 if kind == "continuous" else SEGMENTS
    length = RECORD // segments
    if kind in ("sndr", "continuous"):
        def source(first):
            return sine_input(corner, WARMUP, first)
    else:
        def source(first):
            return ramp_segment(corner, first, length, 66.0 / (RECORD - 1))
    extra = power_measures(WARMUP, WARMUP + length) + common_mode_measures("conv", WARMUP)
    record, values = convert_segments(corner, codes, kind, segments, length, source, extra)
    powers = [power_mw(corner, value) for value in values]
    cpu = cpu_seconds() - started

    print(f"top_cm_conv_v = {common_mode(values[0], 'conv'):.4f}")
    print(f"cpu_s_per_conversion = {cpu / (segments * (length + WARMUP)):.2f}")
    if kind in ("sndr", "continuous"):
        print(f"power_mw = {np.mean(powers):.4f}")
        print(f"sndr_db = {sndr_db(as_codes(record, RECORD), SINE_CYCLES, RECORD):.3f}")
    else:
        figures = ramp_figures(record, RECORD, -1.0, 65.0)
        print(f"min_width_lsb = {figures['min_width_lsb']:.3f}")
        print(f"missing_codes = {figures['missing_codes']}")
        print(f"reversals = {figures['reversals']}")


def run_linearity(corner):
    codes = search(corner)
    started = cpu_seconds()
    length = LINEARITY_RECORD // LINEARITY_SEGMENTS
    pitch = 66.0 / (LINEARITY_RECORD - 1)
    record, _ = convert_segments(corner, codes, "linearity", LINEARITY_SEGMENTS, length,
                                 lambda first: ramp_segment(corner, first, length, pitch))
    cpu = cpu_seconds() - started

    edges = code_edges(record, LINEARITY_RECORD, -1.0, 65.0)
    figures = linearity(edges)
    with open(os.path.join(corner.folder, "edges.txt"), "w") as handle:
        handle.write("code edge_lsb inl_lsb dnl_lsb comparator\n")
        for code in range(1, 64):
            dnl = f"{figures['dnl'][code - 1]:.3f}" if code < 63 else "-"
            handle.write(f"{code} {edges[code - 1]:.3f} {figures['inl'][code - 1]:.3f} {dnl} {edge_owner(code)}\n")

    print(f"pitch_lsb = {pitch:.4f}")
    print(f"dnl_min_lsb = {figures['dnl'].min():.3f}")
    print(f"dnl_max_lsb = {figures['dnl'].max():.3f}")
    print(f"inl_max_abs_lsb = {np.abs(figures['inl']).max():.3f}")
    # threshold error of each comparator at the edges it sets, against a straight line through the end edges
    line = edges[0] + (edges[-1] - edges[0]) * np.arange(63) / 62.0
    error = edges - line
    for name in ("cs", "c0", "c1", "c2", "fs", "f1", "f0f2"):
        owned = [code - 1 for code in range(1, 64) if edge_owner(code) == name]
        worst = max(owned, key=lambda index: abs(error[index]))
        print(f"edge_error_lsb_{name} = {np.mean(error[owned]):.3f} mean, {error[worst]:.3f} at code {worst + 1}")
    print(f"cpu_s_per_conversion = {cpu / (LINEARITY_SEGMENTS * (length + WARMUP)):.2f}")


# WAKE

# The wake benches start from the deepest sleep: pd high from the operating point, with every analog node
# at VSS, as leakage leaves the ladders, the comparators' hold capacitors and the bootstrap plates after a
# long sleep. pd falls 1.9 ns after a rising clk_s, so that the conversion sampled five periods later is the
# first 50 ns or more after the release, with the least time to recover.
RELEASE_PERIOD = 2
RELEASE_DELAY = 1.9e-9
STEADY_READS = 3

# Trim codes of the search at ss_cold on the schematic with one copy of each ladder string (cs c0 c1 c2 fs
# f0 f1 f2). With them and that ladder a slow ramp put the edges of code 32 at +0.28 and +0.81 LSB, so a DC
# input at +0.5 LSB sat 0.22 LSB above the lower edge, where a coarse sign whose trip point sits 0.22 LSB
# higher after waking gives code 31.
HELD_CODES = [17, 18, 17, 15, 15, 17, 15, 12]

# Mean step of the 32 trim taps on the trim string, as a fraction of VDD
TAP_STEP = (TRIM[-1] - TRIM[0]) / (len(TRIM) - 1)


def gate_nets():
    """The trim-side and tref-side load gates of every comparator, each on its 180 fF hold capacitor."""
    return [f"xcmp.x{name}.{gate}" for name in COMPARATORS for gate in ("gt", "gr")]


def sleep_forcing(corner, stop):
    # Bench-only loads hold the top plates, flash inputs, ladder taps, vcal, the comparators' hold
    # capacitors and the bootstrap capacitor plates at VSS. They are conductances gated by a window that
    # ends at stop and by pd itself, so they hold those nodes at the operating point, open before pd falls
    # and draw nothing while the converter is awake.
    holds = gate_nets()
    nodes = ["top_p", "top_n", "cf_p", "cf_n", "ff_p", "ff_n", "rt", "rc", "rch", "rcl", "rf", "rfh", "rfl",
             "tref", "vcal"] + [f"t{i}" for i in range(32)] + [f"vtrim{k}" for k in range(8)] + holds + SLEEP_NODES
    lines = [f"vwindow window 0 pwl(0 1 {stop:.4e} 1 {stop + EDGE:.4e} 0)",
             f"bforce force 0 v=v(window)*max(0,min(1,v(pd)/{corner.vddd}))"]
    for index, node in enumerate(nodes):
        lines.append(f"bforce{index} xadc.{node} 0 i=v(force)*v(xadc.{node})/100")
    return lines


def gate_measures(corner, tag, period):
    """tref at the coarse sign's strobe and both load gates of each comparator at its own strobe in a period."""
    measures = [strobe_measure(corner, f"tref_{tag}", "tref", "clk_cs", period)]
    for k, name in enumerate(COMPARATORS):
        measures += [strobe_measure(corner, f"gt{k}_{tag}", f"xcmp.x{name}.gt", STROBE_OF[k], period),
                     strobe_measure(corner, f"gr{k}_{tag}", f"xcmp.x{name}.gr", STROBE_OF[k], period)]
    return measures


def run_wake(corner, codes):
    started = cpu_seconds()
    release = period_start(RELEASE_PERIOD) + RELEASE_DELAY
    first_checked = int(np.ceil((release + 50e-9 - sample_time(0)) / PERIOD))
    last_checked = int(np.floor((release + 150e-9 - sample_time(0)) / PERIOD)) + 1
    checked = last_checked - first_checked + 1
    periods = last_checked + 1

    # a run that never slept gives the steady code and the settled gates
    awake = WARMUP + STEADY_READS
    saves = ["tref"] + [strobe_net(clock) for clock in STROBES] + gate_nets()
    steady_measures = code_measures(WARMUP, STEADY_READS) + gate_measures(corner, "steady", awake - 1)
    steady = Run(corner, "awake", deck(corner, dc_input(corner, 0.5), awake, trim_pins(corner, codes),
                                        measures=steady_measures, saves=saves), steady_measures)

    pd_lines = [f"vpd pd_src 0 pwl(0 {corner.vddd} {release:.4e} {corner.vddd} {release + EDGE:.4e} 0)",
                f"rpd pd_src pd {SOURCE_OHMS}"]
    force = sleep_forcing(corner, release - 1e-9)
    measures = code_measures(first_checked, checked) + gate_measures(corner, "woken", first_checked)
    woken = Run(corner, "wake", deck(corner, dc_input(corner, 0.5), periods, trim_pins(corner, codes), pd_lines,
                                     force, measures, saves=saves), measures)

    steady_values, values = steady.values(), woken.values()
    before = read_codes(corner, steady_values, WARMUP, STEADY_READS)
    after = read_codes(corner, values, first_checked, checked)
    figures = wake_figures(before, after)

    for index, code in enumerate(before):
        print(f"code_steady_{index} = {code}")
    for index, code in enumerate(after):
        print(f"code_after_release_{index} = {code}")
    print(f"steady_code = {figures['steady_code']}")
    print(f"steady_agrees = {figures['steady_agrees']}")
    print(f"steady_distance_from_32 = {figures['steady_distance']}")
    print(f"first_checked_ns_after_release = {(sample_time(first_checked) - release) * 1e9:.2f}")
    print(f"last_checked_ns_after_release = {(sample_time(last_checked) - release) * 1e9:.2f}")
    # tref below its settled value at the coarse sign's strobe of the first conversion checked, and the
    # difference of each comparator's two load gates (trim side less tref side) against its settled value
    # at its own strobe of that conversion, in mean trim-tap steps
    print(f"tref_settled_v = {steady_values['tref_steady']:.4f}")
    print(f"tref_short_mv = {1e3 * (steady_values['tref_steady'] - values['tref_woken']):.2f}")
    errors, worst = wake_gate_errors([(values[f"gt{k}_woken"], values[f"gr{k}_woken"]) for k in range(8)],
                                     [(steady_values[f"gt{k}_steady"], steady_values[f"gr{k}_steady"])
                                      for k in range(8)], TAP_STEP * corner.vdd)
    for name, error in zip(COMPARATORS, errors):
        print(f"gate_error_mv_{name} = {1e3 * error:.3f}")
    print(f"gate_error_codes = {worst:.3f}")
    print(f"cpu_s_per_conversion = {(cpu_seconds() - started) / (periods + awake):.2f}")
    print(f"wrong_codes = {figures['wrong_codes']}")


def main():
    corner = Corner()
    started = time.time()
    try:
        if sys.argv[1] == "wake":
            run_wake(corner, search(corner))
        elif sys.argv[1] == "wake_held":
            run_wake(corner, HELD_CODES)
        elif sys.argv[1] == "linearity":
            run_linearity(corner)
        else:
            run_record(corner, sys.argv[1])
    except (SimulationError, RecordError, BenchError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"cpu_s_total = {cpu_seconds():.0f}")
    print(f"wall_s = {time.time() - started:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
