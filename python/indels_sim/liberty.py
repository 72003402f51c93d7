import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from . import char

GROUP_MARK = re.compile(r"^/\* indels char: cell (\S+), corner (\S+) \*/$")
TOP_BLOCK = re.compile(r"^(lu_table_template|power_lut_template|cell) \((\S+)\) \{$")


class LibertyError(Exception):
    pass


def number(value):
    text = f"{value:.6g}"
    return "0" if text == "-0" else text


def index_text(values):
    return '"' + ", ".join(number(value) for value in values) + '"'


def table_lines(group, template, rows, columns, values, indent, label=None):
    # Rows and columns follow the sorted index, whatever order the points came in.
    rows, columns = sorted(rows), sorted(columns)
    missing = [(row, column) for row in rows for column in columns if (row, column) not in values]
    if missing:
        raise LibertyError(f"{label or group} has no value at {missing[0]}")
    extra = [point for point in values if point[0] not in rows or point[1] not in columns]
    if extra:
        raise LibertyError(f"{label or group} has a value at {extra[0]}, off its index")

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


def supply_lines(supplies):
    lines = []
    for supply in supplies:
        kind_of_pin = "primary_ground" if supply == "VSS" else "primary_power"
        lines += [f"  pg_pin ({supply}) {{", f"    voltage_name : {supply};", f"    pg_type : {kind_of_pin};", "  }"]
    return lines


def condition_text(condition):
    return f" when {condition}" if condition else ""


# Each state needs figures of its own, and no figure may stand for a state that the cell lacks.
def check_conditions(cell, what, found, expected):
    missing = [condition for condition in expected if condition not in found]
    if missing:
        raise LibertyError(f"{cell} has no {what}{condition_text(missing[0])}")
    extra = [condition for condition in found if condition not in expected]
    if extra:
        raise LibertyError(f"{cell} has {what}{condition_text(extra[0])}, which is none of its states")


def input_pin_lines(result, pin, max_transition=None):
    capacitance = result.capacitance_pf.get(pin)
    if capacitance is None:
        raise LibertyError(f"{result.cell} has no capacitance of pin {pin}")
    lines = [f"  pin ({pin}) {{",
             "    direction : input;",
             f"    related_power_pin : {result.kind.power_pin};",
             "    related_ground_pin : VSS;",
             f"    capacitance : {number((capacitance['rise'] + capacitance['fall']) / 2)};",
             f"    rise_capacitance : {number(capacitance['rise'])};",
             f"    fall_capacitance : {number(capacitance['fall'])};"]
    if max_transition is not None:
        lines.append(f"    max_transition : {number(max_transition)};")
    return lines


def cell_group(result):
    kind, grid = result.kind, result.kind.grid
    delay_template, energy_template = template_names(result)
    slews, loads = sorted(grid.slews_ns), sorted(grid.loads_pf)
    arc = f"arc {kind.input_pin} to {kind.output_pin}"
    conditions = char.arc_conditions(kind)
    for what, tables in (("delays", result.delay_ns), ("transitions", result.transition_ns),
                         ("energies", result.energy_pj)):
        check_conditions(result.cell, f"{what} of the {arc}", tables, conditions)
    check_conditions(result.cell, "leakage", result.leakage_pw, char.leakage_conditions(kind))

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
    lines += supply_lines(kind.supplies)

    # LEAKAGE
    leakage = result.leakage_pw
    lines.append(f"  cell_leakage_power : {number(sum(leakage.values()) / len(leakage))};")
    for condition in char.leakage_conditions(kind):
        lines += ["  leakage_power () {", f'    when : "{condition}";', f"    value : {number(leakage[condition])};",
                  "  }"]

    # INPUTS
    lines += input_pin_lines(result, kind.input_pin, max(slews)) + ["  }"]
    for select in kind.selects:
        lines += input_pin_lines(result, select) + ["  }"]

    # OUTPUT
    lines += [f"  pin ({kind.output_pin}) {{",
              "    direction : output;",
              f'    function : "{kind.function}";',
              f"    related_power_pin : {kind.power_pin};",
              "    related_ground_pin : VSS;",
              f"    max_capacitance : {number(max(loads))};"]
    when_lines = {condition: [f'      when : "{condition}";'] if condition else [] for condition in conditions}
    for condition in conditions:
        lines += ["    timing () {",
                  f'      related_pin : "{kind.input_pin}";',
                  "      timing_sense : positive_unate;",
                  "      timing_type : combinational;",
                  *when_lines[condition]]
        for group, tables, edge in (("cell_rise", result.delay_ns, "rise"),
                                    ("rise_transition", result.transition_ns, "rise"),
                                    ("cell_fall", result.delay_ns, "fall"),
                                    ("fall_transition", result.transition_ns, "fall")):
            lines += table_lines(group, delay_template, slews, loads, tables[condition][edge], 6,
                                 group + condition_text(condition))
        lines.append("    }")
    for condition in conditions:
        lines += ["    internal_power () {",
                  f'      related_pin : "{kind.input_pin}";',
                  *when_lines[condition]]
        for group, edge in (("rise_power", "rise"), ("fall_power", "fall")):
            lines += table_lines(group, energy_template, slews, loads, result.energy_pj[condition][edge], 6,
                                 group + condition_text(condition))
        lines.append("    }")
    lines += ["  }", "}"]
    return "\n".join(lines) + "\n"


# Mark the filler as the kit marks sg13g2_fill_1, so that synthesis and sizing leave it to
# filler insertion.
def filler_group(result):
    lines = [f"/* indels char: cell {result.cell}, corner {result.corner.name} */",
             f"cell ({result.cell}) {{",
             f"  area : {number(result.area_um2)};",
             "  cell_leakage_power : 0;",
             "  dont_touch : true;",
             "  dont_use : true;",
             "  is_filler_cell : true;"]
    lines += supply_lines(result.supplies)
    lines.append("}")
    return "\n".join(lines) + "\n"


# MERGE

def read_group(path):
    path = Path(path)
    text = char.read_text(path, LibertyError)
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
    check_group_syntax(path, text)
    return mark.group(1), mark.group(2), blocks


# The merge copies each block's lines as they are, so every group must parse as
# Liberty on its own, as the library that the merge writes will.
def check_group_syntax(path, text):
    top = Group("", (), 1)
    Parser(path, text).statements(top)
    if top.attributes:
        raise LibertyError(f"{path}, line {top.attributes[0].line}: {top.attributes[0].name} stands outside a group")
    library = Library(path, top, {group.names[0]: group for group in top.groups
                                  if group.kind.endswith("_template") and len(group.names) == 1})
    every_table(library, top)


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


# READING

# A known group kind found under any other parent means a brace is missing above it.
# A test_cell repeats its cell's pins and storage for scan insertion.
PARENTS = {
    "cell": {"library"}, "lu_table_template": {"library"}, "power_lut_template": {"library"},
    "operating_conditions": {"library"}, "wire_load": {"library"}, "wire_load_selection": {"library"},
    "pin": {"cell", "test_cell"}, "pg_pin": {"cell"}, "leakage_power": {"cell"}, "test_cell": {"cell"},
    "ff": {"cell", "test_cell"}, "latch": {"cell", "test_cell"}, "statetable": {"cell", "test_cell"},
    "timing": {"pin"}, "internal_power": {"pin"}, "cell_rise": {"timing"}, "cell_fall": {"timing"},
    "rise_transition": {"timing"}, "fall_transition": {"timing"}, "rise_constraint": {"timing"},
    "fall_constraint": {"timing"}, "rise_power": {"internal_power"}, "fall_power": {"internal_power"},
}


@dataclass(frozen=True)
class Token:
    kind: str  # word, string, symbol or end
    text: str
    line: int

    def shown(self):
        return "the end of the file" if self.kind == "end" else f"'{self.text}'"


@dataclass(frozen=True)
class Attribute:
    name: str
    values: tuple[Token, ...]
    line: int


@dataclass
class Group:
    kind: str
    names: tuple[str, ...]
    line: int
    attributes: list[Attribute] = field(default_factory=list)
    groups: list["Group"] = field(default_factory=list)

    @property
    def label(self):
        return f"{self.kind} ({', '.join(self.names)})"

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]


@dataclass(frozen=True)
class Table:
    index_1: tuple[float, ...]
    index_2: tuple[float, ...]
    index_lines: tuple[int, int]
    rows: tuple[tuple[float, ...], ...]


@dataclass(frozen=True)
class Library:
    path: Path
    top: Group
    templates: dict[str, Group]

    def fail(self, line, cause):
        raise LibertyError(f"{self.path}, line {line}: {cause}")

    def attribute(self, group, name, required=True):
        found = [attribute for attribute in group.attributes if attribute.name == name]
        if len(found) > 1:
            self.fail(found[1].line, f"{name} appears twice in {group.label}")
        if not found and required:
            self.fail(group.line, f"{group.label} has no {name}")
        return found[0] if found else None

    def simple(self, group, name, required=True):
        attribute = self.attribute(group, name, required)
        if attribute is None:
            return None
        if len(attribute.values) != 1:
            self.fail(attribute.line, f"{name} of {group.label} must have one value")
        return attribute.values[0].text


# LIBERTY TOKENS

# A string may go on over lines that end in a backslash, as the kit's statetables do.
OPEN_STRING = re.compile(r'"(?:[^"\\\n]|\\[ \t\r]*\n|\\)*')
CONTINUATION = re.compile(r"\\[ \t\r]*\n")

LEXEME = re.compile(r"""
    (?P<space>[ \t\r\f]+)
  | (?P<newline>\n)
  | (?P<continuation>\\[ \t\r]*\n)
  | (?P<comment>/\*.*?\*/)
  | (?P<string>""" + OPEN_STRING.pattern + r"""")
  | (?P<word>[A-Za-z0-9_.+\-]+)
  | (?P<symbol>[(){}:;,])
""", re.VERBOSE | re.DOTALL)


def tokenise(path, text):
    tokens, line, position = [], 1, 0
    while position < len(text):
        match = LEXEME.match(text, position)
        if not match:
            if text.startswith("/*", position):
                cause = "comment is not closed"
            elif text[position] == '"':
                opened = OPEN_STRING.match(text, position)
                if opened.end() == len(text):
                    cause = "string is not closed by the end of the file"
                else:
                    line += opened.group().count("\n")
                    cause = "string is not closed on its line, nor continued with a backslash"
            else:
                cause = f"unexpected character '{text[position]}'"
            raise LibertyError(f"{path}, line {line}: {cause}")
        kind = match.lastgroup
        if kind == "string":
            tokens.append(Token(kind, CONTINUATION.sub("", match.group()[1:-1]), line))
        elif kind in ("word", "symbol"):
            tokens.append(Token(kind, match.group(), line))
        line += match.group().count("\n")
        position = match.end()
    tokens.append(Token("end", "", line))
    return tokens


# LIBERTY GROUPS

class Parser:
    def __init__(self, path, text):
        self.path = path
        self.tokens = tokenise(path, text)
        self.position = 0

    def fail(self, line, cause):
        raise LibertyError(f"{self.path}, line {line}: {cause}")

    def take(self):
        token = self.tokens[self.position]
        if token.kind != "end":
            self.position += 1
        return token

    def top(self):
        top = Group("", (), 1)
        self.statements(top)
        if len(top.groups) != 1 or top.groups[0].kind != "library" or top.attributes:
            self.fail(1, "expected exactly one library group and nothing outside it")
        return top.groups[0]

    def statements(self, group):
        while True:
            token = self.take()
            if token.kind == "symbol" and token.text == "}":
                if not group.kind:
                    self.fail(token.line, "'}' closes no group")
                return
            if token.kind == "end":
                if group.kind:
                    self.fail(group.line, f"{group.label} is not closed by the end of the file")
                return
            if token.kind != "word":
                self.fail(token.line, f"expected an attribute or a group, found {token.shown()}")
            self.statement(group, token)

    def statement(self, group, name):
        mark = self.take()
        if mark.text == ":":
            value = self.take()
            if value.kind not in ("word", "string"):
                self.fail(value.line, f"expected the value of {name.text}, found {value.shown()}")
            end = self.take()
            if end.text != ";":
                self.fail(value.line, f"expected ';' after the value of {name.text}, found {end.shown()}")
            group.attributes.append(Attribute(name.text, (value,), name.line))
            return
        if mark.text != "(":
            self.fail(mark.line, f"expected ':' or '(' after {name.text}, found {mark.shown()}")

        values = self.arguments(name)
        after = self.take()
        if after.text == ";":
            group.attributes.append(Attribute(name.text, values, name.line))
        elif after.text == "{":
            child = Group(name.text, tuple(value.text for value in values), name.line)
            parents = PARENTS.get(child.kind)
            if group.kind and parents and group.kind not in parents:
                if PARENTS.get(group.kind, set()) & parents:
                    self.fail(group.line, f"{group.label} is not closed before {child.label} at line {name.line}")
                self.fail(name.line, f"{child.label} belongs in a {' or '.join(sorted(parents))} group, "
                                     f"not in {group.label} of line {group.line}")
            group.groups.append(child)
            self.statements(child)
        else:
            self.fail(after.line, f"expected ';' or '{{' after {name.text} (...), found {after.shown()}")

    def arguments(self, name):
        values = []
        token = self.take()
        if token.text == ")":
            return ()
        while True:
            if token.kind not in ("word", "string"):
                self.fail(token.line, f"expected a value in {name.text} (...), found {token.shown()}")
            values.append(token)
            token = self.take()
            if token.text == ")":
                return tuple(values)
            if token.text != ",":
                self.fail(token.line, f"expected ',' or ')' in {name.text} (...), found {token.shown()}")
            token = self.take()


# TABLES

def numbers(library, token, what):
    values = []
    for text in token.text.split(","):
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            library.fail(token.line, f"{what} has '{text.strip()}', which is not a number")
        values.append(value)
    return tuple(values)


def index(library, group, name):
    attribute = library.attribute(group, name, required=False)
    if attribute is None and group.names and group.names[0] in library.templates:
        attribute = library.attribute(library.templates[group.names[0]], name, required=False)
    if attribute is None:
        return (), 0
    if len(attribute.values) != 1:
        library.fail(attribute.line, f"{name} of {group.label} must be one quoted list")
    return numbers(library, attribute.values[0], name), attribute.line


def table(library, group):
    index_1, line_1 = index(library, group, "index_1")
    index_2, line_2 = index(library, group, "index_2")
    values = library.attribute(group, "values")
    if index_2 and not index_1:
        library.fail(line_2, f"{group.label} has an index_2 but no index_1")
    length = len(index_2) or len(index_1) or 1
    count = len(index_1) if index_2 else 1
    if len(values.values) != count:
        library.fail(values.line, f"values of {group.label} has {len(values.values)} rows, expected {count}")
    rows = []
    for token in values.values:
        row = numbers(library, token, f"values of {group.label}")
        if len(row) != length:
            library.fail(token.line, f"values row of {group.label} has {len(row)} entries, expected {length}")
        rows.append(row)
    return Table(index_1, index_2, (line_1, line_2), tuple(rows))


def every_table(library, group):
    for child in group.groups:
        if library.attribute(child, "values", required=False) and not child.kind.endswith("_template"):
            table(library, child)
        every_table(library, child)


def read_liberty(path):
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except OSError as error:
        raise LibertyError(f"{path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise LibertyError(f"{path}: not a text file") from None

    top = Parser(path, text).top()
    templates = {group.names[0]: group for group in top.groups
                 if group.kind.endswith("_template") and len(group.names) == 1}
    library = Library(path, top, templates)
    every_table(library, top)
    return library
