# matte-bias datasheet

matte-bias is a 10 uA temperature-compensated current reference with eight matched current-source outputs, for SKY130 mixed-signal microcontrollers. A static RANGE pin switches every output to 1 uA. It runs from 1.62 to 1.98 V over -40 to 125 C. Each output is the sum of a PTAT current, dVEB/R1 from a 1:8 pnp pair, and a CTAT current, VEB/R2, both made with res_high_po, weighted so that the sum cancels the resistors' drift. A 4-bit trim, found by the production tester at 27 C through a serial test port, scales the sum in 2.5% steps from -20% to +17.5%, and the same code serves both ranges. After trim every output is within 3% of its nominal at 27 C, and the worst single output moves by at most 1.10% over temperature at the five corners that we simulate, 1.50% over 20 mismatch seeds (10 uA range), and 1.08% and 1.64% in the 1 uA range.

The IP is hand-written SPICE on the kit's devices. The test logic is SystemVerilog (rtl/test_ctrl.sv), and a real-number SystemVerilog model of the whole IP (rtl/matte_bias_model.sv) is supplied for SoC simulation.

## Block diagram

```
 ota_ptat --ptat_g--> core_mirror --ia,ib--> bjt_core Q1 | Q8+R1  --eb (+), ea (-)--> ota_ptat
    ^                     |  --ic------> bjt_core Q3 --ec--------------> ota_ctat (-)
    | vbn                 |  --ibias---> bias --vbn, ptat_c, ctat_c
    |                     |  --isense--> startup --hold_ctat, hold_ptat, hold--> releases the CTAT loop,
    |                     |                      then the PTAT loop, then the bank
 ota_ctat --ctat_g--> ctat_branch --ir2--> bjt_core R2 --rc-----------> ota_ctat (+)

 ptat_g/c, ctat_g/c --> output_bank: sum copies with trim segments, cascoded NMOS turnaround,
                        low-voltage cascoded PMOS bank --> IOUT0..IOUT7   (TRIM0..3, RANGE in),
                        steered test copies --> test_mux: transmission gates --> ITEST
 TEST_SCK, TEST_SDI, TEST_CS_N, TEST_RST_N --> test_ctrl (SystemVerilog, d_cosim) --> test_mux
```

The PTAT loop forces ea = eb, so the core carries I_P = dVEB/R1. The CTAT loop forces rc = ec, so the converter carries I_C = VEB(Q3)/R2. Both currents are copied into a sum node whose gain is g(code) = (32 + code)/40, and the bank mirrors the sum to eight outputs. The trim segments sit in the sum copies, one set on each side driven by the same bit, so the PTAT/CTAT weighting does not move with the code.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| IOUT0..IOUT7 | output | 10 uA (or 1 uA) current sources, compliance 0.3 V to VDD - 0.5 V |
| TRIM0..TRIM3 | input | Static trim code, CMOS levels, TRIM3 the MSB. Code 8 is the untrimmed nominal |
| RANGE | input | Static output range, CMOS levels. Low gives 10 uA, high 1 uA on every output, at the same trim code |
| TEST_RST_N | input | Test logic reset, active low. High also turns the tester's copies on. Tie low in mission mode |
| TEST_SCK | input | Test clock, up to 10 MHz. The only clock of the test logic |
| TEST_SDI | input | Test data, MSB first |
| TEST_CS_N | input | Test frame select, active low. Tie high in mission mode |
| ITEST | analog | Test pad, held at 0.6 V by the tester: the PTAT copy, the CTAT copy, or open |

## Performance

Every figure below comes from one run of `signoff run signoff/matte_bias.toml` inside `.ci/run` on a clean clone of main at 5abb7e2, from the table that it leaves in build/signoff/matte_bias/spec/table.md and the benches' logs beside it. The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, resistors and capacitors high), ff_hot (1.98 V, 125 C, low), and two crossings of the ranges, ss_hot_low (ss, 1.62 V, 125 C, low) and ff_hot_high (ff, 1.98 V, 125 C, high). Every transistor-level figure comes from bjt_core's drawn layout (Magic extraction, capacitance only) with every other block as its schematic with junction areas and wire estimates. Every run uses gear integration. The model row is rtl/matte_bias_model.sv in Icarus against those transistors, the logic rows are test_ctrl in Icarus, and the flow rows the routed output of the OpenROAD flow. The benches are those of signoff/matte_bias.toml.

The specification's rows:

| Row | Limit | Worst | Where |
|---|---|---|---|
| Output after trim at 27 C, tt | 9.7 to 10.3 uA | 9.900 uA | tt |
| Output after trim at 27 C, every corner | 9.7 to 10.3 uA | 9.888 uA (greatest 10.040) | ss_cold |
| Error before trim at 27 C (reported) | none | -11.45 to +19.92% | ff_hot_high, ss_hot_low |
| Box variation after trim, -40 to 125 C, worst single output | 2.5% (stretch 1.5%) | 1.100% | ss_hot_low |
| Line, 1.62 to 1.98 V | 1% | 0.197% | ss_cold |
| Mismatch sigma between outputs | 1% | 0.268% (mean) | tt |
| Load, 0.3 V to VDD - 0.5 V | 1% | 0.184% | ff_hot |
| Start-up, output at 90% after a 10 us ramp | 20 us | 17.8 us | ss_cold, -40 C |
| Start-up injection after release | 10 nA | 0.99 nA | ff_hot_high, 125 C |
| Supply current less the outputs | 80 uA | 58.7 uA | tt |
| PTAT loop phase margin | 45 deg | 61.3 deg | ss_cold |
| CTAT loop phase margin | 45 deg | 68.2 deg | ss_cold |
| Offset sigma of ota_ptat | 1 mV | 0.486 mV | tt |
| Offset sigma of ota_ctat | 1 mV | 0.437 mV (0.70 mV over 100 seeds) | tt |
| Chip model against transistors, -40 to 125 C, both ranges | 0.5% of each range | 0.132% | ss_hot_low |
| Logic bench failures (model and test_ctrl in Icarus) | 0 | 0 | no corner |
| Unknown outputs after reset (Icarus) | 0 | 0 | no corner |
| Route violations of test_ctrl (OpenROAD) | 0 | 0 | once |
| Setup slack of test_ctrl, slow and fast, 5% derate | 0 ns | 44.61 ns | slow |
| Hold slack of test_ctrl, slow and fast, 5% derate | 0 ns | 0.105 ns | fast |

The project's own rows, at every corner unless a corner is named:

| Row | Limit | Worst | Where |
|---|---|---|---|
| Trim step error over 16 codes | 0.5% | 0.027% | ss_cold |
| Mean output after trim, 20 seeds at tt, ss_hot_low and ff_hot_high | 9.7 to 10.3 uA | 9.778 to 10.107 uA | ss_hot_low |
| Box after trim, 20 seeds at tt, ss_hot_low and ff_hot_high | 2.5% | 1.586% | ss_hot_low |
| Settling within 3% after a 10 us ramp, -40, 27 and 125 C | 20 us | 18.75 us | ff_hot_high, 125 C |
| Peak output during start-up | 120% | 104.5% | ss_hot_low, 125 C |
| Settling after a 1 us ramp, from VDD crossing 1.62 V | 20 us | 11.3 us | ss_cold, 125 C |
| Peak after a 1 us ramp | 120% | 107.5% | ss_cold, 125 C |
| Settling after a 1 ms ramp, from VDD crossing 1.62 V | 20 us | 0 us | every run |
| Peak during a 1 ms ramp | 120% | 106.0% | ss_hot_low, -40 C |
| Settling after a 5 us dip to 0.9 V | 20 us | 9.0 us | ff_hot_high, 125 C |
| Peak after a dip to 0.9 V | 120% | 104.15% | ss_hot_low, 125 C |
| Settling after a 5 us dip to 1.2 V | 20 us | 8.1 us | ss_hot_low, 125 C |
| Peak after a dip to 1.2 V | 120% | 104.05% | ss_hot_low, 125 C |
| Boosted CTAT loop phase margin, -40, 27 and 125 C | 45 deg | 60.1 deg | ss_hot_low, -40 C |
| Supply current less the outputs, 10 uA range | 80 uA | 75.5 uA | ff_hot |
| Supply current less the outputs, 1 uA range | 80 uA | 75.5 uA | ff_hot |
| Supply current less the outputs at tt (stretch) | 55 uA | 58.7 uA, missed | tt |
| 1 uA range: each output after the 10 uA trim code, 27 C | 0.97 to 1.03 uA | 0.9899 uA (greatest 1.0048) | ss_cold |
| 1 uA range: box, worst single output | 2.5% | 1.082% | ss_hot_low |
| 1 uA range: line | 1% | 0.172% | ss_cold |
| 1 uA range: load | 1% | 0.468% | ff_hot |
| 1 uA range: mismatch sigma between outputs | 1% | 0.521% (mean) | tt |
| Settling after RANGE changes, both ways | 20 us | 0.99 us | ff_hot_high |
| Peak after a RANGE change, of the larger settled value | 120% | 102.3% | ss_cold |
| Peak after a RANGE change once within 20% of the new value | 120% | 100.0% | ss_hot_low |
| Current into bank_g from the idle range units, 10 uA range, 125 C | 10 nA | 3.59 nA | ss_hot_low |
| 1 uA range: settling after a 10 us ramp | 20 us | 18.6 us | ff_hot_high, 125 C |
| 1 uA range: mean output after trim, 20 seeds at tt | 0.97 to 1.03 uA | 0.983 to 1.013 uA | tt |
| 1 uA range: box after trim, 20 seeds at tt | 2.5% | 1.614% | tt |

The trim step row guards the segments, and the mismatch rows check that the tester's reading of its test copies still trims a mismatched part correctly. The start-up rows hold the settling within 3% and the peak after every supply shape that we run, and every one is met. The range-change rows hold the shape of a RANGE change on every output, both ways.

The output after trim against temperature at every corner:

![Output after trim against temperature](output_temperature.png)

IOUT0 against supply, and against the voltage at the output, at tt and code 8. The line bench holds 1.62 V, then ramps the supply to 1.98 V over 80 us, and the small step at the start of the curve is the output following the start of that ramp. The load bench moves every output together from 0.3 V to VDD - 0.5 V.

![Output against supply](output_supply.png)

![Output against output voltage](output_load.png)

The plots in this datasheet are made by `make datasheet`. It runs the box bench at every corner and the line, load, startup, loop_ptat, loop_ctat and noise benches at tt with `signoff sim`, and draws the plots from the data that those runs leave in build/datasheet/. Their figures are the same as the CI run's, because the runs are the same benches on the same netlists at the same corners.

## Second output range

RANGE high divides every output by ten. The ratio sits in the bank's reference: one reference unit sets the outputs in the 10 uA range and ten in the 1 uA range, the nine extra units switched at their gates. One 10/0.5 nfet joins their gate line to the bank's, and its own gate is ramped, so the switch turns on as a follower and a change does not throw the outputs past their new value. The turnaround still sinks the full 10 uA sum in both ranges, so the gate lines, the trim and the tester's copies see nothing when RANGE changes, and the code that the tester finds at 10 uA serves both ranges. On 529adda, before the changes behind this datasheet's other figures, the ratio was 9.99 at tt and 27 C and moved by 0.045% from 27 to 125 C, and its mismatch sigma was about 0.32% on the mean of eight outputs and 0.42% on a single output at tt (`match` and `match_1ua`, 20 seeds, paired by seed). We have not repeated that pairing since. The rows of the 1 uA range are in the second table above. RANGE is static. After it changes, both ways, every output is within 3% of its new value within 0.99 us, peaks at no more than 102.3% of the larger of its settled values before and after, and once within 20% of its new value stays within 100.01% of it (range_change bench at the five corners). In the 10 uA range the idle units and the switch leak 3.59 nA into the bank's gate line at 125 C, at every corner, which lowers every output by 0.04% (range_leakage bench).

## Supply current and area

The supply current at tt, less the 80 uA delivered by the outputs into their loads, is 58.7 uA (iq bench, code 8, TEST_RST_N low), and the same in the 1 uA range. Over the five corners it is at most 75.5 uA (ff_hot) in either range. In mission mode the tester's copies carry nothing. In test mode, with TEST_RST_N high, they draw 8.7 to 11.9 uA more over the corners (the same test_frames run as under "Trim procedure").

Only bjt_core is drawn so far. Its layout, made by `make layout` from layout/bjt_core.py, is 90.92 by 35.59 um (3,235 um2). It holds three rows of four kit pnp cells, the 3 x 3 common-centroid array with Q1 in the centre and the eight Q8 around it, and a fourth column with Q3 between two dummy cells. R1 and R2 are 29 res_high_po_1p41 stripes with four dummies, R1's two stripes placed symmetrically among R2's so that both resistors share one centroid. doc/floorplan.md plans the whole IP at about 0.056 mm2.

![Drawn PTAT core](bjt_core_layout.png)

## Output noise

The output noise current of IOUT0 into its next stage, from a .noise run at tt from 10 Hz to 1 MHz (`signoff sim signoff/matte_bias.toml noise --corner tt --samples 0`, run by `make datasheet` on 5abb7e2):

| Frequency | Density |
|---|---|
| 10 Hz | 124.4 pA/sqrt(Hz) |
| 1 kHz | 17.1 pA/sqrt(Hz) |
| 100 kHz | 11.2 pA/sqrt(Hz) |
| 1 MHz | 2.97 pA/sqrt(Hz) |

The integrated noise from 10 Hz to 1 MHz is 6.03 nA rms. The res_high_po stripes do make noise in this run. At 1 kHz all the stripes give 3.3% of the noise power (R1 0.58% and R2 0.04%, in line with 4kT/R of each, the rest from the stripes of the other blocks), and the density falls from 17.1 to 16.8 pA/sqrt(Hz) when the stripes are made noiseless. We did not break the rest of the noise down by device. No clock runs in mission mode, so this is the noise of the IP in use.

![Output noise density](output_noise.png)

## Start-up

The start-up hands the two loops over one at a time and keeps the outputs off until both have settled. While the core is dead, or until the supply stops rising, ptat_g sits on a replica diode, ctat_g is tied to ptat_g with rc shorted to ec, both OTAs have their first stages held, and the bank's gate line is held at VDD, so the outputs carry nothing. Once the core conducts and the supply has stopped rising, a chain of three delays, charged by copies of the core's own current, releases the CTAT loop (boosted, while ptat_g stays on the replica), then the PTAT loop, then the bank. A supply detector, a bandgap comparator of its own fed from VDD, watches the supply at all times. It lets the chain run once VDD rises past 1.47 to 1.53 V, and sets every hold again, the bank's first, whenever VDD falls below 1.36 to 1.45 V, so the chain runs again when the supply returns. After release the start-up leaves at most 0.99 nA in the loops (release bench).

At tt and 27 C the outputs are within 3% of their settled value 16.4 us after the start of a 10 us ramp (startup bench in `make datasheet`). Over the corners and at -40, 27 and 125 C they settle within 18.75 us (ff_hot_high, 125 C), reach 90% within 17.8 us and peak at 104.5% (startup bench). After a 1 us ramp they settle within 11.3 us of VDD crossing 1.62 V and peak at 107.5%, during a 1 ms ramp they are settled as VDD crosses 1.62 V and peak at 106.0%, and after 5 us dips to 0.9 and 1.2 V they settle within 9.0 and 8.1 us of the supply's return, with peaks of 104.15% and 104.05%. Below the detector's trip the outputs stay off.

![Start-up at tt](startup.png)

## Loop stability

Both loops are two-stage Miller OTAs driving PMOS gate lines. In mission mode the PTAT loop crosses over at 87 kHz with 62.5 deg of margin at tt, and the CTAT loop at 173 kHz with 72.3 deg (loop_ptat and loop_ctat at tt). The worst mission-mode margins over the corners are 61.3 and 68.2 deg, both at ss_cold.

From the CTAT release to the bank release the start-up boosts both OTAs. ota_ctat then adds a degenerated slew pair and a second output stage, and shorts 15 of its nulling resistor's 60 um, so that the zero stays near the output pole while the second stage's gm is doubled. The boosted CTAT loop crosses over at 439 kHz with 78.1 deg at tt and 27 C, and keeps at least 60.1 deg over the corners at -40, 27 and 125 C, at ss_hot_low and -40 C (loop_ctat_boost, with the boost held on and the bank held). At every crossing of doc/crossings.md it keeps at least 55.4 deg, at sf with resistors low, 1.62 V and -40 C. The boosted PTAT loop has no bench of its own. Measured by hand on loop_ptat's deck with the boost held on and the bank held, it kept 50.7 to 63.2 deg at tt, 27 C and at -40 C at tt, ss_cold, ff_hot, ss_hot_low, ff_hot_high, and sf with resistors high at 1.98 V and low at 1.62 V, the lowest at sf with resistors low.

![Loop gain and phase at tt](loop_gain.png)

## Test port

While TEST_CS_N is low, TEST_SDI is shifted in MSB first on rising TEST_SCK. Only a frame of exactly four bits that starts with the key 10 loads a select, and the select holds after TEST_CS_N rises, so the tester can measure. Every other frame, and TEST_RST_N low, leaves nothing selected.

| Frame | ITEST |
|---|---|
| 1001 | PTAT copy (about 5.2 uA at tt) |
| 1010 | CTAT copy (about 4.9 uA at tt) |
| 1000, 1011 | open (IDDQ) |
| any other key, fewer or more than four bits | open |

The logic bench (tools/logic.py, benches/logic_tb.sv) sends all of these around the chip model, each bad frame right after a valid one, and resets in the middle of a frame, and checks that ITEST carries exactly the selected copy and never both. Both ranges are driven. Its reset test powers up with every input unknown and finds no unknown output once reset is released.

Pin timing at the IP's pins, as the flow constrains them:

| Parameter | Value |
|---|---|
| TEST_SCK period | 100 ns or more |
| TEST_SCK high and low | 50 ns each |
| TEST_SDI, TEST_CS_N, TEST_RST_N | change on the falling TEST_SCK, within 3 ns of it |
| TEST_CS_N low before the first rising TEST_SCK | half a period |
| TEST_CS_N high after the last falling TEST_SCK | half a period |
| First frame after TEST_RST_N rises | 12 us |
| ITEST read after TEST_CS_N rises | from 7.5 us, averaged over 4 us, and checked to have settled |

test_ctrl is timed in the stock OpenROAD flow on sky130hd with these constraints and a 5% derate. The tester's inputs are given 50 ns plus or minus 3 ns of pad delay against TEST_SCK, and the selects drive test_mux inside the IP. With the kit's ss 1.60 V 100 C and ff 1.95 V -40 C libraries it routes with no violation, 44.6 ns of setup slack (slow) and 0.10 ns of hold slack (fast).

## Trim procedure

The tester holds ITEST at 0.6 V and measures at 27 C, with the trim pins at code 8:

1. Once the part has settled after power-up, raise TEST_RST_N and wait 12 us.
2. Send 1001 and read the PTAT copy I_Pt.
3. Send 1010 and read the CTAT copy I_Ct.
4. Send 1000 and check that ITEST carries under 1% of I_Pt + I_Ct.
5. Set code = clamp(round(40 x 10 uA / (I_Pt + I_Ct)) - 32, 0, 15), rounding halves away from zero, and drive the code on TRIM3..TRIM0, and lower TEST_RST_N.
6. Record I_Pt / I_Ct, which screens parts whose weighting, and so whose drift, is off.

For example, the tester's run at tt reads I_Pt = 5.2221 uA and I_Ct = 4.9349 uA. Their sum is 10.1570 uA, so 40 x 10 / 10.1570 = 39.38, which rounds to 39 and gives code 7. Each output then reads 9.901 uA at 27 C. The ratio I_Pt / I_Ct is 1.058.

The copies are 1:1 copies of the core and converter branches, placed in output_bank among the sum copies that feed the outputs, but their mismatch against those sum copies still lands in the trimmed output. Over 20 mismatch seeds at tt, ss_hot_low and ff_hot_high the mean output after trim stays between 9.778 and 10.107 uA. The copies conduct only while TEST_RST_N is high, and test_mux then steers them, so selecting one moves the outputs by under 0.01%. Raising TEST_RST_N turns the copies on, and their channel charge moves every output once, by up to 5.1% (ss_cold), back within 0.1% in 5.5 us at worst (ff_hot_high). Lowering it moves them by up to 4.9% for up to 5.7 us (`signoff sim signoff/matte_bias.toml test_frames --corner tt,ss_cold,ff_hot,ss_hot_low,ff_hot_high` on 7b9e816). That is why the tester waits 12 us after raising TEST_RST_N and reads the trimmed outputs with it low.

## Integration

- The outputs source current into their loads. Keep each output between 0.3 V and VDD - 0.5 V. The benches load each output with a diode-connected nfet_01v8 of w=2 l=2.
- The trim pins and RANGE are static. Drive them from always-on logic, and set them before or at power-up. A change of code settles within the 6 us that the trim bench allows for each code, and a change of RANGE within 1.0 us.
- In mission mode tie TEST_RST_N low and TEST_CS_N high. TEST_SCK and TEST_SDI may then toggle without effect, since the selects are held reset and the copies are off, but must not float. TEST_RST_N is a static pin for the outputs: each of its edges moves them by up to 5.1% for up to 5.7 us.
- ITEST expects a pad held near 0.6 V by the tester. Left open with nothing selected, it carries only the transmission gates' leakage.
- The IP starts itself. It needs no enable or power-good input. It sets its holds again if the core dies or VDD falls below 1.36 to 1.45 V, and releases them once VDD is above 1.47 to 1.53 V.
- The outputs carry nothing until the start-up releases the bank, 14 to 18 us after the start of a 10 us ramp.

## Chip model

rtl/matte_bias_model.sv models the IP at its pins, with real-valued supply, temperature and output voltages in and real currents out. Each output is I = G(T) (32 + code)/40 (dVEB(T)/R1(T) + VEB(T)/R2(T)), times small linear terms in the supply and in the output voltage. R1 and R2 follow the fitted stripe law of one unit stripe times their designed number of stripes, dVEB and VEB(Q3) follow fitted laws in T, and G is the gain of the sum copies and bank. ITEST carries the PTAT or CTAT copy as the real test_ctrl inside the model selects it, and an unknown select or trim gives NaN. The model bench (`python3 -m tools.model`, bench model) fits every parameter at each corner from block runs of the core, its mirror, the converter, the bias, the bank and the test copies with ideal loop amplifiers, and of one unit stripe through the fitter. It then compares the model with the transistors over -40 to 125 C at the code that the tester would set from the model's own ITEST. The defaults in the model are its tt parameters.

The model takes RANGE, and divides its outputs by a ratio fitted from a second bank in the 1 uA range in the block runs. model_agreement is the worse of the two ranges, each in % of its own nominal output. It is 0.132% at worst, at ss_hot_low (model bench in the CI run).

The model does not model noise, start-up or any other dynamics (the outputs take their settled value once VDD passes 1.0 V), mismatch between outputs or against the tester's copies, the OTAs' offset, or the test copies' drift with temperature. Its supply and output-voltage terms come from the block runs with ideal loop amplifiers, so they leave out the OTAs' supply rejection.


## Not modelled or not verified

- Only bjt_core is drawn and extracted. Every other block is simulated from its schematic with junction areas and wire estimates, and the floorplan's wire loads are estimates.
- The extraction is capacitance only. Wire resistance in the core's stripes and straps is not included.
- The test logic's timing is checked at the kit's ss 100 C and ff -40 C libraries. The kit has no sky130_fd_sc_hd library at 125 C.
- Noise is from .noise at tt only. Long-term drift, aging, ESD and latch-up are not covered.
- The supply rejection at frequency and the output impedance at frequency are not characterised.
- Mismatch runs are 20 fixed seeds, at tt for the matching rows and at tt, ss_hot_low and ff_hot_high for the trimmed output and the box.
- The boosted PTAT loop's margin was measured by hand at eight cases only, and no row holds it.
- The start-up, ramp and dip benches ran once at the split process corners (sf and fs, doc/crossings.md). There the peak during a 1 ms ramp misses 120% at sf, resistors low, -40 C (123.45% at 1.62 V). No corner of the CI run covers that case.
- The supply current in mission mode misses the 55 uA aim at tt (58.7 uA).
