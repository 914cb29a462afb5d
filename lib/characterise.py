#!/usr/bin/env python3
import argparse
import concurrent.futures
import dataclasses
import itertools
import json
import math
import os
import re
import subprocess
import sys
import threading
import time
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CONFIG = Path("signoff/logic_cells.toml")
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"

# THRESHOLDS AND GRIDS
SLEW_LOWER, SLEW_UPPER, MIDDLE = 0.2, 0.8, 0.5  # shares of the swing, rise and fall alike
SLEWS_NS = [0.05, 0.1, 0.2, 0.4, 0.7, 1.0, 1.4, 1.9, 2.4, 3.0]
LOADS_PF = [0.001, 0.002, 0.004, 0.007, 0.01, 0.014, 0.02, 0.03, 0.04, 0.05]
CONSTRAINT_SLEWS_NS = [0.05, 0.25, 1.0, 3.0]
QUICK = 50e-12  # slew of the edges that only lead up to a measurement
HISTORY_STEP = 5e-9  # between the edges that lead up to a measurement
SETTLE = 10e-9  # after a measured edge
LEAST_STEP = 2e-9  # least settling time that signoff gives a constraint trial
RESOLUTION = 0.5e-12  # of every bisection
FINAL_BAND = 0.2  # a stored level must end this close to its rail, as a share of the swing
GLITCH_BAND = 0.4  # an output that should stand may move this far
OPTIONS = "noinit klu method=gear reltol=1e-4 chgtol=1e-16 trtol=1"
MAX_STEP = 20e-12
BATCH = 48  # transients in one ngspice run


class SimulationError(RuntimeError):
    pass


# CORNERS

@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str
    cap: str
    lib: str


def read_corners(path):
    with open(path, "rb") as stream:
        config = tomllib.load(stream)
    corners = []
    for entry in config["corner"]:
        libs = [lib for lib in entry.get("lib", []) if "limpa_logic" in lib]
        if len(libs) != 1:
            raise SystemExit(f"corner {entry['name']} of {path} needs exactly one lib/limpa_logic__*.lib")
        corners.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                              entry.get("res", "nom"), entry.get("cap", "nom"), libs[0]))
    return corners, config["library"]


def model_lines(corner):
    """The cards of the kit's section for the corner, with absolute paths and the corner's passives."""
    text = KIT.read_text()
    section = re.search(rf"^\.lib {corner.process}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if not section:
        raise SystemExit(f"{KIT} has no section {corner.process}")
    lines = []
    for line in section[1].split("\n"):
        words = line.split()
        if line.startswith(".include"):
            line = f'.include "{KIT.parent / words[1].strip(chr(34) + chr(39))}"'
        elif not line.startswith("."):
            continue
        # The kit pairs high and low passives with typical transistors only, so they are swapped in here.
        if corner.res != "nom":
            line = line.replace("res_nom", f"res_{corner.res}").replace("res_typical", f"res_{corner.res}")
        if corner.cap != "nom":
            line = line.replace("cap_nom", f"cap_{corner.cap}").replace("cap_typical", f"cap_{corner.cap}")
        lines.append(line)
    return lines


# CELLS

@dataclasses.dataclass
class Gate:
    name: str
    inputs: list
    function: str  # Liberty
    logic: object  # levels -> output level

    output = "Y"
    storage = False


@dataclasses.dataclass
class FlipFlop:
    name: str
    inputs = ["D", "CLK", "RN"]
    output = "Q"
    storage = True


CELLS = {
    "logic_inv": Gate("logic_inv", ["A"], "!A", lambda v: 1 - v["A"]),
    "logic_nand2": Gate("logic_nand2", ["A", "B"], "!(A&B)", lambda v: 1 - (v["A"] & v["B"])),
    "logic_nor2": Gate("logic_nor2", ["A", "B"], "!(A|B)", lambda v: 1 - (v["A"] | v["B"])),
    "logic_dffr": FlipFlop("logic_dffr"),
}


def ports_of(netlist, name):
    text = Path(netlist).read_text(errors="replace")
    text = re.sub(r"\n\+", " ", text)
    found = re.search(rf"(?im)^\.subckt\s+{re.escape(name)}\s+(.*)$", text)
    if not found:
        raise SystemExit(f"{netlist} has no .subckt {name}")
    return [word for word in found[1].split() if "=" not in word]


# WAVEFORMS AND DECKS

def ramp_length(slew):
    """A straight ramp over the whole swing whose slew between the thresholds is slew."""
    return slew / (SLEW_UPPER - SLEW_LOWER)


def waveform(level, edges, vdd):
    """PWL points of an input that starts at level and turns over at each (time of its middle crossing, slew).

    Edges that overlap are summed and clipped to the rails, so a short pulse with slow edges is a triangle.
    """
    ramps = []
    for count, (middle, slew) in enumerate(sorted(edges)):
        length = ramp_length(slew)
        sign = 1 if (level + count) % 2 == 0 else -1
        ramps.append((middle - MIDDLE * length, middle + (1 - MIDDLE) * length, sign))
    times = sorted({0.0, 1.0, *(end for begin, finish, _ in ramps for end in (begin, finish) if end > 0)})
    points = []
    for moment in times:
        share = level + sum(sign * min(max((moment - begin) / (finish - begin), 0.0), 1.0) for begin, finish, sign in ramps)
        points.append((moment, min(max(share, 0.0), 1.0) * vdd))
    return points


@dataclasses.dataclass
class Trial:
    start: dict  # input levels at time zero
    edges: list  # (pin, time of its middle crossing, slew); each turns the pin over
    load: float  # farads on the output
    stop: float
    measures: dict  # label: the words after 'meas tran LABEL'

    def sources(self, vdd):
        return {pin: waveform(level, [(moment, slew) for name, moment, slew in self.edges if name == pin], vdd)
                for pin, level in self.start.items()}


def pwl_text(points):
    return " ".join(f"{moment:.12g} {volts:.9g}" for moment, volts in points)


def crossing(node, volts, rising, which, after):
    return f"when v({node})={volts:.9g} {'rise' if rising else 'fall'}={which} td={after:.12g}"


MEASURE = re.compile(r"^\s*([a-z]\w*)\s*=\s*(\S+)")
FAILED = re.compile(r"^\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)", re.I)
ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|no such command|unable to open|"
                   r"could not find a valid modelname|undefined parameter|too (few|many) parameters", re.I)


def read_measures(text, labels):
    """{label: value} for every label, from ngspice's output. A measure that failed, is missing or is no number raises."""
    failed = [match[1] or match[2] for match in map(FAILED.match, text.split("\n")) if match]
    if failed:
        raise SimulationError(f"measure {failed[0].lower()} failed")
    found = {}
    for line in text.split("\n"):
        match = MEASURE.match(line)
        if match and match[1].lower() in labels:
            try:
                value = float(match[2])
            except ValueError:
                raise SimulationError(f"measure {match[1]} reads {match[2]!r}, which is no number") from None
            if not math.isfinite(value):
                raise SimulationError(f"measure {match[1]} is {value}")
            found[match[1].lower()] = value
    if missing := [label for label in labels if label not in found]:
        raise SimulationError(f"ngspice printed no {missing[0]}")
    return found


def spice_errors(text):
    return [line.strip() for line in text.split("\n") if ERROR.search(line) and not FAILED.match(line)]


class Runner:
    def __init__(self, workers, scratch):
        self.gate, self.scratch, self.count, self.lock = threading.Semaphore(workers), scratch, 0, threading.Lock()
        scratch.mkdir(parents=True, exist_ok=True)
        (scratch / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
        self.environment = os.environ | {"SPICE_USERINIT_DIR": str(scratch), "OMP_NUM_THREADS": "1"}

    def run(self, deck, text):
        deck.parent.mkdir(parents=True, exist_ok=True)
        deck.write_text(text)
        log = deck.with_suffix(".log")
        with self.gate:
            with open(log, "w") as stream:
                done = subprocess.run(["ngspice", "-b", str(deck)], stdout=stream, stderr=subprocess.STDOUT,
                                      cwd=deck.parent, env=self.environment)
        with self.lock:
            self.count += 1
        output = log.read_text(errors="replace")
        if errors := spice_errors(output):
            raise SimulationError(f"{log}: {errors[0]}")
        if done.returncode:
            raise SimulationError(f"{log}: ngspice exited with {done.returncode}")
        return output


class Bench:
    """One cell at one corner."""

    def __init__(self, cell, corner, netlist, runner):
        self.cell, self.corner, self.netlist, self.runner = cell, corner, Path(netlist).resolve(), runner
        self.ports = ports_of(self.netlist, cell.name)
        self.folder = runner.scratch / corner.name / cell.name
        self.models = runner.scratch / "models" / f"{corner.name}.spice"
        self.vdd, self.light = corner.vdd, LOADS_PF[0] * 1e-12

    def header(self, title):
        return [f"* {title}", f'.include "{self.models}"', f".temp {self.corner.temp:g}", f'.include "{self.netlist}"']

    def run_all(self, stem, trials, pool):
        """[{label: value}] for each trial, in runs of BATCH that share the pool."""
        parts = [pool.submit(self._run, f"{stem}-{part // BATCH}", trials[part:part + BATCH]) for part in range(0, len(trials), BATCH)]
        return [result for future in parts for result in future.result()]

    def _run(self, stem, trials):
        out = self.cell.output.lower()
        first = trials[0].sources(self.vdd)
        lines = self.header(f"{self.cell.name} at {self.corner.name}, {stem}")
        lines += [f"xdut {' '.join(port.lower() for port in self.ports)} {self.cell.name}",
                  f"vvdd vdd 0 {self.vdd:g}", "vvss vss 0 0"]
        lines += [f"v{pin.lower()} {pin.lower()} 0 pwl({pwl_text(points)})" for pin, points in first.items()]
        lines += [f"cload {out} 0 {trials[0].load:.9g}", f".option {OPTIONS}", ".control"]
        labels = []
        for number, trial in enumerate(trials):
            for pin, points in trial.sources(self.vdd).items():
                lines.append(f"alter @v{pin.lower()}[pwl] = [ {pwl_text(points)} ]")
            lines += [f"alter cload = {trial.load:.9g}", f"tran {MAX_STEP / 10:.6g} {trial.stop:.12g} 0 {MAX_STEP:.6g}"]
            for label, words in trial.measures.items():
                lines.append(f"meas tran m{number}_{label} {words}")
                labels.append(f"m{number}_{label}")
            lines.append("destroy all")
        lines += ["quit", ".endc", ".end", ""]
        output = self.runner.run(self.folder / f"{stem}.sp", "\n".join(lines))
        values = read_measures(output, labels)
        return [{label: values[f"m{number}_{label}"] for label in trial.measures} for number, trial in enumerate(trials)]


# PATHS TO A STATE

def walk(path, start_time=1e-9):
    """(start levels, quick edges, time of the last) for a list of input vectors, a step apart."""
    start, edges, moment = dict(path[0]), [], start_time - HISTORY_STEP
    for before, after in zip(path, path[1:]):
        moment += HISTORY_STEP
        edges += [(pin, moment, QUICK) for pin in after if after[pin] != before[pin]]
    return start, edges, max(moment, 0.0)


def flop(d, clk, rn):
    return {"D": d, "CLK": clk, "RN": rn}


def flop_ways(d, clk, rn, q):
    """Input sequences that leave the flip-flop with these inputs and Q, by different routes."""
    if not rn:
        ways = [[flop(d, clk, 0)], [flop(1, 0, 0), flop(1, 0, 1), flop(1, 1, 1), flop(d, 1, 1), flop(d, clk, 1), flop(d, clk, 0)]]
    else:
        clocked = [flop(q, 0, 0), flop(q, 0, 1), flop(q, 1, 1)]
        ways = [clocked + ([flop(d, 1, 1)] if clk else [flop(q, 0, 1), flop(d, 0, 1)]),
                clocked + [flop(d, 1, 1)] + ([] if clk else [flop(d, 0, 1)])]
        if not q:
            ways.insert(0, [flop(d, clk, 0), flop(d, clk, 1)])
    unique = []
    for way in ways:
        way = [vector for at, vector in enumerate(way) if at == 0 or vector != way[at - 1]]
        if way not in unique:
            unique.append(way)
    return unique


def gate_ways(cell, start):
    """From the state itself, and from each state one input away."""
    ways = [[dict(start)]]
    for pin in cell.inputs:
        ways.append([dict(start, **{pin: 1 - start[pin]}), dict(start)])
    return ways


def slowest(results):
    """The result with the longest delay, the slowest way to the edge."""
    return max(results, key=lambda result: result["delay"])


def middle_of(values):
    """A value between the least and the greatest, at their geometric mean."""
    low, high = min(values), max(values)
    if low <= 0:
        raise SimulationError(f"a capacitance of {low:g} F")
    return math.sqrt(low * high)


# DELAY TABLES

@dataclasses.dataclass
class Arc:
    related: str
    kind: str  # combinational, rising_edge, clear
    sense: str
    starts: dict  # output edge (1 rise, 0 fall): [start states]


def arcs_of(cell):
    if not cell.storage:
        found = []
        for pin in cell.inputs:
            starts = {0: [], 1: []}
            for levels in itertools.product((0, 1), repeat=len(cell.inputs)):
                before = dict(zip(cell.inputs, levels))
                after = dict(before, **{pin: 1 - before[pin]})
                if cell.logic(before) != cell.logic(after):
                    starts[cell.logic(after)].append(before)
            found.append(Arc(pin, "combinational", "negative_unate", starts))
        return found
    return [Arc("CLK", "rising_edge", "non_unate", {1: [(1, 0, 1, 0)], 0: [(0, 0, 1, 1)]}),
            Arc("RN", "clear", "positive_unate", {0: [(d, clk, 1, 1) for d in (0, 1) for clk in (0, 1)]})]


def ways_to(bench, start):
    if bench.cell.storage:
        return flop_ways(*start)
    return gate_ways(bench.cell, start)


def edge_trial(way, pin, slew):
    """Start levels and edges of a walk that ends in an edge of pin, and the time of that edge's middle crossing."""
    start, edges, last = walk(way)
    moment = last + HISTORY_STEP + MIDDLE * ramp_length(slew) if len(way) > 1 else 1e-9 + ramp_length(slew)
    return start, edges + [(pin, moment, slew)], moment


def delay_trials(bench, arc, edge, slews, loads):
    out, vdd, keys, trials = bench.cell.output.lower(), bench.vdd, [], []
    for start in arc.starts[edge]:
        for way in ways_to(bench, start):
            levels = way[-1]
            for slew, load in itertools.product(slews, loads):
                begin, edges, moment = edge_trial(way, arc.related, slew)
                after = moment - MIDDLE * ramp_length(slew)
                measures = {"last": crossing(out, MIDDLE * vdd, edge, "last", after),
                            "lower": crossing(out, (SLEW_LOWER if edge else SLEW_UPPER) * vdd, edge, 1, after),
                            "upper": crossing(out, (SLEW_UPPER if edge else SLEW_LOWER) * vdd, edge, 1, after)}
                trials.append(Trial(begin, edges, load, moment + ramp_length(slew) + SETTLE, measures))
                keys.append((slew, load, moment, tuple(levels.values())))
    return keys, trials


def tables_from(keys, results, slews, loads):
    """Delay and slew tables, each entry from the slowest way there."""
    entries = {}
    for (slew, load, moment, _), found in zip(keys, results):
        entries.setdefault((slew, load), []).append({"delay": found["last"] - moment, "slew": abs(found["upper"] - found["lower"])})
    delay = np.array([[slowest(entries[slew, load])["delay"] for load in loads] for slew in slews])
    transition = np.array([[slowest(entries[slew, load])["slew"] for load in loads] for slew in slews])
    return delay, transition


def characterise_arcs(bench, pool, slews, loads):
    found = []
    for arc in arcs_of(bench.cell):
        tables = {}
        for edge in sorted(arc.starts, reverse=True):
            keys, trials = delay_trials(bench, arc, edge, slews, loads)
            results = bench.run_all(f"arc-{arc.related}-{'rise' if edge else 'fall'}", trials, pool)
            tables[edge] = tables_from(keys, results, slews, loads)
        found.append((arc, tables))
    return found


def interpolate(table, slews, loads, slew, load):
    """Bilinear, as STA reads a table."""
    row = [np.interp(load, loads, table[at]) for at in range(len(slews))]
    return float(np.interp(slew, slews, row))


def within(stated, measured):
    """The error as a share of what signoff allows: 5 % of ngspice, or 2 ps where that is more."""
    return abs(stated - measured) / max(0.05 * abs(measured), 2e-12)


def characterise_between(bench, pool, arcs, slews, loads):
    """Each table against ngspice halfway between its grid points, where STA interpolates."""
    middles = [[(low + high) / 2 for low, high in zip(index, index[1:])] for index in (slews, loads)]
    found = {}
    for arc, tables in arcs:
        for edge, grid in tables.items():
            keys, trials = delay_trials(bench, arc, edge, *middles)
            measured = tables_from(keys, bench.run_all(f"between-{arc.related}-{'rise' if edge else 'fall'}", trials, pool), *middles)
            for kind, stated, actual in zip(("delay", "slew"), grid, measured):
                errors = [(within(interpolate(stated, slews, loads, slew, load), actual[i, j]),
                           interpolate(stated, slews, loads, slew, load) / actual[i, j] - 1, slew, load)
                          for i, slew in enumerate(middles[0]) for j, load in enumerate(middles[1])]
                share, relative, slew, load = max(errors)
                found[f"{arc.related}/{'rise' if edge else 'fall'}/{kind}"] = {
                    "share_of_allowed": round(share, 3), "error_pct": round(100 * relative, 2),
                    "largest_pct": round(100 * max(abs(error[1]) for error in errors), 2), "slew_ns": slew / 1e-9, "load_pf": load / 1e-12}
    return found


# CAPACITANCE

def capacitance_trials(bench, load):
    cell, trials = bench.cell, []
    for pin in cell.inputs:
        if cell.storage:
            states = [(d, clk, rn, q) for d, clk, rn, q in itertools.product((0, 1), repeat=4) if rn or not q]
        else:
            states = [dict(zip(cell.inputs, levels)) for levels in itertools.product((0, 1), repeat=len(cell.inputs))]
        for state in states:
            way = flop_ways(*state)[0] if cell.storage else [state]
            begin, edges, moment = edge_trial(way, pin, QUICK)
            start = moment - ramp_length(QUICK)
            trials.append((pin, Trial(begin, edges, load, moment + SETTLE,
                                      {"charge": f"integ i(v{pin.lower()}) from={start:.12g} to={moment + SETTLE - 1e-12:.12g}"})))
    return trials


def characterise_capacitance(bench, pool, load):
    trials = capacitance_trials(bench, load)
    results = bench.run_all("capacitance", [trial for _, trial in trials], pool)
    charges = {}
    for (pin, _), found in zip(trials, results):
        charges.setdefault(pin, []).append(abs(found["charge"]) / bench.vdd)
    return {pin: middle_of(values) for pin, values in charges.items()}, charges


# LEAKAGE

def leakage_states(cell):
    if cell.storage:
        return [dict(flop(d, clk, rn), Q=q) for d, clk, rn, q in itertools.product((0, 1), repeat=4) if rn or not q]
    return [dict(zip(cell.inputs, levels)) for levels in itertools.product((0, 1), repeat=len(cell.inputs))]


def characterise_leakage(bench):
    """Watts from every source at each state, from one operating point with a copy of the cell per state."""
    cell, vdd, lines, prints = bench.cell, bench.vdd, bench.header(f"{bench.cell.name} at {bench.corner.name}, leakage"), []
    states = leakage_states(cell)
    if cell.storage:
        nets = set(re.findall(r"\S+", re.sub(r"(?m)^[.*].*$", "", bench.netlist.read_text().lower())))
        if missing := {"a", "t"} - nets:
            raise SimulationError(f"{bench.netlist} has no storage net {missing.pop().upper()}")
    for number, state in enumerate(states):
        nodes = {port: f"{port.lower()}_{number}" for port in bench.ports}
        lines.append(f"x{number} {' '.join(nodes[port] for port in bench.ports)} {cell.name}")
        sources = {"VDD": vdd, "VSS": 0.0} | {pin: vdd * state[pin] for pin in cell.inputs}
        lines += [f"v{port.lower()}_{number} {nodes[port]} 0 {volts:g}" for port, volts in sources.items()]
        if cell.storage:
            # Both latches are bistable at DC, so each is steered by its storage net: A of the master is the
            # inverse of Q while CLK is high and of D while it is low, and T of the slave equals Q.
            held = {"Q": state["Q"], "A": 1 - (state["Q"] if state["CLK"] else state["D"]), "T": state["Q"]}
            lines += [f".nodeset v({nodes['Q']})={vdd * held['Q']:g} v(x{number}.a)={vdd * held['A']:g} v(x{number}.t)={vdd * held['T']:g}"]
        terms = " ".join(f"- {volts:g} * i(v{port.lower()}_{number})" for port, volts in sources.items() if volts)
        prints += [f"let leak{number} = 0 {terms}", f"let out{number} = v({nodes[cell.output]})", f"print leak{number} out{number}"]
    lines += [".option klu itl1=1000 gmin=1e-15 abstol=1e-15 vntol=1e-9", ".control", "op", *prints, "quit", ".endc", ".end", ""]
    output = bench.runner.run(bench.folder / "leakage.sp", "\n".join(lines))
    values = read_measures(output, [f"{kind}{number}" for number in range(len(states)) for kind in ("leak", "out")])
    found = []
    for number, state in enumerate(states):
        level = state["Q"] if cell.storage else cell.logic(state)
        if abs(values[f"out{number}"] - vdd * level) > 0.1 * vdd:
            raise SimulationError(f"{cell.name} does not hold its output in leakage state {state}")
        found.append((state, values[f"leak{number}"]))
    return found


# CONSTRAINTS

class Bisection:
    """The least gap at which a case works, between one that fails and one that works."""

    def __init__(self, fails, works, resolution=RESOLUTION):
        if fails >= works:
            raise ValueError("the failing end must lie below the working end")
        self.fails, self.works, self.resolution, self.checked = fails, works, resolution, False

    @property
    def done(self):
        return self.checked and self.works - self.fails <= self.resolution

    def probes(self):
        if not self.checked:
            return [self.fails, self.works]
        return [] if self.done else [(self.fails + self.works) / 2]

    def record(self, outcomes):
        """outcomes: {gap: whether the cell worked}, for the gaps of probes()."""
        if not self.checked:
            if outcomes[self.fails] or not outcomes[self.works]:
                raise SimulationError(f"no change between {self.fails:g} s and {self.works:g} s")
            self.checked = True
            return
        for gap, worked in outcomes.items():
            if worked:
                self.works = gap
            else:
                self.fails = gap


@dataclasses.dataclass
class Race:
    """Two edges whose order decides what the flip-flop stores."""

    table: str  # setup_rising.rise and so on
    start: tuple  # D CLK RN Q
    first: str
    second: str
    final: int  # Q at the end, when the cell works
    related: str
    constrained: str

    @property
    def standing(self):
        return self.start[3] == self.final


def races():
    found = []
    for d in (0, 1):
        edge = "rise" if d else "fall"
        found.append(Race(f"setup_rising.{edge}", (1 - d, 0, 1, 1 - d), "D", "CLK", d, "CLK", "D"))
        found += [Race(f"hold_rising.{edge}", (1 - d, 0, 1, q), "CLK", "D", 1 - d, "CLK", "D") for q in (0, 1)]
        found.append(Race("min_pulse_width.CLK.rise", (d, 0, 1, 1 - d), "CLK", "CLK", d, "CLK", "CLK"))
        found.append(Race("min_pulse_width.CLK.fall", (d, 1, 1, 1 - d), "CLK", "CLK", d, "CLK", "CLK"))
        found += [Race("min_pulse_width.RN.fall", (d, clk, 1, 1), "RN", "RN", 0, "RN", "RN") for clk in (0, 1)]
    found.append(Race("recovery_rising.rise", (1, 0, 0, 0), "RN", "CLK", 1, "CLK", "RN"))
    found.append(Race("removal_rising.rise", (1, 0, 0, 0), "CLK", "RN", 0, "CLK", "RN"))
    return found


@dataclasses.dataclass
class Search:
    race: Race
    way: list
    slews: dict  # pin: slew
    bisection: Bisection


def race_trial(bench, search, gap, step):
    race, vdd, out = search.race, bench.vdd, bench.cell.output.lower()
    longest = max(ramp_length(slew) for slew in search.slews.values())
    start, edges, last = walk(search.way)
    first = last + HISTORY_STEP + longest + max(0.0, -gap)
    second = first + gap
    edges = edges + [(race.first, first, search.slews[race.first]), (race.second, second, search.slews[race.second])]
    stop = max(first, second) + longest + step
    measures = {"final": f"find v({out}) at={stop - 1e-12:.12g}"}
    if race.standing:
        measures["glitch"] = f"{'min' if race.final else 'max'} v({out}) from={min(first, second) - longest:.12g} to={stop - 1e-12:.12g}"
    return Trial(start, edges, bench.light, stop, measures)


def worked(bench, race, found):
    vdd = bench.vdd
    if abs(found["final"] - vdd * race.final) > FINAL_BAND * vdd:
        return False
    return not race.standing or abs(found["glitch"] - vdd * race.final) < GLITCH_BAND * vdd


def constraint_searches(slews):
    searches = []
    for race in races():
        pulse = race.first == race.second
        for way in flop_ways(*race.start):
            for related in slews:
                for constrained in [related] if pulse else slews:
                    longest = max(ramp_length(related), ramp_length(constrained))
                    fails, works = (0.0, 2 * longest + 6e-9) if pulse else (-2 * longest - 4e-9, 2 * longest + 6e-9)
                    searches.append(Search(race, way, {race.related: related, race.constrained: constrained},
                                           Bisection(fails, works)))
    return searches


def characterise_constraints(bench, pool, slews, step, log):
    searches = constraint_searches(slews)
    for round_number in itertools.count():
        asked = [(search, gap) for search in searches for gap in search.bisection.probes()]
        if not asked:
            break
        results = bench.run_all(f"race{round_number}", [race_trial(bench, search, gap, step) for search, gap in asked], pool)
        outcomes = {}
        for (search, gap), found in zip(asked, results):
            outcomes.setdefault(id(search), {})[gap] = worked(bench, search.race, found)
        for search in searches:
            if id(search) in outcomes:
                search.bisection.record(outcomes[id(search)])
        log(f"{bench.corner.name} {bench.cell.name}: constraint round {round_number}, {len(asked)} trials")
    found = {}
    for search in searches:
        key = (search.race.table, search.slews[search.race.related], search.slews[search.race.constrained])
        found[key] = max(found.get(key, -math.inf), search.bisection.works)
    return found


# AREA

def area_of(gds, name):
    """The area of the cell's LEF abstract beside its GDS, which signoff compares with Liberty's."""
    lef = Path(gds).parent.parent / "lef" / f"{name}.lef"
    if not lef.exists():
        return None
    size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", lef.read_text(), re.M)
    if not size:
        raise SystemExit(f"{lef} gives no SIZE")
    return float(size[1]) * float(size[2])


# LIBERTY

def numbers(values, scale):
    return ", ".join(f"{value / scale:.6g}" for value in values)


def table_text(kind, template, values, scale, indent):
    pad = " " * indent
    rows = np.atleast_2d(values)
    body = f", \\\n{pad}  ".join(f'"{numbers(row, scale)}"' for row in rows)
    return [f"{pad}{kind} ({template}) {{", f"{pad}  values ( \\", f"{pad}  {body} \\", f"{pad}  );", f"{pad}}}"]


def liberty(corner, results, slews, loads, constraint_slews):
    lines = [
        "/* Generated by lib/characterise.py from ngspice runs of the cells' netlists; do not edit by hand. */",
        "library (limpa_logic) {",
        "  technology (cmos);",
        "  delay_model : table_lookup;",
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        '  current_unit : "1mA";',
        '  pulling_resistance_unit : "1kohm";',
        '  leakage_power_unit : "1nW";',
        "  capacitive_load_unit (1, pf);",
        "  nom_process : 1;",
        f"  nom_temperature : {corner.temp:g};",
        f"  nom_voltage : {corner.vdd:g};",
        f"  operating_conditions ({corner.name}) {{",
        "    process : 1;",
        f"    temperature : {corner.temp:g};",
        f"    voltage : {corner.vdd:g};",
        "  }",
        f"  default_operating_conditions : {corner.name};",
        f"  voltage_map (VDD, {corner.vdd:g});",
        "  voltage_map (VSS, 0);",
    ]
    for edge in ("rise", "fall"):
        lines += [f"  input_threshold_pct_{edge} : {100 * MIDDLE:g};", f"  output_threshold_pct_{edge} : {100 * MIDDLE:g};",
                  f"  slew_lower_threshold_pct_{edge} : {100 * SLEW_LOWER:g};", f"  slew_upper_threshold_pct_{edge} : {100 * SLEW_UPPER:g};"]
    lines += ["  slew_derate_from_library : 1;", "  default_fanout_load : 1;", "  default_inout_pin_cap : 0;",
              "  default_input_pin_cap : 0;", "  default_output_pin_cap : 0;", "  default_leakage_power_density : 0;",
              f"  default_max_transition : {slews[-1] / 1e-9:g};"]
    lines += [f"  lu_table_template (delay_{len(slews)}x{len(loads)}) {{", "    variable_1 : input_net_transition;",
              "    variable_2 : total_output_net_capacitance;", f'    index_1 ("{numbers(slews, 1e-9)}");',
              f'    index_2 ("{numbers(loads, 1e-12)}");', "  }"]
    size = len(constraint_slews)
    lines += [f"  lu_table_template (constraint_{size}x{size}) {{", "    variable_1 : related_pin_transition;",
              "    variable_2 : constrained_pin_transition;", f'    index_1 ("{numbers(constraint_slews, 1e-9)}");',
              f'    index_2 ("{numbers(constraint_slews, 1e-9)}");', "  }"]
    lines += [f"  lu_table_template (pulse_{size}) {{", "    variable_1 : related_pin_transition;",
              f'    index_1 ("{numbers(constraint_slews, 1e-9)}");', "  }"]
    for name, found in results.items():
        lines += cell_text(CELLS[name], found, slews, loads, constraint_slews)
    lines += ["}", ""]
    return "\n".join(lines)


def when_text(state):
    return "&".join(pin if level else f"!{pin}" for pin, level in state.items())


def cell_text(cell, found, slews, loads, constraint_slews):
    delay_template, size = f"delay_{len(slews)}x{len(loads)}", len(constraint_slews)
    area = found["area"] if found["area"] is not None else 0.0
    lines = [f"  cell ({cell.name}) {{", f"    area : {area:.4f};",
             "    pg_pin (VDD) {", "      pg_type : primary_power;", "      voltage_name : VDD;", "    }",
             "    pg_pin (VSS) {", "      pg_type : primary_ground;", "      voltage_name : VSS;", "    }"]
    if cell.storage:
        lines += ["    ff (IQ, IQN) {", '      next_state : "D";', '      clocked_on : "CLK";', '      clear : "!RN";', "    }"]
    leakage = found["leakage"]
    lines.append(f"    cell_leakage_power : {np.mean([watts for _, watts in leakage]) / 1e-9:.6g};")
    for state, watts in leakage:
        lines += ["    leakage_power () {", f'      when : "{when_text(state)}";', f"      value : {watts / 1e-9:.6g};",
                  "      related_pg_pin : VDD;", "    }"]
    constraints = found.get("constraints", {})

    def constraint(table):
        return np.array([[constraints[table, related, pin] for pin in constraint_slews] for related in constraint_slews])

    def pulse(table):
        return np.array([constraints[table, slew, slew] for slew in constraint_slews])

    for pin in cell.inputs:
        lines += [f"    pin ({pin}) {{", "      direction : input;", "      related_power_pin : VDD;",
                  "      related_ground_pin : VSS;", f"      capacitance : {found['capacitance'][pin] / 1e-12:.6g};"]
        if cell.storage and pin == "CLK":
            lines.append("      clock : true;")
        if cell.storage:
            groups = {"D": [("CLK", "setup_rising", ("rise", "fall")), ("CLK", "hold_rising", ("rise", "fall"))],
                      "CLK": [("CLK", "min_pulse_width", ("rise", "fall"))],
                      "RN": [("CLK", "recovery_rising", ("rise",)), ("CLK", "removal_rising", ("rise",)),
                             ("RN", "min_pulse_width", ("fall",))]}[pin]
            for related, kind, edges in groups:
                lines += ["      timing () {", f'        related_pin : "{related}";', f"        timing_type : {kind};"]
                for edge in edges:
                    if kind == "min_pulse_width":
                        lines += table_text(f"{edge}_constraint", f"pulse_{size}", pulse(f"{kind}.{pin}.{edge}"), 1e-9, 8)
                    else:
                        lines += table_text(f"{edge}_constraint", f"constraint_{size}x{size}", constraint(f"{kind}.{edge}"), 1e-9, 8)
                lines.append("      }")
        lines.append("    }")
    lines += [f"    pin ({cell.output}) {{", "      direction : output;", "      related_power_pin : VDD;",
              "      related_ground_pin : VSS;", f'      function : "{"IQ" if cell.storage else cell.function}";',
              f"      max_capacitance : {loads[-1] / 1e-12:g};", f"      max_transition : {slews[-1] / 1e-9:g};"]
    for arc, tables in found["arcs"]:
        lines += ["      timing () {", f'        related_pin : "{arc.related}";', f"        timing_sense : {arc.sense};"]
        if arc.kind != "combinational":
            lines.append(f"        timing_type : {arc.kind};")
        for edge in sorted(tables, reverse=True):
            delay, transition = tables[edge]
            name = "rise" if edge else "fall"
            lines += table_text(f"cell_{name}", delay_template, delay, 1e-9, 8)
            lines += table_text(f"{name}_transition", delay_template, transition, 1e-9, 8)
        lines.append("      }")
    lines += ["    }", "  }"]
    return lines


# RUN

def signoff_step(arcs, light):
    """The settling time that signoff gives each trial: at least 2 ns, and 4 delays and 5 slews at the lightest load."""
    longest = LEAST_STEP
    for _, tables in arcs:
        for delay, transition in tables.values():
            longest = max(longest, 4 * np.interp(light, LOADS, delay[0]) + 5 * np.interp(light, LOADS, transition[0]))
    return longest


SLEWS = [value * 1e-9 for value in SLEWS_NS]
LOADS = [value * 1e-12 for value in LOADS_PF]
CONSTRAINT_SLEWS = [value * 1e-9 for value in CONSTRAINT_SLEWS_NS]


def characterise(bench, pool, log, gds, between=False):
    found = {"area": area_of(gds, bench.cell.name)}
    found["leakage"] = characterise_leakage(bench)
    found["capacitance"], found["charges"] = characterise_capacitance(bench, pool, LOADS[0])
    log(f"{bench.corner.name} {bench.cell.name}: capacitance and leakage done")
    found["arcs"] = characterise_arcs(bench, pool, SLEWS, LOADS)
    log(f"{bench.corner.name} {bench.cell.name}: delay tables done")
    if bench.cell.storage:
        step = signoff_step(found["arcs"], LOADS[0])
        found["constraints"] = characterise_constraints(bench, pool, CONSTRAINT_SLEWS, step, log)
        log(f"{bench.corner.name} {bench.cell.name}: constraints done")
    if between:
        found["between"] = characterise_between(bench, pool, found["arcs"], SLEWS, LOADS)
        worst = max(found["between"].items(), key=lambda item: item[1]["share_of_allowed"])
        log(f"{bench.corner.name} {bench.cell.name}: between grid points, {worst[0]} is worst at {worst[1]['error_pct']:+.2f} %, "
            f"{worst[1]['share_of_allowed']:.2f} of what signoff allows")
    return found


def summary(found):
    """The figures, as JSON, for the notes and for comparisons between runs."""
    arcs = {f"{arc.related}/{'rise' if edge else 'fall'}": {"delay_ns": (delay / 1e-9).round(6).tolist(), "slew_ns": (slew / 1e-9).round(6).tolist()}
            for arc, tables in found["arcs"] for edge, (delay, slew) in tables.items()}
    text = {"area_um2": found["area"], "capacitance_ff": {pin: value / 1e-15 for pin, value in found["capacitance"].items()},
            "charges_ff": {pin: [value / 1e-15 for value in values] for pin, values in found["charges"].items()},
            "leakage_nw": [[when_text(state), watts / 1e-9] for state, watts in found["leakage"]], "arcs": arcs}
    if "between" in found:
        text["between"] = found["between"]
    if "constraints" in found:
        text["constraints_ns"] = {f"{table} {related / 1e-9:g} {constrained / 1e-9:g}": value / 1e-9
                                  for (table, related, constrained), value in found["constraints"].items()}
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description="Characterise the logic cells in ngspice and write their Liberty files.")
    parser.add_argument("--workers", type=int, default=2, help="ngspice processes at a time (default 2)")
    parser.add_argument("--corner", action="append", help="only this corner (repeatable)")
    parser.add_argument("--cell", action="append", help="only this cell (repeatable)")
    parser.add_argument("--netlist", action="append", default=[], metavar="CELL=PATH",
                        help="netlist of a cell (default build/extracted/CELL.spice)")
    parser.add_argument("--schematic", action="store_true", help="characterise cells/CELL.spice, with no parasitics")
    parser.add_argument("--between", action="store_true", help="also compare the delay tables with ngspice between grid points")
    parser.add_argument("--out", default="lib", help="folder of the Liberty files (default lib)")
    parser.add_argument("--scratch", default="build/characterise", help="folder of the decks and logs")
    args = parser.parse_args(argv)
    os.chdir(ROOT)
    if args.workers < 1:
        parser.error("--workers is at least 1")

    corners, library = read_corners(CONFIG)
    corners = [corner for corner in corners if not args.corner or corner.name in args.corner]
    names = [name for name in library["cells"] if not args.cell or name in args.cell]
    if unknown := [name for name in names if name not in CELLS]:
        parser.error(f"no description of {unknown[0]}")
    given = dict(entry.split("=", 1) for entry in args.netlist)
    netlists = {name: Path(given.get(name) or (f"cells/{name}.spice" if args.schematic else f"build/extracted/{name}.spice")) for name in names}
    if missing := [str(path) for path in netlists.values() if not path.exists()]:
        raise SystemExit(f"no netlist {missing[0]}; run signoff extract {CONFIG} first, or give --schematic")

    scratch = Path(args.scratch)
    runner, started, lock = Runner(args.workers, scratch.resolve()), time.time(), threading.Lock()
    (scratch / "models").mkdir(parents=True, exist_ok=True)
    for corner in corners:
        (scratch / "models" / f"{corner.name}.spice").write_text("\n".join(model_lines(corner)) + "\n")

    def log(text):
        with lock:
            print(f"{time.time() - started:7.0f} s  {text}", flush=True)

    for name, path in netlists.items():
        log(f"{name}: {path}")
    jobs = [(name, corner) for corner in corners for name in names]
    results = {}
    # The sweeps of every cell and corner share one pool of ngspice runs, which the semaphore limits.
    with concurrent.futures.ThreadPoolExecutor(len(jobs)) as outer, concurrent.futures.ThreadPoolExecutor(4 * args.workers) as pool:
        futures = {outer.submit(characterise, Bench(CELLS[name], corner, netlists[name], runner), pool, log,
                                library["layout"].replace("{cell}", name), args.between): (name, corner) for name, corner in jobs}
        for future in concurrent.futures.as_completed(futures):
            name, corner = futures[future]
            results[name, corner.name] = future.result()

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for corner in corners:
        found = {name: results[name, corner.name] for name in names}
        if placeholder := [name for name in names if found[name]["area"] is None]:
            log(f"{corner.name}: no layout of {', '.join(placeholder)}, so their area is 0")
        path = out / Path(corner.lib).name
        path.write_text(liberty(corner, found, SLEWS, LOADS, CONSTRAINT_SLEWS))
        (scratch / f"{corner.name}.json").write_text(json.dumps({name: summary(value) for name, value in found.items()}, indent=1))
        log(f"wrote {path}")
    log(f"{runner.count} ngspice runs with {args.workers} workers, {(time.time() - started) / 60:.1f} min, netlists: "
        + ", ".join(str(path) for path in netlists.values()))


if __name__ == "__main__":
    sys.exit(main())
