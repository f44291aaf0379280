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

The start-up hands the loops over one at a time, and the outputs stay off until both have settled. While the core is dead it holds everything: ptat_g on the replica, ctat_g tied to ptat_g with rc shorted to ec, and both OTAs with their first stage held. Once the core is up and the supply has stopped rising, three delays in a chain end three holds in turn. The CTAT side goes first, while ptat_g is still on the replica, because I_C = VEB(Q3)/R2 sees I_P only through Q3's bias (40% of I_P moves I_C by about 1.3%). The PTAT side goes next. The bank, held off with its gate line bank_g at VDD, goes last. Both OTAs run boosted from their release until the bank release, so that they can slew their gate lines in the time the chain allows. After the release a supply detector watches VDD, and below about 1.4 V it sets the holds again, so the chain runs from the start once VDD is back.

| Part | Operation |
|---|---|
| Dead detector | Four times the cascoded sense copy against a string of four lvt pfets w=0.42 l=20, so k is high below about 15% of nominal |
| Bias injection | About 2 uA into ibias until the CTAT release, so the bias lines are up before any loop is released, also after a 1 us ramp |
| Slew detector | A 2 pF MIM from VDD into an nfet mirror, against a one-finger copy of ptat_g. While VDD rises faster than about 0.1 V/us it keeps the first delay discharged. It acts only until the CTAT release |
| Supply detector | A 0.30 tap of a res_high_po divider of VDD against a copy of I_P + I_C (4 + 4 gate-line fingers) through a 375 kOhm res_high_po stripe, compared by an lvt pfet pair. Below the trip, supply_low discharges the first delay. It acts only after the PTAT release |
| Delay chain | Three stages, each a MIM capacitor (12, 15 and 20 um square) charged by gate-line fingers on ptat_g and ctat_g (2 + 1, 4 + 2 and 4 + 2), and a Schmitt trigger. k or supply_low discharges the first capacitor and each hold discharges the next, so all three holds are set again in order |
| hold_ctat (first delay) | Ties ctat_g to ptat_g, shorts rc to ec, holds ota_ctat's first stage and keeps the bias injection on. Its end is the CTAT release |
| hold_ptat (second delay) | Keeps ptat_g on the replica (a 36 um stripe) and holds ota_ptat's first stage. Its end is the PTAT release |
| hold (third delay) | Pulls bank_g to VDD through a pfet_01v8 w=4 l=0.5 in output_bank, and boosts both OTAs. Its end is the bank release |
| OTA holds | x is tied to a replica of the OTA's own second stage (full size in ota_ctat, a quarter in ota_ptat), so the output stage sources what it sinks when the hold ends. The replicas stay on, about 3 uA together, so the open hold switches have no voltage across them |
| ota_ctat boost | A second lvt pair with 1 uA tails and a 430 um stripe between its sources (up to 2 uA of slew current, little gm), a second 28/16 output stage, the load resistors shorted, and 15 of the nulling resistor's 60 um shorted |
| ota_ptat boost | Sixteen more tail fingers (three times the tail), and a 28 um stripe across each load resistor |

### Delays charged by the core's current

The delays were first charged by strings of two lvt pfets with their gates at vss. Their current follows the supply and the corner, and at ss_cold it is about 1.8 times weaker than at tt, so the chain that fitted the fast corners ran too long there. Gate-line fingers give a copy of I_P + I_C, which spreads far less. The loops' slew currents come from the same lines, so a chain timed by them also follows the loops' own speed. The bank phase is now the longer of the two late phases, because at ss_cold, 125 C the replica gives only 61% of I_P and ota_ptat has the most to slew there.

### Supply detector

The reference is the output current's own copy through a res_high_po stripe. Since I_P R = dVEB R/R1 and I_C R = VEB R/R2, the reference depends only on resistor ratios and the pnp, and it rises by about 9% from -40 to 125 C. With the divider's tap at 0.30 of VDD, the settled trip lies between 1.27 V (ss, -40 C) and 1.45 V (ff, 125 C), 1.35 V at tt and 27 C, inside the window from the 1.2 V dip to the 1.62 V minimum, where one threshold voltage would have spread 0.26 V. An 8 um stripe at the divider's foot is shorted while supply_low is high, for about 2% of hysteresis.

The detector acts only once the PTAT loop is released. Under the holds the gate lines sit on the tie and the replica, and the copy then runs up to 1.8 times its settled value at ff, -40 C, which would hold the chain at 1.98 V. A dip below the trip sets hold_ctat, and hold_ctat sets the other two, so the bank is off within the dip and the chain runs again from the start when VDD returns. Where the core current nearly vanishes at 0.9 V, at ss_hot_low, 125 C, the reference falls with VDD, the detector lets go within the dip and the chain runs out at 0.9 V. The outputs then peak at 111% on the return. The copy also rises when the loops overshoot after a release, so the detector then re-arms the chain as well.

supply_low is taken from an nfet against a ctat_g finger, because the pair's own output swings only up to its tail. The detector adds about 3.6 uA at tt, 69.7 uA in all where it was 66.1 uA.

### Figures

Each figure is the worst of `signoff sim signoff/matte_bias.toml BENCH --corner tt,ss_cold,ff_hot,ss_hot_low,ff_hot_high -j 3`, at -40, 27 and 125 C where the row asks for them.

| Row | Limit | Worst | Where | Before |
|---|---|---|---|---|
| startup_time | 20 us | 17.7 us | ss_cold, -40 C | 19.4 us |
| startup_settle | 20 us | 18.8 us | ff_hot_high, 125 C | 22.9 us, missed |
| startup_peak | 120% | 104% | ss_hot_low, 125 C | 106% |
| ramp_fast_peak | 120% | 116% | ss_hot_low, 125 C | 135%, missed |
| ramp_slow_peak | 120% | 127%, missed | ff_hot_high, 125 C | 146%, missed |
| dip_deep_peak | 120% | 116% | ss_hot_low, -40 C | 254%, missed |
| dip_shallow_peak | 120% | 115% | ss_cold, 27 C | 220%, missed |
| ramp_fast, dip_deep, dip_shallow recovery | 20 us | 11.7, 9.0 and 10.0 us | ff_hot_high, ss_cold, tt | |
| startup_release | 10 nA | 0.99 nA | ff_hot_high, 125 C | 0.99 nA |
| pm_ptat_loop, pm_ctat_loop | 45 deg | 61.4 and 68.0 deg | ss_cold | 61.6 and 68.2 deg |
| line_regulation | 1% | 0.23% | ff_hot_high | |
| supply_current | 80 uA at tt | 69.8 uA | tt | 66.1 uA |
| range_1ua_startup | 20 us | 18.9 us, with the deck on gear | ss_cold, 125 C | 23.4 us at ss_cold, missed |
| range_change | 20 us | 2.0 us | ss_hot_low | 2.0 us |

One row still misses. During the 1 ms ramp the chain cycles below the trip, from about 0.8 V up to 1.41 V at tt, 27 C. The detector acts only after the PTAT release, and its reference rises only as ota_ptat takes ptat_g off the replica, so it trips after the bank has been released, and the outputs come on in pulses of up to 116% (tt, 27 C) to 127% (ff_hot_high, 125 C) until VDD passes the trip. The bank has to be held off directly by supply_low, which is not tried yet. In the 1 uA range three startup_1ua runs first ended more than 3% off, the worst at ff_hot, -40 C, where the outputs swung by about 2% from one time step to the next under trapezoidal integration. With the deck on gear the row is met at the five corners. The attempts are in the design failures, section "Start-up hand-over in two phases".

The dead detector, the holds, the boost and the loop margins are as before. After release the start-up reaches the loops and the bank only through open switches, the off injector, the switched-off boost devices and the gate-line fingers of the delays and the detector. The release bench sums all of them.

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

## Second output range

A static pin RANGE selects 10 uA (low) or 1 uA (high) on every output. The tester finds the trim code in the 10 uA range as before, and the same code serves both ranges, so the range is a fixed ratio and not a second trim.

### Bank reference

The turnaround still sinks the whole 10 uA sum from bank_g in both ranges. In the 10 uA range one reference unit carries it, as before. In the 1 uA range nine more units join it, ten share the 10 uA, and each output, a unit of the same size, carries a tenth. Every unit is its own pfet_01v8 w=40 l=7 with its own pfet_01v8_lvt w=40 l=1 cascode, the same devices as an output. ptat_g, ctat_g and the sum see nothing of the range, and no output has a switch in it. Only bank_g moves, up by the smaller VSG of a unit at 1 uA.

| Line | 10 uA range | 1 uA range |
|---|---|---|
| range_g, gates of the nine units | held at vdd by a pfet_01v8 pull-up | joined to bank_g by a transmission gate |
| range_c, cascode gates of the nine units | held at vss by an nfet_01v8 pull-down | joined to bank_c by a transmission gate |

The switches are standard-VT devices of 0.42 by 0.5 um and carry no DC current. RANGE comes in through the same inverter and buffer as a trim pin. An off unit has its gate at vdd, and its cascode, fully on, holds its drain at bank_g. We first left the off units' cascodes on bank_c, where they cut off and left each unit's drain floating, and the outputs then rang by 0.3% from step to step under trapezoidal integration (Design failures, "Second range: off units left a floating node"). The driver and the nine units sit after the outputs in the netlist, so the outputs keep the mismatch draws they had before.

The one cost in the 10 uA range is the junction leakage of the nine units' drains into bank_g, about 3.7 nA at 125 C at every process corner. It lowers every output by 0.04% at 125 C and nothing at 27 C, and moves the 10 uA box at ff_hot_high from 1.040 to 1.077% (`box --corner tt` and `--corner ff_hot_high`, before and after). With the junction areas of the nine units set to zero by hand the 125 C output at ff_hot_high came back to its value before the change.

### Ratio and its error

The 27 C accuracy budget uses 2.6% of the 3% in the 10 uA range, which leaves 0.4% for the ratio.

| Part of the ratio | Figure | Run |
|---|---|---|
| Nominal, 10 uA over 1 uA at code 8 | 9.9917 at 27 C, 9.9872 at 125 C (tt) | block runs of `model --corner tt` |
| Nominal, in the harness at each corner | 9.989 (ss_cold) to 10.011 (ff_hot_high) | `range_change` at the five corners |
| Mismatch, each output against a tenth of its 10 uA value | sigma 0.42%, mean +0.08% (tt), sigma 0.34% (ff_hot_high) | `match` and `match_1ua`, 20 seeds each |
| Mismatch, mean of the eight outputs | sigma 0.32% (tt), 0.28% (ff_hot_high) | the same runs |

The mean of eight stands for the reference alone, one unit at 10 uA against the mean of ten at 1 uA, and sits inside the 0.4%. Each output adds its own change of mismatch between 10 uA and 1 uA, which puts the sigma of a single output at 0.42%, at the edge of the budget. The mismatch figures pair the outputs of `match` and `match_1ua` seed by seed, since both draw the same seeds.

### Outputs at 1 uA

Every bench named in this section ran as `signoff sim signoff/matte_bias.toml BENCH --corner CORNER -j 2`, with `--samples 0` except for the matching benches, on the schematics with bjt_core extracted.

The outputs and the reference units run in moderate inversion at 1 uA. Their mismatch sigma is 0.48 to 0.74% over the corners, within the 1% row. At 1 uA the output cascode's VSG is smaller, so with the cascode line unchanged the output device keeps more of the stack and the cascode less. At VDD - 0.5 V the cascode is closer to triode than in the 10 uA range, and the load change is 0.18 to 0.47% against 0.10 to 0.18% at 10 uA. That is within 1%, so bank_c is left as it is.

### Rows

Each row runs at every corner of the configuration. The function and box rows come from the tester, which finds the code in the 10 uA range and then reads the outputs with RANGE high. The box in the 1 uA range is taken on each output, the worst of eight.

| Row | Limit | Bench | Worst | Where |
|---|---|---|---|---|
| range_1ua_iout | 0.97 to 1.03 uA | function_1ua, `python3 -m tools.tester function --range high` | 0.9899 uA (greatest 1.0048) | ss_cold (ff_hot) |
| range_1ua_box | 2.5% | box_1ua, `python3 -m tools.tester box --range high` | 1.082% | ss_hot_low |
| range_1ua_line | 1% | line_1ua, benches/line_1ua.sp | 0.171% | ss_cold |
| range_1ua_load | 1% | load_1ua, benches/load_1ua.sp | 0.468% | ff_hot |
| range_1ua_matching | 1%, mean of 20 seeds | match_1ua, benches/match_1ua.sp | 0.744% | ss_cold |
| range_change | 20 us | range_change, benches/range_change.sp | 2.01 us | ss_hot_low |
| range_1ua_startup | 20 us, within 3% | startup_1ua, benches/startup_1ua.sp | 23.27 us, missed | ff_hot_high, -40 C |
| range_1ua_supply_current | reported | iq_1ua, benches/iq_1ua.sp | 42.9 to 67.4 uA | ss_cold, ss_hot_low |
| range_1ua_trimmed_mean_mismatch (tt only) | 0.97 to 1.03 uA, every one of 20 seeds | function_1ua | 0.9838 uA (greatest 1.0094) | tt, 20 seeds |
| range_1ua_box_mismatch (tt only) | 2.5%, every one of 20 seeds | box_1ua | 1.649% | tt, 20 seeds |

The start-up row misses at ss_cold and ff_hot_high in the 1 uA range as it would in the 10 uA range, because the outputs overshoot after the start-up's release (Design failures, "Second range: start-up within 3%"). It waits on the start-up hand-over.

The chip model takes RANGE and divides its outputs by RANGE_RATIO (1 + RANGE_TC1 dT + RANGE_TC2 dT^2), fitted from a second bank in the 1 uA range in the model's block runs. model_agreement is the worse of the two ranges, each in % of its own nominal output.

## Before the leaves are drawn

These changes come before any more leaves are drawn, because a drawn leaf is expensive to change. Where they replace a part described above, this section is the current one.

### Range switch

The nine range units now join bank_g through one 10/0.5 nfet_01v8, 0.3 to 2 kOhm over the corners, in place of the 0.42/0.5 transmission gate. That resistance sits inside the reference's diode loop, in series with the 20 pF of range_g, and the small gate made a ring of about 1 us that threw the outputs to 2.7 times their new value after a change to 1 uA. The switch's gate rises through a 0.42/20 pfet at 9 to 32 V/us, so the switch turns on as a follower and bank_g rises no faster than its gate, where a switch closed at once lifted bank_g by 0.4 V in a few ns. range_c joins bank_c through a 0.42/16 transmission gate, which takes about a microsecond, so bank_c no longer drops by 0.37 V at the edge. Two rows hold the shape of a change (range_change_spike and range_change_return), and range_leakage holds the current into bank_g from the idle units in the 10 uA range at 125 C, 3.59 nA at every corner.

| Line | 10 uA range | 1 uA range |
|---|---|---|
| range_g, gates of the nine units | held at vdd by a pfet_01v8 pull-up | joined to bank_g by a 10/0.5 nfet whose gate is ramped |
| range_c, cascode gates of the nine units | held at vss by an nfet_01v8 pull-down | joined to bank_c by a 0.42/16 transmission gate |

### Test copies in mission mode

The test copies conduct only while TEST_RST_N is high. test_mux takes the pin through an inverter and buffer, and while it is low both the transmission gate and the dump of each copy are open, so the copy pulls its drain up to vdd and carries only leakage. In test mode the copies are steered exactly as before. The tester raises TEST_RST_N at 40 us, once the part has settled, waits 12 us, and reads the trimmed outputs with TEST_RST_N low. Entering and leaving test mode each move the outputs once, by up to 5%, for under 6 us.

| Cell | Ports |
|---|---|
| test_mux | ptat_test ctat_test sel_ptat sel_ctat itest test_rst_n vdd vss |

### Supply detector

The supply detector of the start-up section is replaced. The new one is a bandgap comparator of its own, fed from VDD through a divider, and it acts at all times, because its reference no longer comes from the gate lines, which sit on the tie and the replica under the holds and collapse with the core in a dip. It trips at 1.53 V rising at -40 C and 1.47 to 1.51 V at 125 C, and falls back at 1.36 to 1.45 V. A low supply or a dead core raises one node, rearm, which discharges all three delays at once and pulls the bank hold on directly, so a re-arm cuts the bank before the replica and the tie move the gate lines. The slew detector is unchanged. The start-up draws less than before, and the supply current less the outputs is 58.7 uA at tt in both ranges.

### Tester and benches

The tester reads both ranges from one power-up: the trimmed outputs in the 10 uA range, then RANGE rises at 60 us and the 1 uA range is read from 70 us. The 1 uA rows that read function_1ua and box_1ua now read the function and box benches, and the mismatch rows on the mean output after trim read the box's own 27 C point, so the function bench runs no mismatch samples. Every run uses gear integration and KLU, set once in each configuration. The chip model's three block analyses and its eight transistor temperatures run at once, each in its own ngspice.
