Multivibrator core (mvb)
========================

The core is the power-optimized source-coupled multivibrator of the reference
paper on micropower multivibrator frequency references (Section 3 and
Fig. 2(a)). M1 and M2 are the cross-coupled pair, C is a cap_cmim between
their sources, M3 and M4 connect the sources to the tail M9, and M5 to M8 are
the linear loads and the diode clamps. Device names follow the paper.

.. list-table:: Ports of mvb
   :header-rows: 1

   * - port
     - meaning
   * - vdd, vss
     - supply and ground (vss is also the substrate tie)
   * - nbias
     - gate of the tail M9, from the bias mirror
   * - lbias
     - gates of the loads M5 and M6 (tied to vss in this first cut)
   * - d1, d2
     - drains of M1 and M2, the outputs to the comparator

First-cut sizing
----------------

``sentick size specs/fref2m.toml`` sizes the core from f0, vdd and the tail
current. Every device keeps a fixed W/L per microampere of tail current at a
held channel length, so its current density and inversion level do not move
when the current is changed. C starts from equation (3) with VC = 0.30 V and
is then corrected by ngspice transients of the core bench at tt, 27 C and
1.2 V until the frequency is within 1 % of f0. The record designs/fref2m.json
keeps the sizes and the figures of the last run.

.. list-table:: Core at tt, 27 C, 1.2 V, schematic netlist (``sentick size specs/fref2m.toml``, run 3)
   :header-rows: 1

   * - figure
     - value
   * - C
     - 18.05 um square, 501 fF
   * - frequency
     - 2.006 MHz
   * - VC
     - 0.264 V
   * - tail current
     - 1.113 uA (1 uA into the bench's replica of M9)
   * - f over the frequency of equation (3)
     - 1.170
   * - M9 headroom (least VDS less vdss)
     - 0.294 V

How the swing is set
--------------------

The transient shows that the conducting device of the pair does not saturate.
With its gate on the high drain and its drain on the clamped low drain, M1
runs in deep triode (VDS of a few millivolts), so its source follows its
drain. The capacitor voltage then ramps until the off device M2 turns on, and
VC comes out close to the turn-on VGS of M2 (0.26 V at tt) rather than the
drain swing (0.52 V). VC therefore follows the NMOS threshold and falls as
the temperature rises, which adds to the rise of a PTAT tail current.

Equation (3) and the switches
-----------------------------

With the switches sized for headroom, the transient runs 17 % faster than
equation (3) predicts with the simulated VC (ratio 1.170 on the schematic and
1.142 after extraction, at tt). The factor 0.8 of the paper stands for the
current lost in the switching of M3 and M4, and our switches lose less. The
own check holds the ratio within 15 % and fails on the schematic. Three sizes
of M3 and M4 were simulated at tt on the schematic with the core bench, at an
earlier C of 17.6 um square:

.. list-table::
   :header-rows: 1

   * - M3, M4 (W/L in um, ng)
     - ratio
     - M9 headroom at tt
   * - 2/0.13, 2
     - 1.183
     - 0.289 V
   * - 2/0.5, 2 (chosen)
     - 1.167
     - 0.293 V
   * - 0.15/4, 1
     - 1.127
     - 0.176 V

The weakest switches meet the check but take 0.12 V of headroom, while the
headroom at ss_cold is 0.077 V. We keep the chosen size and the failing check
stands as a listed miss (sentick:miss:eq3_coefficient). The sizing does not
depend on the factor, because C is corrected by simulation.

Layout
------

The layout generator (sentick/layout/floorplan.py for the arithmetic,
sentick/layout/mvb.py for KLayout) places the kit's PCells in rows: M9 at the
bottom, M3/M4 and M1/M2 each as dummy, A, B, B, A, dummy, then the PMOS row
M7, M5, M6, M8 in one NWell with an ntap1, and the capacitor beside the NMOS
rows. A ptap1 guard runs on three sides of the NMOS rows. The cell is
34.355 um by 25.01 um, 859 um2, with 38.8 fF of wiring after extraction
(``signoff run signoff/fref2m.toml``).

After extraction, at every locked corner
----------------------------------------

Both rows of our own pass at every locked corner in ``signoff run
signoff/fref2m.toml``.

.. list-table::
   :header-rows: 1

   * - corner
     - swing (V)
     - M9 headroom (V)
   * - tt
     - 0.516
     - 0.294
   * - ss_cold
     - 0.593
     - 0.076
   * - ff_hot
     - 0.444
     - 0.505
   * - ff_hot_low
     - 0.460
     - 0.275
   * - ss_cold_high
     - 0.528
     - 0.347
   * - sf_hot
     - 0.489
     - 0.186
   * - fs_cold
     - 0.508
     - 0.431

The stack budget of the design is tightest at ss_cold (1.08 V, -40 C), where
0.076 V of headroom is left above vdss of M9.

Frequency drift at a held bias current (finding R1)
---------------------------------------------------

The bias current into the bench's replica of M9 is held at 1 uA, and the
extracted core is run at tt over temperature and supply. The runs are
recorded in doc/runs/core_held_bias.txt with the commands that made them.

.. list-table:: Frequency in MHz, extracted core, tt, 1 uA bias
   :header-rows: 1

   * - temperature
     - 1.08 V
     - 1.2 V
     - 1.32 V
   * - -40 C
     - 1.661
     - 1.766
     - 1.893
   * - 27 C
     - 1.880
     - 1.937
     - 1.995
   * - 85 C
     - 2.195
     - 2.219
     - 2.247

- Over temperature at 1.2 V the core moves by -8.8 % and +14.6 % at a held
  current, because VC falls from 0.304 V to 0.224 V.
- Over supply at 27 C it moves by -2.9 % and +3.0 %. Of this, f/I moves by
  +1.9 % and -1.1 %, and the rest is the tail current, which follows VDS of
  M9 (1.058 uA to 1.157 uA).
- The slope s = d ln f / d ln I at tt and 27 C is 0.79 (bias currents of
  0.8 uA and 1.25 uA, extracted).

At a held trim code the PTAT tail adds its own drift. With the current moving
by 0.70 to 1.28 times its 27 C value (strong inversion) and s = 0.79, the
core would move by about -32 % and +40 %, against the budget of +/-9 %. The
supply drift is also outside its budget of +/-1.5 %. Both are listed misses
(sentick:miss:held_code_drift, sentick:miss:held_bias_supply_drift) with
tests on the recorded runs. The load bias (lbias) and the VC model belong to
the sizing of the bias and trim, where VC must be made to rise with
temperature.

Simulation cost and sign-off time (finding R9)
----------------------------------------------

- One transient of the extracted core (15 us, 2 ns steps) takes 2.0 s of CPU
  on one core (``taskset -c 3 ngspice -b`` on the deck that signoff wrote,
  five runs from 1.9 s to 2.8 s). A 45 us run takes 5.8 s, so the cost is
  0.13 s per simulated microsecond, with 0.1 s of start-up.
- A whole ``signoff run signoff/fref2m.toml`` takes 12 s to 13 s of wall time
  on eight cores (two runs) and 19 s to 24 s on two
  (``taskset -c 0,1 signoff run signoff/fref2m.toml -j 2``, two runs). The
  CI log prints the time of its own run.

These figures replace the CI time estimate of the sentick architecture
(section CI) for the parts that exist. The core alone costs 0.13 s per simulated microsecond against the
0.3 s assumed for the whole block. The clock and pnoise runs of the block are
not built yet, so their cost is still an estimate. At 0.3 s per microsecond
the 194 runs planned for the block come to about 65 CPU minutes. The first clock run
that exists must be timed in the same way before the CI table is planned.

.. list-table:: CI time, measured parts
   :header-rows: 1

   * - part
     - runs
     - time
   * - core rows, 7 corners, 2 rows on one bench
     - 7
     - within the 12 s whole run on eight cores
   * - drc, lvs, pex of mvb
     - 1 each
     - 6 s, 0.5 s, 0.5 s
   * - half-width tail fault
     - 1
     - 6 s (the fault is open, see the pending list)
   * - make test
     - 144 tests
     - about 35 s

Rules for parts not built yet
-----------------------------

Two cases of the second review of the design concern the ISF method, which is
not built yet. The method must follow these rules when it is built.

- The cyclostationary factor alpha of steps 7 and 9 is the square root of the
  device's .noise density at each instant over its peak density, taken from
  .noise at several instants of the period. The paper's alpha (drain current
  over its maximum) is reported beside it. The reason is that M5 and M6 run
  in the linear region and stay noisy at zero current. A .noise run of M5
  alone at VDS = 0 (doc/runs/load_noise.sp, tt, 27 C) gives 5.9e-26 A2/Hz at
  a drain current of 41 pA, where the paper's alpha would give zero.
- For M10, M11, the bias mirror and R, the phase shift is weighted by the
  device's phase response at 1 MHz, taken from the edge shifts during the
  settling after the injection, and not by the settled shift alone. The
  settled shift does not see the filter capacitor on the NMOS gate line. A
  0.5 fC pulse into a replica of M9 that feeds the core through 400 kOhm
  (doc/runs/bias_filter_shift.sp, tt, 27 C) shifts the clock, 15 us later,
  by 0.39 ns with 4 pF on the gate line and by 0.44 ns with 1 fF, while the
  4 pF pole near 100 kHz takes the noise power at 1 MHz down by about
  20 dB. The trnoise reference is compared with the ISF result at 1 MHz
  offset.

Recorded runs
-------------

The decks in doc/runs are run with ``ngspice -b`` from that folder, with the
kit's .spiceinit copied beside them and PDK=ihp-sg13g2 set. The core results
in doc/runs/core_held_bias.txt are the printed lines of the ``signoff sim``
commands written at the top of each block.
