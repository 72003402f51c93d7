# Trim study

We measure how pdly4 trims at each corner after extraction, and compare it with the kit's nearest way to build the same function, sg13g2_mux4_1 behind three sg13g2_dlygate4sd1_1. The method follows the plan's section on studies, with findings 5, 16 and 18 of its design review.

## Designs under study

| design | taps | selection | supply | area |
|---|---|---|---|---|
| pdly4 | an input inverter and three equal stages of two inverters, each inverter two devices in parallel per side | one transmission gate per tap, each with its own static decode, and one output stage | VDDQ, n-well on VDD | 166.92 µm² |
| kit combination | A itself, then three sg13g2_dlygate4sd1_1 in series | sg13g2_mux4_1 | VDD | 81.65 µm² |

`doc/pdly4.md` describes pdly4's circuit and floor plan. A code is written S1 S0, so code 01 holds S0 high and takes one step, and code 10 takes two.

## Method

Three benches in `benches/` run on the netlists that `signoff extract` writes, ours and the kit's.

- **trim** runs pdly4 at each code. One set of copies sees the FO4-shaped edge through its own sg13g2_inv_1, as every bench of the hold-fix study does. A second set takes the interface's 100 ps edges (10 to 90%) straight into A. signoff runs it at every corner and judges it.
- **trim_compare** runs pdly4 and the kit combination at codes 00 and 11, each on its own ideal supply sensed by a 0 V source. pdly4's n-well has a sensed source of its own.
- **noise_pdly4** runs pdly4 at code 11 and nine chains of one or two kit delay cells, each fed through its own 10 Ω, as the hold-fix study's quiet-supply benches do. signoff judges it too.

Every design drives the input of dly_hf2, the hold-fix cell that closes hold, with 2.5 fF behind it for tgff6's D input. In noise_pdly4 every chain drives the same load.

| figure | definition |
|---|---|
| delay | 50% of A to 50% of X |
| S0 step | delay at code 01 less code 00 |
| S1 step | delay at code 10 less code 00 |
| offset | a code's delay less code 00's less its multiple of the S0 step, for codes 10 and 11. Code 01's is zero by definition. |
| energy | charge drawn over the edge's window times the supply, pdly4's n-well included, with the load's charge on the rising edge |
| peak | the largest supply current over the edge's window |

Every figure below comes from `build/study/study.md`, which `make study` wrote in the clean clone of commit 261bfea in which `.ci/run` passed, unless the text names another run. signoff's own runs of trim and noise_pdly4 in that CI run gave the same figures to the digits shown.

## Delay at each code

FO4-shaped edge, delays in ps, rising and falling A.

| corner | 00 | 01 | 10 | 11 |
|---|---|---|---|---|
| typ_1p20V_25C | 190.4 / 201.0 | 258.8 / 270.5 | 329.0 / 342.8 | 399.9 / 426.1 |
| slow_1p08V_125C | 326.2 / 336.9 | 440.1 / 451.4 | 557.6 / 571.1 | 676.6 / 708.2 |
| fast_1p32V_m40C | 119.3 / 122.4 | 162.8 / 166.2 | 207.4 / 211.5 | 252.6 / 263.9 |

The delay rises with every code on both edges at every corner, so `monotonic` is 1.

The trim window holds at both ends. Code 00 at fast takes 119.3 ps on its shorter edge, 39.3 ps over the 80 ps of `pdly4_hold_end`. Code 11 at slow takes 708.2 ps on its longer edge, 41.8 ps under the 750 ps of `pdly4_setup_end`. With the interface's 100 ps edges the ends move to 137.7 ps and 721.3 ps.

The setup end is the tighter of the two once the load grows. pdly4's Liberty at its nominal point, a linear ramp of 0.1 ns from 20 to 80% into 2.5 fF, gives 755.7 ps for code 11's falling edge at slow, against the 1.33 fF of dly_hf2's input at slow in the bench. So the wire from pdly4 to its hold-fix cell eats into the 41.8 ps. The margin bench will judge the whole path, and it waits in pending row `plan:bench:margin`.

## Steps and ratio

| corner | edge | S0 step | S1 step | S1 / S0 | offset 10 | offset 11 |
|---|---|---|---|---|---|---|
| typ_1p20V_25C | rise | 68.4 ps | 138.6 ps | 2.026 | 1.8 ps | 4.3 ps |
| typ_1p20V_25C | fall | 69.5 ps | 141.8 ps | 2.039 | 2.7 ps | 16.5 ps |
| slow_1p08V_125C | rise | 113.9 ps | 231.4 ps | 2.033 | 3.7 ps | 8.8 ps |
| slow_1p08V_125C | fall | 114.5 ps | 234.2 ps | 2.045 | 5.2 ps | 27.9 ps |
| fast_1p32V_m40C | rise | 43.5 ps | 88.1 ps | 2.025 | 1.1 ps | 2.8 ps |
| fast_1p32V_m40C | fall | 43.8 ps | 89.1 ps | 2.034 | 1.5 ps | 10.1 ps |

The ratio lies between 2.025 and 2.045, inside the 1.8 to 2.2 of `pdly4_step_ratio`, and the smallest S0 step, 43.5 ps at fast, is twice the 20 ps of `pdly4_step`. Every offset is positive, so each tap comes a little late, and the late part grows with the code.

Code 11 on the falling edge carries the largest offsets, 16.5 ps at typ and 27.9 ps at slow. We split that delay once at typ, with a deck that is not committed, by probing the taps of the extracted cell at codes 00 and 11.

- Stage 3, tap 2 to tap 3, took 79.9 ps, against 72.0 and 72.6 ps for stages 1 and 2.
- Tap 3 through its leg and the output stage to X took 164.1 ps, against 152.9 ps from tap 0 at code 00.
- Tap 0 itself came 10.6 ps earlier at code 11 than at code 00, since it then drives no selected leg.

So tap 3's own edge and its path to X are slower than tap 0's, and only on rising taps. The dummy load's output swings against tap 3 and lies beside it, which would slow tap 3 in this way, but we have not shown that it is the cause.

## 100 ps edges

With the interface's edges straight into A, and no driver in front, the steps hardly move.

| corner | edge | S0 step | S1 step | S1 / S0 | offset 11 |
|---|---|---|---|---|---|
| typ_1p20V_25C | rise | 69.3 ps | 139.5 ps | 2.013 | 2.5 ps |
| typ_1p20V_25C | fall | 70.4 ps | 142.6 ps | 2.025 | 14.7 ps |
| slow_1p08V_125C | rise | 114.0 ps | 231.6 ps | 2.032 | 8.7 ps |
| slow_1p08V_125C | fall | 114.8 ps | 234.5 ps | 2.043 | 27.3 ps |
| fast_1p32V_m40C | rise | 44.2 ps | 88.7 ps | 2.008 | 1.4 ps |
| fast_1p32V_m40C | fall | 44.3 ps | 89.5 ps | 2.020 | 9.0 ps |

Every delay is 7.6 to 20.3 ps longer than with the FO4-shaped edge, but no step moves by more than 0.9 ps.

## Against the kit

Delays in ps and energies in fJ, rising and falling A. The peak is the larger of the two edges.

| corner | design | delay at 00 | delay at 11 | energy at 00 | energy at 11 | peak at 00 | peak at 11 |
|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | pdly4 | 190.4 / 201.0 | 399.9 / 426.1 | 46.36 / 52.11 | 45.82 / 53.41 | 194.8 µA | 155.0 µA |
| typ_1p20V_25C | kit | 149.7 / 172.6 | 538.2 / 622.4 | 66.35 / 66.66 | 60.56 / 73.59 | 214.2 µA | 165.9 µA |
| slow_1p08V_125C | pdly4 | 326.2 / 336.9 | 676.6 / 708.2 | 37.38 / 41.91 | 36.99 / 42.95 | 106.9 µA | 84.9 µA |
| slow_1p08V_125C | kit | 250.2 / 279.0 | 889.0 / 1012.9 | 53.71 / 53.70 | 49.12 / 59.16 | 117.0 µA | 89.9 µA |
| fast_1p32V_m40C | pdly4 | 119.3 / 122.4 | 252.6 / 263.9 | 56.84 / 64.05 | 56.22 / 65.58 | 336.8 µA | 264.5 µA |
| fast_1p32V_m40C | kit | 97.9 / 107.3 | 348.2 / 394.7 | 81.11 / 81.89 | 73.88 / 90.56 | 360.6 µA | 282.6 µA |

- pdly4 takes 2.04 times the kit combination's area.
- It uses 22% to 30% less energy per edge than the kit combination at the same code and edge. In both designs the whole line swings at every code.
- Its peak current is 6% to 9% lower at each code and corner.
- The kit's steps are about 130 and 150 ps at typ, rising and falling, the delay of one sg13g2_dlygate4sd1_1, and too coarse for the plan's step of about 60 ps. Its code 11 at slow, 1012.9 ps, would also break the setup end.

## Quiet supply

| corner | delay | peak | lower chain | its peak | upper chain | its peak | peak_cut_pct |
|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | 413.8 ps | 154.1 µA | sd2 + sd2, 366.6 ps | 130.5 µA | sd1 + sd3, 488.8 ps | 130.8 µA | −18.0 |
| slow_1p08V_125C | 693.2 ps | 84.5 µA | sd2 + sd2, 585.5 ps | 70.7 µA | sd1 + sd3, 789.2 ps | 72.9 µA | −19.5 |
| fast_1p32V_m40C | 258.9 ps | 262.2 µA | sd2 + sd2, 241.9 ps | 221.2 µA | sd1 + sd3, 324.1 ps | 225.2 µA | −18.5 |

Here sdN stands for sg13g2_dlygate4sdN_1. pdly4 at code 11 draws 18% to 20% more peak current than the lower of its bracketing chains, where `pdly4_quiet_supply` asks for at least 30% less. The row is missed and stands in `signoff/pending` with these figures.

The peak is set by the line, not by the output stage. At typ it comes 146 ps after A on the rising edge and 162 ps after it on the falling edge, while X crosses 50% about 400 ps after A. By the tap delays above, tap 1 has then switched and stage 2 is switching, so the peak belongs to the line's doubled inverters, each charging about 3.6 fF of tap.

We tried the obvious cure once, on the extracted netlist with one device of each parallel pair removed and the wiring left as drawn, outside the committed benches.

| corner | code 11, longer edge | peak_cut_pct |
|---|---|---|
| typ_1p20V_25C | 602.7 ps | 29.4 |
| slow_1p08V_125C | 1002.9 ps | 26.7 |

The cut still falls short of 30%, and code 11 at slow passes the 750 ps setup end by 253 ps. The tap wiring sets both the peak and the step, so with this line the quiet-supply row and the setup end cannot both hold. The change we would try next is a shorter tap wire, from narrower tiles, which lowers both.

## Cross-checks

- **S0 step.** `tests/test_bench_crosschecks.py` runs the trim bench at typ, and a second deck that measures one unit stage, tap 1 to tap 2, in place on the same extracted netlist at code 00, where neither tap drives a selected leg. The step must equal the stage delay within 10%. The test passed in the CI run of commit 261bfea, and in our own run of it on that tree the step was 68.4 ps against 70.8 ps rising and 69.5 ps against 72.1 ps falling. Tap 0 won't serve, because at code 00 it drives y, and its slower edge stretches stage 1 to 81.3 ps.
- **Energy and peak.** Both figures come from the same kind of measurement as in the hold-fix study, whose cross-checks hold the energy to ΔC·V² and the peak to a run at a tenth of the time step.
- **Select swap.** The fault `tests/faults/pdly4_select_swap.patch` trades S0 and S1 in the schematic and in the generator, and its build remakes the cell in signoff's copy. In that CI run `spec:pdly4_step_ratio` failed on it with ratios of 0.489 to 0.494, where 0.5 was expected from the exchange of codes 01 and 10.

## What we learned

- pdly4 trims as the plan asks at every corner after extraction. The ratio stays within 2.5% of 2, the steps are 43.5 to 114.5 ps, and both ends of the trim window have about 40 ps to spare.
- The mux adds a late offset that grows with the code, up to 27.9 ps at slow on code 11's falling edge. It is why the ratio sits above 2 and not below.
- Against the kit's mux and delay cells, pdly4 gives half the step for twice the area, and uses about a quarter less energy with a slightly lower peak.
- The quiet-supply row fails by a wide margin, and halving the line's devices does not rescue it. It needs a smaller tap capacitance, which is a layout change.

## Not covered

- The load is dly_hf2's input. pdly4 would drive dly_hf1 or dly_hf4 where margin picks them, and their inputs are alike but were not simulated here.
- Mismatch is not simulated. Each figure is one nominal run at each corner. Monte Carlo runs of the steps are a next-release row, `plan:release2:trim_monte_carlo`.
- rxcap8 with all eight slices toggling, and the shift of each trimmed delay, wait in `plan:bench:block_noise`.
