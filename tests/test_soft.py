import importlib.util
import os
import re
import shutil
import stat
import subprocess
import sys
from pathlib import Path

import klayout.db as klayout_db
import pytest

from indels_sim import corners, soft

REPOSITORY = Path(__file__).resolve().parents[1]
CASES = REPOSITORY / "tests" / "cases" / "soft"
CONFIG = REPOSITORY / "signoff" / "indels.toml"
TOOL = REPOSITORY / "build" / "tool" / "indels"
BLOCK = REPOSITORY / "build" / "soft"


def library_config():
    config = corners.load_config(CONFIG)
    for cell in config.cells:
        if not (REPOSITORY / config.lef_of(cell)).is_file():
            pytest.fail(f"{config.lef_of(cell)} is missing; build it with 'make cells'")
    return config


def case_config(*cells, lef):
    return corners.Config(Path("case.toml"), "ihp-sg13g2", cells, "build/{cell}.gds", str(CASES / lef), (), ())


@pytest.fixture(autouse=True)
def at_repository(monkeypatch):
    monkeypatch.chdir(REPOSITORY)


# NETLIST

def test_netlist_uses_every_row_cell_of_the_configuration():
    config = library_config()
    layout_plan = soft.plan(config)
    text = soft.netlist(layout_plan, "signoff/indels.toml")

    soft.check_uses_every_cell(text, "generated", layout_plan, config.cells)
    inserted = {cell for cells in layout_plan.inserted.values() for cell in cells}
    logic = {macro.name for macro in layout_plan.logic}
    assert logic | inserted == set(config.cells)
    assert soft.instantiated(text, "generated") == logic


def test_netlist_chains_each_cell_in_turn_from_in_to_out():
    config = library_config()
    layout_plan = soft.plan(config)
    text = soft.netlist(layout_plan, "signoff/indels.toml", copies=2)

    instances = re.findall(r"^  (\w+) (chain_\d+) \(\.A\((\w+)\),(?: \.\w+\(\w+\),)* \.X\((\w+)\)\);$", text,
                           re.MULTILINE)
    names = [macro.name for macro in layout_plan.logic]
    assert [cell for cell, *_ in instances] == names * 2
    assert instances[0][2] == "in" and instances[-1][3] == "out"
    for before, after in zip(instances, instances[1:]):
        assert before[3] == after[2]


def test_further_inputs_become_ports_of_their_own():
    layout_plan = soft.plan(library_config())
    text = soft.netlist(layout_plan, "signoff/indels.toml", copies=1)

    index = [macro.name for macro in layout_plan.logic].index("pdly4") + 1
    assert f"  pdly4 chain_{index} (.A(n{index - 1}), .S0(chain_{index}_S0), .S1(chain_{index}_S1), " in text
    assert f"input in, chain_{index}_S0, chain_{index}_S1;" in text


def test_a_cell_dropped_from_the_generated_netlist_fails():
    config = library_config()
    layout_plan = soft.plan(config)
    dropped = layout_plan.logic[-1].name
    text = soft.netlist(layout_plan, "signoff/indels.toml")
    kept = "".join(line for line in text.splitlines(keepends=True) if not line.startswith(f"  {dropped} "))

    with pytest.raises(soft.SoftError, match=f"uses no {dropped}"):
        soft.check_uses_every_cell(kept, "edited", layout_plan, config.cells)


def test_a_committed_netlist_with_a_dropped_cell_fails():
    layout_plan = soft.Plan([], {"fill": ["fill_s"]})
    text = (CASES / "dropped_cell.v").read_text()

    with pytest.raises(soft.SoftError, match=r"dropped_cell\.v: the block uses no dly_hf2$"):
        soft.check_uses_every_cell(text, CASES / "dropped_cell.v", layout_plan, ("dly_hf1", "dly_hf2", "fill_s"))


def test_a_filler_that_the_flow_does_not_insert_is_missing():
    text = (CASES / "dropped_cell.v").read_text()

    with pytest.raises(soft.SoftError, match="uses no fill_s"):
        soft.check_uses_every_cell(text, "case", soft.Plan([], {}), ("dly_hf1", "fill_s"))


def test_a_cell_outside_the_library_fails():
    text = (CASES / "dropped_cell.v").read_text()

    with pytest.raises(soft.SoftError, match="dly_hf1 is not a cell of the library"):
        soft.check_uses_every_cell(text, "case", soft.Plan([], {}), ())


def test_an_instance_split_over_lines_fails():
    text = "module top (a);\n  dly_hf1 chain_1 (.A(a),\n    .X(b));\nendmodule\n"

    with pytest.raises(soft.SoftError, match="split, line 2"):
        soft.instantiated(text, "split")


# CONNECTIONS OF THE NETLIST

def committed_macros():
    cells = ("dly_hf1", "dly_hf2", "pdly4")
    return {cell: soft.read_macro(REPOSITORY / "lef" / f"{cell}.lef", cell) for cell in cells}


def check_case(path, **ends):
    return soft.check_connections(Path(path).read_text(), path, committed_macros(), **ends)


def test_the_full_size_netlist_joins_every_cell_from_in_to_out():
    config = library_config()
    layout_plan = soft.plan(config)
    text = soft.netlist(layout_plan, "signoff/indels.toml")

    block = soft.check_connections(text, "generated", {macro.name: macro for macro in layout_plan.logic})

    assert len(block.instances) == soft.COPIES * len(layout_plan.logic)
    nets = {net for instance in block.instances for net in instance.pins.values()}
    assert "" not in nets
    assert len(nets) == len(block.inputs) + len(block.instances)


def test_a_connected_netlist_with_a_fan_out_passes():
    block = check_case(CASES / "connected.v")

    assert [instance.name for instance in block.instances] == ["first", "second", "trim"]
    assert block.instances[2].pins == {"A": "n2", "S0": "n1", "S1": "sel", "X": "out"}


@pytest.mark.parametrize("case, faults", [
    ("undriven_input.v", ["line 9: trim/S1 is driven by nothing"]),
    ("driven_twice.v", ["line 8: net n1 has 2 drivers, first/X, second/X"]),
    ("off_path.v", ["line 8: spur lies on no path from in to out"]),
    ("off_path_from_sel.v", ["line 8: select lies on no path from in to out"]),
    ("dangling_output.v", ["line 4: output port tap is driven by nothing"]),
    ("garbled.v", ["line 8: cannot read the connection '.A(n1) .X(n2)'"]),
])
def test_a_netlist_case_with_a_fault_fails_naming_file_and_line(case, faults):
    with pytest.raises(soft.SoftError) as error:
        check_case(CASES / case)

    assert str(error.value).splitlines() == [f"{CASES / case}, {fault}" for fault in faults]


@pytest.mark.parametrize("old, new, message", [
    (", .S1(sel)", "", r"line 9: trim/S1 is driven by nothing$"),
    (".A(n1), .X(n2)", ".A(n1), .X()", r"line 9: trim/A is driven by nothing on net n2$"),
    (".X(n2)", ".X(sel)", r"line 8: net sel has 2 drivers, input port sel, second/X$"),
    (".X(out)", ".X(n2)", r"line 9: net n2 has 2 drivers, second/X, trim/X$"),
    ("dly_hf2 second", "sg13g2_inv_1 second", "line 8: no LEF of the block gives the pins of sg13g2_inv_1$"),
    (".S1(sel)", ".S2(sel)", "line 9: pdly4 has no input or output signal pin S2$"),
    (".S1(sel)", ".S1(sel), .VDD(sel)", "line 9: pdly4 has no input or output signal pin VDD$"),
    (".S1(sel)", ".S1(sel), .S1(sel)", "line 9: trim connects S1 a second time$"),
    (".S1(sel)", ".S1(stray)", "line 9: net stray of trim/S1 is not declared$"),
    ("dly_hf2 second", "dly_hf2 first", "line 8: a second instance named first$"),
    ("(.A(in), .X(n1))", "(in, n1)", "line 7: cannot read the connection 'in'$"),
    ("  wire n1, n2;", "  wire n1, n2;\n  assign out = n2;", "line 6: cannot read 'assign out = n2;'$"),
    ("  wire n1, n2;", "  wire n1, n2", "line 5: cannot read 'wire n1, n2'$"),
    ("wire n1, n2;", "wire n1, n2, sel;", "line 5: sel is declared a second time$"),
    ("input in, sel;", "input in;", "line 2: port sel is declared neither input nor output$"),
    ("wire n1, n2;", "wire n1, n2;\n  input extra;", "line 6: extra is not a port of connected$"),
    ("(in, sel, out)", "(in, sel, sel, out)", "line 2: port sel is listed twice$"),
    ("  wire n1, n2;", "  wire n1, n2;\nmodule other (a);", "line 6: a second module$"),
    ("module connected", "wire early;\nmodule connected", "line 2: 'wire early;' comes before the module$"),
    ("endmodule\n", "endmodule\n  wire late;\n", "line 11: 'wire late;' follows endmodule$"),
    ("endmodule\n", "", "connected.v: module connected has no endmodule$"),
])
def test_a_netlist_that_cannot_be_checked_or_has_a_fault_fails(tmp_path, old, new, message):
    text = (CASES / "connected.v").read_text()
    assert old in text
    netlist = tmp_path / "connected.v"
    netlist.write_text(text.replace(old, new, 1))

    with pytest.raises(soft.SoftError, match="(?m)" + message):
        check_case(netlist)


@pytest.mark.parametrize("text, message", [
    ("", "no module"),
    ("// no module\n", "no module"),
    ("module connected (in, out);\n  input in;\n", "module connected has no endmodule"),
])
def test_an_empty_or_truncated_netlist_fails(text, message):
    with pytest.raises(soft.SoftError, match=f"^truncated: {message}$"):
        soft.check_connections(text, "truncated", committed_macros())


@pytest.mark.parametrize("ends, message", [
    ({"start": "begin"}, "line 2: connected has no input port begin$"),
    ({"end": "sel"}, "line 2: connected has no output port sel$"),
])
def test_a_netlist_without_the_ports_of_the_path_fails(ends, message):
    with pytest.raises(soft.SoftError, match=message):
        check_case(CASES / "connected.v", **ends)


def test_a_cell_whose_input_and_output_share_a_name_gives_no_netlist():
    looped = soft.Macro("looped", Path("looped.lef"), "CORE", [("A", "INPUT", "SIGNAL"), ("A", "OUTPUT", "SIGNAL")])

    message = r"^the generated indels_soft\.v, line 6: chain_1 connects A a second time$"
    with pytest.raises(soft.SoftError, match=message):
        soft.netlist(soft.Plan([looped], {}), "case.toml", copies=1)


# LEF OF THE CELLS

def test_each_cell_gets_its_role_from_its_lef_class():
    layout_plan = soft.plan(library_config())

    assert [macro.name for macro in layout_plan.logic] == ["dly_hf1", "dly_hf2", "pdly4"]
    assert layout_plan.inserted == {"fill": ["fill_s"]}


@pytest.mark.parametrize("cell, lef, message", [
    ("splitter", "two_outputs.lef", "1 inputs and 2 outputs"),
    ("classless", "no_class.lef", "MACRO classless has no CLASS"),
    ("slab", "block_class.lef", "CLASS BLOCK, which sits on no row"),
    ("vague", "no_direction.lef", r"line 7: pin A of vague lacks a DIRECTION"),
    ("open_ended", "unclosed.lef", "MACRO open_ended has no END open_ended"),
    ("absent", "two_outputs.lef", "no MACRO absent"),
    ("splitter", "missing.lef", "missing.lef: No such file"),
])
def test_a_cell_the_chain_cannot_take_fails(cell, lef, message):
    with pytest.raises(soft.SoftError, match=message):
        soft.plan(case_config(cell, lef=lef))


def test_settings_name_every_lef_and_the_inserted_cells():
    config = library_config()
    text = soft.flow_tcl(soft.plan(config), config, "signoff/indels.toml")

    assert ("set soft_lefs {build/indels_site.lef build/dly_hf1.lef build/dly_hf2.lef build/pdly4.lef "
            "build/fill_s.lef}") in text
    assert "set soft_fill_cells {fill_s}" in text
    assert "set soft_tap_cells {}" in text
    assert "set soft_liberty build/lib/indels_typ_1p20V_25C.lib" in text


# OUTPUT FOLDER

def run_soft(output):
    library_config()
    environment = dict(os.environ, PYTHONPATH=str(REPOSITORY / "python"))
    return subprocess.run([sys.executable, "-m", "indels_sim", "soft", "-o", str(output)], cwd=REPOSITORY,
                          env=environment, capture_output=True, text=True, timeout=120)


def tree(folder):
    entries = {}
    for path in sorted(folder.rglob("*")):
        mode = path.lstat().st_mode
        if stat.S_ISLNK(mode):
            entries[path] = ("link", os.readlink(path))
        elif stat.S_ISREG(mode):
            entries[path] = ("file", path.read_bytes())
        else:
            entries[path] = (stat.S_IFMT(mode), None)
    return entries


def regular_file(tmp_path):
    (tmp_path / "soft").write_text("earlier\n")
    return tmp_path / "soft"


def link_to_a_file(tmp_path):
    (tmp_path / "earlier.txt").write_text("earlier\n")
    (tmp_path / "soft").symlink_to(tmp_path / "earlier.txt")
    return tmp_path / "soft"


def fifo(tmp_path):
    os.mkfifo(tmp_path / "soft")
    return tmp_path / "soft"


def missing_parent(tmp_path):
    return tmp_path / "absent" / "soft"


@pytest.mark.parametrize("make_output, cause", [
    (regular_file, "is a regular file, not a folder"),
    (link_to_a_file, "is a regular file, not a folder"),
    (fifo, "is a pipe, not a folder"),
    (missing_parent, "absent does not exist"),
])
def test_an_output_folder_that_cannot_be_one_fails_and_writes_nothing(tmp_path, make_output, cause):
    output = make_output(tmp_path)
    before = tree(tmp_path)

    run = run_soft(output)

    assert run.returncode == 1, run.stdout + run.stderr
    assert run.stdout == ""
    lines = run.stderr.splitlines()
    assert len(lines) == 1 and str(output) in lines[0] and lines[0].endswith(cause), run.stderr
    assert "Traceback" not in run.stderr
    assert tree(tmp_path) == before


def test_a_missing_output_folder_in_a_folder_that_exists_is_made(tmp_path):
    output = tmp_path / "soft"

    run = run_soft(output)

    assert run.returncode == 0, run.stdout + run.stderr
    assert sorted(path.name for path in output.iterdir()) == ["indels_soft.v", "settings.tcl"]
    assert "set soft_liberty build/lib/indels_typ_1p20V_25C.lib" in (output / "settings.tcl").read_text()


# PINS ON TRACKS

def pin_check(tmp_path, netlist, top, placements):
    openroad = shutil.which("openroad")
    if openroad is None:
        pytest.fail("openroad is not on PATH")
    if not TOOL.is_file():
        pytest.fail(f"{TOOL} is missing; build it with 'make tool'")
    template = tmp_path / "template.tcl"
    site = tmp_path / "site.lef"
    subprocess.run([str(TOOL), "template", "-o", str(template)], check=True)
    subprocess.run([str(TOOL), "site", "-o", str(site)], check=True)
    environment = dict(os.environ, TEMPLATE=str(template), SITE_LEF=str(site), NETLIST=str(CASES / netlist),
                       TOP=top, PLACEMENTS=placements)
    run = subprocess.run([openroad, "-exit", "-no_init", "-no_splash", str(CASES / "pin_check.tcl")],
                         cwd=REPOSITORY, env=environment, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    assert "pin check done" in run.stdout, run.stdout
    return [line[len("off track: "):] for line in run.stdout.splitlines() if line.startswith("off track: ")]


@pytest.mark.parametrize("orient", ["R0", "MX", "MY", "R180"])
def test_a_pin_5_nm_off_its_track_is_reported_in_every_flip(tmp_path, orient):
    placements = f"good 1.92 0 {orient} shifted 4.8 5.04 {orient}"

    faults = pin_check(tmp_path, "pin_cells.v", "pin_cells", placements)

    mirrored = orient in ("MY", "R180")
    centre = 4.8 + (0.96 - 0.245 if mirrored else 0.245)
    assert faults == [f"shifted/A of just_off_track is centred at x = {centre:.3f} um, off the Metal2 tracks"]


def test_a_cell_placed_off_the_site_grid_has_every_pin_off_track(tmp_path):
    faults = pin_check(tmp_path, "pin_cells.v", "pin_cells", "good 2.16 0 R0 shifted 4.8 0 R0")

    assert len(faults) == 3
    assert "good/A of on_track is centred at x = 2.400 um, off the Metal2 tracks" in faults
    assert "good/X of on_track is centred at x = 2.880 um, off the Metal2 tracks" in faults


def test_a_signal_pin_on_metal3_is_reported(tmp_path):
    faults = pin_check(tmp_path, "metal3_pin.v", "metal3_pin_block", "upper 1.92 0 R0")

    assert faults == ["upper/A of metal3_pin has a shape on Metal3, not on Metal2"]


# GDS OF THE BLOCK

def def2gds():
    spec = importlib.util.spec_from_file_location("def2gds", REPOSITORY / "flow" / "soft" / "def2gds.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def one_cell_config(tmp_path, lef_folder):
    if not (REPOSITORY / "build" / "dly_hf1.gds").is_file():
        pytest.fail("build/dly_hf1.gds is missing; build it with 'make cells'")
    config = tmp_path / "one_cell.toml"
    config.write_text(f"""kit = "ihp-sg13g2"
[library]
cells = ["dly_hf1"]
layout = "{REPOSITORY}/build/{{cell}}.gds"
lef = ["{REPOSITORY}/lef/indels_site.lef", "{lef_folder}/{{cell}}.lef"]
[[corner]]
name = "typ_1p20V_25C"
process = "tt"
vdd = 1.2
temp = 25
""")
    return config


def test_block_gds_holds_each_cell_where_the_def_places_it(tmp_path):
    module = def2gds()
    gds = tmp_path / "two_cells.gds"

    module.build(str(CASES / "two_cells.def"), str(gds), one_cell_config(tmp_path, REPOSITORY / "lef"))

    layout = klayout_db.Layout()
    layout.read(str(gds))
    placed = sorted((instance.cell.name, instance.trans.disp.x) for instance in layout.top_cell().each_inst())
    assert placed == [("dly_hf1", 0), ("dly_hf1", 5760)]


def test_block_gds_with_a_lef_that_is_not_the_cell_fails(tmp_path):
    module = def2gds()
    gds = tmp_path / "two_cells.gds"
    gds.write_bytes(b"earlier")

    with pytest.raises(module.Def2GdsError, match="do not stand where .*two_cells.def places them"):
        module.build(str(CASES / "two_cells.def"), str(gds), one_cell_config(tmp_path, CASES / "wide"))
    assert gds.read_bytes() == b"earlier"


def test_block_gds_with_a_missing_lef_fails(tmp_path):
    module = def2gds()
    gds = tmp_path / "two_cells.gds"

    with pytest.raises(module.Def2GdsError, match=r"no LEF file .*absent/dly_hf1\.lef"):
        module.build(str(CASES / "two_cells.def"), str(gds), one_cell_config(tmp_path, tmp_path / "absent"))
    assert not gds.exists()


def test_block_gds_from_a_missing_def_fails(tmp_path):
    module = def2gds()

    with pytest.raises(module.Def2GdsError, match=r"absent\.def: no such file"):
        module.build(str(tmp_path / "absent.def"), str(tmp_path / "out.gds"),
                     one_cell_config(tmp_path, REPOSITORY / "lef"))
    assert list(tmp_path.iterdir()) == [tmp_path / "one_cell.toml"]


def test_block_gds_from_a_garbled_def_fails(tmp_path):
    module = def2gds()
    garbled = tmp_path / "garbled.def"
    garbled.write_text((CASES / "two_cells.def").read_text().replace("COMPONENTS 2 ;", "COMPONENTS 2"))

    with pytest.raises(module.Def2GdsError, match=r"garbled\.def: "):
        module.build(str(garbled), str(tmp_path / "out.gds"), one_cell_config(tmp_path, REPOSITORY / "lef"))
    assert not (tmp_path / "out.gds").exists()


# TIMING OF THE BLOCK

def timing_check(netlist, top, spef=""):
    openroad = shutil.which("openroad")
    if openroad is None:
        pytest.fail("openroad is not on PATH")
    environment = dict(os.environ, NETLIST=str(netlist), TOP=top, SPEF=str(spef))
    run = subprocess.run([openroad, "-exit", "-no_init", "-no_splash", str(CASES / "timing_check.tcl")],
                         cwd=REPOSITORY, env=environment, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    assert "timing check done" in run.stdout, run.stdout
    annotation = run.stdout[run.stdout.index("annotation: "):run.stdout.index("worst path: ")]
    worst = run.stdout.split("worst path: ")[1].split()[:3]
    return annotation, (float(worst[0]), worst[1], worst[2])


def test_a_spef_that_annotates_every_net_times_the_path():
    annotation, worst = timing_check(CASES / "hold_fix_pair.v", "hold_fix_pair", CASES / "hold_fix_pair.spef")
    bare_annotation, bare = timing_check(CASES / "hold_fix_pair.v", "hold_fix_pair")

    assert annotation.strip() == "annotation: complete"
    assert worst[1:] == ("in", "out") and bare[1:] == ("in", "out")
    assert worst[0] > bare[0] > 0
    assert "Found 3 unannotated drivers." in bare_annotation


def test_a_spef_without_one_net_fails_the_annotation_check(tmp_path):
    text = (CASES / "hold_fix_pair.spef").read_text()
    start = text.index("*D_NET n1 ")
    spef = tmp_path / "without_n1.spef"
    spef.write_text(text[:start] + text[text.index("*END", start) + len("*END"):])

    annotation, _ = timing_check(CASES / "hold_fix_pair.v", "hold_fix_pair", spef)

    assert "the SPEF leaves nets without parasitics" in annotation
    assert "Found 1 unannotated drivers.\n chain_1/X" in annotation


@pytest.mark.parametrize("top, start, end", [("longer_path_first", "a", "x"), ("longer_path_second", "b", "y")])
def test_the_worst_path_is_the_longer_of_two_in_either_order(top, start, end):
    _, worst = timing_check(CASES / f"{top}.v", top)

    assert worst[1:] == (start, end)


# LOG AND REPORT OF THE FLOW

def test_the_flow_log_warns_of_nothing_but_the_kits_cut_layers():
    soft.check_log(BLOCK / "flow.log")


def test_the_finished_log_case_passes():
    assert soft.log_faults(CASES / "finished.log") == []


def test_a_log_with_a_cell_without_liberty_fails():
    with pytest.raises(soft.SoftError) as error:
        soft.check_log(CASES / "ord_2011.log")

    fault = "line 9: [WARNING ORD-2011] LEF master dly_hf1 has no liberty cell."
    assert str(error.value) == f"{CASES / 'ord_2011.log'}, {fault}"


@pytest.mark.parametrize("old, new, message", [
    ("layer Via4", "layer Metal2", r"line \d+: \[WARNING DRT-0349\] .* Skipping for layer Metal2$"),
    ("layer Cont", "layer Contact", "Skipping for layer Contact$"),
    ("[INFO DRT-0180] Post processing.", "[ERROR DRT-0001] Post processing.", r"\[ERROR DRT-0001\]"),
    ("flow/soft finished\n", "Error: soft.tcl, 120 the detailed router left 2 violations\n", "soft.tcl, 120"),
    ("flow/soft finished\n", "", "the flow did not finish"),
])
def test_a_log_past_the_kits_warnings_or_unfinished_fails(tmp_path, old, new, message):
    text = (CASES / "finished.log").read_text()
    assert old in text
    log = tmp_path / "flow.log"
    log.write_text(text.replace(old, new, 1))

    with pytest.raises(soft.SoftError, match=message):
        soft.check_log(log)


def test_a_missing_or_garbled_log_fails(tmp_path):
    with pytest.raises(soft.SoftError, match="no flow log"):
        soft.check_log(tmp_path / "flow.log")
    (tmp_path / "garbled.log").write_bytes(b"\xff\xfe[INFO ORD-0030]\n")
    with pytest.raises(soft.SoftError, match="cannot read the flow log"):
        soft.check_log(tmp_path / "garbled.log")
    (tmp_path / "empty.log").write_text("")
    with pytest.raises(soft.SoftError, match="the flow did not finish"):
        soft.check_log(tmp_path / "empty.log")


def test_the_report_gives_the_worst_path_from_in_to_out():
    delay, start, end = soft.worst_path(BLOCK / "report.txt")

    assert delay > 0
    assert (start, end) == ("in", "out")


def test_a_report_without_the_worst_path_fails():
    with pytest.raises(soft.SoftError, match=r"no_worst_path\.txt: no worst_path_ns line"):
        soft.worst_path(CASES / "no_worst_path.txt")


def report_with(tmp_path, *lines):
    report = tmp_path / "report.txt"
    report.write_text("rows 10\n" + "".join(line + "\n" for line in lines))
    return report


def test_a_worst_path_just_above_zero_is_read(tmp_path):
    assert soft.worst_path(report_with(tmp_path, "worst_path_ns 0.001 from in to out")) == (0.001, "in", "out")


@pytest.mark.parametrize("line, message", [
    ("worst_path_ns 0.000 from in to out", "0.000 ns is not above zero"),
    ("worst_path_ns -6.783 from in to out", "not above zero"),
    ("worst_path_ns nan from in to out", "not above zero"),
    ("worst_path_ns inf from in to out", "not above zero"),
    ("worst_path_ns 6,783 from in to out", "6,783 is not a number"),
    ("worst_path_ns 6.783 from in", "line 2: 'worst_path_ns 6.783 from in' is not"),
    ("worst_path_ns 6.783 in out", "is not 'worst_path_ns DELAY from START to END'"),
])
def test_a_worst_path_line_that_is_not_a_delay_fails(tmp_path, line, message):
    with pytest.raises(soft.SoftError, match=message):
        soft.worst_path(report_with(tmp_path, line))


@pytest.mark.parametrize("first, second", [("6.783", "5.1"), ("5.1", "6.783")])
def test_two_worst_path_lines_fail_in_either_order(tmp_path, first, second):
    report = report_with(tmp_path, f"worst_path_ns {first} from in to out", f"worst_path_ns {second} from in to out")

    with pytest.raises(soft.SoftError, match="line 3: a second worst_path_ns line"):
        soft.worst_path(report)


def test_a_missing_report_fails(tmp_path):
    with pytest.raises(soft.SoftError, match="no report"):
        soft.worst_path(tmp_path / "report.txt")
