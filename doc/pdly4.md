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

- **Tap 0's driver.** The input buffer is one inverter equal to every tap's driver, so tap 0 sees the same regenerated edge as the other taps. The taps carry A inverted.
- **Line.** Three equal non-inverting stages, each two inverters, give taps 1 to 3. A fourth first inverter hangs on tap 3 as a dummy load, so every tap drives one stage input and one pass leg.
- **Pass legs.** One transmission gate per tap joins it to the shared node y. Only the selected gate is on, so every other tap sees the diffusion of an open gate and nothing behind it.
- **Output stage.** One inverter turns y back to the polarity of A and drives X.
- **Decode.** Each leg decodes its own code into sel and its complement, which drive the gate's NMOS and PMOS. Leg 0 is a NOR of S1 and S0, legs 1 and 2 each invert one select first, and leg 3 is a NAND of S1 and S0 whose inverter gives sel3. So only S0 and S1 run the length of the cell.

Every device is 0.13 µm long, NMOS 0.30 µm wide and PMOS 0.50 µm. Each inverter of the line, tap 0's driver and the output stage is two such devices in parallel on each side. The decode and the pass legs use one.

Every source, the decode's included, sits on VDDQ, and the n-well on VDD, as in dly_hf1 and dly_hf2. The plan lets a delay cell touch VDD only through its n-well tap. A select gate whose high level is VDDQ also holds a pass leg's PMOS fully off. The decode draws no current while the code stands still. The price is static current while VDDQ leads VDD during power-up, because S0, S1 and A arrive at VDD's level and leave some PMOS partly on.

## Sizing

We sized the cell on the extracted netlist, because its wiring nearly doubled the delays of the schematic. The first drawing used a three-inverter input buffer and single devices throughout. Extracted, it took 949 and 986 ps at slow code 11 against the 750 ps that setup allows, with an S0 step of 84 ps at typ. Three changes brought it inside the window.

- Tap 0's driver became the input buffer, which took two inverters out of every code.
- The line's inverters and the output stage doubled, which brought the step to about 60 ps at typ and shortened the climb of the heavily loaded y.
- The output stage moved to the far end of the cell from the dummy load, which had coupled to X and made code 10 early by 5 ps at typ.

We chose pass gates with a one-hot decode over selects in series inside each leg. In the first schematic, a leg of three devices in series drove y, which carries the drains of all four legs, in about 125 ps at typ, and code 11 at slow then came to 870 ps before any wiring.

## Layout

The generator draws pdly4 from a stick diagram in `src/cells/pdly4.cpp`, on the device layer of `src/cells/stick.h`. The layer places the columns (`stick_place.cpp`), assigns the tracks (`stick_tracks.cpp`) and draws the shapes (`stick_draw.cpp`).

- The cell is four equal tiles and a last part. Tile k holds tap k's driver, its pass leg and the leg's decode, and the first inverter of stage k where k is 1 to 3. Tile 0 holds the output stage where a stage's first inverter would stand, and the last part holds the dummy load where tile 4's first inverter would stand.
- Tiles start a whole number of pitches apart, the pitch being the longest tile rounded up to the Metal2 pitch. So each tap's wire to its leg and to the next stage is the same to the nanometre. The tiles of legs 1 and 2 set the pitch, 16 sites, because their decodes hold an extra inverter and a diffusion break.
- NMOS stand on the row's lowest edge and PMOS on the well line's upper edge, leaving band tracks 2 to 5 between them and top tracks 8 to 10 above the PMOS. Each net runs on one Metal1 track. A stage's middle node, A and each leg's select use track 2, the taps track 3, each leg's complement and the decode's own inversions track 4, y track 8, S0 track 9 and S1 track 10.
- A gate takes its contact on its net's track. The pass gate's NMOS and PMOS take theirs on tracks 2 and 4, which keeps their two pieces of poly apart.
- Each contact column of a signal joins its net through a Metal2 jumper on the nearest Metal2 track. The NMOS reaches it through a Metal1 piece in the row, the PMOS through a stub down to track 5, or through a piece in the row when the jumper climbs to the top tracks.
- X's pin is its jumper. A, S0 and S1 have Metal2 pins on free Metal2 tracks, A over the band and the selects above the VDDQ track.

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

The tiles cost area. pdly4 is 69 sites, 166.92 µm², against 81.65 µm² for the kit's nearest combination, sg13g2_mux4_1 (38.10 µm²) and three sg13g2_dlygate4sd1_1 (43.55 µm²). The rows are thin and the cell has only seven Metal1 tracks to route on, so the decodes stand inside the tiles, and two of them hold a column that the others leave empty.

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

We simulated the cell by hand at the three locked corners with a deck that is not committed, first the schematic and then the netlist that `signoff extract` wrote. Each code's copy was driven through sg13g2_inv_1 from a 100 ps ramp and loaded with the input of dly_hf2, schematic or extracted to match, with a 2 ps step. Delays are from the driver's output at 50% to X at 50%, in ps, rising and falling.

| corner | netlist | code 00 | code 01 | code 10 | code 11 | S0 step | S1/S0 |
|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | schematic | 111.7 / 117.4 | 168.8 / 174.7 | 225.8 / 231.9 | 281.6 / 292.0 | 57.1 / 57.4 | 1.997 / 1.997 |
| slow_1p08V_125C | schematic | 183.6 / 188.7 | 276.7 / 281.8 | 369.6 / 374.9 | 460.5 / 472.3 | 93.1 / 93.2 | 1.998 / 1.998 |
| fast_1p32V_m40C | schematic | 73.7 / 75.1 | 110.6 / 112.1 | 147.5 / 149.1 | 183.7 / 188.0 | 37.0 / 37.1 | 1.997 / 1.996 |
| typ_1p20V_25C | extracted | 191.1 / 200.6 | 259.5 / 270.1 | 329.7 / 342.3 | 400.6 / 425.7 | 68.4 / 69.5 | 2.026 / 2.039 |
| slow_1p08V_125C | extracted | 323.7 / 333.1 | 437.6 / 447.5 | 555.2 / 567.2 | 674.1 / 704.3 | 113.9 / 114.4 | 2.032 / 2.046 |
| fast_1p32V_m40C | extracted | 121.7 / 123.9 | 165.4 / 167.8 | 209.9 / 213.1 | 255.2 / 265.5 | 43.6 / 43.9 | 2.021 / 2.031 |

Extracted, code 00 at fast leaves 41.7 ps over the 80 ps that hold needs, and code 11 at slow leaves 45.7 ps under the 750 ps that setup allows, both on the tighter edge. The schematic alone would miss the hold end by 6.3 ps, since it carries none of the wiring.

The ratio sits above 2 because the taps differ a little. In the extraction, t0 to t3 carry 3.59, 3.65, 3.70 and 3.37 fF. The tap wires are equal, but they cross decodes that are not, and t3's dummy load has no wire behind its output. The trim study will measure the per-tap offset.

`signoff run signoff/indels.toml` passes drc, abutment, lvs, pex, lef, original, logic (at typ and slow, on the Verilog model) and routed for pdly4.

The trim bench now measures these delays in every sign-off run, with the same driver and load, and its figures agree with the extracted rows above to within 4 ps. `doc/trim_study.md` gives them with the steps, offsets and the comparison with the kit. pdly4's Liberty has an arc for each code, and liberty, arcs and logic pass for it at every corner. Its quiet-supply row is missed, and `signoff/pending` holds it with its figure.
