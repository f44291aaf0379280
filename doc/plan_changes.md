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

The start-up now hands the loops over one at a time, and the outputs stay off until both have settled. While the core is dead it holds everything as before: ptat_g on the replica, ctat_g tied to ptat_g with rc shorted to ec, and both OTAs with their first stage held. Once the core is up and the supply has stopped rising, three delays in a chain end three holds in turn. The CTAT side goes first, while ptat_g is still on the replica, because I_C = VEB(Q3)/R2 sees I_P only through Q3's bias (40% of I_P moves I_C by about 1.3%). The PTAT side goes next. The bank, held off with its gate line bank_g at VDD, goes last. Both OTAs run boosted from their release until the bank release, so that they can slew their gate lines in the time the chain allows.

| Part | Operation |
|---|---|
| Dead detector | As before. Four times the cascoded sense copy against a string of four lvt pfets w=0.42 l=20, so k is high below about 15% of nominal |
| Bias injection | About 2 uA into ibias until the CTAT release, so the bias lines are up before any loop is released, also after a 1 us ramp |
| Slew detector | A 2 pF MIM from VDD into an nfet mirror, against a one-finger copy of ptat_g. While VDD rises faster than about 0.1 V/us it keeps the first delay discharged. It acts only until the CTAT release |
| Delay chain | Three stages, each two lvt pfets w=0.42 l=20 in series with their gates at vss charging a MIM capacitor (12, 18 and 18 um square), and a Schmitt trigger. k high discharges the first capacitor and each hold discharges the next, so a dead core sets all three holds again in order |
| hold_ctat (first delay) | Ties ctat_g to ptat_g, shorts rc to ec, holds ota_ctat's first stage and keeps the bias injection on. Its end is the CTAT release |
| hold_ptat (second delay) | Keeps ptat_g on the replica (a 36 um stripe now, for more current at 1.62 V) and holds ota_ptat's first stage. Its end is the PTAT release |
| hold (third delay) | Pulls bank_g to VDD through a pfet_01v8 w=4 l=0.5 in output_bank, and boosts both OTAs. Its end is the bank release |
| OTA holds | x is tied to a replica of the OTA's own second stage (full size in ota_ctat, a quarter in ota_ptat), so the output stage sources what it sinks when the hold ends. The replicas stay on, about 3 uA together, so the open hold switches have no voltage across them |
| ota_ctat boost | A second lvt pair with 1 uA tails and a 430 um stripe between its sources (up to 2 uA of slew current, little gm), a second 28/16 output stage, and the load resistors shorted |
| ota_ptat boost | Sixteen more tail fingers (three times the tail), and a 28 um stripe across each load resistor |

At tt and 27 C the core comes up (k falls) 8.5 us into the 10 us ramp, the CTAT release follows at 11.3 us, the PTAT release at 12.8 us and the bank release at 14.2 us, and every output is within 3% of its settled value at 16.2 us. At ss_cold and -40 C the core only comes up at 11.5 us, and the bank is released at 17.8 us (`signoff sim signoff/matte_bias.toml startup --corner tt,ss_cold`, with the holds probed by hand in the run's deck).

The boosted loops were measured by hand on the decks of `signoff sim signoff/matte_bias.toml loop_ctat loop_ptat` with the boost tied on. The CTAT loop keeps 54 degrees at 830 kHz at ss_cold and 76 to 81 degrees at the other corners, the PTAT loop 61 to 66 degrees at 150 to 190 kHz. In the normal state they measure 68 and 62 degrees at worst, as before.

After release the start-up reaches the loops and the bank only through open switches, the off injector and the switched-off boost devices. The release bench sums all of them.

Only a dead core re-arms the start-up. After a 5 us dip to 1.2 V the outputs recover within 20 us, but at ff_hot_high, -40 C they overshoot to 220%, and a dip to 0.9 V leaves the core alive there and overshoots to 254%. A supply detector that re-arms the start-up is still needed and is not built.

Three more of the start-up's own rows are not met yet. At ss_cold the outputs settle within 3% only at 21.3 to 22.9 us, because the core comes up late and the string-charged delays run long there. After a 1 us ramp the outputs peak at 135% at ff_hot_high, 27 C, and during a 1 ms ramp at 146% at ff_hot_high, -40 C, while VDD is still below 1.62 V. Every other start-up figure is within its limit at the five corners. The figures and the attempts are in the design failures, section "Start-up hand-over in two phases".

## Loop bandwidths

With the strong-inversion fingers gm R1 falls to 0.2 to 0.4 and gm R2 to about 3 to 4, and the gate lines carry 9 and 6 pF. The Miller capacitors and tails of the first cut are kept, so the PTAT loop crosses at 75 to 110 kHz and the CTAT loop at 100 to 175 kHz, below the plan's 0.2 MHz, with 55 to 84 degrees of margin at every corner and crossing. The start-up does not need more, since it hands both loops over near their final state.

## Resistors

R1 and R2 are unchanged in ratio, with the unit stripe 21.5 um (was 21.3) and the long R2 stripe 28.5 um (was 28.2). That centres the output before trim, 8.9 to 12.0 uA over the corners, in the range that codes 15 to 0 bring to 10 uA.

## Verification

The project's configuration adds two corners, ss at 1.62 V and 125 C with resistors and capacitors low, and ff at 1.98 V and 125 C with them high. The liveness band of every bench at code 8 is now the range the trim can still bring to 10 uA, 8.42 to 12.70 uA. The loop benches take their operating point from a transient after a supply ramp and check that it has settled. Two rows of the project's own hold the mean trimmed output and the box after trim over 20 mismatch seeds at tt.
