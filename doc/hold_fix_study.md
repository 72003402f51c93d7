# Hold-fix study

We compare our hold-fix delays dly_hf1 and dly_hf2 with the kit's delay cells sg13g2_dlygate4sd1_1 and sg13g2_dlygate4sd2_1, and measure how much less current our cells draw from their quiet supply. The method follows the plan's section on studies, with findings 6 and 7 of its design review.

## Cells under study

| cell | stages | supply | area |
|---|---|---|---|
| dly_hf1 | minimum inverter, then one inverter of 0.55 µm gates | VDDQ, n-well on VDD | 14.52 µm² |
| dly_hf2 | minimum inverter, then one inverter of two 0.50 µm gates in series per side | VDDQ, n-well on VDD | 16.93 µm² |
| sg13g2_dlygate4sd1_1 | four inverters of 0.13 µm gates, the last with a 1.12 µm PMOS | VDD | 14.52 µm² |
| sg13g2_dlygate4sd2_1 | as sd1, with 0.25 µm PMOS and 0.18 µm NMOS gates in the two inner stages | VDD | 14.52 µm² |

Our cells spend their delay in one slow output stage, so only two nodes swing. The kit's cells spend it in two inner stages and end with a strong inverter, which gives a sharp output edge and a large supply peak.

## Method

All benches are plain ngspice decks in `benches/`, run on the extracted netlists that `signoff extract` writes for our cells and for the kit's. The README's section Benches and studies gives their circuits and definitions.

- **Input edge.** At each corner the FO4 bench measures the output edge of a sg13g2_inv_1 driving four more. A ramp as long as that edge drives a separate sg13g2_inv_1 in front of each cell, so every cell sees the same FO4-shaped edge.
- **Load.** Each cell drives 2.5 fF, the plan's figure for a flop's D input in the slice. tgff6 is not built yet, so this capacitor stands in for its D input.
- **Supply.** In the comparison bench each cell's supply is ideal and sensed by a 0 V source. Our cells' n-well sits on its own sensed source at the same voltage, and its charge counts in the energy. A second copy of every cell runs with its quiet supply 10 mV low, and for the kit's cells that is their only supply.
- **Quiet supply.** Each cell and nine chains of one or two kit delay cells sit on their own feed of 10 Ω. The lower chain is the slowest chain no slower than the cell, and the upper chain the fastest one slower than it. The figure `peak_cut_pct` sets the cell's peak against the lower of the two chains' peaks.
- **Time step.** 2 ps at most in every transient.

Every figure below comes from `build/study/study.md`, which `make study` wrote in the clean clone of commit 0a625ce in which `.ci/run` passed.

## FO4

| corner | FO4 delay | edge, rising 10 to 90% | edge, falling 90 to 10% |
|---|---|---|---|
| typ_1p20V_25C | 66.2 ps | 103.3 ps | 87.8 ps |
| slow_1p08V_125C | 104.3 ps | 156.0 ps | 137.8 ps |
| fast_1p32V_m40C | 43.7 ps | 69.9 ps | 61.3 ps |

The edges are 25% to 28% longer at typ than the kit's Liberty predicts for sg13g2_inv_1 at four pin loads (see Cross-checks).

## Comparison with the kit's delay cells

Delays run from 50% to 50%, slews from 20% to 80%. Energy is the charge drawn from the cell's supplies over each edge, times the supply voltage, and includes the load's C·V² on the rising edge. Leakage is the mean of the input-high and input-low states. The last column is the growth of the mean delay when the quiet supply drops by 10 mV.

### typ_1p20V_25C

| cell | delay rise | delay fall | slew rise | slew fall | energy rise | energy fall | leakage | delay per µm² | per 10 mV |
|---|---|---|---|---|---|---|---|---|---|
| dly_hf1 | 173.0 ps | 167.2 ps | 104.4 ps | 58.7 ps | 9.35 fJ | 6.53 fJ | 129.4 pW | 11.72 ps | 2.11 ps |
| dly_hf2 | 342.3 ps | 332.1 ps | 186.2 ps | 114.7 ps | 15.44 fJ | 10.26 fJ | 173.5 pW | 19.91 ps | 4.30 ps |
| sg13g2_dlygate4sd1_1 | 123.9 ps | 142.9 ps | 23.2 ps | 18.8 ps | 14.82 fJ | 13.97 fJ | 163.4 pW | 9.19 ps | 1.97 ps |
| sg13g2_dlygate4sd2_1 | 176.4 ps | 198.6 ps | 24.7 ps | 25.0 ps | 17.19 fJ | 16.33 fJ | 165.2 pW | 12.92 ps | 2.53 ps |

### slow_1p08V_125C

| cell | delay rise | delay fall | slew rise | slew fall | energy rise | energy fall | leakage | delay per µm² | per 10 mV |
|---|---|---|---|---|---|---|---|---|---|
| dly_hf1 | 273.6 ps | 274.3 ps | 161.1 ps | 104.7 ps | 7.42 fJ | 5.08 fJ | 530.3 pW | 18.87 ps | 4.14 ps |
| dly_hf2 | 529.7 ps | 555.3 ps | 280.1 ps | 207.0 ps | 12.06 fJ | 7.88 fJ | 292.0 pW | 32.03 ps | 8.30 ps |
| sg13g2_dlygate4sd1_1 | 203.3 ps | 232.5 ps | 36.8 ps | 30.6 ps | 12.02 fJ | 11.29 fJ | 902.4 pW | 15.01 ps | 3.95 ps |
| sg13g2_dlygate4sd2_1 | 281.9 ps | 316.7 ps | 39.4 ps | 39.8 ps | 13.78 fJ | 13.05 fJ | 945.4 pW | 20.62 ps | 4.93 ps |

### fast_1p32V_m40C

| cell | delay rise | delay fall | slew rise | slew fall | energy rise | energy fall | leakage | delay per µm² | per 10 mV |
|---|---|---|---|---|---|---|---|---|---|
| dly_hf1 | 117.8 ps | 108.8 ps | 73.1 ps | 38.1 ps | 11.64 fJ | 8.36 fJ | 319.7 pW | 7.80 ps | 1.10 ps |
| dly_hf2 | 236.8 ps | 215.6 ps | 134.3 ps | 75.2 ps | 19.57 fJ | 13.33 fJ | 575.7 pW | 13.36 ps | 2.28 ps |
| sg13g2_dlygate4sd1_1 | 80.1 ps | 91.2 ps | 15.4 ps | 12.7 ps | 17.99 fJ | 17.06 fJ | 264.6 pW | 5.90 ps | 1.00 ps |
| sg13g2_dlygate4sd2_1 | 117.4 ps | 130.1 ps | 16.4 ps | 17.2 ps | 21.18 fJ | 20.24 fJ | 358.3 pW | 8.53 ps | 1.32 ps |

## Quiet supply

Peak is the larger of the two edges' peak currents through the feed, and bump the larger drop of the fed node. Chain delays are the mean of both edges.

| cell | corner | delay | peak | bump | lower chain | its peak | upper chain | its peak | peak_cut_pct |
|---|---|---|---|---|---|---|---|---|---|
| dly_hf1 | typ | 170.2 ps | 38.5 µA | 0.385 mV | sd1, 133.6 ps | 158.5 µA | sd2, 187.7 ps | 153.2 µA | 74.8 |
| dly_hf1 | slow | 274.1 ps | 21.2 µA | 0.212 mV | sd1, 218.1 ps | 88.0 µA | sd2, 299.5 ps | 83.9 µA | 74.7 |
| dly_hf1 | fast | 113.4 ps | 65.1 µA | 0.651 mV | sd1, 85.8 ps | 265.8 µA | sd2, 123.9 ps | 258.9 µA | 74.9 |
| dly_hf2 | typ | 337.3 ps | 40.7 µA | 0.407 mV | sd1 + sd2, 317.2 ps | 153.1 µA | sd3, 366.7 ps | 114.3 µA | 64.4 |
| dly_hf2 | slow | 542.6 ps | 22.7 µA | 0.227 mV | sd1 + sd2, 511.5 ps | 83.9 µA | sd3, 589.5 ps | 60.1 µA | 62.2 |
| dly_hf2 | fast | 226.3 ps | 69.9 µA | 0.699 mV | sd1 + sd2, 206.8 ps | 258.5 µA | sd2 + sd2, 245.6 ps | 258.3 µA | 73.0 |

Here sdN stands for sg13g2_dlygate4sdN_1. The bump of each chain is its peak times 10 Ω, from 0.60 mV (sd3 at slow) to 2.66 mV (sd1 at fast).

The spec rows `dly_hf1_quiet_supply` and `dly_hf2_quiet_supply` need at least 30%. In the `signoff run` of the same CI run, on signoff's own header and netlists, `peak_cut_pct` was 74.83, 74.70 and 74.86 for dly_hf1 and 64.42, 62.23 and 72.95 for dly_hf2 at typ, slow and fast. Both rows pass at every corner.

## Cross-checks

`tests/test_bench_crosschecks.py` compares each kind of figure once with a hand calculation or a second simulation, at typ. Every case passed in the CI run of commit 0a625ce, except the FO4 edge against the Liberty, which is listed as a miss.

| figure | compared with | tolerance |
|---|---|---|
| peak current | a run of the quiet-supply bench at a tenth of the time step | 2% |
| bump | peak current times 10 Ω | 2% |
| energy per edge | ΔC·V² by hand, for a load raised from 2.5 to 12.5 fF. The rising edge must grow by it and the falling edge by under a tenth of it. | 10% |
| delay change per 10 mV | half the change in a run with the supply 20 mV low | 15% |
| delay and slew | the Liberty tables at the edge that the cell sees at pin A, ours for dly_hf1 and dly_hf2 and the kit's for sd1 and sd2 | 20% |
| leakage | each Liberty's cell_leakage_power | a factor of 1.5 |
| area | each Liberty's area | 0.001 µm² |
| FO4 delay | the kit's Liberty of sg13g2_inv_1 at four pin loads | 25% |
| FO4 edge | the same table, and the same stage into a linear capacitor of four pin loads | 25% |

The FO4 edge into four real inverters is 1.25 times the table rising and 1.28 times falling. Into a linear 11.47 fF it is 1.12 and 1.18 times the table, measured by running the test's code once on the tree of commit 0a625ce. Part of the gap therefore comes from the fanout gates, whose outputs swing against their inputs and couple charge back, and a single pin capacitance leaves that out. The rest is not explained yet. The miss stands in `signoff/pending` as `miss:fo4_ramp_against_liberty`. It does not move the other figures, because every bench takes its edge from the FO4 bench and not from the Liberty.

## What we learned

- Our cells cut the peak quiet-supply current per edge by 62% to 75% against the bracketing kit chains, well past the 30% the specification asks. The peak is set by the minimum input inverter and the long-L output stage, about 21 to 70 µA across the corners, against 60 to 266 µA for the kit's chains.
- The cut is steady for dly_hf1, near 75% at every corner. For dly_hf2 it moves between 62% and 73%, because the bracketing pair changes. sd3 alone is the upper chain at typ and slow, and its peak is the lowest of the kit's cells. At fast two sd2 in series are the fastest chain above the cell, ahead of sd3.
- Our cells use less energy per edge, 15.9 fJ for a rise and fall of dly_hf1 against 28.8 fJ for sd1 at typ, and 25.7 fJ for dly_hf2 against 33.5 fJ for sd2, although dly_hf2 gives 1.8 times sd2's delay.
- Per µm², dly_hf1 gives 28% more delay than sd1 and dly_hf2 54% more than sd2 at typ. dly_hf2 is 17% larger than sd2.
- The price is the output edge. Against the kit cell of nearest delay, dly_hf1 against sd1 and dly_hf2 against sd2, our slews are 3 to 8 times longer. That is fine into a flop's D input, and it is why the Liberty keeps their loads small.
- A 10 mV drop of the quiet supply slows our cells by 1.0% to 1.5% of their delay across the corners, against 1.1% to 1.8% for sd1 and sd2. In picoseconds dly_hf2 moves most, 8.3 ps at slow, since it is the longest delay.
- Leakage is of the same order. At slow ours leak less (530 and 292 pW against 902 and 945 pW), at fast more (320 and 576 pW against 265 and 358 pW). All four cells leak more at fast than at typ, which we have not looked into.
- At typ with this edge and load, dly_hf1 takes 170 ps against its 0.18 ns target and dly_hf2 337 ps against 0.35 ns.

## Not covered

- The load is a 2.5 fF capacitor until tgff6's extracted D input can replace it (pending row `plan:load:tgff6_d`).
- The bump is through 10 Ω alone, with no decoupling on VDDQ. rxcap8 with all eight bits toggling is a later study (pending rows `plan:bench:block_noise` and `plan:study:quiet_supply`).
- Mismatch is not simulated. Each figure is one nominal run at each corner.
- The chains hold one or two kit cells. A cell slower than two sg13g2_dlygate4sd3_1 makes the quiet-supply bench stop with an error, so dly_hf4 will need longer chains.
- The drivers sit on an ideal supply, so their own current is in none of the figures.
