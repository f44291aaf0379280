# Design failures

Each entry is a failure we met while building the first cut, with its cause and the fix. The runs named are `signoff sim signoff/matte_bias.toml BENCH --corner CORNER` unless said otherwise.

## Bias reference diode left unconnected

The first transient stayed dead, with vbn at 11 mV. The ibias port of `bias` went nowhere, because the diode was drawn between vbn and vss. The diode now sits on ibias, and vbn is taken from it through the filter resistor.

## Start-up sense left unconnected

With the core overdriven, the kick never let go. The isense port of `startup` was not tied to the sense diode. Fixed by wiring the diode to isense.

## Pull-ups off at low supply

During the ramp the kick and tie gates stayed near 0 V, so the kick only fired late, near VDD = 1.3 V. The pull-ups were pfet_01v8 devices with their gates at vss, which are off until VDD passes their threshold of about 0.9 V. They are now strings of lvt devices, on from about 0.5 V.

## OTA sinks latched the gate lines low

Once the kick had overdriven the core, ptat_g stayed at 0.1 V. The uncascoded ibias copy carried hundreds of microamps, vbn rose to 1.35 V, and the OTA second-stage sinks held the gate lines down harder than the output PMOS could pull them up. We tried a push-pull sink driven from the first stage instead. It removed the latch, but the sink path bypasses the Miller capacitor and threw ctat_g 0.35 V past its final value at release. We went back to the vbn sink and put about 100 kOhm in series with the bias diode in `bias`, which squeezes the ibias copy out of saturation near ten times its nominal current.

## A second loop through the bias line

The first Tian-probe run of loop_ptat at tt gave -1.7 degrees of phase margin, and the PTAT loop rang in the transient. ptat_g sets ibias, ibias sets vbn, and vbn sets the sink current of ota_ptat, so a positive loop closes at the same output with a gain near 2 at the crossover. A break at the OTA input had hidden it. The vbn filter is now about 190 kOhm against 3.2 pF of MIM and the gate load, a pole near 140 kHz, and loop_ptat gives 58.9 to 60.6 degrees at the three corners.

## Tie half on at low supply

The line bench at tt read I_C 19% high at 1.62 V and the circuit failed its liveness check. The window comparator that holds the tie had its upper threshold at 180% of the sense current, and the pull-up current falls with the supply, so at 1.62 V the comparator sat at mid-rail and the tie was half on. The thresholds are now 40% and 300% of nominal.

## ota_ctat output reversal at high common mode

After the kick the overdriven converter can lift rc above 1.1 V. The input pair's tail then rises with it, the first-stage output can't fall below it, and the pfet_01v8 second stage turns off while the sink pulls ctat_g down. The loop drives the wrong way until rc falls. An lvt load and second stage removed this, but the larger gate area cut the PTAT loop's margin to 38 degrees, so we went back. The tie now holds ctat_g to ptat_g, and shorts rc to ec, until the core current is back inside its window, which keeps rc low during the kick.

## ota_ctat windup during the tie

While the tie holds ctat_g, ota_ctat sees rc tens of millivolts off ec and winds its Miller capacitor up. At release it throws ctat_g off, and at about 0.03 V/us it takes 10 to 20 us to come back. Shorting rc to ec while tied removed most of it. The rest still shows in the startup bench: t90 is 20.8 us at ss_cold, -40 C, and the outputs settle within 10% only after 17 to 31 us at the three corners. startup_time stays open.

## Start-up still slow after the tie

startup_time misses at ss_cold, -40 C with t90 at 20.8 us, and the outputs stay more than 10% off their final value for 17 to 31 us at the three corners (settle_us in the startup bench). The kick overdrives the core, eb and rc rise above 1.2 V, and both OTAs lose their pull-up until the overdrive has decayed. We tried four fixes in the startup bench, none of which is kept.

| Attempt | Result |
|---|---|
| A pfet pull-up on ptat_g while the sense copy is above 300% | Kick and pull-up took turns, a relaxation oscillation at ss_cold, t90 30.5 us |
| lvt load and second stage in the OTA | Settling 16 to 18 us at ss_cold and tt, but PTAT loop margin 25 to 44 degrees, and ff_hot failed its liveness check |
| An lvt follower from VDD to the OTA output with its gate on inp | At ss_cold rc saturates near VDD, so the follower can lift ctat_g only to 0.8 V, still overdriven |
| Tie brought back by an rc-above-ec detector | The tie and the detector chattered at tt, and ss_cold stopped with a time-step error |

A weaker kick with the tie held only below 40% of nominal gave t90 of 8 to 10 us, but the outputs then ran at up to four times nominal for 20 us, so a pass on t90 there would hide a reference that is not up. The row stays open.

## Tester read the copies before the CTAT loop had settled

The function bench at ss_cold read 14.6 uA at code 8 and called the circuit dead. The reading window at 24 to 28 us fell inside the slow CTAT settling at 1.62 V. The tester now waits until 40 us before it reads, and the trimmed run until 56 us.

## Liveness band too narrow for I_C

The release bench at tt, -40 C failed its liveness check with a live circuit, because I_C was held to 20% of a single 4.65 uA. I_C moves from 58.6% to 34.6% of the output over temperature by design. The check now takes the nominal as the design's share of the measured output at the bench's temperature.

## Tester copies in weak inversion

Over 20 seeds at tt the tester picked codes 4 to 8 and one output landed at 9.525 uA after trim. Every gate-line finger was a pfet_01v8_lvt w=1 l=2 near gm/I of 14 /V, so a 40-finger copy carried 1.7% sigma and each test copy differed from its sum copy by 2 to 3%. The finger is now w=0.5 l=16, in strong inversion at gm/I near 5 /V, which puts a copy near 0.3% sigma (`signoff sim` of function at tt with 20 samples: trimmed outputs 9.80 to 10.22 uA). The bank reference and outputs went from 20/3.5 to 40/7 at the same W/L, because the reference's mismatch reaches every output at once.

## Mirror fingers at the edge of saturation

With the long fingers the cascode lines left the mirror devices only 0.03 V above their saturation voltage, and the CTAT converter 0.015 V below it at ss_cold. The cascode diodes in `bias` went from w=1 l=10 to l=20, with the CTAT one narrower (w=0.7) because I_C runs 1.4 times I_P at -40 C. Each mirror finger now keeps 0.15 V of margin at ss_cold and the cascodes 0.3 V.

## nfet_01v8 w=0.42 l=20 has no valid model at ss

A long nfet current sink in the start-up made every ss run fail at the operating point. The kit's bin for w=0.42 l=20 gives Pclm = -0.0043 at ss, which ngspice rejects as fatal. The start-up no longer uses that size.

## Start-up attempts with the power-up hold

The first cut's kick pulled ptat_g to ground while VDD was still low, and its tie window latched on at ss, 125 C, 1.62 V. We replaced the window with a hold that only a dead core sets, and tried these ways of bringing the core up under it, at ss_cold, -40 C in a probe deck.

| Attempt | Result |
|---|---|
| Bias both OTAs through vbn and lift ea above eb, so ota_ptat pulls ptat_g itself | The OTA slews through the mirror's dead zone and overshoots, outputs 415% of their final value, t90 17 us |
| The same with equal injection into ea and eb | No change, the OTA saturates on a 30 mV error while the mirror is off |
| ptat_g switched onto a 40-finger replica diode fed by a 271 kOhm resistor | The unbiased OTA output stages source more than the replica sinks, and ptat_g stays 0.26 V above it |
| A replica of 240 fingers at 30 uA, OTA first stages shorted x to out while held | The core sits at its pre-bias, but at release each second stage has to move its gate by a VT and ptat_g drops 0.16 V, outputs 250% |
| The same with x shorted to d, the first stage held at its balanced point | Peak 115 to 125% at ss_cold, t90 15 to 20 us, limited by vbn rising at only 0.17 V/us |
| Plus 2 uA into ibias while the core is dead, a cascoded sense copy and a Schmitt trigger on the release | t90 13 to 16 us at ss_cold and 9 to 12 us elsewhere; kept |

The CTAT loop still overshoots after release at fast and hot corners, because the tie gives I_C = I_P while the design needs 0.53 to 1.42 times that, and ota_ctat can't correct a 50% error without slewing.

## Loop benches on an unsettled operating point

The loop decks set their operating point by .nodeset, and at ff, 1.98 V the op fell back to a transient op that stopped before rc had settled on ec, so the AC figures were wrong. Nodesets taken from a settled transient made Newton converge only when all of about 180 nodes were set, and ngspice can't load them from a file during a run. The decks now take a transient op after a 10 us supply ramp, read it at 200 and 250 us, and fail unless the two agree. Trapezoidal integration left the core current 0.9 uA off at ss_cold in that state, so they use gear.

## Offset attempts in the loop amplifier

| Attempt | Result |
|---|---|
| Degenerated load and degenerated output device, pfet_01v8 | 0.60 and 0.67 mV, but 0.27 mV of systematic offset, 20 and 10 degrees at tt and a latch at 36 uA at ss_cold |
| Degenerated lvt load and output device | Both loops oscillated, 0.55 V peak to peak on ptat_g |
| Degenerated load with the first cut's output device | Stable, but 0.45 to 0.74 mV of systematic offset and 0.11 V left on the pair at ss_cold |
| 400 um2 pair in ota_ctat | CTAT margin 52 degrees at tt and 44 at ss_cold |

The kept design degenerates the load only, runs it at a quarter of the output device's finger density so the second stage stays balanced, and uses 20/20 and 14/14 pairs.

## Layout against the schematic

LVS refused the schematic of bjt_core while it still had its wire-estimate capacitors, which no layout draws, so they were removed once the core was drawn. The first draw had 172 contact spacing errors from guard-ring contacts at the licon pitch (0.34 um) under mcon, now at 0.36 um, and off-grid points from halving odd coordinates, now snapped to 5 nm.

## Trim steps read on a code edge

The settle check of the trim bench first failed at code 14 at tt, because its reading window ended on the edge to code 15. The windows now end 0.25 us before the next code, and each code is held 6 us, since code 8 at ss_cold still moved by 0.021% in a 4 us hold.

## Bank block benches with the new finger

bank_line and bank_load, which emulate the gate lines with ideal sources, stop with 'timestep too small' at the end of the supply ramp since the emulation uses the w=0.5 l=16 finger. A wider drop in the emulation and gear integration did not help. The emulation has no dead state, so both benches now sweep in DC, the supply from 1.62 to 1.98 V and the output from 0.3 V to VDD - 0.5 V, and give 0.14 to 0.17% (line) and 0.10 to 0.15% (load) at tt, ss_cold and ff_hot.

## Ideal loops in the model's block runs

The model's block deck first closed both loops with plain controlled sources of gain 1e5. ngspice solved some temperatures with the gate line at hundreds of volts and a core current of half its value. A tanh output bounded by the rails, as the OTA's, removed those solutions. Every point of the temperature sweep still needs true gmin stepping, about 2 s a point, whatever the gain (1e5, 1e4 and 2e3 were tried), while the core alone with fixed sources solves in milliseconds. The sweep runs in 15 C steps to keep the deck near 25 s.

## Laws of the chip model

dVEB over T missed a straight PTAT law by 0.11%, because I_P rises with temperature and dVEB/T with it. dVEB is now T (slope + curvature (T - T0)) + offset, which fits within 0.002%. VEB(Q3) fits gap + slope T + curvature T ln(T/T0) within 0.005%.

## Icarus and the model

Icarus runs no `always @*` block at time zero, so the model's first outputs read zero until an input moved, and it takes no unpacked array parameter. The model is written in continuous assignments, and the model bench keeps its temperatures in a variable.

## Logic bench

The first compile stopped on `inside`, a SystemVerilog keyword, and on task arguments named `before` and `after`. A string array initialised inside an initial block needed an explicit lifetime, so the list of bad frames moved to module scope.

## Flow of test_ctrl

The platform's adder map turned the bit counter's increment into half adders, one with an unused sum output whose net has no wire, which OpenSTA reported as an unannotated driver. `ADDER_MAP_FILE` is left empty. A copy of the project under a path with a space stopped make, because the flow passes paths unquoted, so the flow bench refuses such a path with a failing figure.

## Noise bench

Through benches/harness.inc the second analysis of a run logged that the Icarus design had already run and could not be reused, which left test_ctrl dead and the selects at mid-supply. The noise deck wires the blocks itself with both selects tied low, as in mission mode. Its liveness check first used the 27 C share of I_C and called a live part dead at 125 C. It now uses the share at the run's temperature, as the other decks do.

## Start-up fault that did not stick

A planted fault that turned off the dead detector's pull-up string, and one that left the replica's foot switch open, both still started the core, through the power-up hold and the bias injection, in 11 to 16 us at tt. The start-up is redundant in that way, so the planted fault ties off the replica's switches and the injection together. With it the core stays dead, and the startup bench then lost its crossing measures, which voided the run instead of failing the row. The crossing measures now start from a failing value and are listed as may_fail.

## Selecting a test copy stepped every output

With test_frames rebuilt around the whole reference, every output stepped by 2.63% at tt, 3.09% at ss_cold and 2.59% at ff_hot_high when a test copy was selected or released, and the gate lines moved by 9 to 27 mV (`signoff sim signoff/matte_bias.toml test_frames --corner tt`, then `--corner ss_cold,ff_hot_high`). The copies were switched at their cascode gates, so their 40 fingers went between triode and saturation and moved their channel charge onto ptat_g and ctat_g, while test_mux's comment said that they did not glitch. The copies now sit in output_bank and conduct at every select, and test_mux steers each at its cascode's drain, to ITEST or into vss. The same runs now give 0.003 to 0.006%, with the gate lines still within 13 uV, for 10.4 uA more supply current.

## R1 and R2 centroids apart in the core

R1 was two adjacent stripes at the middle of the row and R2's long stripe sat at one end, so the length-weighted centroids were 1.3 um apart and the long stripe ran 7 um past its 21.5 um dummy. With the long stripe kept at the end beside a dummy of its own length, no placement of R1's two stripes came closer than 0.31 um, because R2's extra length pulls its centroid off any stripe position. The long stripe now sits in the middle between two 28.5 um dummies, centred on the unit stripes' middle, with R1 nine pitches either side (0.000 um printed by the layout script, DRC clean and LVS matched in `signoff run signoff/bjt_core.toml --only drc,lvs`).

## Second range: off units left a floating node

With the nine range units' cascodes on bank_c in the 10 uA range, an off unit's cascode cut off and its drain floated at about 0.8 V with nothing but gmin on it. Every output then rang from step to step under trapezoidal integration, 10.114 to 10.178 uA about the right mean at 1.62 V in the line bench at tt, and line_regulation read 0.199% against 0.151% before the change. The supply current's mean was unchanged. With the units removed by hand the ringing went away, and with their gates tied to vdd or their cascodes tied off it stayed. The cascodes of the nine units now have their own line, range_c, held at vss in the 10 uA range, so an off unit's cascode is fully on and holds its drain at bank_g. The line bench at tt then gave 0.1505% again.

## Second range: junction leakage at 125 C

In the 10 uA range every output at 125 C reads 0.038% lower than before the range was added, at tt (9.8046 to 9.8009 uA) and at ff_hot_high (9.8583 to 9.8546 uA) alike. The box at ff_hot_high went from 1.040 to 1.077%. It did not follow the process corner, and with the nine units' junction areas set to zero by hand it vanished, so it is the drain junctions of the nine units leaking about 3.7 nA into bank_g. We kept it. Any unit on bank_g brings its junctions, and 0.04% at 125 C is small against the 2.5% box.

## Second range: mismatch draws moved

With the range units ahead of the outputs in output_bank, output_matching at tt read 0.286% against 0.312% before, with the same seeds, because the kit draws mismatch in instance order and the outputs got new draws. The driver and the range units now come after the outputs, and output_matching at tt reads 0.3116% again.

The test copies in test_mux come after output_bank in the netlist, so the nine range units still move their mismatch draws. trimmed_mean_mismatch at tt now reads 9.832 to 10.084 uA over its 20 seeds, a new draw of the same statistics, and stays within its 9.7 to 10.3 uA.

## Second range: range change read a drifting state

The first range_change bench required the 10 uA outputs at the end to come back within 0.3% of their value before the first edge, at 49 us. At ff_hot_high the outputs were still 0.33% below their final value at 49 us, so a live part printed the failing 1000 us. Each range is now judged settled over its own last 10 us, and the first edge comes at 60 us. ngspice's `meas when` with `from` also failed with "out of interval" for crossings inside the window, so both settling figures are taken from the last time step outside the 3% band.

## Second range: start-up within 3%

range_1ua_startup counts the last time any output is outside 3% of its final value after the 10 us ramp. It misses at ss_cold (21.45 us at -40 C, 20.61 us at 27 C) and at ff_hot_high (23.27, 21.23 and 21.83 us at -40, 27 and 125 C), from `signoff sim signoff/matte_bias.toml startup_1ua --corner ss_cold` and `--corner ff_hot_high`. The outputs overshoot after the release, to 147% at ss_cold and 351% at ff_hot_high at -40 C, and come back within 3% only once the CTAT loop has corrected ctat_g. That is the overshoot that the plan's start-up hand-over is meant to remove.

| Attempt | Result |
|---|---|
| Range units' cascodes on bank_c | 21.45 us at ss_cold, -40 C, and 23.26 us at ff_hot_high, -40 C |
| Range units' cascodes on range_c, held at vss in the 10 uA range | 21.45 us and 23.27 us, unchanged |
| The same deck with RANGE low, ss_cold, -40 C, by hand | 21.56 us: the 10 uA range settles no sooner, so the bank is not the cause |

The row stays missed until the start-up hands over near the loops' final state.

## Supply current read at one time step

The iq bench reads i(vdd) at 49 us, and i(vdd) rings by about 1 uA from step to step under trapezoidal integration. Its figure at tt read 52.79 uA before the range and 53.13 or 53.48 uA after, while the mean over 40 to 49 us was 134.0687 uA before and 134.0684 uA after. iq_1ua averages i(vdd) over 40 to 49 us.

## Start-up hand-over in two phases

The start-up now releases the CTAT loop first, then the PTAT side, then the bank (see the start-up section of the plan changes). These failures came up while we built it, in `signoff sim signoff/matte_bias.toml startup` at the corners named, with the holds, gate lines and OTA nodes probed by hand in the run's deck.

The boosted tail stalled the first stage. With six times the tail through ota_ctat's 627 um load resistors, d fell to 0.2 V, below what m2 needs, and ota_ctat sat 60 mV off balance with I_C 8% low for 2 us at tt, -40 C. The load resistors are now shorted while boosted.

The OTA holds left the output stages unbalanced. With x shorted to d, x settles against the Miller capacitor at only 0.05 V/us, and at release ota_ctat's second stage sourced 0.25 uA against a 1.84 uA sink at tt, -40 C. The sink then pulled ctat_g the wrong way at 125 C (I_C from 119% to 179%). In ota_ptat x sat 0.15 V above the balance at 125 C and threw I_P from 69% to 117%. Each x is now held on a replica of its own second stage.

The replica first had a switch in its sink, so that it drew nothing after release. xb then crept up, the open hold switches leaked into x, and loop_ctat at ss_hot_low failed its settled-state check (rc - ec moved by 25 uV between 200 and 250 us). The replicas now stay on.

Loops released inside the supply ramp lost their gate lines. At ff_hot the core is up 4.7 us into the ramp, the chain released both loops before 10 us, the gate lines could not follow VDD, rc rose 0.9 V above ec and ota_ctat reversed, with outputs at 314%. A slew detector now holds the first delay while VDD rises.

Slew and margin traded against each other in the boosted ota_ctat. Its pair runs in weak inversion, so more tail current raises the crossover as much as the slew rate: six times the tail gave 38 degrees at tt. A degenerated second pair gives slew current with little gm. Its current then outran the 16 sink fingers at ss_cold, -40 C, where ctat_g must fall, x ran past the output device's threshold and I_C stayed 46% low. A second output stage switched in with it doubles the sink. With a 215 um degeneration stripe the boosted loop had 23 degrees at ss_cold, with 430 um it has 54.

After a 1 us ramp the core is up at 1.3 us while the bias lines are still at half their level, and loops released on them reached 274% at ff_hot_high, 27 C. The bias injection now runs until the CTAT release, which brought that to 135%.

A short first delay let the tie go at power-up. With an 8 um capacitor the first delay charged past its trigger at ff_hot, 125 C before k rose, hold_ctat never went high and the outputs reached 206%.

### Attempts

Each row is one `signoff sim signoff/matte_bias.toml startup --corner tt,ss_cold,ff_hot,ss_hot_low,ff_hot_high` run. The delays are the three MIM squares of the chain in um.

| Attempt | Delays | t90, worst | Settling, worst | Peak, worst |
|---|---|---|---|---|
| Boost by 10 tail fingers and a second stage, slow chain | 22, 22, 30 | 26.9 us, ss_cold, -40 C | 27.1 us, ss_cold, -40 C | 142% ff_hot_high, 125 C |
| The same, short chain | 14, 16, 20 | 19.3 us, ss_cold, -40 C | 23.1 us, ff_hot_high, 125 C | 331% ff_hot_high, 27 C |
| Dead detector at 30% of nominal | 18, 20, 26 | 23.4 us, ss_cold, -40 C | 29.4 us, ff_hot_high, 125 C | 229% ff_hot_high, 125 C |
| Boost by 4 tail fingers | 14, 16, 20 | 19.2 us, ss_cold, -40 C | 22.4 us, ff_hot_high, 125 C | 314% ff_hot_high, 27 C |
| Slew detector, replica holds, ota_ptat boosted | 12, 16, 18 | 18.5 us, ss_cold, -40 C | 21.7 us, ss_cold, 125 C | 148% ff_hot_high, 125 C |
| Slew pair, second stage, boost until the bank release | 12, 18, 18 | 19.8 us, ss_cold, 125 C | 23.4 us, ss_cold, 125 C | 114% ff_hot_high, 125 C |
| Shorter chain | 10, 16, 15 | 17.9 us, ss_cold, 125 C | 22.3 us, ss_cold, 125 C | 127% ss_cold, 125 C |
| 36 um replica stripe | 12, 18, 18 | 19.5 us, ss_cold, 125 C | 22.8 us, ss_cold, 125 C | 108% ff_hot_high, 125 C |
| Injection until the CTAT release | 12, 18, 18 | 19.4 us, ss_cold, 125 C | 22.9 us, ss_cold, 125 C | 106% ss_hot_low, 125 C |
| Supply detector added, delays as before | 12, 18, 18 | 19.8 us, ss_cold, 125 C | 22.5 us, ss_cold, 125 C | 106% ss_hot_low, 125 C |
| Late two delays charged by 2 + 1 gate-line fingers | 12, 18, 18 | 20.5 us, ss_cold, -40 C | 23.0 us, ss_cold, 125 C | 108% ss_hot_low, 125 C |
| Late two delays charged by 4 + 2 fingers | 12, 18, 18 | 17.6 us, ss_cold, -40 C | 20.5 us, ss_cold, 125 C | 105% ss_hot_low, 27 C |
| 4 + 2 fingers, shorter PTAT phase, longer bank phase | 12, 15, 20 | 17.5 us, ss_cold, -40 C | 18.0 us, ff_hot_high, 125 C | 104% ss_hot_low, 125 C |
| Kept: first delay also charged by fingers, 2 + 1 | 12, 15, 20 | 17.7 us, ss_cold, -40 C | 18.8 us, ff_hot_high, 125 C | 104% ss_hot_low, 125 C |

With the pfet strings, startup_settle missed at ss_cold only (21.3 to 22.9 us). There the core comes up 11.5 us into the ramp, the string-charged delays ran about 1.8 times longer than at tt, and the bank is released at 17.8 us with the outputs 1.3 us from their level (bank_g has to fall about 1.2 V). The loops are within about 7% then, the boost ends at the bank release, and the loops, back at their normal bandwidth, take another 3 to 4 us to come within 3%. A shorter chain lets the bank go before the loops have settled at 125 C (peak 127%), and t90 at ss_cold, 125 C was already at 19.4 us against the specification's 20. Charged by gate-line fingers, the chain spreads far less over the corners, and with the PTAT phase shorter (15 um) and the bank phase longer (20 um) the outputs settle within 18.8 us at every corner.

The dip rows showed that a re-arm was needed. After a 5 us dip to 0.9 V the core stayed alive at ff_hot_high, -40 C, the OTAs wound their gate lines to the rails, and the outputs overshot to 254% on the supply's return, and to 220% after a dip to 1.2 V. At ff_hot_high, -40 C during the 1 ms ramp the holds were already low below 1 V, because the dead detector's pull-ups are too weak there to hold the first delay discharged, and the loops were released at 1.4 V with the outputs at 146%.

Letting the slew detector act on the supply's return did not help. With ptat_g wound to 0 V in the dip, its one-finger copy outweighs the MIM's current on the return edge, and the peak stayed at 257% at ff_hot_high, -40 C.

The first supply detector took its output through an inverter and acted at all times. Its output swings only up to the pair's tail, about 0.95 V at 1.62 V, near the inverter's threshold, and under the holds the reference copy runs well above its settled value, so the chain cycled without end at ss_cold, 125 C and at ff_hot_high, -40 and 125 C. An nfet against a gate-line finger now gives a full swing, and the detector acts only after the PTAT release.

With the late two delays charged by fingers and the first still by its pfet string, a 0.9 V dip at ss_hot_low, 125 C peaked at 141%. The core current there falls to almost nothing at 0.9 V, so the reference copy falls with VDD and the detector lets go inside the dip, and the chain ran out within the dip. On the return the bank was released on loops that had not settled, and the overshoot tripped the detector and ran the chain once more. With the first delay also charged by fingers the chain still runs out within the dip there, and the outputs peak at 111% on the return. We have not traced why the peak came down.

The 1 ms ramp still misses, now at 116 to 127% over the corners, where it was 100% at tt, 27 and 125 C and 136% at tt, -40 C before the detector (`ramp_slow --corner tt` on the earlier design). Probed by hand at tt, 27 C, the chain cycles from about 0.8 V to 1.41 V. It runs out, the bank comes on, and only then does the detector trip and set the holds again, because its reference copy rises only once ota_ptat has taken ptat_g off the replica, and the detector acts only after the PTAT release. The outputs come on in pulses, the last of them 116% at 1.41 V. A discharge of the bank delay by supply_low itself would keep the bank off below the trip, and is the next thing to try.

Two rows broke on the numerics alone with the fingers and the detector together. loop_ptat at tt failed its transient operating point (timestep too small at isense), while each change alone passed at 62.6 to 62.9 degrees. With the detector's output load moved from a ptat_g finger to a ctat_g finger it passes at every corner. The 1 uA outputs swing by about 2% from one time step to the next under trapezoidal integration at the end of three startup_1ua runs (ff_hot, -40 C, the worst), and the ring's upper edge then reads as an output outside 3% at 80 us. The ring sets in well after the bank release with every node settled, and we have not found which node starts it.

| Row | Attempt | Worst |
|---|---|---|
| ramp_fast_peak | boost by 4 tail fingers | 333% ff_hot_high, 27 C |
| ramp_fast_peak | slew detector, slew pair, 36 um replica stripe | 274% ff_hot_high, 27 C |
| ramp_fast_peak | injection until the CTAT release | 135% ff_hot_high, 27 C |
| dip_deep_peak | boost by 4 tail fingers | 258% ff_hot_high, -40 C |
| dip_deep_peak | slew detector, slew pair, 36 um replica stripe | 254% ff_hot_high, -40 C |
| dip_deep_peak | injection until the CTAT release | 254% ff_hot_high, -40 C |
| dip_shallow_peak | boost by 4 tail fingers | 224% ff_hot_high, -40 C |
| dip_shallow_peak | slew detector, slew pair, 36 um replica stripe | 221% ff_hot_high, -40 C |
| dip_shallow_peak | injection until the CTAT release | 220% ff_hot_high, -40 C |
| dip_deep_peak | slew detector also on the supply's return | 257% ff_hot_high, -40 C |
| dip_deep_peak | supply detector, tap 0.27, inverter output, acting at all times | 1000% (chain cycling) ss_cold and ff_hot_high, 125 C |
| dip_deep_peak | supply detector, tap 0.30, acting after the PTAT release | 110% ff_hot, 125 C |
| dip_shallow_peak | the same | 112% ff_hot, 27 C |
| dip_deep_peak | and the late two delays charged by fingers, 12, 15, 20 | 141% ss_hot_low, 125 C |
| dip_deep_peak | and the slew detector also on the supply's return | 141% ss_hot_low, 125 C |
| ramp_fast_peak | late two delays charged by fingers, 12, 15, 20 | 117% ff_hot, 125 C |
| ramp_fast_peak | kept, first delay also charged by fingers | 116% ss_hot_low, 125 C |
| ramp_slow_peak | kept | 127% ff_hot_high, 125 C |
| dip_deep_peak | kept | 116% ss_hot_low, -40 C |
| dip_shallow_peak | kept | 115% ss_cold, 27 C |

The kept design at the five corners, each figure from `signoff sim signoff/matte_bias.toml BENCH --corner tt,ss_cold,ff_hot,ss_hot_low,ff_hot_high -j 3`, at -40, 27 and 125 C where the row asks for them. The ramps count recovery from VDD crossing 1.62 V (or the top of the ramp at a 1.62 V corner), the dips from the end of a 1 us rise back to VDD, after a 1 us fall and 5 us at the dip level. One 1 ms ramp takes about 9 s at tt with a 0.2 us step.

| Row | Limit | Worst | Where |
|---|---|---|---|
| startup_time | 20 us | 17.7 us | ss_cold, -40 C |
| startup_settle | 20 us | 18.8 us | ff_hot_high, 125 C |
| startup_peak | 120% | 104% | ss_hot_low, 125 C |
| ramp_fast_recovery | 20 us | 11.7 us | ff_hot_high, -40 C |
| ramp_fast_peak | 120% | 116% | ss_hot_low, 125 C |
| ramp_slow_recovery | 20 us | 0 us | every run |
| ramp_slow_peak | 120% | 127%, missed | ff_hot_high, 125 C |
| dip_deep_recovery | 20 us | 9.0 us | ss_cold, 125 C |
| dip_deep_peak | 120% | 116% | ss_hot_low, -40 C |
| dip_shallow_recovery | 20 us | 10.0 us | tt, 27 C |
| dip_shallow_peak | 120% | 115% | ss_cold, 27 C |
| startup_release | 10 nA | 0.99 nA | ff_hot_high, 125 C |
| pm_ptat_loop | 45 deg | 61.4 deg | ss_cold |
| pm_ctat_loop | 45 deg | 68.0 deg | ss_cold |
| line_regulation | 1% | 0.23% | ff_hot_high |
| supply_current | 80 uA | 69.8 uA at tt (87.9 at ss_hot_low) | tt |
| range_1ua_startup | 20 us | 80 us, ringing | ff_hot, -40 C |
| range_change | 20 us | 2.0 us | ss_hot_low |

### Planted fault

The first planted slip was the release order swapped, the PTAT side released before the CTAT side. With both OTAs boosted until the bank release it changed little: at tt, ss_cold and ff_hot_high the patched copy settled within 21.5 us (against 22.9 us) with a peak of 101%, so no row that the design met could catch it. The planted slip became the slew detector left out of the chain, which took startup_peak from 106% to 152% at ff_hot_high, 125 C.

With the supply detector that fault no longer fails startup_peak. The detector's reference is the output current's copy, so an overshoot after an early release re-arms the chain, and the patched copy peaks at 109% (ff_hot, 125 C) after the 10 us ramp. After a 1 us ramp it reaches 124% at ss_hot_low, 125 C against 116% for the design, so the fault now names ramp_fast_peak (`signoff sim signoff/matte_bias.toml startup --corner ff_hot_high,ff_hot` and `ramp_fast --corner tt,ss_cold,ff_hot,ss_hot_low,ff_hot_high` on a patched copy).

A second slip is planted in the supply detector, its divider drawn upside down, so the tap sits at about 0.7 of VDD. The detector then trips only near 0.6 V, and dip_deep_peak reaches 287% at ff_hot_high, -40 C (`dip_deep --corner ff_hot_high,tt` on a patched copy). The remade kick fault still leaves the core dead: on a patched copy at tt, startup_time, startup_release, line_regulation, load_regulation and supply_current all print their failing values.

## Range leakage read from device currents

A first leakage bench summed the drain and junction currents of the nine idle range units and the open range switches in the 10 uA range at 125 C, and read 3.7 to 49.4 nA over the corners. A by-hand run with the nine units commented out moved the output at ff_hot_high, 125 C by 0.074%, and at ss_hot_low by 0.05% the other way, so that bench was withdrawn.

Both readings were off. ngspice's id of a kit MOSFET is its channel current alone, and its drain junction's current is a separate ibd. An idle unit's own drain junction leaks 0.30 nA into the unit's drain node at ff_hot_high, 125 C, and that current leaves through the cascode, so a sum that adds it to the cascode's current counts it twice. We could not rebuild that bench's exact list, but no current that reaches bank_g comes near 49 nA. The by-hand run read one time step under trapezoidal integration, where the outputs alternate by 0.24%. Run with gear on the circuit as it then was, the removal moves the output at ff_hot_high, 125 C from 8.758592 to 8.762287 uA, that is 3.70 nA or 0.042%. The nine cascodes' drain terminal currents, id less ibd, add up to 3.69 nA, and removing the switches as well moves nothing more.

range_leakage now reads the net current into bank_g at the drains of the nine cascodes and of the range switch, id and ibd of each, averaged over two windows that must agree, after the usual liveness gate. A 0 V source in series with one cascode and with the switch agreed with those sums. It is junction leakage and the same at every process corner: 3.59 nA at 125 C, 3.70 nA from the cascodes and -0.11 nA from the switch's n+ drain (`signoff sim signoff/matte_bias.toml range_leakage --corner tt,ss_cold,ff_hot,ss_hot_low,ff_hot_high -j 2`). Removing the nine units and every range switch by hand moves the output by 3.59 nA at ff_hot_high and at ss_hot_low alike.

## Range change threw the outputs past their new value

range_change counts only the last time any output is outside 3%, and it read 1.2 to 2.0 us, so no row saw what a change from 10 to 1 uA did to the outputs on the way. Two rows now hold the shape of a change on every output in both directions. range_change_spike is the peak from the edge on, in % of the larger of the output's settled values before and after the change. range_change_return is the peak once the output has come within 20% of its new value, in % of that value. The deck writes the eight outputs with wrdata, and `python3 -m tools.measure range_change` takes both figures from that file as the bench's post script. On the circuit as it was they read 148.1% and 270.2% at tt.

There were two causes. range_c, the cascode line of the nine range units, sits at vss in the 10 uA range and joined bank_c through a 0.42/0.5 transmission gate. Its 3 pF pulled bank_c from 0.83 to 0.46 V within a few ns, and the outputs' cascodes passed that on as a 15 uA spike. range_g, about 20 pF at VDD, joined bank_g through another 0.42/0.5 gate of tens of kOhm, in series inside the reference's diode loop. While range_g came down through it, the reference unit alone took most of the turnaround's current, and the outputs rang to 2.7 uA about 0.6 us after the edge.

A fast switch alone moved the trouble from the return to the spike. Closed at once, range_g's charge lifts bank_g by 0.4 V within a few ns, and the outputs' own channel charge leaves through their cascodes. A switch ramped by a weak driver with a capacitor either came too fast or left tens of kOhm in the loop while it settled.

| Attempt, at tt | Spike | Return |
|---|---|---|
| Circuit as it was | 148% | 270% |
| 20/0.15 transmission gate on range_g | 626% | 100% |
| Range units' cascodes on bank_c, gates as before | 113% | 255% |
| 4/0.5 gate on range_g, range units' cascodes on bank_c | 209% | 100% |
| The same, gate ramped by a 0.42/10 pfet against a 10 um MIM | 106% | 280% |
| 10/0.5 nfet ramped by a ptat_g finger, range_c joined through 0.42/0.5 | 134% | 100% |

The range switch is now one 10/0.5 nfet, 0.3 to 2 kOhm over the corners, a fifth or less of the nine units' 1/gm. Its gate rises through a 0.42/20 pfet at 9 to 32 V/us. The switch then turns on as a follower, so bank_g rises no faster than the gate, and once range_g has met bank_g the two fall together as one node. range_c keeps its line and joins bank_c through a 0.42/16 gate, so bank_c sags over about a microsecond and the outputs do not see it. Without range_c, with the range units' cascodes on bank_c, the spike was 100% at every corner. But an idle unit's drain then rested on leakage alone, and it moved line_regulation at tt from 0.1509 to 0.1526%. A ptat_g finger in place of the 0.42/20 pfet worked as well but loaded the PTAT loop (pm_ptat_loop 0.1 deg lower at tt).

The return first read the first time step inside the band when an output fell into it from above, up to 120% whatever came after (119.0% at ss_cold on the fixed circuit). After such an entry it is now taken from where the output stops falling. The points skipped lie inside the band, so no verdict changes.

| Corner | Spike, before and after | Return, before and after | range_change, before and after |
|---|---|---|---|
| tt | 148.1%, 102.2% | 270.2%, 100.0% | 1.20, 0.78 us |
| ss_cold | 150.5%, 102.3% | 210.8%, 100.0% | 1.23, 0.88 us |
| ff_hot | 165.0%, 101.1% | 103.4%, 100.0% | 1.51, 0.88 us |
| ss_hot_low | 119.1%, 100.7% | 110.4%, 100.0% | 2.04, 0.83 us |
| ff_hot_high | 188.6%, 101.9% | 201.2%, 100.0% | 1.44, 0.99 us |

Each figure is from `signoff sim signoff/matte_bias.toml range_change --corner tt,ss_cold,ff_hot,ss_hot_low,ff_hot_high -j 2`. From 1 to 10 uA the outputs still dip to 0.6 to 0.85 of their old value and rise without overshoot.

## Start-up in the 1 uA range read a ringing output

range_1ua_startup read 80 us at ff_hot, -40 C, because the 1 uA outputs swung by about 2% from one time step to the next at the end of the run under trapezoidal integration, so the last exit from the 3% band fell late in the run. The deck was then switched to gear, as the loop decks were, and the row read 14.9 to 18.9 us at the five corners (`signoff sim signoff/matte_bias.toml startup_1ua --corner tt,ss_cold,ff_hot,ss_hot_low,ff_hot_high`).

## Load in the 1 uA range read a ringing output

The first whole run read range_1ua_load at 2.15% (ff_hot) and 2.19% (ff_hot_high). The outputs are held at 0.3 V by an ideal source through 0.1 Ohm, and under trapezoidal integration the 1 uA output current swung between 1.131 and 1.211 uA from step to step at 125 C until the held voltage began to move, so the reading at 49 us caught one side of the swing. The true level was about 1.171 uA. The deck was then switched to gear and read 0.12 to 0.47% at the five corners (`signoff sim signoff/matte_bias.toml load_1ua --corner tt,ss_cold,ff_hot,ss_hot_low,ff_hot_high`).

## ota_ctat offset moved with the netlist, not the circuit

offset_ctat_ota read 0.800 mV up to b0e96f0 and 0.437 mV from the hold change on, with no change to the input pair or the load. We ran ota_offset at tt on earlier commits and probed each sample's drawn delvto on the pair and the load. The figure fell to 0.491 mV at the commit that split the loop amplifier into ota_ptat and ota_ctat, where ota_ctat's devices kept their sizes but moved in the netlist, and to 0.437 mV when the slew pair and the boosted stage were added ahead of the hold. The kit draws mismatch in instance order, so both changes gave ota_ctat's pair and load new draws from the same 20 seeds. The offset is about -1.0 times the pair's delvto difference and -0.29 times the load's in both netlists, so the circuit's sensitivity did not move.

Over 100 seeds the two netlists agree. The amplifier before the split gives 0.676 mV and the split one 0.692 mV, and today's ota_ctat gives 0.700 mV (`signoff sim signoff/matte_bias.toml ota_offset --corner tt --samples 100`, and the same deck with seeds 21 to 100 on the earlier commits by hand). A sigma from 20 samples lands within 0.69 to 1.31 times the true one 95% of the time, so 0.437 mV is a low draw and 0.800 mV a high one. The row's 20 seeds stay as the specification asks, and we quote 0.70 mV as the amplifier's offset sigma.

## Test copies in mission mode

The two 40-finger test copies drew 10.2 uA at tt and 11.9 uA at ss_hot_low at all times, into test_mux's dump switches. They now conduct only while TEST_RST_N is high. We compared two places to switch them, with `signoff sim signoff/matte_bias.toml test_frames --corner tt,ss_cold,ff_hot_high` on each. With the cascode gates switched to vdd, as the trim segments' idle cascodes are, every output stepped by 2.8 to 4.1% at the edge and came back within 0.1% in 4.3 to 5.5 us, but the idle lvt cascodes leaked 1.04 uA into the dumps at ff_hot_high. With the dump switches opened instead, each copy pulls its drain up to vdd and carries only leakage. The step is 3.9 to 5.0% and settles in 4.2 to 5.8 us, at every select the copy is exactly as before, and no switch enters the bank array. We kept the second. Either way the copies' fingers go between triode and saturation at the edge, so test mode's entry and exit each move the outputs once, and the tester waits 12 us after the edge.

The copies now sit in triode in mission mode, which adds gate capacitance to ptat_g and ctat_g. The loop margins, now taken in mission mode, fell by 0.2 to 0.4 degrees (PTAT) and 0.6 to 0.9 degrees (CTAT) at the five corners.

## Hold replicas cut after release

The OTAs' hold replicas draw 3.2 uA at tt after release. We tried to keep only a small part of each on after release (1/1 fingers in ota_ptat, 7/4 in ota_ctat), with the rest switched in their drains (sinks) and sources (diodes) so that xb keeps its level. Each attempt below is `signoff sim signoff/matte_bias.toml startup --corner tt,ss_cold,ff_hot,ss_hot_low,ff_hot_high -j 2` and `iq --corner tt,ss_hot_low`.

| Attempt | startup_settle, worst | iq at tt |
|---|---|---|
| Test copies off alone (kept) | 18.65 us, ff_hot_high, 125 C | 59.6 uA |
| Replicas cut at the bank release | 20.47 us, ss_cold, 125 C, missed | not run (same devices after release as the next attempt) |
| Replicas cut at each OTA's own release | 19.98 us, ss_cold, 125 C (17.34 us before) | 57.1 uA |

Switching 19 sink fingers drains charge from vbn, and its filter holds vbn 2 to 4 mV low through the bank phase at ss_cold, 125 C. The outputs then overshoot to 103.0% at 20 us, where they were at 102.5%. The replicas stay as they were, and the 55 uA aim at tt (a stretch row) stays missed at 59.6 uA.

## Brown-out below the supply detector's trip

The first supply detector compared a 0.30 tap of VDD with the output current's copy through a poly stripe, and acted only after the PTAT release. Under the holds the gate lines sit on the tie and the replica, so that reference was wrong there, and in a dip it also fell with the core current. Below the trip the chain re-armed, let go and ran out. On the 1 ms ramp the bank came on in pulses up to 127.9% (ff_hot_high, 125 C), and at sf, 1.62 V, resistors high, 27 C, a 1.2 V dip released both loops at 1.2 V. On the supply's return the outputs reached 121%, the detector tripped on that overshoot, and the bank hold, set last of the three, let 150% through for about 5 ns before bank_g rose (`signoff sim design/crossings_split.toml dip_shallow --corner sf_low_vdd_res_high`, with the holds and gate lines probed by hand in the run's deck).

The detector is now a bandgap comparator of its own, fed from VDD alone. A divider of VDD (2 + 11 stripes over 44) feeds two chains of eight stripes, one into a single small pnp and one through a 146 um stripe into eight. The two emitters cross where the pnps carry VT ln 8 over that stripe, so the trip is a multiple of VEB plus a PTAT share, set by resistor ratios and the pnp. It acts at all times. Its comparator is an lvt nfet pair (16/4) with a long lvt pfet mirror (2/16), biased by a string of six lvt pfets like the dead detector's pull-up, so it still works with the core dead. A low supply or a dead core raises one node, rearm, which discharges all three delays at once and pulls the bank hold's gate down directly, so the bank is cut before the replica and the tie move the gate lines.

| Trip, DC sweep of the detector alone | -40 C | 27 C | 125 C |
|---|---|---|---|
| Rising, tt, ss, ff, sf and fs | 1.525 to 1.535 V | 1.51 to 1.52 V | 1.465 to 1.515 V |
| Falling | 1.44 to 1.45 V | 1.415 to 1.425 V | 1.355 to 1.42 V |
| Sigma over 40 mismatch seeds, rising, tt | 14.7 mV | | 18.0 mV |

We met four failures on the way.

A trip taken from VDD with no divider is VEB plus a PTAT share, and above 1.2 V it must rise with temperature, 1.36 V at -40 C to 1.45 V at 125 C. At -40 C the core's mirror and the bank lack headroom near 1.4 V, and loops released at 1.40 V rang up to 146% as VDD rose (ramp_slow at ff_hot_high, -40 C). A larger hysteresis showed what the cold end needs: a rising trip of 1.44 V gave 116 to 121%, and 1.475 V gave 106 to 108%. The divider makes VEB's share larger than one, so the trip now falls slightly with temperature.

A comparator biased from vbn or the gate lines is unbiased while the core starts and when it collapses, and it then read a good supply at 1.2 V. The string bias keeps the comparator alive, and its output stage is arranged so that an unbiased or starved comparator reads a low supply, down to 0.5 V at every corner.

With a 4/4 pair and a 1/4 mirror the trip spread by 48 mV sigma over 40 seeds (tt, 125 C), which would put some parts' rising trip above 1.62 V. Each mV of offset moves the trip by about 14 mV. The 16/4 pair and the 2/16 mirror bring it to 18 mV; the divider and the pnps alone give 11 mV.

A weak comparator saw a fast dip late. With a tail of twice the string current and a 1/4 output pfet, the 1.2 V dip at sf, 27 C was seen 1.0 us after VDD reached 1.2 V. A 0.5/2 output pfet and a tail of three times the current of a longer string see it after 0.3 us, at less supply current than the first detector.

### Attempts on ramp_slow_peak

| Attempt | Run | Worst |
|---|---|---|
| Bandgap detector from VDD, no divider, trip 1.36 to 1.45 V rising with temperature, bank hold set by rearm | `ramp_slow --corner ff_hot_high,tt -j 2` | 145.1% ff_hot_high, -40 C (132.6% tt, -40 C) |
| The same with a wider hysteresis, rising trip 1.44 V and 1.475 V at -40 C | `ramp_slow --corner ff_hot_high,tt --at temp=-40 -j 2` | 121.0% and 108.4%, tt, -40 C |
| Divider-fed detector, trip falling with temperature, kept | `ramp_slow --corner tt,ss_cold,ff_hot,ss_hot_low,ff_hot_high -j 2` | 105.6% ss_hot_low, -40 C |

### Rows before and after

Each figure is the worst of `signoff sim signoff/matte_bias.toml BENCH --corner tt,ss_cold,ff_hot,ss_hot_low,ff_hot_high -j 2`, at -40, 27 and 125 C where the row asks for them, before on 1d48c7e and after on this change.

| Row | Limit | Before | After |
|---|---|---|---|
| ramp_slow_peak | 120% | 127.9%, missed (ff_hot_high, 125 C) | 105.6% (ss_hot_low, -40 C) |
| ramp_fast_peak | 120% | 116.0% (ss_hot_low, 125 C) | 109.8% (ff_hot_high, 27 C) |
| dip_deep_peak | 120% | 117.1% (ss_hot_low, -40 C) | 104.0% (ss_hot_low, 125 C) |
| dip_shallow_peak | 120% | 114.2% (ss_cold, 27 C) | 103.9% (ss_hot_low, 125 C) |
| startup_peak | 120% | 104.4% (ss_hot_low, 125 C) | 104.4% (ss_hot_low, 125 C) |
| startup_time | 20 us | 17.81 us (ss_cold, -40 C) | 17.79 us (ss_cold, -40 C) |
| startup_settle | 20 us | 18.60 us (ff_hot_high, 125 C) | 18.58 us (ff_hot_high, 125 C) |
| ramp_fast_recovery | 20 us | 11.14 us (ss_cold, 125 C) | 11.34 us (ss_cold, 125 C), worse |
| dip_deep_recovery | 20 us | 8.95 us (ss_cold, 125 C) | 8.87 us (ff_hot_high, 125 C) |
| dip_shallow_recovery | 20 us | 10.02 us (tt, 27 C) | 8.22 us (ss_cold, -40 C) |
| range_1ua_startup | 20 us | 18.89 us (ss_cold, 125 C) | 18.80 us (ss_cold, 125 C) |
| startup_release | 10 nA | 0.985 nA (ff_hot_high, 125 C) | 0.985 nA |
| supply_current, tt | 80 uA | 69.77 uA | 68.89 uA |

ramp_fast_recovery is 0.20 us later at ss_cold, 125 C. After a 1 us ramp to 1.62 V, VDD sits only about 150 mV above the rising trip there, and the comparator, starting from its unbiased state, lets the chain go 0.22 us after the slew detector does. The supply current is lower at every corner (55.83 to 87.14 uA against 57.03 to 87.95 uA).

### Planted faults

The divider fault is remade on the new divider, drawn upside down: its top stripe ends on vss and its foot stripe on vdd. dip_deep_peak then reads 189% at tt, -40 C and a part that never lets go (1000) at the other runs of `dip_deep --corner ff_hot_high,tt` on a patched copy. The slew detector left out of the chain still fails ramp_fast_peak, at 122.5% at ff_hot_high, 27 C against 109.8% for the design (`ramp_fast --corner tt,ss_cold,ff_hot,ss_hot_low,ff_hot_high` on a patched copy), a thin margin. The kick fault, remade on the moved lines, still leaves the core dead, and startup_time, line_regulation, load_regulation, supply_current and startup_release print their failing values at tt.

At the split crossings the 1 ms ramp still misses at one: sf, resistors low, -40 C, at 123.2% (1.62 V) and 121.3% (1.98 V), `signoff sim design/crossings_split.toml ramp_slow` (doc/crossings.md). The bank is released at 1.53 V with bank_g at 0.11 V, and the outputs overshoot to 14.4 uA. No corner of the configuration runs it. The rising trip cannot go much higher at -40 C without crowding the 1.62 V minimum once its mismatch (15 to 18 mV sigma) is counted, so it stays listed there.

The new devices sit ahead of the bank and test_mux in the netlist, so the kit draws new mismatch for everything after them. trimmed_mean_mismatch moved from 9.8026 to 10.2014 uA to 9.7776 to 10.1900 uA and box_trimmed_mismatch from 1.390% to 1.495%, while output_matching went from 0.299% to 0.279%, all from the same 20 seeds and the same bank.

## Gear for every run

Under trapezoidal integration the cascoded outputs alternated from one time step to the next, by 0.24% in the 10 uA range (tt, 40 to 59 us into range_change.sp) and by 2% in the 1 uA decks, so a reading taken with `find ... at=` picked one side. Three decks had set gear for themselves. Every run now takes gear and KLU from the spice options of its configuration, and the decks set neither. With KLU the tester's runs take about a quarter less time, and its readings agree with SPARSE to seven digits (a trimmed run at tt by hand). The noise deck sets SPARSE itself, because KLU breaks .noise.

## Runs at once shared their folder

The first clean-clone CI run after the model bench began to run its three block analyses and its eight transistor temperatures at once failed model_agreement at two of five corners. Each run wrote .spiceinit and copied the compiled test logic into the same folder as it started, so another run could read either half written. Those runs started ngspice without its compatibility mode, and their co-simulation loaded nothing, so every measure failed. The tester now writes a shared file under a name of its own and renames it over the old one, and leaves a file that already holds the same data alone. A test writes from four threads while a fifth reads, and a plain write showed 199 torn reads of 200 there. The next CI run met model_agreement at all five corners (0.132% at worst).


## Boosted CTAT loop margin

From the CTAT release to the bank release the CTAT loop regulates with ota_ctat boosted, and loop_ctat measured it only in mission mode. The boosted loop, loop_ctat_boost with both OTAs boosted and the bank held, kept 43.4 degrees at ff_hot_high, -40 C (crossover 987 kHz, the crossing ff_high_cold_high_vdd), and 40.1 and 42.0 degrees at sf with resistors high at -40 C, 1.98 and 1.62 V. Every corner lost boosted margin towards -40 C, and the one corner we had checked by hand, ss_cold, has slow transistors.

The cause was the nulling zero. The boosted second stage doubles gm6, so 1/gm6 falls to about a third of the 60 um stripe, and the zero moved below the crossover. The loop gain then fell by only 7 dB from 100 to 316 kHz, where an integrator falls by 10, and crossed over among the poles near 1 MHz, where the phase dropped from -82 to -138 degrees. A gate now shorts the last 15 um of the stripe while boosted. We swept the shorted length at eight cases, by hand on the runs' own decks: ff_hot_high, tt and ss_cold at -40 C, tt at 27 C, ff_hot and ss_hot_low at 125 C, and sf and fs at 1.98 V with resistors high at -40 C.

| Stripe shorted while boosted | Worst boosted margin of the eight | Where |
|---|---|---|
| none (before) | 40.1 deg | sf, 1.98 V, resistors high, -40 C |
| 10 um | 65.7 deg | sf, 1.98 V, resistors high, -40 C |
| 15 um, kept | 69.1 deg | tt, -40 C |
| 20 um | 67.3 deg | tt, -40 C |
| 25 um | 63.7 deg | tt, -40 C |
| 30 um | 59.0 deg | tt, -40 C |
| 40 um | 47.1 deg | tt, -40 C |

With the gate, the boosted loop keeps 55.4 degrees at worst over the corners and every crossing of doc/crossings.md, at sf with resistors low, 1.62 V, -40 C (doc/crossings.md, Loop margins). The mission-mode margins at the five corners moved by under 0.6 degrees (loop_ptat and loop_ctat on both trees). On the same benches at the five corners (`signoff sim signoff/matte_bias.toml startup ramp_fast ramp_slow dip_deep dip_shallow startup_1ua release iq --corner tt,ss_cold,ff_hot,ss_hot_low,ff_hot_high -j 6`) the start-up rows moved as below, all still met.

| Row | Before | After |
|---|---|---|
| startup_settle | 18.63 us (ff_hot_high, 125 C) | 18.75 us (ff_hot_high, 125 C) |
| range_1ua_startup | 18.5 us (ff_hot_high, 125 C) | 18.63 us (ff_hot_high, 125 C) |
| ramp_fast_peak | 111.2% (ff_hot_high, 27 C) | 107.5% (ss_cold, 125 C) |
| ramp_slow_peak | 105.7% (ss_hot_low, 125 C) | 106.0% (ss_hot_low, -40 C) |
| dip_deep_recovery | 8.9 us (ff_hot_high, 125 C) | 9.02 us (ff_hot_high, 125 C) |

The before column is the CI run on 7b9e816. The supply current at tt stays at 58.74 uA against the 55 uA aim. The 1 ms ramp at sf with resistors low, -40 C peaks at 123.45% at 1.62 V, the listed miss, against 123.49% on the tree before the gate, and at 121.57% at 1.98 V against 121.12% (`signoff sim design/crossings_split.toml ramp_slow --corner sf_low_vdd_res_low,sf_high_vdd_res_low` on both). The new devices sit ahead of bias, startup, the bank and test_mux in the netlist, so those blocks draw new mismatch from the same seeds, and output_matching moved from 0.279% to 0.268% at tt. The offsets of both OTAs are unchanged.

The planted fault leaves the gate open with its gates on the rails. The boosted loop then keeps 40.2 degrees at ff_hot_high, -40 C (`signoff sim signoff/matte_bias.toml loop_ctat_boost --corner ff_hot_high,tt` on a patched copy).

## Transient op with a supply ramp stalled

The loop decks take their operating point from ngspice's transient op. With its own 10 us supply ramp, loop_ctat_boost stopped with 'timestep too small' at tt, -40 C, and at ss_cold_res_nom, 27 C it was still running after 25 minutes. With the nulling gate in, loop_ctat stopped the same way at ss_cold. In a case that stalled, a plain transient of the same deck with a PWL supply ramp ran through in about a minute, and so did the transient op with the supply stepped on. The transient op holds a PWL source at its start value, so the deck cannot ramp the supply itself. Every loop deck now steps the supply on. Where both the ramped and the stepped op finished, the mission-mode margins agree to 0.05 degrees.
