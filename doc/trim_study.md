# Trim study

We measure how pdly4 trims at each corner after extraction, and compare it with the kit's nearest way to build the same function, sg13g2_mux4_1 behind three sg13g2_dlygate4sd1_1. The method follows the plan's section on studies, with findings 5, 16, 18 and 26 to 28 of its design review.

## Designs under study

| design | taps | selection | supply | area |
|---|---|---|---|---|
| pdly4 | an input inverter and three equal stages, each a NOR of the tap before it and the previous leg's select, then an inverter. The line stops after the selected tap. | one transmission gate per tap, each with its own static decode, and one output stage | VDDQ, n-well on VDD | 145.15 µm² |
| kit combination | A itself, then three sg13g2_dlygate4sd1_1 in series | sg13g2_mux4_1 | VDD | 81.65 µm² |

`doc/pdly4.md` describes pdly4's circuit, its sizes and its floor plan. A code is written S1 S0, so code 01 holds S0 high and takes one step, and code 10 takes two.

## Method

Three benches in `benches/` run on the netlists that `signoff extract` writes, ours and the kit's.

- **trim** runs pdly4 at each code. One set of copies sees the FO4-shaped edge through its own sg13g2_inv_1, as every bench of the hold-fix study does. A second set takes the interface's 100 ps edges (10 to 90%) straight into A. signoff runs it at every corner and judges it.
- **trim_compare** runs pdly4 and the kit combination at codes 00 and 11, each on its own ideal supply sensed by a 0 V source. pdly4's n-well has a sensed source of its own.
- **noise_pdly4** runs a copy of pdly4 at each of the four codes and nine chains of one or two kit delay cells, each fed through its own 10 Ω, as the hold-fix study's quiet-supply benches do. It prints each code's `peak_cut_pct` under the row's name, and signoff judges all four at every corner. The study also works the cut out again with pdly4's code-11 delay moved 5% either way, against the same chains' delays and peaks.

Every design drives the input of dly_hf2, the hold-fix cell that closes hold, with 2.5 fF behind it for tgff6's D input. In noise_pdly4 every chain drives the same load.

| figure | definition |
|---|---|
| delay | 50% of A to 50% of X |
| S0 step | delay at code 01 less code 00 |
| S1 step | delay at code 10 less code 00 |
| offset | a code's delay less code 00's less its multiple of the S0 step, for codes 10 and 11. Code 01's is zero by definition. |
| energy | charge drawn over the edge's window times the supply, pdly4's n-well included, with the load's charge on the rising edge |
| peak | the largest supply current over the edge's window |

Every figure below comes from `build/study/study.md`, which `make study` wrote in the clean clone of commit b1f4bcd in which `.ci/run` passed, unless the text names another run. signoff's own runs of trim and noise_pdly4 in that CI run gave the same figures to the digits shown.

## Delay at each code

FO4-shaped edge, delays in ps, rising and falling A.

| corner | 00 | 01 | 10 | 11 |
|---|---|---|---|---|
| typ_1p20V_25C | 293.2 / 306.6 | 412.9 / 417.9 | 532.2 / 530.4 | 646.6 / 648.3 |
| slow_1p08V_125C | 500.4 / 525.8 | 697.7 / 711.6 | 895.1 / 899.4 | 1084.7 / 1095.4 |
| fast_1p32V_m40C | 185.7 / 179.8 | 260.4 / 248.6 | 334.8 / 318.4 | 406.3 / 391.5 |

The delay rises with every code on both edges at every corner, so `monotonic` is 1.

The hold end holds and the setup end does not.

- Code 00 at fast takes 179.8 ps on its shorter edge, 99.8 ps over the 80 ps of `pdly4_hold_end`.
- Code 11 at slow takes 1095.4 ps on its longer edge, the falling one, 345.4 ps over the 750 ps of `pdly4_setup_end`. The row is missed and stands in `signoff/pending`.
- With the interface's 100 ps edges the two ends move to 203.1 ps and 1112.1 ps.

The quiet-supply row at every code caps the line's current, and at that current the wiring of the taps and of y sets the setup end. `doc/pdly4.md` gives the sizing and the trials behind that.

## Steps and ratio

| corner | edge | S0 step | S1 step | S1 / S0 | offset 10 | offset 11 |
|---|---|---|---|---|---|---|
| typ_1p20V_25C | rise | 119.7 ps | 239.0 ps | 1.997 | −0.4 ps | −5.7 ps |
| typ_1p20V_25C | fall | 111.3 ps | 223.8 ps | 2.011 | 1.2 ps | 7.8 ps |
| slow_1p08V_125C | rise | 197.3 ps | 394.7 ps | 2.001 | 0.1 ps | −7.6 ps |
| slow_1p08V_125C | fall | 185.8 ps | 373.5 ps | 2.011 | 2.0 ps | 12.2 ps |
| fast_1p32V_m40C | rise | 74.7 ps | 149.1 ps | 1.997 | −0.2 ps | −3.4 ps |
| fast_1p32V_m40C | fall | 68.9 ps | 138.6 ps | 2.013 | 0.9 ps | 5.1 ps |

The ratio lies between 1.997 and 2.013, inside the 1.8 to 2.2 of `pdly4_step_ratio`, and the smallest S0 step, 68.9 ps at fast, is more than three times the 20 ps of `pdly4_step`. The four taps' wires are equal to the nanometre.

Code 10 is off by at most 2.0 ps. Code 11 comes late on the falling edge and early on the rising one, by 12.2 and 7.6 ps at slow. At code 11 the selected tap is tap 3, whose next stage is the dummy load, stopped as the stage after every selected tap is. Each tap couples 0.24 to 0.28 fF to y. Which stage makes the two edges part is not shown, and `miss:pdly4_tap_offsets` in `signoff/pending` holds the case.

## 100 ps edges

With the interface's edges straight into A, and no driver in front, the steps hardly move.

| corner | edge | S0 step | S1 step | S1 / S0 | offset 11 |
|---|---|---|---|---|---|
| typ_1p20V_25C | rise | 120.2 ps | 239.5 ps | 1.993 | −6.7 ps |
| typ_1p20V_25C | fall | 111.0 ps | 223.5 ps | 2.014 | 8.5 ps |
| slow_1p08V_125C | rise | 197.4 ps | 394.8 ps | 2.000 | −7.7 ps |
| slow_1p08V_125C | fall | 185.4 ps | 373.2 ps | 2.013 | 13.2 ps |
| fast_1p32V_m40C | rise | 74.8 ps | 149.2 ps | 1.995 | −3.8 ps |
| fast_1p32V_m40C | fall | 68.8 ps | 138.5 ps | 2.012 | 5.1 ps |

Every delay is 13.2 to 23.4 ps longer than with the FO4-shaped edge, and no step moves by more than 0.5 ps.

## Against the kit

Delays in ps and energies in fJ, rising and falling A. The peak is the larger of the two edges.

| corner | design | delay at 00 | delay at 11 | energy at 00 | energy at 11 | peak at 00 | peak at 11 |
|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | pdly4 | 293.2 / 306.6 | 646.6 / 648.3 | 13.64 / 15.78 | 30.24 / 34.45 | 55.8 µA | 57.6 µA |
| typ_1p20V_25C | kit | 149.7 / 172.6 | 538.2 / 622.4 | 66.35 / 66.66 | 60.56 / 73.59 | 214.2 µA | 165.9 µA |
| slow_1p08V_125C | pdly4 | 500.4 / 525.8 | 1084.7 / 1095.5 | 11.05 / 12.70 | 24.42 / 27.60 | 31.3 µA | 30.9 µA |
| slow_1p08V_125C | kit | 250.2 / 279.0 | 889.0 / 1012.9 | 53.71 / 53.70 | 49.12 / 59.16 | 117.0 µA | 89.9 µA |
| fast_1p32V_m40C | pdly4 | 185.7 / 179.8 | 406.3 / 391.5 | 16.65 / 19.46 | 36.92 / 42.21 | 95.5 µA | 100.2 µA |
| fast_1p32V_m40C | kit | 97.9 / 107.3 | 348.2 / 394.7 | 81.11 / 81.89 | 73.88 / 90.56 | 360.6 µA | 282.6 µA |

- pdly4 takes 1.78 times the kit combination's area.
- It uses 76.2% to 79.5% less energy per edge than the kit combination at code 00 and 50.0% to 53.4% less at code 11. pdly4's line stops after the selected tap, while the kit's whole line swings at every code.
- Its peak current is 73.2% to 73.9% lower at code 00 and 64.5% to 65.6% lower at code 11, and about the same at both codes.
- The kit's steps are about 130 and 150 ps at typ, rising and falling, the delay of one sg13g2_dlygate4sd1_1. Its code 11 at slow, 1012.9 ps, breaks the setup end as pdly4's does.

## Quiet supply

| corner | code | delay | peak | lower chain | its peak | upper chain | its peak | peak_cut_pct |
|---|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | 00 | 300.1 ps | 55.4 µA | sd1 + sd1, 258.1 ps | 136.6 µA | sd1 + sd2, 311.6 ps | 130.6 µA | 57.6 |
| typ_1p20V_25C | 01 | 415.7 ps | 58.8 µA | sd2 + sd2, 366.6 ps | 130.5 µA | sd1 + sd3, 488.8 ps | 130.8 µA | 55.0 |
| typ_1p20V_25C | 10 | 531.7 ps | 57.9 µA | sd1 + sd3, 488.8 ps | 130.8 µA | sd2 + sd3, 543.8 ps | 124.1 µA | 53.3 |
| typ_1p20V_25C | 11 | 648.0 ps | 57.3 µA | sd2 + sd3, 543.8 ps | 124.1 µA | sd3 + sd3, 725.7 ps | 114.1 µA | 49.7 |
| slow_1p08V_125C | 00 | 513.3 ps | 31.1 µA | sd1 + sd2, 502.5 ps | 71.5 µA | sd3, 576.9 ps | 48.5 µA | 35.8 |
| slow_1p08V_125C | 01 | 705.0 ps | 31.6 µA | sd2 + sd2, 585.5 ps | 70.7 µA | sd1 + sd3, 789.2 ps | 72.9 µA | 55.2 |
| slow_1p08V_125C | 10 | 897.7 ps | 31.2 µA | sd2 + sd3, 872.1 ps | 67.1 µA | sd3 + sd3, 1167.4 ps | 60.2 µA | 48.2 |
| slow_1p08V_125C | 11 | 1090.6 ps | 30.8 µA | sd2 + sd3, 872.1 ps | 67.1 µA | sd3 + sd3, 1167.4 ps | 60.2 µA | 48.8 |
| fast_1p32V_m40C | 00 | 182.9 ps | 94.5 µA | sd1 + sd1, 165.5 ps | 229.1 µA | sd1 + sd2, 203.2 ps | 221.5 µA | 57.3 |
| fast_1p32V_m40C | 01 | 254.8 ps | 102.6 µA | sd2 + sd2, 241.9 ps | 221.2 µA | sd1 + sd3, 324.1 ps | 225.2 µA | 53.6 |
| fast_1p32V_m40C | 10 | 327.0 ps | 100.9 µA | sd1 + sd3, 324.1 ps | 225.2 µA | sd2 + sd3, 362.9 ps | 217.0 µA | 53.5 |
| fast_1p32V_m40C | 11 | 399.3 ps | 99.7 µA | sd2 + sd3, 362.9 ps | 217.0 µA | sd3 + sd3, 486.7 ps | 199.3 µA | 50.0 |

Here sdN stands for sg13g2_dlygate4sdN_1, and the delay is the mean of the two edges. pdly4 draws 35.8% to 57.6% less peak current than the lower peak of its bracketing chains at every code and corner, and `pdly4_quiet_supply` asks for at least 30%. The least is code 00 at slow, whose delay lies where sg13g2_dlygate4sd3_1 alone is the upper chain. Every code peaks about the same at each corner, 55.4 to 58.8 µA at typ, because only one stage draws from VDDQ at a time.

The plan asks the row to hold with the code-11 delay moved 5% either way, because sg13g2_dlygate4sd3_1 alone peaks about 30% lower than any two-cell chain, and where it brackets the delay the reference falls with it.

| corner | moved | delay | lower chain | upper chain | reference peak | peak_cut_pct |
|---|---|---|---|---|---|---|
| typ_1p20V_25C | −5% | 615.6 ps | sd2 + sd3, 543.8 ps | sd3 + sd3, 725.7 ps | 114.1 µA | 49.7 |
| typ_1p20V_25C | +5% | 680.4 ps | sd2 + sd3, 543.8 ps | sd3 + sd3, 725.7 ps | 114.1 µA | 49.7 |
| slow_1p08V_125C | −5% | 1036.1 ps | sd2 + sd3, 872.1 ps | sd3 + sd3, 1167.4 ps | 60.2 µA | 48.8 |
| slow_1p08V_125C | +5% | 1145.2 ps | sd2 + sd3, 872.1 ps | sd3 + sd3, 1167.4 ps | 60.2 µA | 48.8 |
| fast_1p32V_m40C | −5% | 379.4 ps | sd2 + sd3, 362.9 ps | sd3 + sd3, 486.7 ps | 199.3 µA | 50.0 |
| fast_1p32V_m40C | +5% | 419.3 ps | sd2 + sd3, 362.9 ps | sd3 + sd3, 486.7 ps | 199.3 µA | 50.0 |

All six moves hold. The study moves only code 11. The largest peak of any code is 0.63, 0.65 and 0.63 times sd3's peak at typ, slow and fast, so a code moved into a window where sd3 alone brackets it would still hold 34.7% or more.

## Cross-checks

- **S0 step.** `tests/test_bench_crosschecks.py` runs the trim bench at typ, and a second deck that measures one unit stage, tap 1 to tap 2, in place on the same extracted netlist at code 11, where the line runs through both and neither drives y. The step must equal the stage delay within 10%. The test passed in the CI run of commit b1f4bcd.
- **Moved cuts.** `tests/test_benches.py` holds `benches.moved_cuts` to hand-worked chains, a delay just inside and just past each chain in both orders, and a missing or garbled input.
- **Every code.** `tests/test_benches.py` gives noise_pdly4's figures four copies with unequal peaks in both orders and checks that each code's cut is printed under the row's name against its own chains. A foreach list that does not name the copies before the chains, or names one twice, fails before any run.
- **Energy and peak.** Both figures come from the same kind of measurement as in the hold-fix study, whose cross-checks hold the energy to ΔC·V² and the peak to a run at a tenth of the time step.
- **Select swap.** The fault `tests/faults/pdly4_select_swap.patch` trades S0 and S1 in the schematic and in the generator, and its build remakes the cell in signoff's copy. In that CI run `spec:pdly4_step_ratio` failed on it with ratios of 0.4969 to 0.5008, where 0.5 was expected from the exchange of codes 01 and 10.

## What we learned

- pdly4 trims as the plan asks at every corner after extraction. The ratio lies between 1.997 and 2.013, and the steps are 68.9 to 197.3 ps.
- Stopping the line after the selected tap makes every code peak as one stage does, 35.8% to 57.6% under the bracketing chains. It also cuts the energy at code 00 to less than half of code 11's.
- Where sg13g2_dlygate4sd3_1 alone brackets a code, the reference leaves room for one narrow stage only. Tap 0's driver sees A's sharp edge, so the tap drivers' PMOS are 0.32 µm, and the cell is slower for it.
- Code 11 at slow misses the setup end by 345.4 ps. At the capped current the wiring of the taps and y sets the delay, and copies with 40% less of that wiring still took 904.2 ps.
- Against the kit's mux and delay cells, pdly4 gives 0.74 to 0.92 times the kit's step at typ for 1.78 times the area, and uses between a fifth and a half of the energy with a quarter to a third of the peak.

## Not covered

- The load is dly_hf2's input. pdly4 would drive dly_hf1 or dly_hf4 where margin picks them, and their inputs are alike but were not simulated here.
- Mismatch is not simulated. Each figure is one nominal run at each corner. Monte Carlo runs of the steps are a next-release row, `plan:release2:trim_monte_carlo`.
- The study moves only code 11's delay by 5%. The other codes' moves were not worked out.
- rxcap8 with all eight slices toggling, and the shift of each trimmed delay, wait in `plan:bench:block_noise`.
