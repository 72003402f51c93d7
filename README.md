# INDELS

INDELS (IN-slice DELay Slices) is a library of pitch-matched cells for the IHP SG13G2 kit. The cells build the retiming front end of a radar receiver's ADC interface: hold-fix delays, a programmable delay, a capture flop and the slice cells, tiled into the 8-bit block rxcap8. The plan is kept beside this repository as the architecture note, with its design review. `doc/design_review.rst` tracks each review finding here.

## Cells

Every leaf cell is a row cell on `IndelsSite`, 0.48 µm by 5.04 µm, with VDD and VSS rails on Metal1, signal pins on Metal2 tracks and the quiet supply VDDQ on one reserved Metal3 track. The tool `indels` draws each layout from its schematic in `cells/`.
`tests/test_cell_boundary.py` holds every shape of every built cell inside the cell's prBoundary rectangle, apart from the wells, the implants, and the rails and tap strips that the frame draws the full width of the cell across its bottom and top edges.

| cell | function | supply | pins | sites | area |
|---|---|---|---|---|---|
| dly_hf1 | X = A, hold-fix delay | VDDQ, n-well on VDD | A, X | 6 | 14.515 µm² |
| dly_hf2 | X = A, hold-fix delay of about twice dly_hf1 | VDDQ, n-well on VDD | A, X | 7 | 16.934 µm² |
| pdly4 | X = A delayed by S0 + 2·S1 steps | VDDQ, n-well on VDD | A, S0, S1, X | 60 | 145.15 µm² |
| fill_s | filler, the row frame alone with its taps | none | none | 1 | 2.4192 µm² |

The plan sets each delay cell a target at typ. The table gives it beside the delay that the typical library states at the nominal point, an input slew of 0.1 ns into 2.5 fF (see Characterisation). For pdly4 that is the S0 step, code 01 less code 00. The library is the one that `make lib` wrote in the clean clone of commit b1f4bcd in which `.ci/run` passed, and it is byte for byte the committed `lib/indels_typ_1p20V_25C.lib`.

| cell | figure | plan's target at typ | library, rising | library, falling |
|---|---|---|---|---|
| dly_hf1 | delay | 180 ps | 203.8 ps | 201.2 ps |
| dly_hf2 | delay | 350 ps | 373.6 ps | 366.3 ps |
| pdly4 | S0 step | about 60 ps | 121.0 ps | 111.6 ps |

Every cell is slower than its target. dly_hf1 is 13% and 12% longer, dly_hf2 7% and 5%, and pdly4's step 102% and 86%. The targets size the family for the hold and setup window of the plan's interface timing, and that window is judged at fast and slow on the whole path, not at typ. `indels margin` will judge it on the real cells and is not built yet (`plan:command:margin` in `signoff/pending`).

The hold-fix cells are two inverting stages. A minimum inverter keeps the input small, and a long-L output stage (one 0.55 µm device per side in dly_hf1, two 0.50 µm devices in series per side in dly_hf2) sets the delay. The output stage is sized for tgff6's D input and no more, so the edge it gives is slow and its peak VDDQ current is small. The areas are the `area_um2` figures of `signoff run signoff/indels.toml` in the run that measured the CI stages below.

fill_s keeps the wells, implants and tap strips of its neighbours joined across a gap in a row. Its n-well reaches 0.24 µm past each side, as every cell's does, so a gap of two empty sites would leave 0.48 µm between two wells, under NW.b's 0.62 µm. The routed block therefore fills every gap with it.

pdly4 is a line of three equal stages whose four taps reach X through equal transmission gates, each selected by its own decode of S0 and S1. Each stage opens with a NOR of the tap before it and the previous leg's select, so the line stops after the selected tap and only one stage draws from VDDQ at a time. `doc/pdly4.md` describes its circuit, how it was sized, its floor plan and what its device layer can draw. Its Liberty has one arc from A to X for each trim code. The trim bench and the select-swap fault prove the trim at every corner after extraction, and `doc/trim_study.md` gives the figures. Its quiet-supply row passes at every code and corner. Its setup end is missed, because the row's current cap and the wiring of its taps and of y make the line slow. `signoff/pending` holds that row, the area of our own stretch row `pdly4_area`, and code 11's offsets, late on the falling edge and early on the rising one, each with its figures.

The other cells of the plan, the slice, rxcap8 and the block rxfront are not built yet, nor are the benches and studies of tgff6 and rxcap8. Each has a `plan:` row in `signoff/pending`.

## Tools

| tool | use |
|---|---|
| `signoff` | the project's sign-off. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`. |
| cmake, g++ 12 | the C++17 tool `indels` |
| Python 3.11 with pytest, klayout and gdstk | characterisation, Liberty and Verilog writers, tests and the writer check |
| ngspice 45 | `indels char`, the benches, and `signoff` |
| Icarus Verilog | the Verilog model test, and `signoff` |
| OpenROAD | the routed block `flow/soft`, with OpenRCX and OpenSTA inside it |
| Yosys | the test that reads every Verilog model with `read_verilog -specify`, and `signoff` |
| Magic, Netgen, KLayout, OpenSTA | used by `signoff` |
| git, and chattr from e2fsprogs | the fault-patch test, and the tool test whose output can't be moved into place |
| the IHP SG13G2 kit under `PDK_ROOT` | layer names (`sg13g2.lyp`), rules, models and the kit's cells for comparison |

## Use

On a fresh machine, run these from the repository root, in this order. `.ci/run` runs the first and the last of them.

| command | does |
|---|---|
| `scripts/setup.sh` | installs the Debian packages and the pinned Python packages of `requirements.txt`, and stops if signoff, a simulator, a layout tool or the kit is missing. It needs root. |
| `make` | builds the tool into `build/tool/indels`, every cell's GDS and LEF into `build/`, the Liberty and Verilog models (see Characterisation), the study tables (see Benches and studies) and the routed block (see Routed block) |
| `make test` | runs the C++ and Python tests, then `signoff run signoff/indels.toml` whole, then prints `signoff/pending` |

`make JOBS=N` sets how many compiler jobs, ngspice runs and router threads go at once, every core by default. Each step takes them in turn, so make needs no `-j`.

`make views` copies the rebuilt LEF into `lef/`, the Liberty into `lib/` and the Verilog models into `cells/`. signoff's rebuilt check compares these committed views with each new build.

The tool is not put on PATH. From the repository root it runs as follows.

```
mkdir -p build/try
build/tool/indels cell dly_hf2 -o build/try/dly_hf2.gds    # GDS and build/try/dly_hf2.lef
build/tool/indels site -o build/try/indels_site.lef        # the site definition
build/tool/indels template -o build/try/template.tcl       # the template's numbers for the flows
build/tool/indels --help                                   # the usage
```

The examples write into `build/try`, apart from the views that make keeps. A new `build/dly_hf2.gds` would be newer than its extraction, so the next `make` would extract dly_hf2 again and characterise it at all three corners.

| option | of | gives |
|---|---|---|
| `-o FILE` | cell, site, template, char | the output. It ends in `.gds` for a cell, whose LEF goes beside it, in `.lef` for the site, in `.tcl` for the template and in `.lib` for char. |
| `--schematic FILE` | cell | the schematic to draw, `cells/NAME.spice` by default |
| `--lyp FILE` | cell | the kit's layer properties, `$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp` by default |
| `--dump FILE` | cell | also writes the geometry core's text dump of the layout, which the writer check compares with the GDS |
| `--corner C` | char | typ, slow, fast or a full corner name of `signoff/indels.toml` |
| `--jobs N` | char | ngspice runs at once, a whole number from 1 to 1024, by default the cores this process may use |

Every command of `indels` and of `python3 -m indels_sim` treats the outputs named on its command line the same way. An output file may be missing, a regular file, or a link to a regular file. A link is written through, so it stays and its target takes the new text. When the GDS output of `indels cell` is a link, the LEF goes beside the link's target and takes the target's name with `.lef`, so that the two views stay together. Anything else, such as a folder, a pipe or a link that leads nowhere, is refused. The folder that holds an output file must exist, and no command makes it. The commands whose output is a folder, which are soft, verilog and study, make that folder when it is missing, but not the folders above it. Each command checks all of its outputs before it draws or simulates anything.

A run writes every output to a `.partial` file beside its target and moves them all into place only when all are written. A run that fails or is interrupted leaves every earlier output as it was. A coordinate off the 5 nm grid, an unknown layer name, a schematic the reader or the generator can't take, or an argument the command line doesn't know is an error that names the file, the line where there is one, and the cause. Wrong arguments exit with 2, an interrupted run with 130 and other errors with 1.

Both command lines take their arguments by the same rules. An option is spelt out in full and given once. A repeated option, such as `--corner typ --corner slow`, `-o a -o b` or `--jobs 2 --jobs 3`, is a wrong argument even when the two values are equal, so no value silently wins over another. An empty path given to an option, such as `-o ""`, is a wrong argument as well. `--jobs`, which char and study take, is a whole number from 1 to 1024, and `--jobs 0` is a wrong argument too.

The char command checks only its own arguments and then replaces itself with `python3 -m indels_sim char`, given the same arguments and `python/` first on PYTHONPATH. From then on the exit code and the messages are Python's.

Each ngspice run of char, bench and study has a run folder of its own, such as `build/char/dly_hf1/typ_1p20V_25C/point_0_0` or `build/benches/trim/typ_1p20V_25C/trim`. The run works in a fresh folder beside it, whose name ends in `.running`.

- A run that succeeds takes the run folder's place and removes the folder of an earlier failed run.
- A run that fails leaves its folder under the name ending in `.failed`, in place of an older one, and its error names the `run.log` there. The run folder keeps the last good run.
- A run that is interrupted, or stopped because another failed, removes its working folder and leaves the run folder as it was.

A link or a file found under one of these names is removed, never followed. Before its first run, a command makes the folders that hold the run folders, and one that is not a folder stops it.

## Characterisation

`make lib` characterises every cell of `signoff/indels.toml`, the hold-fix cells, pdly4 and fill_s, at every corner. It first runs `signoff extract signoff/indels.toml` on the cells, which writes `build/extracted/CELL.spice`. Then, for each corner and cell in turn, it runs

```
build/tool/indels char dly_hf1 --corner typ -o build/groups/typ_1p20V_25C/dly_hf1.lib
```

and merges each corner's cell groups into `build/lib/indels_CORNER.lib`. Last, it writes `build/verilog/CELL.v` from the typical library, with the specify delays taken from its tables.

`indels char` simulates only the netlist that `signoff extract` wrote, and refuses one that is older than the cell's GDS. It takes the process, voltage and temperature from the locked corner table and the kit's `cornerMOSlv.lib` section of that process. VDD and VDDQ both sit at the corner's voltage. Every ngspice run has its own folder under `build/char/CELL/CORNER`, one thread and seed 1, and as many runs go at once as `--jobs` gives.

Before the first simulation, char checks its output and reads the netlist and the LEF. A netlist or LEF that is not a regular file or not UTF-8 text is refused, and the error names the line of the first bad byte. The merge reads the cell groups the same way.

A failed run, a missing or unreadable measurement, or an output that has not settled within 1% of its rail stops the cell. The error names the cell, the corner and the arc or leakage state, and no group is written. When ngspice exits with an error, the message quotes the first line of the run's `run.log` that starts with `Error` or holds `error:`, with its line number. A failed run cancels the runs still queued and kills the running ones that come after it in order. Those before it may still finish, so the error names the first failed run in order, whatever the timing.

Ctrl-C cancels the queued runs and kills the running ones at once. char then writes nothing, prints one line and exits with 130.

| figure | how it is taken |
|---|---|
| delay | 50% of the input to 50% of the output |
| transition | 20% to 80% of the output. The input is a straight ramp whose 20% to 80% time is the table's input slew. |
| input capacitance | charge into A over the rising or the falling edge, over the swing, at the nominal point. For pdly4, the greatest over the four codes. |
| select capacitance | pdly4 only. Charge into S0 or S1 as it rises and falls at the nominal slew, with A and the other select held at each level and X held still, the greatest over those states |
| leakage | DC power of every source, the inputs' included, in each state of A and, for pdly4, of S0 and S1 |
| internal energy | charge from VDD and VDDQ over the edge, times the voltage, less the supplies' leakage, and less the load's C·V² when the output rises |

pdly4's arcs carry a `when` for each code, `!S0 & !S1` to `S0 & S1`, each with its own delay, transition and energy tables, and its leakage has a `when` for each of its eight states. Its Verilog model has one conditional specify path for each code, and one unconditional path with the greatest rise and the greatest fall delay of the four, which are code 11's. Icarus takes a condition at x or z as false and, where no path holds, passes the edge with no delay. With S0 or S1 at x or z only the unconditional path holds, so X follows A after code 11's delay. Where the code is known, Icarus takes the shorter of the code's path and the unconditional one, which is the code's own. An `ifnone` path would say the same, but Yosys refuses it.

Every transient of `indels char` runs with ngspice's trtol at 0.15 and steps of at most 200 ps. With the default trtol and steps of at most 10 ps, ngspice crossed a 26 ps edge in a few steps, and pdly4's fastest transition at fast came out 9% above signoff's own run of that arc. The hold-fix cells' transitions moved with the change too, dly_hf1's fastest fall transition at fast from 23.6 to 21.5 ps, where a run with 0.5 ps steps gives 21.2 ps.

The hold-fix cells drive only a flop's D input, so their tables stop at loads of a few fF. pdly4 drives a hold-fix cell's input and takes the same grid.

| index | values |
|---|---|
| input slew, ns | 0.01, 0.025, 0.05, 0.1, 0.2, 0.35, 0.6 |
| load, pF | 0.0005, 0.001, 0.0015, 0.0025, 0.004, 0.006, 0.008 |

Pin A states a max_transition of 0.6 ns and pin X a max_capacitance of 8 fF. The nominal point is an input slew of 0.1 ns into 2.5 fF, the plan's figure for a flop's D input. The kit's typical Liberty gives 1.55 fF for the D input of sg13g2_dfrbp_1, so the figure leaves room for the wire. The Verilog models keep time in units of 1 ps, and their specify delays are the table entries there rounded to whole picoseconds, which Yosys reads without a warning.

The delays below are the library's at the nominal point, taken from `build/lib/indels_CORNER.lib` as `make lib` wrote it in the clean clone of commit b1f4bcd in which `.ci/run` passed. That run's libraries are byte for byte equal to the committed ones in `lib/`. A pdly4 code is written S1 S0.

| cell | code | corner | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|---|
| dly_hf1 | none | typ_1p20V_25C | 203.8 ps | 201.2 ps | 104.9 ps | 59.1 ps |
| dly_hf1 | none | slow_1p08V_125C | 300.6 ps | 304.4 ps | 161.7 ps | 105.4 ps |
| dly_hf1 | none | fast_1p32V_m40C | 147.7 ps | 142.9 ps | 73.3 ps | 38.5 ps |
| dly_hf2 | none | typ_1p20V_25C | 373.6 ps | 366.3 ps | 186.1 ps | 115.3 ps |
| dly_hf2 | none | slow_1p08V_125C | 556.9 ps | 586.2 ps | 280.7 ps | 207.6 ps |
| dly_hf2 | none | fast_1p32V_m40C | 267.9 ps | 249.9 ps | 134.5 ps | 75.4 ps |
| pdly4 | 00 | typ_1p20V_25C | 351.8 ps | 359.2 ps | 102.0 ps | 79.7 ps |
| pdly4 | 00 | slow_1p08V_125C | 572.4 ps | 588.0 ps | 164.5 ps | 132.9 ps |
| pdly4 | 00 | fast_1p32V_m40C | 234.7 ps | 225.1 ps | 67.5 ps | 49.8 ps |
| pdly4 | 01 | typ_1p20V_25C | 472.7 ps | 470.8 ps | 101.9 ps | 79.9 ps |
| pdly4 | 01 | slow_1p08V_125C | 771.2 ps | 774.0 ps | 164.4 ps | 133.1 ps |
| pdly4 | 01 | fast_1p32V_m40C | 308.6 ps | 294.0 ps | 67.6 ps | 49.8 ps |
| pdly4 | 10 | typ_1p20V_25C | 592.3 ps | 583.5 ps | 101.9 ps | 79.8 ps |
| pdly4 | 10 | slow_1p08V_125C | 969.2 ps | 962.4 ps | 164.8 ps | 133.2 ps |
| pdly4 | 10 | fast_1p32V_m40C | 383.2 ps | 363.8 ps | 67.6 ps | 49.8 ps |
| pdly4 | 11 | typ_1p20V_25C | 706.8 ps | 701.8 ps | 101.6 ps | 79.6 ps |
| pdly4 | 11 | slow_1p08V_125C | 1159.2 ps | 1158.9 ps | 163.8 ps | 133.5 ps |
| pdly4 | 11 | fast_1p32V_m40C | 454.8 ps | 437.0 ps | 67.3 ps | 49.9 ps |

signoff's arcs check compares the sum of the rise and fall energies with ngspice, and its report names only the pin's capacitance, not rise_capacitance and fall_capacitance. `tests/test_single_edges.py` therefore simulates each edge alone at the nominal point and holds each edge's energy and input capacitance to it within 2%.

### Fillers

fill_s holds no device, so `indels char` writes its group without ngspice. `char.py` names the fillers in `FILLERS`, beside the delay cells of `CELLS`, and refuses a cell that is in neither. For a filler it still reads `build/extracted/fill_s.spice`, and refuses a netlist that is older than the GDS. It also refuses, naming the line, a netlist that holds anything other than capacitors or whose ports are not VDD and VSS. The group then states the LEF's area, a leakage of zero and the kit's filler marks `dont_touch`, `dont_use` and `is_filler_cell`, with no pin and no template. The Verilog model of fill_s is an empty module.

signoff's arcs and logic checks find nothing to simulate in fill_s, so the zero leakage rests on the extraction showing no device.

### Liberty reader

Our own Liberty reader in `python/indels_sim/liberty.py` reads a whole library, ours or the kit's. The Verilog models, the merge's syntax check and the tests that hold the benches to the tables all use it. It reads the kit's libraries of our three corners, `sg13g2_stdcell_typ_1p20V_25C`, `sg13g2_stdcell_slow_1p08V_125C` and `sg13g2_stdcell_fast_1p32V_m40C`, in under a second each.

The reader takes every group and attribute of the Liberty syntax. A quoted string may go on over lines that end in a backslash, as the kit's statetables do, and a cell may hold a test_cell group that repeats its pins and flop for scan insertion. The reader knows where the usual groups belong, so a missing brace is reported at the group that it leaves open. It also checks that each table's rows and entries match its index. Any fault is an error that names the file, the line and the cause, for example a string that is neither closed nor continued with a backslash at the end of its line.

## Benches and studies

The benches in `benches/` are plain ngspice decks. Each compares our delay cells with the kit's on the extracted netlists of both, which `signoff extract` writes for the kit's cells too.

| bench | deck | measures |
|---|---|---|
| fo4 | `fo4.sp` | sg13g2_inv_1 driving four sg13g2_inv_1, behind two shaping stages of fanout four. It gives the FO4 delay and the stage's output edge, 10 to 90%. |
| hold_fix | `hold_fix.sp` | dly_hf1 and dly_hf2 beside sg13g2_dlygate4sd1_1 and sg13g2_dlygate4sd2_1. Delay and slew of each edge, energy per edge, leakage, delay per µm² and the delay change per 10 mV of quiet supply. |
| noise_dly_hf1, noise_dly_hf2, noise_pdly4 | `noise_CELL.sp` with `kit_chains.sp`, and `hold_fix_load.sp` for pdly4 | the cell and nine chains of one or two kit delay cells, each fed through its own 10 Ω and driving the cell's load. Peak supply current and supply bump of each edge, and `peak_cut_pct`. pdly4 runs as four copies, one at each code, and each code's `peak_cut_pct` is printed and judged. |
| trim | `trim.sp` with `hold_fix_load.sp` | pdly4 at each of its four codes, once behind the driver and once with 100 ps edges (10 to 90%) straight into A. Delay at each code, both steps, their ratio, the per-tap offsets and the trim window's two ends. |
| trim_compare | `trim_compare.sp` with `hold_fix_load.sp` | pdly4 beside sg13g2_mux4_1 with three sg13g2_dlygate4sd1_1, at codes 00 and 11, each on its own sensed supply. Delay, energy and peak supply current of each edge. |

Every bench drives each cell through its own sg13g2_inv_1, whose input is a ramp as long as the FO4 edge at that corner, so each cell sees the same FO4-shaped edge. The runner therefore runs the FO4 deck first and passes its edge to the others. Each hold-fix cell drives 2.5 fF, the load of a flop's D input in the slice. tgff6 is not built yet, so that figure stands in for its D input, and `signoff/pending` holds the row `plan:load:tgff6_d`. pdly4 drives the input of dly_hf2, the hold-fix cell that closes hold, with 2.5 fF behind it, and in the quiet-supply bench every chain drives the same load as the cell. Every transient takes steps of 2 ps at most.

signoff judges the quiet-supply benches and the trim bench. `signoff/indels.toml` runs `python3 -m indels_sim bench BENCH` as a command at every corner, on signoff's header and netlists. The spec rows `dly_hf1_quiet_supply`, `dly_hf2_quiet_supply` and `pdly4_quiet_supply` hold `peak_cut_pct` to at least 30%, for pdly4 at every code. noise_pdly4 prints each code's figures under names such as `code_01_peak_ua`, and each code's cut under `peak_cut_pct` too.

- **Delay.** The mean of the rising and the falling delay, 50% to 50%.
- **Peak.** The larger of the two edges' peak currents through the feed, taken from a 0 V source in series. The bench prints each edge's peak too, for the cell and both chains.
- **Bump.** The larger of the two edges' drops of the feed node below vdd.
- **Reference.** The lower chain is the slowest chain whose delay is no more than the cell's, and the upper chain the fastest one whose delay is more. Of two chains with equal delay, the one with fewer cells counts. The reference peak is the lower of the two chains' peaks.
- **Figure.** `peak_cut_pct` = 100·(1 − cell peak / reference peak).

A run stops with an error when no chain is as fast as the cell or none is slower, when any delay takes more than three quarters of the time to the next edge, and on any ngspice error or missing measurement.

The trim bench prints each edge's figures under its own name, such as `rise_s0_step_ps`, and prints `s0_step_ps`, `s1_step_ps` and `s1_over_s0` once for each edge, so that the rows judge both.

| figure | meaning | row |
|---|---|---|
| `s0_step_ps` | delay at code 01 less code 00 | `pdly4_step`, at least 20 ps |
| `s1_step_ps` | delay at code 10 less code 00 | none |
| `s1_over_s0` | the S1 step over the S0 step | `pdly4_step_ratio`, 1.8 to 2.2 |
| `monotonic` | 1 when the delay rises with every code on both edges, else 0 | `pdly4_monotonic` |
| `delay_min_ps` | the shorter edge at code 00 | `pdly4_hold_end`, at least 80 ps |
| `delay_max_ps` | the longer edge at code 11 | `pdly4_setup_end`, at most 750 ps |
| `EDGE_offset_CODE_ps` | the code's delay less code 00's less its multiple of the S0 step, for codes 10 and 11 | none |

The figures under `edge100_` are the same for the 100 ps edges and judge nothing. An S0 step under 0.1 ps leaves the ratio undefined and stops the bench, as does a missing code or measurement.

`pdly4_hold_end` and `pdly4_setup_end` are rows of our own. They bound pdly4 from both sides of the trim window (finding 16 of the plan's design review) and hold at every corner, and fast and slow are where they bite.

`make study` runs the FO4, hold-fix comparison, trim, trim comparison and quiet-supply benches at every corner, on our own header and the netlists in `build/extracted`, and writes their tables to `build/study/study.md`. For pdly4 it also works out `peak_cut_pct` again with the code-11 delay moved 5% either way, against the same chains' delays and peaks, because the reference falls by about 30% where sg13g2_dlygate4sd3_1 alone brackets the delay. `doc/hold_fix_study.md` and `doc/trim_study.md` give the figures and what we learned from them. A single bench runs at one corner as

```
PYTHONPATH=python python3 -m indels_sim bench noise_dly_hf1 --corner typ
```

with `--step PS` for another largest time step, a number above 0. Its run folder is `build/benches/BENCH/CORNER` unless `--dir` names another, and the command makes it with the folders above it. The FO4 deck runs in `fo4/` and the bench's own deck in `BENCH/` under it. Under signoff the run folder is SIGNOFF_DIR.

The study runs the FO4 deck at every corner first, since every other deck takes its edge, and then every other deck at every corner. Up to `--jobs` ngspice runs go at once, each in its own folder `build/study/BENCH/CORNER/BENCH`.

Before the first simulation, bench and study read every input of their decks. These are each deck and the files it includes, the netlist of each cell that a deck places, the LEFs that give the areas and the kit's `.spiceinit`. A file that is missing, not a regular file or not UTF-8 text stops the command, and so does a netlist that lacks the `.subckt` of a cell that the bench needs or leaves a `.subckt` without its `.ends`. The error names the file, the line where there is one, and the cause. Each deck includes only the netlists of the cells that it places, so a bad pdly4 netlist stops the trim bench and not the FO4 run before it. Under signoff one netlist holds every cell of the bench.

The study also checks its output first. It refuses an output that is neither a folder nor missing, a folder in which it can't make a file and a `study.md` that is not a regular file. Both commands refuse a run folder, SIGNOFF_DIR included, that is a file or lies under one.

When ngspice fails, the error names the bench and the corner, quotes the first line of the run's `run.log` that starts with `Error` or holds `error:`, with its line number, and lists the netlists that the deck read. Ctrl-C cancels the queued runs and kills the running ones at once. The command then prints one line and exits with 130, and an earlier `study.md` stays as it was.

`tests/test_benches.py` and `tests/test_trim.py` test the post-processing on written cases. `tests/test_bench_command.py` and `tests/test_study_command.py` run both commands on bad inputs and outputs and under Ctrl-C, mostly with a stand-in for ngspice that notes each call. `tests/test_bench_crosschecks.py` compares each kind of figure once with a hand calculation or a second simulation at the typical corner. For the trim bench that is the S0 step against the delay of one unit stage, tap 1 to tap 2, measured in place on the same extracted netlist at code 00, within 10%.

## Routed block

`flow/soft` is an OpenROAD Tcl script that places, routes and times the library's row cells in a block of their own. It proves that they abut, take power and route on IndelsSite rows, and it is signoff's `routed` check of `signoff/indels.toml`. `make soft` builds it into `build/soft/`, once `make lib` has written the typical Liberty.

- **Netlist.** `python3 -m indels_sim soft -o build/soft` reads each cell of `signoff/indels.toml` from its LEF. Cells of CLASS CORE with an input and one output form one chain from the port `in` to the port `out`, each in turn and six times over, so today the chain holds six each of dly_hf1, dly_hf2 and pdly4. A first input carries the chain and any further input becomes a port, so each pdly4's S0 and S1 are ports of the block. Cells of CLASS CORE SPACER are left to the flow, which places them in every gap. The chain grows as cells join the list. The command also writes the flow's settings, which name every cell's LEF and the typical Liberty `build/lib/indels_typ_1p20V_25C.lib`. It refuses a netlist in which a cell input is undriven or driven twice, or a cell lies off the path from `in` to `out`, as the section Faults tells.
- **Library.** The flow reads the kit's technology LEF, our LEF and the typical Liberty. It stops when the Liberty is missing or lacks a cell of the list.
- **Floorplan.** Rows of IndelsSite only, in mirrored pairs, sized for 50% utilisation. The core's corner sits 16 sites and two rows from the die's, which keeps it on the site grid and on the tracks.
- **Tracks.** `indels template` writes the numbers of `src/tech/template.h` as Tcl, and the flow makes its tracks from them. Vertical tracks lie at x = 0.24 + k·0.48 µm and horizontal ones at y = 0.21 + k·0.42 µm on Metal1 to Metal5.
- **Power.** pdngen lays VDD and VSS on the Metal1 rails and VDDQ on the reserved Metal3 track of every row, at 3.15 µm above a row's foot or below its head in a mirrored row. All three run out to a ring on Metal4 and Metal5 whose Metal4 sides are the block's pins VDD, VSS and VDDQ.
- **Placement and routing.** Global and detailed placement, fillers, then routing on Metal2 to Metal5. The flow stops when the detailed router leaves a violation. The global router sees the Liberty's timing, but no path of the block is constrained, so it finds no critical net.
- **Parasitics and timing.** OpenRCX extracts the detailed routes with the kit's OpenRCX rules for the nominal corner, the file that the kit's LibreLane set-up names for it. The flow writes the extraction as a SPEF and OpenSTA reads it back, with coupling capacitance taken to ground. The flow stops when a net is left without parasitics. OpenSTA then finds the longest path of the block. We set no constraint, so `in` switches in zero time, `out` drives only its own wire, and every pdly4 takes its slowest arc, code 11, because S0 and S1 are free.
- **Views.** The database, DEF, SPEF, a wire-length table and `report.txt`, and a GDS that `flow/soft/def2gds.py` builds in KLayout from the DEF and our cells' own GDS. The script refuses a missing LEF and checks that every cell stands where the DEF places it, because KLayout passes over a LEF it can't find.

The flow writes the database, DEF and wire-length table before the extraction, because OpenRCX orders the wires of every route anew and a DEF written after it differs from the router's. Each view but the GDS goes to a `.partial` file beside its place, and all move into place at the end, so a run that fails leaves the earlier views as they were.

`report.txt` holds one figure a line.

| line | gives |
|---|---|
| `die_um W H` | the die, in µm |
| `core_um W H` | the core, in µm |
| `rows N` | rows of IndelsSite |
| `signal_wire_um L` | signal wire after detailed routing |
| `instances CELL N` | instances of each cell of the list |
| `worst_path_ns D from START to END` | delay of the longest path, with its start and end |
| `parasitics ...` | the parasitics of that path |

After placement the flow checks that every signal pin of every placed cell is a Metal2 shape centred on a Metal2 track, and stops with a list of the pins that aren't. The router gives no such warning. In a trial we moved dly_hf1's pin A by 50 nm in a copy of its LEF that is not committed, and then by 240 nm, to midway between two tracks. Both times the detailed router finished with no violation, the first time reaching the pin on the track that still crosses it and the second time with a Metal2 wire off the track grid. `tests/test_soft.py` places cells with a pin 5 nm off its track in all four orientations, and a pin on Metal3.

The flow's log `build/soft/flow.log` warns only of the kit's technology LEF. Its LEF58_ENCLOSURE rules on the via and contact layers are beyond the detailed router, which passes over them with `[WARNING DRT-0349] LEF58_ENCLOSURE with no CUTCLASS is not supported`, once for each of Cont, Via2, Via3 and Via4 and twice for each of Via1, TopVia1 and TopVia2. `tests/test_soft.py` fails on any other line of the log that warns or reports an error, and on a log that is missing or does not end with the flow's last line, `flow/soft finished`. It also requires the report's worst path to be above zero and to run from `in` to `out`.

The block that `make soft` built in the clean clone of commit b1f4bcd in which `.ci/run` passed, on this project's 8-core machine, is as follows. The CI budget below gives the soft stage's run time, measured on commit c5b0bed with the block as it was then.

| figure | value |
|---|---|
| die | 57.60 µm by 70.56 µm |
| core | 42.24 µm by 50.40 µm, 10 rows of 88 sites |
| instances | 6 dly_hf1, 6 dly_hf2, 6 pdly4 and 442 fill_s |
| signal wire after detailed routing | 536.72 µm |
| worst path, `in` to `out`, every pdly4 at code 11 | 7.937 ns |
| signoff routed | DRC and LVS of the block's GDS clean, 438 devices matched |

The block grew with pdly4, whose 60 sites replaced 51. Before the redraw of commit 8222449, the flow of commit 02f9651 wrote the same DEF byte for byte with 2 threads as with 8, and so did the flow in the clean clone of commit 22228dd. We have not run the block with 2 threads since.

## Repository

| path | holds |
|---|---|
| `src/geom` | integer-nanometre geometry, GDSII and LEF writers |
| `src/tech` | the kit's layers by name, rule values, the slice template |
| `src/devices` | transistor strips (fingers and series stacks), taps, contacts and vias |
| `src/cells` | schematic reader, the row frame that every cell shares, the delay-line and filler generators, the stick-diagram device layer in three parts (placing the columns, assigning tracks, drawing the shapes) and pdly4's generator |
| `cells` | schematics, and Verilog models generated from the typical Liberty |
| `lef`, `lib` | committed LEF and Liberty, equal to the rebuilt ones |
| `python/indels_sim` | characterisation, Liberty writer, reader and merge, Verilog models, the routed block's netlist, the GDS writer check, the bench runner and the studies |
| `benches` | ngspice decks of the studies |
| `flow/soft` | the OpenROAD script of the routed block, its pin check and the DEF-to-GDS step |
| `signoff` | configuration, locked limits and the pending list |
| `scripts` | the set-up of a machine |
| `tests` | pytest and C++ tests, `cases` (written here), `faults` |
| `doc` | design review table, notes on the hold-fix delay cells and on pdly4, the hold-fix and trim studies |

## Faults

The specification's faults, the two layout faults that only the boundary test catches and the routed block's dropped net each have a `[[fault]]` entry in `signoff/indels.toml`.

| patch | plants | build in the copy | expected to fail |
|---|---|---|---|
| `hold_fix_short_l.patch` | one 0.50 µm gate of dly_hf2 drawn 10 nm short, the smallest whole number of 5 nm steps above 1% of its length, with the schematic left alone | `make cells` | lvs of dly_hf2 |
| `pdly4_select_swap.patch` | S0 and S1 of pdly4 trading places in the schematic and in the generator alike, so that the views still match and only the two pin labels move | `make cells` | the spec row `pdly4_step_ratio`, since codes 01 and 10 exchange and the ratio falls to about 0.5 |
| `dly_hf1_vddq_pad_outside.patch` | the Metal2 pad of dly_hf1's first-stage VDDQ stack drawn out to x = −10 nm, 10 nm past the cell's left side, with its LEF obstruction following it | `make cells` | the own test `tests/test_cell_boundary.py`, which names the pad and its 10 nm |
| `dly_hf2_gate_outside.patch` | the gate bar of dly_hf2's first stage, on net A, drawn out to x = −10 nm | `make cells` | the own test `tests/test_cell_boundary.py`, which names the bar and its 10 nm |
| `soft_dropped_net.patch` | net n6 left out of the routed block's netlist by its generator, so that chain_6's X and chain_7's A are open and chain_7 to chain_18 are cut off from `in` | none | the own test `tests/test_soft.py`, which names chain_7's open input A |

Two random draws of seven faults, each planted with the committed views refreshed so that rebuilt could not be what caught it, left these two survivors, and every check passed on each. The figures that follow are the draws' own, and we have not measured them again. The pad's nearest foreign Metal2 in signoff's abutment array is 215 nm away against the kit's M2.b of 210 nm, so a crossing of 20 nm would likely break abutment in a row that the arrays don't try. dly_hf2's LEF gives SYMMETRY X Y, and beside a neighbour flipped about the y axis the two gate bars overlap by 20 by 300 nm and short the two A inputs, which no DRC can see. The boundary test catches both, and `signoff run signoff/indels.toml --only faults` passed with both entries.

Another random draw of seven faults, with seed 1369845515, left one survivor in the routed block. Its generator dropped net n6, so chain_7's A floated and chain_7 to chain_18 were cut off from `in`. By the draw's account OpenROAD gave no warning, and routed passed because it compares the block's GDS with the same database. The generator now checks its netlist before it returns it.

- Every cell input has exactly one driver, a cell output or an input port of the block.
- No net has two drivers, and every output port of the block has one.
- Every cell lies on a path from `in` to `out`.

The pin directions come from the LEFs that the chain is built from. `python3 -m indels_sim soft` refuses a netlist that fails and gives the line and cause of each fault. It also refuses a line it cannot read, such as a positional connection or an `assign`. `tests/test_soft.py` checks the netlist of the whole configuration, 18 cells on 31 signal nets, and a small netlist in `tests/cases/soft` for each kind of fault. `soft_dropped_net.patch` drops the same net in the generator. On commit 40d64a4, `signoff run signoff/indels.toml --only faults` caught all five entries in 323 s. It caught `soft_dropped_net` by the message `indels_soft.v, line 13: chain_7/A is driven by nothing` and `dly_hf2_gate_outside` by the bar's corners and its 10 nm.

signoff applies a fault patch with fuzz, so a patch whose code has moved may still land, somewhere else. `tests/test_fault_patches.py` therefore requires every patch in `tests/faults` to pass `git apply --check` at the very lines its hunks name. A patch that fails it is refreshed against the current tree.

A random draw of six layout faults, each planted in a copy of the generator, failed the whole `signoff run` every time, and the drawn checks caught four. The two that got past them are kept as patches with no `[[fault]]` entry, because no check of the cell views catches them, and each has a `miss:` row in `signoff/pending` with its effect.

| patch | plants | what fails |
|---|---|---|
| `dly_hf1_long_pmos_gate.patch` | dly_hf1's XMP2 drawn 555 nm long against 550 nm, inside lvs's 1% size tolerance | rebuilt only |
| `dly_hf2_grown_obstruction.patch` | one Metal1 obstruction of dly_hf2's LEF grown 100 nm on every side | rebuilt only |

## CI budget

The plan allows 100 CPU-minutes for all of CI. We measured each stage of `make test` one make target at a time with `/usr/bin/time`, from a clean clone of commit b1f4bcd on this project's 8-core machine, on 2026-12-21. The 2-core columns come from a second clean clone of the same commit, run the same way under `taskset -c 0,1`. CPU time is user plus system time of the stage and all its children. pdly4's Liberty was made corner by corner before the rest of `lib`, so its three lines are part of the `lib` line, which also holds the extraction of our cells, the other cells' Liberty and the merge.

| stage | make target | wall, 8 cores | CPU, 8 cores | wall, 2 cores | CPU, 2 cores | plan's budget, CPU-minutes |
|---|---|---|---|---|---|---|
| tool | `tool` | 27.4 s | 84.3 s | 48.1 s | 81.5 s | 3, with the cells, slice and tile |
| cells | `cells` | 1.6 s | 1.6 s | 2.0 s | 1.9 s | in the above |
| extraction and characterisation | `lib` | 134.1 s | 884.0 s | 472.6 s | 909.0 s | 35 |
| of which pdly4's Liberty, typ_1p20V_25C | `build/groups/typ_1p20V_25C/pdly4.lib` | 36.9 s | 259.2 s | 142.8 s | 276.5 s | in the above |
| of which pdly4's Liberty, slow_1p08V_125C | `build/groups/slow_1p08V_125C/pdly4.lib` | 33.5 s | 244.2 s | 133.1 s | 260.4 s | in the above |
| of which pdly4's Liberty, fast_1p32V_m40C | `build/groups/fast_1p32V_m40C/pdly4.lib` | 37.1 s | 272.6 s | 139.0 s | 272.2 s | in the above |
| tgff6's Liberty, three corners | not built, `plan:cell:tgff6` | | | | | in the 35 above |
| routed block | `soft` | 8.5 s | 11.3 s | 10.8 s | 12.2 s | 10, for both OpenROAD runs |
| benches and studies | `study` | 78.8 s | 402.2 s | 202.7 s | 361.7 s | 20, with the margin, capture, noise and power-up benches |
| C++ tests | `ctest` | 1.8 s | 1.9 s | 1.9 s | 1.9 s | 4, with pytest |
| pytest | `pytest` | 232.7 s | 231.2 s | 212.4 s | 212.7 s | 4 |
| sign-off with the faults | `signoff` | 301.8 s | 991.2 s | 552.8 s | 1054.7 s | 28, for both sign-off runs |
| flop bench | not built, `plan:bench:flop` | | | | | in the 28 above |
| all | | 786.7 s | 2607.6 s | 1503.1 s | 2635.6 s | 100 |

pdly4's Liberty by code is most of the characterisation stage, about 4.3 CPU-minutes a corner for its 196 table points, eight leakage states and eight select toggles. Each transient leaves the output 2.5 ns to settle after each edge, because code 11 at slow takes up to 1.48 ns. The stage as a whole takes 14.7 CPU-minutes of its 35 on 8 cores and 15.2 on 2, so the runs of one cell and corner still start one ngspice process each. tgff6 and the flop bench are not built yet, and their lines wait for them. Most of pytest's time goes to `tests/test_bench_crosschecks.py`, whose quiet-supply and trim cross-checks each run a bench at typ. The C++ tests and pytest take 3.9 of their 4 CPU-minutes on 8 cores, the stage nearest its budget. All of `make test` takes 43.5 CPU-minutes on 8 cores and 43.9 on 2.

In the first pytest run of that measurement, the shell that started it in the background left SIGINT ignored, so the five tests that stop a run with Ctrl-C waited out their time limit and failed. The table gives the second run, started in the foreground, in which all passed.

The whole `.ci/run` of commit b1f4bcd on 8 cores, with an empty HOME and the package installs included, took 771.4 s of wall time and 2613.1 s of CPU time, which is 43.6 CPU-minutes.
