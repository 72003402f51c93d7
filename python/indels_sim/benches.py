import re
from dataclasses import dataclass
from pathlib import Path

from . import char, corners, ngspice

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
KIT_CELLS = (DRIVER, *KIT_DELAY_CELLS.values())


class BenchError(Exception):
    pass


@dataclass(frozen=True)
class Setup:
    corner: str
    vdd: float
    header: str  # models, temperature, options and vdd
    netlist: Path  # every cell the decks instantiate
    folder: Path


@dataclass(frozen=True)
class Chain:
    name: str
    cells: tuple
    delay_ps: float

    @property
    def text(self):
        return " + ".join(self.cells)


# SETUPS

# Our own runs load only the kit's MOS models, since the extracted netlists hold
# MOS devices and capacitors alone. signoff's header loads every model section.
def own_setup(config, corner, cells, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    parts = []
    for cell in cells:
        path = Path(EXTRACTED.format(cell=cell))
        if not path.is_file():
            raise BenchError(f"{path}: no such file; run signoff extract signoff/indels.toml {cell}")
        parts.append(path.read_text())
    netlist = folder / "cells.spice"
    netlist.write_text("\n".join(parts))
    header = "\n".join([*corners.model_lines(corner), ".option seed=1", f".temp {corner.temp:g}",
                        f".param vdd={corner.vdd:g}"])
    return Setup(corner.name, corner.vdd, header, netlist.resolve(), folder)


def signoff_setup(environment):
    missing = [name for name in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
               if not environment.get(name)]
    if missing:
        raise BenchError(f"without --corner a bench needs signoff's environment, which lacks {', '.join(missing)}")
    try:
        vdd = float(environment["SIGNOFF_VDD"])
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD is '{environment['SIGNOFF_VDD']}', not a number") from None
    header = Path(environment["SIGNOFF_HEADER"])
    try:
        text = header.read_text()
    except OSError as error:
        raise BenchError(f"{header}: {error.strerror}") from None
    return Setup(environment["SIGNOFF_CORNER"], vdd, text, Path(environment["SIGNOFF_NETLIST"]).resolve(),
                 Path(environment["SIGNOFF_DIR"]))


# DECKS

def deck_body(name):
    path = BENCHES / f"{name}.sp"
    try:
        lines = path.read_text().split("\n")
    except OSError as error:
        raise BenchError(f"{path}: {error.strerror}") from None

    body = []
    for line in lines[1:]:
        match = re.match(r"\.include\s+(\S+)\s*$", line, re.I)
        if match:
            included = BENCHES / match.group(1)
            if not included.is_file():
                raise BenchError(f"{path}: {match.group(1)} is not in {BENCHES}")
            line = f".include {included.resolve()}"
        body.append(line)
    return path, "\n".join(body)


def foreach_names(path, body):
    lists = re.findall(r"^\s*foreach name (.+)$", body, re.M)
    if not lists:
        raise BenchError(f"{path}: no 'foreach name' list of the measured cells")
    return lists[0].split()


def run_deck(setup, name, params, names):
    _, body = deck_body(name)
    settings = [".param " + " ".join(f"{key}={value}" for key, value in params.items())] if params else []
    deck = "\n".join([f"{name} at {setup.corner}", setup.header, f".include {setup.netlist}", *settings, body])
    return ngspice.run(setup.folder / name, deck, names, f"bench {name} at {setup.corner}")


# FO4

FO4_FIGURES = ("fo4_rise_ps", "fo4_fall_ps", "fo4_ps", "ramp_rise_ps", "ramp_fall_ps")


def fo4(setup, step_ps=STEP_PS):
    values = run_deck(setup, "fo4", {"step": f"{step_ps}p"}, FO4_FIGURES)
    for figure in FO4_FIGURES:
        if values[figure] <= 0:
            raise BenchError(f"bench fo4 at {setup.corner}: {figure} is {values[figure]:g}")
    return values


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


def noise(setup, bench, step_ps=STEP_PS):
    path, body = deck_body(bench)
    duts = foreach_names(path, body)
    if duts[0] != "cell" or len(duts) < 3:
        raise BenchError(f"{path}: the foreach list must start with cell and name two chains or more")
    chain_parts = {name: chain_cells(name) for name in duts[1:]}
    times = deck_times(path, body)
    feed_ohms = deck_param(path, body, "rfeed", "")

    edge = fo4(setup, step_ps)
    values = run_deck(setup, bench, edge_params(edge, step_ps), noise_names(duts))
    label = f"bench {bench} at {setup.corner}"
    figures = noise_figures(values, duts, setup.vdd, times, label)

    chains = [Chain(name, chain_parts[name], figures[name]["delay_ps"]) for name in duts[1:]]
    try:
        lower, upper = bracket(figures["cell"]["delay_ps"], chains)
    except BenchError as error:
        raise BenchError(f"{label}: {error}") from None
    reference = min(figures[lower.name]["peak_ua"], figures[upper.name]["peak_ua"])
    cell = figures["cell"]
    result = {
        "ramp_rise_ps": edge["ramp_rise_ps"], "ramp_fall_ps": edge["ramp_fall_ps"], "feed_ohms": feed_ohms,
        "delay_ps": cell["delay_ps"], "lower_delay_ps": figures[lower.name]["delay_ps"],
        "upper_delay_ps": figures[upper.name]["delay_ps"],
        "peak_rise_ua": cell["peak_rise_ua"], "peak_fall_ua": cell["peak_fall_ua"], "peak_ua": cell["peak_ua"],
        "lower_peak_rise_ua": figures[lower.name]["peak_rise_ua"], "lower_peak_fall_ua": figures[lower.name]["peak_fall_ua"],
        "upper_peak_rise_ua": figures[upper.name]["peak_rise_ua"], "upper_peak_fall_ua": figures[upper.name]["peak_fall_ua"],
        "lower_peak_ua": figures[lower.name]["peak_ua"], "upper_peak_ua": figures[upper.name]["peak_ua"],
        "bump_mv": cell["bump_mv"], "lower_bump_mv": figures[lower.name]["bump_mv"],
        "upper_bump_mv": figures[upper.name]["bump_mv"],
        "peak_cut_pct": 100 * (1 - cell["peak_ua"] / reference),
    }
    return result, lower, upper, figures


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
    path, body = deck_body("hold_fix")
    if foreach_names(path, body) != list(COMPARED):
        raise BenchError(f"{path}: the foreach list must be {' '.join(COMPARED)}")
    times = deck_times(path, body)
    droop_mv = deck_param(path, body, "droop", "m")
    areas = lef_areas(config)
    edge = fo4(setup, step_ps)
    values = run_deck(setup, "hold_fix", edge_params(edge, step_ps), hold_fix_names())
    return edge, hold_fix_figures(values, areas, setup.vdd, times, droop_mv, f"bench hold_fix at {setup.corner}")


# REPORTS

def format_figures(figures, prefix=""):
    return "\n".join(f"{prefix}{name} = {value:.6g}" for name, value in figures.items())


def bench_cells(bench):
    path = BENCHES / f"{bench}.sp"
    if not path.is_file():
        raise BenchError(f"no bench {bench}: {path} does not exist")
    if bench == "fo4":
        return [DRIVER]
    if bench == "hold_fix":
        return [*COMPARED.values(), DRIVER]
    match = re.fullmatch(r"noise_(\w+)", bench)
    if not match:
        raise BenchError(f"no bench {bench}; the benches are fo4, hold_fix and noise_CELL")
    return [match.group(1), *KIT_DELAY_CELLS.values(), DRIVER]


def measure(setup, bench, config, step_ps=STEP_PS):
    """The raw results of one bench at one corner, which run_bench prints and the study tabulates."""
    bench_cells(bench)
    if bench == "fo4":
        return fo4(setup, step_ps)
    if bench == "hold_fix":
        return hold_fix(setup, config, step_ps)
    return noise(setup, bench, step_ps)


def run_bench(setup, bench, config, step_ps=STEP_PS):
    """The figures of one bench at one corner, as 'name = value' lines."""
    results = measure(setup, bench, config, step_ps)
    if bench == "fo4":
        return format_figures(results)
    if bench == "hold_fix":
        edge, figures = results
        lines = [format_figures({"ramp_rise_ps": edge["ramp_rise_ps"], "ramp_fall_ps": edge["ramp_fall_ps"]})]
        lines += [format_figures(figures[dut], f"{COMPARED[dut]}_") for dut in COMPARED]
        return "\n".join(lines)
    result, lower, upper, _ = results
    return "\n".join([f"lower chain {lower.name}: {lower.text}", f"upper chain {upper.name}: {upper.text}",
                      format_figures(result)])
