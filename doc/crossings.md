# Crossings

The specification's corners put slow transistors with high resistors and capacitors at the cold end, and fast ones with low passives at the hot end. The crossings below mix them the other way, as the ranges allow: slow and cold at nominal passives, fast and hot at low supply, slow transistors with low resistors and capacitors, and fast ones with high, each of the last two at both temperature ends and both supply ends. Two of them, ss_hot_low and ff_hot_high, are corners of signoff/matte_bias.toml and run in CI. The other nine are in design/crossings.toml, which includes the project's configuration, and run by hand.

| Crossing | Process | VDD (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold_res_nom | ss | 1.62 | -40 | nominal |
| ff_hot_low_vdd | ff | 1.62 | 125 | nominal |
| ss_low_cold_low_vdd | ss | 1.62 | -40 | low |
| ss_low_cold_high_vdd | ss | 1.98 | -40 | low |
| ss_hot_low | ss | 1.62 | 125 | low |
| ss_low_hot_high_vdd | ss | 1.98 | 125 | low |
| ff_high_cold_low_vdd | ff | 1.62 | -40 | high |
| ff_high_cold_high_vdd | ff | 1.98 | -40 | high |
| ff_high_hot_low_vdd | ff | 1.62 | 125 | high |
| ff_hot_high | ff | 1.98 | 125 | high |
| ff_low_cold_high_vdd | ff | 1.98 | -40 | low |

## Results

Each figure is the worst that one run printed, from `signoff sim design/crossings.toml BENCH --corner NAME -j 1` on the tree of this change, with bjt_core from its extraction. The benches function and box fix their own temperatures (27 C for the trim, -40 to 125 C for the box), startup runs at -40, 27 and 125 C and release at -40 and 125 C, so crossings that differ only in temperature give the same figure there. ota_offset runs its 20 fixed seeds, and its columns are sigmas. test_frames and bank_trim are the block benches of the test path and the bank, with ideal sources for the rest of the chip. The peak output during start-up is reported and has no limit.

| Crossing | iout_27c (uA) | box_trimmed (%) | trim_steps (%) | line_regulation (%) | load_regulation (%) | startup_time (us) | startup_peak (%) | startup_release (nA) | supply_current (uA) | offset_ptat_ota (mV) | offset_ctat_ota (mV) | test_frames wrong states | bank_trim worst step (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_res_nom | 9.975 | 1.07 | 0.03354 | 0.1897 | 0.1038 | 14.84 | 135 | 0.008169 | 48.6 | 0.4954 | 0.84 | 0 | 0.0274 |
| ff_hot_low_vdd | 10.06 | 1.051 | 0.01325 | 0.1199 | 0.1302 | 10.97 | 286.4 | 0.439 | 56.84 | 0.4724 | 0.7821 | 0 | 0.017 |
| ss_low_cold_low_vdd | 9.897 | 1.098 | 0.04272 | 0.2879 | 0.09738 | 14.12 | 122.6 | 0.008166 | 57.28 | 0.5204 | 0.8737 | 0 | 0.0274 |
| ss_low_cold_high_vdd | 9.91 | 1.066 | 0.01453 | 0.2879 | 0.1174 | 11.15 | 132.7 | 0.008306 | 57.27 | 0.5222 | 0.8759 | 0 | 0.0109 |
| ss_hot_low | 9.897 | 1.098 | 0.02616 | 0.1308 | 0.1528 | 14.12 | 122.6 | 0.008166 | 67.24 | 0.5069 | 0.8284 | 0 | 0.0256 |
| ss_low_hot_high_vdd | 9.91 | 1.066 | 0.008333 | 0.1308 | 0.1704 | 11.15 | 132.7 | 0.008306 | 67.79 | 0.5072 | 0.8294 | 0 | 0.017 |
| ff_high_cold_low_vdd | 9.946 | 1.035 | 0.0221 | 0.1781 | 0.09098 | 11.19 | 322.2 | 0.4392 | 41.56 | 0.4663 | 0.7988 | 0 | 0.0204 |
| ff_high_cold_high_vdd | 9.962 | 1.04 | 0.01029 | 0.1781 | 0.1138 | 9.649 | 346.6 | 0.4427 | 42.97 | 0.4674 | 0.8006 | 0 | 0.0091 |
| ff_high_hot_low_vdd | 9.946 | 1.035 | 0.01021 | 0.1213 | 0.11 | 11.19 | 322.2 | 0.4392 | 49.87 | 0.4582 | 0.7605 | 0 | 0.017 |
| ff_hot_high | 9.962 | 1.04 | 0.008244 | 0.1213 | 0.1276 | 9.649 | 346.6 | 0.4427 | 50.35 | 0.4586 | 0.7613 | 0 | 0.0167 |

ff_low_cold_high_vdd, where the first cut's loop benches failed, was run for the trim steps only (0.011%, met). The loop margins at every crossing are under Loop margins below.

Every row that has a limit is met at every crossing. The limits are those of signoff/matte_bias.limits.toml and the project's own trim_steps (0.5%). test_frames counts the select states that differ from the protocol, and bank_trim gives the worst step of its sum copies and output against (32 + code)/40.

## What these runs changed

The first cut failed at four of these crossings. Its tie latched on at ss_hot_low, its loop benches analysed a failed operating point at ff_hot_high and with resistors low at -40 C and 1.98 V, its trim steps read an unsettled circuit at ff_hot_high, and the output before trim at ss with resistors low (12.1 uA) was called dead by a fixed 20% liveness band. doc/design_review.rst names the change that covers each.

## Not run at the crossings

- match, with its 20 seeds, which runs at tt only.
- bank_line, bank_load and bank_match. bank_line and bank_load stop with 'timestep too small' at the end of the supply ramp at tt, ss_cold and ff_hot since the gate-line finger became w=0.5 l=16 in their ideal emulation of the gate lines. No row reads them, and the transistor-level line and load benches cover the bank.
- The start-up peak in the table above (up to 347% at the fast crossings) is that of the first cut's start-up, whose CTAT loop overshot after release. The start-up has been rebuilt since (doc/failures.md, "Start-up hand-over in two phases" and "Brown-out below the supply detector's trip"), and the table above has not been rerun on it. The split-process section below ran the start-up, ramp and dip benches on the present design.

## Split process: start-up, ramps and dips

The start-up's supply detector is a bandgap comparator fed from VDD, and its trip should move with temperature only, so we ran the start-up, ramp and dip benches once at the split process corners as well, on the design with that detector. The eight crossings are sf and fs, each at both supply ends and both resistor corners, in design/crossings_split.toml, which includes the project's configuration. Each bench runs at -40, 27 and 125 C as its rows ask, and capacitors follow the resistors.

| Crossing | Process | VDD (V) | Resistors and capacitors |
|---|---|---|---|
| sf_low_vdd_res_low | sf | 1.62 | low |
| sf_low_vdd_res_high | sf | 1.62 | high |
| sf_high_vdd_res_low | sf | 1.98 | low |
| sf_high_vdd_res_high | sf | 1.98 | high |
| fs_low_vdd_res_low | fs | 1.62 | low |
| fs_low_vdd_res_high | fs | 1.62 | high |
| fs_high_vdd_res_low | fs | 1.98 | low |
| fs_high_vdd_res_high | fs | 1.98 | high |

The figures come from one run of

    signoff sim design/crossings_split.toml startup ramp_fast ramp_slow dip_deep dip_shallow --corner sf_low_vdd_res_low,sf_low_vdd_res_high,sf_high_vdd_res_low,sf_high_vdd_res_high,fs_low_vdd_res_low,fs_low_vdd_res_high,fs_high_vdd_res_low,fs_high_vdd_res_high -j 2

which took 9.5 minutes on two cores. Each entry is the worst of the three temperatures, with the temperature in brackets. The limits are the rows' own, 20 us and 120%.

| Crossing | startup_time (us) | startup_settle (us) | startup_peak (%) | ramp_fast_recovery (us) | ramp_fast_peak (%) |
|---|---|---|---|---|---|
| sf_low_vdd_res_low | 15.0 (-40) | 16.7 (-40) | 104.3 (-40) | 8.6 (-40) | 107.2 (125) |
| sf_low_vdd_res_high | 17.9 (-40) | 18.2 (-40) | 102.1 (125) | 10.7 (125) | 108.2 (125) |
| sf_high_vdd_res_low | 15.0 (-40) | 15.5 (-40) | 100.9 (125) | 6.9 (125) | 104.2 (125) |
| sf_high_vdd_res_high | 17.3 (-40) | 18.0 (-40) | 100.6 (27) | 9.8 (-40) | 104.2 (125) |
| fs_low_vdd_res_low | 14.3 (-40) | 15.0 (125) | 101.1 (125) | 5.7 (125) | 102.5 (125) |
| fs_low_vdd_res_high | 16.1 (125) | 16.9 (125) | 100.5 (125) | 9.9 (125) | 112.3 (27) |
| fs_high_vdd_res_low | 14.9 (125) | 16.1 (125) | 100.8 (125) | 5.7 (-40) | 102.8 (125) |
| fs_high_vdd_res_high | 17.1 (-40) | 18.9 (125) | 100.4 (-40) | 9.1 (125) | 107.0 (125) |

| Crossing | ramp_slow_peak (%) | dip_deep_recovery (us) | dip_deep_peak (%) | dip_shallow_recovery (us) | dip_shallow_peak (%) |
|---|---|---|---|---|---|
| sf_low_vdd_res_low | 123.2 (-40), missed | 7.5 (125) | 104.3 (-40) | 7.2 (-40) | 104.3 (-40) |
| sf_low_vdd_res_high | 110.8 (-40) | 8.0 (-40) | 102.0 (-40) | 8.2 (-40) | 101.9 (-40) |
| sf_high_vdd_res_low | 121.3 (-40), missed | 5.3 (125) | 101.0 (125) | 5.0 (-40) | 101.1 (125) |
| sf_high_vdd_res_high | 109.9 (-40) | 8.2 (125) | 100.7 (27) | 7.6 (-40) | 100.7 (27) |
| fs_low_vdd_res_low | 101.4 (125) | 6.2 (125) | 101.2 (125) | 5.9 (125) | 101.1 (125) |
| fs_low_vdd_res_high | 100.6 (125) | 8.5 (-40) | 100.5 (125) | 8.5 (-40) | 100.5 (125) |
| fs_high_vdd_res_low | 101.3 (125) | 6.1 (125) | 100.7 (125) | 5.6 (125) | 100.7 (125) |
| fs_high_vdd_res_high | 100.4 (125) | 9.3 (125) | 100.4 (-40) | 8.3 (125) | 101.0 (125) |

ramp_slow_recovery is 0 us at every crossing, since the outputs are settled before VDD reaches 1.62 V. Every other figure is within its limit. The dip to 1.2 V at sf, 1.62 V, resistors high, 27 C, which peaked at 150% with the first supply detector, now peaks at 101.1%: the detector re-arms the start-up 0.3 us after VDD reaches 1.2 V and holds it until the supply is back.

The 1 ms ramp misses at sf with resistors low at -40 C, at both supply ends (123.2% and 121.3%). With ota_ctat's boosted nulling gate the same runs give 123.45% and 121.57%. The chain runs once, as the detector lets it go at 1.52 V, and the bank is released at 1.53 V. The untrimmed output there is 11.7 uA, bank_g falls to 0.11 V after the release, and the outputs overshoot to 14.4 uA for about 4 us before they settle. At 1.62 V the same corner peaks at 104.3% after the 10 us ramp, so the bank needs more headroom than the trip leaves at this crossing. The trip cannot rise much further at -40 C, since its rising edge is already 1.53 V with a mismatch sigma of 15 mV against the 1.62 V minimum. None of the project's corners runs this crossing, and no row covers it.

## Loop margins

Both loops were run at the three corners of the specification, at every crossing above and at the split crossings, on the design with ota_ctat's boosted nulling gate. The mission-mode margins are loop_ptat and loop_ctat at the crossing's own temperature. The boosted CTAT loop is loop_ctat_boost, with both OTAs boosted and the bank held as between the CTAT and bank releases, at -40, 27 and 125 C. The figures come from

    signoff sim design/crossings.toml loop_ctat_boost loop_ctat loop_ptat --corner tt,ss_cold,ff_hot,ss_hot_low,ff_hot_high,ss_cold_res_nom,ff_hot_low_vdd,ss_low_cold_low_vdd,ss_low_cold_high_vdd,ss_low_hot_high_vdd,ff_high_cold_low_vdd,ff_high_cold_high_vdd,ff_high_hot_low_vdd,ff_low_cold_high_vdd -j 6
    signoff sim design/crossings_split.toml loop_ctat_boost loop_ctat loop_ptat --corner sf_low_vdd_res_low,sf_low_vdd_res_high,sf_high_vdd_res_low,sf_high_vdd_res_high,fs_low_vdd_res_low,fs_low_vdd_res_high,fs_high_vdd_res_low,fs_high_vdd_res_high -j 2

Every run found a live, settled and regulated operating point. Crossings that differ only in temperature give the same boosted figures, since that bench sets its own temperatures.

| Corner or crossing | pm_ptat_loop (deg) | pm_ctat_loop (deg) | Boosted CTAT, -40 C (deg) | 27 C | 125 C |
|---|---|---|---|---|---|
| tt | 62.5 | 72.3 | 69.1 | 78.1 | 80.2 |
| ss_cold | 61.3 | 68.2 | 71.3 | 80.7 | 83.3 |
| ff_hot | 62.8 | 77.0 | 65.7 | 74.5 | 76.9 |
| ss_cold_res_nom | 59.8 | 63.8 | 66.2 | 75.2 | 78.6 |
| ff_hot_low_vdd | 64.3 | 80.0 | 68.3 | 78.8 | 82.2 |
| ss_low_cold_low_vdd | 58.1 | 58.9 | 60.1 | 69.0 | 73.3 |
| ss_low_cold_high_vdd | 59.6 | 61.5 | 63.7 | 71.0 | 74.0 |
| ss_hot_low | 61.5 | 74.5 | 60.1 | 69.0 | 73.3 |
| ss_low_hot_high_vdd | 61.5 | 74.9 | 63.7 | 71.0 | 74.0 |
| ff_high_cold_low_vdd | 63.1 | 71.0 | 73.0 | 83.9 | 88.0 |
| ff_high_cold_high_vdd | 64.4 | 73.7 | 75.1 | 85.3 | 89.1 |
| ff_high_hot_low_vdd | 65.6 | 83.1 | 73.0 | 83.9 | 88.0 |
| ff_hot_high | 66.1 | 83.5 | 75.1 | 85.3 | 89.1 |
| ff_low_cold_high_vdd | 61.5 | 64.2 | 65.7 | 74.5 | 76.9 |
| sf_low_vdd_res_low | 59.6 | 66.2 | 55.4 | 69.5 | 73.3 |
| sf_low_vdd_res_high | 62.6 | 74.6 | 66.2 | 80.7 | 85.7 |
| sf_high_vdd_res_low | 60.3 | 67.6 | 62.8 | 71.7 | 74.6 |
| sf_high_vdd_res_high | 63.2 | 76.0 | 71.5 | 82.4 | 87.0 |
| fs_low_vdd_res_low | 61.8 | 68.9 | 65.3 | 72.5 | 76.5 |
| fs_low_vdd_res_high | 64.7 | 76.7 | 76.7 | 84.2 | 86.3 |
| fs_high_vdd_res_low | 62.1 | 69.7 | 67.5 | 74.1 | 76.7 |
| fs_high_vdd_res_high | 65.0 | 77.5 | 78.2 | 85.5 | 86.6 |

Every margin is above 45 degrees. The lowest boosted margin is 55.4 degrees, at sf with resistors low, 1.62 V and -40 C. The boosted PTAT loop has no bench and was not run at the crossings. The datasheet's Loop stability section gives what we measured of it by hand.
