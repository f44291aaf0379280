# matte-bias datasheet

matte-bias is a 10 uA temperature-compensated current reference with eight matched current-source outputs, for SKY130 mixed-signal microcontrollers. It runs from 1.62 to 1.98 V over -40 to 125 C. Each output is the sum of a PTAT current, dVEB/R1 from a 1:8 pnp pair, and a CTAT current, VEB/R2, both made with res_high_po, weighted so that the sum cancels the resistors' drift. A 4-bit trim, found by the production tester at 27 C through a serial test port, scales the sum in 2.5% steps from -20% to +17.5%. After trim every output is within 3% of 10 uA at 27 C and within 1.1% over temperature at every corner that we simulate.

The IP is hand-written SPICE on the kit's devices. The test logic is SystemVerilog (rtl/test_ctrl.sv), and a real-number SystemVerilog model of the whole IP (rtl/matte_bias_model.sv) is supplied for SoC simulation.

## Block diagram

```
 ota_ptat --ptat_g--> core_mirror --ia,ib--> bjt_core Q1 | Q8+R1  --eb (+), ea (-)--> ota_ptat
    ^                     |  --ic------> bjt_core Q3 --ec--------------> ota_ctat (-)
    | vbn                 |  --ibias---> bias --vbn, ptat_c, ctat_c
    |                     |  --isense--> startup --hold--> ptat_g onto a replica, ctat_g tied to ptat_g,
    |                     |                      rc shorted to ec, both OTAs held, until released
 ota_ctat --ctat_g--> ctat_branch --ir2--> bjt_core R2 --rc-----------> ota_ctat (+)

 ptat_g/c, ctat_g/c --> output_bank: sum copies with trim segments, cascoded NMOS turnaround,
                        low-voltage cascoded PMOS bank --> IOUT0..IOUT7   (TRIM0..3 in)
 ptat_g/c, ctat_g/c --> test_mux: gated copies, transmission gates --> ITEST
 TEST_SCK, TEST_SDI, TEST_CS_N, TEST_RST_N --> test_ctrl --> test_mux
```

The PTAT loop forces ea = eb, so the core carries I_P = dVEB/R1. The CTAT loop forces rc = ec, so the converter carries I_C = VEB(Q3)/R2. Both currents are copied into a sum node whose gain is g(code) = (32 + code)/40, and the bank mirrors the sum to eight outputs. The trim segments sit in the sum copies, one set on each side driven by the same bit, so the PTAT/CTAT weighting does not move with the code.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| IOUT0..IOUT7 | output | 10 uA current sources, compliance 0.3 V to VDD - 0.5 V |
| TRIM0..TRIM3 | input | Static trim code, CMOS levels, TRIM3 the MSB. Code 8 is the untrimmed nominal |
| TEST_RST_N | input | Test logic reset, active low. Tie low in mission mode |
| TEST_SCK | input | Test clock, up to 10 MHz. The only clock of the test logic |
| TEST_SDI | input | Test data, MSB first |
| TEST_CS_N | input | Test frame select, active low. Tie high in mission mode |
| ITEST | analog | Test pad, held at 0.6 V by the tester: the PTAT copy, the CTAT copy, or open |

## Performance

Every figure below comes from one run of `signoff run signoff/matte_bias.toml` inside `.ci/run` on a clean clone of main at c852d4e, from the table that it leaves in build/signoff/matte_bias/spec/table.md and the benches' logs beside it. Later commits changed only documents. The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, resistors and capacitors high), ff_hot (1.98 V, 125 C, low), and two crossings of the ranges, ss_hot_low (ss, 1.62 V, 125 C, low) and ff_hot_high (ff, 1.98 V, 125 C, high). In the column "From", "extracted core" means that bjt_core was simulated from its drawn layout (Magic extraction, capacitance only) with every other block as its schematic with junction areas and wire estimates. "Model" is rtl/matte_bias_model.sv in Icarus, "RTL" is test_ctrl in Icarus, and "routed" is the output of the OpenROAD flow. The bench is named as signoff names it.

| Row | Limit | Worst | Where | From | Bench |
|---|---|---|---|---|---|
| Output after trim at 27 C, tt | 9.7 to 10.3 uA | 9.901 uA | tt | extracted core | function |
| Output after trim at 27 C, every corner | 9.7 to 10.3 uA | 9.888 uA (greatest 10.040) | ss_cold | extracted core | function |
| Error before trim at 27 C (reported) | none | -11.45 to +19.93% | ff_hot_high, ss_hot_low | extracted core | function |
| Box variation after trim, -40 to 125 C | 2.5% | 1.098% | ss_hot_low | extracted core | box |
| Box variation after trim, stretch | 1.5% | 1.098% | ss_hot_low | extracted core | box |
| Line, 1.62 to 1.98 V | 1% | 0.194% | ss_cold | extracted core | line |
| Mismatch sigma between outputs, 20 samples | 1% | 0.252% (mean) | tt | extracted core | match |
| Load, 0.3 V to VDD - 0.5 V | 1% | 0.184% | ff_hot | extracted core | load |
| Output at 90% after a 10 us supply ramp | 20 us | 15.62 us | ss_cold, -40 C | extracted core | startup |
| Start-up injection left after release | 10 nA | 0.443 nA | ff_hot_high, 125 C | extracted core | release |
| Supply current less the delivered outputs | 80 uA | 52.79 uA | tt | extracted core | iq |
| PTAT loop phase margin | 45 deg | 58.36 deg | ss_cold | extracted core | loop_ptat |
| CTAT loop phase margin | 45 deg | 68.90 deg | ss_cold | extracted core | loop_ctat |
| Offset sigma of ota_ptat, 20 samples | 1 mV | 0.477 mV | tt | schematic | ota_offset |
| Offset sigma of ota_ctat, 20 samples | 1 mV | 0.800 mV | tt | schematic | ota_offset |
| Model against transistors, -40 to 125 C | 0.5% of 10 uA | 0.149% | ss_hot_low | model and extracted core | model |
| Test logic bench failures | 0 | 0 of 194 checks | no corner | model and RTL | logic |
| Unknown outputs after reset | 0 | 0 of 11 | no corner | model and RTL | logic |
| Route violations of test_ctrl | 0 | 0 | once | routed | flow |
| Setup slack, slow and fast, 5% derate | 0 ns | 44.61 ns | slow | routed | flow |
| Hold slack, slow and fast, 5% derate | 0 ns | 0.105 ns | fast | routed | flow |
| Trim step error over 16 codes | 0.5% | 0.027% | ss_cold | extracted core | trim |
| Peak output during start-up (reported) | none | 346.6% | ff_hot_high, -40 C | extracted core | startup |
| Mean output after trim, 20 samples | 9.7 to 10.3 uA | 9.834 uA (greatest 10.143) | tt | extracted core | function |
| Box after trim, 20 samples | 2.5% | 1.279% | tt | extracted core | box |

The last four rows are the project's own. The trim step row guards the segments, the peak row reports the start-up overshoot, and the two mismatch rows check that the tester's reading of the gate-line copies still trims a mismatched part correctly.

The output after trim against temperature at every corner:

![Output after trim against temperature](output_temperature.png)

IOUT0 against supply, and against the voltage at the output, at tt and code 8. The line bench holds 1.62 V, then ramps the supply to 1.98 V over 80 us, and the small step at the start of the curve is the output following the start of that ramp. The load bench moves every output together from 0.3 V to VDD - 0.5 V.

![Output against supply](output_supply.png)

![Output against output voltage](output_load.png)

The plots in this datasheet are made by `make datasheet`. It runs the box bench at every corner and the line, load, startup, loop_ptat, loop_ctat and noise benches at tt with `signoff sim`, and draws the plots from the data that those runs leave in build/datasheet/. Their figures are the same as the CI run's, because the runs are the same benches on the same netlists at the same corners.

## Supply current and area

The supply current at tt, less the 80 uA delivered by the outputs into their loads, is 52.8 uA (iq bench, code 8, nothing selected on ITEST). The test copies draw current only while selected.

Only bjt_core is drawn so far. Its layout, made by `make layout` from layout/bjt_core.py, is 87.14 by 35.59 um (3,101 um2). It holds three rows of four kit pnp cells, the 3 x 3 common-centroid array with Q1 in the centre and the eight Q8 around it, and a fourth column with Q3 between two dummy cells. R1 and R2 are 29 interdigitated res_high_po_1p41 stripes between two dummy stripes.

![Drawn PTAT core](bjt_core_layout.png)

## Output noise

The output noise current of IOUT0 into its next stage, from a .noise run at tt from 10 Hz to 1 MHz (`signoff sim signoff/matte_bias.toml noise --corner tt`):

| Frequency | Density |
|---|---|
| 10 Hz | 124.7 pA/sqrt(Hz) |
| 1 kHz | 17.1 pA/sqrt(Hz) |
| 100 kHz | 11.7 pA/sqrt(Hz) |
| 1 MHz | 3.04 pA/sqrt(Hz) |

The integrated noise from 10 Hz to 1 MHz is 6.30 nA rms. The res_high_po stripes do make noise in this run. At 1 kHz all the stripes give 3.3% of the noise power (R1 0.58% and R2 0.04%, in line with 4kT/R of each, the rest from the stripes of the other blocks), and the density falls from 17.1 to 16.8 pA/sqrt(Hz) when the stripes are made noiseless. We did not break the rest of the noise down by device. No clock runs in mission mode, so this is the noise of the IP in use.

![Output noise density](output_noise.png)

## Start-up

At power-up a dead core sets a hold. While held, ptat_g is pulled onto a replica diode that sets the core near its nominal current, ctat_g is tied to ptat_g, rc is shorted to ec, both OTAs have their first stages held at their balanced point, and about 2 uA is injected into the bias reference. Once the core conducts, a delay of 1 to 3 us and a Schmitt trigger end the hold, and the loops take over. After release the start-up leaves at most 0.44 nA in the loops (release bench).

Every output reaches 90% of its settled value within 15.6 us of the start of a 10 us supply ramp at every corner (startup bench, worst at ss_cold, -40 C). During start-up an output overshoots, because the tie sets I_C = I_P at release where 0.53 to 1.42 times that is needed, and ota_ctat then corrects ctat_g. The peak reaches 2.1 times the settled output at tt, -40 C, and 3.5 times at ff_hot_high, -40 C, where the outputs are back within 10% of their settled value 21.9 us after the start of the ramp. A load that cannot take 35 uA for a few microseconds after power-up must wait until then.

![Start-up at tt](startup.png)

## Loop stability

Both loops are two-stage Miller OTAs driving PMOS gate lines. The PTAT loop crosses over at 92 kHz with 59.5 deg of margin at tt, and the CTAT loop at 173 kHz with 72.9 deg (loop_ptat and loop_ctat at tt). The worst margins over the corners are 58.4 and 68.9 deg, both at ss_cold.

![Loop gain and phase at tt](loop_gain.png)

## Test port

While TEST_CS_N is low, TEST_SDI is shifted in MSB first on rising TEST_SCK. Only a frame of exactly four bits that starts with the key 10 loads a select, and the select holds after TEST_CS_N rises, so the tester can measure. Every other frame, and TEST_RST_N low, leaves nothing selected.

| Frame | ITEST |
|---|---|
| 1001 | PTAT copy (about 5.2 uA at tt) |
| 1010 | CTAT copy (about 4.9 uA at tt) |
| 1000, 1011 | open (IDDQ) |
| any other key, fewer or more than four bits | open |

The logic bench (tools/logic.py, benches/logic_tb.sv) sends all of these around the chip model, each bad frame right after a valid one, and resets in the middle of a frame, and checks that ITEST carries exactly the selected copy and never both. Its reset test powers up with every input unknown and finds no unknown output once reset is released.

Pin timing at the IP's pins, as the flow constrains them:

| Parameter | Value |
|---|---|
| TEST_SCK period | 100 ns or more |
| TEST_SCK high and low | 50 ns each |
| TEST_SDI, TEST_CS_N, TEST_RST_N | change on the falling TEST_SCK, within 3 ns of it |
| TEST_CS_N low before the first rising TEST_SCK | half a period |
| TEST_CS_N high after the last falling TEST_SCK | half a period |
| ITEST read after TEST_CS_N rises | from 7.5 us, averaged over 4 us, and checked to have settled |

test_ctrl is timed in the stock OpenROAD flow on sky130hd with these constraints and a 5% derate. The tester's inputs are given 50 ns plus or minus 3 ns of pad delay against TEST_SCK, and the selects drive test_mux inside the IP. With the kit's ss 1.60 V 100 C and ff 1.95 V -40 C libraries it routes with no violation, 44.6 ns of setup slack (slow) and 0.10 ns of hold slack (fast).

## Trim procedure

The tester holds ITEST at 0.6 V and measures at 27 C, with the trim pins at code 8:

1. Send 1001 and read the PTAT copy I_Pt.
2. Send 1010 and read the CTAT copy I_Ct.
3. Send 1000 and check that ITEST carries under 1% of I_Pt + I_Ct.
4. Set code = clamp(round(40 x 10 uA / (I_Pt + I_Ct)) - 32, 0, 15), rounding halves away from zero, and drive the code on TRIM3..TRIM0.
5. Record I_Pt / I_Ct, which screens parts whose weighting, and so whose drift, is off.

For example, the tester's run at tt reads I_Pt = 5.2221 uA and I_Ct = 4.9349 uA. Their sum is 10.1570 uA, so 40 x 10 / 10.1570 = 39.38, which rounds to 39 and gives code 7. Each output then reads 9.901 uA at 27 C. The ratio I_Pt / I_Ct is 1.058.

The copies are 1:1 copies of the core and converter branches, not of the sum copies that feed the outputs, so the mismatch between them lands in the trimmed output. Over 20 mismatch samples at tt the mean output after trim stays between 9.834 and 10.143 uA.

## Integration

- The outputs source current into their loads. Keep each output between 0.3 V and VDD - 0.5 V. The benches load each output with a diode-connected nfet_01v8 of w=2 l=2.
- The trim pins are static. Drive them from always-on logic, and set them before or at power-up. A change of code settles within the 6 us that the trim bench allows for each code.
- In mission mode tie TEST_RST_N low and TEST_CS_N high. TEST_SCK and TEST_SDI may then toggle without effect, since the selects are held reset, but must not float.
- ITEST expects a pad held near 0.6 V by the tester. Left open with nothing selected, it carries only the transmission gates' leakage (1.2 pA at tt).
- The IP starts itself. It needs no enable or power-good input, and sets its hold again only if the core dies.
- The start-up overshoot described above reaches the outputs.

## Chip model

rtl/matte_bias_model.sv models the IP at its pins, with real-valued supply, temperature and output voltages in and real currents out. Each output is I = G(T) (32 + code)/40 (dVEB(T)/R1(T) + VEB(T)/R2(T)), times small linear terms in the supply and in the output voltage. R1 and R2 follow the fitted stripe law of one unit stripe times their designed number of stripes, dVEB and VEB(Q3) follow fitted laws in T, and G is the gain of the sum copies and bank. ITEST carries the PTAT or CTAT copy as the real test_ctrl inside the model selects it, and an unknown select or trim gives NaN. The model bench (`python3 -m tools.model`, bench model) fits every parameter at each corner from block runs of the core, its mirror, the converter, the bias, the bank and the test copies with ideal loop amplifiers, and of one unit stripe through the fitter. It then compares the model with the transistors over -40 to 125 C at the code that the tester would set from the model's own ITEST. The defaults in the model are its tt parameters.

| Corner | Code | Model at 27 C | Model box | Model against transistors |
|---|---|---|---|---|
| tt | 7 | 9.897 uA | 1.068% | 0.058% |
| ss_cold | 12 | 9.886 uA | 1.080% | 0.045% |
| ff_hot | 2 | 10.036 uA | 1.080% | 0.066% |
| ss_hot_low | 1 | 9.887 uA | 1.140% | 0.149% |
| ff_hot_high | 13 | 9.961 uA | 1.027% | 0.031% |

The model does not model noise, start-up or any other dynamics (the outputs take their settled value once VDD passes 1.0 V), mismatch between outputs or against the tester's copies, the OTAs' offset, or the test copies' drift with temperature. Its supply and output-voltage terms come from the block runs with ideal loop amplifiers, so they leave out the OTAs' supply rejection.

## Not modelled or not verified

- Only bjt_core is drawn and extracted. Every other block is simulated from its schematic with junction areas and wire estimates, and the floorplan's wire loads are estimates.
- The extraction is capacitance only. Wire resistance in the core's stripes and straps is not included.
- The test logic's timing is checked at the kit's ss 100 C and ff -40 C libraries. The kit has no sky130_fd_sc_hd library at 125 C.
- Noise is from .noise at tt only. Long-term drift, aging, ESD and latch-up are not covered.
- The supply rejection at frequency and the output impedance at frequency are not characterised.
- Mismatch runs are 20 fixed seeds at tt only.
- The bank's own block benches bank_line and bank_load stop with 'timestep too small' in their ideal gate-line emulation. No row reads them, and the whole-chip line and load rows above cover the bank.
