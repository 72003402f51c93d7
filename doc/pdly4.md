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

- **Input buffer.** Three inverters, B0 to B2, drive tap 0. B1 and B2 equal the two inverters of a line stage, so tap 0 sees the same regenerated edge as the other taps, whatever edge A brings. B0 keeps A's load to one small inverter.
- **Line.** Three equal non-inverting stages, each two inverters, give taps 1 to 3. A fourth first inverter hangs on tap 3 as a dummy load, so every tap drives one stage input and one pass leg.
- **Pass legs.** One transmission gate per tap joins it to the shared node y. Only the selected gate is on, so every other tap sees the diffusion of an open gate and nothing behind it.
- **Output stage.** One inverter turns y back to the polarity of A and drives X. The taps carry A inverted, because the buffer has three inverters.
- **Decode.** Each leg decodes its own code into sel and its complement, which drive the gate's NMOS and PMOS. Leg 0 is a NOR of S1 and S0, legs 1 and 2 each invert one select first, and leg 3 is a NAND of S1 and S0 whose inverter gives sel3. So only S0 and S1 run the length of the cell.

Every device is a minimum-length sg13_lv device, NMOS 0.30 µm wide and PMOS 0.50 µm. The steps come from the stages' own loads, not from long gates.

Every source, the decode's included, sits on VDDQ, and the n-well on VDD, as in dly_hf1 and dly_hf2. The plan lets a delay cell touch VDD only through its n-well tap, and a select gate whose high level is VDDQ holds a PMOS of the pass leg fully off even when VDDQ rises above VDD during power-up. The decode draws no current while the code stands still, so it adds nothing to the quiet supply's noise.

We chose pass gates with a one-hot decode over selects in series inside each leg. In the schematic, a leg of three devices in series drove y, which carries the drains of all four legs, in about 125 ps at typ, and code 11 at slow then came to 870 ps, past the 0.75 ns the setup budget allows. A pass gate adds about 40 ps at typ.

## Layout

The generator draws pdly4 from a stick diagram in `src/cells/pdly4.cpp`, on the device layer of `src/cells/stick.cpp`.

- The cell is an input buffer, four equal tiles of 12 sites and a last part with the dummy load and the output stage. Tile k holds tap k's stage, its pass leg and the leg's decode. The tiles start a whole number of pitches apart, so each tap's wire to its leg and to the next stage is the same to the nanometre. Tile 0's stage is B1 and B2, and the dummy load stands where tile 4's stage would start.
- NMOS stand on the row's lowest edge and PMOS on the well line's upper edge, leaving band tracks 2 to 5 between them and top tracks 8 to 10 above the PMOS. Each net runs on one Metal1 track. A stage's middle node and each leg's select use track 2, the taps track 3, each leg's complement and the decode's own inversions track 4, y track 8, S0 track 9 and S1 track 10.
- A gate takes its contact on its net's track. The pass gate's NMOS and PMOS take theirs on tracks 2 and 4, which keeps their two pieces of poly apart.
- Each contact column of a signal joins its net through a Metal2 jumper on the nearest Metal2 track. The NMOS reaches it through a Metal1 piece in the row, the PMOS through a stub down to track 5, or through a piece in the row when the jumper climbs to the top tracks.
- X's pin is its jumper. A, S0 and S1 have Metal2 pins on free Metal2 tracks, A over the band and the selects above the VDDQ track.

The schematic stays the one source of sizes. The generator refuses a schematic that the stick diagram can't draw, and names the file, the line and the device: a device missing from the floor plan or one that it doesn't place, a device whose source and drain are not the nets beside it in the diagram, a bulk other than VSS or VDD, fingers, a gate under 130 nm, an NMOS other than 300 nm wide, a PMOS under 300 nm or over 500 nm, unequal widths in one diffusion, and any difference in width or length among the four pass legs, the four tap drivers, or the line's first inverters with the dummy load. Before it writes, it checks the spacing of every Metal1, Metal2, poly, contact and Via1 shape it drew, so that a floor plan that can't be drawn stops with the two nets that clash.

The tiles cost area. pdly4 is 55 sites, 133.06 µm², against 81.65 µm² for the kit's nearest combination, sg13g2_mux4_1 (38.10 µm²) and three sg13g2_dlygate4sd1_1 (43.55 µm²). Two tiles carry a decode of four gates and a diffusion break, and the pitch follows them, so the other two tiles hold about two empty sites each.

## What was run

Before drawing, we simulated `cells/pdly4.spice` by hand at the three locked corners with a deck that is not committed. Each code's copy was driven through sg13g2_inv_1 from a 100 ps ramp and loaded with the dly_hf2 schematic's input, with a 2 ps step. Delays are from A at 50% to X at 50%, in ps.

| corner | edge | code 00 | code 01 | code 10 | code 11 | S0 step | S1 step | S1/S0 |
|---|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | rise | 173.7 | 234.0 | 294.3 | 354.3 | 60.3 | 120.6 | 1.999 |
| typ_1p20V_25C | fall | 181.1 | 242.0 | 302.9 | 366.6 | 61.0 | 121.8 | 1.998 |
| slow_1p08V_125C | rise | 285.7 | 384.8 | 483.8 | 582.1 | 99.1 | 198.1 | 1.999 |
| slow_1p08V_125C | fall | 293.1 | 392.5 | 491.7 | 595.2 | 99.4 | 198.7 | 1.998 |
| fast_1p32V_m40C | rise | 113.1 | 152.1 | 191.0 | 229.9 | 39.0 | 77.9 | 1.999 |
| fast_1p32V_m40C | fall | 115.3 | 154.4 | 193.5 | 234.6 | 39.1 | 78.2 | 1.998 |

In the schematic, code 00 at fast leaves 33 ps over the 80 ps that hold needs, and code 11 at slow leaves 155 ps under the 0.75 ns that setup allows. Leg 3's select drivers differ from the other legs', a NAND and an inverter in place of a NOR and an inverter. An earlier schematic in which all four legs had a NOR and an inverter gave code 11 1.6 ps slower rising and 1.6 ps faster falling at typ, and the same codes 00 to 10, so that difference is a per-tap offset of code 11 alone.

`signoff run signoff/indels.toml` passes drc, abutment, lvs, pex, lef, original, logic (at typ and slow, on the Verilog model) and routed for pdly4. Its Liberty by code, the trim bench, the quiet-supply bench and the select-swap fault come next, and their rows stand in `signoff/pending`.
