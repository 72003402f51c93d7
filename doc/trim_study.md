# Trim study

We measure how pdly4 trims at each corner after extraction, and compare it with the kit's nearest way to build the same function, sg13g2_mux4_1 behind three sg13g2_dlygate4sd1_1. The method follows the plan's section on studies, with findings 5, 16, 18 and 26 to 28 of its design review.

## Designs under study

| design | taps | selection | supply | area |
|---|---|---|---|---|
| pdly4 | an input inverter and three equal stages of two inverters, each inverter one 0.30 µm NMOS and one 0.50 µm PMOS | one transmission gate per tap, each with its own static decode, and one output stage of the same size | VDDQ, n-well on VDD | 123.38 µm² |
| kit combination | A itself, then three sg13g2_dlygate4sd1_1 in series | sg13g2_mux4_1 | VDD | 81.65 µm² |

`doc/pdly4.md` describes pdly4's circuit and floor plan. A code is written S1 S0, so code 01 holds S0 high and takes one step, and code 10 takes two.

## Method

Three benches in `benches/` run on the netlists that `signoff extract` writes, ours and the kit's.

- **trim** runs pdly4 at each code. One set of copies sees the FO4-shaped edge through its own sg13g2_inv_1, as every bench of the hold-fix study does. A second set takes the interface's 100 ps edges (10 to 90%) straight into A. signoff runs it at every corner and judges it.
- **trim_compare** runs pdly4 and the kit combination at codes 00 and 11, each on its own ideal supply sensed by a 0 V source. pdly4's n-well has a sensed source of its own.
- **noise_pdly4** runs pdly4 at code 11 and nine chains of one or two kit delay cells, each fed through its own 10 Ω, as the hold-fix study's quiet-supply benches do. signoff judges it too. The study also works the cut out again with pdly4's code-11 delay moved 5% either way, against the same chains' delays and peaks.

Every design drives the input of dly_hf2, the hold-fix cell that closes hold, with 2.5 fF behind it for tgff6's D input. In noise_pdly4 every chain drives the same load.

| figure | definition |
|---|---|
| delay | 50% of A to 50% of X |
| S0 step | delay at code 01 less code 00 |
| S1 step | delay at code 10 less code 00 |
| offset | a code's delay less code 00's less its multiple of the S0 step, for codes 10 and 11. Code 01's is zero by definition. |
| energy | charge drawn over the edge's window times the supply, pdly4's n-well included, with the load's charge on the rising edge |
| peak | the largest supply current over the edge's window |

Every figure below comes from `build/study/study.md`, which `make study` wrote in the clean clone of commit c5b0bed in which `.ci/run` passed, unless the text names another run. signoff's own runs of trim and noise_pdly4 in that CI run gave the same figures to the digits shown.

## Delay at each code

FO4-shaped edge, delays in ps, rising and falling A.

| corner | 00 | 01 | 10 | 11 |
|---|---|---|---|---|
| typ_1p20V_25C | 224.8 / 244.5 | 309.7 / 331.1 | 396.5 / 419.8 | 481.6 / 511.9 |
| slow_1p08V_125C | 388.2 / 410.1 | 529.6 / 553.1 | 674.5 / 699.5 | 817.2 / 852.1 |
| fast_1p32V_m40C | 141.2 / 147.9 | 195.0 / 202.4 | 250.1 / 258.1 | 303.9 / 316.0 |

The delay rises with every code on both edges at every corner, so `monotonic` is 1.

The hold end holds and the setup end does not.

- Code 00 at fast takes 141.2 ps on its shorter edge, 61.2 ps over the 80 ps of `pdly4_hold_end`.
- Code 11 at slow takes 852.1 ps on its longer edge, the falling one, 102.1 ps over the 750 ps of `pdly4_setup_end`. The row is missed and stands in `signoff/pending`.
- With the interface's 100 ps edges the two ends move to 162.3 ps and 868.1 ps.

The wiring of the taps and of y sets the setup end. `doc/pdly4.md` gives the trials behind that.

## Steps and ratio

| corner | edge | S0 step | S1 step | S1 / S0 | offset 10 | offset 11 |
|---|---|---|---|---|---|---|
| typ_1p20V_25C | rise | 84.8 ps | 171.6 ps | 2.023 | 2.0 ps | 2.2 ps |
| typ_1p20V_25C | fall | 86.6 ps | 175.2 ps | 2.024 | 2.1 ps | 7.6 ps |
| slow_1p08V_125C | rise | 141.5 ps | 286.3 ps | 2.024 | 3.4 ps | 4.6 ps |
| slow_1p08V_125C | fall | 143.0 ps | 289.4 ps | 2.024 | 3.4 ps | 13.0 ps |
| fast_1p32V_m40C | rise | 53.8 ps | 108.9 ps | 2.023 | 1.2 ps | 1.3 ps |
| fast_1p32V_m40C | fall | 54.5 ps | 110.2 ps | 2.023 | 1.3 ps | 4.6 ps |

The ratio lies between 2.023 and 2.024, inside the 1.8 to 2.2 of `pdly4_step_ratio`, and the smallest S0 step, 53.8 ps at fast, is more than twice the 20 ps of `pdly4_step`. The four taps' wires are equal to the nanometre, and the ratio is the same at every corner and on both edges to within 0.001.

Every offset is positive, so each later tap comes a little late. Code 11's falling edge carries the largest, 7.6 ps at typ and 13.0 ps at slow, against 16.5 and 27.9 ps in the doubled cell of commit 261bfea.

- The review held before the redraw traced part of code 11's late offset to each tap's coupling to y (`doc/design_review.rst`). At every other code the taps after the selected one switch with y and help it along, and code 11 has no later tap. In its runs on an estimate of the cell, removing that coupling made code 11 3.5 to 11.0 ps earlier, about equally on both edges.
- The drawing agrees. In the first single-device drawing, commit 8222449, y's jumper stood one Metal2 track from each tap's, each tap coupled 0.54 to 0.59 fF to y, and the offset reached 30.1 ps at slow. The device layer now keeps a free track beside a jumper that climbs to the top tracks, and each tap couples 0.26 to 0.30 fF. Those figures come from the trim bench run by hand on each extraction, not from a committed deck.
- Why the falling edge comes later than the rising one is not shown. `miss:pdly4_tap_offsets` in `signoff/pending` holds the case.

## 100 ps edges

With the interface's edges straight into A, and no driver in front, the steps hardly move.

| corner | edge | S0 step | S1 step | S1 / S0 | offset 11 |
|---|---|---|---|---|---|
| typ_1p20V_25C | rise | 85.1 ps | 172.0 ps | 2.020 | 1.7 ps |
| typ_1p20V_25C | fall | 86.7 ps | 175.4 ps | 2.023 | 7.4 ps |
| slow_1p08V_125C | rise | 141.4 ps | 286.4 ps | 2.025 | 4.8 ps |
| slow_1p08V_125C | fall | 142.9 ps | 289.4 ps | 2.025 | 13.2 ps |
| fast_1p32V_m40C | rise | 54.0 ps | 109.0 ps | 2.020 | 1.0 ps |
| fast_1p32V_m40C | fall | 54.4 ps | 110.1 ps | 2.024 | 4.7 ps |

Every delay is 12.4 to 22.3 ps longer than with the FO4-shaped edge, and no step moves by more than 0.4 ps.

## Against the kit

Delays in ps and energies in fJ, rising and falling A. The peak is the larger of the two edges.

| corner | design | delay at 00 | delay at 11 | energy at 00 | energy at 11 | peak at 00 | peak at 11 |
|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | pdly4 | 224.8 / 244.5 | 481.6 / 511.9 | 31.63 / 34.31 | 30.98 / 35.16 | 110.1 µA | 76.0 µA |
| typ_1p20V_25C | kit | 149.7 / 172.6 | 538.2 / 622.4 | 66.35 / 66.66 | 60.56 / 73.59 | 214.2 µA | 165.9 µA |
| slow_1p08V_125C | pdly4 | 388.2 / 410.1 | 817.2 / 852.1 | 25.62 / 27.73 | 25.12 / 28.42 | 59.0 µA | 42.9 µA |
| slow_1p08V_125C | kit | 250.2 / 279.0 | 889.0 / 1012.9 | 53.71 / 53.70 | 49.12 / 59.16 | 117.0 µA | 89.9 µA |
| fast_1p32V_m40C | pdly4 | 141.2 / 147.9 | 303.9 / 316.0 | 38.60 / 41.95 | 37.83 / 42.94 | 192.0 µA | 129.1 µA |
| fast_1p32V_m40C | kit | 97.9 / 107.3 | 348.2 / 394.7 | 81.11 / 81.89 | 73.88 / 90.56 | 360.6 µA | 282.6 µA |

- pdly4 takes 1.51 times the kit combination's area.
- It uses 48% to 53% less energy per edge than the kit combination at the same code and edge. In both designs the whole line swings at every code.
- Its peak current is 47% to 50% lower at code 00 and 52% to 54% lower at code 11.
- At code 00 pdly4 peaks 38% to 49% higher than at its own code 11, because its output stage switches while the line still runs. The quiet-supply row judges code 11 only.
- The kit's steps are about 130 and 150 ps at typ, rising and falling, the delay of one sg13g2_dlygate4sd1_1. Its code 11 at slow, 1012.9 ps, would break the setup end by more than pdly4 does.

## Quiet supply

| corner | delay | peak | lower chain | its peak | upper chain | its peak | peak_cut_pct |
|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | 497.3 ps | 75.6 µA | sd1 + sd3, 488.8 ps | 130.8 µA | sd2 + sd3, 543.8 ps | 124.1 µA | 39.1 |
| slow_1p08V_125C | 835.2 ps | 42.7 µA | sd1 + sd3, 789.2 ps | 72.9 µA | sd2 + sd3, 872.1 ps | 67.1 µA | 36.4 |
| fast_1p32V_m40C | 310.4 ps | 128.4 µA | sd2 + sd2, 241.9 ps | 221.2 µA | sd1 + sd3, 324.1 ps | 225.2 µA | 42.0 |

Here sdN stands for sg13g2_dlygate4sdN_1, and the delay is the mean of the two edges. pdly4 at code 11 draws 36% to 42% less peak current than the lower peak of its bracketing chains, and `pdly4_quiet_supply` asks for at least 30%. The doubled cell of commit 261bfea drew 18% to 20% more.

The plan asks the row to hold with the code-11 delay moved 5% either way, because sg13g2_dlygate4sd3_1 alone peaks about 30% lower than any two-cell chain, and where it brackets the delay the reference falls with it.

| corner | moved | delay | lower chain | upper chain | reference peak | peak_cut_pct |
|---|---|---|---|---|---|---|
| typ_1p20V_25C | −5% | 472.4 ps | sd2 + sd2, 366.6 ps | sd1 + sd3, 488.8 ps | 130.5 µA | 42.1 |
| typ_1p20V_25C | +5% | 522.1 ps | sd1 + sd3, 488.8 ps | sd2 + sd3, 543.8 ps | 124.1 µA | 39.1 |
| slow_1p08V_125C | −5% | 793.4 ps | sd1 + sd3, 789.2 ps | sd2 + sd3, 872.1 ps | 67.1 µA | 36.4 |
| slow_1p08V_125C | +5% | 877.0 ps | sd2 + sd3, 872.1 ps | sd3 + sd3, 1167.4 ps | 60.2 µA | 29.2 |
| fast_1p32V_m40C | −5% | 294.9 ps | sd2 + sd2, 241.9 ps | sd1 + sd3, 324.1 ps | 221.2 µA | 42.0 |
| fast_1p32V_m40C | +5% | 325.9 ps | sd1 + sd3, 324.1 ps | sd2 + sd3, 362.9 ps | 217.0 µA | 40.8 |

Five of the six moves hold. Moved longer at slow, the delay passes sd2 + sd3 by 4.9 ps, sd3 + sd3 becomes the upper chain with the lowest peak of the two-cell chains, and the cut falls to 29.2%. `miss:pdly4_quiet_supply_moved` in `signoff/pending` holds it. Code 11 sits far above the windows where sd3 alone brackets it, so that chain never sets the reference.

## Cross-checks

- **S0 step.** `tests/test_bench_crosschecks.py` runs the trim bench at typ, and a second deck that measures one unit stage, tap 1 to tap 2, in place on the same extracted netlist at code 00, where neither tap drives a selected leg. The step must equal the stage delay within 10%. The test passed in the CI run of commit c5b0bed.
- **Moved cuts.** `tests/test_benches.py` holds `benches.moved_cuts` to hand-worked chains, a delay just inside and just past each chain in both orders, and a missing or garbled input.
- **Energy and peak.** Both figures come from the same kind of measurement as in the hold-fix study, whose cross-checks hold the energy to ΔC·V² and the peak to a run at a tenth of the time step.
- **Select swap.** The fault `tests/faults/pdly4_select_swap.patch` trades S0 and S1 in the schematic and in the generator, and its build remakes the cell in signoff's copy. In that CI run `spec:pdly4_step_ratio` failed on it with ratios of 0.4940 to 0.4943, where 0.5 was expected from the exchange of codes 01 and 10.

## What we learned

- pdly4 trims as the plan asks at every corner after extraction. The ratio is 2.023 or 2.024 everywhere, and the steps are 53.8 to 143.0 ps.
- Single devices in the line cut the peak as the plan's review foresaw. The cell now draws 36% to 42% less than its bracketing chains. The row holds with the code-11 delay moved 5% either way except at slow moved longer, where sd3 + sd3 sets the reference.
- The floor plan did not shrink as far as that review assumed. Each tap's wire crosses its leg's decode, and y runs the cell's length, so code 11 at slow misses the setup end by 102.1 ps.
- Against the kit's mux and delay cells, pdly4 gives about two thirds of the step for 1.5 times the area, and uses about half the energy with about half the peak.

## Not covered

- The load is dly_hf2's input. pdly4 would drive dly_hf1 or dly_hf4 where margin picks them, and their inputs are alike but were not simulated here.
- Mismatch is not simulated. Each figure is one nominal run at each corner. Monte Carlo runs of the steps are a next-release row, `plan:release2:trim_monte_carlo`.
- rxcap8 with all eight slices toggling, and the shift of each trimmed delay, wait in `plan:bench:block_noise`.
