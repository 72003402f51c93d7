import re
from pathlib import Path

GROUP_MARK = re.compile(r"^/\* indels char: cell (\S+), corner (\S+) \*/$")
TOP_BLOCK = re.compile(r"^(lu_table_template|power_lut_template|cell) \((\S+)\) \{$")


class LibertyError(Exception):
    pass


def number(value):
    text = f"{value:.6g}"
    return "0" if text == "-0" else text


def index_text(values):
    return '"' + ", ".join(number(value) for value in values) + '"'


def table_lines(group, template, rows, columns, values, indent):
    # Rows and columns follow the sorted index, whatever order the points came in.
    rows, columns = sorted(rows), sorted(columns)
    missing = [(row, column) for row in rows for column in columns if (row, column) not in values]
    if missing:
        raise LibertyError(f"{group} has no value at {missing[0]}")
    extra = [point for point in values if point[0] not in rows or point[1] not in columns]
    if extra:
        raise LibertyError(f"{group} has a value at {extra[0]}, off its index")

    pad = " " * indent
    lines = [f"{pad}{group} ({template}) {{",
             f"{pad}  index_1 ({index_text(rows)});",
             f"{pad}  index_2 ({index_text(columns)});",
             f"{pad}  values ( \\"]
    for position, row in enumerate(rows):
        end = ", \\" if position < len(rows) - 1 else " \\"
        lines.append(f'{pad}    "' + ", ".join(number(values[(row, column)]) for column in columns) + '"' + end)
    lines += [f"{pad}  );", f"{pad}}}"]
    return lines


# CELL GROUP

def template_names(cell_result):
    grid = cell_result.kind.grid
    size = f"{len(grid.slews_ns)}x{len(grid.loads_pf)}"
    return f"{grid.name}_delay_{size}", f"{grid.name}_energy_{size}"


def cell_group(result):
    kind, grid = result.kind, result.kind.grid
    delay_template, energy_template = template_names(result)
    slews, loads = sorted(grid.slews_ns), sorted(grid.loads_pf)

    lines = [f"/* indels char: cell {result.cell}, corner {result.corner.name} */",
             f"lu_table_template ({delay_template}) {{",
             "  variable_1 : input_net_transition;",
             "  variable_2 : total_output_net_capacitance;",
             f"  index_1 ({index_text(slews)});",
             f"  index_2 ({index_text(loads)});",
             "}",
             f"power_lut_template ({energy_template}) {{",
             "  variable_1 : input_transition_time;",
             "  variable_2 : total_output_net_capacitance;",
             f"  index_1 ({index_text(slews)});",
             f"  index_2 ({index_text(loads)});",
             "}",
             f"cell ({result.cell}) {{",
             f"  area : {number(result.area_um2)};"]

    # SUPPLIES
    for supply in kind.supplies:
        kind_of_pin = "primary_ground" if supply == "VSS" else "primary_power"
        lines += [f"  pg_pin ({supply}) {{", f"    voltage_name : {supply};", f"    pg_type : {kind_of_pin};", "  }"]

    # LEAKAGE
    leakage = result.leakage_pw
    lines.append(f"  cell_leakage_power : {number(sum(leakage.values()) / len(leakage))};")
    for level in sorted(leakage):
        when = kind.input_pin if level else f"!{kind.input_pin}"
        lines += ["  leakage_power () {", f'    when : "{when}";', f"    value : {number(leakage[level])};", "  }"]

    # INPUT
    capacitance = result.capacitance_pf
    lines += [f"  pin ({kind.input_pin}) {{",
              "    direction : input;",
              f"    related_power_pin : {kind.power_pin};",
              "    related_ground_pin : VSS;",
              f"    capacitance : {number((capacitance['rise'] + capacitance['fall']) / 2)};",
              f"    rise_capacitance : {number(capacitance['rise'])};",
              f"    fall_capacitance : {number(capacitance['fall'])};",
              f"    max_transition : {number(max(slews))};",
              "  }"]

    # OUTPUT
    lines += [f"  pin ({kind.output_pin}) {{",
              "    direction : output;",
              f'    function : "{kind.function}";',
              f"    related_power_pin : {kind.power_pin};",
              "    related_ground_pin : VSS;",
              f"    max_capacitance : {number(max(loads))};",
              "    timing () {",
              f'      related_pin : "{kind.input_pin}";',
              "      timing_sense : positive_unate;",
              "      timing_type : combinational;"]
    for group, table in (("cell_rise", result.delay_ns["rise"]), ("rise_transition", result.transition_ns["rise"]),
                         ("cell_fall", result.delay_ns["fall"]), ("fall_transition", result.transition_ns["fall"])):
        lines += table_lines(group, delay_template, slews, loads, table, 6)
    lines += ["    }",
              "    internal_power () {",
              f'      related_pin : "{kind.input_pin}";']
    for group, table in (("rise_power", result.energy_pj["rise"]), ("fall_power", result.energy_pj["fall"])):
        lines += table_lines(group, energy_template, slews, loads, table, 6)
    lines += ["    }", "  }", "}"]
    return "\n".join(lines) + "\n"


# MERGE

def read_group(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise LibertyError(f"{path}: {error.strerror}") from None
    lines = text.splitlines()
    mark = GROUP_MARK.match(lines[0]) if lines else None
    if not mark:
        raise LibertyError(f"{path}, line 1: not a cell group of indels char")

    blocks, current = [], None
    for number_, line in enumerate(lines[1:], start=2):
        if current is None:
            opening = TOP_BLOCK.match(line)
            if not opening:
                raise LibertyError(f"{path}, line {number_}: expected a template or cell group, found '{line}'")
            current = (opening.group(1), opening.group(2), [line])
        else:
            current[2].append(line)
            if line == "}":
                blocks.append(current)
                current = None
    if current is not None:
        raise LibertyError(f"{path}: the group {current[1]} is not closed")

    cells = [block for block in blocks if block[0] == "cell"]
    if len(cells) != 1 or cells[0][1] != mark.group(1):
        raise LibertyError(f"{path}: must hold exactly the cell {mark.group(1)}")
    return mark.group(1), mark.group(2), blocks


def library_header(corner):
    name = f"indels_{corner.name}"
    return [f"library ({name}) {{",
            "  delay_model : table_lookup;",
            '  time_unit : "1ns";',
            '  voltage_unit : "1V";',
            '  current_unit : "1uA";',
            '  pulling_resistance_unit : "1kohm";',
            '  leakage_power_unit : "1pW";',
            "  capacitive_load_unit (1, pf);",
            "  input_threshold_pct_rise : 50;",
            "  input_threshold_pct_fall : 50;",
            "  output_threshold_pct_rise : 50;",
            "  output_threshold_pct_fall : 50;",
            "  slew_lower_threshold_pct_rise : 20;",
            "  slew_lower_threshold_pct_fall : 20;",
            "  slew_upper_threshold_pct_rise : 80;",
            "  slew_upper_threshold_pct_fall : 80;",
            "  slew_derate_from_library : 1;",
            "  nom_process : 1;",
            f"  nom_temperature : {number(corner.temp)};",
            f"  nom_voltage : {number(corner.vdd)};",
            f"  voltage_map (VDD, {number(corner.vdd)});",
            f"  voltage_map (VDDQ, {number(corner.vdd)});",
            "  voltage_map (VSS, 0);",
            f"  operating_conditions ({corner.name}) {{",
            "    process : 1;",
            f"    temperature : {number(corner.temp)};",
            f"    voltage : {number(corner.vdd)};",
            "  }",
            f"  default_operating_conditions : {corner.name};"]


def merge(paths, corner):
    seen, templates, cells = {}, {}, []
    for path in paths:
        cell, corner_name, blocks = read_group(path)
        if corner_name != corner.name:
            raise LibertyError(f"{path}: characterised at {corner_name}, not at {corner.name}")
        if cell in seen:
            raise LibertyError(f"{path}: cell {cell} is already in {seen[cell]}")
        seen[cell] = path
        for kind, name, lines in blocks:
            if kind == "cell":
                cells.append((cell, lines))
            elif templates.setdefault(name, lines) != lines:
                raise LibertyError(f"{path}: template {name} differs from an earlier one")
    if not cells:
        raise LibertyError("no cell groups to merge")

    lines = ["/* Generated by indels_sim merge from the cell groups of indels char. Edit the generator, not this file. */"]
    lines += library_header(corner)
    for name in sorted(templates):
        lines += ["  " + line for line in templates[name]]
    for _, block in sorted(cells):
        lines += ["  " + line for line in block]
    lines.append("}")
    return "\n".join(lines) + "\n"
