import argparse
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))
import header  # noqa: E402

OUT = ROOT / "build" / "crossings"
CELLS = ROOT / "build" / "dev" / "cells.spice"
SPICEINIT = ROOT / "build" / "dev" / ".spiceinit"

# Check decks include header.spice and the netlists relative to build/check/CORNER.
CHECK_DECKS = ("cmp_decision", "frontend_calzero", "frontend", "enc_check", "seq_check", "frontend_wake")
# Sign-off decks get the header and every cell from here, as signoff gives them.
SIGNOFF_DECKS = ("trimpath", "pdcurrent")
# One lane of the trim bench, the fine sign comparator alone
TRIM_LANE = "3"
DECKS = CHECK_DECKS + SIGNOFF_DECKS + ("trim_fs",)
FIGURE = re.compile(r"^([a-z_0-9.]+) = (\S+)\s*$", re.M)


# RUN FOLDER
def check_deck(source):
    """The deck with every include but the header made absolute, as it resolves from build/check/CORNER."""
    base = ROOT / "build" / "check" / "corner"
    lines = []
    for line in source.read_text().splitlines():
        match = re.match(r"^(\.include\s+)(\S+)\s*$", line, re.I)
        if match and match[2] != "header.spice":
            path = match[2].replace("$ROOT", str(ROOT))
            line = match[1] + str((base / path).resolve() if not Path(path).is_absolute() else path)
        lines.append(line)
    return "\n".join(lines) + "\n"


def signoff_deck(source):
    """Title line, header and cells, then the deck with $ROOT filled in."""
    title, *body = source.read_text().splitlines()
    lines = [title, ".include header.spice", f".include {CELLS}"]
    lines += [line.replace("$ROOT", str(ROOT)) for line in body]
    return "\n".join(lines) + "\n"


def prepare(crossing, deck):
    folder = OUT / crossing / deck
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.iterdir():
        if old.is_file():
            old.unlink()
    (folder / "header.spice").write_text("\n".join(header.lines(crossing)) + "\n")
    (folder / ".spiceinit").write_text(SPICEINIT.read_text())
    if deck in CHECK_DECKS:
        (folder / "run.sp").write_text(check_deck(ROOT / "benches" / f"{deck}.sp"))
    elif deck in SIGNOFF_DECKS:
        (folder / "run.sp").write_text(signoff_deck(ROOT / "benches" / f"{deck}.sp"))
    return folder


def run(job):
    crossing, deck = job
    folder = prepare(crossing, deck)
    environment = dict(os.environ, PDK="ihp-sg13g2")
    start = time.time()
    with open(folder / "run.log", "w") as log:
        if deck == "trim_fs":
            environment.update(SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(folder / "header.spice"),
                               SIGNOFF_NETLIST=str(CELLS), SIGNOFF_VDD=str(header.CORNERS[crossing][2]))
            command = [sys.executable, str(ROOT / "benches" / "trim.py"), TRIM_LANE]
            code = subprocess.call(command, cwd=ROOT, env=environment, stdout=log, stderr=subprocess.STDOUT)
        else:
            code = subprocess.call(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, stdout=log,
                                   stderr=subprocess.STDOUT)
    (folder / "status").write_text(f"exit {code}\nwall_s {time.time() - start:.0f}\n")
    print(f"{crossing:14s} {deck:18s} exit {code} in {time.time() - start:.0f} s", flush=True)
    return code


def run_all(crossings, decks, jobs):
    missing = [path for path in (CELLS, SPICEINIT) if not path.exists()]
    if missing:
        sys.exit(f"missing {' '.join(map(str, missing))}; make build/dev/cells.spice header first")
    order = [(crossing, deck) for deck in decks for crossing in crossings]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        list(pool.map(run, order))


# ROWS
# deck: figure: (min, max, row). A limit may depend on the supply. Figures without a row are printed only.
def below_half_supply(vdd):
    return 0.5 * vdd


ROWS = {
    "cmp_decision": {
        "decision_ns_1mv": (None, 0.8, "comparator_decision, design review row 25"),
        "decision_ns_minus_1mv": (None, 0.8, "comparator_decision, design review row 25"),
        "losing_rail_max_v": (None, below_half_supply, "the losing rail stays below half the supply"),
    },
    "frontend_calzero": {
        "failed_measures": (None, 0, "every measure of the deck"),
    },
    "frontend": {
        "fold_settle_lsb": (None, 0.05, "DAC and fold settling, design review row 25"),
        "move15_settle_lsb": (None, 0.05, "DAC and fold settling, design review row 25"),
        "failed_measures": (None, 0, "every measure of the deck"),
    },
    "frontend_wake": {
        "failed_measures": (None, 0, "every measure of the deck"),
    },
    "seq_check": {
        "wrong_outputs": (None, 0, "sequencer truth table"),
        "glitch_count": (None, 0, "no extra crossing after a decision"),
        "decision_to_hb_ps": (None, 250, "logic and drivers, design review row 25"),
        "decision_to_hb_settled_ps": (None, 250, "logic and drivers, design review row 25"),
        "order_margin_ps": (0, None, "rstb before smp and boot leave 90 %"),
        "cal_zero_margin_ps": (0, None, "rstb before a group leaves the calibration zero"),
    },
    "enc_check": {
        "codes_checked": (89, 89, "every period of the deck checked"),
        "wrong_codes": (None, 0, "every code registered and held through power-down"),
        "hold_margin_ps": (0, None, "the latches close before the decisions reset"),
    },
    "trimpath": {
        "gate_reversals": (None, 0, "trimpath_gate_reversals"),
        "residual_first_codes": (None, 0.12, "trimpath_residual_first"),
        "residual_second_codes": (None, 0.1, "trimpath_residual_second"),
    },
    "pdcurrent": {
        "idd_ua": (None, 10, "pd_current, set at ff_hot"),
    },
    "trim_fs": {
        "low_mv": (None, -40, "trim_low, fine sign alone"),
        "high_mv": (40, None, "trim_high, fine sign alone"),
        "step_max_mv": (None, 5, "trim_step, fine sign alone"),
        "reversals": (None, 0, "trim_reversals, fine sign alone"),
    },
}

# A measure that failed keeps the deck's preset of 1e9.
FAILED_MEASURE = 1e8
SPICE_ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b|error:)|simulation\(s\) aborted|interrupted due to error|"
                         r"[Tt]imestep too small|no such command|Unable to open|trim bench failed", re.M)


class RunError(RuntimeError):
    pass


# FIGURES OF ONE RUN
def parse_figures(text):
    """Every "name = number" line of a log, in order; a repeated or unreadable figure raises RunError."""
    figures = {}
    for name, value in FIGURE.findall(text):
        if name in figures:
            raise RunError(f"{name} printed twice")
        try:
            figures[name] = float(value)
        except ValueError:
            raise RunError(f"{name} = {value} does not read as a number") from None
    return figures


def trim_figures(trips_csv, comparator="fs", resolution_mv=0.25):
    """Trim figures of one comparator from the trip points that the trim bench writes."""
    from adc import trim
    lines = trips_csv.strip().splitlines()
    if not lines or not lines[0].startswith("comparator,"):
        raise RunError("trip-point table without its title row")
    rows = [line.split(",") for line in lines[1:] if line.split(",")[0] == comparator]
    if len(rows) != 1:
        raise RunError(f"{len(rows)} rows of comparator {comparator}")
    try:
        table = trim.as_table([rows[0][1:]], comparators=1)
    except trim.TableError as error:
        raise RunError(f"trip points of {comparator}: {error}") from None
    return {"low_mv": trim.low_mv(table, comparators=1), "high_mv": trim.high_mv(table, comparators=1),
            "step_max_mv": trim.step_max_mv(table, comparators=1),
            "reversals": float(trim.reversals(table, resolution_mv, comparators=1))}


def read_run(folder, deck):
    """Figures of one run folder, or RunError when the run did not finish cleanly."""
    status, log = folder / "status", folder / "run.log"
    if not status.exists() or not log.exists():
        raise RunError("not run")
    code = int(re.search(r"exit (-?\d+)", status.read_text())[1])
    text = log.read_text(errors="replace")
    error = SPICE_ERROR.search(text)
    if error:
        raise RunError(f"stopped: {error[0].strip()}")
    if code != 0:
        raise RunError(f"exit {code}")
    figures = parse_figures(text)
    if deck == "trim_fs":
        trips = folder / "trips.csv"
        if not trips.exists():
            raise RunError("no trip-point table")
        figures.update(trim_figures(trips.read_text()))
    if not figures:
        raise RunError("no figure printed")
    return figures


def judge(value, low, high, vdd):
    """True when the figure holds its row, False when it misses it or is a failed measure."""
    low, high = (limit(vdd) if callable(limit) else limit for limit in (low, high))
    if value != value or abs(value) >= FAILED_MEASURE:
        return False
    return (low is None or value >= low) and (high is None or value <= high)


def limit_text(low, high, vdd):
    low, high = (limit(vdd) if callable(limit) else limit for limit in (low, high))
    if low is not None and low == high:
        return f"exactly {low:g}"
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    return f"at least {low:g}" if low is not None else f"at most {high:g}"


def results(crossing, deck, rows=ROWS):
    """Rows of (figure, value, limit, verdict, row) of one run. A row whose figure is missing is a miss."""
    vdd = header.CORNERS[crossing][2]
    try:
        figures = read_run(OUT / crossing / deck, deck)
    except RunError as error:
        return str(error), [(name, None, limit_text(low, high, vdd), "miss", row)
                            for name, (low, high, row) in rows.get(deck, {}).items()]
    lines = []
    for name, value in figures.items():
        if name in rows.get(deck, {}):
            low, high, row = rows[deck][name]
            verdict = "pass" if judge(value, low, high, vdd) else "miss"
            lines.append((name, value, limit_text(low, high, vdd), verdict, row))
        else:
            lines.append((name, value, "", "", ""))
    for name, (low, high, row) in rows.get(deck, {}).items():
        if name not in figures:
            lines.append((name, None, limit_text(low, high, vdd), "miss", row))
    return "", lines



# REPORT
BLOCKS = {
    "cmp_decision": "comparator (cmp), decision time at +-1 and +-30 mV",
    "frontend_calzero": "front end and DAC, calibration zero and the +VDD/64 state",
    "frontend": "front end and DAC, tracking, moves, folds and gain losses",
    "frontend_wake": "front end and DAC, power-down current and the first samples after release",
    "seq_check": "sequencer (seq), truth table, decision to DAC group, track to hold",
    "enc_check": "encoder (enc), every code, bubbles and a hold through power-down",
    "trimpath": "trim ladder, tap selector and comparator, code sweep and search steps",
    "pdcurrent": "adc_core in power-down with the bench clocks running",
    "trim_fs": "trim bench, fine sign comparator alone in the array",
}

INTRODUCTION = """\
Crossings
=========

The sign-off corners pair slow transistors with the low supply and the cold
end (ss_cold) and fast transistors with the high supply and the hot end
(ff_hot). The specification's ranges of 1.08 to 1.32 V and 0 to 85 C allow
further crossings, and each block's shortest bench runs once at each of
them, outside CI, before the corners count as closed. Every figure on this
page comes from the schematic: the xschem leaf cells with their estimated
wire loads, and the hand-written SPICE levels above them.

This page is generated by ``scripts/crossings.py report`` from the run
folders of ``make crossings`` (build/crossings/CROSSING/DECK), which also
writes every printed figure to build/crossings/summary.csv. The runs are of
the cells, levels and benches of commit {commit}.

Crossing corners
----------------

============== ======= ======== ====== ====== ===============================================
crossing       process passives supply temp   why
============== ======= ======== ====== ====== ===============================================
ss_hot         ss      wcs      1.08 V 85 C   slow and hot, where the plan sets its timing
ff_hot_low     ff      bcs      1.08 V 85 C   fast and hot at the low supply
ss_cold_bcs    ss      bcs      1.08 V 0 C    ss_cold with the passives swapped alone
ff_hot_wcs     ff      wcs      1.32 V 85 C   ff_hot with the passives swapped alone
ss_cold_high   ss      wcs      1.32 V 0 C    slow and cold at the high supply
============== ======= ======== ====== ====== ===============================================

The passives of the two swapped crossings keep the supply and temperature
of their sign-off corner, so any change against ss_cold or ff_hot is the
passives' alone. The model lines come from ``scripts/header.py``.

Benches
-------

The check decks that ``make check`` runs, the trim-path and power-down
decks of the sign-off configuration, and one lane of the trim bench run at
each crossing, one ngspice process a run folder and at most two at once:

================= ==========================================================
deck              block and what it shows
================= ==========================================================
{benches}
================= ==========================================================

The trim lane is the fine sign comparator alone (``benches/trim.py 3``),
because it is the most sensitive comparator at the fast corner. It searches
the trip point of each of its 32 codes in the whole array and ladder, with
the other seven trim gates on tap t16, and its trim figures are those of
the one comparator. No mismatch sample is run.

The converter benches (sndr, ramp and wake) are not run at the crossings.
Each takes its own trim search and 128 conversions of the whole adc_core,
about eight processes for half an hour at one corner, so the ramp and wake
rows stay covered at the sign-off corners alone. The kickback bench is not
run either.

Rows
----

A figure with a row is judged against it here, and a figure without one is
printed only. The rows are those of the specification and of the project:

- the trim, trim-path and power-down rows of the sign-off configuration
  (the power-down row is set at ff_hot and is held at every crossing here)
- comparator_decision and the settling and logic budgets of the strobe
  interval (design review, row 25)
- the rules that the check decks state for themselves (no wrong output, no
  glitch, no failed measure, rstb before the hold edges, the encoder
  latches closed before the decisions reset)

A run that stopped, or a row whose figure was not printed, is a miss.
Figures printed once for each sample or period (names ending in a number)
are left out of the tables below and kept in the summary file.
"""


def rst_table(header_row, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header_row, *rows)]
    rule = " ".join("=" * width for width in widths)
    lines = [rule, " ".join(str(cell).ljust(width) for cell, width in zip(header_row, widths)).rstrip(), rule]
    lines += [" ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return lines + [rule]


def value_text(value):
    return "not printed" if value is None else f"{value:.4g}"


def source_commit():
    """Last commit of the circuit and its benches, marked when the tree differs from it."""
    paths = ["cells", "spice", "benches", "scripts/header.py"]
    commit = subprocess.run(["git", "log", "-1", "--format=%h", "--"] + paths, cwd=ROOT, capture_output=True,
                            text=True, check=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--"] + paths, cwd=ROOT, capture_output=True,
                             text=True, check=True).stdout.strip()
    return commit + (" with local changes" if changed else "")


def report(crossings, decks):
    summary = ["crossing,deck,figure,value,limit,verdict,row"]
    misses = []
    sections = []
    for crossing in crossings:
        process, passive, vdd, temp = header.CORNERS[crossing]
        sections += [crossing, "-" * len(crossing), "",
                     f"{process} transistors, {passive} passives, {vdd:g} V, {temp:g} C.", ""]
        for deck in decks:
            stopped, lines = results(crossing, deck)
            status = OUT / crossing / deck / "status"
            wall = re.search(r"wall_s (\d+)", status.read_text()) if status.exists() else None
            sections += [f"{deck} ({BLOCKS[deck]})", "~" * (len(deck) + len(BLOCKS[deck]) + 3), ""]
            if stopped:
                said = "was not made" if stopped == "not run" else f"did not finish ({stopped})"
                sections += [f"The run {said}.", ""]
                misses.append(f"{crossing}, {deck}: the run {said}")
            elif wall:
                sections += [f"Schematic, {wall[1]} s of wall time.", ""]
            rows = []
            for name, value, limit, verdict, row in lines:
                summary.append(",".join([crossing, deck, name, "" if value is None else f"{value:.6g}", limit,
                                         verdict, f'"{row}"']))
                if verdict == "miss" and not stopped:
                    misses.append(f"{crossing}, {deck}: {name} = {value_text(value)}, {limit} ({row})")
                if not re.search(r"_\d+$", name):
                    rows.append((name, value_text(value), limit or "no row", verdict, row))
            if rows:
                sections += rst_table(("figure", "value", "limit", "verdict", "row"), rows) + [""]

    benches = "\n".join(f"{deck.ljust(17)} {BLOCKS[deck]}" for deck in decks)
    text = [INTRODUCTION.replace("{benches}", benches).replace("{commit}", source_commit()), "Misses", "------", ""]
    text += [f"- {miss}" for miss in misses] if misses else ["Every row holds at every crossing."]
    text += [""] + sections
    (ROOT / "doc" / "crossings.rst").write_text("\n".join(text).rstrip() + "\n")
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / "summary.csv").write_text("\n".join(summary) + "\n")
    print("\n".join(misses) if misses else "every row holds")
    return 1 if misses else 0


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("step", choices=("run", "report"))
    parser.add_argument("--crossings", nargs="+", default=list(header.CROSSINGS), choices=list(header.CORNERS))
    parser.add_argument("--decks", nargs="+", default=list(DECKS), choices=DECKS)
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2))
    arguments = parser.parse_args()
    if arguments.step == "run":
        run_all(arguments.crossings, arguments.decks, arguments.jobs)
    else:
        sys.exit(report(arguments.crossings, arguments.decks))


if __name__ == "__main__":
    main()
