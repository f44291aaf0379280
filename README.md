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
| ota_ctat | CTAT loop amplifier: the same topology at a quarter of the tail and 2.4 times the Miller capacitor, 14/14 pair. While boosted, a slew pair, a second output stage, and a gate that shorts part of the nulling resistor |
| ctat_branch | Cascoded converter device into R2 |
| bias | OTA tail reference with a current limit and a filtered vbn, cascode lines |
| startup | Power-up holds set by a dead core or by a supply below 1.36 to 1.45 V, which a bandgap comparator of its own detects: bank held off first, replica pre-bias of ptat_g, tie of ctat_g with rc shorted to ec, bias injection. A slew detector and a chain of three delays charged by gate-line fingers release the CTAT loop (boosted), the PTAT loop and the bank in turn |
| output_bank | PTAT and CTAT sum copies with steered trim segments, the tester's 1:1 test copies, cascoded NMOS turnaround, eight-output cascoded PMOS bank, nine reference units switched in by RANGE through one ramped nfet, the start-up's bank hold |
| test_mux | Transmission gates from the test copies to ITEST, dump switches that take an unselected copy to vss, their drivers. With TEST_RST_N low both paths are open and the copies carry nothing |
| test_ctrl | rtl/test_ctrl.sv, the serial test code |

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| IOUT0..IOUT7 | output | 10 uA (or 1 uA) sources, compliance 0.3 V to VDD - 0.5 V |
| TRIM0..TRIM3 | input | Static trim code, TRIM3 the MSB, code 8 is nominal |
| RANGE | input | Static output range, low for 10 uA and high for 1 uA on every output, with the same trim code |
| TEST_RST_N | input | Test logic reset, tied low in mission mode. High turns the test copies on |
| TEST_SCK, TEST_SDI, TEST_CS_N | input | Serial test code, TEST_SCK up to 10 MHz |
| ITEST | analog | Test pad, held at 0.6 V by the tester: the PTAT copy, the CTAT copy, or open |

A frame is four bits, MSB first on rising TEST_SCK while TEST_CS_N is low. 1001 routes the PTAT copy to ITEST, 1010 the CTAT copy, and any other frame selects nothing. The tester raises TEST_RST_N, waits 12 us, reads both copies at 27 C and sets code = clamp(round(40 x 10 uA / (I_Pt + I_Ct)) - 32, 0, 15).

## Results

Every figure below comes from one run of `signoff run signoff/matte_bias.toml` inside `.ci/run` on a clean clone of main at 5abb7e2, from the report table that it leaves in build/signoff/matte_bias/spec/table.md. That CI run passed in 33.3 minutes on 8 cores. bjt_core is simulated from its extraction (Magic, capacitance only) and the other blocks from their schematics, with wire estimates. Corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, resistors and capacitors high), ff_hot (1.98 V, 125 C, low), and two crossings of our own, ss_hot_low (ss, 1.62 V, 125 C, low) and ff_hot_high (ff, 1.98 V, 125 C, high). Mismatch rows use 20 fixed seeds. Every run uses gear integration. The benches are in benches/ and tools/tester.py.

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

signoff/bjt_core.toml judges the drawn core alone: DRC clean in the kit's KLayout deck and in Magic, LVS matched, and its one row, each output after trim at 27 C with the extracted core, met at tt, ss_cold and ff_hot. The core is 90.9 by 35.6 um (3,235 um2), drawn by `make layout` ([picture](doc/bjt_core_layout.png)), with R1 and R2 on one centroid. A planted slip in its layout (a dummy strap moved onto an R2 stripe) is caught by LVS. That run ends SIGNOFF PASS.

The other eight leaves (core_mirror, ctat_branch, ota_ptat, ota_ctat, bias, startup, output_bank and test_mux) each have a configuration of kind analog with its one locked row. None is drawn yet, so each row runs on the schematic and stands in signoff/pending, and those runs end SIGNOFF OPEN. signoff/matte_bias.toml ends SIGNOFF PASS, with every row met at its corners and every planted fault caught. Only the stretch aim of 55 uA at tt is missed (58.7 uA), and a stretch row gates nothing.

The datasheet for an SoC integrator, with the ports, pin timing, test protocol, trim procedure, noise, main curves and integration notes, is [doc/datasheet.md](doc/datasheet.md). signoff/matte_bias.toml also plants six slips as faults: R2's long stripe entered as 8.5 um, which only the chip model sees, the start-up's replica and injection tied off, which leaves the core dead and must fail every row gated on liveness, the slew detector left out of the start-up's chain, the supply detector's divider upside down, ota_ctat's boosted nulling gate left open, and the key compared one bit late in test_ctrl. The faults took 584 s of the CI run and the rows 1,214 s. The design failures met so far are in doc/failures.md. The reviews of the plan, of the first cut and of the release, with the run that covers each finding, are in doc/design_review.rst, the changes to the plan in doc/plan_changes.md, the floorplan in doc/floorplan.md, and the runs at the crossings of the specification's ranges in doc/crossings.md.

## Tools

The project needs the `signoff` command, which judges every configuration in signoff/ against the locked limits of the specification. Only a run whose last line is SIGNOFF PASS is signed off. It also needs ngspice 45 with its d_cosim and Icarus shim (ivlng), Icarus Verilog, the SKY130 kit under `$PDK_ROOT`, Python 3.11 with numpy and pytest, KLayout's Python module (in `$PYTHON_EXE`) for the core layout, Magic and Netgen, which signoff runs for DRC, LVS and extraction, OpenROAD and Yosys (with read_slang) with the OpenROAD flow scripts under `$FLOW_HOME` for the test logic's flow, matplotlib for the datasheet plots, and make.

## Set-up

```
make
make test
```

`make` builds the test logic for d_cosim, draws the core into build/layout/bjt_core.gds and runs the main job, the tester's procedure and the eight outputs at tt. `make test` runs the Python tests, test_ctrl's unit bench in Icarus, and `signoff run` on every configuration in signoff/. `make flow` runs test_ctrl through the OpenROAD flow alone, into build/flow, and `make datasheet` remakes the datasheet's plots. `python3 -m tools.weighting` reruns the sweeps behind R2/R1.
