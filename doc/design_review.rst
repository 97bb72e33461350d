Design review
=============

The design of fref2m was read against its requirements in nine reviews. The
first gave findings R1 to R9, the second the cases S1 to S3, the third, of the
plan's move to the follower regime, R10 to R13. The fourth read the change that
added the cascodes and the searched core (design notes of the multivibrator
core, section Changes to the plan) with only the requirements and the plan,
by reading and hand calculation, and gave V1 to V8. It read the figures of an
earlier candidate of the search (s = 0.19, least swing 0.100 V), and the
table gives the chosen design's figures beside them. The plan's own review
after the block landed gave B1 to B7. The sixth review read the new start-up
of ptat against its requirements and the plan alone, by reading, hand
calculation and schematic runs of ptat alone that were made for it and are
not kept in the repository, and gave W1 to W10. It did not look at the
extracted netlists, mismatch, the whole block, en at mid-rail or with slow
edges, or supply dips with en high. The seventh review read the mismatch
line of the sizing (sentick/sizing/mismatch.py) against the freq_error_mc row
and the plan alone, by reading, hand calculation and about 170 schematic runs
made for it and not kept in the repository, and gave M1 to M12. It read a
first version of the stage that narrowed the replica MR in steps of 5 %. Its
finding M7 (the narrower replica cost swing, C area and trim reach) led to the
present stage, which grows the feed MF at its W/L instead and holds the cold
swing in every step. An eighth review read that feed ladder against the same
requirements and the plan, by reading, hand calculation and schematic runs not
kept in the repository, and gave F1 to F11. A ninth review read the
comparator's mismatch and edge lines, the clean-edge rows of the clock and
startup benches and the matched drain routes against their requirements and
the plan alone, by reading, hand calculation and runs of the comparator alone
kept in its own folder and not in the repository, and gave C1 to C12. It did
not look at an extraction of the new routes or at a run of the whole block.
Each finding is kept
below with its failing case, its severity, the fix or the reason for none, and
the test or run that covers it. Where that test is not built yet, the table
says so. Figures are from the runs named in the design notes.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
   * - R1
     - A part trimmed at 27 C keeps its code, and f drifts with the PTAT
       current and with VC over temperature and supply. The drift was
       assumed, not computed.
     - high
     - The core now runs as followers with cascoded bias and tail, sized by
       a search that holds both drift lines. After extraction at a held code
       it moves by -6.9 %/+6.5 % over temperature and -0.17 %/+0.14 % over
       supply at tt, and holds at five of seven corners. At ff_hot and
       ff_hot_low it does not (see V1).
     - Rows design_held_code_temp and design_held_code_supply of the held-
       code bench at every corner, tests/test_drift.py on
       doc/runs/held_code.txt, and the budget lines of sentick size. The ff
       corners are listed misses.
   * - R2
     - The trim reach assumed f proportional to I, while the matrix moves f
       by its current range to the power s.
     - high
     - The reach is simulated, not assumed. A 2-bit C matrix (C code) carries
       most of the trim and the 6-bit R matrix the rest. sentick size runs
       every C code at both ends of the R range at tt, sf_hot and fs_cold at
       27 C and 1.2 V and stops where the untrimmed spread (0.897 to 1.154 of
       f0) lies beyond the reach (0.669 to 1.495) with its margins, or where
       the R range does not span a C step. s at the trimmed codes is 0.24 to
       0.28.
     - tests/test_trim.py (reach just inside and just past, a gap between C
       codes, the stop of sentick size), the spread and reach table of
       sentick size, and the trim bench (f at every code of every C code at
       ss_cold, tt and sf_hot after extraction, rows design_trim_step,
       design_trim_monotonic and design_trim_overlap).
   * - R3
     - The locked corners missed the highest and lowest untrimmed frequency.
     - high
     - Fixed in the locked specification: sf_hot has res and cap bcs,
       fs_cold has res and cap wcs.
     - The core rows run at all seven locked corners in every CI run. The
       clock rows are not built yet.
   * - R4
     - Binary rppd segments give uneven steps, a bisection ends a full step
       away, and a minimum switch has the Ron of an LSB.
     - high
     - Six bits of repeated rppd units. Each bypass switch is sized until
       its simulated Ron at ss, 1.08 V and both temperature ends is at most
       LSB/20 (128 Ohm against 129 Ohm). The search keeps the nearer of the
       two bracketing codes, and both are always simulated. The model of
       R(code) with Ron gives steps of 0.22 % to 0.39 %.
     - tests/test_codes.py (a table with a 3-LSB step, saturation at both
       ends, both orders of each nearest pick, missing and garbled tables),
       tests/test_trim.py (R(code) with Ron, a switch as large as the LSB
       turns a step negative), and the trim bench at ss_cold after
       extraction (rows design_trim_step and design_trim_monotonic).
   * - R5
     - The half-width tail fault is trimmed out at tt and voids the slow
       runs.
     - high
     - The patch halves M9 alone in the cell generator and runs against the
       clock bench, whose trials are sized for 0.4 f0 and whose trial
       measures are in the bench's may_fail. After extraction the trimmed
       faulted block gives no clk edge in 46 of 63 runs and reads +12 % to
       +62 % at ff_hot (R10). signoff cannot credit a catch while freq_error
       fails without the fault at ff_hot and ff_hot_low, so it stays on the
       pending list.
     - signoff faults check (run at 226c987), open with
       fref2m:faults:half_width_tail, and doc/runs/half_width_tail.txt.
   * - R6
     - The start-up window was shorter than the 50 us limit.
     - high
     - Built: the startup bench runs to t90 plus 60 us, takes the settled
       period from its own run near the oscillating state, searches from t90
       and clamps at zero, at the all-zero and the all-one trim code. The
       patch tests/faults/quarter_start_charge.patch gives MS2 a quarter of
       its W/L (four times its length, since its width is the kit's least).
       It starts in 30.4 us at ss_cold on the schematic against 10.5 us
       healthy, inside the 50 us row, so it cannot fail that row and is not
       a signoff fault.
     - tests/test_block_benches.py (the start-up search against a hand
       calculation) and tests/test_startup_fault.py, a strict expected
       failure listed as sentick:miss:startup_fault.
   * - R7
     - Noise of the bias network reaches the tail multiplied by N and was
       left out of the ISF and trnoise sets.
     - high
     - Not built yet (bias devices in the ISF and trnoise sets, filter
       capacitor on the NMOS gate line).
     - Not built yet (trnoise with every device against the M1 to M9 set).
   * - R8
     - White noise density at the mean bias undercounts M1 and M2.
     - medium
     - Not built yet (density at the peak-current instant). Case S1 below
       changes how that density is used.
     - Not built yet.
   * - R9
     - The CI time budget rested on unmeasured figures.
     - medium
     - Measured: one clock run takes 44.9 s of CPU at tt after extraction,
       one supply run 66.4 s and one startup run 147.6 s (1 us ramp, both codes). The whole
       sign-off run at 226c987 took 3,881 s with eight runs on six cores
       (design notes of the whole block, section Simulation cost). The pnoise
       bench is not built yet.
     - The CI log prints the time of its sign-off run.
   * - R10
     - The half-width tail fault can raise f in the follower regime: the
       loads keep their overdrive, so the swing and VC fall by more than the
       current.
     - high
     - Confirmed. The tail-only sensitivity is -1.50, and the faulted block
       (M9 at half width, schematic, held code) runs at 3.57 MHz against
       2.02 MHz at tt, 1.6 to 1.9 times faster at five corners, and stops at
       ss_cold and ss_cold_high (loop gain 0.80 and 0.92, against 1.91 and
       2.17 healthy). The trim range and the loop-gain margin are not
       narrowed. Against the clock bench after extraction (signoff run at
       226c987) the trimmed faulted block gives no clk edge at any point of
       tt, sf_hot and fs_cold, at 7 points of ss_cold, 8 of ss_cold_high and
       4 of ff_hot_low. It reads +55 % to +581 % at the other points of
       ff_hot_low and +12 % to +62 % at ff_hot. A run without clk edges fails
       the row as a run that gave no value.
     - sentick faults designs/fref2m.json (doc/runs/half_width_tail.txt), the
       tail-only line of sentick size and the signoff fault run, open with
       fref2m:faults:half_width_tail because freq_error also fails without
       the fault.
   * - R11
     - The replica feed runs out of headroom hot at low supply, and the
       supply line is already spent.
     - medium
     - The feed is cascoded (MFC) and the feed margin is a budget line. It
       holds at ff_hot_low (+16 mV) and fails at sf_hot (-0.124 V), where
       vcas has risen against the cascode's VGS (see V2). The supply line
       holds at tt and at five corners.
     - The feed margin lines of sentick size, listed as
       sentick:miss:feed_margin, and row design_held_code_supply.
   * - R12
     - The ISF's settled shift cannot see the bias filter.
     - medium
     - Not built yet. The rule is in the design notes (section Rules for
       parts not built yet).
     - Listed as sentick:miss:isf_bias_filter.
   * - R13
     - The CI estimate is low by a third.
     - medium
     - Measured for the clock, startup and supply benches (R9). Their trials
       are sized from the trial before, and the C code is searched once. The
       run times of the sign-off run at 226c987 add up to 30,400 s with eight
       runs sharing six cores, so CI on eight cores stays under 60 minutes
       but above the goal of 20. A run on two cores was stopped after 54
       minutes and its whole time is not measured. The pnoise bench is not
       built yet.
     - The CI log prints the time of its sign-off run.
   * - S1
     - The temperature budget rules out an R-only trim, and the capacitor
       trim came too late. Trimming a slow-capacitor part at a low slope
       needs far more current, which breaks VC, the headroom and the supply
       current.
     - high
     - The C matrix is in the first trimmed core, with its own bits
       (ctrim0, ctrim1) and searched first. At the trimmed codes the R code
       stays between 14 and 30 at every corner, and the tool checks I, VC,
       the headroom and the supply current at each corner's own point. The
       case's concern holds in part: at the trimmed codes the tail current
       (2.08 uA) and the supply current of core and bias (5.14 uA) at ff_hot,
       the beta multiplier at fs_cold (-6.4 mV) and the swing at fs_cold
       (0.100 V) miss their lines, and stand as listed misses.
     - The trimmed-code lines of sentick size with tests/test_trim.py (worst
       corner in both orders, edges of the step and residual lines), the
       budget-line tests of tests/test_sizing.py, and rows
       design_held_code_temp and design_held_code_supply.
   * - S2
     - The ISF alpha taken from the drain current drops the noise of the
       linear-region loads and of weak-inversion devices, and the modulated
       trnoise reference drops the same noise.
     - high
     - Not built yet. The rule for alpha (square root of the .noise density
       over its peak) is written in the design notes of the
       multivibrator core, section Rules for parts not built yet. A .noise run of M5 at
       VDS = 0 shows 5.9e-26 A2/Hz at 41 pA, so the case holds for this kit.
     - doc/runs/load_noise.sp. Listed as sentick:miss:isf_alpha_density.
   * - S3
     - The ISF method reads the settled phase shift of a bias device, which
       does not see the filter pole, so bias noise at 1 MHz reads about
       20 dB high.
     - medium
     - Not built yet. The rule (weight by the phase response at 1 MHz from
       the edge shifts during settling) is written in the same
       section. A 0.5 fC pulse on the bias line of the core shifts the
       settled clock by 0.39 ns with a 4 pF filter capacitor and by 0.44 ns
       without it, so the case holds.
     - doc/runs/bias_filter_shift.sp. Listed as
       sentick:miss:isf_bias_filter.
   * - E1
     - Equation (3) with the simulated VC predicted 0.855 of the simulated
       frequency for the first core, outside the 15 % check.
     - low
     - For the follower core the ratio of f to equation (3) with the
       simulated VC and tail current is 1.130 at tt, within the check, so
       the listed miss is dropped.
     - The equation (3) line of sentick size, held by tests/test_sizing.py.
   * - V1
     - At ff_hot and ff_hot_low the change's own figures give +10 % to +11 %
       over temperature and +6 % to +8 % over supply with the follower 0.08
       V out of saturation, so freq_error would reach about +16 % to +19 %
       at 85 C and 1.32 V. For the chosen design the figures are +17.2 % and
       +10.2 % after extraction, with the follower 0.106 V out.
     - high
     - Not fixed. Three recorded attempts and the analysis are in the design
       notes (section Attempts at the ff corners). The search keeps the
       least bad candidate only because the rows at those corners stand as
       listed misses and pending rows with their figures.
     - Rows design_held_code_temp and design_held_code_supply at ff_hot and
       ff_hot_low, listed misses sentick:miss:corner_temperature_drift,
       corner_supply_drift and follower_margin. The clock bench is not built
       yet.
   * - V2
     - One vcas from the strongly inverted diode MCB rises about 0.1 V
       against the cascodes' VGS from 27 C to 85 C, so MFC is 0.13 V into
       triode at sf_hot and M9C is near its edge there.
     - high
     - Not fixed. The chosen design keeps MFC 0.124 V into triode at sf_hot.
       The tail stack's margin is at least 6 mV at every corner after
       extraction (0.006 V at fs_cold), and the beta multiplier is 2.7 mV
       out at fs_cold on the schematic. A weakly inverted MCB, or a separate
       bias per stack, is for the sizing of the next step.
     - The margin lines of sentick size at every corner and the core bench's
       tail headroom row. Listed as sentick:miss:feed_margin.
   * - V3
     - Core and bias draw 2.5 uA at tt and 27 C, the plan's worst-case line,
       so at 85 C and 1.32 V the whole block would reach about 8 uA with the
       plan's comparator and buffer, against the 8 uA idd row.
     - high
     - Confirmed. After extraction the idd row reads up to 10.42 uA at ff_hot
       and misses at 8 of 63 points, all at 85 C, and the mismatch row reads
       8.59 uA at tt, 85 C. The comparator and buffer draw 0.99 uA less the
       load at tt. Not fixed here. A third feed unit and the vcas branch are
       the candidates to cut.
     - The clock bench after extraction (signoff run at 226c987), open with
       fref2m:spec:idd and fref2m:spec:idd_mc.
   * - V4
     - With s = 0.19 the R code moves f as R to the power -0.38, so the
       spread that two C bits cannot reach needs 3.8 times the current, and
       a part trimmed up 1.36 times draws about 9.3 uA at 85 C.
     - high
     - Confirmed in kind: s = 0.24 for the chosen design. The C steps are
       about 14 %, and the R range of 1.6 in R moves f by about 20 % at one C
       code, so no part is trimmed up by more than one R range. At the
       trimmed codes the largest current is 2.08 uA of tail and 5.14 uA of
       core and bias at ff_hot, which miss the plan's lines (listed misses).
     - The spread and reach table and the trimmed-code lines of sentick size
       (tests/test_trim.py).
   * - V5
     - The least swing of 0.100 V leaves no margin on core_oscillates, and a
       trim that lowers the current takes it lower.
     - medium
     - The search now requires 0.105 V at every corner on the schematic. The
       chosen design has 0.106 V on the schematic and 0.105 V after
       extraction at ss_cold and fs_cold. At the trimmed code of fs_cold
       (C code 0, R code 22, a lower current) the swing is 0.100 V on the
       schematic, which misses the 0.105 V line (sentick:miss:trimmed_swing).
     - Row core_oscillates at every corner after extraction, the swing
       lines of sentick size at the held and at the trimmed codes.
   * - V6
     - The half-width tail fault may stop the core instead of missing the
       row, and would escape if the patch halved the unit shared with M10,
       M11 and MF.
     - medium
     - The patch halves M9's width in mvb_devices alone (checked with patch
       --dry-run and by the faulted netlist). The faulted core stops at
       ss_cold and ss_cold_high and runs fast elsewhere (R10).
     - doc/runs/half_width_tail.txt and the signoff fault run, open until
       the clock bench exists.
   * - V7
     - The tail and feed weights (-1.6 and +1.8) bring back the M9 and MF
       mismatch over temperature, about 1.35 % at one sigma at -40 C, and
       MF's noise reaches lbias unfiltered while MF and the replica are not
       in the ISF device list.
     - medium
     - Not fixed. The mismatch runs and the ISF method are later steps. MF,
       MR, MP3 and MCB must join the ISF device list.
     - Not built yet (freq_error_mc at -40 C and 85 C, the ISF run with MF
       and the replica).
   * - V8
     - The cascodes add a zero-current state, and start-up rests on MS3 and
       MS4 alone. On a 100 us ramp the kick may not reach the PMOS
       threshold, and a supply dip with en high can leave the bias at zero.
     - medium
     - MS3 and MS4 both sit behind the power-up switch MU. The start-up from
       a ramp and from en, and the release on branch current, belong to the
       start-up bench of the next step.
     - Not built yet (the start-up bench at every corner, both ramps).
   * - B1
     - The bias start-up never let go at the fast hot corners. At ff, 85 C
       and 1.32 V (held code, schematic) xs settled at 1.14 V, 0.18 V under
       vdd, and MS3 fed 69 nA into M10 (about 15 % of IREF) and MS4 60 nA
       into vcas, so core and bias rose 1.71 times from 27 C to 85 C. The
       plan's review put the cause at the off-current of MD1. An operating
       point of that netlist shows the gate current of the MOS capacitor MS1
       instead (16.2 nA at each of its two terminals against 0.78 nA in MD1),
       which MS2 (0.15/10 um, about 33 nA there) could not supply.
     - high
     - MS1 is a cap_cmim of 0.1 pF, which draws no gate current, and MS3 and
       MS4 are 0.5/1 um, because at 0.13 um they still leaked 2 nA each at
       VSG = 0 there (0.12 nA at 1 um). The new own row
       design_bias_release holds the largest start-up current after start at
       1 % of the current of M10 at every corner and at the ends of both
       supplies, and sentick size prints the same line from the schematic.
       After extraction the largest share is 0.51 %
       (MS2 at ff_hot_low, 85 C, 1.32 V, R code 0) over 56 points, and MS3
       carries 0.12 nA there (signoff run at 2c93785).
     - Row design_bias_release of the release bench (benches/release.sp,
       sentick/release.py) after extraction, tests/test_release.py (the
       operating point against a start-up transient at ff_hot, the worst
       pick in both orders, a share just past 1 %), and the release line of
       sentick size.
   * - B2
     - Three replica feed units cost 0.75 of the tail current.
     - medium
     - The search takes one feed unit and scales the replica MR by its
       length, and the vcas branch runs at IREF/2 (MP3 at half the mirror's
       width, MCB at twice its length, so that vcas stays where the cascodes
       need it). With one unit, core and bias draw 1.68 uA at
       tt at the trimmed code (sentick size of the committed record), and
       the tail current at the trimmed code is at most 1.413 uA (sf_hot).
     - The current lines of sentick size, tests/test_currents.py and
       tests/test_sizing.py.
   * - B3
     - The trimmed current goes as C^2/kp and the R code moves f only as
       I^0.24, so a part whose C code leaves f 6 % off moves its current by
       about 25 %. ss_cold_high and sf_hot read 8.90 and 8.86 uA at 85 C and
       1.32 V after extraction, with little start-up leak there.
     - high
     - sentick size now holds core and bias at the highest trimmed current
       at 85 C and 1.32 V over the MOS corners crossed with both rppd and
       cap_cmim corners, at most 3.2 uA, and at tt, 27 C and 1.2 V at most
       2.0 uA. The committed record gives 1.684 uA at tt
       and 3.029 uA at the highest crossing (ss with rppd bcs and cap_cmim
       wcs, C code 1, R code 38), so neither a third C bit nor a stronger R
       trim was needed.
     - The current lines of sentick size (tests/test_currents.py holds a
       case just past each line and the worst pick in both orders), and the
       idd row of the clock bench after extraction.
   * - B4
     - While en is low, MS1 is discharged and xs sits at vss, so MS3 and MS4
       would fight the power-down switches without MU.
     - none
     - MU, the PMOS in series with MS3 and MS4, is off while en is low. The
       plan names it. A run of ptat alone at the seven corners, both
       temperature ends and both supplies with en low put every gate line
       within 13 uV of its off rail, and MU's off-current (2.05 nA at ff,
       85 C, 1.32 V) flows through MS3 and MS4 into MD2 and MD5 without a
       fight (W7).
     - tests/test_ptat_netlist.py (the en-low current at tt), the bias bench
       after a short and a long en low. There is no power-down current row
       yet (W8).
   * - B5
     - The sign-off cannot take the pnoise bench at its present CPU cost.
     - high
     - Not fixed here. This change added the release bench (14 operating
       point runs) and a third enable to the bias bench, and the CI log now
       prints the signoff run's wall and CPU time. The signoff run at 2c93785 took 1,991 s of wall time and 14,986 s of user and 69 s of system CPU,
       against 17,250 s of user CPU at c4e9ad4.
     - Not built yet (the sign-off's CPU budget is its own later change).
   * - B6
     - The feed margin was checked only at the locked corners, where it is
       not the least.
     - medium
     - sentick size prints the replica feed's margin at 85 C and 1.08 V over
       the MOS corners crossed with both rppd and cap_cmim corners, at the
       trimmed code and at the highest-current code. They fail: the feed is 0.181 V into triode
       at the trimmed code and 0.286 V at R code 63, both at ss with rppd bcs
       and cap_cmim wcs, listed as sentick:miss:feed_margin_crossings.
     - The feed lines of sentick size, tests/test_currents.py.
   * - B7
     - Slow supply ramps were never tried.
     - medium
     - None to the design. ``python -m sentick.ramp designs/fref2m.json``
       runs ptat alone on 1 ms and 10 ms ramps at ss_cold and ff_hot at both
       end codes, outside CI, and times the start from vdd settled.
       On the committed record the bias
       reaches half its current at vdd of 0.46 V to 0.57 V and is within 1 %
       of its settled current 118 us to 1.8 ms before vdd settles.
     - doc/runs/ramp.txt, tests/test_ramp.py.
   * - W1
     - The bias bench in the committed views integrated with the
       trapezoidal rule. At the cold corners the supply current then
       alternates by 0.5 % to 3.3 % from one step to the next, and the 1 %
       measure reads the ringing as the start (restart +19.1 % at ss_cold,
       -13.2 % at ss_cold_high, -58.4 % at fs_cold on the schematic). With
       Gear the restart is within 0.004 % at all seven corners. This, and
       not a node that keeps charge while en is low, is what the earlier
       row design_bias_restart read.
     - high
     - The bias bench runs with Gear, as the startup bench and the ramp
       runs do, and the views are rebuilt from the generator. After extraction the second and third enables
       differ from the first by at most 0.012 % (ss_cold), and the row
       design_bias_restart holds at every corner (signoff run at 2c93785).
     - Row design_bias_restart after extraction at every corner,
       tests/test_benches.py.
   * - W2
     - The committed record and views still carried the old start-up (MS3
       and MS4 at 0.13 um, MS1 a MOS capacitor), and no test held the
       record to the sizing's fixed start-up sizes. On that record the
       release share is 2.1 % at ff_hot_low, 85 C, 1.32 V.
     - medium
     - The block is re-sized and the views rebuilt. A test holds the
       record's start-up sizes and the side of MS1 to the sizing.
     - tests/test_ptat_sizing.py, the rebuilt-view check of the sign-off.
   * - W3
     - Does the new start-up let go? Over 56 operating points (seven
       corners, -40 and 85 C, 1.08 and 1.32 V, codes 0 and 63, schematic)
       xs sits at most 4.1 mV under vdd, MS3 and MS4 carry 0.12 nA and MU
       0.26 nA, 0.13 % of IREF. MS2 can supply about 10 nA, and an added
       leak on xs keeps the share under 1 % up to 12 nA, about 14 times the
       off-current of MD1.
     - none
     - None needed.
     - Row design_bias_release.
   * - W4
     - The largest share is set by MS2, which carries only the leak on xs
       (0.435 % at ff_hot_low, 85 C, 1.32 V, code 0), so the margin to 1 %
       is 2.3 times and not the 7.7 times of MS3 and MS4.
     - low
     - MS2 stays in the row because the requirement names every start-up
       device. The release bench prints the current of each device at each
       point, so a failure can be traced to its device.
     - Row design_bias_release, its printed currents.
   * - W5
     - The bench tries a 10 us en low only. Runs with en low for 2 ns to
       100 us at ff_hot, ss_cold, fs_cold and ff_hot_low put every second
       start within 0.3 % of the first. MD1 empties xs in about a
       nanosecond.
     - low
     - The bias bench enables three times, after 1 us and after 40 us of en
       low.
     - Row design_bias_restart (both restarts).
   * - W6
     - The bias rows run at the held code only. At code 0 the start from en
       takes 12.9 us at ff_hot_low and 12.6 us at ss_cold on the schematic
       (Gear), against 11.2 us and 10.8 us at the held code and the row's
       20 us.
     - low
     - Not added to the bias bench, to keep the sign-off's CPU time. The
       startup row of the whole block starts both end codes at every
       corner after extraction, and the release bench runs both end codes.
     - Row startup of the clock's start-up bench, row design_bias_release.
   * - W7
     - Power-down: with en low every gate line sits within 13 uV of its off
       rail at seven corners, both temperature ends and both supplies, and
       MU's off-current passes through MS3 and MS4 into MD2 and MD5.
     - none
     - None needed.
     - tests/test_ptat_netlist.py (en low at tt).
   * - W8
     - No row holds the power-down current. ptat draws 14.7 nA with en low
       at ff, 85 C, 1.32 V on the schematic.
     - low
     - Not built. The specification has no power-down current row, and no
       own row is set for it yet.
     - Not built yet.
   * - W9
     - Slow ramps. On 1 ms and 10 ms ramps at all seven corners and both end
       codes the bias reaches its operating-point current, half current at
       vdd 0.42 V to 0.59 V, and a DC sweep of vdd ends in the same state.
       At the hot corners the bias starts through its own loop and MS3's
       weak current while xs stays within 0.12 V to 0.24 V of vdd.
     - none
     - None needed. The recorded ramp runs keep ss_cold and ff_hot.
     - doc/runs/ramp.txt.
   * - W10
     - The ramped copy of the bias bench holds its trim inputs at the
       final vdd while its supply rises, where a trim register would follow
       the supply. No effect on the start was found.
     - low
     - Not changed. The ramp runs (sentick/ramp.py) drive the trim inputs
       from the ramped supply.
     - doc/runs/ramp.txt.
   * - M1
     - Devices outside the groups (M1 to M4, M7, M8, M9C, MC11, MFC, MP3,
       MCB) moved by one sigma each add 0.095 % root sum of squares at
       -40 C against 2.53 % from the groups (MR at 0.8 um).
     - none
     - The groups are kept.
     - The review's schematic runs.
   * - M2
     - Sigma, fingers and sign: the kit scales delvto by the square root of
       the total W times L, M9 gets 0.78 mV and MR 0.533 mV, NMOS gates are
       lowered and PMOS gates raised.
     - none
     - None needed.
     - tests/test_mismatch.py (hand values of M10, M11, M9 and MR).
   * - M3
     - The held code stands in for each sample's trimmed code. At the
       trimmed code the per-sigma changes are about 24 % smaller (MF -1.74
       against -2.16 %), and the nominal drift 0.18 % lower (MR at 0.69 um).
     - medium
     - Kept at the held code, which overstates the spread. The signoff
       run's Monte Carlo of the trimmed parts is compared with the line in
       the design notes of the core, section Mismatch line.
     - signoff row freq_error_mc.
   * - M4
     - MF is nonlinear: 2.16, 2.26 and 2.49 %/sigma at one, two and three
       sigma, so one-sigma differences are about 0.5 % optimistic.
     - low
     - Not changed. The kept feed (0.75/15 um) has less than half of that
       slope.
     - signoff row freq_error_mc.
   * - M5
     - Width, length and mobility mismatch add 0.18 % to the drift at
       -40 C, but spread f at 27 C (MF 1.7 %/sigma), which the trim takes
       out.
     - none
     - Threshold alone is kept for the line.
     - The review's schematic runs.
   * - M6
     - With MR at 0.8 um the line gives -15.55 %, where the signoff run's
       Monte Carlo gave -16.67 %, so the line's sigma was 11 % low.
     - medium
     - Compared again with the signoff run of the present design (design
       notes of the core, section Mismatch line).
     - signoff row freq_error_mc.
   * - M7
     - The narrower replica raised f at the held code from 2.04 to 2.64 MHz
       (C from 1.53 to 2.07 pF), took the cold swing from 0.140 to 0.115 V
       and the feed margin at ff_hot_low from 0.037 to 0.012 V, and the
       stage checked none of it. A step that stops oscillating raised out of
       the sizing.
     - medium
     - The replica ladder was dropped (a sizing run with it chose candidate
       1021 with the R range widened, 10,510 um2 of mvb and ptat and a
       trimmed swing of 0.093 V). The feed ladder runs the held-code swing
       at fs_cold and ss_cold in every step and keeps no step under
       0.105 V, and a step whose runs fail is passed over.
     - tests/test_mismatch.py (swing and failed-step cases).
   * - M8
     - The replica no longer had the loads' width.
     - low
     - Gone with the replica ladder. The feed's W per finger (0.75 um) now
       differs from M10's (0.5 um), which the held-code runs include (see
       F1).
     - sentick size.
   * - M9
     - The line is run before the C fit, at a higher f.
     - low
     - Kept. The drift moved by 0.04 % after the fit in the review's run.
     - The review's schematic runs.
   * - M10
     - The step was 1/1.05 rather than 0.95.
     - low
     - Gone with the replica ladder. The feed's scales are 1, 1.5 and 2.
     - tests/test_mismatch.py (pinned sizes).
   * - M11
     - Only the kept step was stored, the lines said trimmed where the runs
       hold the code, and the plan's window line (mismatch after trim,
       3 sigma, +/-1.5 %) was not reported.
     - medium
     - Every step is stored with its figures, the lines name the held code,
       and the window line is reported. It is unmet and listed
       (sentick:miss:mismatch_window).
     - tests/test_sizing.py (budget lines of the record).
   * - M12
     - Tests that pass on a wrong implementation: no sigma with fingers or
       of a PMOS, widths built from the step itself, no failed run.
     - low
     - Added: M9 and MR sigma, pinned feed sizes, failed and swing steps.
     - tests/test_mismatch.py.
   * - F1
     - The feed of 0.75/15 um carries 1.087, 1.056 and 1.037 times the
       current of the 0.5/10 um unit at -40, 27 and 85 C, so most of the
       line's gain (-8.02 % to +0.34 % at -40 C, against 3 sigma falling from
       7.7 % to 3.8 %) is a shift of the operating point that the stage
       checks only by the cold swing. Rerun by the review: feed margin at
       sf_hot -0.121 to -0.127 V, follower margin at sf_hot -0.076 to
       -0.060 V, drift at ff_hot_low -9.1/+8.2 % to -6.9/+7.9 %.
     - medium
     - Not changed. The sizing's later stages and the signoff run judge every
       corner with the kept feed, and the corner drift line now holds
       (+7.90 %). A step that moves the nominal while breaking a corner
       margin is not yet caught inside the stage.
     - sentick size (figures and trim lines); signoff run at 6ce1502. The
       stage test with such a runner is not built.
   * - F2
     - The plan's window line (3 sigma, +/-1.5 %) reads 3.77 % and no feed of
       the ladder can hold it, because the other groups alone give 2.5 %.
     - medium
     - Reported and listed (sentick:miss:mismatch_window). The ladder judges
       the two lines that carry the row's limit.
     - tests/test_mismatch.py (window line just past 1.5 %).
   * - F3
     - The held code (R 32) stands in for the trimmed code at tt (R 12). At
       R 12 the spread at -40 C is 1.36 % against 1.26 %. At the first feed
       the line gave -15.70 % against the Monte Carlo's -16.67 %.
     - low
     - Not changed. At the kept feed the line's sigma at -40 C (1.26 %)
       agrees with the signoff Monte Carlo's (1.28 %) within 2 %.
     - signoff row freq_error_mc (design notes of the core, section
       Mismatch line).
   * - F4
     - At three sigma of MF the cold tail is 8 % past the linear value at the
       kept feed (23 % at the first feed).
     - low
     - Not changed. The kept step has 9.3 % of margin.
     - Not built (a stand-in runner with a quadratic response).
   * - F5
     - Devices outside the groups add 0.072 % root sum of squares at -40 C
       (1.258 % to 1.260 %).
     - none
     - The groups are kept.
     - The review's schematic runs.
   * - F6
     - Sigma, sign and the omitted width, length and mobility terms: dw moves
       the feed current almost equally at every temperature, so the trim
       takes it out and about 0.05 %/sigma of drift is left.
     - none
     - None needed.
     - The review's schematic runs.
   * - F7
     - A 0 V source on M1 moved the cold drift by 0.11 %, the size of the
       smallest groups' per-sigma figures (0.13 % to 0.18 %).
     - low
     - Not changed. The noise enlarges the root sum of squares, which is the
       safe side.
     - Not built (a noise-floor run of the stage).
   * - F8
     - The stage runs before the C fit. After the fit the nominal drift is
       +0.50 %/+1.43 % against the record's +0.34 %/+1.52 %.
     - low
     - Not changed. The figures stage reports the final drift at tt
       (0.0 %/+1.43 %).
     - sentick size (drift lines at tt).
   * - F9
     - The record keeps no f at 27 C per sigma (MF -3.0 %, M9 +1.7 %, M10
       +1.15 %, about 3.8 % together), which the trim must take out, and no
       allowance for a sigma read from 20 samples (up to about 1.31 times
       the true value).
     - medium
     - Not built. The present margin (9.3 %) covers the sample allowance.
     - Not built (record keys and a sample-size line).
   * - F10
     - The record holds failing lines (feed margin, current crossings, trim
       saturation at ss_cold_high, follower margin), and the area line has no
       limit.
     - medium
     - Each failing line is a listed miss. Trim saturation and the current
       line are new with the kept feed. The area is judged by the area row
       (11,708 um2). A limit on the sizing's own area line is not built.
     - tests/test_sizing.py (budget lines of the record).
   * - F11
     - Test gaps: no case of a swing of exactly 0.105 V, of a nominal that
       moves while a margin breaks, or of a nonlinear response.
     - low
     - Not built.
     - Not built.
   * - C1
     - The clock bench steps at most period/250 (2 ns) and the startup bench
       period/100 (5 ns), so a double edge shorter than that is stepped
       over. The cmp alone at fs_cold, -40 C, 1.08 V with 5 fF from clk to
       o2 reads a shortest pulse of 0.15 % at a 0.2 ns step and 49.7 % at
       2 ns.
     - high
     - Not changed in the benches, because a 0.2 ns step doubled the clock
       bench's CPU time in a run of the block. The block at 988ebaa with the
       point's step held to 0.2 ns gives 48.37 %, 48.75 % and 49.07 % at the
       three worst points, against 48.23 %, 48.77 % and 48.93 % at the
       bench's step. The sizing's edge line steps at 0.2 ns. Listed as
       sentick:miss:pulse_time_step.
     - tests/test_block_benches.py (a 0.3 ns pulse, strict expected failure).
   * - C2
     - The edge line ran at the extracted 1.52 fF. At 3 fF the cmp alone
       still gives 48.27 % at fs_cold, at 4 fF 0.05 %.
     - low
     - The line runs at twice the extracted coupling. At twice 1.52 fF the
       cmp alone put double edges on out at many points (0.04 % at
       ff_hot_low, -40 C, 1.32 V), and at 2.1 fF already at four, so clk was
       moved away from o2's bus in the top level. The extracted coupling is
       now 0.42 fF, and the line gives 46.61 % at 0.84 fF. CI fails where the
       sign-off's extraction has more than 0.5 fF between clk and o2.
     - sentick size (edge line of the record), tests/test_wiring.py,
       tests/test_layout_fref2m.py, .ci/run.
   * - C3
     - The pair ladder judged a step only by the mismatch lines, so a larger
       pair that broke the edge line or worsened the delay mismatch could be
       kept.
     - medium
     - Each step must also hold the edge line and may not make the worst
       delay mismatch worse than the least pair's.
     - tests/test_cmp_sizing.py (the ladder keeps the first step whose
       lines all hold).
   * - C4
     - The comparison of the line's sigma with signoff's duty_mc sigma read
       a collected file that was not yet in the tree. Two sigmas of 20
       samples each differ by about 23 % (one standard deviation of their
       log ratio), so a correct line falls outside 30 % about one time in
       five.
     - high (the test), low (the band)
     - The file is collected from the signoff run (doc/runs). The sampling
       spread is stated beside the comparison in the design notes.
     - tests/test_cmp_sizing.py (sigma against the collected samples).
   * - C5
     - The layout's duty shift was taken from another layout, at other trim
       codes on the schematic than after extraction, and one shift serves
       every step of the ladder.
     - medium
     - Derived again from the run at 988ebaa (the new routes). The codes
       differ because each side is trimmed as a part is, which is part of
       what the layout does. The shift names the cell that it belongs to,
       and a test holds that cell to the record.
     - tests/test_cmp_sizing.py (the shift's cell against the record).
   * - C6
     - Nothing held the 1 fF limit on the real extraction. The layout test
       holds metal lengths only.
     - medium
     - The wiring reader fails past 1 fF, and .ci/run runs it on the
       sign-off's own extraction of fref2m.
     - tests/test_wiring.py (cases just inside and past the limit), .ci/run.
   * - C7
     - The startup figure is 0 where no settled run is found, and a duty
       still drifting after the period settles could fail a sound clock.
     - low
     - Not changed. A start that never settles fails the startup row too,
       and the figure after extraction is 49 % or more at every corner.
     - The signoff run (design_start_pulse).
   * - C8
     - The startup figure's least over the two codes was tested in one
       order only.
     - low
     - Both orders are tested.
     - tests/test_block_benches.py.
   * - C9
     - The line's arithmetic and the cmp sigma against 2 Vos / (slope T)
       (0.62 % and 0.29 % by hand against 0.69 % and 0.32 %).
     - none
     - None needed.
     - The review's hand calculation.
   * - C10
     - Fixed seeds repeat: the same seed gives the same duty twice.
     - none
     - None needed.
     - The review's runs.
   * - C11
     - Only MOS mismatch is drawn. rppd sits in ptat and is common to both
       halves, and the core's duty stays within 0.005 % of 50 % over the
       points, so the trim of each sample does not matter.
     - none
     - None needed.
     - The review's reading.
   * - C12
     - The clock figure reads v(xdut.d1) and v(xdut.d2), which an
       extraction might not name.
     - low
     - The extracted runs at 988ebaa print the figure at all 63 points.
     - The signoff run (design_clk_pulse).
