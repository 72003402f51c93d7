# Hold-fix delay cells

## Design

dly_hf1 and dly_hf2 delay A to X by two inverting stages. Stage 1 is a minimum inverter, so the cell loads its driver with little more than two 0.30 µm gates. Stage 2 is a long-L inverter that sets the delay and drives the output.

| cell | stage 2 NMOS | stage 2 PMOS | plan's delay target at typ |
|---|---|---|---|
| dly_hf1 | 0.30/0.55 µm | 0.60/0.55 µm | 0.18 ns |
| dly_hf2 | two 0.30/0.50 µm in series | two 0.75/0.50 µm in series | 0.35 ns |

The README's Cells section sets each target beside the delay that the typical library gives at the nominal point. Both cells come out longer than their targets.

The output stage is sized for tgff6's D input and no more. Its current sets the peak drawn from VDDQ, which the quiet-supply row compares with the kit's delay chains. The price is a slow output edge and a delay that grows quickly with load, so a hold-fix cell belongs next to the flop it feeds.

Every PMOS source of the stage stacks sits on VDDQ. The PMOS bodies are the row's n-well, tied to VDD by ntap1, so gate-to-well coupling of the long PMOS also draws some current from VDD.

## Layout

`indels cell NAME` reads `cells/NAME.spice`, traces the stages from A to X and draws them left to right on the slice template. The generator refuses a schematic it can't draw: a branch, a parallel device, unequal widths in one stack, a bulk other than VSS for NMOS and VDD for PMOS, fingers or a multiplier.

- NMOS hang from 0.31 µm below the well line and PMOS stand 0.31 µm above it, so every stage leaves a band around the well line free of diffusion.
- The band carries each stage's gate contact and the Metal1 that joins a stage's output to the next gate. Source strips never enter it, so the band wire crosses them freely.
- NMOS sources run down to the VSS rail. PMOS sources rise through Via1 and Via2 to the VDDQ track, Metal3 track 7 at y = 3.15 µm.
- A and X are Metal2 pins on the Metal2 tracks at the cell's two ends.
- ptap1 and ntap1 strips run the full width under the rails, with a contact at every site centre, so abutted cells form one strip.

The template holds devices from 0.30 µm to 1.73 µm wide on either side. At 1.73 µm an NMOS gate sits pSD.j from the ptap1 implant and a PMOS gate pSD.i inside its implant. Tests build both limits and fail 5 nm past them. The error names the device, its line and its width as written, so a width written without a unit, which SPICE reads in metres, is plain to see.

## What was run

- `signoff run signoff/indels.toml` passes drc, abutment, lvs, pex, lef, original and logic for both cells, and catches the short-L fault in lvs of dly_hf2. CI runs it on every landing.
- By hand, outside CI, we ran the kit's KLayout DRC on generator outputs at the 1.73 µm limit and on a four-stage schematic with three-device stacks of unequal NMOS and PMOS lengths, and signoff's drc, lvs, abutment, lef and pex on the latter. All were clean. These variants are not committed.
- `make lib` characterises both cells on their extracted netlists at the three corners, and signoff's liberty, arcs and rebuilt checks pass on the result. The README gives each cell's delay at the nominal point of each corner. The comparison with sg13g2_dlygate4sd1_1 and sd2 comes with the hold-fix study.
