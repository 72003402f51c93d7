import os
import re
import stat
from dataclasses import dataclass, field
from pathlib import Path

from . import corners, ngspice, outputs

SLEW_LOW = 0.2  # slew thresholds, share of the swing
SLEW_HIGH = 0.8
SETTLED = 0.01  # an output within 1% of its rail has settled

# With ngspice's default trtol a 25 ps edge takes a few steps of up to 10 ps, which
# puts its 20% and 80% crossings off by up to 10%. A tight trtol shortens the steps on
# the edges alone, so the longest step can stay long where nothing moves.
SOLVER_OPTIONS = "method=gear reltol=1e-4 trtol=0.15"
LONGEST_STEP = 200e-12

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
    selects: tuple = ()  # static inputs; the arc is taken at each of their codes


# The hold-fix cells drive only a flop's D input, about 2.5 fF,
# so their loads stop at a few fF.
HOLD_FIX_GRID = Grid(
    name="hold_fix",
    slews_ns=(0.01, 0.025, 0.05, 0.1, 0.2, 0.35, 0.6),
    loads_pf=(0.0005, 0.001, 0.0015, 0.0025, 0.004, 0.006, 0.008),
    settle_ns=4.0,
)

# pdly4 drives a hold-fix cell's input and its wire, so it takes the hold-fix
# slews and loads. Its slowest arc, code 11 at slow with 0.6 ns into 8 fF, takes
# 1.48 ns to the output's 50% and 0.30 ns from 20 to 80%.
PDLY4_GRID = Grid(
    name="pdly4",
    slews_ns=HOLD_FIX_GRID.slews_ns,
    loads_pf=HOLD_FIX_GRID.loads_pf,
    settle_ns=2.5,
)

CELLS = {
    "dly_hf1": CellKind("A", "X", "A", HOLD_FIX_GRID),
    "dly_hf2": CellKind("A", "X", "A", HOLD_FIX_GRID),
    "pdly4": CellKind("A", "X", "A", PDLY4_GRID, selects=("S0", "S1")),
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
    delay_ns: dict = field(default_factory=dict)  # when -> edge -> {(slew, load): value}
    transition_ns: dict = field(default_factory=dict)
    energy_pj: dict = field(default_factory=dict)
    capacitance_pf: dict = field(default_factory=dict)  # pin -> edge -> value
    leakage_pw: dict = field(default_factory=dict)  # when -> value


@dataclass(frozen=True)
class FillerResult:
    cell: str
    corner: corners.Corner
    area_um2: float
    supplies: tuple = FILLER_PORTS


# NETLIST AND VIEWS

# Opens without blocking, so that a pipe is refused rather than waited on.
def read_text(path, error=CharError):
    try:
        descriptor = os.open(path, os.O_RDONLY | os.O_NONBLOCK | os.O_CLOEXEC)
    except OSError as failure:
        raise error(f"{path}: {failure.strerror}") from None
    with open(descriptor, "rb") as file:
        mode = os.fstat(descriptor).st_mode
        if not stat.S_ISREG(mode):
            raise error(f"{path}: is {outputs.kind_of(mode)}, not a regular file")
        try:
            data = file.read()
        except OSError as failure:
            raise error(f"{path}: {failure.strerror}") from None

    position = data.find(b"\0")
    try:
        text = data.decode("utf-8")
    except UnicodeDecodeError as failure:
        if position < 0 or failure.start < position:
            position = failure.start
    if position >= 0:
        line = data.count(b"\n", 0, position) + 1
        raise error(f"{path}, line {line}: is not text, byte {position} is 0x{data[position]:02x}")
    return text


# Each statement with the number of its first line, continuations joined.
def statements(path):
    text = read_text(path)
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


def lef_area(path, cell):
    text = read_text(path)
    macro = re.search(rf"^MACRO {re.escape(cell)}\n(.*?)^END {re.escape(cell)}", text, re.S | re.M)
    size = macro and re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", macro.group(1), re.M)
    if not size:
        raise CharError(f"{path}: no SIZE of MACRO {cell}")
    return round(float(size.group(1)) * float(size.group(2)), 6)


def check_fresh(netlist, layout):
    if netlist.exists() and not netlist.is_file():
        raise CharError(f"{netlist}: is {outputs.kind_of(netlist.stat().st_mode)}, not a regular file")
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


# CODES AND STATES

# Levels of the pins for every combination, the first pin changing fastest, so
# the second code of pdly4 holds S0 high.
def combinations(pins):
    return [{pin: (number >> bit) & 1 for bit, pin in enumerate(pins)} for number in range(2 ** len(pins))]


def codes(kind):
    return combinations(kind.selects)


def when(levels):
    return " & ".join(pin if level else f"!{pin}" for pin, level in levels.items())


def arc_conditions(kind):
    return [when(code) for code in codes(kind)]


def leakage_states(kind):
    return combinations((kind.input_pin, *kind.selects))


def leakage_conditions(kind):
    return [when(state) for state in leakage_states(kind)]


# The states of the other static pins while one select toggles.
def select_states(kind, select):
    return combinations((kind.input_pin, *(pin for pin in kind.selects if pin != select)))


def full_state(kind, levels):
    return {pin: levels[pin] for pin in (kind.input_pin, *kind.selects)}


def levels_text(levels):
    return " ".join(f"{pin}={level}" for pin, level in levels.items())


# Codes are named S1 first, as the plan names them.
def code_suffix(code):
    return "_code" + "".join(str(level) for level in reversed(code.values())) if code else ""


def arc_label(cell, corner, kind, code):
    condition = when(code)
    return (f"{cell} at {corner.name}, arc {kind.input_pin} to {kind.output_pin}"
            + (f" when {condition}" if condition else ""))


# DECKS

def check_ports(path, cell, kind):
    number, ports = subcircuit_line(path, cell)
    driven = (kind.input_pin, *kind.selects, kind.output_pin, *kind.supplies)
    unknown = [pin for pin in ports if pin not in driven]
    if unknown:
        raise CharError(f"{path}, line {number}: {cell} has port {unknown[0]}, which indels char does not drive")
    missing = [pin for pin in driven if pin not in ports]
    if missing:
        raise CharError(f"{path}, line {number}: {cell} has no port {missing[0]}, which indels char drives")
    return ports


def _header(cell, corner, netlist, ports, kind, static):
    lines = [f"* {cell} at {corner.name}", *corners.model_lines(corner), f".temp {corner.temp:g}",
             f".option seed=1 {SOLVER_OPTIONS}", f".include {netlist.resolve()}",
             f"xdut {' '.join(pin.lower() for pin in ports)} {cell}"]
    for supply in kind.supplies:
        level = 0 if supply == "VSS" else corner.vdd
        lines.append(f"v{supply.lower()} {supply.lower()} 0 {level:g}")
    for pin, level in static.items():
        lines.append(f"v{pin.lower()} {pin.lower()} 0 {level * corner.vdd:g}")
    return lines


def supply_sources(kind):
    return [supply.lower() for supply in kind.supplies if supply != "VSS"]


def _supply_charges(kind, edge, start, stop):
    return [f".meas tran charge_{source}_{edge} integ i(v{source}) from={start:g} to={stop:g}"
            for source in supply_sources(kind)]


OUTPUT_CHECKS = ("output_before_rise", "output_before_fall", "output_at_end")


def _output_checks(x, rise, fall, stop):
    return [f".meas tran output_before_rise find v({x}) at={rise:g}",
            f".meas tran output_before_fall find v({x}) at={fall:g}",
            f".meas tran output_at_end find v({x}) at={stop:g}"]


def _charge_names(kind):
    return ["charge_in_rise", "charge_in_fall"] + [f"charge_{source}_{edge}" for source in supply_sources(kind)
                                                   for edge in ("rise", "fall")]


def charge_capacitance(values, vdd):
    return {"rise": -values["charge_in_rise"] / vdd * 1e12, "fall": values["charge_in_fall"] / vdd * 1e12}


# A rising edge at 1 ns, a falling one once the output has settled, and the end.
def edge_times(kind, ramp):
    settle = kind.grid.settle_ns * 1e-9
    rise = 1e-9
    fall = rise + ramp + settle
    return rise, fall, fall + ramp + settle


def pulse_source(name, node, vdd, ramp, rise, fall):
    return f"{name} {node} 0 pwl(0 0 {rise:g} 0 {rise + ramp:g} {vdd:g} {fall:g} {vdd:g} {fall + ramp:g} 0)"


def transient(stop):
    return f".tran 10p {stop + 1e-11:g} 0 {LONGEST_STEP:g}"


def point_deck(cell, corner, netlist, ports, kind, slew, load, code):
    vdd = corner.vdd
    a, x = kind.input_pin.lower(), kind.output_pin.lower()
    ramp = slew / (SLEW_HIGH - SLEW_LOW) * 1e-9
    rise, fall, stop = edge_times(kind, ramp)

    lines = _header(cell, corner, netlist, ports, kind, code)
    lines += [
        f"cload {x} 0 {load * 1e-12:g}",
        pulse_source("vin", a, vdd, ramp, rise, fall),
        transient(stop),
        f".meas tran delay_rise trig v({a}) val={vdd / 2:g} rise=1 targ v({x}) val={vdd / 2:g} rise=1",
        f".meas tran delay_fall trig v({a}) val={vdd / 2:g} fall=1 targ v({x}) val={vdd / 2:g} fall=1",
        f".meas tran transition_rise trig v({x}) val={vdd * SLEW_LOW:g} rise=1 targ v({x}) val={vdd * SLEW_HIGH:g} rise=1",
        f".meas tran transition_fall trig v({x}) val={vdd * SLEW_HIGH:g} fall=1 targ v({x}) val={vdd * SLEW_LOW:g} fall=1",
        f".meas tran charge_in_rise integ i(vin) from={rise:g} to={fall:g}",
        f".meas tran charge_in_fall integ i(vin) from={fall:g} to={stop:g}",
        *_supply_charges(kind, "rise", rise, fall),
        *_supply_charges(kind, "fall", fall, stop),
        *_output_checks(x, rise, fall, stop),
        ".end",
    ]
    names = ["delay_rise", "delay_fall", "transition_rise", "transition_fall", *OUTPUT_CHECKS, *_charge_names(kind)]
    return "\n".join(lines) + "\n", names, (fall - rise, stop - fall)


# One select rises and falls at the nominal slew while A and the other select
# stand still, into the nominal load, which X must not leave.
def select_deck(cell, corner, netlist, ports, kind, select, state):
    vdd = corner.vdd
    s, x = select.lower(), kind.output_pin.lower()
    ramp = NOMINAL_SLEW_NS / (SLEW_HIGH - SLEW_LOW) * 1e-9
    rise, fall, stop = edge_times(kind, ramp)

    static = {pin: level for pin, level in state.items() if pin != kind.input_pin}
    lines = _header(cell, corner, netlist, ports, kind, static)
    lines += [
        f"vin {kind.input_pin.lower()} 0 {state[kind.input_pin] * vdd:g}",
        f"cload {x} 0 {NOMINAL_LOAD_PF * 1e-12:g}",
        pulse_source(f"v{s}", s, vdd, ramp, rise, fall),
        transient(stop),
        f".meas tran charge_in_rise integ i(v{s}) from={rise:g} to={fall:g}",
        f".meas tran charge_in_fall integ i(v{s}) from={fall:g} to={stop:g}",
        *_output_checks(x, rise, fall, stop),
        ".end",
    ]
    return "\n".join(lines) + "\n", ["charge_in_rise", "charge_in_fall", *OUTPUT_CHECKS]


# Leakage counts the sources of the inputs too, because a gate held high leaks into them.
def leakage_deck(cell, corner, netlist, ports, kind, state):
    static = {pin: level for pin, level in state.items() if pin != kind.input_pin}
    lines = _header(cell, corner, netlist, ports, kind, static)
    lines += [f"vin {kind.input_pin.lower()} 0 {state[kind.input_pin] * corner.vdd:g}", ".tran 1p 10p"]
    names = []
    for source in leakage_sources(kind):
        name = f"current_{source}"
        lines.append(f".meas tran {name} find i(v{source}) at=0")
        names.append(name)
    lines.append(".end")
    return "\n".join(lines) + "\n", names


# RESULTS

def settled(label, values, vdd, expected=None):
    expected = expected or {"output_before_rise": 0.0, "output_before_fall": vdd, "output_at_end": 0.0}
    for name, level in expected.items():
        if abs(values[name] - level) > SETTLED * vdd:
            raise CharError(f"{label}: {name} is {values[name]:.4g} V, not within 1% of {level:g} V; "
                            f"the output did not settle")


def held(label, values, vdd, level):
    settled(label, values, vdd, {name: level * vdd for name in OUTPUT_CHECKS})


def point_figures(kind, corner, values, windows, load, supplies_w):
    vdd = corner.vdd
    figures = {}
    for edge, window, level in (("rise", windows[0], 1), ("fall", windows[1], 0)):
        drawn = -sum(vdd * values[f"charge_{source}_{edge}"] for source in supply_sources(kind))
        energy = drawn - supplies_w[level] * window
        if edge == "rise":
            energy -= load * 1e-12 * vdd * vdd
        figures[("delay", edge)] = values[f"delay_{edge}"] * 1e9
        figures[("transition", edge)] = values[f"transition_{edge}"] * 1e9
        figures[("energy", edge)] = energy * 1e12
    for edge, capacitance in charge_capacitance(values, vdd).items():
        figures[("capacitance", edge)] = capacitance
    return figures


# A pin's capacitance is the greatest that any state shows, for each edge.
def greatest_capacitance(measured):
    return {edge: max(capacitance[edge] for capacitance in measured) for edge in ("rise", "fall")}


def leakage_sources(kind):
    return supply_sources(kind) + ["in"] + [pin.lower() for pin in kind.selects]


def leakage_power(kind, corner, values, state):
    levels = {source: corner.vdd for source in supply_sources(kind)}
    levels["in"] = state[kind.input_pin] * corner.vdd
    for pin in kind.selects:
        levels[pin.lower()] = state[pin] * corner.vdd
    return {source: -levels[source] * values[f"current_{source}"] for source in levels}


def positive_leakage(label, power):
    if power <= 0:
        raise CharError(f"{label}: the sources give {power:.3g} W, not above zero")
    return power


# RUN

def default_jobs():
    return len(os.sched_getaffinity(0))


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
    ports = check_ports(netlist, cell, kind)
    result = CellResult(cell, kind, corner, lef_area(config.lef_of(cell), cell))

    work = Path(work)

    # LEAKAGE
    leakage_runs = []
    for state in leakage_states(kind):
        deck, names = leakage_deck(cell, corner, netlist, ports, kind, state)
        label = f"{cell} at {corner.name}, leakage with {levels_text(state)}"
        code = {pin: level for pin, level in state.items() if pin != kind.input_pin}
        folder = work / f"leakage_{state[kind.input_pin]}{code_suffix(code)}"
        leakage_runs.append(ngspice.Run(folder, deck, names, label))

    # TABLE POINTS
    grid = kind.grid
    points = [(i, j, code) for i in range(len(grid.slews_ns)) for j in range(len(grid.loads_pf))
              for code in codes(kind)]
    point_runs, point_windows = [], []
    for i, j, code in points:
        slew, load = grid.slews_ns[i], grid.loads_pf[j]
        deck, names, window = point_deck(cell, corner, netlist, ports, kind, slew, load, code)
        label = f"{arc_label(cell, corner, kind, code)} at {slew:g} ns and {load * 1000:g} fF"
        point_runs.append(ngspice.Run(work / f"point_{i}_{j}{code_suffix(code)}", deck, names, label))
        point_windows.append(window)

    # SELECTS
    toggles = [(select, state) for select in kind.selects for state in select_states(kind, select)]
    select_runs = []
    for select, state in toggles:
        deck, names = select_deck(cell, corner, netlist, ports, kind, select, state)
        label = f"{cell} at {corner.name}, {select} toggling with {levels_text(state)}"
        folder = work / ("_".join([f"select_{select}", *(f"{pin}{level}" for pin, level in state.items())]))
        select_runs.append(ngspice.Run(folder, deck, names, label))

    values = ngspice.run_all(leakage_runs + point_runs + select_runs, jobs)
    leakage_values = values[:len(leakage_runs)]
    point_values = values[len(leakage_runs):len(leakage_runs) + len(point_runs)]
    select_values = values[len(leakage_runs) + len(point_runs):]

    supplies_w = {}
    for state, run, measured in zip(leakage_states(kind), leakage_runs, leakage_values):
        by_source = leakage_power(kind, corner, measured, state)
        supplies_w[when(state)] = sum(by_source[source] for source in supply_sources(kind))
        result.leakage_pw[when(state)] = positive_leakage(run.label, sum(by_source.values())) * 1e12

    nominal = []
    tables = {"delay": result.delay_ns, "transition": result.transition_ns, "energy": result.energy_pj}
    for (i, j, code), run, window, measured in zip(points, point_runs, point_windows, point_values):
        settled(run.label, measured, corner.vdd)
        leakage_w = {level: supplies_w[when(full_state(kind, {**code, kind.input_pin: level}))] for level in (0, 1)}
        figures = point_figures(kind, corner, measured, window, grid.loads_pf[j], leakage_w)
        key = (grid.slews_ns[i], grid.loads_pf[j])
        for (figure, edge), value in figures.items():
            if figure in tables:
                tables[figure].setdefault(when(code), {}).setdefault(edge, {})[key] = value
        if key == (NOMINAL_SLEW_NS, NOMINAL_LOAD_PF):
            nominal.append({edge: figures[("capacitance", edge)] for edge in ("rise", "fall")})
    result.capacitance_pf[kind.input_pin] = greatest_capacitance(nominal)

    select_capacitance = {select: [] for select in kind.selects}
    for (select, state), run, measured in zip(toggles, select_runs, select_values):
        held(run.label, measured, corner.vdd, state[kind.input_pin])
        select_capacitance[select].append(charge_capacitance(measured, corner.vdd))
    for select, measured in select_capacitance.items():
        result.capacitance_pf[select] = greatest_capacitance(measured)
    return result
