import os
import re
import shutil
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import corners, ngspice

SLEW_LOW = 0.2  # slew thresholds, share of the swing
SLEW_HIGH = 0.8
SETTLED = 0.01  # an output within 1% of its rail has settled

# One table point of every grid gives the pin capacitance, the Verilog delays
# and the README's figures.
NOMINAL_SLEW_NS = 0.1
NOMINAL_LOAD_PF = 0.0025


class CharError(Exception):
    pass


@dataclass(frozen=True)
class Grid:
    name: str
    slews_ns: tuple  # input transition, 20 to 80%
    loads_pf: tuple
    settle_ns: float  # time left for the output after each input edge


@dataclass(frozen=True)
class CellKind:
    input_pin: str
    output_pin: str
    function: str
    grid: Grid
    power_pin: str = "VDDQ"
    supplies: tuple = ("VDD", "VDDQ", "VSS")


# The hold-fix cells drive only a flop's D input, about 2.5 fF,
# so their loads stop at a few fF.
HOLD_FIX_GRID = Grid(
    name="hold_fix",
    slews_ns=(0.01, 0.025, 0.05, 0.1, 0.2, 0.35, 0.6),
    loads_pf=(0.0005, 0.001, 0.0015, 0.0025, 0.004, 0.006, 0.008),
    settle_ns=4.0,
)

CELLS = {
    "dly_hf1": CellKind("A", "X", "A", HOLD_FIX_GRID),
    "dly_hf2": CellKind("A", "X", "A", HOLD_FIX_GRID),
}

# A filler holds no device, so its group is written without ngspice.
FILLERS = {"fill_s"}
FILLER_PORTS = ("VDD", "VSS")


@dataclass
class CellResult:
    cell: str
    kind: CellKind
    corner: corners.Corner
    area_um2: float
    delay_ns: dict = field(default_factory=dict)  # edge -> {(slew, load): value}
    transition_ns: dict = field(default_factory=dict)
    energy_pj: dict = field(default_factory=dict)
    capacitance_pf: dict = field(default_factory=dict)  # edge -> value
    leakage_pw: dict = field(default_factory=dict)  # input level -> value


@dataclass(frozen=True)
class FillerResult:
    cell: str
    corner: corners.Corner
    area_um2: float
    supplies: tuple = FILLER_PORTS


# NETLIST AND VIEWS

# Each statement with the number of its first line, continuations joined.
def statements(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CharError(f"{path}: {error.strerror}") from None
    joined = []
    for number, line in enumerate(text.splitlines(), start=1):
        if line.startswith("+") and joined:
            joined[-1][1] += " " + line[1:]
        else:
            joined.append([number, line])
    return [tuple(statement) for statement in joined]


def subcircuit_line(path, cell):
    for number, line in statements(path):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return number, words[2:]
    raise CharError(f"{path}: no .subckt {cell}")


def subcircuit_ports(path, cell):
    return subcircuit_line(path, cell)[1]


def lef_area(path, cell):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CharError(f"{path}: {error.strerror}") from None
    macro = re.search(rf"^MACRO {re.escape(cell)}\n(.*?)^END {re.escape(cell)}", text, re.S | re.M)
    size = macro and re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", macro.group(1), re.M)
    if not size:
        raise CharError(f"{path}: no SIZE of MACRO {cell}")
    return round(float(size.group(1)) * float(size.group(2)), 6)


def check_fresh(netlist, layout):
    if not netlist.is_file():
        raise CharError(f"{netlist}: no such file; run signoff extract signoff/indels.toml first")
    if layout.is_file() and layout.stat().st_mtime > netlist.stat().st_mtime:
        raise CharError(f"{netlist} is older than {layout}; run signoff extract again")


# Zero leakage holds only while the extraction shows no device, so a filler's
# netlist may hold capacitors and nothing else.
def check_filler_netlist(path, cell):
    number, ports = subcircuit_line(path, cell)
    if sorted(ports) != sorted(FILLER_PORTS):
        raise CharError(f"{path}, line {number}: {cell} has ports {' '.join(ports) or '(none)'}, "
                        f"but a filler has only {' and '.join(FILLER_PORTS)}")
    for number, line in statements(path):
        words = line.split()
        if not words or words[0].startswith("*") or words[0].lower() in (".subckt", ".ends", ".end"):
            continue
        if words[0][0].lower() != "c":
            raise CharError(f"{path}, line {number}: {cell} holds '{words[0]}', "
                            "but a filler's netlist may hold only capacitors")


# DECKS

def _header(cell, corner, netlist, ports, kind):
    nets = {pin: pin.lower() for pin in ports}
    unknown = [pin for pin in ports if pin not in (kind.input_pin, kind.output_pin) + kind.supplies]
    if unknown:
        raise CharError(f"{netlist}: {cell} has port {unknown[0]}, which indels char does not drive")
    lines = [f"* {cell} at {corner.name}", *corners.model_lines(corner), f".temp {corner.temp:g}",
             ".option seed=1 method=gear reltol=1e-4", f".include {netlist.resolve()}",
             f"xdut {' '.join(nets[pin] for pin in ports)} {cell}"]
    for supply in kind.supplies:
        level = 0 if supply == "VSS" else corner.vdd
        lines.append(f"v{supply.lower()} {supply.lower()} 0 {level:g}")
    return lines


def _supply_charges(kind, edge, start, stop):
    return [f".meas tran charge_{supply.lower()}_{edge} integ i(v{supply.lower()}) from={start:g} to={stop:g}"
            for supply in kind.supplies if supply != "VSS"]


def point_deck(cell, corner, netlist, ports, kind, slew, load):
    vdd = corner.vdd
    a, x = kind.input_pin.lower(), kind.output_pin.lower()
    ramp = slew / (SLEW_HIGH - SLEW_LOW) * 1e-9
    settle = kind.grid.settle_ns * 1e-9
    rise = 1e-9
    fall = rise + ramp + settle
    stop = fall + ramp + settle

    lines = _header(cell, corner, netlist, ports, kind)
    lines += [
        f"cload {x} 0 {load * 1e-12:g}",
        f"vin {a} 0 pwl(0 0 {rise:g} 0 {rise + ramp:g} {vdd:g} {fall:g} {vdd:g} {fall + ramp:g} 0)",
        f".tran 10p {stop + 1e-11:g}",
        f".meas tran delay_rise trig v({a}) val={vdd / 2:g} rise=1 targ v({x}) val={vdd / 2:g} rise=1",
        f".meas tran delay_fall trig v({a}) val={vdd / 2:g} fall=1 targ v({x}) val={vdd / 2:g} fall=1",
        f".meas tran transition_rise trig v({x}) val={vdd * SLEW_LOW:g} rise=1 targ v({x}) val={vdd * SLEW_HIGH:g} rise=1",
        f".meas tran transition_fall trig v({x}) val={vdd * SLEW_HIGH:g} fall=1 targ v({x}) val={vdd * SLEW_LOW:g} fall=1",
        f".meas tran charge_in_rise integ i(vin) from={rise:g} to={fall:g}",
        f".meas tran charge_in_fall integ i(vin) from={fall:g} to={stop:g}",
        *_supply_charges(kind, "rise", rise, fall),
        *_supply_charges(kind, "fall", fall, stop),
        f".meas tran output_before_rise find v({x}) at={rise:g}",
        f".meas tran output_before_fall find v({x}) at={fall:g}",
        f".meas tran output_at_end find v({x}) at={stop:g}",
        ".end",
    ]
    names = ["delay_rise", "delay_fall", "transition_rise", "transition_fall", "charge_in_rise",
             "charge_in_fall", "output_before_rise", "output_before_fall", "output_at_end"]
    names += [f"charge_{supply.lower()}_{edge}" for supply in kind.supplies if supply != "VSS"
              for edge in ("rise", "fall")]
    return "\n".join(lines) + "\n", names, (fall - rise, stop - fall)


# Leakage counts the input's source too, because a gate held high leaks into it.
def leakage_deck(cell, corner, netlist, ports, kind, level):
    lines = _header(cell, corner, netlist, ports, kind)
    lines += [f"vin {kind.input_pin.lower()} 0 {level * corner.vdd:g}", ".tran 1p 10p"]
    names = []
    for source in leakage_sources(kind):
        name = f"current_{source}"
        lines.append(f".meas tran {name} find i(v{source}) at=0")
        names.append(name)
    lines.append(".end")
    return "\n".join(lines) + "\n", names


# RESULTS

def settled(label, values, vdd):
    expected = {"output_before_rise": 0.0, "output_before_fall": vdd, "output_at_end": 0.0}
    for name, level in expected.items():
        if abs(values[name] - level) > SETTLED * vdd:
            raise CharError(f"{label}: {name} is {values[name]:.4g} V, not within 1% of {level:g} V; "
                            f"the output did not settle")


def point_figures(kind, corner, values, windows, load, supplies_w):
    vdd = corner.vdd
    figures = {}
    for edge, window, level in (("rise", windows[0], 1), ("fall", windows[1], 0)):
        drawn = -sum(vdd * values[f"charge_{supply.lower()}_{edge}"]
                     for supply in kind.supplies if supply != "VSS")
        energy = drawn - supplies_w[level] * window
        if edge == "rise":
            energy -= load * 1e-12 * vdd * vdd
        figures[("delay", edge)] = values[f"delay_{edge}"] * 1e9
        figures[("transition", edge)] = values[f"transition_{edge}"] * 1e9
        figures[("energy", edge)] = energy * 1e12
    figures[("capacitance", "rise")] = -values["charge_in_rise"] / vdd * 1e12
    figures[("capacitance", "fall")] = values["charge_in_fall"] / vdd * 1e12
    return figures


def leakage_sources(kind):
    return [supply.lower() for supply in kind.supplies if supply != "VSS"] + ["in"]


def leakage_power(kind, corner, values, level):
    levels = {source: corner.vdd for source in leakage_sources(kind)}
    levels["in"] = level * corner.vdd
    return {source: -levels[source] * values[f"current_{source}"] for source in levels}


def positive_leakage(label, power):
    if power <= 0:
        raise CharError(f"{label}: the sources give {power:.3g} W, not above zero")
    return power


# RUN

def default_jobs():
    return len(os.sched_getaffinity(0))


def _run_all(jobs, runs):
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(ngspice.run, *run) for run in runs]
        return [future.result() for future in futures]


def check_known(cell, config):
    if cell not in config.cells:
        raise CharError(f"{config.path}: {cell} is not one of the library's cells ({', '.join(config.cells)})")
    if cell not in CELLS and cell not in FILLERS:
        raise CharError(f"indels char knows {cell} neither as a delay cell nor as a filler")


def is_filler(cell):
    return cell in FILLERS


def filler(cell, corner, config):
    check_known(cell, config)
    netlist = Path("build/extracted") / f"{cell}.spice"
    check_fresh(netlist, config.layout_of(cell))
    check_filler_netlist(netlist, cell)
    return FillerResult(cell, corner, lef_area(config.lef_of(cell), cell))


def characterise(cell, corner, config, jobs, work):
    check_known(cell, config)
    if cell not in CELLS:
        raise CharError(f"indels char has no arcs for {cell}, which is a filler")
    kind = CELLS[cell]
    if NOMINAL_SLEW_NS not in kind.grid.slews_ns or NOMINAL_LOAD_PF not in kind.grid.loads_pf:
        raise CharError(f"the grid {kind.grid.name} of {cell} lacks the nominal point")
    netlist = Path("build/extracted") / f"{cell}.spice"
    check_fresh(netlist, config.layout_of(cell))
    ports = subcircuit_ports(netlist, cell)
    result = CellResult(cell, kind, corner, lef_area(config.lef_of(cell), cell))

    work = Path(work)
    if work.exists():
        shutil.rmtree(work)

    # LEAKAGE
    leakage_runs = []
    for level in (0, 1):
        deck, names = leakage_deck(cell, corner, netlist, ports, kind, level)
        label = f"{cell} at {corner.name}, leakage with {kind.input_pin}={level}"
        leakage_runs.append((work / f"leakage_{level}", deck, names, label))

    # TABLE POINTS
    grid = kind.grid
    points = [(i, j) for i in range(len(grid.slews_ns)) for j in range(len(grid.loads_pf))]
    point_runs, windows = [], []
    for i, j in points:
        slew, load = grid.slews_ns[i], grid.loads_pf[j]
        deck, names, window = point_deck(cell, corner, netlist, ports, kind, slew, load)
        label = (f"{cell} at {corner.name}, arc {kind.input_pin} to {kind.output_pin} "
                 f"at {slew:g} ns and {load * 1000:g} fF")
        point_runs.append((work / f"point_{i}_{j}", deck, names, label))
        windows.append(window)

    values = _run_all(jobs, leakage_runs + point_runs)
    by_source = [leakage_power(kind, corner, values[level], level) for level in (0, 1)]
    supplies_w = [sum(power for source, power in sources.items() if source != "in") for sources in by_source]
    for level, sources in enumerate(by_source):
        label = leakage_runs[level][3]
        result.leakage_pw[level] = positive_leakage(label, sum(sources.values())) * 1e12

    for (i, j), run, window, measured in zip(points, point_runs, windows, values[2:]):
        settled(run[3], measured, corner.vdd)
        figures = point_figures(kind, corner, measured, window, grid.loads_pf[j], supplies_w)
        key = (grid.slews_ns[i], grid.loads_pf[j])
        tables = {"delay": result.delay_ns, "transition": result.transition_ns, "energy": result.energy_pj}
        for (figure, edge), value in figures.items():
            if figure in tables:
                tables[figure].setdefault(edge, {})[key] = value
            elif key == (NOMINAL_SLEW_NS, NOMINAL_LOAD_PF):
                result.capacitance_pf[edge] = value
    return result
