import os
import tempfile
from dataclasses import dataclass
from pathlib import Path

from . import benches, outputs

NOISE_CELLS = ("dly_hf1", "dly_hf2", "pdly4")
BENCHES = ("fo4", "hold_fix", "trim", "trim_compare", *(f"noise_{cell}" for cell in NOISE_CELLS))
MOVED_CODE = "cell_11"  # the plan moves pdly4's longest delay


@dataclass(frozen=True)
class Study:
    corners: tuple
    setups: dict  # corner name and bench to the bench's setup
    plans: dict  # bench to its plan


# A file made and removed shows whether the folder takes files, which its mode
# does not tell when the study runs as root.
def check_writable(folder):
    folder = Path(folder)
    place = folder if folder.is_dir() else folder.parent
    try:
        descriptor, probe = tempfile.mkstemp(prefix=".study-probe-", dir=place)
        os.close(descriptor)
        os.unlink(probe)
    except OSError as error:
        where = "the folder" if place == folder else place
        raise outputs.OutputError(f"{folder}: cannot write in {where}: {error.strerror}") from None


def prepare(config, folder):
    """Every bench of the studies at every corner, each in a folder of its own, with its inputs read."""
    setups = {(corner.name, bench): benches.own_setup(config, corner, benches.bench_cells(bench),
                                                      Path(folder) / bench / corner.name)
              for corner in config.corners for bench in BENCHES}
    plans = benches.gather([(bench, setup) for (_, bench), setup in setups.items()], config)
    return Study(tuple(corner.name for corner in config.corners), setups, plans)


# Every deck takes the FO4 edge of its corner, so the FO4 runs go first.
def run(study, jobs, step_ps=benches.STEP_PS):
    results = {}

    # FO4 EDGES
    runs = [benches.fo4_run(study.setups[corner, "fo4"], study.plans, step_ps) for corner in study.corners]
    for corner, values in zip(study.corners, benches.run_decks(runs, jobs)):
        results[corner, "fo4"] = benches.fo4_edge(values, benches.fo4_label(study.setups[corner, "fo4"], "fo4"))

    # OTHER BENCHES
    others = [(corner, bench) for corner in study.corners for bench in BENCHES if bench != "fo4"]
    runs = [benches.edge_run(study.setups[corner, bench], study.plans[bench], results[corner, "fo4"], step_ps)
            for corner, bench in others]
    for (corner, bench), values in zip(others, benches.run_decks(runs, jobs)):
        results[corner, bench] = benches.bench_results(study.plans[bench], study.setups[corner, bench],
                                                       results[corner, "fo4"], values)
    return results


# TABLES

def _row(cells):
    return "| " + " | ".join(cells) + " |"


def _table(head, rows):
    return "\n".join([_row(head), _row(["---"] * len(head)), *map(_row, rows)])


def tables(results, config):
    corners = [corner.name for corner in config.corners]
    parts = ["Written by `python3 -m indels_sim study`.", "", "## FO4", ""]
    parts.append(_table(["corner", "FO4 delay, ps", "rise 10 to 90%, ps", "fall 90 to 10%, ps"], [
        [name, f"{results[name, 'fo4']['fo4_ps']:.1f}", f"{results[name, 'fo4']['ramp_rise_ps']:.1f}",
         f"{results[name, 'fo4']['ramp_fall_ps']:.1f}"] for name in corners]))

    for name in corners:
        _, figures = results[name, "hold_fix"]
        parts += ["", f"## Hold-fix comparison at {name}", ""]
        parts.append(_table(
            ["cell", "delay rise, ps", "delay fall, ps", "slew rise, ps", "slew fall, ps", "area, µm²",
             "energy rise, fJ", "energy fall, fJ", "leakage, pW", "delay per µm², ps", "delay change per 10 mV, ps"],
            [[benches.COMPARED[dut], *(f"{figures[dut][key]:.{digits}f}" for key, digits in (
                ("delay_rise_ps", 1), ("delay_fall_ps", 1), ("slew_rise_ps", 1), ("slew_fall_ps", 1), ("area_um2", 2),
                ("energy_rise_fj", 2), ("energy_fall_fj", 2), ("leakage_pw", 1), ("delay_per_um2_ps", 2),
                ("droop_ps_per_10mv", 2)))] for dut in benches.COMPARED]))

    parts += ["", "## Trim", "",
              "Delays in ps at each code S1 S0, for the FO4-shaped edge through sg13g2_inv_1 and for 100 ps edges "
              "straight into A. The offsets are each code's delay less code 00's less its multiple of the S0 step.", ""]
    rows = []
    for name in corners:
        _, (reported, _) = results[name, "trim"]
        for source, shown in (("", "FO4-shaped"), ("edge100_", "100 ps")):
            for edge in benches.EDGES:
                prefix = f"{source}{edge}_"
                rows.append([name, shown, edge, *(f"{reported[f'{prefix}delay_{code}_ps']:.1f}" for code in benches.CODES),
                             f"{reported[prefix + 's0_step_ps']:.1f}", f"{reported[prefix + 's1_step_ps']:.1f}",
                             f"{reported[prefix + 's1_over_s0']:.3f}", f"{reported[prefix + 'offset_10_ps']:.1f}",
                             f"{reported[prefix + 'offset_11_ps']:.1f}", f"{reported[prefix + 'monotonic']:.0f}"])
    parts.append(_table(["corner", "edge", "A", *benches.CODES, "S0 step", "S1 step", "S1/S0", "offset 10",
                         "offset 11", "monotonic"], rows))

    parts += ["", "## Trim against the kit", ""]
    areas, _ = results[corners[0], "trim_compare"]
    parts += [f"Area: pdly4 {areas['pdly4']:.2f} µm², sg13g2_mux4_1 with three sg13g2_dlygate4sd1_1 "
              f"{areas['kit']:.2f} µm².", ""]
    rows = []
    for name in corners:
        _, figures = results[name, "trim_compare"]
        for dut, shown in benches.TRIM_COMPARED.items():
            rows.append([name, shown, *(f"{figures[dut][key]:.{digits}f}" for key, digits in (
                ("delay_rise_ps", 1), ("delay_fall_ps", 1), ("energy_rise_fj", 2), ("energy_fall_fj", 2),
                ("peak_rise_ua", 1), ("peak_fall_ua", 1)))])
    parts.append(_table(["corner", "design", "delay rise, ps", "delay fall, ps", "energy rise, fJ", "energy fall, fJ",
                         "peak rise, µA", "peak fall, µA"], rows))

    parts += ["", "## Quiet supply", ""]
    rows = []
    for cell in NOISE_CELLS:
        for name in corners:
            cuts, _ = results[name, f"noise_{cell}"]
            for measured, (result, lower, upper) in cuts.items():
                code = benches.MEASURED.fullmatch(measured).group(1)
                shown = cell if code is None else f"{cell} at {code}"
                rows.append([shown, name, f"{result['delay_ps']:.1f}", f"{result['peak_ua']:.1f}",
                             f"{result['bump_mv']:.3f}", f"{lower.text} ({result['lower_delay_ps']:.1f} ps)",
                             f"{result['lower_peak_ua']:.1f}", f"{result['lower_bump_mv']:.3f}",
                             f"{upper.text} ({result['upper_delay_ps']:.1f} ps)", f"{result['upper_peak_ua']:.1f}",
                             f"{result['upper_bump_mv']:.3f}", f"{result['peak_cut_pct']:.1f}"])
    parts.append(_table(["cell", "corner", "delay, ps", "peak, µA", "bump, mV", "lower chain", "peak, µA", "bump, mV",
                         "upper chain", "peak, µA", "bump, mV", "peak_cut_pct"], rows))

    parts += ["", "## Quiet supply with pdly4's delay moved", "",
              "pdly4's code-11 delay moved 5% either way against the same chains' delays and peaks. The reference "
              "is the lower peak of the two chains that bracket the moved delay.", ""]
    rows = []
    for name in corners:
        cuts, figures = results[name, "noise_pdly4"]
        result, _, _ = cuts[MOVED_CODE]
        for factor, moved in benches.moved_cuts(figures, f"noise_pdly4 at {name}", MOVED_CODE).items():
            rows.append([name, f"{100 * (factor - 1):+.0f}%", f"{moved['delay_ps']:.1f}",
                         f"{moved['lower'].text} ({moved['lower'].delay_ps:.1f} ps)",
                         f"{moved['upper'].text} ({moved['upper'].delay_ps:.1f} ps)",
                         f"{moved['reference_ua']:.1f}", f"{result['peak_ua']:.1f}", f"{moved['peak_cut_pct']:.1f}"])
    parts.append(_table(["corner", "moved", "delay, ps", "lower chain", "upper chain", "reference peak, µA",
                         "pdly4 peak, µA", "peak_cut_pct"], rows))
    return "\n".join(parts) + "\n"
