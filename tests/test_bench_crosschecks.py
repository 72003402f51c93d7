import bisect
import functools
import re
import shutil
from pathlib import Path

import pytest

from indels_sim import benches, corners, liberty, ngspice

REPOSITORY = Path(__file__).resolve().parents[1]
CASES = REPOSITORY / "tests" / "cases" / "benches"
OUR_LIBERTY = REPOSITORY / "lib" / "indels_typ_1p20V_25C.lib"
KIT_LIBERTY = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
LOAD_PF = 2.5e-3  # cload of hold_fix.sp
RAISED_LOAD_PF = 12.5e-3
RAISED_DROOP_MV = 20
TO_20_80 = 0.6 / 0.8  # a linear edge's 20 to 80% time over its 10 to 90% time

PEAK_STEP_TOLERANCE = 0.02  # a tenth of the step may move a sampled peak, but not by a factor of 2
BUMP_TOLERANCE = 0.02  # the feed node carries no capacitance, so the bump is the peak times the feed
ENERGY_TOLERANCE = 0.10  # of ΔC·vdd²; the slower output edge shifts the crowbar charge a little
DROOP_TOLERANCE = 0.15  # delay is near linear in the supply over 20 mV
FO4_TOLERANCE = 0.25  # the bench's edge is an inverter's, not the library's linear ramp
TABLE_TOLERANCE = 0.20  # extraction and driver shape separate the bench from the characterisation
SWAP_MARGIN = 0.20  # dly_hf1's rise and fall slews must differ by this much to show a swap
LEAKAGE_FACTOR = 1.5  # leakage rests on a few subthreshold devices and varies widely
AREA_TOLERANCE_UM2 = 1e-3  # the LEF and the Liberty hold the same size


@pytest.fixture(scope="module", autouse=True)
def at_repository():
    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(REPOSITORY)
        yield


@pytest.fixture(scope="module")
def config():
    return corners.load_config("signoff/indels.toml")


def setup_of(config, bench, folder):
    return benches.own_setup(config, config.corner("typ"), benches.bench_cells(bench), folder)


# LIBERTY TABLES

# Each library is read whole once, the kit's 1.7 MB ones too.
@functools.cache
def read_library(path):
    try:
        return liberty.read_liberty(path)
    except liberty.LibertyError as error:
        pytest.fail(str(error))


def liberty_cell(path, cell):
    library = read_library(Path(path))
    cells = [group for group in library.top.children("cell") if group.names == (cell,)]
    if len(cells) != 1:
        pytest.fail(f"{path} has {len(cells)} cells {cell}, expected one")
    return library, cells[0]


def leakage_unit_watts(path):
    match = re.search(r'^\s*leakage_power_unit\s*:\s*"(\d+(?:\.\d*)?)\s*([munpf]?)W"\s*;', Path(path).read_text(), re.M)
    if not match:
        pytest.fail(f"{path} has no leakage_power_unit in watts")
    return float(match.group(1)) * {"m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "": 1}[match.group(2)]


def timing_group(library, cell):
    outputs = [pin for pin in cell.children("pin") if library.simple(pin, "direction") == "output"]
    if len(outputs) != 1 or len(outputs[0].children("timing")) != 1:
        pytest.fail(f"{library.path}: {cell.label} needs one output pin with one timing group")
    return outputs[0].children("timing")[0]


def pin_capacitance_pf(library, cell, name):
    pins = [pin for pin in cell.children("pin") if pin.names == (name,)]
    if len(pins) != 1:
        pytest.fail(f"{library.path}: {cell.label} has no pin {name}")
    return float(library.simple(pins[0], "capacitance"))


def check_inside(label, value, index):
    if not index[0] <= value <= index[-1]:
        pytest.fail(f"{label} {value:g} lies outside the table's index {index[0]:g} to {index[-1]:g}")


def lookup(library, timing, group, slew_ns, load_pf):
    groups = timing.children(group)
    if len(groups) != 1:
        pytest.fail(f"{library.path}: {timing.label} of line {timing.line} has {len(groups)} {group} groups")
    values = liberty.table(library, groups[0])
    check_inside(f"{group} slew", slew_ns, values.index_1)
    check_inside(f"{group} load", load_pf, values.index_2)

    # neighbouring index points
    row = min(bisect.bisect_right(values.index_1, slew_ns), len(values.index_1) - 1)
    column = min(bisect.bisect_right(values.index_2, load_pf), len(values.index_2) - 1)
    slews, loads = values.index_1[row - 1:row + 1], values.index_2[column - 1:column + 1]
    across = (slew_ns - slews[0]) / (slews[1] - slews[0])
    down = (load_pf - loads[0]) / (loads[1] - loads[0])
    box = [[values.rows[row - 1 + i][column - 1 + j] for j in (0, 1)] for i in (0, 1)]
    near = box[0][0] + down * (box[0][1] - box[0][0])
    far = box[1][0] + down * (box[1][1] - box[1][0])
    return near + across * (far - near)


def test_lookup_interpolates_between_index_points():
    library, cell = liberty_cell(OUR_LIBERTY, "dly_hf1")
    timing = timing_group(library, cell)
    values = liberty.table(library, timing.children("cell_rise")[0])
    slews, loads, rows = values.index_1, values.index_2, values.rows

    assert lookup(library, timing, "cell_rise", slews[2], loads[3]) == pytest.approx(rows[2][3])
    assert lookup(library, timing, "cell_rise", (slews[2] + slews[3]) / 2, loads[3]) == pytest.approx(
        (rows[2][3] + rows[3][3]) / 2)
    assert lookup(library, timing, "cell_rise", (slews[2] + slews[3]) / 2, (loads[3] + loads[4]) / 2) == pytest.approx(
        (rows[2][3] + rows[3][3] + rows[2][4] + rows[3][4]) / 4)
    assert lookup(library, timing, "cell_rise", slews[-1], loads[-1]) == pytest.approx(rows[-1][-1])
    with pytest.raises(pytest.fail.Exception, match="outside the table's index"):
        lookup(library, timing, "cell_rise", slews[-1] * 1.01, loads[0])


def kit_liberty():
    return corners.kit_root() / KIT_LIBERTY


def test_kit_cell_comes_from_the_whole_library():
    library, cell = liberty_cell(kit_liberty(), benches.DRIVER)
    assert library.top.names == ("sg13g2_stdcell_typ_1p20V_25C",)
    assert cell.line == 16393  # of the kit's typical library
    with pytest.raises(pytest.fail.Exception, match=f"{KIT_LIBERTY} has 0 cells sg13g2_nocell, expected one"):
        liberty_cell(kit_liberty(), "sg13g2_nocell")


def liberty_of(short):
    return OUR_LIBERTY if short in benches.OUR_CELLS else kit_liberty()


# QUIET-SUPPLY BENCH

# The chains run on feeds of their own and share only ideal sources, so the run
# at a tenth of the step keeps just the cell and the two chains around it, which
# costs a third of the whole deck.
def bracketing_benches(folder, lower, upper):
    copy = folder / "benches"
    shutil.copytree(REPOSITORY / benches.BENCHES, copy)
    kept = ["cell", lower, upper]
    deck = copy / "noise_dly_hf1.sp"
    text, count = re.subn(r"^foreach name .+$", "foreach name " + " ".join(kept), deck.read_text(),
                          flags=re.M)
    if count != 1:
        pytest.fail(f"{deck}: expected one 'foreach name' line, found {count}")
    deck.write_text(text)
    chains = copy / "kit_chains.sp"
    lines = chains.read_text().split("\n")
    placed = [line for line in lines if re.match(r"[XRVC]\w*_(k\d+) ", line)]
    dropped = [line for line in placed if re.match(r"\w+_(k\d+) ", line).group(1) not in kept]
    if not dropped or len(placed) - len(dropped) != 5 * 2:
        pytest.fail(f"{chains}: expected five placed parts for each of {lower} and {upper}")
    chains.write_text("\n".join(line for line in lines if line not in dropped))
    return copy


@pytest.fixture(scope="module")
def noise_runs(config, tmp_path_factory):
    folder = tmp_path_factory.mktemp("noise")
    coarse = benches.noise(setup_of(config, "noise_dly_hf1", folder / "coarse"), "noise_dly_hf1")
    cuts, _ = coarse
    _, lower, upper = cuts["cell"]
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(benches, "BENCHES", bracketing_benches(folder, lower.name, upper.name))
        fine = benches.noise(setup_of(config, "noise_dly_hf1", folder / "fine"), "noise_dly_hf1",
                             step_ps=benches.STEP_PS / 10)
    return coarse, fine


def test_peak_current_holds_at_a_tenth_of_the_step(noise_runs):
    (coarse_cuts, _), (fine_cuts, _) = noise_runs
    coarse, coarse_lower, _ = coarse_cuts["cell"]
    fine, fine_lower, _ = fine_cuts["cell"]

    assert coarse_lower.name == fine_lower.name
    assert coarse["peak_ua"] == pytest.approx(fine["peak_ua"], rel=PEAK_STEP_TOLERANCE)
    assert coarse["lower_peak_ua"] == pytest.approx(fine["lower_peak_ua"], rel=PEAK_STEP_TOLERANCE)


def test_bump_is_the_peak_current_through_the_feed(noise_runs):
    (cuts, figures), _ = noise_runs
    result, lower, upper = cuts["cell"]

    for name in ("cell", lower.name, upper.name):
        expected_mv = figures[name]["peak_ua"] * 1e-6 * result["feed_ohms"] * 1e3
        assert figures[name]["bump_mv"] == pytest.approx(expected_mv, rel=BUMP_TOLERANCE), name


# HOLD-FIX BENCH

def copied_benches(folder, **changes):
    copy = folder / "benches"
    shutil.copytree(REPOSITORY / benches.BENCHES, copy)
    deck = copy / "hold_fix.sp"
    text = deck.read_text()
    for name, (old, new) in changes.items():
        text, count = re.subn(rf"\b{name}={re.escape(old)}(?=\s)", f"{name}={new}", text)
        if count != 1:
            pytest.fail(f"{deck}: expected one '{name}={old}', found {count}")
    deck.write_text(text)
    return copy


# The cells' input edge comes from the drivers, so the copy also measures it at
# pin A, 20 to 80%, before the DC sweep replaces the transient vectors.
INPUT_EDGES = """foreach name hf1 hf2 sd1 sd2
  meas tran input_rise_$name trig v(a_$name) val=$&slew_low rise=1 targ v(a_$name) val=$&slew_high rise=1
  meas tran input_fall_$name trig v(a_$name) val=$&slew_high fall=1 targ v(a_$name) val=$&slew_low fall=1
end
"""
INPUT_NAMES = [f"input_{edge}_{dut}" for dut in benches.COMPARED for edge in ("rise", "fall")]


@pytest.fixture(scope="module")
def hold_fix_run(config, tmp_path_factory):
    folder = tmp_path_factory.mktemp("hold_fix")
    copy = copied_benches(folder)
    deck = copy / "hold_fix.sp"
    text = deck.read_text()
    if not re.search(rf"\bcload={LOAD_PF * 1e3:g}f\s", text):
        pytest.fail(f"{deck}: cload is not {LOAD_PF * 1e3:g} fF")
    if text.count("\ndc vin ") != 1:
        pytest.fail(f"{deck}: expected one DC sweep of vin")
    deck.write_text(text.replace("\ndc vin ", "\n" + INPUT_EDGES + "dc vin ", 1))

    # bench through its own code
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(benches, "BENCHES", copy)
        setup = setup_of(config, "hold_fix", folder / "run")
        _, figures = benches.hold_fix(setup, config)

    # pin A edges
    log = setup.folder / "hold_fix" / "run.log"
    inputs = ngspice.parse_measurements(ngspice.read_log(log), INPUT_NAMES, log)
    return figures, {name: value * 1e12 for name, value in inputs.items()}


def hold_fix_changed(config, folder, monkeypatch, **changes):
    monkeypatch.setattr(benches, "BENCHES", copied_benches(folder, **changes))
    setup = setup_of(config, "hold_fix", folder / "run")
    _, figures = benches.hold_fix(setup, config)
    return figures, setup.folder / "hold_fix" / "run.log"


def test_load_energy_lands_on_the_rising_edge(config, hold_fix_run, tmp_path, monkeypatch):
    base, _ = hold_fix_run
    load = (f"{LOAD_PF * 1e3:g}f", f"{RAISED_LOAD_PF * 1e3:g}f")
    raised, _ = hold_fix_changed(config, tmp_path, monkeypatch, cload=load)
    vdd = config.corner("typ").vdd
    expected_fj = (RAISED_LOAD_PF - LOAD_PF) * 1e-12 * vdd * vdd * 1e15

    for dut, cell in benches.COMPARED.items():
        rise_fj = raised[dut]["energy_rise_fj"] - base[dut]["energy_rise_fj"]
        fall_fj = raised[dut]["energy_fall_fj"] - base[dut]["energy_fall_fj"]
        assert rise_fj == pytest.approx(expected_fj, rel=ENERGY_TOLERANCE), cell
        assert abs(fall_fj) < ENERGY_TOLERANCE * expected_fj, cell


def low_supply_change_ps(log, dut):
    names = [f"delay_{edge}{variant}_{dut}" for edge in ("rise", "fall") for variant in ("", "_low")]
    values = ngspice.parse_measurements(ngspice.read_log(log), names, log)
    low = values[f"delay_rise_low_{dut}"] + values[f"delay_fall_low_{dut}"]
    nominal = values[f"delay_rise_{dut}"] + values[f"delay_fall_{dut}"]
    return 1e12 * (low - nominal) / 2


def test_delay_change_per_10_mv_matches_a_20_mv_run(config, hold_fix_run, tmp_path, monkeypatch):
    base, _ = hold_fix_run
    _, log = hold_fix_changed(config, tmp_path, monkeypatch, droop=("10m", f"{RAISED_DROOP_MV}m"))

    for dut, cell in benches.COMPARED.items():
        per_10_mv = low_supply_change_ps(log, dut) * 10 / RAISED_DROOP_MV
        assert base[dut]["droop_ps_per_10mv"] > 0 and per_10_mv > 0, cell
        assert base[dut]["droop_ps_per_10mv"] == pytest.approx(per_10_mv, rel=DROOP_TOLERANCE), cell


@pytest.mark.parametrize("dut", list(benches.COMPARED))
def test_delays_and_slews_match_the_liberty_tables(hold_fix_run, dut):
    figures, inputs = hold_fix_run
    library, cell = liberty_cell(liberty_of(dut), benches.COMPARED[dut])
    timing = timing_group(library, cell)

    for edge in ("rise", "fall"):
        slew_ns = inputs[f"input_{edge}_{dut}"] * 1e-3
        delay_ns = lookup(library, timing, f"cell_{edge}", slew_ns, LOAD_PF)
        transition_ns = lookup(library, timing, f"{edge}_transition", slew_ns, LOAD_PF)
        assert figures[dut][f"delay_{edge}_ps"] * 1e-3 == pytest.approx(delay_ns, rel=TABLE_TOLERANCE), edge
        assert figures[dut][f"slew_{edge}_ps"] * 1e-3 == pytest.approx(transition_ns, rel=TABLE_TOLERANCE), edge


def test_dly_hf1_slews_are_far_enough_apart_to_show_a_swap(hold_fix_run):
    figures, _ = hold_fix_run
    rise, fall = figures["hf1"]["slew_rise_ps"], figures["hf1"]["slew_fall_ps"]

    assert abs(rise - fall) > SWAP_MARGIN * min(rise, fall)


@pytest.mark.parametrize("dut", list(benches.COMPARED))
def test_leakage_matches_the_liberty(hold_fix_run, dut):
    figures, _ = hold_fix_run
    path = liberty_of(dut)
    library, cell = liberty_cell(path, benches.COMPARED[dut])
    expected_pw = float(library.simple(cell, "cell_leakage_power")) * leakage_unit_watts(path) * 1e12

    ratio = figures[dut]["leakage_pw"] / expected_pw
    assert 1 / LEAKAGE_FACTOR < ratio < LEAKAGE_FACTOR


@pytest.mark.parametrize("dut", list(benches.COMPARED))
def test_area_matches_the_liberty(hold_fix_run, dut):
    figures, _ = hold_fix_run
    library, cell = liberty_cell(liberty_of(dut), benches.COMPARED[dut])

    assert figures[dut]["area_um2"] == pytest.approx(float(library.simple(cell, "area")), abs=AREA_TOLERANCE_UM2)


# FO4 BENCH

# The stage under test drives the inputs of Xnext and Xfanout1 to 3 and no
# drawn wire, so its load is four of inv_1's pin capacitances. Each output edge
# is looked up at the opposite input edge, which the shaping stages make alike.
FANOUT = 4


@pytest.fixture(scope="module")
def fo4_run(config, tmp_path_factory):
    values = benches.fo4(setup_of(config, "fo4", tmp_path_factory.mktemp("fo4")))
    library, cell = liberty_cell(kit_liberty(), benches.DRIVER)
    timing = timing_group(library, cell)
    load_pf = FANOUT * pin_capacitance_pf(library, cell, "A")

    # library at the opposite edge
    expected = {}
    for edge, opposite in (("rise", "fall"), ("fall", "rise")):
        slew_ns = values[f"ramp_{opposite}_ps"] * 1e-3 * TO_20_80
        expected[f"fo4_{edge}_ps"] = lookup(library, timing, f"cell_{edge}", slew_ns, load_pf) * 1e3
        expected[f"ramp_{edge}_ps"] = lookup(library, timing, f"{edge}_transition", slew_ns, load_pf) * 1e3 / TO_20_80
    return values, expected


def test_fo4_delay_matches_the_kit_liberty(fo4_run):
    values, expected = fo4_run

    for name in ("fo4_rise_ps", "fo4_fall_ps"):
        assert values[name] == pytest.approx(expected[name], rel=FO4_TOLERANCE), name


@pytest.mark.xfail(strict=True, reason=(
    "the FO4 edges are 1.25 (rise, 103.3 against 82.6 ps) and 1.28 (fall, 87.8 against 68.5 ps) times the kit's "
    "transition tables at 4 x 2.87 fF; measured 20 to 80% at y they are still 1.21 times the tables, so the "
    "linear-edge conversion does not explain it all"))
def test_fo4_ramp_matches_the_kit_liberty(fo4_run):
    values, expected = fo4_run

    for name in ("ramp_rise_ps", "ramp_fall_ps"):
        assert values[name] == pytest.approx(expected[name], rel=FO4_TOLERANCE), name


# A linear capacitor of the same four pin loads carries no Miller charge from
# fanout outputs that swing the other way, so its edge shows how much of the
# gap to the library's ramp comes from the gate loads.
def test_fo4_ramp_into_a_linear_load_matches_the_kit_liberty(config, tmp_path):
    library, cell = liberty_cell(kit_liberty(), benches.DRIVER)
    load_pf = FANOUT * pin_capacitance_pf(library, cell, "A")
    copy = tmp_path / "benches"
    shutil.copytree(REPOSITORY / benches.BENCHES, copy)
    deck = copy / "fo4.sp"
    lines = deck.read_text().split("\n")
    kept = [line for line in lines if not re.match(r"X(next|fanout\d|end\d) ", line)]
    if len(lines) - len(kept) != 8:
        pytest.fail(f"{deck}: expected eight fanout and end inverters, found {len(lines) - len(kept)}")
    at = kept.index("Xtest y s2 vdd vss sg13g2_inv_1") + 1
    deck.write_text("\n".join([*kept[:at], f"Cfanout y vss {load_pf * 1e3:.4g}f", *kept[at:]]))

    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(benches, "BENCHES", copy)
        values = benches.fo4(setup_of(config, "fo4", tmp_path / "run"))

    timing = timing_group(library, cell)
    for edge, opposite in (("rise", "fall"), ("fall", "rise")):
        slew_ns = values[f"ramp_{opposite}_ps"] * 1e-3 * TO_20_80
        expected_ps = lookup(library, timing, f"{edge}_transition", slew_ns, load_pf) * 1e3 / TO_20_80
        assert values[f"ramp_{edge}_ps"] == pytest.approx(expected_ps, rel=FO4_TOLERANCE), edge


# TRIM BENCH

# Code 01 takes one unit stage more than code 00 and an equal pass leg, so its
# step is the delay of one stage between taps that drive no selected leg. A
# second run measures it in place, tap 1 to tap 2 at code 11, where the line
# runs through both. At codes 00 and 01 the stage after the selected tap stops,
# so taps 1 and 2 stand still.
STAGE_TOLERANCE = 0.10


@pytest.fixture(scope="module")
def trim_run(config, tmp_path_factory):
    folder = tmp_path_factory.mktemp("trim")
    _, (reported, _) = benches.trim(setup_of(config, "trim", folder / "bench"))

    setup = setup_of(config, "trim", folder / "stage")
    edge = benches.fo4(setup)
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(benches, "BENCHES", CASES)
        stage = benches.run_deck(setup, "trim_unit_stage", benches.edge_params(edge, benches.STEP_PS),
                                 ["stage_rise", "stage_fall"])
    return reported, {edge: 1e12 * stage[f"stage_{edge}"] for edge in benches.EDGES}


@pytest.mark.parametrize("edge", benches.EDGES)
def test_the_s0_step_is_one_unit_stage(trim_run, edge):
    reported, stage_ps = trim_run

    assert reported[f"{edge}_s0_step_ps"] == pytest.approx(stage_ps[edge], rel=STAGE_TOLERANCE)
