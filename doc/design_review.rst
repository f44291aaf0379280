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
     - every bench; the planted fault startup_kick_tied_off, which leaves the
       core dead, fails startup_time, line_regulation, load_regulation,
       supply_current and startup_release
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
     - startup at every corner and crossing; met since the power-up start-up of row 13
       (worst t90 15.6 us at ss_cold, -40 C)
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
     - Both switches are off outside the hold. The window was replaced by the hold of
       row 14, which only a dead core sets
     - release sums every start-up path into the loops at -40 and 125 C (worst
       0.44 nA at ff_hot); line at every corner

Review of the first cut
-----------------------

The first cut was reviewed by reading its netlists and by runs at corners that CI did
not run, 20 mismatch seeds of the function, box and each OTA, and the crossings. The
figures in the last column come from ``signoff sim`` of the bench named, at the
corners of signoff/matte_bias.toml and at the crossings of design/crossings.toml
(doc/crossings.md), on the tree of this change with the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - The kick overdrives the core. At ss_cold, -40 C it fires at VDD 1.1 to 1.3 V,
       holds ptat_g near 0.4 V while VDD climbs, the outputs run at 4.6 times nominal
       with eb and rc at 1.5 V, then ota_ctat undershoots; t90 20.8 us.
     - misses startup_time
     - The kick is gone. While held, ptat_g sits on a replica diode near the nominal
       current, both OTAs have their first stage held at its balance point, and 2 uA
       into ibias brings vbn up while the core is dead
     - startup at five corners and eleven crossings, worst t90 15.6 us; the new
       reported row startup_peak
   * - 14
     - The tie latches on at ss, 125 C, 1.62 V with resistors low, because the
       window's upper threshold against lvt pull-ups trips at 1.4 to 2.2 times
       nominal at 1.62 V.
     - breaks line, release and box there
     - No upper threshold. A hold that only a dead core (under about 15% of nominal)
       sets, ended by a 1 to 3 us delay and a Schmitt trigger
     - the project corner ss_hot_low in every row (release 0.008 nA, line 0.13%,
       box 1.10%); release over 20 seeds there, 0.0096 nA; release and line at 100
       and 125 C at ss with resistors low and nominal
   * - 15
     - The spread before trim is not centred in the trim range, and a fixed 20%
       liveness band calls a live part at 12.1 uA dead.
     - breaks iout_27c and box there
     - R1 and R2 stripes scaled together to 21.5 um. The liveness band at code c is
       10 uA (32 + c)/47.5 to 10 uA (32 + c)/31.5, the outputs the trim can still
       bring to 10 uA
     - function at five corners: -11.4% to +19.9% before trim, 9.89 to 10.04 uA
       after; tests/test_measure.py for the band
   * - 16
     - The loop benches analyse a failed operating point at ff, 1.98 V with resistors
       low at -40 C and high at 125 C, and print -180 degrees.
     - false figures
     - The operating point is a transient op after a supply ramp, taken twice 50 us
       apart, which must agree; the log says so, and a failure prints -180 with a
       reason
     - loop_ptat and loop_ctat at five corners and eleven crossings, worst 54.8 and
       59.8 degrees
   * - 17
     - trim_steps reads code 0 inside the CTAT settling at ff_hot_high, 11.4%.
     - false figure
     - Each code is held 6 us and read in two halves of 0.75 us, which must agree
       within 0.02%, or the figure fails
     - trim at five corners and eleven crossings, worst 0.043%
   * - 18
     - The loop amplifiers show 1.55 and 1.65 mV offset sigma against 1 mV, with the
       pfet_01v8 load mirrors dominant.
     - misses offset rows
     - Degenerated load mirror at a quarter of the second stage's density, larger
       input pairs
     - offset_ptat_ota and offset_ctat_ota, 20 seeds: 0.48 and 0.80 mV at tt, at most
       0.52 and 0.88 mV at the crossings
   * - 19
     - The tester's 40-finger copies in weak inversion differ from the sum copies by
       2 to 3%, and one trimmed output lands at 9.525 uA.
     - trims parts wrong
     - The gate-line finger is w=0.5 l=16 in strong inversion, the bank devices 40/7
     - project rows trimmed_mean_mismatch (9.834 to 10.143 uA) and
       box_trimmed_mismatch (at most 1.28%), 20 seeds at tt
   * - 20
     - match.spread_pct, the sample deviation of eight outputs, reads 3.5% below sigma.
     - optimistic figure
     - Divided by c4(8) = 0.965
     - output_matching, 0.25% mean of 20 seeds
   * - 21
     - The fitter takes a sweep with one point three times too high, or with
       temperatures out of order, and returns a wrong TC1.
     - wrong weighting from bad data
     - Residual checked against 10 ppm of the fit, temperatures must rise
     - tests/test_fitter.py, with the kit's own sweep fitting within 0.002 ppm
   * - 22
     - The design decks name the kit by an absolute path.
     - breaks on another machine
     - The kit path comes from PDK_ROOT
     - tests/test_weighting.py
   * - 23
     - From a checkout whose path has capitals, d_cosim loads nothing and the tester
       reports a dead part; with a space, ngspice stops.
     - wrong code, false dead part
     - The compiled logic is copied into the run folder under a lowercase name, the
       co-simulator's warning is fatal, and copy readings that no live part gives are
       rejected
     - tests/test_tester.py, including a run from a copy under a path with capitals
       and a space

Review of the changed plan
--------------------------

The power-up start-up, the held OTAs and the new gate-line finger change the plan, so a
reviewer who read only the specification, the plan and doc/plan_changes.md worked cases
through them. Where a finding rested on a figure that the change document did not give,
the run in the last column decided it, and the change document now gives that figure.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 24
     - Taking the delay's string as two diode-connected lvt pfets, it carries 0.025 uA
       at ss, -40 C, 1.62 V, the hold lasts 32 us and t90 is 45 us.
     - blocks startup_time (as read)
     - None needed. The string has its gates at vss and carries 0.34 uA there; the
       change document now says so
     - startup at ss_cold: hold released at 14.8 us, t90 15.6 us at -40 C
   * - 25
     - At ss, 1.62 V the OTA input pair keeps 0.01 to 0.08 V at -40 C and the tail
       0.02 V at 125 C, so the first stage loses its gain.
     - risks box and the loop rows
     - None needed. The degenerated load sits higher than the reviewer's figure, the
       pair keeps 0.19 V at 0.84 V and ss_cold, and the low-frequency loop gain holds
       at every corner
     - loop_ptat lf_gain 5015 (ss_cold), 7420 (ss_hot_low), 7732 (tt); box at every
       corner and crossing, at most 1.1%
   * - 26
     - The stability section of the plan is out of date: gm R1 and gm R2 fell, the gate
       lines carry 9 and 6 pF, and 0.2 to 1 MHz is not reachable with 45 degrees.
     - risks pm rows and start-up
     - The loops keep the first cut's compensation and cross at 75 to 175 kHz; the
       change document now states it
     - loop_ptat and loop_ctat at every corner and crossing, 54.8 to 84 degrees;
       startup everywhere
   * - 27
     - If the replica's resistor stays on after release, it adds 23 uA and the supply
       current reaches 86 uA.
     - risks supply_current (as read)
     - None needed. The resistor leg has a switch that hold opens; the change document
       now says so
     - iq at tt, 53.2 uA
   * - 28
     - A turnaround of 280 um2 in weak inversion would add 0.85% sigma after trim.
     - risks the trimmed mismatch row (as read)
     - None needed. Each turnaround device is 640 um2; the change document now says so
     - trimmed_mean_mismatch, 9.834 to 10.143 uA over 20 seeds
   * - 29
     - During the hold at -40 C the rc-ec short could pull the node to 0.53 V and stop
       the ota_ctat tail.
     - minor
     - Not seen: the short holds rc at ec
     - startup probe at ss_cold, -40 C: rc and ec both 0.82 V during the hold
   * - 30
     - The off lvt hold switch between x and d could load the first stage at 125 C.
     - minor
     - None needed. x and d sit within millivolts of each other in regulation, so the
       switch carries no current, and the loop gain at 125 C is not lower
     - loop_ptat lf_gain 8883 at ff_hot against 7732 at tt; release sums the switch
       currents
   * - 31
     - A replica of six times the core's W/L built from the gate-line finger takes
       1,920 um2.
     - minor
     - The replica is twelve w=5 l=8 fingers, 480 um2. Its shorter length tracks the
       core less closely, which the pre-bias tolerates
     - startup at every corner and crossing

Review of the release
---------------------

The release was reviewed by reading its netlists, benches, layout script and
datasheet, and by runs outside CI at six corners that the project never ran, over
20 seeds, and with supply shapes other than the 10 us ramp. Rows 32 to 37 are its
findings. The last column names the row or bench that now covers each, and the
figures there come from the CI run that the README names.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 32
     - The outputs overshoot at release. At ff_hot_high, -40 C the rc-ec short
       opens with rc 0.17 V below ec, ctat_g falls 0.3 V below its final level, rc
       reaches 1.80 V and the outputs 3.5 times nominal, back within 10% only at
       21.9 us while t90 reads 9.5 us.
     - every power-up drives the loads at up to 35 uA
     - Two-phase release: the CTAT loop first, boosted, while ptat_g stays on its
       replica, then the PTAT loop, then the bank, held off at bank_g until then. A
       slew detector keeps the chain from starting while the supply still rises
     - startup_settle (3%, 20 us) and startup_peak (120%) at every corner and at
       -40, 27 and 125 C; the startup bench prints rc - ec and both currents at
       release
   * - 33
     - Ramps and dips other than the 10 us ramp were not run, and the only re-arm
       is a dead core. After a 1 us ramp the peak is 254% at ff_hot_high.
     - one disturbance from a latched state
     - Benches for a 1 us and a 1 ms ramp and 5 us dips to 0.9 V and 1.2 V, each
       with a recovery and a peak row
     - ramp_fast, ramp_slow, dip_deep and dip_shallow at every corner and at -40,
       27 and 125 C; the peak rows that still miss stand in signoff/pending
   * - 34
     - The datasheet's headline accuracy was not the worst figure, and the box was
       taken on the mean of the eight outputs. 20 seeds give 1.28% at tt and 1.33%
       at ss_hot_low.
     - an integrator budgets too little
     - The box bench reads the worst single output (measure.worst_box_pct), the
       two mismatch rows run at tt, ss_hot_low and ff_hot_high, and the datasheet
       quotes worst figures with their runs
     - box_trimmed, box_trimmed_mismatch and trimmed_mean_mismatch; the 1 uA box
       rows read the worst output too
   * - 35
     - The start-up time was quoted as t90 while the outputs settle within 10%
       only later.
     - misleading figure
     - The datasheet quotes the settling within 3%
     - startup_settle
   * - 36
     - Selecting a test copy disturbs every output. The copy's 40 fingers leave
       triode and put charge on ptat_g, and the comment said it does not glitch.
     - false comment, unstated behaviour
     - The copies move into output_bank and conduct at every select. test_mux
       steers each to ITEST or to vss. They now draw about 10 uA always
     - test_frames prints the worst output step while a copy is selected
       (output_step_pct), 2.6 to 3.1% before and under 0.01% after at tt, ss_cold
       and ff_hot_high; supply_current
   * - 37
     - Claims that no longer held: R1 was two adjacent centre stripes (centroids
       1.3 um apart), gm R2 "about 14", a kick that no longer exists, and a copy
       agreement of 10% described as 2 to 3% sigma.
     - misleads the next designer
     - R1 drawn among R2's stripes with its centroid on R2's and the long R2
       stripe between two dummies of its length; the comments corrected; the
       tester rejects copies more than 2.5% (one trim step) off the code-8 output
     - layout/bjt_core.py prints the centroid distance (0.000 um) and dummy count;
       tests/test_tester.py holds the agreement at 2.4 and 2.6%

Review of the plan after the release
------------------------------------

One reviewer read only the specification and the plan's section "After the release"
as first written. Each finding changed the plan before any of it was built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix in the plan
     - Covered by
   * - 38
     - A range switched at the outputs' lvt cascodes leaks about 16 nA a unit at
       ff_hot, 125 C, 64% of 1 uA on a 40 um output.
     - blocks the 1 uA range
     - The ratio sits in the bank reference, nine extra units switched at their
       gates by standard-VT switches, their cascodes on a line of their own that is
       held at vss in the 10 uA range
     - range_1ua_box and range_1ua_iout at ff_hot and ff_hot_high
   * - 39
     - No pre-bias met the hand-over's accuracy. ota_ctat is linear over about 5%
       of I_C and reverses 12% above it, the tie gives 0.53 to 1.42 times the
       needed I_C, and the ptat_g replica tracks within 40%.
     - blocks a clean hand-over
     - The two-phase release, chosen because it needs no change to the drawn core
     - the startup bench's release_offset_mv, release_ictat_pct and
       release_iptat_pct; startup_peak
   * - 40
     - A release gated on the supply cannot serve every shape. A 1 ms ramp is at
       36 mV 20 us after its start, and a VSG-based detector spreads 0.26 V.
     - risks the ramp and dip rows
     - Slow ramps are counted from VDD crossing 1.62 V. The chain waits on a slew
       detector rather than on a supply level
     - ramp_slow and the dip rows
   * - 41
     - No drawn leaf's row can fail for a bad placement, and the test copies in
       their own cell could sit far from the sum copies they stand for.
     - risks the trimmed output once drawn
     - The test copies move into output_bank. Each layout script prints its
       centroid distances and dummy counts, and a gradient bench and a
       swapped-finger fault come with the drawn leaves
     - layout/bjt_core.py's centroid figures; the gradient bench is not built yet,
       since no other leaf is drawn
   * - 42
     - The area budget did not add up to 0.04 mm2.
     - risks the floorplan
     - 0.06 mm2, MIM over arrays where the kit's rules allow, a floorplan before
       any leaf is drawn
     - doc/floorplan.md, 0.057 mm2

Review of the changed plan after the release
--------------------------------------------

The two-phase start-up, the 1 uA range and the moved test copies change the plan, so
a reviewer who read only the specification, the plan and doc/plan_changes.md worked
cases through them, with the start-up as it stood before its supply detector. Rows 43
to 48 are the findings. The runs in the last column decided them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 43
     - Nothing sets the holds again while the supply is low. A 1 ms ramp is far
       slower than the slew detector's 0.1 V/us, so the chain runs out at 1.0 to
       1.3 V, and a dip to 0.9 or 1.2 V leaves the core above the dead detector's
       15%, so nothing re-arms (peaks 146%, 254% and 220%).
     - blocks the ramp and dip peak rows
     - A supply detector that compares a divider of VDD with a copy of I_P + I_C
       through a res_high_po stripe, nearly free of process, trips between 1.27
       and 1.45 V and sets the holds again after the PTAT release
     - dip_deep_peak and dip_shallow_peak met at the five corners (116% and
       115%); ramp_slow_peak still misses, the chain cycling below the trip, and
       stands in signoff/pending
   * - 44
     - At ss_cold the chain runs 1.5 times longer than at tt, the core comes up at
       11.5 us and the outputs settle only at 21.3 to 22.9 us. Shorter delays alone
       cannot fit the PTAT phase.
     - blocks startup_settle
     - The delays are charged by gate-line fingers, a copy of the core current that
       spreads far less than the lvt strings, and the bank phase is the longer one
     - startup_settle, 18.8 us at worst (ff_hot_high, 125 C); startup_time 17.7 us
   * - 45
     - In the 1 uA range the bank release has to pull 18 units off VDD instead of
       9, 1.4 to 3.1 us with the turnaround's 10 uA (estimate).
     - risks range_1ua_startup
     - None needed beyond the shorter chain. The deck first read a ringing output
       under trapezoidal integration and now uses gear
     - range_1ua_startup, 14.9 to 18.9 us at the five corners
   * - 46
     - The 1 uA mismatch rows may predate the move of the test copies, whose new
       draws take the lowest 10 uA seed to 9.767 uA, and one output's ratio sigma
       (0.42%) exceeds the 0.40% left in the 27 C budget.
     - risks range_1ua_trimmed_mean_mismatch
     - Rerun on the present netlist
     - range_1ua_trimmed_mean_mismatch and range_1ua_box_mismatch over 20 seeds
       in the CI run
   * - 47
     - The area budget leaves out the nine range units (2,880 um2 of gate) and the
       hand-over's capacitors and boost devices, which take the block to about
       0.055 mm2 and eat most of the margin.
     - minor
     - The floorplan is recounted with them
     - doc/floorplan.md, section "Additions since the first count"
   * - 48
     - There is no off-state leakage row for the 1 uA range at 125 C.
     - minor
     - A bench that summed the idle units' device currents disagreed with the
       outputs and was withdrawn
     - range_leakage at the five corners, 125 C, 3.59 nA against 10 nA; removing
       the units and switches by hand moves the output by the same 3.59 nA (row 54)

Review before the leaves are drawn
----------------------------------

Stage 4 was reviewed before any more leaves are drawn, by a clean-clone CI run, start-up
shapes and corners that the project does not run, and the range change with its lines
probed. Rows 49 to 58 are its findings on the present circuits and benches, with the
run that now covers each. Its findings on power-down and READY wait for those pins.
Row 59 came later, from the boosted loop at a crossing.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 49
     - A change from 10 to 1 uA throws every output to 1.2 to 1.9 times its 10 uA
       value at the edge, and to 2.1 to 2.7 times its new value 0.6 us later (tt,
       ss_cold, ff_hot_high). range_g joins bank_g through tens of kOhm inside the
       diode loop, and the idle range_c takes its charge from bank_c. range_change
       counts only the last time outside 3%, so no row saw it.
     - blocks a clean range change
     - The range switch is a 10/0.5 nfet whose gate rises through a 0.42/20 pfet,
       so it turns on as a follower. range_c joins bank_c through a 0.42/16 gate
     - range_change_spike and range_change_return at the five corners, both ways,
       on every output: 102.3% and 100.0% at worst (148.1% and 270.2% before, at tt)
   * - 50
     - The test copies draw about 10 uA at all times into the dump switches, so the
       supply current less the outputs reaches 88 uA at ff_hot and ss_hot_low.
     - blocks 80 uA at every corner
     - test_mux opens both paths of each copy while TEST_RST_N is low, so the copy
       carries only leakage. The tester raises TEST_RST_N after start-up and waits
       12 us before its first read
     - supply_current_corners and supply_current_corners_1ua at the five corners;
       the function, box and mismatch rows through the tester; test_frames for the
       entry and exit steps
   * - 51
     - The supply detector acts only after the PTAT release, because its reference,
       the output current's copy, is wrong under the holds. Below its trip the
       chain re-arms, lets go and runs out, and a re-arm sets the bank hold last.
       The 1 ms ramp reaches 127.9% (ff_hot_high, 125 C), and a 1.2 V dip at sf,
       1.62 V, resistors high, 27 C reaches 150%.
     - blocks ramp_slow_peak
     - A bandgap comparator of its own, fed from VDD through a divider and acting
       at all times, trips at 1.47 to 1.53 V rising and 1.36 to 1.45 V falling. One
       rearm node discharges every delay and sets the bank hold directly
     - ramp_slow_peak, dip_deep_peak and dip_shallow_peak at the five corners; the
       split-process crossings in doc/crossings.md, where one case still misses
       (row 52)
   * - 52
     - At sf, resistors low, -40 C the 1 ms ramp releases the bank at 1.53 V with
       bank_g at 0.11 V, and the outputs reach 123.2% (1.62 V) and 121.3% (1.98 V).
     - a crossing that no corner of the configuration runs
     - None yet. A higher rising trip at -40 C would crowd the 1.62 V minimum once
       the trip's mismatch (15 to 18 mV sigma) is counted
     - listed in doc/crossings.md and doc/failures.md; not a row
   * - 53
     - Under trapezoidal integration the 10 uA outputs alternate by 0.24% from one
       time step to the next at tt, 40 to 59 us into range_change.sp, and the 1 uA
       decks by 2%, so a reading at one time picks one side.
     - false figures
     - Gear integration for every run, set once in each configuration's spice
       options, with KLU. The decks that set gear themselves no longer do
     - every transient row; the CI run of this change
   * - 54
     - The range leakage row had no bench, because a sum of device currents
       disagreed with a removal of the nine units by hand.
     - minor
     - The sum had counted each unit's drain junction twice and the removal read
       one side of the trapezoidal ring. The bench sums the net drain currents
       into bank_g of the nine cascodes and the range switch
     - range_leakage, 3.59 nA at every corner, within 0.01 nA of the removal
   * - 55
     - CI takes 32.5 minutes on 8 cores, 12 of them the model fault's five corners
       in series, 1,700 core-seconds the 1 ms ramp, and the function bench's
       mismatch rows repeat the box's 27 C point. Drawn leaves will add parasitics.
     - leaves no room for the drawn leaves
     - Both ranges from one power-up, the mismatch rows on the box's 27 C point,
       a 1 us step ceiling in the tester's trimmed runs, KLU, the model's runs at
       once, and a 1 ms ramp that no longer cycles. No row, corner, temperature or
       sample is dropped
     - the clean-clone CI run of this change on 7b9e816, 16.3 minutes on 8 cores
       (rows 618 s, faults 229 s)
   * - 56
     - test_mux said that a copy's drain floats for one gate delay on a select. The
       gate's pfet shares ptat_en_n with the dump switch, so it turns on as the
       dump turns off.
     - false comment
     - The comment says what the circuit does
     - reading
   * - 57
     - doc/failures.md told the planted start-up fault's story twice, once under the
       range leakage.
     - minor
     - One copy, under the start-up hand-over
     - reading
   * - 58
     - ota_ctat's offset sigma fell from 0.80 to 0.44 mV with no change to its pair
       or load.
     - unexplained figure
     - The kit draws mismatch in instance order, and the split of the amplifier and
       the devices added ahead of its pair gave it new draws from the same 20
       seeds. Over 100 seeds it is 0.68 to 0.70 mV before and after
     - offset_ctat_ota; doc/failures.md, "ota_ctat offset moved with the netlist, not the circuit"
   * - 59
     - The boosted CTAT loop keeps 43.4 degrees at ff_hot_high, -40 C (40.1 at sf,
       resistors high).
     - blocks pm_ctat_loop_boost
     - A gate shorts 15 of the nulling resistor's 60 um while boosted
     - pm_ctat_loop_boost; doc/failures.md, "Boosted CTAT loop margin"

Also seen: at 1.2 V the bank hold's w=4 pfet raises bank_g by only about 0.04 V in
100 ns, so the bank is slow to cut at low supply even though the hold now comes
first. The slew-detector fault now fails ramp_fast_peak by a thin margin (122.5%
against 120%). Both are left for the power-down change, which reworks the holds.
