import re
from pathlib import Path

import pytest

from indels_sim import benches, ngspice

REPOSITORY = Path(__file__).resolve().parents[1]
CASES = REPOSITORY / "tests" / "cases" / "benches"
TIMES = {"t_rise": 200.0, "t_fall": 2200.0, "t_stop": 3200.0}  # gaps of 2000 and 1000 ps
VDD = 1.2
FEED_OHMS = 10.0


@pytest.fixture(autouse=True)
def at_repository(monkeypatch):
    monkeypatch.chdir(REPOSITORY)


# BRACKETING CHAINS

def chains(*entries):
    return [benches.Chain(name, benches.chain_cells(name), delay) for name, delay in entries]


KIT_CHAINS = chains(("k1", 130.0), ("k2", 190.0), ("k11", 260.0), ("k3", 360.0))


@pytest.mark.parametrize("order", [KIT_CHAINS, KIT_CHAINS[::-1]], ids=["fast first", "slow first"])
@pytest.mark.parametrize("delay, lower, upper", [
    (189.9, "k1", "k2"),
    (190.0, "k2", "k11"),
    (190.1, "k2", "k11"),
], ids=["just below", "equal", "just above"])
def test_the_cell_sits_between_the_chains_around_its_delay(order, delay, lower, upper):
    found = benches.bracket(delay, order)

    assert (found[0].name, found[1].name) == (lower, upper)


@pytest.mark.parametrize("order", [KIT_CHAINS, KIT_CHAINS[::-1]], ids=["fast first", "slow first"])
def test_a_cell_faster_than_every_chain_names_the_fastest(order):
    with pytest.raises(benches.BenchError, match=r"no chain is as fast as the cell's 129\.9 ps; the fastest, k1,"):
        benches.bracket(129.9, order)


@pytest.mark.parametrize("order", [KIT_CHAINS, KIT_CHAINS[::-1]], ids=["fast first", "slow first"])
def test_a_cell_slower_than_every_chain_names_the_slowest(order):
    with pytest.raises(benches.BenchError, match=r"no chain is slower than the cell's 360\.0 ps; the slowest, k3,"):
        benches.bracket(360.0, order)


TIED = chains(("k1", 130.0), ("k11", 200.0), ("k2", 200.0), ("k3", 360.0))


@pytest.mark.parametrize("order", [TIED, TIED[::-1]], ids=["two cells first", "one cell first"])
@pytest.mark.parametrize("delay, side", [(210.0, 0), (190.0, 1)], ids=["tie below", "tie above"])
def test_of_two_equally_slow_chains_the_shorter_one_is_taken(order, delay, side):
    assert benches.bracket(delay, order)[side].name == "k2"


# MOVED DELAY
# k3 brackets every delay from k11's 300 ps to k12's 420 ps, and peaks lowest.

def chain_figures(cell_delay, order):
    chains = {"k1": (130.0, 200.0), "k11": (300.0, 150.0), "k3": (360.0, 94.0), "k12": (420.0, 131.0),
              "k22": (520.0, 128.0)}
    names = list(chains) if order == "fast first" else list(chains)[::-1]
    figures = {"cell": {"delay_ps": cell_delay, "peak_ua": 60.0}}
    figures.update({name: {"delay_ps": chains[name][0], "peak_ua": chains[name][1]} for name in names})
    return figures


@pytest.mark.parametrize("order", ["fast first", "slow first"])
@pytest.mark.parametrize("cell_delay, lower, reference", [
    (442.0, "k3", 94.0),
    (442.2, "k12", 128.0),
], ids=["just inside k3's reach", "just past it"])
def test_the_delay_moved_down_takes_the_chains_around_it(order, cell_delay, lower, reference):
    moved = benches.moved_cuts(chain_figures(cell_delay, order), "case")[0.95]

    assert moved["delay_ps"] == pytest.approx(0.95 * cell_delay)
    assert moved["lower"].name == lower
    assert moved["reference_ua"] == reference
    assert moved["peak_cut_pct"] == pytest.approx(100 * (1 - 60.0 / reference))


@pytest.mark.parametrize("order", ["fast first", "slow first"])
@pytest.mark.parametrize("cell_delay, upper, reference", [
    (285.6, "k11", 150.0),
    (285.8, "k3", 94.0),
], ids=["just short of k11", "just past it"])
def test_the_delay_moved_up_takes_the_chains_around_it(order, cell_delay, upper, reference):
    moved = benches.moved_cuts(chain_figures(cell_delay, order), "case")[1.05]

    assert moved["upper"].name == upper
    assert moved["reference_ua"] == reference


def test_a_delay_moved_past_every_chain_names_the_moved_delay():
    with pytest.raises(benches.BenchError, match=r"case: with the delay moved to 525\.0 ps, no chain is slower"):
        benches.moved_cuts(chain_figures(500.0, "fast first"), "case")


def test_moving_needs_the_cell():
    figures = chain_figures(400.0, "fast first")
    del figures["cell"]

    with pytest.raises(benches.BenchError, match="case: no figures of cell"):
        benches.moved_cuts(figures, "case")


def test_moving_refuses_a_garbled_chain_name():
    figures = chain_figures(400.0, "fast first")
    figures["k4"] = {"delay_ps": 600.0, "peak_ua": 90.0}

    with pytest.raises(benches.BenchError, match="'k4' is not a chain"):
        benches.moved_cuts(figures, "case")


# PEAKS AND SETTLING

@pytest.mark.parametrize("edges, expected", [
    ({"rise": 41.0, "fall": 38.0}, (41.0, "rise")),
    ({"rise": 38.0, "fall": 41.0}, (41.0, "fall")),
    ({"fall": 38.0, "rise": 41.0}, (41.0, "rise")),
    ({"fall": 41.0, "rise": 38.0}, (41.0, "fall")),
], ids=["rise larger", "fall larger", "rise larger, fall first", "fall larger, fall first"])
def test_the_peak_is_the_larger_edge(edges, expected):
    assert benches.peak(edges) == expected


def test_no_edges_have_no_peak():
    with pytest.raises(benches.BenchError, match="no edge"):
        benches.peak({})


# The room is 0.75 of the shorter gap, 1000 ps here, so 750 ps.
def test_a_delay_just_inside_the_room_settles():
    benches.check_settled({"cell (rise)": 749.9, "k1 (fall)": 120.0}, TIMES, "case")


def test_a_delay_just_past_the_room_fails():
    with pytest.raises(benches.BenchError, match=r"case: cell \(fall\) takes 750\.1 ps, more than the 750 ps"):
        benches.check_settled({"cell (rise)": 120.0, "cell (fall)": 750.1}, TIMES, "case")


# QUIET-SUPPLY FIGURES

def noise_values(dut, delays_ps, peaks_ua, bumps_mv=None):
    bumps_mv = bumps_mv or {edge: peaks_ua[edge] * 1e-3 * FEED_OHMS for edge in peaks_ua}
    values = {}
    for edge in ("rise", "fall"):
        values[f"delay_{edge}_{dut}"] = delays_ps[edge] * 1e-12
        values[f"peak_{edge}_{dut}"] = peaks_ua[edge] * 1e-6
        values[f"low_{edge}_{dut}"] = VDD - bumps_mv[edge] * 1e-3
    return values


# The bumps differ from the peaks times the feed, so that the bump is seen to
# come from the feed voltage.
@pytest.mark.parametrize("peaks, bumps", [
    ({"rise": 40.0, "fall": 30.0}, {"rise": 0.45, "fall": 0.35}),
    ({"rise": 30.0, "fall": 40.0}, {"rise": 0.35, "fall": 0.45}),
], ids=["rise larger", "fall larger"])
def test_noise_figures_take_the_mean_delay_and_the_larger_edge(peaks, bumps):
    values = {**noise_values("cell", {"rise": 160.0, "fall": 180.0}, peaks, bumps),
              **noise_values("k1", {"rise": 124.0, "fall": 143.0}, {"rise": 158.0, "fall": 107.0})}

    figures = benches.noise_figures(values, ["cell", "k1"], VDD, TIMES, "case")

    assert figures["cell"]["delay_ps"] == pytest.approx(170.0)
    assert figures["cell"]["peak_ua"] == pytest.approx(40.0)
    assert figures["cell"]["bump_mv"] == pytest.approx(0.45)
    assert (figures["cell"]["peak_rise_ua"], figures["cell"]["peak_fall_ua"]) == pytest.approx(
        (peaks["rise"], peaks["fall"]))
    assert figures["k1"]["delay_ps"] == pytest.approx(133.5)
    assert figures["k1"]["peak_ua"] == pytest.approx(158.0)
    assert figures["k1"]["bump_mv"] == pytest.approx(1.58)


@pytest.mark.parametrize("delay", [0.0, -5.0])
def test_a_delay_that_is_not_positive_fails(delay):
    values = {**noise_values("cell", {"rise": 160.0, "fall": delay}, {"rise": 40.0, "fall": 30.0}),
              **noise_values("k1", {"rise": 124.0, "fall": 143.0}, {"rise": 158.0, "fall": 107.0})}

    with pytest.raises(benches.BenchError, match="case: delay_fall_cell is"):
        benches.noise_figures(values, ["cell", "k1"], VDD, TIMES, "case")


def fixed_run(values, names):
    missing = [name for name in names if name not in values]
    if missing:
        pytest.fail(f"the hand-built values lack {', '.join(missing)}")
    return {name: values[name] for name in names}


def setup_in(folder, cells=(), netlist=None):
    return benches.Setup("typ_1p20V_25C", VDD, "* header", {cell: netlist for cell in cells}, folder)


# Cell peak 40 µA. The chains around it peak at 150 and 120 µA, so the
# reference is 120 µA and the cut is 100 × (1 − 40/120).
def test_the_peak_cut_is_taken_against_the_lower_of_the_chain_peaks(tmp_path):
    edge = {"ramp_rise_ps": 103.0, "ramp_fall_ps": 88.0}
    values = {**noise_values("cell", {"rise": 165.0, "fall": 175.0}, {"rise": 40.0, "fall": 30.0}),
              **noise_values("k1", {"rise": 125.0, "fall": 135.0}, {"rise": 150.0, "fall": 100.0}),
              **noise_values("k2", {"rise": 180.0, "fall": 200.0}, {"rise": 90.0, "fall": 120.0})}
    for number, name in enumerate(("k3", "k11", "k12", "k13", "k22", "k23", "k33")):
        values.update(noise_values(name, {"rise": 300.0 + 50 * number, "fall": 320.0 + 50 * number},
                                   {"rise": 140.0, "fall": 110.0}))
    plan = benches.bench_plan("noise_dly_hf1", None)

    results = benches.bench_results(plan, setup_in(tmp_path), edge, fixed_run(values, plan.names))
    report = benches.report("noise_dly_hf1", results)

    lines = dict(line.split(" = ") for line in report.splitlines() if " = " in line)
    assert "lower chain k1: sg13g2_dlygate4sd1_1" in report
    assert "upper chain k2: sg13g2_dlygate4sd2_1" in report
    assert float(lines["peak_ua"]) == pytest.approx(40.0)
    assert float(lines["lower_peak_ua"]) == pytest.approx(150.0)
    assert float(lines["upper_peak_ua"]) == pytest.approx(120.0)
    assert float(lines["peak_cut_pct"]) == pytest.approx(100 * (1 - 40 / 120), abs=1e-4)


# PDLY4 AT EVERY CODE
# Four copies of one delay, 205 ps, with unequal peaks. k2 (190 ps, 120 µA) is
# below every copy and k3 (310 ps, 140 µA) above, so each cut is taken against
# 120 µA.

def pdly4_values(peaks):
    values = {}
    for code, peak_ua in peaks.items():
        values.update(noise_values(f"cell_{code}", {"rise": 200.0, "fall": 210.0}, {"rise": peak_ua, "fall": 20.0}))
    values.update(noise_values("k1", {"rise": 125.0, "fall": 135.0}, {"rise": 150.0, "fall": 100.0}))
    values.update(noise_values("k2", {"rise": 180.0, "fall": 200.0}, {"rise": 90.0, "fall": 120.0}))
    for number, name in enumerate(("k3", "k11", "k12", "k13", "k22", "k23", "k33")):
        values.update(noise_values(name, {"rise": 300.0 + 50 * number, "fall": 320.0 + 50 * number},
                                   {"rise": 140.0, "fall": 110.0}))
    return values


def pdly4_report(tmp_path, peaks):
    plan = benches.bench_plan("noise_pdly4", None)
    edge = {"ramp_rise_ps": 103.0, "ramp_fall_ps": 88.0}
    results = benches.bench_results(plan, setup_in(tmp_path), edge, fixed_run(pdly4_values(peaks), plan.names))
    return benches.report("noise_pdly4", results)


def test_the_pdly4_bench_measures_a_copy_at_every_code():
    plan = benches.bench_plan("noise_pdly4", None)

    assert plan.facts["cells"] == ["cell_00", "cell_01", "cell_10", "cell_11"]
    assert list(plan.facts["chains"]) == ["k1", "k2", "k3", "k11", "k12", "k13", "k22", "k23", "k33"]


@pytest.mark.parametrize("peaks", [
    {"00": 60.0, "01": 110.0, "10": 40.0, "11": 100.0},
    {"00": 100.0, "01": 40.0, "10": 110.0, "11": 60.0},
], ids=["code 01 worst", "code 10 worst"])
def test_every_code_is_printed_under_the_row_name(tmp_path, peaks):
    report = pdly4_report(tmp_path, peaks)

    judged = [float(line.split(" = ")[1]) for line in report.splitlines() if line.startswith("peak_cut_pct = ")]
    assert judged == pytest.approx([100 * (1 - peaks[code] / 120) for code in benches.CODES], abs=1e-4)
    for code in benches.CODES:
        assert f"code {code} lower chain k2: sg13g2_dlygate4sd2_1" in report
        assert re.search(rf"^code_{code}_peak_ua = {peaks[code]:g}$", report, re.M)


def test_a_code_over_the_chains_is_named(tmp_path):
    values = pdly4_values({"00": 60.0, "01": 110.0, "10": 40.0, "11": 100.0})
    values["delay_rise_cell_10"] = values["delay_fall_cell_10"] = 700e-12
    plan = benches.bench_plan("noise_pdly4", None)

    with pytest.raises(benches.BenchError, match=r"noise_pdly4 at typ_1p20V_25C, cell_10: no chain is slower than "
                                                 r"the cell's 700\.0 ps"):
        benches.bench_results(plan, setup_in(tmp_path), {"ramp_rise_ps": 103.0, "ramp_fall_ps": 88.0},
                              fixed_run(values, plan.names))


@pytest.mark.parametrize("names, message", [
    ("k1 cell_00 k2", "must start with the cell"),
    ("cell_00 cell_11 k1", "name two chains or more"),
    ("cell_00 k1 cell_11 k2", "must start with the cell"),
    ("cell cell_00 k1 k2", "names cell beside its copies"),
    ("cell_00 cell_00 k1 k2", "names cell_00 twice"),
    ("cell_2 k1 k2", "names cell_2, which is neither cell nor a copy"),
], ids=["chain first", "one chain", "copy among the chains", "cell and copies", "copy twice", "garbled copy"])
def test_a_foreach_list_that_is_not_cells_then_chains_fails(names, message):
    body = f"foreach name {names}\n.param t_rise=0.2n t_fall=2.2n t_stop=4.2n rfeed=10\n"

    with pytest.raises(benches.BenchError, match=message):
        benches.noise_plan("noise_case", Path("case.sp"), body)


def test_the_moved_cut_takes_the_named_copy():
    figures = chain_figures(442.0, "fast first")
    figures["cell_11"] = figures.pop("cell")
    figures["cell_00"] = {"delay_ps": 140.0, "peak_ua": 99.0}

    moved = benches.moved_cuts(figures, "case", "cell_11")[0.95]

    assert moved["lower"].name == "k3"
    assert moved["peak_cut_pct"] == pytest.approx(100 * (1 - 60.0 / 94.0))


# CHAINS AND DECKS

def test_a_chain_name_gives_its_kit_cells_in_order():
    assert benches.chain_cells("k13") == ("sg13g2_dlygate4sd1_1", "sg13g2_dlygate4sd3_1")


@pytest.mark.parametrize("name", ["k4", "x1"])
def test_a_chain_name_outside_the_kit_cells_fails(name):
    with pytest.raises(benches.BenchError, match=f"'{name}' is not a chain"):
        benches.chain_cells(name)


def test_a_deck_whose_fall_comes_before_its_rise_fails(monkeypatch):
    monkeypatch.setattr(benches, "BENCHES", CASES)
    path, body = benches.deck_body("fall_first")

    with pytest.raises(benches.BenchError, match=r"fall_first\.sp: t_rise, t_fall and t_stop are not in order"):
        benches.deck_times(path, body)


def test_a_deck_without_a_foreach_list_fails(monkeypatch):
    monkeypatch.setattr(benches, "BENCHES", CASES)
    path, body = benches.deck_body("no_foreach")

    with pytest.raises(benches.BenchError, match=r"no_foreach\.sp: no 'foreach name' list"):
        benches.foreach_names(path, body)


# SIGNOFF ENVIRONMENT

@pytest.fixture
def environment(tmp_path):
    header = tmp_path / "header.sp"
    header.write_text(".temp 25\n.param vdd=1.2\n")
    return {"SIGNOFF_CORNER": "typ_1p20V_25C", "SIGNOFF_VDD": "1.2", "SIGNOFF_HEADER": str(header),
            "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_DIR": str(tmp_path / "run")}


def test_a_full_signoff_environment_gives_the_setup(environment):
    setup = benches.signoff_setup(environment, ["pdly4", "sg13g2_inv_1"])

    assert (setup.corner, setup.vdd) == ("typ_1p20V_25C", 1.2)
    assert setup.header == ".temp 25\n.param vdd=1.2\n"
    assert setup.includes(["pdly4", "sg13g2_inv_1"]) == [Path(environment["SIGNOFF_NETLIST"])]


@pytest.mark.parametrize("name", ["SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST",
                                  "SIGNOFF_DIR"])
def test_a_missing_signoff_variable_is_named(environment, name):
    del environment[name]

    with pytest.raises(benches.BenchError, match=rf"\b{name}\b"):
        benches.signoff_setup(environment, ["pdly4"])


def test_a_garbled_signoff_vdd_is_named(environment):
    environment["SIGNOFF_VDD"] = "1.2V"

    with pytest.raises(benches.BenchError, match=r"SIGNOFF_VDD\b.*'1\.2V'"):
        benches.signoff_setup(environment, ["pdly4"])


def test_a_missing_signoff_header_is_named(environment, tmp_path):
    environment["SIGNOFF_HEADER"] = str(tmp_path / "absent.sp")

    with pytest.raises(benches.BenchError, match=r"absent\.sp: No such file"):
        benches.signoff_setup(environment, ["pdly4"])


# NGSPICE OUTPUT

NOISE_NAMES = benches.noise_names(["cell", "k1"])


def test_a_complete_log_gives_every_value():
    path = CASES / "noise_complete.log"

    values = ngspice.parse_measurements(ngspice.read_log(path), NOISE_NAMES, path)

    assert sorted(values) == sorted(NOISE_NAMES)
    assert values["peak_rise_cell"] == pytest.approx(3.854836e-05)
    assert values["low_fall_k1"] == pytest.approx(1.198927)


@pytest.mark.parametrize("case, message", [
    ("noise_missing.log", r"noise_missing\.log: no value for peak_fall_k1$"),
    ("noise_nan.log", r"noise_nan\.log, line 7: delay_rise_cell is nan$"),
    ("noise_text.log", r"noise_text\.log, line 18: low_fall_k1 has no number but 'undefined'$"),
])
def test_a_missing_or_garbled_value_fails(case, message):
    path = CASES / case

    with pytest.raises(ngspice.NgspiceError, match=message):
        ngspice.parse_measurements(ngspice.read_log(path), NOISE_NAMES, path)


# HOLD-FIX FIGURES

def hold_fix_values():
    values = {}
    for name in benches.hold_fix_names():
        if name.startswith("delay_"):
            values[name] = 150e-12
        elif name.startswith("slew_"):
            values[name] = 60e-12
        elif name.startswith(("charge_", "well_")) and name.split("_")[1] in ("rise", "fall"):
            values[name] = 10e-15
        else:
            values[name] = 100e-12
    return values


def test_hold_fix_figures_of_plain_values():
    areas = {dut: 14.5152 for dut in benches.COMPARED}

    figures = benches.hold_fix_figures(hold_fix_values(), areas, VDD, TIMES, 10.0, "case")

    assert figures["hf1"]["energy_rise_fj"] == pytest.approx(1e15 * VDD * 20e-15)
    assert figures["sd1"]["energy_rise_fj"] == pytest.approx(1e15 * VDD * 10e-15)
    assert figures["sd1"]["leakage_pw"] == pytest.approx(VDD * 100)
    assert figures["sd1"]["delay_per_um2_ps"] == pytest.approx(150 / 14.5152)
    assert figures["sd1"]["droop_ps_per_10mv"] == pytest.approx(0.0)


def test_a_zero_slew_fails():
    values = hold_fix_values()
    values["slew_fall_hf2"] = 0.0
    areas = {dut: 14.5152 for dut in benches.COMPARED}

    with pytest.raises(benches.BenchError, match="case: dly_hf2 has slew_fall_ps 0"):
        benches.hold_fix_figures(values, areas, VDD, TIMES, 10.0, "case")


# RUNNER PARAMETERS

def deck_sent(tmp_path, bench, params):
    path, body = benches.deck_body(bench)
    setup = setup_in(tmp_path, benches.bench_cells(bench), tmp_path / "cells.spice")
    run, _ = benches.bench_run(setup, benches.Plan(bench, path, body, ()), params, "case")
    return run.deck


# ngspice keeps the last .param of a name, so a default in the deck body would
# override the value that the runner sets above it.
@pytest.mark.parametrize("bench", [
    "fo4", "hold_fix", "trim", "noise_dly_hf1", "noise_dly_hf2", "noise_pdly4",
])
def test_the_runner_has_the_last_word_on_its_parameters(tmp_path, bench):
    params = {"step": "0.2p"} if bench == "fo4" else benches.edge_params({"ramp_rise_ps": 103.0,
                                                                          "ramp_fall_ps": 88.0}, 0.2)
    deck = deck_sent(tmp_path, bench, params)

    for name, value in params.items():
        settings = re.findall(rf"^\.param\b.*?\b{name}=(\S+)", deck, re.M | re.I)
        assert settings and settings[-1] == value, f"{name} ends as {settings[-1:]}"


# QUIET-SUPPLY STEP

def test_the_droop_figure_follows_the_deck(monkeypatch):
    values = hold_fix_values()
    values["delay_rise_low_sd1"] = values["delay_fall_low_sd1"] = 154e-12
    areas = {dut: 14.5152 for dut in benches.COMPARED}

    at_10_mv = benches.hold_fix_figures(values, areas, VDD, TIMES, 10.0, "case")
    at_20_mv = benches.hold_fix_figures(values, areas, VDD, TIMES, 20.0, "case")

    assert at_10_mv["sd1"]["droop_ps_per_10mv"] == pytest.approx(4.0)
    assert at_20_mv["sd1"]["droop_ps_per_10mv"] == pytest.approx(2.0)


def test_a_deck_without_its_droop_fails(monkeypatch):
    monkeypatch.setattr(benches, "BENCHES", CASES)
    path, body = benches.deck_body("fall_first")

    with pytest.raises(benches.BenchError, match=r"fall_first.sp: no .param droop=NUMBERm"):
        benches.deck_param(path, body, "droop", "m")


# INCLUDED FILES

def copied_benches(tmp_path, monkeypatch, load):
    copy = tmp_path / "benches"
    copy.mkdir()
    for name in ("trim.sp", "kit_chains.sp"):
        (copy / name).write_bytes((REPOSITORY / "benches" / name).read_bytes())
    (copy / "hold_fix_load.sp").write_text(load)
    monkeypatch.setattr(benches, "BENCHES", copy)
    return copy


def test_an_include_of_an_included_file_is_taken_from_beside_it(tmp_path, monkeypatch):
    copy = copied_benches(tmp_path, monkeypatch, "* HOLD-FIX LOAD\n.include kit_chains.sp\n")

    _, body = benches.deck_body("trim")

    assert f".include {(copy / 'hold_fix_load.sp').resolve()}" in body.split("\n")


def test_a_missing_include_of_an_included_file_names_its_line(tmp_path, monkeypatch):
    copy = copied_benches(tmp_path, monkeypatch, "* HOLD-FIX LOAD\n.inc absent.sp\n")

    with pytest.raises(benches.BenchError, match=rf"^{copy}/hold_fix_load\.sp, line 2: absent\.sp is not in {copy}$"):
        benches.deck_body("trim")


def test_a_file_that_includes_itself_fails(tmp_path, monkeypatch):
    copy = copied_benches(tmp_path, monkeypatch, "* HOLD-FIX LOAD\n\n.include hold_fix_load.sp\n")

    with pytest.raises(benches.BenchError, match=rf"^{copy}/hold_fix_load\.sp, line 3: hold_fix_load\.sp includes "
                                                 "itself$"):
        benches.deck_body("trim")


# NETLISTS

def test_each_closed_subcircuit_is_found_with_its_line():
    assert benches.subcircuits(CASES / "signoff_without_pdly4.spice") == {"sg13g2_inv_1": 2, "dly_hf2": 7}


def test_a_cell_named_in_capitals_is_the_same_cell(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".SUBCKT PDLY4 A S0 S1 X VDD VDDQ VSS\n.ENDS PDLY4\n")

    benches.check_netlists(setup_in(tmp_path, ["pdly4"], netlist), ["pdly4"], "trim", {})


def test_each_cell_of_a_shared_netlist_is_looked_for(tmp_path):
    netlist = CASES / "signoff_without_pdly4.spice"
    setup = setup_in(tmp_path, ["pdly4", "dly_hf2", "sg13g2_inv_1"], netlist)

    benches.check_netlists(setup, ["dly_hf2", "sg13g2_inv_1"], "fo4", {})
    with pytest.raises(benches.BenchError, match=r"signoff_without_pdly4\.spice: no \.subckt pdly4, which bench trim "
                                                 r"needs$"):
        benches.check_netlists(setup, ["dly_hf2", "pdly4", "sg13g2_inv_1"], "trim", {})


# RUN FOLDERS

def test_a_missing_run_folder_in_a_folder_passes(tmp_path):
    benches.check_run_folder(tmp_path / "run" / "fo4")


def test_a_run_folder_through_a_dangling_link_fails(tmp_path):
    (tmp_path / "run").symlink_to("absent")

    with pytest.raises(benches.BenchError, match=rf"^{tmp_path}/run/fo4: {tmp_path}/run is a link that leads nowhere$"):
        benches.check_run_folder(tmp_path / "run" / "fo4")


# FAILED RUNS

def failing_runner(message):
    def run_all(runs, jobs):
        raise ngspice.NgspiceError(message)
    return run_all


def bench_runs(tmp_path):
    setup = setup_in(tmp_path, benches.bench_cells("trim"), tmp_path / "cells.spice")
    plans = {"fo4": benches.Plan("fo4", Path("fo4.sp"), "", ()), "trim": benches.Plan("trim", Path("trim.sp"), "", ())}
    return [benches.fo4_run(setup, plans, 2),
            benches.bench_run(setup, plans["trim"], {}, "bench trim at typ_1p20V_25C")]


def test_a_failed_run_names_the_netlists_of_its_deck(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "run_all", failing_runner("bench trim at typ_1p20V_25C: ngspice exited with 1; "
                                                           "run.log, line 3: Error: unknown subckt"))
    read = rf"the deck read {tmp_path}/cells\.spice"

    with pytest.raises(benches.BenchError, match=rf"^bench trim at typ_1p20V_25C: ngspice exited with 1; run\.log, "
                                                 rf"line 3: Error: unknown subckt; {read}$"):
        benches.run_decks(bench_runs(tmp_path), 1)


def test_an_error_of_no_run_is_passed_on(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "run_all", failing_runner("bench trim at typ_1p20V_25C, stage: ngspice exited with 1"))

    with pytest.raises(ngspice.NgspiceError, match=r"^bench trim at typ_1p20V_25C, stage: ngspice exited with 1$"):
        benches.run_decks(bench_runs(tmp_path), 1)


@pytest.mark.parametrize("figure", benches.FO4_FIGURES)
def test_an_fo4_figure_that_is_not_positive_fails(figure):
    values = {name: 50.0 for name in benches.FO4_FIGURES}
    values[figure] = 0.0

    with pytest.raises(benches.BenchError, match=rf"^case: {figure} is 0$"):
        benches.fo4_edge(values, "case")
