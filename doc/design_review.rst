Design review
=============

The design of fref2m was read against its requirements in two reviews. The
first gave findings R1 to R9, the second the cases S1 to S3. Each finding is
kept below with its failing case, its severity, the fix or the reason for
none, and the test or run that covers it. Where that test is not built yet,
the table says so. Figures are from the runs named in the design notes of the
multivibrator core.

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
     - Measured on the extracted core at a held bias current: -8.8 % and
       +14.6 % over -40 C to 85 C, -2.9 % and +3.0 % over 1.08 V to 1.32 V
       at tt. VC follows the turn-on VGS of M1 and M2 and falls as T rises,
       so the PTAT tail makes it worse (about -32 % and +40 % at s = 0.79).
       The VC model, the load bias and the drift budget lines are part of the
       bias and trim sizing, which is not built yet.
     - tests/test_drift.py on doc/runs/core_held_bias.txt (two listed
       misses, sentick:miss:held_code_drift and
       sentick:miss:held_bias_supply_drift). The check at a held code in the
       sizing tool is not built yet.
   * - R2
     - The trim reach assumed f proportional to I, while the matrix moves f
       by its current range to the power s.
     - high
     - The slope is now measured: s = 0.79 at tt and 27 C on the extracted
       core. The trim matrix and its range are not built yet.
     - Not built yet (f against every code at tt, sf_hot and fs_cold).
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
     - Not built yet (six bits, Ron at most LSB/20, nearer of the two
       bracketing codes).
     - Not built yet (unit test of the search, code sweep at ss_cold).
   * - R5
     - The half-width tail fault is trimmed out at tt and voids the slow runs.
     - high
     - The fault is in place (tests/faults/half_width_tail.patch halves M9 in
       the cell generator) and runs in every CI run. It cannot catch
       anything until the clock bench exists, so it stays on the pending
       list. The per-corner miss of the faulted block is not measured yet.
     - signoff faults check, open with fref2m:faults:half_width_tail.
   * - R6
     - The start-up window was shorter than the 50 us limit.
     - high
     - Not built yet (bench to t90 plus 60 us, separate settled period,
       both trim codes).
     - Not built yet (weakened MS2 patch at ss_cold).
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
     - Measured: 0.13 s of CPU per simulated microsecond for the extracted
       core, and 12 s to 13 s for a whole sign-off run on eight cores, 19 s
       to 24 s on two. The clock and pnoise runs are not built yet, so their
       cost is still an estimate.
     - The CI log prints the time of its sign-off run.
   * - S1
     - The temperature budget rules out an R-only trim, and the capacitor
       trim came too late. Trimming a slow-capacitor part at a low slope
       needs far more current, which breaks VC, the headroom and the supply
       current.
     - high
     - Still open. The measured held-code drift (R1) confirms that the
       budget is out of reach with the present core, whatever the trim. The
       capacitor matrix and the trim search belong to the bias and trim
       sizing, together with a VC that rises with temperature.
     - Listed as sentick:miss:held_code_drift. The check of I, VC and
       headroom at the trimmed code is not built yet.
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
     - Equation (3) with the simulated VC predicts 0.855 of the simulated
       frequency at tt (0.876 after extraction), outside the 15 % check.
     - low
     - The switches of this design lose less current than the paper's.
       Smaller switches meet the check but take 0.12 V of M9 headroom. The
       sizing corrects C by simulation, so the frequency does not depend on
       the factor. No fix.
     - tests/test_sizing.py, listed as sentick:miss:eq3_coefficient.
