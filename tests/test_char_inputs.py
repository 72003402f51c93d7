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
                                         ("garbled.toml", "garbled.toml: .*line 2"),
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
