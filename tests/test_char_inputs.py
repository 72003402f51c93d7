import os
from pathlib import Path

import pytest

from indels_sim import char, corners
from indels_sim.ngspice import NgspiceError, parse_measurements, read_log

CASES = Path(__file__).resolve().parent / "cases"
POINT_LOG = CASES / "ngspice" / "point.log"
POINT_NAMES = ["delay_rise", "delay_fall", "transition_rise", "transition_fall", "charge_in_rise",
               "charge_in_fall", "charge_vdd_rise", "charge_vddq_rise", "charge_vdd_fall",
               "charge_vddq_fall", "output_before_rise", "output_before_fall", "output_at_end"]


# CORNERS

@pytest.fixture
def in_corner_cases(monkeypatch):
    monkeypatch.chdir(CASES / "corners")


@pytest.mark.parametrize("text, name", [("typ", "typ_1p20V_25C"), ("typ_1p20V_25C", "typ_1p20V_25C"),
                                        ("slow", "slow_1p08V_125C")])
def test_corner_by_alias_or_name(in_corner_cases, text, name):
    corner = corners.load_config("library.toml").corner(text)
    assert corner.name == name


def test_corner_takes_process_voltage_and_temperature_from_the_include(in_corner_cases):
    corner = corners.load_config("library.toml").corner("slow")
    assert (corner.process, corner.vdd, corner.temp) == ("ss", 1.08, 125)


@pytest.mark.parametrize("text", ["fast", "typical", "tt", "TYP", ""])
def test_unknown_corner_fails(in_corner_cases, text):
    with pytest.raises(corners.ConfigError, match=f"no corner '{text}'.*typ \\(typ_1p20V_25C\\)"):
        corners.load_config("library.toml").corner(text)


def test_unknown_kit_fails(in_corner_cases):
    with pytest.raises(corners.ConfigError, match="nokit_limits.toml: kit 'nokit' has no models"):
        corners.load_config("nokit.toml")


@pytest.mark.parametrize("case, cause", [("bad_process.toml", "process 'xx'"),
                                         ("no_vdd.toml", "no number vdd"),
                                         ("garbled.toml", "garbled.toml, line 2, column 18: Illegal character"),
                                         ("missing.toml", "missing.toml: No such file")])
def test_bad_configuration_fails(in_corner_cases, case, cause):
    with pytest.raises(corners.ConfigError, match=cause):
        corners.load_config(case)


def test_models_follow_the_process(in_corner_cases):
    config = corners.load_config("library.toml")
    assert corners.model_lines(config.corner("slow"))[0].endswith("cornerMOSlv.lib mos_ss")
    assert corners.model_lines(config.corner("typ"))[0].endswith("cornerMOSlv.lib mos_tt")


# NGSPICE RESULTS

def test_measurements_of_a_point_run():
    values = parse_measurements(read_log(POINT_LOG), POINT_NAMES, POINT_LOG)
    assert values["delay_rise"] == pytest.approx(2.037352e-10)
    assert values["charge_in_fall"] == pytest.approx(1.64478e-15)
    assert values["output_before_fall"] == pytest.approx(1.199999)


def edited(old, new):
    text = read_log(POINT_LOG)
    assert old in text
    return text.replace(old, new, 1)


@pytest.mark.parametrize("old, new, cause", [
    ("delay_fall          =  2.012481e-10", "delay_fall          =  2.01.2481e-10", "line 33: delay_fall has no number"),
    ("delay_fall          =  2.012481e-10", "delay_fall          =  nan", "line 33: delay_fall is nan"),
    ("delay_fall          =  2.012481e-10", "delay_fall          =", "line 33: delay_fall has no number"),
    ("delay_fall          =  2.012481e-10 targ=  5.451248e-09 trig=  5.250000e-09\n", "", "no value for delay_fall"),
    ("output_at_end       =  3.389352e-07", "output_at_end       =  3.389352e-07\noutput_at_end = 0",
     "line 45: output_at_end is given twice"),
    ("  Measurements for Transient Analysis",
     "Error: measure  delay_fall  trig(TRIG) : out of interval", "line 30: ngspice reports 'Error: measure"),
    ("  Measurements for Transient Analysis", " .meas tran delay_fall trig v(a) val=0.6 fall=1 failed!",
     "line 30: ngspice reports '.meas tran delay_fall"),
])
def test_garbled_or_missing_measurement_fails(old, new, cause):
    with pytest.raises(NgspiceError, match=cause):
        parse_measurements(edited(old, new), POINT_NAMES, POINT_LOG)


def test_measurement_names_are_not_case_sensitive():
    values = parse_measurements(edited("delay_rise ", "DELAY_RISE "), ["Delay_Rise"], POINT_LOG)
    assert values == {"delay_rise": pytest.approx(2.037352e-10)}


def test_empty_log_fails():
    with pytest.raises(NgspiceError, match="no value for delay_fall, delay_rise"):
        parse_measurements("", ["delay_rise", "delay_fall"], POINT_LOG)


# SETTLING

def settling(before_rise=0.0, before_fall=1.2, at_end=0.0):
    return {"output_before_rise": before_rise, "output_before_fall": before_fall, "output_at_end": at_end}


@pytest.mark.parametrize("values", [settling(before_rise=0.0119), settling(before_fall=1.1881),
                                    settling(at_end=-0.0119)])
def test_output_within_one_percent_has_settled(values):
    char.settled("point", values, 1.2)


@pytest.mark.parametrize("values, name", [(settling(before_rise=0.0121), "output_before_rise"),
                                          (settling(before_fall=1.1879), "output_before_fall"),
                                          (settling(at_end=0.0121), "output_at_end")])
def test_output_just_past_one_percent_fails(values, name):
    with pytest.raises(char.CharError, match=f"point: {name} is .* not within 1% of"):
        char.settled("point", values, 1.2)


# LEAKAGE

def test_leakage_above_zero_is_kept():
    assert char.positive_leakage("leakage", 1e-15) == 1e-15


@pytest.mark.parametrize("power", [0.0, -1e-15])
def test_leakage_of_zero_or_below_fails(power):
    with pytest.raises(char.CharError, match="leakage: the sources give .* W, not above zero"):
        char.positive_leakage("leakage", power)


# FILLERS

FILLER_CASES = CASES / "char"
TYPICAL = corners.Corner("typ_1p20V_25C", "tt", 1.2, 25.0)


def line_of(path, text):
    lines = [number for number, line in enumerate(path.read_text().splitlines(), start=1) if line.startswith(text)]
    assert len(lines) == 1, f"'{text}' does not start exactly one line of {path}"
    return lines[0]


def test_filler_netlist_of_capacitors_passes():
    char.check_filler_netlist(FILLER_CASES / "filler.spice", "fill_s")


@pytest.mark.parametrize("case, element", [("filler_mos.spice", "X0"), ("filler_resistor.spice", "R0")])
def test_filler_netlist_with_a_device_fails(case, element):
    path = FILLER_CASES / case
    with pytest.raises(char.CharError) as caught:
        char.check_filler_netlist(path, "fill_s")
    assert str(caught.value) == (f"{path}, line {line_of(path, element)}: fill_s holds '{element}', "
                                 "but a filler's netlist may hold only capacitors")


@pytest.mark.parametrize("case, ports", [("filler_extra_port.spice", "VDD VDDQ VSS"),
                                         ("filler_missing_port.spice", "VDD"),
                                         ("filler_other_name.spice", "VDD GND")])
def test_filler_ports_other_than_vdd_and_vss_fail(case, ports):
    path = FILLER_CASES / case
    with pytest.raises(char.CharError) as caught:
        char.check_filler_netlist(path, "fill_s")
    assert str(caught.value) == (f"{path}, line {line_of(path, '.subckt')}: fill_s has ports {ports}, "
                                 "but a filler has only VDD and VSS")


def test_filler_netlist_without_its_subcircuit_fails():
    path = FILLER_CASES / "stuck_output.spice"
    with pytest.raises(char.CharError, match="stuck_output.spice: no .subckt fill_s"):
        char.check_filler_netlist(path, "fill_s")


def filler_config(cells=("fill_s",)):
    return corners.Config(Path("signoff/indels.toml"), corners.KIT, cells, "build/{cell}.gds",
                          "build/{cell}.lef", (TYPICAL,))


def filler_project(folder, netlist):
    (folder / "build" / "extracted").mkdir(parents=True)
    (folder / "build" / "fill_s.lef").write_text(
        "MACRO fill_s\n  CLASS CORE SPACER ;\n  SIZE 0.48 BY 5.04 ;\nEND fill_s\n")
    if netlist:
        (folder / "build" / "extracted" / "fill_s.spice").write_text((FILLER_CASES / netlist).read_text())


def test_filler_takes_its_area_from_the_lef(tmp_path, monkeypatch):
    filler_project(tmp_path, "filler.spice")
    monkeypatch.chdir(tmp_path)
    result = char.filler("fill_s", TYPICAL, filler_config())
    assert (result.cell, result.area_um2, result.supplies) == ("fill_s", 2.4192, ("VDD", "VSS"))


def test_missing_filler_netlist_fails(tmp_path, monkeypatch):
    filler_project(tmp_path, None)
    monkeypatch.chdir(tmp_path)
    with pytest.raises(char.CharError, match="build/extracted/fill_s.spice: no such file; run signoff extract"):
        char.filler("fill_s", TYPICAL, filler_config())


def test_filler_netlist_older_than_its_layout_fails(tmp_path, monkeypatch):
    filler_project(tmp_path, "filler.spice")
    (tmp_path / "build" / "fill_s.gds").write_bytes(b"")
    os.utime(tmp_path / "build" / "extracted" / "fill_s.spice", (1_000_000, 1_000_000))
    monkeypatch.chdir(tmp_path)
    with pytest.raises(char.CharError, match="fill_s.spice is older than build/fill_s.gds"):
        char.filler("fill_s", TYPICAL, filler_config())


def test_cell_known_neither_as_delay_cell_nor_as_filler_fails():
    config = filler_config(("fill_s", "nocell"))
    with pytest.raises(char.CharError, match="indels char knows nocell neither as a delay cell nor as a filler"):
        char.filler("nocell", TYPICAL, config)
    with pytest.raises(char.CharError, match="indels char knows nocell neither as a delay cell nor as a filler"):
        char.characterise("nocell", TYPICAL, config, 1, Path("unused"))


def test_filler_is_not_simulated():
    with pytest.raises(char.CharError, match="indels char has no arcs for fill_s, which is a filler"):
        char.characterise("fill_s", TYPICAL, filler_config(), 1, Path("unused"))


# CODES AND STATES

PDLY4 = char.CELLS["pdly4"]
HOLD_FIX = char.CELLS["dly_hf1"]
PDLY4_PORTS = ["A", "S0", "S1", "X", "VDD", "VDDQ", "VSS"]
CODES = ["!S0 & !S1", "S0 & !S1", "!S0 & S1", "S0 & S1"]


def test_pdly4_has_one_arc_condition_a_code():
    assert char.arc_conditions(PDLY4) == CODES


def test_hold_fix_arcs_take_no_condition():
    assert char.arc_conditions(HOLD_FIX) == [""]
    assert char.leakage_conditions(HOLD_FIX) == ["!A", "A"]


def test_pdly4_leakage_states_are_every_level_of_a_and_the_selects():
    conditions = char.leakage_conditions(PDLY4)
    assert len(conditions) == len(set(conditions)) == 8
    assert {condition.replace("!", "") for condition in conditions} == {"A & S0 & S1"}
    assert conditions[:2] == ["!A & !S0 & !S1", "A & !S0 & !S1"]


def test_select_toggles_with_every_level_of_the_other_static_pins():
    assert [char.when(state) for state in char.select_states(PDLY4, "S0")] == \
        ["!A & !S1", "A & !S1", "!A & S1", "A & S1"]
    assert [char.when(state) for state in char.select_states(PDLY4, "S1")] == \
        ["!A & !S0", "A & !S0", "!A & S0", "A & S0"]


def test_code_folders_name_s1_first_as_the_plan_does():
    assert [char.code_suffix(code) for code in char.codes(PDLY4)] == ["_code00", "_code01", "_code10", "_code11"]
    assert char.code_suffix({}) == ""


def test_pdly4_grid_is_seven_by_seven_around_the_nominal_point():
    grid = PDLY4.grid
    assert char.NOMINAL_SLEW_NS in grid.slews_ns and char.NOMINAL_LOAD_PF in grid.loads_pf
    assert (len(set(grid.slews_ns)), len(set(grid.loads_pf))) == (7, 7)


# PDLY4 DECKS

@pytest.mark.parametrize("code, s0, s1", [({"S0": 1, "S1": 0}, "1.2", "0"), ({"S0": 0, "S1": 1}, "0", "1.2")])
def test_point_deck_holds_each_select_at_its_code(tmp_path, code, s0, s1):
    deck, _, _ = char.point_deck("pdly4", TYPICAL, tmp_path / "pdly4.spice", PDLY4_PORTS, PDLY4, 0.1, 0.0025, code)
    lines = deck.splitlines()
    assert "xdut a s0 s1 x vdd vddq vss pdly4" in lines
    assert f"vs0 s0 0 {s0}" in lines and f"vs1 s1 0 {s1}" in lines
    assert any(line.startswith("vin a 0 pwl(") for line in lines)


def test_select_deck_toggles_one_select_and_holds_the_other_pins(tmp_path):
    deck, names = char.select_deck("pdly4", TYPICAL, tmp_path / "pdly4.spice", PDLY4_PORTS, PDLY4,
                                   "S1", {"A": 1, "S0": 1})
    lines = deck.splitlines()
    assert "vin a 0 1.2" in lines and "vs0 s0 0 1.2" in lines
    sources = [line for line in lines if line.startswith("vs1 ")]
    assert len(sources) == 1 and sources[0].startswith("vs1 s1 0 pwl(0 0 1e-09 0 ")
    assert any(line.startswith(".meas tran charge_in_rise integ i(vs1)") for line in lines)
    assert "cload x 0 2.5e-15" in lines
    assert names == ["charge_in_rise", "charge_in_fall", "output_before_rise", "output_before_fall",
                     "output_at_end"]


def test_leakage_deck_measures_the_select_sources(tmp_path):
    deck, names = char.leakage_deck("pdly4", TYPICAL, tmp_path / "pdly4.spice", PDLY4_PORTS, PDLY4,
                                    {"A": 0, "S0": 1, "S1": 0})
    lines = deck.splitlines()
    assert "vin a 0 0" in lines and "vs0 s0 0 1.2" in lines and "vs1 s1 0 0" in lines
    assert names == ["current_vdd", "current_vddq", "current_in", "current_s0", "current_s1"]


def test_netlist_without_a_select_port_fails():
    path = CASES / "char" / "pdly4_no_s1.spice"
    with pytest.raises(char.CharError) as caught:
        char.check_ports(path, "pdly4", PDLY4)
    assert str(caught.value) == (f"{path}, line {line_of(path, '.subckt')}: pdly4 has no port S1, "
                                 "which indels char drives")


def test_netlist_with_a_port_beyond_the_kind_fails():
    path = CASES / "char" / "pdly4_line.spice"
    with pytest.raises(char.CharError, match="pdly4_line.spice, line 2: pdly4 has port S0, which indels char does not"):
        char.check_ports(path, "pdly4", HOLD_FIX)


# PDLY4 FIGURES

def test_leakage_counts_a_select_held_high():
    values = {"current_vdd": -1e-10, "current_vddq": -2e-10, "current_in": 0.0, "current_s0": -3e-12,
              "current_s1": -5e-12}
    power = char.leakage_power(PDLY4, TYPICAL, values, {"A": 0, "S0": 1, "S1": 0})
    assert power == pytest.approx({"vdd": 1.2e-10, "vddq": 2.4e-10, "in": 0.0, "s0": 3.6e-12, "s1": 0.0})


def test_capacitance_is_charge_over_swing_on_each_edge():
    capacitance = char.charge_capacitance({"charge_in_rise": -12e-15, "charge_in_fall": 12.6e-15}, 1.2)
    assert capacitance == pytest.approx({"rise": 0.01, "fall": 0.0105})


@pytest.mark.parametrize("level", [0, 1])
def test_output_that_holds_a_passes_a_select_toggle(level):
    char.held("toggle", settling(1.2 * level, 1.2 * level, 1.2 * level + 0.0119), 1.2, level)


def test_output_that_moves_while_a_select_toggles_fails():
    with pytest.raises(char.CharError, match="toggle: output_before_fall is 0 V, not within 1% of 1.2 V"):
        char.held("toggle", settling(1.2, 0.0, 1.2), 1.2, 1)


# Each edge has its greatest value in a different state, so a pick of one whole state fails.
@pytest.mark.parametrize("measured", [[{"rise": 0.0128, "fall": 0.0121}, {"rise": 0.0123, "fall": 0.0125}],
                                      [{"rise": 0.0123, "fall": 0.0125}, {"rise": 0.0128, "fall": 0.0121}]])
def test_pin_capacitance_is_the_greatest_of_its_states_in_either_order(measured):
    assert char.greatest_capacitance(measured) == {"rise": 0.0128, "fall": 0.0125}


# A point of pdly4 at fast came out 2.5 ps slow in its 26 ps transition with ngspice's default trtol.
def test_decks_bound_the_truncation_error_and_let_the_step_grow(tmp_path):
    deck, _, _ = char.point_deck("pdly4", TYPICAL, tmp_path / "pdly4.spice", PDLY4_PORTS, PDLY4, 0.1, 0.0025,
                                 {"S0": 1, "S1": 1})
    lines = deck.splitlines()
    assert ".option seed=1 method=gear reltol=1e-4 trtol=0.15" in lines
    assert [line for line in lines if line.startswith(".tran ")][0].endswith(" 0 2e-10")
