# Floorplan

matte-bias is planned as a block of 256 by 222 um (0.057 mm2, against a budget of 0.06 mm2) in three bands. The top band holds the loops: ota_ptat on the left, ota_ctat on the right and the core between them, with core_mirror and ctat_branch above bjt_core so that the emitter and resistor nodes stay a few microns long. The middle band holds startup and bias under the core, and the test logic at the right edge next to the test pins. The bottom band is output_bank across the whole width, with the outputs on the bottom edge. Only bjt_core is drawn. Every other figure here is an estimate made before its cell is drawn, and each layout script checks its cell against its row in the cell table.

```
 x=0       50  56            147 150  176 180            256
 y=0   +-------+ +---------------+ +------+ +-------------+
       |ota_   | | core_mirror   | |ctat_ | | ota_ctat    |
       |ptat   | | 91 x 30       | |branch| | 76 x 76     |
       |50 x 72| +---------------+ +------+ | MIM 70 x 70 |
       |MIM    | | bjt_core 91 x 36 (drawn)| |             |
       |45 x 45| | rc eb ...... ea on top  | |             |
   80  +-------+ +-------------------------+ +-------------+
       |startup|   | bias  |                   test_mux | test_ctrl |
       |45 x 40|   |40 x 40|                   15 x 10  | 60 x 60   |
  144  +=======+===+=======+====== gate-line channel ===+===========+
       | output_bank 256 x 70: sum, trim and test copies in one array |
       | (upper row), turnaround, bank reference and outputs (lower)  |
  222  +---------------- IOUT0..IOUT7 on the bottom edge -------------+
```

## Cells

Gate areas are counted from the schematics (W L m of every MOSFET). A cell's area is its gate area at 40% density, plus its poly stripes, with its MIM on top, inside a guard ring.

| Cell | Gate (um2) | Other contents | W x H (um) | Area (um2) | Aspect | Pin sides |
|---|---|---|---|---|---|---|
| bjt_core | none | 12 pnp cells, 33 stripes of res_high_po 1.41 | 90.9 x 35.6 | 3,235 (drawn) | 2.6 | top: rc, eb (resistor end), ea (pnp end); right: ec; bottom left: vss |
| core_mirror | 1,000 (112 fingers on ptat_g, cascodes) | | 91 x 30 | 2,730 | 3.0 | bottom: ia, ib, ic; left: ptat_g, ptat_c, isense; right: ibias |
| ctat_branch | 360 (40 fingers on ctat_g, cascodes) | | 26 x 34 | 884 | 0.8 | left: ir2; right: ctat_g, ctat_c; bottom: ctat_g to the channel |
| ota_ptat | 1,217 | 286 um2 of 0.35 um stripes, MIM 45 x 45 | 50 x 72 | 3,600 | 0.7 | right: inp, inn; bottom: out, vbn, hold, hold_n |
| ota_ctat | 641 | 1,101 um2 of 0.35 um stripes (two of 627 um, folded), MIM 70 x 70 | 76 x 76 | 5,776 | 1.0 | left: inp, inn, out; bottom: vbn, hold, hold_n |
| bias | 98 | 256 um2 of 0.35 um stripes, MIM 40 x 40 | 40 x 40 | 1,600 | 1.0 | top: ibias; left and right: vbn; bottom: ptat_c, ctat_c |
| startup | 593 | 41 um2 of 0.35 um stripe, MIM 22 x 22 | 45 x 40 | 1,800 | 1.1 | top: ptat_g, isense, hold, hold_n; right: ctat_g, rc, ec, ibias |
| output_bank | 6,245, of which the test copies 720 | | 256 x 70 | 17,920 | 3.7 | top: ptat_g, ptat_c, ctat_g, ctat_c, and ptat_test, ctat_test at the right end; left: TRIM0..3; bottom: IOUT0..7 |
| test_mux | 4 (14 devices) | | 15 x 10 | 150 | 1.5 | left: ptat_test, ctat_test; right: sel_ptat, sel_ctat, itest |
| test_ctrl | standard cells | die of its OpenROAD flow | 60 x 60 | 3,600 | 1.0 | right: TEST_SCK, TEST_SDI, TEST_CS_N, TEST_RST_N; left: sel_ptat, sel_ctat |

The cells add up to 41,300 um2. The channels, the straps and the supply rings take about 11,000 um2, and about 4,500 um2 of the middle band is left free for the start-up hand-over and the second output range.

In output_bank the 182 gate-line fingers (the PTAT and CTAT sum copies with their trim segments, the two 40-finger test copies and the turnaround's 8-finger bias copy) form one interdigitated row with dummies, about 150 um long. The test copies stand in that row among the sum copies that they represent, because a 1 mV step between two arrays moves the trimmed output by 0.5%. The turnaround and the bank reference with its eight outputs form the lower row.

## Additions since the first count

The table above was counted before the 1 uA range and the start-up hand-over were merged. Counted again from the schematics as they now stand (W L m of every MOSFET, MIM W L), these cells grew:

| Cell | Gate then (um2) | Gate now (um2) | Other growth |
|---|---|---|---|
| output_bank | 6,245 | 9,130 | nine range reference units with their cascodes, 2,880 um2 of gate |
| ota_ptat | 1,217 | 1,346 | boost tail fingers, stripes across the load resistors |
| ota_ctat | 641 | 1,066 | boost pair and second output stage, 430 um boost stripe, the gate across the nulling resistor |
| startup | 593 | 828 | MIM from 484 to 1,793 um2 (slew detector and three delays), supply detector stripes |

At 40% density the gate alone adds about 9,200 um2, and the start-up's stripes about 1,200 um2. That takes the block to about 0.063 mm2 if none of it fits the 4,500 um2 left free in the middle band, over the 0.06 mm2 budget. The range units are large devices (w=40 l=7) that draw nearer 60% density than 40%, which saves about 2,400 um2, and the start-up's growth fits the free middle band, so we expect about 0.056 mm2. That holds only if the start-up's MIMs sit over its devices as the other MIMs do. The floorplan above keeps its bands, and output_bank grows to about 256 by 85 um.

The new supply detector, which acts at all times (plan changes, "Before the leaves are drawn"), takes the start-up further, from 828 to 988 um2 of gate and from 435 to 1,086 um2 of 0.35 um stripe, and adds nine pnp_05v5_W0p68L0p68 cells of 3.98 um square, 143 um2 before spacing. At 40% density that is about 2,000 um2 more for the start-up, which the middle band's free 4,500 um2 still takes, with less room left for power-down. test_mux gains the test mode's inverter, buffer and two dump enables, six small devices that fit its cell.

## MIM capacitors

Each MIM sits over its own cell's devices, inside its guard ring, with its outline over a band free of diffusion, tap, poly, li1, met1 and nwell edges. That is the reading of capm.10 ("capm must not straddle") that the plan takes. ota_ctat's cell is sized by its MIM.

| MIM | Size (um) | Over |
|---|---|---|
| ota_ptat Miller capacitor | 45 x 45 | ota_ptat's input pair and load |
| ota_ctat Miller capacitor | 70 x 70 | ota_ctat's pair, load and folded stripes |
| bias vbn filter | 40 x 40 | bias's stripes and devices |
| startup release delay | 22 x 22 | the replica array |

We tried one case in the kit's DRC before relying on this. A small klayout.db layout, made outside the project, holds two 8 by 8 um MIMs (met3 plate, capm, via3 and met4), each over a short nfet row drawn as diff, nsdm, two poly fingers, a li1 line and a met1 line. Under the first MIM the whole row lies inside the capm. Under the second the diff, a poly finger, the li1 line and the met1 line cross the capm's edge.

| Check | Row wholly under the MIM | Row across the MIM's edge |
|---|---|---|
| sky130A_mr.drc with feol, beol and offgrid on, one thread (the deck that signoff runs) | no error | no error |
| Magic, drc(full) | no capm error (six LU.2 marks, since the test has no tap) | same |
| sky130A.lydrc with its FEOL group switched on | capm.10 on 20 edges | capm.10 on 16 edges |

So neither check that signoff runs looks at capm over devices, and the kit's other KLayout deck flags every device edge under a capm, covered or crossed. We keep to the "straddle" reading, which the decks that sign off cannot see, so each layout script that places a MIM checks its outline against the device layers itself. If the stricter reading were taken instead and every MIM moved beside its arrays, the cells would grow by about 6,200 um2 and the block to about 0.063 mm2, over the budget.

## Gate lines

ptat_g and ctat_g are high-impedance nodes that carry every copy's gate (about 9 and 6 pF). Both run on met2, 0.5 um wide, between vss lines on met2 with vss on met3 above wherever no MIM is. They cross no logic line. The trim lines enter output_bank from the left at its lower row, and the select lines stay between test_ctrl and test_mux.

| Line | Route | Taps | Length (um) |
|---|---|---|---|
| ptat_g | From ota_ptat's bottom right corner up the 6 um gap to core_mirror's left edge, and down the same gap past startup into the channel, then along the upper row of output_bank | core_mirror, startup (replica switch), output_bank (sum copies, trim segments, test copy, turnaround bias copy) | about 280 |
| ctat_g | From ota_ctat's left edge into ctat_branch, down the gap between ctat_branch, bjt_core and ota_ctat, through the middle band at least 10 um from test_ctrl, then along the channel both ways: right along output_bank's upper row and left to startup's tie switch | ctat_branch, startup (tie switch), output_bank (sum copies, trim segments, test copy) | about 350 |

ptat_c and ctat_c follow their gate lines in the same channel. At about 0.2 fF/um with the shields, the routes add 60 to 70 fF, which the schematics' wire estimates of 220 to 240 fF on each gate line already cover. test_ctrl is static in mission mode, so ctat_g's pass beside it sees no clock then.

Two routes need care when the leaves are drawn. rc leaves bjt_core at its top left corner and runs about 120 um along the gap above it to ctat_branch and ota_ctat, adding about 15 fF to the 0.23 pF at rc, so the CTAT loop's margin is rerun on the drawn cells. ibias leaves core_mirror on its right and runs down the right side of bjt_core to bias.
