# pdly4, the 2-bit programmable delay

## Design

pdly4 delays A to X by S0 + 2·S1 unit steps. S0 and S1 are static while A moves, since the trim register sets them before sampling starts.

| pin | direction | meaning |
|---|---|---|
| A | input | data from the slice's D |
| S0, S1 | input | trim code, static while sampling |
| X | output | A delayed, to the hold-fix cell's input |
| VDDQ | supply | quiet supply of every source |
| VDD, VSS | supply | n-well and ground |

The cell is a delay line with four taps and a 4:1 mux whose legs are all equal.

- **Tap 0's driver.** The input buffer G0 is one inverter equal to every tap's driver, so tap 0 sees the same regenerated edge as the other taps. The taps carry A inverted.
- **Line.** Three equal non-inverting stages give taps 1 to 3. Stage k is the inverter F_k from tap k−1 to its middle node m_k, then the inverter G_k from m_k to tap k. A fourth first inverter F4 hangs on tap 3 as a dummy load, so every tap drives one stage input and one pass leg.
- **Pass legs.** One transmission gate T_k per tap joins it to the shared node y. Only the selected gate is on, so every other tap sees the diffusion of an open gate and nothing behind it.
- **Output stage.** The inverter O turns y back to the polarity of A and drives X.
- **Decode.** Each leg decodes its own code into sel and its complement, which drive the gate's NMOS and PMOS. Leg 0 is a NOR of S1 and S0, legs 1 and 2 each invert one select first (r1 and r2), and leg 3 is a NAND of S1 and S0 whose inverter gives sel3. So only S0 and S1 run the length of the cell.

Every device is one 0.30 µm NMOS or one 0.50 µm PMOS, and every gate is 0.13 µm long. The plan draws the line, tap 0's driver, the dummy load and the output stage so, because the line's PMOS width sets the quiet-supply peak.

We kept the one-hot transmission-gate mux. Each leg shares its tap's contact with the tap's driver, so it adds one open diffusion to its tap and nothing to the line. On the extracted cell the S1 step is 2.023 to 2.024 times the S0 step at every corner on both edges, and the delay rises with every code. Selects in series inside each leg would put two or three devices between a tap and y, which carries the drains of all four legs. In the first schematic of this cell such a leg drove y in about 125 ps at typ, and code 11 at slow came to 870 ps before any wiring. A two-level tree is ruled out by the plan, because at code 10 tap 0 drives the unselected branch and the ratio rises to about 2.4.

Every source, the decode's included, sits on VDDQ, and the n-well on VDD, as in dly_hf1 and dly_hf2. The plan lets a delay cell touch VDD only through its n-well tap. A select gate whose high level is VDDQ also holds a pass leg's PMOS fully off. The decode draws no current while the code stands still. The price is static current while VDDQ leads VDD during power-up, because S0, S1 and A arrive at VDD's level and leave some PMOS partly on.

## Sizing

We sized the cell on its extracted netlist, with the trim and quiet-supply benches run by hand at each corner with the 2 ps step. The peak is the line's PMOS current, so the line's PMOS stays at 0.50 µm.

We first ranked the levers on copies of the extraction of commit 8222449, whose line was 0.135 µm long. Each copy scales the wiring capacitors of some nets, or the width and the drain and source areas of some devices. The cut is the bench's peak_cut_pct at slow, without the 5% moves.

| change to the copy | code 11 at slow, longer edge | code 00 at fast, shorter edge | peak at slow | cut at slow |
|---|---|---|---|---|
| none | 876.7 ps | 139.2 ps | 41.3 µA | 38.5% |
| wiring of y halved | 772.3 ps | 112.7 ps | 41.1 µA | 41.9% |
| wiring of the taps halved | 745.5 ps | 127.4 ps | 39.8 µA | 43.7% |
| wiring of the taps and y at 80% | 795.2 ps | not run | 40.7 µA | 42.3% |
| coupling of the taps to y at 45% | 844.1 ps | 135.4 ps | not run | not run |
| coupling of y to S0 at 30% | 843.7 ps | 129.3 ps | not run | not run |
| output stage's NMOS doubled | 847.4 ps | not run | 41.3 µA | 38.4% |
| output stage doubled on both sides | 861.8 ps | 134.7 ps | not run | not run |
| pass legs doubled | 888.8 ps | 139.3 ps | not run | not run |
| line's NMOS doubled | 848.9 ps | 107.7 ps | not run | not run |
| line's NMOS and output stage's NMOS doubled | 812.6 ps | 113.5 ps | 54.5 µA | 22.9% |
| as above, and the tap drivers' PMOS 1.3 times wider | 707.8 ps | 114.1 ps | 64.8 µA | 8.2% |
| output stage's NMOS doubled, every gate 0.13 µm | 832.9 ps | not run | 42.8 µA | 36.2% |
| as above, and the tap drivers' NMOS 1.5 times wider | 840.0 ps | not run | 46.6 µA | 34.0% |

Lighter wiring is the only lever that speeds the cell without raising the peak. A wider NMOS in the line sharpens the edges at the gates of the next PMOS, and the peak rises with it. A wider PMOS in the line raises it further. Wider pass legs load y with more diffusion than they save. Doubling the output stage's NMOS balances the two edges and leaves the peak nearly as it was.

The first two drawn cells below were measured with the benches run by hand on their extractions, and the last in the CI run of commit c5b0bed.

| drawn cell | sites | tap wiring | y wiring | code 00 at fast, shorter edge | code 11 at slow, longer edge | code-11 mean, typ / slow / fast | peak_cut_pct at typ (delay 5% shorter, longer) | at slow | at fast | smallest S0 step | S1/S0 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| commit 8222449, line at 0.135 µm | 52 | 2.35 to 2.67 fF | 8.81 fF | 139.2 ps | 876.7 ps | 510.4 / 853.7 / 319.7 ps | 39.9 (42.9, 39.9) % | 38.5 (38.5, 31.5) % | 42.6 (42.6, 41.5) % | 55.2 ps | 2.041 to 2.057 |
| commit a89d3b6, output stage of two fingers a side | 51 | 2.18 to 2.50 fF | 8.33 fF | 137.3 ps | 833.1 ps | 494.3 / 831.0 / 308.6 ps | 39.4 (42.3, 39.4) % | 38.6 (38.6, 31.6) % | 42.0 (42.0, 42.0) % | 56.2 ps | 1.941 to 1.995 |
| commit c5b0bed, the cell as drawn now | 51 | 2.18 to 2.50 fF | 8.18 fF | 141.2 ps | 852.1 ps | 497.3 / 835.2 / 310.4 ps | 39.1 (42.1, 39.1) % | 36.4 (36.4, 29.2) % | 42.0 (42.0, 40.8) % | 53.8 ps | 2.023 to 2.024 |

Commit a89d3b6 took every gate to 0.13 µm, moved the layer's jumpers and drew the output stage with two fingers a side. Those two fingers saved about 20 ps at slow, but they opened tile 0 with two more columns than the other tiles, so tap 0's wire came out 0.96 µm shorter than the others, and the ratio fell to 1.94 on the rising edge. Commit 10d9f02 put the output stage back to one 0.30 µm NMOS and one 0.50 µm PMOS, as the plan draws it, and commit c5b0bed kept X's Metal1 piece at the cell's left side half of M1.b from the neighbour that abuts there. The four taps' wires are now equal to the nanometre and the ratio is 2.023 or 2.024 everywhere. The cell's peak at slow rose from 41.2 to 42.7 µA, and with the delay moved 5% longer at slow, where sd3 + sd3 becomes the upper chain, the cut fell from 31.6% to 29.2%. `miss:pdly4_quiet_supply_moved` in `signoff/pending` holds that case.

The setup end is missed. Code 11 at slow takes 852.1 ps on its longer edge, the falling one, 102.1 ps over the 750 ps that setup allows. Copies of the extraction of commit a89d3b6 show what it would take.

| change to the copy of commit a89d3b6 | code 11 at slow, longer edge |
|---|---|
| none | 833.1 ps |
| wiring of y at 70% | 782.2 ps |
| wiring of the taps at 70% | 765.8 ps |
| wiring of the middle nodes halved | 762.6 ps |
| wiring of the taps and y at 60% | 684.8 ps |

So the setup end needs about 35% less wiring on the taps and y together. Each tile's wires cross its decode (see Layout), so that takes a floor plan in which the decodes stand out of the line's way, which the template's tracks don't leave room for. The hold end, the steps, the ratio and the quiet-supply row at the cell's own delay all hold.

The code-11 delay sits far above the delays where sg13g2_dlygate4sd3_1 alone brackets it (typ 311.6 to 366.6 ps, slow 502.5 to 585.5 ps, fast 203.2 to 241.9 ps), so that chain never sets the reference. The bracketing chains of code 11 below come from the noise_pdly4 bench in the CI run of commit c5b0bed. Each chain's peak is the larger of its two edges.

| corner | code-11 mean | lower chain | its delay and peak | upper chain | its delay and peak | cell peak | peak_cut_pct |
|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | 497.3 ps | k13, sd1 + sd3 | 488.8 ps, 130.8 µA | k23, sd2 + sd3 | 543.8 ps, 124.1 µA | 75.6 µA | 39.1% |
| slow_1p08V_125C | 835.2 ps | k13, sd1 + sd3 | 789.2 ps, 72.9 µA | k23, sd2 + sd3 | 872.1 ps, 67.1 µA | 42.7 µA | 36.4% |
| fast_1p32V_m40C | 310.4 ps | k22, sd2 + sd2 | 241.9 ps, 221.2 µA | k13, sd1 + sd3 | 324.1 ps, 225.2 µA | 128.4 µA | 42.0% |

Moved 5% longer, code 11 passes k23 at slow by 4.9 ps (877.0 ps), k33 (1167.4 ps, 60.2 µA) becomes the upper chain, and the cut is 29.2%, the least of the six moved figures and the one under 30%.

## Layout

The generator draws pdly4 from a stick diagram in `src/cells/pdly4.cpp`, on the device layer of `src/cells/stick.h`. The layer places the columns (`stick_place.cpp`), assigns the tracks (`stick_tracks.cpp`) and draws the shapes (`stick_draw.cpp`).

- The cell is four equal tiles and a last one. Tile k holds one run of diffusion for stage k and pass leg k, then a run for the leg's decode. Its NMOS row reads m_k, F_k, VSS, G_k, t_k, T_k, y, and its PMOS row the same with VDDQ for VSS. So the contact of tap k is G_k's drain and T_k's source at once.
- Tile 0 holds the output stage where a stage's first inverter would stand, so its NMOS row reads X, O, VSS, G0, t0, T0, y. The last tile holds only the dummy load, m4, F4 and VSS.
- The decodes of legs 1 and 2 open on a rail column. Their rows read VSS or VDDQ, I_k, selb_k, a break, r_k, R_k and VSS or VDDQ, then the NOR's two gates, whose output sel_k stands between them in the NMOS row and after them in the PMOS row.
- Tiles start a whole number of pitches apart, the pitch being the longest tile rounded up to the Metal2 pitch. So each tap's wire, from its contact across its pass leg, y's contact and its decode to the next stage's first gate, is the same to the nanometre.
- NMOS stand on the row's lowest edge and PMOS on the well line's upper edge, leaving band tracks 2 to 5 between them and top tracks 8 to 10 above the PMOS. Each net runs on one Metal1 track.
- A gate takes its contact on its net's track. The pass gate's NMOS and PMOS take theirs on tracks 2 and 4, which keeps their two pieces of poly apart.
- Each contact column of a signal joins its net through a Metal2 jumper on the nearest Metal2 track that fits. The NMOS reaches it through a Metal1 piece in the row, the PMOS through a stub down to track 5, or through a piece in the row when the jumper climbs to the top tracks.
- A jumper that climbs to the top tracks, y's in pdly4, keeps a free Metal2 track on either side, since it runs the band's height beside its neighbours.
- Where a tile's columns find their tracks depends on where the tile starts between two Metal2 tracks. The layer tries every start on the 5 nm grid and keeps the one with the shortest longest tile.
- X's pin is its jumper. A, S0 and S1 have Metal2 pins on free Metal2 tracks, A over the band and the selects above the VDDQ track.

| Metal1 track | nets |
|---|---|
| 2 | each stage's middle node m_k, A, and each leg's sel |
| 3 | the taps t0 to t3 |
| 4 | each leg's inverted select, and r1 and r2 |
| 5 | PMOS stubs to the jumpers |
| 8 | y |
| 9 | S0 |
| 10 | S1 |

pdly4 is 51 sites, 24.48 µm by 5.04 µm, 123.38 µm², against 81.65 µm² for the kit's nearest combination, sg13g2_mux4_1 (38.10 µm²) and three sg13g2_dlygate4sd1_1 (43.55 µm²). The tiles of legs 1 and 2 set the pitch. Each holds seven gate columns and three diffusion breaks, one between its two runs, one after selb_k and one before the next tile. Those tiles come to 5.40 µm, so the pitch is 12 sites (5.76 µm). Four pitches make 48 sites, and the margin before tile 0 and the last tile take the other 3.

Eleven sites would need tiles of 5.28 µm. Without jumpers the columns of those tiles span about 5.12 µm, but consecutive signal columns stand about 0.51 µm apart while Metal2 tracks are 0.48 µm apart. A Metal1 piece is at least 320 nm long for M1.d, and two pieces on neighbouring tracks then come within M1.b of each other, so some columns move to the next track. We tried placements that took every start and up to three tracks for each signal column of those tiles, and the best came to 5.285 µm, 5 nm over 11 sites.

The wires are long because each tap's wire crosses its whole decode, and y runs from the output stage in tile 0 to pass leg 3 beside S0. The extraction of commit c5b0bed gives these capacitances of wiring, each the sum of the extraction's capacitors on the net, to ground and to other nets, without the devices' own.

| net | t0 | t1 | t2 | t3 | m1 | m2 | m3 | y |
|---|---|---|---|---|---|---|---|---|
| capacitance | 2.39 fF | 2.50 fF | 2.45 fF | 2.18 fF | 1.20 fF | 1.26 fF | 1.26 fF | 8.18 fF |

Equal wires do not give equal loads. Each tap couples 0.17 to 0.58 fF to each select net of its own leg, and the decodes differ. t0 also couples 0.30 fF to A, and t3 crosses the shortest decode. Each tap couples 0.26 to 0.30 fF to y, about half of what it did when y's jumper stood on the Metal2 track next to the tap's own. That coupling makes code 11 late, since at every other code the taps after the selected one switch with y and help it along. At slow, code 11's offset on the falling edge is now 13.0 ps, where it was 30.1 ps in the extraction of commit 8222449. y still couples 2.20 fF to S0 on the next top track.

The schematic stays the one source of sizes. The generator refuses a schematic that the stick diagram can't draw, and names the file, the line and the device:

- a device missing from the floor plan, or one that it doesn't place;
- a device whose source and drain are not the nets beside it in the diagram;
- a bulk other than VSS or VDD, a multiplier other than 1, or a gate under 130 nm;
- a device that stands in the diagram a different number of times than its ng, or whose width ng does not split into fingers on the 5 nm grid;
- a finger narrower or wider than the layer's limits below;
- unequal finger widths in one diffusion;
- a wide finger whose contacts would come within M1.b of another net's wire or Via1 pad on a track, or whose diffusion would come within Cnt.e of a gate contact;
- any difference in width or length among the four pass legs, the tap drivers, the line's first inverters with the dummy load, the legs' select inverters, the gates of the four decodes, or the decodes' select inverters.

Before it writes, it checks the spacing of every Metal1, Metal2, poly, contact and Via1 shape it drew, so that a floor plan that can't be drawn stops with the two nets that clash.

pdly4 runs wires on band track 2 and top track 8 over its rows, so its rows must keep both tracks free (see the limits below). A wider row is refused where its first contact column meets one of those wires.

### The device layer's limits

Each device stands in its row once for every finger, and each finger is drawn w/ng wide. The kit's model card takes w as the total width of all fingers. NMOS rows stand on 480 nm, the lowest edge that keeps pSD.j from the ptap1 implant, and PMOS rows on 2830 nm, NW.c above the well line. A wide finger grows up from there.

| limit | value | set by |
|---|---|---|
| widest NMOS finger | 1145 nm | M1.b from its contact strip to a Via1 pad on band track 4, the highest band track under the stub track, so that gate contacts keep a band track |
| widest PMOS finger | 1730 nm | pSD.i, 300 nm of pSD around the gate, below the ntap1 implant at the top edge |
| narrowest finger | 300 nm | one contact's Activ, Cnt.a with Cnt.c on either side |
| shortest gate | 130 nm | Gat.a |
| fingers | w/ng in whole 5 nm steps, m = 1 | the manufacturing grid |
| gates with no contact between them | Gat.b apart at least | Gat.b, and further where a gate contact's pad, which is wider than its gate, would come within Gat.b of the neighbouring gate's poly or pad, or its contact within Cnt.b or its Metal1 within M1.b of the neighbour's |

A finger below these limits can still cover tracks. An NMOS finger over 305 nm reaches within M1.b of track 2, and a PMOS finger over 500 nm of track 8. The layer refuses a wire of another net over such contacts, and a gate contact within Cnt.e of any diffusion, and names the net, its track and the device. A strip that ends within M1.b of its own net's wire is drawn on to meet it.

## What was run

The CI run of commit c5b0bed, on a clean clone, built, extracted and characterised this cell, and `signoff run signoff/indels.toml` judged it.

- drc, abutment, lvs, pex, lef, original, rebuilt, routed, liberty, arcs and logic (at typ and slow, on the Verilog model) pass for pdly4.
- The trim bench and noise_pdly4 gave the figures of `doc/trim_study.md`, which also gives the study's delays, steps, offsets, energies and peaks, and the cut with the code-11 delay moved 5% either way.
- `pdly4_quiet_supply`, `pdly4_step_ratio`, `pdly4_step`, `pdly4_monotonic` and `pdly4_hold_end` pass at every corner. `pdly4_setup_end` is missed at slow and stands in `signoff/pending`.
- The stretch row `pdly4_area` is missed. signoff prints 143.02 µm² for it, the GDS's bounding box with the wells' and implants' overhang, against the 123.38 µm² of the cell's boundary and LEF. `miss:pdly4_area` in `signoff/pending` gives both.
- The fault `pdly4_select_swap` is caught by `spec:pdly4_step_ratio`.

pdly4's Liberty has an arc for each code, and its Verilog model a path for each code. The README gives the library's delays at the nominal point.
