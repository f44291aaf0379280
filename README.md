# matte-bias

matte-bias is a 10 uA temperature-compensated current reference with eight matched outputs, for SKY130 mixed-signal microcontrollers. It runs from 1.62 to 1.98 V over -40 to 125 C. The output is the sum of a PTAT current, dVEB/R1 from a 1:8 pnp pair, and a CTAT current, VEB/R2, both made with res_high_po. R2/R1 is chosen so that the sum cancels the resistor's drift. A 4-bit trim, set by the production tester at 27 C, scales the sum in 2.5% steps from -20% to +17.5%.

Everything is at transistor level on the kit's devices. The test logic is SystemVerilog and runs inside every top-level ngspice run through d_cosim and Icarus.

## Block diagram

```
 ota_ptat --ptat_g--> core_mirror --ia,ib--> bjt_core Q1 | Q8+R1  --eb (+), ea (-)--> ota_ptat
    ^                     |  --ic------> bjt_core Q3 --ec--------------> ota_ctat (-)
    | vbn                 |  --ibias---> bias --vbn, ptat_c, ctat_c
    |                     |  --isense--> startup --kick--> ptat_g, tie ctat_g to ptat_g, short rc to ec
 ota_ctat --ctat_g--> ctat_branch --ir2--> bjt_core R2 --rc-----------> ota_ctat (+)

 ptat_g/c, ctat_g/c --> output_bank: sum copies with trim segments, cascoded NMOS turnaround,
                        low-voltage cascoded PMOS bank --> IOUT0..IOUT7   (TRIM0..3 in)
 ptat_g/c, ctat_g/c --> test_mux: gated copies, transmission gates --> ITEST
 TEST_SCK, TEST_SDI, TEST_CS_N, TEST_RST_N --> test_ctrl (SystemVerilog, d_cosim) --> test_mux
```

Each block is one hand-written subcircuit in circuits/, and circuits/matte_bias.sp wires them.

| Cell | Contents |
|---|---|
| bjt_core | Q1, eight Q8, Q3, R1 (two unit stripes) and R2 (27 stripes) of res_high_po 1.41 um, dummy stripes |
| core_mirror | Cascoded lvt mirror of the core, with copies for Q3, the bias reference and the start-up sense |
| ota | Two-stage Miller OTA, nfet_01v8_lvt pair, MIM Miller capacitor with a res_high_po nulling resistor |
| ctat_branch | Cascoded converter device into R2 |
| bias | OTA tail reference with a current limit and a filtered vbn, cascode lines |
| startup | Kick on ptat_g, and a tie of ctat_g to ptat_g with rc shorted to ec, held until the sense current is inside its window |
| output_bank | PTAT and CTAT sum copies with steered trim segments, cascoded NMOS turnaround, eight-output cascoded PMOS bank |
| test_mux | Gated 1:1 PTAT and CTAT copies and transmission gates to ITEST |
| test_ctrl | rtl/test_ctrl.sv, the serial test code |

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| IOUT0..IOUT7 | output | 10 uA sources, compliance 0.3 V to VDD - 0.5 V |
| TRIM0..TRIM3 | input | Static trim code, TRIM3 the MSB, code 8 is nominal |
| TEST_RST_N | input | Test logic reset, tied low in mission mode |
| TEST_SCK, TEST_SDI, TEST_CS_N | input | Serial test code, TEST_SCK up to 10 MHz |
| ITEST | analog | Test pad, held at 0.6 V by the tester: the PTAT copy, the CTAT copy, or open |

A frame is four bits, MSB first on rising TEST_SCK while TEST_CS_N is low. 1001 routes the PTAT copy to ITEST, 1010 the CTAT copy, and any other frame selects nothing. The tester reads both copies at 27 C and sets code = clamp(round(40 x 10 uA / (I_Pt + I_Ct)) - 32, 0, 15).

## Results

All figures come from the schematic (no layout is drawn yet) in one run of `signoff run signoff/matte_bias.toml`, from the report table that it leaves in build/signoff/matte_bias/spec/table.md. Corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, resistors and capacitors high) and ff_hot (1.98 V, 125 C, low). The benches are in benches/ and tools/tester.py.

| Row | Limit | Worst | Where |
|---|---|---|---|
| Output after trim at 27 C, tt | 9.7 to 10.3 uA | 9.997 uA | tt |
| Output after trim at 27 C, every corner | 9.7 to 10.3 uA | 10.139 uA (least 9.984) | ff_hot |
| Error before trim at 27 C (reported) | none | -9.2 to +19.3% | ss_cold, ff_hot |
| Box variation after trim, -40 to 125 C | 2.5% (stretch 1.5%) | 1.056% | ff_hot |
| Line, 1.62 to 1.98 V | 1% | 0.182% | ss_cold |
| Mismatch sigma between outputs, 20 samples | 1% | 0.519% (mean) | tt |
| Load, 0.3 V to VDD - 0.5 V | 1% | 0.159% | ff_hot |
| Start-up, output at 90% after a 10 us ramp | 20 us | 20.8 us, missed | ss_cold, -40 C |
| Start-up injection after release | 10 nA | 0.13 nA | ff_hot, 125 C |
| Supply current less the outputs | 80 uA | 54.6 uA | tt |
| PTAT loop phase margin | 45 deg | 58.9 deg | ss_cold |
| CTAT loop phase margin | 45 deg | 62.7 deg | ss_cold |
| Trim step error over 16 codes (own row) | 0.5% | 0.051% | ss_cold |

The model, the logic bench around it and the test logic's flow are not built yet, and the start-up row is missed. signoff/pending lists each with its reason, so the run ends SIGNOFF OPEN. The design failures met so far are in doc/failures.md, and the review of the plan with the run that covers each finding is in doc/design_review.rst.

## Tools

The project needs the `signoff` command, which judges every configuration in signoff/ against the locked limits of the specification. Only a run whose last line is SIGNOFF PASS is signed off. It also needs ngspice 45 with its d_cosim and Icarus shim (ivlng), Icarus Verilog, the SKY130 kit under `$PDK_ROOT`, Python 3.11 with numpy and pytest, and make.

## Set-up

```
make
make test
```

`make` builds the test logic for d_cosim and runs the main job, the tester's procedure and the eight outputs at tt. `make test` runs the Python tests, test_ctrl's unit bench in Icarus, and `signoff run` on every configuration in signoff/. `python3 -m tools.weighting` reruns the sweeps behind R2/R1.
