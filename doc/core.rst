Multivibrator core and its bias (mvb, ptat)
===========================================

The core is the power-optimized source-coupled multivibrator of the reference
paper on micropower multivibrator frequency references (Section 3 and
Fig. 2(a)), run as a source-coupled pair of followers. M1 and M2 are the
cross-coupled pair, C is a cap_cmim between their sources, M3 and M4 connect
the sources to the tail, M5 and M6 are the loads and M7 and M8 the diode
clamps. The tail is M9 with the cascode M9C. The loads' gates are driven from
a diode-connected PMOS replica in the bias cell ptat, so the loads sit in the
linear region at a fixed fraction of the replica's overdrive. Device names
follow the paper.

The bias is a beta multiplier (equation (4) of the paper). M10 is the diode
unit, M11 is K = 4 repeated units with the source resistor R, MP1 and MP2 are
the PMOS mirror. The tail M9 is N = 4 fingers of the unit, so the tail current
is 4 IREF. MF is m repeated units that feed the replica MR. MCF is the MOS
filter capacitor on the NMOS gate line. MS1 to MS4 and MU are the start-up,
MD1 to MD5 hold every gate at its off rail while en is low, and MIN and MIP
invert en.

.. list-table:: Ports of mvb
   :header-rows: 1

   * - port
     - meaning
   * - vdd, vss
     - supply and ground (vss is also the substrate tie)
   * - nbias
     - gate of the tail M9, from the beta multiplier
   * - vcas
     - gate of the tail cascode M9C
   * - lbias
     - gates of the loads M5 and M6, from the replica
   * - d1, d2
     - drains of M1 and M2, the outputs to the comparator

.. list-table:: Ports of ptat
   :header-rows: 1

   * - port
     - meaning
   * - vdd, vss
     - supply and ground
   * - en
     - high runs the bias, low holds every gate at its off rail
   * - nbias, vcas, lbias
     - the three bias lines of mvb

ptat has no layout yet, so the benches include its schematic
(cells/ptat.spice) beside the extracted mvb.

How VC is set
-------------

In each half period one device of the pair carries the whole tail current I
through its load, with its gate on the high drain, and works as a source
follower. The drain swing is the load's VSD at current I. The capacitor ramps
until the off device turns on, so VC is the drain swing less the VGS step
between the pair device at I and at its turn-on point. In the chosen design
the swing is 0.151 V and VC 55 mV at tt, so VC is about a third of the swing.
Two things follow, and both were a surprise against the plan.

- A change of the tail current moves the swing in proportion but VC by about
  three times as much, so f falls when the tail current rises (the tail-only
  sensitivity is -1.5). A tail current that follows vdd through M9's output
  conductance therefore moves f against vdd. This is why the tail has a
  cascode (next section).
- The R trim moves the tail and the replica feed together, and the two effects
  nearly cancel. The slope s = d ln f / d ln I is 0.24, not the plan's 0.5, so
  the R code moves f much less than the current. The trim matrices must be
  sized with the simulated s.

About a third of VC is dynamic: the drains leave the switching point slowly
because the loop gain is only about 2, while C keeps ramping. The VC model
below therefore follows the drains through the flip rather than taking a fixed
turn-on current.

Changes to the plan: cascodes
-----------------------------

The sg13_lv NMOS has gds/ID of 0.1 to 0.17 per volt at every length from
0.5 um to 20 um at these currents (PSP model, tt, 27 C, an operating point of
one device per length). Every NMOS current source whose VDS follows vdd
therefore moves by 2 % to 4 % over 1.08 V to 1.32 V. We added three cascodes,
all on one new bias line vcas.

.. list-table:: Cascodes (DC sweeps and held-code runs at tt during the sizing)
   :header-rows: 1

   * - device
     - where
     - without
     - with
   * - MC11
     - drains of M11 (beta multiplier)
     - IREF -3.3 %/+3.0 % over supply
     - -0.6 %/+0.5 %
   * - M9C
     - tail, in mvb (new port vcas)
     - f -1.9 %/+2.1 % to -2.8 %/+3.0 % over supply
     - within +/-0.5 %
   * - MFC
     - replica feed MF
     - f -3 %/+3.5 % over supply
     - within +/-0.5 %

vcas comes from MP3, a copy of the mirror device, into the diode MCB (0.15/10).
The cascoded beta multiplier has a second zero-current state (vcas low, MC11
off, pbias at vdd, MP3 off), so the start-up has a fourth device MS4 that pulls
vcas up together with nbias through the power-up switch MU. MD5 holds vcas at
vss while en is low. The change was read against the requirements and the
plan alone, by reading and hand calculation, and its cases are V1 to V8 of the
design review.

Sizing
------

``sentick size specs/fref2m.toml`` writes designs/fref2m.json and prints
every budget line below with its margin. It first refuses a request that the
topology cannot meet (a frequency outside the range of equation (3) for C from
0.2 pF to the largest cap_cmim and VC from 20 mV to 60 mV, a tail current at
which the gm/ID tables give the pair a loop gain under one, a zero or negative
value, a kit other than ihp-sg13g2) and writes nothing then.

Fixed parts:

- The unit of M10, M11, MF and M9 is 0.5/10 um and K = 4. N is searched
  (below), and the chosen N = 4 gives IREF = 0.25 uA for a tail of 1 uA.
- R follows from equation (4) with un Cox taken from the gm/ID tables
  (3.20e-4 A/V2 at L = 10 um). The tables place IREF within 0.9 % of the
  equation at that R, so the equation's R is kept: 353 kOhm, drawn as 14 rppd
  segments of 0.5 um by 49.42 um. M10 runs at gm/ID of 10.5 S/A and M11 at
  17.3 S/A, so the good agreement holds at this inversion level only.
- MCF (14.095/10 um, two fingers, about 1.5 pF) puts the nbias pole at
  100 kHz. Its conductance is the node's own, which is about 2.4 times lower
  than gm of M10 because the mirror closes a positive loop through M11.
- MP1 to MP3 are 2.33/7.8 um, MC11 and MFC 2/1 um, M9C 4/1 um with two
  fingers, MCB 0.15/10 um, M3 and M4 2/0.5 um with two fingers.

The pair, loads, replica, clamps, the feed count m and C come from a seeded
search (sentick/sizing/block.py). Each candidate gets C fitted to 2 MHz at tt,
27 C and 1.2 V, and is then run at the nine points of -40, 27 and 85 C by
1.08, 1.2 and 1.32 V. A candidate whose VC exceeds 0.12 V is dropped there,
because its conducting device sits in triode. Candidates whose drift lines use
at most 85 % of their budgets at tt go on to all seven locked corners (the
held points and the device margins). A swing under 0.105 V at any corner puts
a candidate last, because the core bench's row asks 0.1 V after extraction and
extraction took 0.5 mV off such a swing. Among the rest the least area wins
where every line holds at every corner, and the least worst-corner drift wins
otherwise. The global candidates all have N = 4. A local search of 48
candidates around the winner follows, which also draws N from 4, 5 and 6 (R is
sized by equation (4) for each N: 353, 395 and 433 kOhm).

Of 96 candidates (seed 12) and 48 local ones (seed 21), 71 oscillate in the
follower regime, 31 hold at tt within the design margin, and none holds at all
corners with every follower saturated. The global winner, candidate 51 with
N = 4, stayed ahead of the local search, whose best at N = 5 reached a worst
corner drift of 5.2 to 5.9 times the budget with less swing. A run of
``sentick size`` from an empty work folder took 15 minutes on eight cores and
gave the committed record.

.. list-table:: Chosen sizes (``sentick size specs/fref2m.toml``)
   :header-rows: 1

   * - device
     - W/L (um)
     - fingers or count
   * - M1, M2
     - 15.52/0.68
     - 4 fingers
   * - M5, M6
     - 0.87/3.66
     - 1
   * - M7, M8
     - 0.43/8.31
     - 1
   * - MR
     - 0.78/5.94
     - 1
   * - MF
     - 0.5/10
     - 3 units
   * - C
     - 36.54 um square (2.3 pF)
     -

.. list-table:: Budget lines of the chosen design (``sentick size specs/fref2m.toml``, schematic netlists)
   :header-rows: 1

   * - line
     - figure
     - limit
   * - drift over temperature at a held code, tt
     - -6.7 %/+6.4 %
     - +/-9 %
   * - drift over supply at a held code, tt
     - -0.17 %/+0.16 %
     - +/-1.5 %
   * - drift over temperature, worst corner (ff_hot)
     - +16.7 % (unmet)
     - +/-9 %
   * - drift over supply, worst corner (ff_hot_low)
     - +9.1 % (unmet)
     - +/-1.5 %
   * - follower VGS less vdsat less the drain swing, worst corner (ff_hot)
     - -0.106 V (unmet)
     - at least 0 V
   * - drain swing, worst corner (fs_cold)
     - 0.106 V
     - at least 0.105 V
   * - M9 and M9C headroom at ss_cold
     - 0.040 V
     - at least 0 V
   * - beta multiplier headroom at ss_cold
     - 0.026 V
     - at least 0 V
   * - replica feed margin at sf_hot
     - -0.124 V (unmet)
     - at least 0 V
   * - replica feed margin at ff_hot_low
     - 0.016 V
     - at least 0 V
   * - loop gain at ss_cold (operating point)
     - 1.91
     - at least 1
   * - error of equation (4) against the tables
     - +0.9 %
     - +/-10 %
   * - f over equation (3) with the simulated VC and tail current
     - 1.130
     - 0.85 to 1.15
   * - slope s (R at 0.95 and 1.05)
     - 0.24
     - reported
   * - tail-only sensitivity (M9 width at 0.95 and 1.05)
     - -1.50
     - reported
   * - VC model against the transients, worst point
     - +1.6 % at -40 C, 1.08 V
     - +/-3 %
   * - VC at tt
     - 55 mV
     - reported
   * - supply current of core and bias at tt
     - 2.49 uA
     - reported

The four unmet lines are listed misses. The beta multiplier and the feed are
also a few millivolts out of saturation at fs_cold (-2.7 mV and -2.8 mV),
which no line asks.

VC model and loop gain
----------------------

The model (sentick/sizing/vcmodel.py) builds the quasi-static switching point
of the pair, its loads and the switches from tables of the design's own
devices (ngspice sweeps at their own W, fingers and corner, with VSB up to
1.2 V), and then follows the two drains through the flip as one node
capacitance each. The node capacitance (51 fF) and k of f = k I / (4 C VC)
(0.99) are fitted at 27 C and 1.2 V only. Against the nine transients at tt the
worst frequency error is +1.6 % (-40 C, 1.08 V). With the shared W = 1 um
tables the same model misses by up to 4 %, because the pair's sources sit at
0.7 V to 1.0 V of VSB, past the tables' 0.4 V, and a fixed turn-on current
misses by 22 %.

The loop gain is gm of M1 at I/2 over the conductance at its drain (load,
clamp and the pair's gds) at the balanced point. The operating point gives
2.01 at tt and 1.91 at ss_cold (``sentick faults designs/fref2m.json``).

After extraction, at every locked corner
----------------------------------------

The held-code bench (benches/held.sp) runs the extracted mvb with the ptat
schematic at -40, 27 and 85 C at the corner's supply and at 1.08, 1.2 and
1.32 V at the corner's temperature, and prints each drift against 27 C or
1.2 V. Rows design_held_code_temp and design_held_code_supply judge them. The
figures are in doc/runs/held_code.txt.

.. list-table:: Drift at a held code after extraction (``signoff sim signoff/fref2m.toml held --corner ...``)
   :header-rows: 1

   * - corner
     - f at 27 C (MHz)
     - over temperature
     - over supply
   * - tt
     - 1.925
     - -6.9 %/+6.5 %
     - -0.17 %/+0.14 %
   * - ss_cold
     - 1.684
     - -6.4 %/+5.2 %
     - -0.11 %/+0.07 %
   * - ff_hot
     - 2.246
     - -9.1 %/+17.2 %
     - -1.2 %/+6.2 %
   * - ff_hot_low
     - 1.716
     - -9.6 %/+12.3 %
     - -3.2 %/+10.2 %
   * - ss_cold_high
     - 2.170
     - -5.7 %/+5.3 %
     - -0.10 %/+0.07 %
   * - sf_hot
     - 2.198
     - -6.8 %/+5.3 %
     - -0.91 %/+0.15 %
   * - fs_cold
     - 1.705
     - -7.2 %/+8.5 %
     - -0.49 %/+0.34 %

At tt both drifts hold after extraction, so the misses of the first core
(sentick:miss:held_code_drift, sentick:miss:held_bias_supply_drift) are
dropped. Extraction lowers f at tt by 4.7 % (2.019 MHz on the schematic,
1.925 MHz extracted), which the trim takes out. At the two ff corners at 85 C
both rows fail and stand on the pending list with these figures.

.. list-table:: Core bench after extraction (``signoff sim signoff/fref2m.toml core --corner ...``, doc/runs/core_corners.txt)
   :header-rows: 1

   * - corner
     - drain swing (V)
     - tail headroom (V)
     - core and bias current (uA)
   * - tt
     - 0.149
     - 0.046
     - 2.49
   * - ss_cold
     - 0.105
     - 0.040
     - 1.52
   * - ff_hot
     - 0.236
     - 0.083
     - 5.31
   * - ff_hot_low
     - 0.173
     - 0.042
     - 2.93
   * - ss_cold_high
     - 0.122
     - 0.054
     - 2.13
   * - sf_hot
     - 0.204
     - 0.098
     - 3.90
   * - fs_cold
     - 0.105
     - 0.006
     - 1.52

The tail headroom is the lesser of VDS less vdsat of M9 and of M9C, taken from
a copy of the tail stack in the bench at the same gate voltages. Note that core
and bias draw 5.3 uA at ff_hot, which leaves little of the 8 uA supply row for
the comparator and the buffer (case V3 of the design review).

Attempts at the ff corners
--------------------------

The drift lines at ff_hot and ff_hot_low are out of reach of the present
search. The cause is the same in every candidate: at fast NMOS and 85 C the
pair's VGS is smallest while the replica's overdrive and so the drain swing are
largest, the conducting device leaves saturation, and f rises with T and vdd
as in the first core.

.. list-table:: Recorded attempts (all with ``sentick size``, schematic)
   :header-rows: 1

   * - attempt
     - what changed
     - worst corner drift (share of budget)
     - outcome
   * - 1
     - search at tt only, least area: candidate 43 (VC 74 mV)
     - 8.0 (ff_hot +21 %)
     - holds at tt, fails at the ff corners
   * - 2
     - corner stage added: candidate 69 (VC 12 mV)
     - 0.86 (every corner within budget)
     - drain swing 0.051 V at fs_cold fails core_oscillates after extraction
   * - 3
     - swing of 0.105 V required, local search with N of 4 to 6: candidate 51 (VC 55 mV)
     - 6.2 (ff_hot +16.7 %)
     - chosen
   * - side run
     - clamps of candidate 43 made stronger (0.6/2 to 2/1 um)
     - 8.5 to 12
     - worse: a stronger clamp lowers VC at hot

Every candidate whose drift holds at all corners has a swing under 0.1 V at
the cold corners, and every candidate with enough swing leaves saturation at
ff_hot. The ways out are outside the search space as it stands: a pair whose
VGS less vdsat grows with T at ff (longer or narrower pair, with the VC and
area that costs), a swing that grows less with T than the replica's overdrive,
or a lower vcas for the feed. The best figures stand in the miss rows.

Layout
------

The layout generator (sentick/layout/floorplan.py for the arithmetic,
sentick/layout/mvb.py for KLayout) places the kit's PCells in rows: the tail
row with M9C left of M9, then M3/M4 and M1/M2 each as dummy, A, B, B, A,
dummy, then the PMOS row M7, M5, M6, M8 in one NWell with an ntap1. A ptap1
guard runs on three sides of the NMOS rows, and the capacitor sits below them.
The cell is 55.375 um by 57.42 um (3,180 um2) with 98.8 fF of wiring after
extraction, of which about 40 fF is the capacitor's own plate and edge
capacitance (``signoff run signoff/fref2m.toml``). drc, lvs and pex pass.

Simulation cost
---------------

One run of the held-code deck at tt (extracted mvb with the ptat schematic,
six transients of 11 us) takes 17.3 s to 19.4 s of CPU on one core (three runs
with ``taskset -c 7 ngspice -b`` on the deck that signoff wrote), and one core
bench run (one transient of 11 us) 3.3 s. Core and bias therefore cost 0.26 s
to 0.30 s of CPU per simulated microsecond, about twice the first core's 0.13 s.
A whole ``signoff run signoff/fref2m.toml`` took 31 s of wall time on eight
cores.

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

- doc/runs/held_code.txt and doc/runs/core_corners.txt hold the printed lines
  of the ``signoff sim`` commands written at their top, for the committed
  design.
- doc/runs/half_width_tail.txt holds the output of ``sentick faults
  designs/fref2m.json``.
- The decks doc/runs/load_noise.sp and doc/runs/bias_filter_shift.sp belong to
  the first core and are run with ``ngspice -b`` from that folder, with the
  kit's .spiceinit copied beside them and PDK=ihp-sg13g2 set.
