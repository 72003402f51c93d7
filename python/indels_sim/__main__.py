import argparse
import math
import os
import re
import sys
from pathlib import Path

from . import benches, char, corners, liberty, ngspice, outputs, soft, study, verilog
from .outputs import write_output

CONFIG = Path("signoff/indels.toml")
MOST_JOBS = 1024


def char_command(arguments):
    outputs.check_outputs([arguments.output])
    config = corners.load_config(CONFIG)
    corner = config.corner(arguments.corner)
    if char.is_filler(arguments.cell):
        text = liberty.filler_group(char.filler(arguments.cell, corner, config))
    else:
        ngspice.check_version()
        work = Path("build/char") / arguments.cell / corner.name
        result = char.characterise(arguments.cell, corner, config, arguments.jobs or char.default_jobs(), work)
        text = liberty.cell_group(result)
    write_output(arguments.output, text)
    print(f"wrote {arguments.output}")


def merge_command(arguments):
    outputs.check_outputs([arguments.output])
    config = corners.load_config(CONFIG)
    corner = config.corner(arguments.corner)
    write_output(arguments.output, liberty.merge(arguments.groups, corner))
    print(f"wrote {arguments.output}")


def verilog_command(arguments):
    outputs.check_folder(arguments.output)
    written = verilog.write_models(arguments.library, arguments.output)
    print(f"wrote {len(written)} models to {arguments.output}")


def soft_command(arguments):
    output = outputs.check_folder(arguments.output)
    config = corners.load_config(CONFIG)
    layout_plan = soft.plan(config)
    text = soft.netlist(layout_plan, CONFIG)
    soft.check_uses_every_cell(text, CONFIG, layout_plan, config.cells)
    outputs.make_folder(output)
    outputs.write_outputs({output / f"{soft.TOP}.v": text,
                           output / "settings.tcl": soft.flow_tcl(layout_plan, config, CONFIG)})
    print(f"wrote {output / soft.TOP}.v and {output}/settings.tcl")


# Under signoff the corner, header and netlist come from its environment.
def bench_command(arguments):
    config = corners.load_config(CONFIG)
    cells = benches.bench_cells(arguments.bench)
    if arguments.corner:
        corner = config.corner(arguments.corner)
        folder = Path(arguments.folder or Path("build/benches") / arguments.bench / corner.name)
        setup = benches.own_setup(config, corner, cells, folder)
    else:
        setup = benches.signoff_setup(os.environ, cells)
    plans = benches.gather([("fo4", setup), (arguments.bench, setup)], config)
    ngspice.check_version()
    results = benches.measure(setup, arguments.bench, config, arguments.step, plans)
    print(benches.report(arguments.bench, results))


def study_command(arguments):
    folder = outputs.check_folder(arguments.output)
    if folder.is_dir():
        outputs.check_outputs([folder / "study.md"])
    study.check_writable(folder)
    config = corners.load_config(CONFIG)
    prepared = study.prepare(config, folder)
    ngspice.check_version()
    outputs.make_folder(folder)
    results = study.run(prepared, arguments.jobs or char.default_jobs())
    write_output(folder / "study.md", study.tables(results, config))
    print(f"wrote {folder / 'study.md'}")


# ARGUMENTS

def job_count(text):
    if not re.fullmatch(r"[0-9]{1,4}", text) or not 1 <= int(text) <= MOST_JOBS:
        raise argparse.ArgumentTypeError(f"'{text}' is not a whole number from 1 to {MOST_JOBS}")
    return int(text)


def step_ps(text):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value) or value <= 0:
        raise argparse.ArgumentTypeError(f"'{text}' is not a number of ps above 0")
    return value


def path_text(text):
    if text == "":
        raise argparse.ArgumentTypeError("is an empty path")
    return text


# An option is given once, as indels takes it, so that no value silently wins over another.
class Once(argparse.Action):
    def __call__(self, parser, namespace, values, option_string=None):
        given = namespace.__dict__.setdefault("given_options", set())
        if self.dest in given:
            raise argparse.ArgumentError(self, "is given twice")
        given.add(self.dest)
        setattr(namespace, self.dest, values)


# An option is spelt out in full, as indels takes it.
def subcommand(commands, name, text):
    command = commands.add_parser(name, help=text, allow_abbrev=False)
    command.register("action", None, Once)
    return command


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m indels_sim", allow_abbrev=False)
    commands = parser.add_subparsers(dest="command", required=True)

    command = subcommand(commands, "char", "Liberty cell group of one cell at one corner")
    command.add_argument("cell")
    command.add_argument("--corner", required=True)
    command.add_argument("-o", dest="output", required=True, type=path_text)
    command.add_argument("--jobs", type=job_count)
    command.set_defaults(run=char_command)

    command = subcommand(commands, "merge", "one library of cell groups at one corner")
    command.add_argument("groups", nargs="+")
    command.add_argument("--corner", required=True)
    command.add_argument("-o", dest="output", required=True, type=path_text)
    command.set_defaults(run=merge_command)

    command = subcommand(commands, "verilog", "Verilog models with specify delays from the typical Liberty")
    command.add_argument("library")
    command.add_argument("-o", dest="output", required=True, type=path_text)
    command.set_defaults(run=verilog_command)

    command = subcommand(commands, "soft", "netlist and settings of the routed block flow/soft")
    command.add_argument("-o", dest="output", required=True, help="folder", type=path_text)
    command.set_defaults(run=soft_command)

    command = subcommand(commands, "bench", "one bench at one corner, as signoff runs it or on its own")
    command.add_argument("bench")
    command.add_argument("--corner", help="run on our own header and build/extracted, not under signoff")
    command.add_argument("--dir", dest="folder", help="run folder with --corner", type=path_text)
    command.add_argument("--step", type=step_ps, default=benches.STEP_PS, help="largest time step, ps")
    command.set_defaults(run=bench_command)
    bench_parser = command

    command = subcommand(commands, "study", "the hold-fix and quiet-supply studies at every corner")
    command.add_argument("-o", dest="output", required=True, help="folder", type=path_text)
    command.add_argument("--jobs", type=job_count)
    command.set_defaults(run=study_command)

    arguments = parser.parse_args(argv)
    if arguments.command == "bench" and arguments.folder and not arguments.corner:
        bench_parser.error("--dir needs --corner")
    try:
        arguments.run(arguments)
    except (corners.ConfigError, char.CharError, ngspice.NgspiceError, liberty.LibertyError,
            soft.SoftError, verilog.VerilogError, benches.BenchError, outputs.OutputError) as error:
        print(f"indels {arguments.command}: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        where = f"{error.filename}: " if error.filename else ""
        print(f"indels {arguments.command}: {where}{error.strerror or error}", file=sys.stderr)
        return 1
    except KeyboardInterrupt:
        print(f"indels {arguments.command}: interrupted; no output was written", file=sys.stderr)
        return 130
    return 0


if __name__ == "__main__":
    sys.exit(main())
