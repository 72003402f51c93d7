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

The cell is a delay line with four taps and a 4:1 mux whose legs are all equal. The line stops after the selected tap.

- **Tap 0's driver.** The input buffer G0 is one inverter equal to every tap's driver. The taps carry A inverted.
- **Line.** Three equal non-inverting stages give taps 1 to 3. Stage k opens with a NOR of tap k−1 and sel_{k−1}, the select of the leg before it. The NOR is F_k, whose input is the tap, and the stop device S_k, whose input is the select, with their PMOS in series and their NMOS side by side. Its output, the middle node m_k, drives the inverter G_k, which drives tap k. A fourth NOR, on tap 3 and sel3, is the dummy load, so every tap drives one stage input and one pass leg.
- **Stopping.** At code k, sel_k is high, so stage k+1 holds m_{k+1} low and tap k+1 high, and every later stage sees an input that stands still. Only tap 0's driver, the stages up to the selected tap, its leg and the output stage switch, and each draws from VDDQ in turn. Every selected tap drives a stopped NOR and every tap before it a running one, whatever the code, so each step is one running stage.
- **Pass legs.** One transmission gate T_k per tap joins it to the shared node y. Only the selected gate is on, so every other tap sees the diffusion of an open gate and nothing behind it.
- **Output stage.** O turns y back to the polarity of A and drives X. It is a NOR of y with itself, two NMOS fingers side by side and two PMOS in series, so that it takes the columns of a stage's NOR in the floor plan (see Layout).
- **Decode.** Each leg decodes its own code into sel and its complement, which drive the gate's NMOS and PMOS. Leg 0 is a NOR of S1 and S0, legs 1 and 2 each invert one select first (r1 and r2), and leg 3 is a NAND of S1 and S0 whose inverter gives sel3. sel_k also stops stage k+1. So only S0 and S1 run the length of the cell.

Every gate is 0.13 µm long.

| devices | NMOS | PMOS |
|---|---|---|
| tap drivers G0 to G3 | 0.30 µm | 0.32 µm |
| stage NORs F_k and S_k, and the dummy load | 0.30 µm each | 0.50 µm each, in series |
| pass legs T0 to T3 | 0.30 µm | 0.32 µm |
| output stage O | two fingers of 0.30 µm | 0.50 µm each, in series |
| decodes | 0.30 µm | 0.50 µm |

We kept the one-hot transmission-gate mux. Each leg shares its tap's contact with the tap's driver, so it adds one open diffusion to its tap and nothing to the line. Selects in series inside each leg would put two or three devices between a tap and y, which carries the drains of all four legs. A two-level tree is ruled out by the plan, because at code 10 tap 0 drives the unselected branch and the ratio rises to about 2.4.

Every source, the decode's included, sits on VDDQ, and the n-well on VDD, as in dly_hf1 and dly_hf2. The plan lets a delay cell touch VDD only through its n-well tap. A select gate whose high level is VDDQ also holds a pass leg's PMOS fully off. The decode draws no current while the code stands still. The price is static current while VDDQ leads VDD during power-up, because S0, S1 and A arrive at VDD's level and leave some PMOS partly on.

## Sizing

`pdly4_quiet_supply` judges every code at every corner. The reference of a code is the lower peak of the two kit chains that bracket its delay, and where sg13g2_dlygate4sd3_1 alone is one of them it sets the reference, about 30% below any two-cell chain. The figures below come from noise_pdly4 in the CI run of commit b1f4bcd.

| corner | delays where sd3 alone brackets a delay | sd3's peak | largest peak that still gives 30% |
|---|---|---|---|
| typ_1p20V_25C | 311.6 to 366.6 ps | 93.9 µA | 65.7 µA |
| slow_1p08V_125C | 502.5 to 585.5 ps | 48.5 µA | 33.9 µA |
| fast_1p32V_m40C | 203.2 to 241.9 ps | 163.3 µA | 114.3 µA |

Code 00 at slow lies in that window, at 513.3 ps. We sized every code to peak under 0.7 times sd3's peak, so that no code's cut hangs on where its delay lies.

- With the line stopped, one stage at a time draws from VDDQ, so every code peaks as code 11 does.
- A's edge comes from the driver ahead of the cell and is sharp, so tap 0's driver turns fully on at once, and its PMOS sets the peak on A's falling edge. The tap drivers' PMOS are 0.32 µm, and the pass legs share their diffusion and their width.
- On A's rising edge the NORs' PMOS stacks and the output stage's draw from VDDQ. Two 0.50 µm PMOS in series peak lower than one 0.32 µm tap driver, at 35.2 to 50.0 µA at typ against 55.4 to 58.8 µA on the falling edge.
- The largest peak of any code is 58.8 µA at typ, 31.6 µA at slow and 102.6 µA at fast, 0.63, 0.65 and 0.63 times sd3's. So every code would hold 30% wherever its delay lay.

The price is the delay. At a capped current a tap swings no faster than its charge over that current allows, and the wiring holds most of that charge. Code 11 at slow takes 1095.4 ps on its longer edge, the falling one, 345.4 ps over the 750 ps that setup allows, and `pdly4_setup_end` stands in `signoff/pending`. Copies of the extraction of commit b1f4bcd with the wiring of the taps and y scaled, run by hand through the trim and noise_pdly4 benches at every corner, show how far wiring alone goes.

| change to the copy | code 11 at slow, longer edge |
|---|---|
| none | 1095.4 ps |
| wiring of y at 60% | 993.1 ps |
| wiring of the taps at 60% | 985.7 ps |
| wiring of the taps and y at 60% | 904.2 ps |

Every copy kept every code's cut at 37.0% or more. On the drawn cell the hold end, the steps, the ratio and the quiet-supply row at every code hold.

## Layout

The generator draws pdly4 from a stick diagram in `src/cells/pdly4.cpp`, on the device layer of `src/cells/stick.h`. The layer places the columns (`stick_place.cpp`), assigns the tracks (`stick_tracks.cpp`) and draws the shapes (`stick_draw.cpp`).

- The cell is four equal tiles and a last one. Tile k holds one run of diffusion for stage k and pass leg k, then a run for the leg's decode. Its NMOS row reads VSS, F_k, m_k, S_k, VSS, G_k, t_k, T_k, y, and its PMOS row m_k, F_k, S_k, VDDQ, a break, VDDQ, G_k, t_k, T_k, y. So the contact of tap k is G_k's drain and T_k's source at once.
- The PMOS of F_k and S_k meet in shared diffusion with no contact. Their 0.50 µm diffusion ends at a VDDQ contact, and the tap driver's 0.32 µm diffusion starts at another across the break.
- Tile 0 holds the output stage where a stage's NOR would stand. Its NMOS row reads VSS, O, X, O, VSS, G0, t0, T0, y, and its PMOS row X, O, O, VDDQ, a break, VDDQ and the rest as in every tile. The columns of tile 0 then stand where those of every other tile do.
- The last tile holds only the dummy load, a NOR like a stage's.
- The decodes of legs 1 and 2 open on a rail column. Their rows read VSS or VDDQ, I_k, selb_k, a break, r_k, R_k and VSS or VDDQ, then the NOR's two gates, whose output sel_k stands between them in the NMOS row and after them in the PMOS row.
- Tiles start a whole number of pitches apart, the pitch being the longest tile rounded up to the Metal2 pitch. So each tap's wire, from its contact across its pass leg, y's contact and its decode to the next stage's NOR, is the same to the nanometre. sel_k runs on from its decode to the stop device of the next stage.
- NMOS stand on the row's lowest edge and PMOS on the well line's upper edge, leaving band tracks 2 to 5 between them and top tracks 8 to 10 above the PMOS. Each net runs on one Metal1 track.
- A gate takes its contact on its net's track. The pass gate's NMOS and PMOS take theirs on tracks 2 and 4, which keeps their two pieces of poly apart.
- Each contact column of a signal joins its net through a Metal2 jumper on the nearest Metal2 track that fits. The NMOS reaches it through a Metal1 piece in the row, the PMOS through a stub down to track 5, or through a piece in the row when the jumper climbs to the top tracks.
- A jumper that climbs to the top tracks, y's in pdly4, keeps a free Metal2 track on either side, since it runs the band's height beside its neighbours.
- Where a tile's columns find their tracks depends on where the tile starts between two Metal2 tracks. The layer tries every start on the 5 nm grid and keeps the one with the shortest longest tile.
- X's pin is its first jumper. A, S0 and S1 have Metal2 pins on free Metal2 tracks, A over the band and the selects above the VDDQ track.

| Metal1 track | nets |
|---|---|
| 2 | A, and each leg's sel, on to the next stage's stop device |
| 3 | the taps t0 to t3 |
| 4 | each stage's middle node m_k, X, each leg's inverted select, and r1 and r2 |
| 5 | PMOS stubs to the jumpers |
| 8 | y |
| 9 | S0 |
| 10 | S1 |

pdly4 is 60 sites, 28.80 µm by 5.04 µm, 145.15 µm², against 81.65 µm² for the kit's nearest combination, sg13g2_mux4_1 (38.10 µm²) and three sg13g2_dlygate4sd1_1 (43.55 µm²). The tiles of legs 1 and 2 set the pitch. Their diffusion spans 6.12 µm, so the pitch is 14 sites (6.72 µm). Four pitches make 56 sites, and the margin before tile 0 and the last tile take the other 4.

The wires are long because each tap's wire crosses its whole decode, and y runs from the output stage in tile 0 to pass leg 3 beside S0. The extraction of commit b1f4bcd gives these capacitances of wiring, each the sum of the extraction's capacitors on the net, to ground and to other nets, without the devices' own.

| net | t0 | t1 | t2 | t3 | m1 | m2 | m3 | y |
|---|---|---|---|---|---|---|---|---|
| capacitance | 2.49 fF | 2.51 fF | 2.46 fF | 2.47 fF | 1.34 fF | 1.38 fF | 1.38 fF | 9.03 fF |

Equal wires do not give equal loads. Each tap couples 0.81 to 0.84 fF to its own leg's sel, which runs beside it into the next tile, and 0.28 to 0.49 fF to its leg's selb. t0 also couples 0.31 fF to A, and t1 and t2 couple 0.27 and 0.17 fF to r1 and r2. Each tap couples 0.24 to 0.28 fF to y. Code 11 comes late on the falling edge, by 12.2 ps at slow, and early on the rising edge, by 7.6 ps, and no committed deck splits the delay stage by stage (`miss:pdly4_tap_offsets`). y couples 2.60 fF to S0 on the next top track.

The schematic stays the one source of sizes. The generator refuses a schematic that the stick diagram can't draw, and names the file, the line and the device:

- a device missing from the floor plan, or one that it doesn't place;
- a device whose source and drain are not the nets beside it in the diagram;
- a bulk other than VSS or VDD, a multiplier other than 1, or a gate under 130 nm;
- a device that stands in the diagram a different number of times than its ng, or whose width ng does not split into fingers on the 5 nm grid;
- a finger narrower or wider than the layer's limits below;
- unequal finger widths in one diffusion;
- a wide finger whose contacts would come within M1.b of another net's wire or Via1 pad on a track, or whose diffusion would come within Cnt.e of a gate contact;
- any difference in width or length among the four pass legs, the tap drivers, the stages' first gates with the dummy load's, their stop devices, the legs' select inverters, the gates of the four decodes, or the decodes' select inverters;
- an output stage whose PMOS differ from a stage's NOR or whose NMOS are not two fingers of the NOR's NMOS.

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

The CI run of commit b1f4bcd, on a clean clone, built, extracted and characterised this cell, and `signoff run signoff/indels.toml` judged it.

- drc, abutment, lvs, pex, lef, original, rebuilt, routed, liberty, arcs and logic (at typ and slow, on the Verilog model) pass for pdly4.
- The trim bench and noise_pdly4 gave the figures of `doc/trim_study.md`, which also gives the study's delays, steps, offsets, energies and peaks, and the cut with the code-11 delay moved 5% either way.
- `pdly4_quiet_supply` passes at every code and corner, and `pdly4_step_ratio`, `pdly4_step`, `pdly4_monotonic` and `pdly4_hold_end` at every corner. `pdly4_setup_end` is missed at slow and stands in `signoff/pending`.
- The stretch row `pdly4_area` is missed. signoff prints 167.77 µm² for it, the GDS's bounding box with the wells' and implants' overhang, against the 145.15 µm² of the cell's boundary and LEF. `miss:pdly4_area` in `signoff/pending` gives both.
- The fault `pdly4_select_swap` is caught by `spec:pdly4_step_ratio`.

The copies with scaled wiring in Sizing were run by hand and their decks are not committed. pdly4's Liberty has an arc for each code, and its Verilog model a path for each code. The README gives the library's delays at the nominal point.
