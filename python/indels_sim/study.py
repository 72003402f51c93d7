from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import benches

NOISE_CELLS = ("dly_hf1", "dly_hf2")


def _one(config, corner, bench, folder):
    setup = benches.own_setup(config, corner, benches.bench_cells(bench), folder / bench / corner.name)
    return benches.measure(setup, bench, config)


def run(config, folder, jobs):
    """Every bench of the studies at every corner, each in its own folder."""
    names = ["fo4", "hold_fix", *(f"noise_{cell}" for cell in NOISE_CELLS)]
    runs = [(corner, bench) for corner in config.corners for bench in names]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {run: pool.submit(_one, config, *run, Path(folder)) for run in runs}
        return {(corner.name, bench): future.result() for (corner, bench), future in futures.items()}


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

    parts += ["", "## Quiet supply", ""]
    rows = []
    for cell in NOISE_CELLS:
        for name in corners:
            result, lower, upper, _ = results[name, f"noise_{cell}"]
            rows.append([cell, name, f"{result['delay_ps']:.1f}", f"{result['peak_ua']:.1f}", f"{result['bump_mv']:.3f}",
                         f"{lower.text} ({result['lower_delay_ps']:.1f} ps)", f"{result['lower_peak_ua']:.1f}",
                         f"{result['lower_bump_mv']:.3f}",
                         f"{upper.text} ({result['upper_delay_ps']:.1f} ps)", f"{result['upper_peak_ua']:.1f}",
                         f"{result['upper_bump_mv']:.3f}", f"{result['peak_cut_pct']:.1f}"])
    parts.append(_table(["cell", "corner", "delay, ps", "peak, µA", "bump, mV", "lower chain", "peak, µA", "bump, mV",
                         "upper chain", "peak, µA", "bump, mV", "peak_cut_pct"], rows))
    return "\n".join(parts) + "\n"
