# Changes to the plan after the first cut

The plan of matte-bias is unchanged in its signal flow, its blocks and their roles. The review of the first cut found a start-up that overdrove the core and latched on when slow and hot, gate-line copies too mismatched for the tester, and loop amplifiers over their offset. This page describes what replaced those parts, so that the whole plan can be read as the plan document plus these changes.

## Gate-line finger

Every copy of ptat_g and ctat_g is still a whole number of one finger, but the finger is now pfet_01v8_lvt w=0.5 l=16 in place of w=1 l=2. A 40-finger copy at 5 uA runs at gm/I near 5 /V, so its current mismatch is about 0.3% sigma, against 1.7% for the first cut's finger in weak inversion. The gate load grows to about 9 pF on ptat_g and 6 pF on ctat_g. The VSG of a copy is 1.02 V at ss, -40 C and 0.72 V at ff, 125 C.

The sense copy for the start-up is now cascoded by ptat_c like the core branches. The ibias copy stays uncascoded.

The cascode lines come from lvt diodes of w=1 l=20 (PTAT) and w=0.7 l=20 (CTAT) at 0.5 uA, which leave each mirror finger 0.15 V above its saturation voltage at ss, -40 C and each cascode 0.3 V.

## Output bank

The bank reference and the eight output devices are pfet_01v8 w=40 l=7, the first cut's W/L at twice the area, so the reference's own mismatch, which moves every output at once, is about 0.3% sigma. The NMOS turnaround is unchanged, nfet_01v8 of 640 um2 for each of its two devices, in weak inversion.

## Loop amplifier

Both OTAs keep their topology. The input pair size is a parameter, 20/20 in ota_ptat and 14/14 in ota_ctat. The pfet_01v8 mirror load now has a res_high_po resistor in each source, dropping about 0.08 V, and runs at a quarter of the second stage's finger density, so the second stage stays at its balanced point. The offset sigma over 20 seeds is 0.48 mV (ota_ptat) and 0.6 to 0.8 mV (ota_ctat).

Each OTA has two more ports, hold and hold_n, driven by the start-up. While the start-up holds the loops, a transmission gate shorts the first-stage output x to the load diode's node d. That holds the first stage at its balanced point, with the Miller capacitor charged as in regulation.

## Start-up

The kick and the window are gone. The start-up now has a power-up hold that only a dead core sets.

| Part | Operation |
|---|---|
| Dead detector | Four times the cascoded sense copy against a string of four lvt pfets w=0.42 l=20 in series with their gates at vss, about 0.3 uA at 1.8 V. k is high below roughly 15% of nominal |
| Bias injection | While k is high, an lvt pfet injects about 2 uA into ibias, so vbn and the cascode lines come up in about 1 us |
| Release delay | Once k is low, two lvt pfets w=0.42 l=20 in series with their gates at vss (0.34 uA at ss, -40 C, 1.62 V and 0.55 uA at tt) charge 1 pF. A Schmitt trigger ends the hold when the cap reaches about VDD/2, 1 to 3 us later. k high discharges the cap at once |
| Replica pre-bias | While held, ptat_g is switched onto the gate of an lvt diode of twelve w=5 l=8 fingers, six times the core branch's W/L, fed from VDD through a 45 um res_high_po_0p35 resistor (about 42 kOhm) and a switch that hold opens. The core runs near its nominal current, within about 40% over the corners, and the replica draws nothing after release |
| Tie and short | While held, ctat_g is tied to ptat_g and rc is shorted to ec, as in the first cut, with lvt switches |
| OTA hold | While held, both OTAs have x shorted to d |

The ports are isense, ptat_g, ctat_g, rc, ec, ibias, hold, hold_n, vdd and vss. After release the only paths from the start-up into the loops are the off switches and the off injector, which the release bench sums.

The tie still gives I_C = I_P at release, where the design needs 0.53 (125 C) to 1.42 (-40 C) times I_P, so ota_ctat has to correct ctat_g after release. The start-up bench prints the peak output during start-up as a reported row.

## Loop bandwidths

With the strong-inversion fingers gm R1 falls to 0.2 to 0.4 and gm R2 to about 3 to 4, and the gate lines carry 9 and 6 pF. The Miller capacitors and tails of the first cut are kept, so the PTAT loop crosses at 75 to 110 kHz and the CTAT loop at 100 to 175 kHz, below the plan's 0.2 MHz, with 55 to 84 degrees of margin at every corner and crossing. The start-up does not need more, since it hands both loops over near their final state.

## Resistors

R1 and R2 are unchanged in ratio, with the unit stripe 21.5 um (was 21.3) and the long R2 stripe 28.5 um (was 28.2). That centres the output before trim, 8.9 to 12.0 uA over the corners, in the range that codes 15 to 0 bring to 10 uA.

## Verification

The project's configuration adds two corners, ss at 1.62 V and 125 C with resistors and capacitors low, and ff at 1.98 V and 125 C with them high. The liveness band of every bench at code 8 is now the range the trim can still bring to 10 uA, 8.42 to 12.70 uA. The loop benches take their operating point from a transient after a supply ramp and check that it has settled. Two rows of the project's own hold the mean trimmed output and the box after trim over 20 mismatch seeds at tt.

## Test copies

The tester's 1:1 copies, 40 gate-line fingers with their cascodes on ptat_g and on ctat_g, moved from test_mux into output_bank, so that they can be drawn in one interdigitated array with the sum copies that they stand for. They now conduct at every select and are steered at their cascodes' drains. test_mux passes the selected copy to ITEST through its transmission gate and dumps the other into vss through an nfet that its first inverter drives.

| Cell | Ports |
|---|---|
| output_bank | ptat_g ptat_c ctat_g ctat_c trim0..3 iout0..7 vdd vss ptat_test ctat_test |
| test_mux | ptat_test ctat_test sel_ptat sel_ctat itest vdd vss |

Before, a copy was switched at its cascode gate, so its 40 fingers went between triode and saturation at each select and moved their channel charge onto the gate line. test_frames now runs the whole reference and measures the worst output step while in test mode.

| Corner | Output step before | After | Gate lines moved before | After |
|---|---|---|---|---|
| tt | 2.63% | 0.0034% | 16 and 25 mV | 7 and 6 uV |
| ss_cold | 3.09% | 0.0061% | 9 and 18 mV | 9 and 12 uV |
| ff_hot_high | 2.59% | 0.0033% | 22 and 27 mV | 7 and 4 uV |

Steering at the cascode gates, as the trim segments do, would swing 40 um2 of gate between ptat_c and VDD at each select, about 0.3 pC onto ptat_c by hand, so we steer at the drain, where the cascode's gate stays on its line. The copies cost 10.4 uA of supply current, 63.2 uA at tt where it was 52.8 uA (iq bench).

The copies now have other instance names, so each fixed mismatch seed draws other values for them. The 20-seed row on the mean trimmed output reads 9.767 to 10.202 uA at tt (`signoff sim signoff/matte_bias.toml function --corner tt`), where the release read 9.834 to 10.143 uA. The devices and their sigma are unchanged.

## Core resistor stripes

R1's two stripes now sit nine pitches either side of the middle of the row, among R2's, and R2's long stripe sits in the middle between two dummies of its own 28.5 um. From the left the row is a dummy, six R2 stripes, R1a, seven R2 stripes, a long dummy, the long R2 stripe, a long dummy, seven R2 stripes, R1b, six R2 stripes and a dummy. The long stripes are centred on the unit stripes' middle, so the two resistors share their centroid along the row and across it, and at nine pitches R1 also matches R2's second moment along the row. layout/bjt_core.py prints the distance between the length-weighted centroids (0.000 um, was 1.3 um) and the dummy count (4, was 2).

With the long stripe at one end next to its dummy, no placement of R1 brings the centroids closer than 0.31 um, which is why the long stripe moved to the middle. R2 now runs from rc at the left end to the middle, hops to the right half on met2 at the bottom, runs out to the right end and returns on met2 above the heads to the long stripe, which ends in the vss bus. The links over R1's heads cross on met2, and e8 leaves R1b on met3. The core is 90.92 by 35.59 um (3,235 um2), where it was 87.14 by 35.59 um (3,101 um2).
