import math
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from . import char, corners, ngspice, outputs

BENCHES = Path("benches")
EXTRACTED = "build/extracted/{cell}.spice"
KIT_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"

STEP_PS = 2  # largest time step of every transient

# An edge's slowest delay must end inside this share of the time to the next
# edge, or the window's peak and charge would run into the next edge.
SETTLE_SHARE = 0.75

KIT_DELAY_CELLS = {digit: f"sg13g2_dlygate4sd{digit}_1" for digit in "123"}
DRIVER = "sg13g2_inv_1"
COMPARED = {"hf1": "dly_hf1", "hf2": "dly_hf2", "sd1": "sg13g2_dlygate4sd1_1", "sd2": "sg13g2_dlygate4sd2_1"}
OUR_CELLS = ("hf1", "hf2")
KIT_MUX = "sg13g2_mux4_1"
KIT_CELLS = (DRIVER, *KIT_DELAY_CELLS.values(), KIT_MUX)

# pdly4 drives the hold-fix cell's input in the slice, and dly_hf2 is the one
# that closes hold, so the trim and pdly4's quiet-supply benches load it so.
HOLD_FIX_LOAD = "dly_hf2"
LOADED_BY = {"pdly4": HOLD_FIX_LOAD}


class BenchError(Exception):
    pass


@dataclass(frozen=True)
class Setup:
    corner: str
    vdd: float
    header: str  # models, temperature, options and vdd
    netlists: dict  # cell to the netlist that defines it
    folder: Path

    def includes(self, cells):
        return list(dict.fromkeys(Path(self.netlists[cell]) for cell in cells))


@dataclass(frozen=True)
class Chain:
    name: str
    cells: tuple
    delay_ps: float

    @property
    def text(self):
        return " + ".join(self.cells)


@dataclass(frozen=True)
class Plan:
    bench: str
    path: Path
    body: str
    names: tuple  # of the measurements
    times: dict = None  # edges and end of the deck, ps
    facts: dict = field(default_factory=dict)  # what the figures take besides the measurements


# SETUPS

# Our own runs load only the kit's MOS models, since the extracted netlists hold
# MOS devices and capacitors alone. signoff's header loads every model section.
def own_setup(config, corner, cells, folder):
    netlists = {cell: Path(EXTRACTED.format(cell=cell)) for cell in cells}
    header = "\n".join([*corners.model_lines(corner), ".option seed=1", f".temp {corner.temp:g}",
                        f".param vdd={corner.vdd:g}"])
    return Setup(corner.name, corner.vdd, header, netlists, Path(folder))


def signoff_setup(environment, cells):
    missing = [name for name in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
               if not environment.get(name)]
    if missing:
        raise BenchError(f"without --corner a bench needs signoff's environment, which lacks {', '.join(missing)}")
    try:
        vdd = float(environment["SIGNOFF_VDD"])
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD is '{environment['SIGNOFF_VDD']}', not a number") from None
    folder = Path(environment["SIGNOFF_DIR"])
    check_run_folder(folder, "SIGNOFF_DIR ")
    header = char.read_text(environment["SIGNOFF_HEADER"], BenchError)
    netlist = Path(environment["SIGNOFF_NETLIST"])
    return Setup(environment["SIGNOFF_CORNER"], vdd, header, {cell: netlist for cell in cells}, folder)


def check_run_folder(path, what=""):
    try:
        outputs.check_folder_path(path)
    except outputs.OutputError as error:
        raise BenchError(f"{what}{error}") from None


# NETLISTS

def subcircuits(path):
    """The subcircuits that a netlist defines, by lower-case name, each with the line of its .subckt."""
    text = char.read_text(path, BenchError)
    if not text.strip():
        raise BenchError(f"{path}: is empty")
    found = {}
    opened = None  # name and line of the .subckt whose .ends is still to come
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            if len(words) < 2:
                raise BenchError(f"{path}, line {number}: .subckt without a name")
            if opened:
                raise BenchError(f"{path}, line {number}: .subckt {words[1]} begins inside .subckt {opened[0]} "
                                 f"of line {opened[1]}, which has no .ends")
            opened = (words[1], number)
        elif keyword == ".ends":
            if not opened:
                raise BenchError(f"{path}, line {number}: .ends without a .subckt")
            if len(words) > 1 and words[1].lower() != opened[0].lower():
                raise BenchError(f"{path}, line {number}: .ends {words[1]} closes .subckt {opened[0]} "
                                 f"of line {opened[1]}")
            found[opened[0].lower()] = opened[1]
            opened = None
    if opened:
        raise BenchError(f"{path}, line {opened[1]}: .subckt {opened[0]} has no .ends")
    return found


def check_netlists(setup, cells, bench, read):
    for cell in cells:
        path = Path(setup.netlists[cell])
        own = path == Path(EXTRACTED.format(cell=cell))
        if own and not os.path.lexists(path):
            raise BenchError(f"{path}: no such file; run signoff extract signoff/indels.toml {cell}")
        if path not in read:
            read[path] = subcircuits(path)
        if cell.lower() not in read[path]:
            raise BenchError(f"{path}: no .subckt {cell}, which bench {bench} needs")


# DECKS

INCLUDE = re.compile(r"\.inc(?:lude)?\s+(\S+)\s*$", re.I)


# A deck's first line is its title, which the runner writes anew.
def deck_body(name):
    path = BENCHES / f"{name}.sp"
    lines = char.read_text(path, BenchError).split("\n")
    body = []
    for number, line in enumerate(lines[1:], start=2):
        match = INCLUDE.match(line)
        if match:
            line = f".include {check_included(path, number, match.group(1), {path.resolve()}).resolve()}"
        body.append(line)
    return path, "\n".join(body)


# ngspice takes an included file's own includes from beside it.
def check_included(path, number, name, seen):
    included = path.parent / name
    if not os.path.lexists(included):
        raise BenchError(f"{path}, line {number}: {name} is not in {path.parent}")
    if included.resolve() in seen:
        raise BenchError(f"{path}, line {number}: {name} includes itself")
    text = char.read_text(included, BenchError)
    for inner, line in enumerate(text.split("\n"), start=1):
        match = INCLUDE.match(line)
        if match:
            check_included(included, inner, match.group(1), seen | {included.resolve()})
    return included


def foreach_names(path, body):
    lists = re.findall(r"^\s*foreach name (.+)$", body, re.M)
    if not lists:
        raise BenchError(f"{path}: no 'foreach name' list of the measured cells")
    return lists[0].split()


def deck_text(setup, name, body, params, netlists):
    settings = [".param " + " ".join(f"{key}={value}" for key, value in params.items())] if params else []
    includes = [f".include {Path(netlist).resolve()}" for netlist in netlists]
    return "\n".join([f"{name} at {setup.corner}", setup.header, *includes, *settings, body])


# A deck of its own, such as a cross-check's, reads every netlist of the setup.
def run_deck(setup, name, params, names):
    _, body = deck_body(name)
    deck = deck_text(setup, name, body, params, setup.includes(setup.netlists))
    return ngspice.run(setup.folder / name, deck, names, f"bench {name} at {setup.corner}")


# FO4

FO4_FIGURES = ("fo4_rise_ps", "fo4_fall_ps", "fo4_ps", "ramp_rise_ps", "ramp_fall_ps")


def fo4_edge(values, label):
    for figure in FO4_FIGURES:
        if values[figure] <= 0:
            raise BenchError(f"{label}: {figure} is {values[figure]:g}")
    return values


def fo4(setup, step_ps=STEP_PS):
    return measure(setup, "fo4", None, step_ps)


def edge_params(edge, step_ps):
    return {"ramp_rise": f"{edge['ramp_rise_ps']:.4g}p", "ramp_fall": f"{edge['ramp_fall_ps']:.4g}p",
            "step": f"{step_ps}p"}


# TIMING WINDOWS

def deck_param(path, body, key, unit):
    match = re.search(rf"^\.param\b.*\b{key}=([\d.]+){unit}(?=\s|$)", body, re.M)
    if not match:
        raise BenchError(f"{path}: no .param {key}=NUMBER{unit}")
    return float(match.group(1))


def deck_times(path, body):
    times = {key: deck_param(path, body, key, "n") * 1000 for key in ("t_rise", "t_fall", "t_stop")}
    if not 0 < times["t_rise"] < times["t_fall"] < times["t_stop"]:
        raise BenchError(f"{path}: t_rise, t_fall and t_stop are not in order")
    return times


def check_settled(delays_ps, times, label):
    room = SETTLE_SHARE * min(times["t_fall"] - times["t_rise"], times["t_stop"] - times["t_fall"])
    slow = {name: delay for name, delay in delays_ps.items() if delay > room}
    if slow:
        worst = max(slow, key=slow.get)
        raise BenchError(f"{label}: {worst} takes {slow[worst]:.1f} ps, more than the {room:.0f} ps "
                         f"that the deck leaves after each edge")


# QUIET SUPPLY

def chain_cells(name):
    match = re.fullmatch(r"k([123]+)", name)
    if not match:
        raise BenchError(f"'{name}' is not a chain of the kit's delay cells (k followed by digits 1 to 3)")
    return tuple(KIT_DELAY_CELLS[digit] for digit in match.group(1))


def bracket(delay_ps, chains):
    """The slowest chain no slower than the cell and the fastest chain slower than it."""
    below = [chain for chain in chains if chain.delay_ps <= delay_ps]
    above = [chain for chain in chains if chain.delay_ps > delay_ps]
    if not below:
        fastest = min(chains, key=lambda chain: chain.delay_ps)
        raise BenchError(f"no chain is as fast as the cell's {delay_ps:.1f} ps; the fastest, {fastest.name}, "
                         f"takes {fastest.delay_ps:.1f} ps")
    if not above:
        slowest = max(chains, key=lambda chain: chain.delay_ps)
        raise BenchError(f"no chain is slower than the cell's {delay_ps:.1f} ps; the slowest, {slowest.name}, "
                         f"takes {slowest.delay_ps:.1f} ps")
    lower = max(below, key=lambda chain: (chain.delay_ps, -len(chain.cells)))
    upper = min(above, key=lambda chain: (chain.delay_ps, len(chain.cells)))
    return lower, upper


def peak(edges):
    """The larger of the edges' values, and the edge that gives it."""
    if not edges:
        raise BenchError("no edge to take a peak from")
    edge = max(edges, key=edges.get)
    return edges[edge], edge


def noise_names(duts):
    return [f"{figure}_{edge}_{dut}" for dut in duts for figure in ("delay", "peak", "low") for edge in ("rise", "fall")]


def noise_figures(values, duts, vdd, times, label):
    """Per cell and chain: mean delay, peak current and bump, each the larger of the two edges."""
    delays = {dut: 1e12 * (values[f"delay_rise_{dut}"] + values[f"delay_fall_{dut}"]) / 2 for dut in duts}
    check_settled({f"{dut} ({edge})": 1e12 * values[f"delay_{edge}_{dut}"] for dut in duts for edge in ("rise", "fall")},
                  times, label)
    for dut in duts:
        for edge in ("rise", "fall"):
            if values[f"delay_{edge}_{dut}"] <= 0:
                raise BenchError(f"{label}: delay_{edge}_{dut} is {values[f'delay_{edge}_{dut}']:g}")

    figures = {}
    for dut in duts:
        current, _ = peak({edge: values[f"peak_{edge}_{dut}"] for edge in ("rise", "fall")})
        bump, _ = peak({edge: vdd - values[f"low_{edge}_{dut}"] for edge in ("rise", "fall")})
        figures[dut] = {"delay_ps": delays[dut], "peak_ua": current * 1e6, "bump_mv": bump * 1e3,
                        "peak_rise_ua": values[f"peak_rise_{dut}"] * 1e6, "peak_fall_ua": values[f"peak_fall_{dut}"] * 1e6}
    return figures


# A bench measures one cell, or one copy of it at each trim code, named cell_NN.
MEASURED = re.compile(r"cell(?:_([01]{2}))?")


def measured_cells(path, duts):
    garbled = [name for name in duts if name.startswith("cell") and not MEASURED.fullmatch(name)]
    if garbled:
        raise BenchError(f"{path}: the foreach list names {garbled[0]}, which is neither cell nor a copy cell_NN "
                         "at a code of two bits")
    cells = [name for name in duts if MEASURED.fullmatch(name)]
    chains = duts[len(cells):]
    if not cells or duts[:len(cells)] != cells or len(chains) < 2:
        raise BenchError(f"{path}: the foreach list must start with the cell, or its copies cell_NN at each code, "
                         "and name two chains or more")
    if "cell" in cells and len(cells) > 1:
        raise BenchError(f"{path}: the foreach list names cell beside its copies at each code")
    repeated = sorted({name for name in cells if cells.count(name) > 1})
    if repeated:
        raise BenchError(f"{path}: the foreach list names {', '.join(repeated)} twice")
    return cells, chains


def noise_plan(bench, path, body):
    duts = foreach_names(path, body)
    cells, chains = measured_cells(path, duts)
    chain_parts = {name: chain_cells(name) for name in chains}
    times = deck_times(path, body)
    feed_ohms = deck_param(path, body, "rfeed", "")
    return Plan(bench, path, body, tuple(noise_names(duts)), times,
                {"duts": duts, "cells": cells, "chains": chain_parts, "feed_ohms": feed_ohms})


def noise_result(plan, values, vdd, edge, label):
    """Each measured cell's figures against the chains that bracket its delay, and every cell's and chain's figures."""
    duts, chain_parts, feed_ohms = plan.facts["duts"], plan.facts["chains"], plan.facts["feed_ohms"]
    figures = noise_figures(values, duts, vdd, plan.times, label)

    chains = [Chain(name, chain_parts[name], figures[name]["delay_ps"]) for name in chain_parts]
    cuts = {}
    for name in plan.facts["cells"]:
        where = label if name == "cell" else f"{label}, {name}"
        try:
            lower, upper, reference = reference_peak(figures[name]["delay_ps"], chains, figures)
        except BenchError as error:
            raise BenchError(f"{where}: {error}") from None
        cell = figures[name]
        result = {
            "ramp_rise_ps": edge["ramp_rise_ps"], "ramp_fall_ps": edge["ramp_fall_ps"], "feed_ohms": feed_ohms,
            "delay_ps": cell["delay_ps"], "lower_delay_ps": figures[lower.name]["delay_ps"],
            "upper_delay_ps": figures[upper.name]["delay_ps"],
            "peak_rise_ua": cell["peak_rise_ua"], "peak_fall_ua": cell["peak_fall_ua"], "peak_ua": cell["peak_ua"],
            "lower_peak_rise_ua": figures[lower.name]["peak_rise_ua"],
            "lower_peak_fall_ua": figures[lower.name]["peak_fall_ua"],
            "upper_peak_rise_ua": figures[upper.name]["peak_rise_ua"],
            "upper_peak_fall_ua": figures[upper.name]["peak_fall_ua"],
            "lower_peak_ua": figures[lower.name]["peak_ua"], "upper_peak_ua": figures[upper.name]["peak_ua"],
            "bump_mv": cell["bump_mv"], "lower_bump_mv": figures[lower.name]["bump_mv"],
            "upper_bump_mv": figures[upper.name]["bump_mv"],
            "peak_cut_pct": 100 * (1 - cell["peak_ua"] / reference),
        }
        cuts[name] = (result, lower, upper)
    return cuts, figures


def reference_peak(delay_ps, chains, figures):
    """The bracketing chains of a delay and the lower of their two peaks."""
    lower, upper = bracket(delay_ps, chains)
    return lower, upper, min(figures[lower.name]["peak_ua"], figures[upper.name]["peak_ua"])


# The plan asks the quiet-supply row to hold with the cell's delay moved 5% either
# way, because the reference falls by about 30% where one kit cell alone brackets it.
MOVES = (0.95, 1.05)


def moved_cuts(figures, label, cell="cell"):
    """peak_cut_pct with a measured cell's delay moved by each of MOVES, from the same chain figures."""
    if cell not in figures:
        raise BenchError(f"{label}: no figures of {cell} to move")
    chains = [Chain(name, chain_cells(name), values["delay_ps"]) for name, values in figures.items()
              if not MEASURED.fullmatch(name)]
    moved = {}
    for factor in MOVES:
        delay = factor * figures[cell]["delay_ps"]
        try:
            lower, upper, reference = reference_peak(delay, chains, figures)
        except BenchError as error:
            raise BenchError(f"{label}: with the delay moved to {delay:.1f} ps, {error}") from None
        moved[factor] = {"delay_ps": delay, "lower": lower, "upper": upper, "reference_ua": reference,
                         "peak_cut_pct": 100 * (1 - figures[cell]["peak_ua"] / reference)}
    return moved


def noise(setup, bench, step_ps=STEP_PS):
    return measure(setup, bench, None, step_ps)


# TRIM

CODES = ("00", "01", "10", "11")  # S1 S0, in the order of their steps
EDGES = ("rise", "fall")

# A smaller S0 step leaves the ratio undefined. The measurements resolve far
# finer than the 2 ps time step, so this is no limit on a working cell.
STEP_RESOLUTION_PS = 0.1


def trim_names():
    return [f"{prefix}delay_{edge}_{code}" for prefix in ("", "edge_") for code in CODES for edge in EDGES]


def trim_steps(delays, label):
    """Steps, ratio, monotonicity and per-tap offsets of one edge's delays by code, in ps."""
    missing = [code for code in CODES if code not in delays]
    unknown = sorted(set(delays) - set(CODES))
    if missing or unknown:
        raise BenchError(f"{label}: the codes are {', '.join(sorted(delays)) or 'none'}, "
                         f"expected {', '.join(CODES)}")
    for code in CODES:
        if not isinstance(delays[code], (int, float)) or not math.isfinite(delays[code]) or delays[code] <= 0:
            raise BenchError(f"{label}: the delay at code {code} is {delays[code]!r}, not a positive number")

    s0_step = delays["01"] - delays["00"]
    s1_step = delays["10"] - delays["00"]
    if abs(s0_step) < STEP_RESOLUTION_PS:
        raise BenchError(f"{label}: the S0 step is {s0_step:.3f} ps, under the {STEP_RESOLUTION_PS:g} ps "
                         "that a ratio needs, so S1 over S0 is undefined")
    rises = all(delays[later] > delays[earlier] for earlier, later in zip(CODES, CODES[1:]))
    figures = {"s0_step_ps": s0_step, "s1_step_ps": s1_step, "s1_over_s0": s1_step / s0_step,
               "monotonic": 1 if rises else 0}
    for steps, code in enumerate(CODES):
        if steps > 1:
            figures[f"offset_{code}_ps"] = delays[code] - delays["00"] - steps * s0_step
    return figures


def trim_figures(values, times, label):
    """Per-edge delays and steps of both sources, and the figures that the spec rows judge."""
    missing = [name for name in trim_names() if name not in values]
    if missing:
        raise BenchError(f"{label}: no value for {', '.join(missing)}")
    delays = {(source, edge): {code: 1e12 * values[f"{source}delay_{edge}_{code}"] for code in CODES}
              for source in ("", "edge_") for edge in EDGES}
    check_settled({f"{source}delay_{edge}_{code}": delay for (source, edge), by_code in delays.items()
                   for code, delay in by_code.items()}, times, label)

    reported, steps = {}, {}
    for (source, edge), by_code in delays.items():
        prefix = ("edge100_" if source else "") + f"{edge}_"
        steps[source, edge] = trim_steps(by_code, f"{label}, {source}delay_{edge}")
        reported.update({f"{prefix}delay_{code}_ps": delay for code, delay in by_code.items()})
        reported.update({prefix + name: value for name, value in steps[source, edge].items()})

    # Each edge's figure is printed under the row's name, so that signoff judges both.
    judged = [(name, steps["", edge][name]) for name in ("s0_step_ps", "s1_step_ps", "s1_over_s0") for edge in EDGES]
    judged.append(("monotonic", min(steps["", edge]["monotonic"] for edge in EDGES)))
    judged.append(("delay_min_ps", min(delays["", edge]["00"] for edge in EDGES)))
    judged.append(("delay_max_ps", max(delays["", edge]["11"] for edge in EDGES)))
    return reported, judged


def trim(setup, step_ps=STEP_PS):
    return measure(setup, "trim", None, step_ps)


# TRIM AGAINST THE KIT

TRIM_COMPARED = {"p00": "pdly4 at 00", "p11": "pdly4 at 11", "k00": "kit at 00", "k11": "kit at 11"}
KIT_TRIM = {KIT_MUX: 1, KIT_DELAY_CELLS["1"]: 3}  # kit cell, count


def trim_compare_names():
    names = [f"{figure}_{edge}_{dut}" for dut in TRIM_COMPARED for figure in ("delay", "peak", "charge")
             for edge in EDGES]
    return names + [f"well_{edge}_{dut}" for dut in TRIM_COMPARED if dut.startswith("p") for edge in EDGES]


def trim_areas(config):
    try:
        kit_lef = corners.kit_root() / KIT_LEF
        kit = sum(count * char.lef_area(kit_lef, cell) for cell, count in KIT_TRIM.items())
        return {"pdly4": char.lef_area(config.lef_of("pdly4"), "pdly4"), "kit": kit}
    except char.CharError as error:
        raise BenchError(str(error)) from None


def trim_compare_figures(values, vdd, times, label):
    check_settled({f"{dut} ({edge})": 1e12 * values[f"delay_{edge}_{dut}"] for dut in TRIM_COMPARED for edge in EDGES},
                  times, label)
    figures = {}
    for dut in TRIM_COMPARED:
        by_edge = {}
        for edge in EDGES:
            charge = values[f"charge_{edge}_{dut}"] + values.get(f"well_{edge}_{dut}", 0.0)
            by_edge.update({f"delay_{edge}_ps": 1e12 * values[f"delay_{edge}_{dut}"],
                            f"energy_{edge}_fj": 1e15 * vdd * charge,
                            f"peak_{edge}_ua": 1e6 * values[f"peak_{edge}_{dut}"]})
        for name, value in by_edge.items():
            if value <= 0:
                raise BenchError(f"{label}: {TRIM_COMPARED[dut]} has {name} {value:g}")
        figures[dut] = by_edge
    return figures


def trim_compare(setup, config, step_ps=STEP_PS):
    return measure(setup, "trim_compare", config, step_ps)


# COMPARISON WITH THE KIT

def lef_areas(config):
    kit_lef = corners.kit_root() / KIT_LEF
    areas = {}
    for short, cell in COMPARED.items():
        path = config.lef_of(cell) if short in OUR_CELLS else kit_lef
        try:
            areas[short] = char.lef_area(path, cell)
        except char.CharError as error:
            raise BenchError(str(error)) from None
    return areas


def hold_fix_names():
    names = []
    for dut in COMPARED:
        for edge in ("rise", "fall"):
            names += [f"{figure}_{edge}_{dut}" for figure in ("delay", "slew", "charge")]
            names += [f"delay_{edge}_low_{dut}"]
        names += [f"leak_high_{dut}", f"leak_low_{dut}"]
        if dut in OUR_CELLS:
            names += [f"well_{edge}_{dut}" for edge in ("rise", "fall")] + [f"well_high_{dut}", f"well_low_{dut}"]
    return list(dict.fromkeys(names))


def hold_fix_figures(values, areas, vdd, times, droop_mv, label):
    check_settled({f"{dut} ({edge})": 1e12 * values[f"delay_{edge}_{variant}{dut}"]
                   for dut in COMPARED for edge in ("rise", "fall") for variant in ("", "low_")}, times, label)
    figures = {}
    for dut in COMPARED:
        def charge(edge):
            return values[f"charge_{edge}_{dut}"] + (values[f"well_{edge}_{dut}"] if dut in OUR_CELLS else 0)

        def leak(level):
            return values[f"leak_{level}_{dut}"] + (values[f"well_{level}_{dut}"] if dut in OUR_CELLS else 0)

        delay = {edge: 1e12 * values[f"delay_{edge}_{dut}"] for edge in ("rise", "fall")}
        low = {edge: 1e12 * values[f"delay_{edge}_low_{dut}"] for edge in ("rise", "fall")}
        mean = (delay["rise"] + delay["fall"]) / 2
        figures[dut] = {
            "delay_rise_ps": delay["rise"], "delay_fall_ps": delay["fall"],
            "slew_rise_ps": 1e12 * values[f"slew_rise_{dut}"], "slew_fall_ps": 1e12 * values[f"slew_fall_{dut}"],
            "area_um2": areas[dut],
            "energy_rise_fj": 1e15 * vdd * charge("rise"), "energy_fall_fj": 1e15 * vdd * charge("fall"),
            "leakage_pw": 1e12 * vdd * (leak("high") + leak("low")) / 2,
            "delay_per_um2_ps": mean / areas[dut],
            "droop_ps_per_10mv": ((low["rise"] + low["fall"]) / 2 - mean) * 10 / droop_mv,
        }
        for name, value in figures[dut].items():
            if name != "droop_ps_per_10mv" and value <= 0:
                raise BenchError(f"{label}: {COMPARED[dut]} has {name} {value:g}")
    return figures


def hold_fix(setup, config, step_ps=STEP_PS):
    return measure(setup, "hold_fix", config, step_ps)


# PLANS AND RUNS

def bench_cells(bench):
    path = BENCHES / f"{bench}.sp"
    if not os.path.lexists(path):
        raise BenchError(f"no bench {bench}: {path} does not exist")
    if bench == "fo4":
        return [DRIVER]
    if bench == "hold_fix":
        return [*COMPARED.values(), DRIVER]
    if bench == "trim":
        return ["pdly4", HOLD_FIX_LOAD, DRIVER]
    if bench == "trim_compare":
        return ["pdly4", *KIT_TRIM, HOLD_FIX_LOAD, DRIVER]
    match = re.fullmatch(r"noise_(\w+)", bench)
    if not match:
        raise BenchError(f"no bench {bench}; the benches are fo4, hold_fix, trim, trim_compare and noise_CELL")
    cell = match.group(1)
    loads = [LOADED_BY[cell]] if cell in LOADED_BY else []
    return [cell, *KIT_DELAY_CELLS.values(), DRIVER, *loads]


def bench_plan(bench, config):
    """One bench's deck, and what its figures take from the deck and the LEFs."""
    bench_cells(bench)
    path, body = deck_body(bench)
    if bench == "fo4":
        return Plan(bench, path, body, FO4_FIGURES)
    if bench.startswith("noise_"):
        return noise_plan(bench, path, body)
    times = deck_times(path, body)
    if bench == "trim":
        return Plan(bench, path, body, tuple(trim_names()), times)
    if bench == "trim_compare":
        return Plan(bench, path, body, tuple(trim_compare_names()), times, {"areas": trim_areas(config)})
    if foreach_names(path, body) != list(COMPARED):
        raise BenchError(f"{path}: the foreach list must be {' '.join(COMPARED)}")
    return Plan(bench, path, body, tuple(hold_fix_names()), times,
                {"droop_mv": deck_param(path, body, "droop", "m"), "areas": lef_areas(config)})


def gather(runs, config):
    """Each bench's plan, once every input of the (bench, setup) pairs has been read.

    The inputs are each deck and the files it includes, each netlist that a deck needs, the LEFs that give
    the areas, the kit's .spiceinit and the paths of the run folders."""
    corners.spiceinit_text()
    plans, read = {}, {}
    for bench, setup in runs:
        if bench not in plans:
            plans[bench] = bench_plan(bench, config)
        check_netlists(setup, bench_cells(bench), bench, read)
        check_run_folder(setup.folder)
        check_run_folder(setup.folder / bench)
    return plans


def bench_run(setup, plan, params, label):
    netlists = setup.includes(bench_cells(plan.bench))
    deck = deck_text(setup, plan.bench, plan.body, params, netlists)
    return ngspice.Run(setup.folder / plan.bench, deck, list(plan.names), label), netlists


def fo4_label(setup, bench):
    label = f"bench fo4 at {setup.corner}"
    return label if bench == "fo4" else f"{label} for bench {bench}"


def fo4_run(setup, plans, step_ps, bench="fo4"):
    return bench_run(setup, plans["fo4"], {"step": f"{step_ps}p"}, fo4_label(setup, bench))


def edge_run(setup, plan, edge, step_ps):
    return bench_run(setup, plan, edge_params(edge, step_ps), f"bench {plan.bench} at {setup.corner}")


# The runner's errors begin with the run's label, which names the bench and corner.
def run_decks(runs, jobs):
    try:
        return ngspice.run_all([run for run, _ in runs], jobs)
    except ngspice.NgspiceError as error:
        for run, netlists in runs:
            if str(error).startswith(f"{run.label}: "):
                raise BenchError(f"{error}; the deck read {', '.join(map(str, netlists))}") from None
        raise


def bench_results(plan, setup, edge, values):
    label = f"bench {plan.bench} at {setup.corner}"
    if plan.bench == "hold_fix":
        return edge, hold_fix_figures(values, plan.facts["areas"], setup.vdd, plan.times, plan.facts["droop_mv"],
                                      label)
    if plan.bench == "trim":
        return edge, trim_figures(values, plan.times, label)
    if plan.bench == "trim_compare":
        return plan.facts["areas"], trim_compare_figures(values, setup.vdd, plan.times, label)
    return noise_result(plan, values, setup.vdd, edge, label)


def measure(setup, bench, config, step_ps=STEP_PS, plans=None):
    """The raw results of one bench at one corner, which report prints and the study tabulates."""
    plans = plans or gather([("fo4", setup), (bench, setup)], config)
    [values] = run_decks([fo4_run(setup, plans, step_ps, bench)], 1)
    edge = fo4_edge(values, fo4_label(setup, bench))
    if bench == "fo4":
        return edge
    [values] = run_decks([edge_run(setup, plans[bench], edge, step_ps)], 1)
    return bench_results(plans[bench], setup, edge, values)


# REPORTS

def format_figures(figures, prefix=""):
    return "\n".join(f"{prefix}{name} = {value:.6g}" for name, value in figures.items())


def report(bench, results):
    """The figures of one bench at one corner, as 'name = value' lines."""
    if bench == "fo4":
        return format_figures(results)
    if bench == "hold_fix":
        edge, figures = results
        lines = [format_figures({"ramp_rise_ps": edge["ramp_rise_ps"], "ramp_fall_ps": edge["ramp_fall_ps"]})]
        lines += [format_figures(figures[dut], f"{COMPARED[dut]}_") for dut in COMPARED]
        return "\n".join(lines)
    if bench == "trim":
        edge, (reported, judged) = results
        return "\n".join([format_figures({"ramp_rise_ps": edge["ramp_rise_ps"], "ramp_fall_ps": edge["ramp_fall_ps"]}),
                          format_figures(reported), *(f"{name} = {value:.6g}" for name, value in judged)])
    if bench == "trim_compare":
        areas, figures = results
        lines = [format_figures({f"{name}_area_um2": area for name, area in areas.items()})]
        lines += [format_figures(figures[dut], f"{dut}_") for dut in TRIM_COMPARED]
        return "\n".join(lines)
    cuts, _ = results
    if list(cuts) == ["cell"]:
        result, lower, upper = cuts["cell"]
        return "\n".join([f"lower chain {lower.name}: {lower.text}", f"upper chain {upper.name}: {upper.text}",
                          format_figures(result)])

    # Each code's cut is printed under the row's name too, so that signoff judges every code.
    lines = []
    for name, (result, lower, upper) in cuts.items():
        code = MEASURED.fullmatch(name).group(1)
        lines += [f"code {code} lower chain {lower.name}: {lower.text}",
                  f"code {code} upper chain {upper.name}: {upper.text}", format_figures(result, f"code_{code}_")]
    lines += [f"peak_cut_pct = {result['peak_cut_pct']:.6g}" for result, _, _ in cuts.values()]
    return "\n".join(lines)
