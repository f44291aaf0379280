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

The start-up now hands the loops over one at a time. While the core is dead it holds everything as before: ptat_g on the replica, ctat_g tied to ptat_g with rc shorted to ec, and both OTAs with their first stage held. Once the core is up, three delays in a chain end three holds in turn. The CTAT side goes first, while ptat_g is still on the replica, because I_C = VEB(Q3)/R2 sees I_P only through Q3's bias (40% of I_P moves I_C by about 1.3%). ota_ctat runs boosted for that phase so that it can move ctat_g in time. The PTAT side goes next, and the bank, held off with its gate line at VDD, goes last, so the outputs stay at zero while the loops settle.

| Part | Operation |
|---|---|
| Dead detector and bias injection | As before. Four times the cascoded sense copy against a string of four lvt pfets w=0.42 l=20, so k is high below about 15% of nominal, and about 2 uA into ibias while k is high |
| Delay chain | Three stages, each two lvt pfets w=0.42 l=20 in series with their gates at vss charging a MIM capacitor (14, 16 and 20 um square), and a Schmitt trigger. k high discharges the first capacitor and each hold discharges the next, so a dead core sets all three holds again in order |
| hold_ctat (first delay) | Ties ctat_g to ptat_g, shorts rc to ec and holds ota_ctat's first stage. Its end is the CTAT release |
| hold_ptat (second delay) | Keeps ptat_g on the replica, holds ota_ptat's first stage and boosts ota_ctat. Its end is the PTAT release |
| hold (third delay) | Pulls the bank's gate line bank_g to VDD through a pfet_01v8 w=4 l=0.5 in output_bank. Its end is the bank release |
| ota_ctat hold | x is tied to a full-size replica of the second stage (28 pfet and 16 sink fingers), so the output stage is balanced when the hold ends. The replica stays on after release (about 2 uA) so that the open hold switches have no voltage across them |
| ota_ctat boost | Four more tail fingers switched in at their drain, so the tail runs at three times its current, and a 110 um stripe across each 627 um load resistor so that the boosted current does not push the pair into triode |

At tt and 27 C the core comes up (k falls) at 8.4 us into the 10 us ramp, the CTAT release follows at 9.6 us, the PTAT release at 10.9 us and the bank release at 12.6 us, and every output is within 3% of its settled value at 17.2 us. At ss_cold and -40 C the core only comes up at 11.2 us, and the bank is released at 18.0 us (`signoff sim signoff/matte_bias.toml startup --corner tt,ss_cold`).

The CTAT loop measures 59 degrees at 470 kHz in its boosted state at tt and 52 degrees at ss_cold, by hand on the deck of `signoff sim signoff/matte_bias.toml loop_ctat` with ota_ctat's boost tied on, against 73 and 69 degrees at about 170 kHz in its normal state. ota_ptat and its hold are unchanged.

Only a dead core re-arms the start-up. After a 5 us dip to 1.2 V the outputs were back within 3% of their settled value 11.2 us after the supply's return at worst (ss_cold, -40 C), and after a dip to 0.9 V, which kills the core and re-arms the chain, 6.9 us, so no supply detector was built (`signoff sim signoff/matte_bias.toml dip_shallow dip_deep` at the five corners).

After release the start-up reaches the loops and the bank only through open switches and the off injector. The release bench sums all of them, the replica, tie and short switches, the injector, both OTA holds, ota_ctat's boost switches and the bank hold.

The two-phase release does not yet meet its own settling and peak rows at the fast corners. The delays follow the string current, so they are about twice as long at ss_cold as at tt, and they have to fit after a core that comes up at 11.2 us there, while at ff_hot the core is up at 4.7 us and the first two releases fall inside the supply ramp. The figures and attempts are in doc/failures.md.

## Loop bandwidths

With the strong-inversion fingers gm R1 falls to 0.2 to 0.4 and gm R2 to about 3 to 4, and the gate lines carry 9 and 6 pF. The Miller capacitors and tails of the first cut are kept, so the PTAT loop crosses at 75 to 110 kHz and the CTAT loop at 100 to 175 kHz, below the plan's 0.2 MHz, with 55 to 84 degrees of margin at every corner and crossing. The start-up does not need more, since it hands both loops over near their final state.

## Resistors

R1 and R2 are unchanged in ratio, with the unit stripe 21.5 um (was 21.3) and the long R2 stripe 28.5 um (was 28.2). That centres the output before trim, 8.9 to 12.0 uA over the corners, in the range that codes 15 to 0 bring to 10 uA.

## Verification

The project's configuration adds two corners, ss at 1.62 V and 125 C with resistors and capacitors low, and ff at 1.98 V and 125 C with them high. The liveness band of every bench at code 8 is now the range the trim can still bring to 10 uA, 8.42 to 12.70 uA. The loop benches take their operating point from a transient after a supply ramp and check that it has settled. Two rows of the project's own hold the mean trimmed output and the box after trim over 20 mismatch seeds at tt.
