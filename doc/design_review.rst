Design review
=============

The plan was reviewed before design work, and a second reading of the plan and the
specification added two cases. Each row gives the failing case, its severity, the fix
or the reason for none, and the test or run in this project that covers it. The
start-up change made while building, which adds rc and ec to the start-up's ports,
got the same review and is the last row.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The CTAT loop was wired as positive feedback. rc on the inverting input of
       ota_ctat latches ctat_g at VDD, I_C is zero and every row fails.
     - blocks every row
     - rc and eb go to the non-inverting inputs, ec and ea to the inverting ones
     - loop_ptat and loop_ctat print the sign of the low-frequency loop gain and fail
       on positive feedback; every bench checks I_C in its liveness gate
   * - 2
     - The ibias copy was cascoded by ptat_c, which bias builds from ibias, so the
       kick could never start the bias lines.
     - blocks start-up
     - The ibias copy in core_mirror has no cascode
     - startup at every corner and at -40, 27 and 125 C
   * - 3
     - An unbiased OTA output stage could source the kick and hold the core off at
       ss_cold.
     - risks start-up
     - The kick is a 6/1 nfet_01v8 at full gate drive against a 32-finger
       second stage, and the OTA sinks are current-limited through bias
     - startup at ss_cold and ff_hot, release at -40 and 125 C
   * - 4
     - A dead circuit passed line, load, supply current and release.
     - risks four rows
     - Every figure is gated on liveness in the same analysis (outputs within 20%
       of 10 uA, I_C within 20% of the design's share, rc on ec, kick gate low).
       Line and load run as transients after the ramp, the loop decks use
       .nodeset and print the core current
     - every bench; the planted fault that removes the kick is not built yet and
       stands in signoff/pending
   * - 5
     - The test-code rules let a wrong key, a short frame or a long frame after a
       valid one leave the PTAT copy on ITEST.
     - risks the tester and IDDQ
     - The first edge clears select, the fourth loads it only with the key 10, any
       later edge clears it, and the bit counter saturates
     - tests/rtl/test_ctrl_tb.sv sends these frames after a valid one, and a power-up
       in reset; benches/test_frames.sp sends them through d_cosim
   * - 6
     - One OTA could not stabilise both loops, since gm R is near 1 in the PTAT loop
       and about 14 in the CTAT loop.
     - blocks pm_ctat_loop
     - The OTA takes its tail, sink and Miller capacitor as parameters. ota_ctat runs
       on a quarter of the tail with 2.4 times the capacitor
     - loop_ptat and loop_ctat at every corner, with the bank and test copies on the
       gate lines
   * - 7
     - ota_ctat could not slew ctat_g in time at start-up.
     - blocks startup_time
     - The start-up ties ctat_g to ptat_g, and the converter uses the core mirror's
       finger, so the two lines differ by about 5 mV
     - startup; still missed at ss_cold, -40 C (20.8 us), see signoff/pending
   * - 8
     - The NMOS turnaround was not cascoded, and its drain moves 0.36 V across the
       supply range.
     - risks line and accuracy
     - The turnaround is cascoded
     - line at every corner (worst 0.18%)
   * - 9
     - The budgets were optimistic (half a trim step, TC2 curvature, supply current).
     - risks accuracy and the stretch row
     - Budgets recomputed in the plan
     - function at every corner, box at every corner, iq
   * - 10
     - Start-up time could pass on the kick's overshoot while the output then drops
       below 90%, because ota_ctat winds up while the kick holds ctat_g.
     - risks startup_time
     - t90 is the last time any output rises through 90% of its value at the end of
       an 80 us run. The start-up shorts rc to ec while it ties ctat_g, so ota_ctat
       stays balanced. The remaining slew after release is still open
     - startup prints t90_us and, for reading, settle_us (last time outside 10%)
   * - 11
     - With only three trim codes in the benches, a lost TRIM0 segment would pass
       every row while a part at code 9 misses the 27 C row by 3.5%.
     - risks iout_27c
     - benches/trim.sp steps all 16 codes on the running circuit and reads the PTAT
       and CTAT sum copies from their cascode currents, each against
       (32 + code)/40 of its code-8 value
     - project row trim_steps (at most 0.5%), every corner; worst 0.051%
   * - 12
     - The start-up's tie and rc short, added for case 10, could leave a path into
       the gate lines or the ota_ctat inputs, and the tie window could sit half on
       at 1.62 V.
     - risks release and line
     - Both switches are off outside the window, the window runs from 40% to 300% of
       nominal sense current
     - release sums the kick, tie and short currents at -40 and 125 C (worst
       0.13 nA); line at every corner
