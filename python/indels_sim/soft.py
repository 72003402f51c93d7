import math
import re
from dataclasses import dataclass, field
from pathlib import Path

TOP = "indels_soft"
LIBERTY = "build/lib/indels_{corner}.lib"  # as make lib writes it
COPIES = 6  # instances of each logic cell in the chain

# LEF classes of the cells that OpenROAD inserts rather than the netlist.
INSERTED = {"CORE SPACER": "fill", "CORE WELLTAP": "tap", "ENDCAP PRE": "endcap", "ENDCAP POST": "endcap"}
KEYWORDS = {"module", "input", "output", "inout", "wire", "endmodule", "assign"}
MODULE = re.compile(r"^\s*module\s+(\w+)\s*\(\s*(\w+(?:\s*,\s*\w+)*)\s*\)\s*;\s*$")
DECLARATION = re.compile(r"^\s*(input|output|wire)\s+(\w+(?:\s*,\s*\w+)*)\s*;\s*$")
CONNECTIONS = re.compile(r"^\s*(\w+)\s+(\w+)\s*\((.*)\)\s*;\s*$")
CONNECTION = re.compile(r"\s*\.(\w+)\(\s*(\w*)\s*\)\s*")

# The kit's technology LEF gives LEF58_ENCLOSURE rules that the detailed router
# passes over, one warning for each on its via and contact layers.
KIT_WARNING = re.compile(r"\[WARNING DRT-0349\] LEF58_ENCLOSURE with no CUTCLASS is not supported\. "
                         r"Skipping for layer (\w+)")
KIT_CUT_LAYERS = {"Cont", "Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"}
FAULT = re.compile(r"\b(warn(ing)?s?|errors?)\b", re.IGNORECASE)
FLOW_END = "flow/soft finished"  # as flow/soft/soft.tcl prints it
WORST_PATH = "worst_path_ns"


class SoftError(Exception):
    pass


@dataclass
class Macro:
    name: str
    path: Path
    macro_class: str = ""
    pins: list = field(default_factory=list)  # (name, direction, use) in LEF order

    def signals(self, direction):
        return [name for name, pin_direction, use in self.pins if use == "SIGNAL" and pin_direction == direction]


@dataclass
class Plan:
    logic: list  # Macro, in the configuration's order
    inserted: dict  # role -> cell names


@dataclass
class Instance:
    cell: str
    name: str
    line: int
    pins: dict  # pin -> net, '' where the pin is left open


@dataclass
class Block:
    name: str
    line: int
    ports: list  # in the header's order
    inputs: dict = field(default_factory=dict)  # name -> line of its declaration
    outputs: dict = field(default_factory=dict)
    wires: dict = field(default_factory=dict)
    instances: list = field(default_factory=list)


# LEF

def read_macro(path, cell):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise SoftError(f"{path}: {error.strerror}") from None

    macro, pin = None, None
    for number, line in enumerate(lines, start=1):
        words = line.replace(";", " ").split()
        if not words or words[0].startswith("#"):
            continue
        where = f"{path}, line {number}"
        if words[0] == "MACRO":
            if len(words) != 2:
                raise SoftError(f"{where}: MACRO needs one name")
            if words[1] == cell:
                macro = Macro(cell, path)
            continue
        if macro is None:
            continue
        if words[0] == "END" and len(words) == 2 and words[1] == cell:
            break
        if words[0] == "CLASS" and pin is None:
            macro.macro_class = " ".join(words[1:])
        elif words[0] == "PIN":
            if len(words) != 2:
                raise SoftError(f"{where}: PIN needs one name")
            pin = [words[1], "", ""]
        elif pin is not None and words[0] in ("DIRECTION", "USE"):
            if len(words) != 2:
                raise SoftError(f"{where}: {words[0]} needs one value")
            pin[1 if words[0] == "DIRECTION" else 2] = words[1]
        elif pin is not None and words == ["END", pin[0]]:
            if not pin[1] or not pin[2]:
                raise SoftError(f"{where}: pin {pin[0]} of {cell} lacks a DIRECTION or a USE")
            macro.pins.append(tuple(pin))
            pin = None
    else:
        if macro is None:
            raise SoftError(f"{path}: no MACRO {cell}")
        raise SoftError(f"{path}: MACRO {cell} has no END {cell}")
    if not macro.macro_class:
        raise SoftError(f"{path}: MACRO {cell} has no CLASS")
    return macro


# PLAN

def plan(config):
    logic, inserted = [], {}
    for cell in config.cells:
        macro = read_macro(config.lef_of(cell), cell)
        if macro.macro_class in INSERTED:
            inserted.setdefault(INSERTED[macro.macro_class], []).append(cell)
            continue
        if macro.macro_class != "CORE":
            raise SoftError(f"{macro.path}: {cell} is of CLASS {macro.macro_class}, which sits on no row")
        inputs, outputs = macro.signals("INPUT"), macro.signals("OUTPUT")
        if not inputs or len(outputs) != 1:
            raise SoftError(f"{macro.path}: {cell} needs an input and one output to join the chain, "
                            f"and has {len(inputs)} inputs and {len(outputs)} outputs")
        logic.append(macro)
    if not logic:
        raise SoftError(f"{config.path}: no cell with logic to chain")
    return Plan(logic, inserted)


# NETLIST

def netlist(layout_plan, source, copies=COPIES):
    """Chains every logic cell in turn between the ports in and out. The first input
    of a cell carries the chain and any other input becomes a port of its own."""
    ports, wires, instances = ["in"], [], []
    extra_inputs = []
    net = "in"
    total = copies * len(layout_plan.logic)
    for index in range(total):
        macro = layout_plan.logic[index % len(layout_plan.logic)]
        name = f"chain_{index + 1}"
        output = "out" if index == total - 1 else f"n{index + 1}"
        if output != "out":
            wires.append(output)
        inputs = macro.signals("INPUT")
        connections = [f".{inputs[0]}({net})"]
        for pin in inputs[1:]:
            port = f"{name}_{pin}"
            extra_inputs.append(port)
            connections.append(f".{pin}({port})")
        connections.append(f".{macro.signals('OUTPUT')[0]}({output})")
        instances.append(f"  {macro.name} {name} ({', '.join(connections)});")
        net = output
    ports += extra_inputs + ["out"]

    lines = [f"// Generated by python3 -m indels_sim soft from {source}. Edit the generator, not this file.",
             f"module {TOP} ({', '.join(ports)});",
             "  input " + ", ".join(["in"] + extra_inputs) + ";",
             "  output out;"]
    if wires:
        lines.append("  wire " + ", ".join(wires) + ";")
    lines += [""] + instances + ["endmodule"]
    text = "\n".join(lines) + "\n"
    check_connections(text, f"the generated {TOP}.v", {macro.name: macro for macro in layout_plan.logic})
    return text


def instantiated(text, source):
    return {instance.cell for instance in read_block(text, source).instances}


def check_uses_every_cell(text, source, layout_plan, config_cells):
    """Every cell of the configuration is in the netlist or among those the flow inserts."""
    used = instantiated(text, source)
    inserted = {cell for cells in layout_plan.inserted.values() for cell in cells}
    missing = [cell for cell in config_cells if cell not in used and cell not in inserted]
    if missing:
        raise SoftError(f"{source}: the block uses no {', '.join(missing)}")
    unknown = sorted(used - set(config_cells))
    if unknown:
        raise SoftError(f"{source}: {', '.join(unknown)} is not a cell of the library")


# CONNECTIONS

def read_block(text, source):
    """The one module of a netlist that has one statement a line and named connections only."""
    block, ended = None, False
    for number, line in enumerate(text.splitlines(), start=1):
        statement = line.strip()
        if not statement or statement.startswith("//"):
            continue
        where = f"{source}, line {number}"
        if ended:
            raise SoftError(f"{where}: '{statement}' follows endmodule")

        module = MODULE.match(line)
        if module:
            if block is not None:
                raise SoftError(f"{where}: a second module")
            block = Block(module.group(1), number, re.split(r"\s*,\s*", module.group(2)))
            continue
        if block is None:
            raise SoftError(f"{where}: '{statement}' comes before the module")
        if statement == "endmodule":
            ended = True
            continue

        declaration = DECLARATION.match(line)
        if declaration:
            for name in re.split(r"\s*,\s*", declaration.group(2)):
                if name in block.inputs or name in block.outputs or name in block.wires:
                    raise SoftError(f"{where}: {name} is declared a second time")
                getattr(block, declaration.group(1) + "s")[name] = number
            continue

        instance = CONNECTIONS.match(line)
        if instance and instance.group(1) not in KEYWORDS:
            pins = {}
            for connection in instance.group(3).split(","):
                pin = CONNECTION.fullmatch(connection)
                if not pin:
                    raise SoftError(f"{where}: cannot read the connection '{connection.strip()}'")
                if pin.group(1) in pins:
                    raise SoftError(f"{where}: {instance.group(2)} connects {pin.group(1)} a second time")
                pins[pin.group(1)] = pin.group(2)
            block.instances.append(Instance(instance.group(1), instance.group(2), number, pins))
            continue
        raise SoftError(f"{where}: cannot read '{statement}'")

    if block is None:
        raise SoftError(f"{source}: no module")
    if not ended:
        raise SoftError(f"{source}: module {block.name} has no endmodule")
    header = f"{source}, line {block.line}"
    for port in block.ports:
        if block.ports.count(port) > 1:
            raise SoftError(f"{header}: port {port} is listed twice")
        if port not in block.inputs and port not in block.outputs:
            raise SoftError(f"{header}: port {port} is declared neither input nor output")
    for name, number in {**block.inputs, **block.outputs}.items():
        if name not in block.ports:
            raise SoftError(f"{source}, line {number}: {name} is not a port of {block.name}")
    return block


def check_connections(text, source, macros, start="in", end="out"):
    """Every cell input and output port has one driver, and every cell lies on a path
    from the port start to the port end. The pin directions come from macros, by cell."""
    block = read_block(text, source)
    if start not in block.inputs:
        raise SoftError(f"{source}, line {block.line}: {block.name} has no input port {start}")
    if end not in block.outputs:
        raise SoftError(f"{source}, line {block.line}: {block.name} has no output port {end}")

    # Pins of each instance
    declared = {**block.inputs, **block.outputs, **block.wires}
    drivers = {port: [(f"input port {port}", number)] for port, number in block.inputs.items()}
    inputs, outputs, names = {}, {}, set()
    for instance in block.instances:
        where = f"{source}, line {instance.line}"
        if instance.name in names:
            raise SoftError(f"{where}: a second instance named {instance.name}")
        names.add(instance.name)
        macro = macros.get(instance.cell)
        if macro is None:
            raise SoftError(f"{where}: no LEF of the block gives the pins of {instance.cell}")
        inputs[instance.name] = macro.signals("INPUT")
        outputs[instance.name] = macro.signals("OUTPUT")
        for pin, net in instance.pins.items():
            if pin not in inputs[instance.name] + outputs[instance.name]:
                raise SoftError(f"{where}: {instance.cell} has no input or output signal pin {pin}")
            if net and net not in declared:
                raise SoftError(f"{where}: net {net} of {instance.name}/{pin} is not declared")
        for pin in outputs[instance.name]:
            if instance.pins.get(pin):
                drivers.setdefault(instance.pins[pin], []).append((f"{instance.name}/{pin}", instance.line))

    # Drivers
    faults = []
    for instance in block.instances:
        for pin in inputs[instance.name]:
            net = instance.pins.get(pin, "")
            if not net:
                faults.append((instance.line, f"{instance.name}/{pin} is driven by nothing"))
            elif net not in drivers:
                faults.append((instance.line, f"{instance.name}/{pin} is driven by nothing on net {net}"))
    for net, sources in drivers.items():
        if len(sources) > 1:
            faults.append((sources[1][1], f"net {net} has {len(sources)} drivers, "
                                          f"{', '.join(name for name, _ in sources)}"))
    for port, number in block.outputs.items():
        if port not in drivers:
            faults.append((number, f"output port {port} is driven by nothing"))

    # Path from start to end
    def walk(first, ahead):
        nets, reached = {first}, set()
        grown = True
        while grown:
            grown = False
            for instance in block.instances:
                near = inputs[instance.name] if ahead else outputs[instance.name]
                far = outputs[instance.name] if ahead else inputs[instance.name]
                if instance.name in reached or not any(instance.pins.get(pin) in nets for pin in near):
                    continue
                reached.add(instance.name)
                nets.update(instance.pins[pin] for pin in far if instance.pins.get(pin))
                grown = True
        return reached

    on_path = walk(start, True) & walk(end, False)
    for instance in block.instances:
        if instance.name not in on_path:
            faults.append((instance.line, f"{instance.name} lies on no path from {start} to {end}"))

    if faults:
        faults.sort(key=lambda fault: fault[0])
        raise SoftError("\n".join(f"{source}, line {number}: {fault}" for number, fault in faults))
    return block


# FLOW SETTINGS

def flow_tcl(layout_plan, config, source):
    def tcl_list(values):
        return "{" + " ".join(str(value) for value in values) + "}"

    lefs = list(config.shared_lefs) + [config.lef_of(cell) for cell in config.cells]
    lines = [f"# Generated by python3 -m indels_sim soft from {source}. Edit the generator, not this file.",
             f"set soft_top {TOP}",
             f"set soft_cells {tcl_list(config.cells)}",
             f"set soft_lefs {tcl_list(lefs)}",
             f"set soft_liberty {LIBERTY.format(corner=config.corner('typ').name)}"]
    for role in ("fill", "tap", "endcap"):
        lines.append(f"set soft_{role}_cells {tcl_list(layout_plan.inserted.get(role, []))}")
    return "\n".join(lines) + "\n"


# REPORT AND LOG OF THE FLOW

def read_lines(path, what):
    path = Path(path)
    try:
        return path.read_text().splitlines()
    except FileNotFoundError:
        raise SoftError(f"{path}: no {what}; run 'make soft'") from None
    except (OSError, UnicodeDecodeError) as error:
        raise SoftError(f"{path}: cannot read the {what}: {getattr(error, 'strerror', None) or error}") from None


def log_faults(path):
    """Lines of the flow's log that warn or report an error, other than the kit's own."""
    lines = read_lines(path, "flow log")
    faults = []
    for number, line in enumerate(lines, start=1):
        kit = KIT_WARNING.fullmatch(line.strip())
        if kit and kit.group(1) in KIT_CUT_LAYERS:
            continue
        if FAULT.search(line):
            faults.append(f"{path}, line {number}: {line.strip()}")
    ends = [line.strip() for line in lines if line.strip()]
    if not ends or ends[-1] != FLOW_END:
        faults.append(f"{path}: the flow did not finish, the log does not end with '{FLOW_END}'")
    return faults


def check_log(path):
    faults = log_faults(path)
    if faults:
        raise SoftError("\n".join(faults))


def worst_path(path):
    """The worst path of the block's report as (delay in ns, start, end)."""
    lines = read_lines(path, "report")
    found = [(number, line.split()) for number, line in enumerate(lines, start=1)
             if line.split()[:1] == [WORST_PATH]]
    if not found:
        raise SoftError(f"{path}: no {WORST_PATH} line")
    if len(found) > 1:
        raise SoftError(f"{path}, line {found[1][0]}: a second {WORST_PATH} line")

    number, words = found[0]
    where = f"{path}, line {number}"
    if len(words) != 6 or words[2] != "from" or words[4] != "to":
        raise SoftError(f"{where}: '{' '.join(words)}' is not '{WORST_PATH} DELAY from START to END'")
    try:
        delay = float(words[1])
    except ValueError:
        raise SoftError(f"{where}: the delay {words[1]} is not a number") from None
    if not math.isfinite(delay) or delay <= 0:
        raise SoftError(f"{where}: the delay {words[1]} ns is not above zero")
    return delay, words[3], words[5]
