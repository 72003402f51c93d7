import re
from pathlib import Path

import pytest

from indels_sim import benches

REPOSITORY = Path(__file__).resolve().parents[1]
TIMES = {"t_rise": 200.0, "t_fall": 2200.0, "t_stop": 4200.0}  # 1500 ps of room after each edge
VDD = 1.2

# Unequal steps of 60, 62 and 68 ps, so that each offset has its own value.
DELAYS = {"00": 100.0, "01": 160.0, "10": 222.0, "11": 290.0}


@pytest.fixture(autouse=True)
def at_repository(monkeypatch):
    monkeypatch.chdir(REPOSITORY)


# STEPS OF ONE EDGE

@pytest.mark.parametrize("order", [list(DELAYS), list(DELAYS)[::-1]], ids=["codes up", "codes down"])
def test_steps_ratio_and_offsets_come_from_the_codes_whatever_their_order(order):
    figures = benches.trim_steps({code: DELAYS[code] for code in order}, "case")

    assert figures["s0_step_ps"] == pytest.approx(60.0)
    assert figures["s1_step_ps"] == pytest.approx(122.0)
    assert figures["s1_over_s0"] == pytest.approx(122.0 / 60.0)
    assert figures["monotonic"] == 1
    assert figures["offset_10_ps"] == pytest.approx(2.0)
    assert figures["offset_11_ps"] == pytest.approx(10.0)
    assert "offset_01_ps" not in figures and "offset_00_ps" not in figures


# S0 and S1 swapped, as tests/faults/pdly4_select_swap.patch plants them.
def test_swapped_selects_give_a_ratio_near_one_half():
    figures = benches.trim_steps({"00": 100.0, "01": 222.0, "10": 160.0, "11": 290.0}, "case")

    assert figures["s1_over_s0"] == pytest.approx(60.0 / 122.0)
    assert figures["monotonic"] == 0


@pytest.mark.parametrize("codes", [("00", "01"), ("01", "10"), ("10", "11")], ids=["01 early", "10 early", "11 early"])
def test_a_code_that_comes_no_later_than_the_one_below_is_not_monotonic(codes):
    delays = dict(DELAYS)
    delays[codes[0]], delays[codes[1]] = delays[codes[1]], delays[codes[0]]

    assert benches.trim_steps(delays, "case")["monotonic"] == 0


def test_two_equal_neighbours_are_not_monotonic():
    delays = {**DELAYS, "11": DELAYS["10"]}

    assert benches.trim_steps(delays, "case")["monotonic"] == 0


def test_equal_delays_leave_the_ratio_undefined():
    with pytest.raises(benches.BenchError, match=r"case: the S0 step is 0\.000 ps, .*S1 over S0 is undefined"):
        benches.trim_steps({code: 150.0 for code in benches.CODES}, "case")


@pytest.mark.parametrize("step, defined", [(0.09, False), (-0.09, False), (0.11, True), (-0.11, True)])
def test_the_s0_step_must_reach_the_resolution_either_way(step, defined):
    delays = {**DELAYS, "01": DELAYS["00"] + step}

    if defined:
        assert benches.trim_steps(delays, "case")["s0_step_ps"] == pytest.approx(step)
    else:
        with pytest.raises(benches.BenchError, match="S1 over S0 is undefined"):
            benches.trim_steps(delays, "case")


def test_a_missing_code_fails():
    delays = {code: DELAYS[code] for code in ("00", "01", "11")}

    with pytest.raises(benches.BenchError, match=r"case: the codes are 00, 01, 11, expected 00, 01, 10, 11"):
        benches.trim_steps(delays, "case")


def test_an_unknown_code_fails():
    with pytest.raises(benches.BenchError, match=r"the codes are 00, 01, 10, 11, 12,"):
        benches.trim_steps({**DELAYS, "12": 300.0}, "case")


@pytest.mark.parametrize("delay", [float("nan"), float("inf"), 0.0, -4.0, "222.0"])
def test_a_garbled_delay_fails(delay):
    with pytest.raises(benches.BenchError, match=r"case: the delay at code 10 is .*, not a positive number"):
        benches.trim_steps({**DELAYS, "10": delay}, "case")


# FIGURES OF THE BENCH

def trim_values(rise, fall, edge_rise=None, edge_fall=None):
    by_source = {("", "rise"): rise, ("", "fall"): fall,
                 ("edge_", "rise"): edge_rise or rise, ("edge_", "fall"): edge_fall or fall}
    return {f"{source}delay_{edge}_{code}": by_code[code] * 1e-12
            for (source, edge), by_code in by_source.items() for code in benches.CODES}


FASTER = DELAYS
SLOWER = {"00": 110.0, "01": 175.0, "10": 242.0, "11": 320.0}


def report_lines(tmp_path, values):
    edge = {"ramp_rise_ps": 103.0, "ramp_fall_ps": 88.0}
    plan = benches.bench_plan("trim", None)
    setup = benches.Setup("typ_1p20V_25C", VDD, "", {}, tmp_path)
    measured = {name: values[name] for name in plan.names if name in values}
    lines = [line.split(" = ") for line in benches.report("trim", benches.bench_results(plan, setup, edge, measured))
             .splitlines()]
    return [(name, float(value)) for name, value in lines]


@pytest.mark.parametrize("rise, fall", [(FASTER, SLOWER), (SLOWER, FASTER)], ids=["rise faster", "fall faster"])
def test_the_bounds_take_the_shorter_edge_at_00_and_the_longer_at_11(tmp_path, rise, fall):
    lines = dict(report_lines(tmp_path, trim_values(rise, fall)))

    assert lines["delay_min_ps"] == pytest.approx(100.0)
    assert lines["delay_max_ps"] == pytest.approx(320.0)


@pytest.mark.parametrize("rise, fall", [(FASTER, SLOWER), (SLOWER, FASTER)], ids=["rise first", "fall first"])
def test_each_edge_is_printed_under_the_rows_names(tmp_path, rise, fall):
    lines = report_lines(tmp_path, trim_values(rise, fall))

    for name, expected in (("s0_step_ps", (rise["01"] - rise["00"], fall["01"] - fall["00"])),
                           ("s1_over_s0", ((rise["10"] - rise["00"]) / (rise["01"] - rise["00"]),
                                           (fall["10"] - fall["00"]) / (fall["01"] - fall["00"])))):
        assert [value for key, value in lines if key == name] == pytest.approx(list(expected), abs=1e-5)


NOT_MONOTONIC = {"00": 100.0, "01": 222.0, "10": 160.0, "11": 290.0}


@pytest.mark.parametrize("rise, fall", [(NOT_MONOTONIC, SLOWER), (SLOWER, NOT_MONOTONIC)],
                         ids=["rise out of order", "fall out of order"])
def test_one_edge_out_of_order_makes_the_cell_not_monotonic(tmp_path, rise, fall):
    lines = dict(report_lines(tmp_path, trim_values(rise, fall)))

    assert lines["monotonic"] == 0
    assert lines["rise_monotonic" if rise is NOT_MONOTONIC else "fall_monotonic"] == 0


def test_the_100_ps_edges_are_reported_apart_and_judge_nothing(tmp_path):
    lines = dict(report_lines(tmp_path, trim_values(FASTER, SLOWER, NOT_MONOTONIC, NOT_MONOTONIC)))

    assert lines["monotonic"] == 1
    assert lines["edge100_rise_monotonic"] == 0
    assert lines["edge100_fall_s0_step_ps"] == pytest.approx(122.0)


def test_a_missing_measurement_fails(tmp_path):
    values = trim_values(FASTER, SLOWER)
    del values["edge_delay_fall_10"]

    with pytest.raises(benches.BenchError, match=r"bench trim at typ_1p20V_25C: no value for edge_delay_fall_10$"):
        report_lines(tmp_path, values)


def test_a_delay_past_the_room_after_its_edge_fails(tmp_path):
    slow = {**SLOWER, "11": 1500.1}

    with pytest.raises(benches.BenchError, match=r"edge_delay_fall_11 takes 1500\.1 ps, more than the 1500 ps"):
        report_lines(tmp_path, trim_values(FASTER, SLOWER, FASTER, slow))


def test_the_deck_measures_every_code_on_both_sources():
    _, body = benches.deck_body("trim")

    assert re.search(r"^foreach code (.+)$", body, re.M).group(1).split() == list(benches.CODES)
    for source in ("", "edge_"):
        for edge in benches.EDGES:
            assert f"meas tran {source}delay_{edge}_$code " in body


# AGAINST THE KIT

def compare_values():
    values = {}
    for name in benches.trim_compare_names():
        figure = name.split("_")[0]
        values[name] = {"delay": 200e-12, "peak": 150e-6, "charge": 40e-15, "well": 2e-15}[figure]
    return values


def test_pdly4_counts_its_well_charge_and_the_kit_has_none():
    figures = benches.trim_compare_figures(compare_values(), VDD, TIMES, "case")

    assert figures["p11"]["energy_rise_fj"] == pytest.approx(1e15 * VDD * 42e-15)
    assert figures["k11"]["energy_fall_fj"] == pytest.approx(1e15 * VDD * 40e-15)
    assert figures["k00"]["peak_rise_ua"] == pytest.approx(150.0)
    assert figures["p00"]["delay_fall_ps"] == pytest.approx(200.0)


def test_the_names_hold_well_charges_for_pdly4_alone():
    wells = [name for name in benches.trim_compare_names() if name.startswith("well_")]

    assert sorted(wells) == sorted(f"well_{edge}_{dut}" for dut in ("p00", "p11") for edge in benches.EDGES)


@pytest.mark.parametrize("name, figure", [("peak_fall_k00", "peak_fall_ua"), ("charge_rise_k11", "energy_rise_fj"),
                                          ("delay_rise_k11", "delay_rise_ps")])
def test_a_figure_that_is_not_positive_fails(name, figure):
    values = compare_values()
    values[name] = 0.0

    with pytest.raises(benches.BenchError, match=rf"case: .* has {figure} 0"):
        benches.trim_compare_figures(values, VDD, TIMES, "case")


# CELLS OF EACH BENCH

def test_pdly4s_benches_bring_the_hold_fix_load_and_the_others_do_not():
    assert benches.HOLD_FIX_LOAD in benches.bench_cells("noise_pdly4")
    assert benches.HOLD_FIX_LOAD in benches.bench_cells("trim")
    assert "dly_hf2" not in benches.bench_cells("noise_dly_hf1")
    assert {"sg13g2_mux4_1", "sg13g2_dlygate4sd1_1"} <= set(benches.bench_cells("trim_compare"))


def test_a_bench_without_a_deck_fails():
    with pytest.raises(benches.BenchError, match=r"no bench trim_absent: benches/trim_absent\.sp does not exist"):
        benches.bench_cells("trim_absent")
