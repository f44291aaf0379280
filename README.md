# matte-bias

matte-bias is a 10 uA temperature-compensated current reference with eight matched outputs, for SKY130 mixed-signal microcontrollers. A static RANGE pin switches every output to 1 uA. It runs from 1.62 to 1.98 V over -40 to 125 C. The output is the sum of a PTAT current, dVEB/R1 from a 1:8 pnp pair, and a CTAT current, VEB/R2, both made with res_high_po. R2/R1 is chosen so that the sum cancels the resistor's drift. A 4-bit trim, set by the production tester at 27 C, scales the sum in 2.5% steps from -20% to +17.5%.

Everything is at transistor level on the kit's devices. The test logic is SystemVerilog and runs inside every top-level ngspice run through d_cosim and Icarus.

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

Each block is one hand-written subcircuit in circuits/, and circuits/matte_bias.sp wires them.

| Cell | Contents |
|---|---|
| bjt_core | Q1, eight Q8, Q3, R1 (two unit stripes) and R2 (27 stripes) of res_high_po 1.41 um, interdigitated on a common centroid, four dummy stripes. Drawn by layout/bjt_core.py |
| core_mirror | Cascoded mirror of the core in w=0.5 l=16 lvt fingers, with copies for Q3, the bias reference and the start-up sense |
| ota_ptat | PTAT loop amplifier: two-stage Miller OTA, 20/20 nfet_01v8_lvt pair, degenerated pfet_01v8 load, MIM Miller capacitor with a res_high_po nulling resistor, a start-up hold of its first stage |
| ota_ctat | CTAT loop amplifier: the same topology at a quarter of the tail and 2.4 times the Miller capacitor, 14/14 pair |
| ctat_branch | Cascoded converter device into R2 |
| bias | OTA tail reference with a current limit and a filtered vbn, cascode lines |
| startup | Power-up holds set by a dead core or by a supply below about 1.4 V: replica pre-bias of ptat_g, tie of ctat_g with rc shorted to ec, bias injection, bank held off. A slew detector and a chain of three delays charged by gate-line fingers release the CTAT loop (boosted), the PTAT loop and the bank in turn |
| output_bank | PTAT and CTAT sum copies with steered trim segments, the tester's 1:1 test copies, cascoded NMOS turnaround, eight-output cascoded PMOS bank, nine reference units switched in by RANGE, the start-up's bank hold |
| test_mux | Transmission gates from the test copies to ITEST, dump switches that take an unselected copy to vss, their drivers |
| test_ctrl | rtl/test_ctrl.sv, the serial test code |

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| IOUT0..IOUT7 | output | 10 uA (or 1 uA) sources, compliance 0.3 V to VDD - 0.5 V |
| TRIM0..TRIM3 | input | Static trim code, TRIM3 the MSB, code 8 is nominal |
| RANGE | input | Static output range, low for 10 uA and high for 1 uA on every output, with the same trim code |
| TEST_RST_N | input | Test logic reset, tied low in mission mode |
| TEST_SCK, TEST_SDI, TEST_CS_N | input | Serial test code, TEST_SCK up to 10 MHz |
| ITEST | analog | Test pad, held at 0.6 V by the tester: the PTAT copy, the CTAT copy, or open |

A frame is four bits, MSB first on rising TEST_SCK while TEST_CS_N is low. 1001 routes the PTAT copy to ITEST, 1010 the CTAT copy, and any other frame selects nothing. The tester reads both copies at 27 C and sets code = clamp(round(40 x 10 uA / (I_Pt + I_Ct)) - 32, 0, 15).

## Results

Every figure below comes from one run of `signoff run signoff/matte_bias.toml` inside `.ci/run` on a clean clone, from the report table that it leaves in build/signoff/matte_bias/spec/table.md. bjt_core is simulated from its extraction (Magic, capacitance only) and the other blocks from their schematics, with wire estimates. Corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, resistors and capacitors high), ff_hot (1.98 V, 125 C, low), and two crossings of our own, ss_hot_low (ss, 1.62 V, 125 C, low) and ff_hot_high (ff, 1.98 V, 125 C, high). The benches are in benches/ and tools/tester.py.

| Row | Limit | Worst | Where |
|---|---|---|---|
| Output after trim at 27 C, tt | 9.7 to 10.3 uA | 9.901 uA | tt |
| Output after trim at 27 C, every corner | 9.7 to 10.3 uA | 9.888 uA (greatest 10.040) | ss_cold |
| Error before trim at 27 C (reported) | none | -11.5 to +19.9% | ff_hot_high, ss_hot_low |
| Box variation after trim, -40 to 125 C | 2.5% (stretch 1.5%) | 1.098% | ss_hot_low |
| Line, 1.62 to 1.98 V | 1% | 0.194% | ss_cold |
| Mismatch sigma between outputs, 20 samples | 1% | 0.252% (mean) | tt |
| Load, 0.3 V to VDD - 0.5 V | 1% | 0.184% | ff_hot |
| Start-up, output at 90% after a 10 us ramp | 20 us | 15.6 us | ss_cold, -40 C |
| Start-up injection after release | 10 nA | 0.44 nA | ff_hot_high, 125 C |
| Supply current less the outputs | 80 uA | 52.8 uA | tt |
| PTAT loop phase margin | 45 deg | 58.4 deg | ss_cold |
| CTAT loop phase margin | 45 deg | 68.9 deg | ss_cold |
| Offset sigma of ota_ptat, 20 samples | 1 mV | 0.477 mV | tt |
| Offset sigma of ota_ctat, 20 samples | 1 mV | 0.800 mV | tt |
| Chip model against transistors, -40 to 125 C | 0.5% of 10 uA | 0.149% | ss_hot_low |
| Logic bench failures (model and test_ctrl in Icarus) | 0 | 0 | no corner |
| Unknown outputs after reset (Icarus) | 0 | 0 | no corner |
| Route violations of test_ctrl (OpenROAD) | 0 | 0 | once |
| Setup slack of test_ctrl, slow and fast, 5% derate | 0 ns | 44.61 ns | slow |
| Hold slack of test_ctrl, slow and fast, 5% derate | 0 ns | 0.105 ns | fast |
| Trim step error over 16 codes (own row) | 0.5% | 0.027% | ss_cold |
| Peak output during start-up (own row, reported) | none | 347% | ff_hot_high, -40 C |
| Mean output after trim, 20 samples (own row) | 9.7 to 10.3 uA | 9.834 uA (greatest 10.143) | tt |
| Box after trim, 20 samples (own row) | 2.5% | 1.279% | tt |

signoff/bjt_core.toml judges the drawn core alone: DRC clean in the kit's KLayout deck and in Magic, LVS matched, and its one row, each output after trim at 27 C with the extracted core, met at tt, ss_cold and ff_hot. The core is 87.1 by 35.6 um (3,101 um2), drawn by `make layout` ([picture](doc/bjt_core_layout.png)), and a planted slip in its layout (a dummy strap moved onto an R2 stripe) is caught by LVS. That run ends SIGNOFF PASS.

The datasheet for an SoC integrator, with the ports, pin timing, test protocol, trim procedure, noise, main curves and integration notes, is [doc/datasheet.md](doc/datasheet.md). signoff/matte_bias.toml also plants three faults: R2's long stripe entered as 8.5 um, which only the chip model sees, the start-up's replica and injection tied off, which leaves the core dead and must fail every row gated on liveness, and the key compared one bit late in test_ctrl. signoff catches each of them, and the run ends SIGNOFF PASS with signoff/pending empty. The start-up still overshoots at the fast corners, because the CTAT loop has to correct I_C after release, which the peak row reports. The design failures met so far are in doc/failures.md. The review of the plan and of the first cut, with the run that covers each finding, is in doc/design_review.rst, the changes to the plan since the first cut in doc/plan_changes.md, and the runs at the crossings of the specification's ranges in doc/crossings.md.

## Tools

The project needs the `signoff` command, which judges every configuration in signoff/ against the locked limits of the specification. Only a run whose last line is SIGNOFF PASS is signed off. It also needs ngspice 45 with its d_cosim and Icarus shim (ivlng), Icarus Verilog, the SKY130 kit under `$PDK_ROOT`, Python 3.11 with numpy and pytest, KLayout's Python module (in `$PYTHON_EXE`) for the core layout, Magic and Netgen, which signoff runs for DRC, LVS and extraction, OpenROAD and Yosys (with read_slang) with the OpenROAD flow scripts under `$FLOW_HOME` for the test logic's flow, matplotlib for the datasheet plots, and make.

## Set-up

```
make
make test
```

`make` builds the test logic for d_cosim, draws the core into build/layout/bjt_core.gds and runs the main job, the tester's procedure and the eight outputs at tt. `make test` runs the Python tests, test_ctrl's unit bench in Icarus, and `signoff run` on every configuration in signoff/. `make flow` runs test_ctrl through the OpenROAD flow alone, into build/flow, and `make datasheet` remakes the datasheet's plots. `python3 -m tools.weighting` reruns the sweeps behind R2/R1.
