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
   * - ctrim0, ctrim1
     - C code, high adds the switched capacitor CT0 or CT1 (twice CT0)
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
   * - trim0 to trim5
     - R code, high bypasses the bit's segment of the trim string
   * - nbias, vcas, lbias
     - the three bias lines of mvb

Both cells are laid out, and every bench runs them extracted.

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

vcas comes from MP3, a copy of the mirror device at half its width, into the
diode MCB (0.15/20 um), so the vcas branch runs at IREF/2. MCB is twice as long
as the unit so that vcas stays where the cascodes need it at half the current.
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

- The unit of M10, M11 and M9 is 0.5/10 um and K = 4. The feed MF starts as
  one unit and is grown by the mismatch stage (section Mismatch line) to
  0.75/15 um. N is searched
  (below), and the chosen N = 5 gives IREF = 0.2 uA for a tail of 1 uA.
- R follows from equation (4) with un Cox taken from the gm/ID tables
  (3.20e-4 A/V2 at L = 10 um). The tables place IREF within 4.0 % of the
  equation at that R, so the equation's R is kept: 395 kOhm at the held trim
  code, drawn as the fixed part and the trim string (section Trim). M10 runs
  at gm/ID of 11.2 S/A and M11 at 18.2 S/A, so the agreement holds at this
  inversion level only.
- MCF (13.21/10 um, two fingers, about 1.4 pF) puts the nbias pole at
  100 kHz. Its conductance is the node's own, which is about 2.4 times lower
  than gm of M10 because the mirror closes a positive loop through M11.
- MP1 and MP2 are 2.33/7.8 um, MP3 1.165/7.8 um, MC11 and MFC 2/1 um, M9C
  8/1 um with two fingers, MCB 0.15/20 um, M3 and M4 2/0.5 um with two
  fingers. M9C was 4/1 um until the first signoff run of this design, which
  put M9 7.5 mV out of saturation at fs_cold after extraction (row
  core_m9_headroom). In that run's extracted core deck at fs_cold a replica
  M9C of 8 um gave +16.8 mV and one of 12 um +32.7 mV.
- The start-up devices have fixed sizes (section Start-up): MS1 a cap_cmim of
  0.1 pF (8.11 um square), MS2 0.15/10 um, MS3 and MS4 0.5/1 um, MU and MD1
  0.5/0.13 um.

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
sized by equation (4) for each N: 353, 395 and 433 kOhm). The replica feed is
one unit of M10, and the replica MR is scaled by its length with it. The trim
stage (section Trim) then takes the first candidate of this ranking whose
codes cover its spread, and tries at most four. Before its C fit and trim,
each candidate passes through the mismatch stage (section Mismatch line).

Of 96 candidates (seed 12) and 48 local ones (seed 21), 74 oscillate in the
follower regime, 25 hold at tt within the design margin, and none holds at all
corners with every follower saturated. Most of the others are dropped with VC
of 0.24 V to 0.26 V. The local candidate 1021 (N = 5) came first, with a worst
corner drift of 0.83 of its budget, but its R range ended 0.8 % short of the
next C step, so the trim passed on to candidate 1030 (N = 5), with the same
worst drift of 0.83 and least swing 0.141 V. The first run of this search from
an empty work folder reached the trim stage after 30 minutes with seven
workers. The committed record came from a later run on the same kept work
folder, which read the search and the corner stage from it and ran the trim
and the comparator anew (18 minutes).

.. list-table:: Chosen sizes (``sentick size specs/fref2m.toml``)
   :header-rows: 1

   * - device
     - W/L (um)
     - fingers or count
   * - M1, M2
     - 5.98/1.21
     - 2 fingers
   * - M5, M6
     - 0.8/3.71
     - 1
   * - M7, M8
     - 0.39/6.48
     - 1
   * - M9
     - 2.5/10
     - 5 fingers of the unit
   * - MR
     - 0.8/21.32
     - 1
   * - MF
     - 0.75/15
     - 1
   * - C, CT0, CT1
     - 30.27, 13.51 and 19.125 um square (1.38, 0.27 and 0.55 pF)
     - C code 1 held

.. list-table:: Budget lines of the chosen design (``sentick size specs/fref2m.toml``, schematic netlists)
   :header-rows: 1

   * - line
     - figure
     - limit
   * - drift over temperature at a held code, tt
     - 0.0 %/+1.43 %
     - +/-9 %
   * - drift over supply at a held code, tt
     - -0.31 %/+0.02 %
     - +/-1.5 %
   * - drift over temperature, worst corner (ff_hot_low)
     - +7.90 %
     - +/-9 %
   * - drift over supply, worst corner (sf_hot)
     - -1.18 %
     - +/-1.5 %
   * - follower VGS less vdsat less the drain swing, worst corner (ff_hot_low)
     - -0.104 V (unmet)
     - at least 0 V
   * - drain swing, worst corner (ss_cold)
     - 0.107 V
     - at least 0.105 V
   * - M9 and M9C headroom at ss_cold
     - 0.047 V
     - at least 0 V
   * - beta multiplier headroom at ss_cold
     - 0.011 V
     - at least 0 V
   * - replica feed margin at sf_hot
     - -0.127 V (unmet)
     - at least 0 V
   * - replica feed margin at ff_hot_low
     - 0.041 V
     - at least 0 V
   * - loop gain at ss_cold (operating point)
     - 1.84
     - at least 1
   * - error of equation (4) against the tables
     - -4.0 %
     - +/-10 %
   * - f over equation (3) with the simulated VC and tail current
     - 1.164 (unmet)
     - 0.85 to 1.15
   * - slope s (R at 0.95 and 1.05)
     - 0.24
     - reported
   * - tail-only sensitivity (M9 width at 0.95 and 1.05)
     - -1.81
     - reported
   * - VC model against the transients, worst point
     - +1.22 % (-40 C, 1.08 V)
     - +/-3 %
   * - VC at tt
     - 69 mV
     - reported
   * - supply current of core and bias at tt
     - 1.80 uA
     - reported
   * - held-code drift to -40 C less 3 sigma of threshold mismatch, tt
     - -3.43 %
     - at least -12.75 %
   * - held-code drift to 85 C plus 3 sigma of threshold mismatch, tt
     - +4.02 %
     - at most 12.75 %
   * - 3 sigma of the held-code drift from threshold mismatch, worse end
     - 3.77 % (unmet)
     - at most 1.5 %

The four unmet lines are listed misses (follower_margin, feed_margin,
eq3_ratio and mismatch_window). The figures in this table are from the
sizing run with the feed of 0.75/15 um. The paragraphs below it tell the
history of the drift lines. The first block's drift missed by
up to +16.4 % at ff_hot. With the start-up that lets go and the single feed
unit, this candidate held every drift line at every corner in the search
(worst -7.4 %, sf_hot). With M9C widened to 8/1 um after the search, the
sizing's own corner runs give -9.09 % at ff_hot_low, just past the line.

Mismatch line
-------------

Each part is trimmed on its own at 27 C, so what threshold mismatch leaves
after the trim is its change of the drift to -40 C and to 85 C. The first
block of candidate 1030 missed the row freq_error_mc by that spread: -16.67 %
at -40 C (mean -8.15 %, sigma 2.84 % over 20 samples, signoff run at
2c93785). Gate-offset runs of that block traced it to the feed. MF, a single
0.5/10 um unit against M10, sets the replica's current and so the loads'
drive against the tail, and near the knee of the loads f follows that current
about as its square. One sigma of MF's threshold moved the drift to -40 C by
2.5 %, against 0.8 % for M9, 0.7 % for M10 and at most 0.4 % for any other
device. Sample 17 of that run (-17.3 %) had MF about 6 mV above M10.

The mismatch stage of ``sentick size`` (sentick/sizing/mismatch.py) runs the
held-code bench at tt and 1.2 V at -40, 27 and 85 C, once as drawn and once
with each group's gate moved by one sigma up and down. Sigma is the kit's
A_VT (3.9 mV um for NMOS, 2.2 mV um for PMOS) over the square root of W L,
and a group of several units gets the sigma of their mean. The groups are MF,
M10, M11, MP1, MP2, MR, M9, M5 and M6. The drift's change per sigma is half
the difference, and the spread is the root sum of squares. The line asks
the drift less (at -40 C) or plus (at 85 C) three times the spread to stay
within 0.85 of the row's +/-15 %. Where it fails, MF grows at its W/L (1.5
and 2 times W and L) as long as it is no longer than MCB beside it in the
feed row, so the row and the block keep their height. A step whose drain
swing at the held code at fs_cold or ss_cold falls under 0.105 V is not kept.

.. list-table:: Feed ladder of candidate 1030 (``sentick size``, schematic, held code at tt and 1.2 V)
   :header-rows: 1

   * - feed MF (um)
     - drift to -40 C and 85 C
     - 3 sigma at -40 C and 85 C
     - least margin of the two lines
     - cold swing (V)
   * - 0.5/10
     - -8.02 %, +6.64 %
     - 7.68 %, 5.06 %
     - -2.95 %
     - 0.140
   * - 0.75/15 (kept)
     - +0.34 %, +1.52 %
     - 3.77 %, 2.50 %
     - +8.73 %
     - 0.106

The larger feed does more than halve its own offset. Its wider and longer
channel carries more than the 0.5/10 um unit of M10 at the same gate voltage,
so the loads drive harder, f at the held code rises by 12.6 % (2.014 to
2.268 MHz, and C was refitted to 1.74 pF at the held code) and the drift over
temperature nearly vanishes at tt. The same shift costs drain swing at the
cold corners (0.140 V to 0.106 V) and VC (80 mV to 69 mV at tt). The ladder
stops at the first feed that holds. For candidate 1021, which ran first and
then failed its trim, 1/20 um gave +5.23 % at -40 C and a cold swing of
0.075 V. Per sigma at the kept feed, MF moves the drift to -40 C by -0.94 %,
M9 by +0.54 %, M10 by +0.47 %, M5 and M6 by -0.22 % each, and the rest by
less than 0.2 %.

The line is compared with the second simulation that signoff makes, the
row freq_error_mc on the extracted block, where every sample is trimmed on
its own (signoff run at 6ce1502, 20 samples at tt).

.. list-table:: Mismatch line against the signoff run's Monte Carlo
   :header-rows: 1

   * - end
     - line: held-code drift, schematic
     - line: sigma
     - signoff: mean error of the trimmed samples
     - signoff: sigma
     - signoff: mean less or plus 3 sigma
   * - -40 C
     - +0.34 %
     - 1.26 %
     - -0.70 %
     - 1.28 %
     - -4.53 %
   * - 85 C
     - +1.52 %
     - 0.83 %
     - +1.92 %
     - 1.11 %
     - +5.25 %

The sigma agrees within 2 % at -40 C and is 25 % low at 85 C. The means differ
by about 1 %, which is the part of the drift that extraction and the trimmed
codes (R 35 at tt after extraction against the held R 32) move. The row holds
with 10.5 % to spare.

The plan's share of the frequency window for mismatch after trim (3 sigma,
+/-1.5 %) is reported as its own line. At 3.77 % it is unmet and listed
(sentick:miss:mismatch_window). The row itself holds with the room that the
smaller drift leaves.

Two other ways were tried first and dropped. A narrower replica MR (0.8 um
down to 0.69 um in steps of 5 %) held the line at 0.69 um, but raised f at
the held code by about 29 %, took the cold swing to 0.115 V, and made f
follow the current so weakly (s about 0.3 where it was 0.48) that the R range
of each of the first four candidates no longer spanned a C step. With the R
range widened to R(0)/R(63) = 1.91, that sizing chose candidate 1021, with
10,510 um2 of mvb and ptat and a trimmed swing of 0.093 V at fs_cold. A feed
of 1/20 um in two fingers held the line but added 1,036 um2 to ptat (12,697
um2 for the block).

VC model and loop gain
----------------------

The model (sentick/sizing/vcmodel.py) builds the quasi-static switching point
of the pair, its loads and the switches from tables of the design's own
devices (ngspice sweeps at their own W, fingers and corner, with VSB up to
1.2 V), and then follows the two drains through the flip as one node
capacitance each. The node capacitance (27 fF for the chosen design) and k of
f = k I / (4 C VC) (0.98) are fitted at 27 C and 1.2 V only. Against the nine
transients at tt the worst frequency error is +0.72 % (85 C, 1.08 V). For the
first core, with the shared W = 1 um tables, the same model missed by up to
4 %, because the pair's sources sit at 0.7 V to 1.0 V of VSB, past the tables'
0.4 V, and a fixed turn-on current missed by 22 %.

The loop gain is gm of M1 at I/2 over the conductance at its drain (load,
clamp and the pair's gds) at the balanced point. The operating point gives
2.19 at ss_cold (``sentick size``).

After extraction, at every locked corner
----------------------------------------

The held-code bench (benches/held.sp) runs the extracted mvb and ptat at the
held code (C code 1, R code 32) at -40, 27 and 85 C at the corner's supply and at 1.08, 1.2 and
1.32 V at the corner's temperature, and prints each drift against 27 C or
1.2 V. Rows design_held_code_temp and design_held_code_supply judge them. The
figures are in doc/runs/held_code.txt.

.. list-table:: Drift at a held code after extraction (doc/runs/held_code.txt, signoff run at 6ce1502)
   :header-rows: 1

   * - corner
     - f at 27 C (MHz)
     - at -40 C and 85 C
     - at 1.08 V and 1.32 V
   * - tt
     - 2.036
     - -0.04 %, +1.69 %
     - -0.02 %, +0.02 %
   * - ss_cold
     - 2.059
     - +5.79 %, -2.56 %
     - +0.29 %, -0.11 %
   * - ff_hot
     - 2.040
     - -5.76 %, +6.15 %
     - +0.92 %, -0.69 %
   * - ff_hot_low
     - 1.534
     - -7.09 %, +7.44 %
     - +0.74 %, -0.49 %
   * - ss_cold_high
     - 2.590
     - +4.56 %, -0.89 %
     - +0.39 %, -0.10 %
   * - sf_hot
     - 2.492
     - +1.56 %, -0.68 %
     - -1.15 %, +0.10 %
   * - fs_cold
     - 1.654
     - -2.46 %, +3.41 %
     - -0.19 %, +0.12 %

Every drift holds after extraction, the largest being +7.44 % and -7.09 %
at ff_hot_low over temperature and -1.15 % at sf_hot over supply. With the
feed of 0.75/15 um the drift at tt nearly vanishes (-0.04 %, +1.69 %), and
the slow NMOS corners now rise towards the cold end (+5.79 % at ss_cold).
Extraction lowers f at tt by 3.2 % (2.104 MHz on the schematic at the held
code after the trim stage centred C, 2.036 MHz extracted), which the trim
takes out.

.. list-table:: Core bench after extraction (doc/runs/core_corners.txt, signoff run at 6ce1502)
   :header-rows: 1

   * - corner
     - drain swing (V)
     - tail headroom (V)
     - core and bias current (uA)
   * - tt
     - 0.186
     - +0.061
     - 1.79
   * - ss_cold
     - 0.109
     - +0.048
     - 1.12
   * - ff_hot
     - 0.258
     - +0.081
     - 2.71
   * - ff_hot_low
     - 0.226
     - +0.059
     - 1.96
   * - ss_cold_high
     - 0.131
     - +0.061
     - 1.55
   * - sf_hot
     - 0.246
     - +0.116
     - 2.79
   * - fs_cold
     - 0.133
     - +0.017
     - 1.09

The tail headroom is the lesser of VDS less vdsat of M9 and of M9C, taken from
a copy of the tail stack in the bench at the same gate voltages. Core and bias
draw at most 2.79 uA at the held code (sf_hot), where the first block drew
5.3 uA at ff_hot (case V3 of the design review). The least swing is 0.109 V at
ss_cold against the row's 0.1 V, which the larger feed took from 0.144 V.

Attempts at the ff corners
--------------------------

This section records the attempts made on the first block, before the
start-up leak was found. The misses that it describes were caused by that
leak, and the present design holds those rows at the ff corners (section
After extraction, at every locked corner).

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

Trim
----

The part is trimmed once at 27 C and 1.2 V. A coarse capacitor code takes out
most of the process spread, and a fine resistor code the rest, so the current
stays near its nominal value.

- C matrix (mvb). The fixed C (1.379 pF) is in parallel with CT0 (0.276 pF)
  on ctrim0 and CT1 (0.552 pF) on ctrim1, each between two switches so that it
  floats with the timing capacitor. The held code is C code 1.
- R matrix (ptat). Under the fixed part of R (12 rppd segments of 49.77 um,
  305 kOhm) sits the trim string: bit k is 2^k repeated units of 0.5/5.445 um
  (2.9 kOhm each) between rt(k+1) and rtk, bypassed by the NMOS switch MBk.
  A high bit removes its segment, so f rises with the R code. R(0) is 1.6
  times R(63), and the held code is R code 32, where R is 395 kOhm.
- The capacitor's plates sit at 0.66 V to 0.73 V at ss_cold and 1.08 V. There
  an NMOS switch is nearly off, so the tool picks the switch type of least
  gate area from the gm/ID tables at those plate voltages at -40 C and 85 C,
  and then widens it until its simulated Ron at ss holds. The choice is PMOS,
  with an inverter per bit in mvb. 2 Ron times CT1 is held within 3 % of the
  half period, because the lag it adds moves f by that share times Csw / C
  (under 0.4) and the trim takes most of it out. CT1's switch is 4.09/0.13 um
  (6.08 kOhm at ss against 6.47 kOhm) and CT0's half of that. Each is one
  finger, because the C matrix column of the mvb layout draws one finger a
  switch.
- The R switches are NMOS 7.84/0.13 um with two fingers: 140 Ohm at ss,
  1.08 V and the worse temperature end, against a twentieth of the LSB
  (144 Ohm).

.. list-table:: Spread and reach at 27 C and 1.2 V, share of f0 (``sentick size``, schematic)
   :header-rows: 1

   * - corner
     - untrimmed (held code)
     - lowest code (C 3, R 0)
     - highest code (C 0, R 63)
   * - tt
     - 1.052
     - 0.775
     - 1.360
   * - sf_hot (passives bcs)
     - 1.288
     - 0.955
     - 1.653
   * - fs_cold (passives wcs)
     - 0.853
     - 0.620
     - 1.116

The reach is judged at the three corners of this table only, with 3 % left at
each end for mismatch and the models, and with 6 % more room at the low end
for extraction, which took 4.7 % off f with the first mvb layout. At those
corners both margins hold (1.015 at the high end, at sf_hot, and 1.019 at the
low end, at fs_cold) after C was scaled once by 0.9512 to centre the reach,
and the R range at one C code reaches 2.6 % past the next C code at the worst
of the three corners. ff_hot_low, the slowest locked corner at 27 C and 1.2 V
(C 0, R 52 on the schematic against fs_cold's C 0, R 35 in the table of codes
below), is not among them. After extraction it trims to its highest code, C 0,
R 63, and stays 0.98 % below f0 (notes of the whole block, section Results
after extraction), so it keeps no room for mismatch or the models: a part that
mismatch makes slower there trims short, and as the corner's points reach
5.81 % below its trimmed f in the same run (-6.79 %, at the cold end by the
held-code drift above), a shortfall of more than about 9 % misses the
frequency window at -40 C (a sum of the two shares, not a run). With the feed
of 0.75/15 um f follows the current less steeply (s 0.23 at tt where it was
0.31), so the reach is narrower than with the first feed, and ss_cold_high
saturates at its lowest code, 0.5 % above f0 on the schematic; both
saturations are listed as sentick:miss:trim_saturation. A spread beyond the
reach, or an R range that does not span a C step, passes the trim on to the
next candidate of the search, and after four candidates stops ``sentick size``
with a message that names it. The first candidate of this search (1021) was
passed over so, with an R range 0.4 % short of the 2 % overlap past the next C
step.

The search (sentick/sizing/codes.py) runs each trial as a transient at 27 C
and 1.2 V. It picks the C code whose f at R code 32 lies nearest the target in
ratio, then sets the six R bits from the MSB down by successive approximation
and keeps the nearer of the two codes that bracket the target. Both bracketing
codes are always simulated, and a target past either end of the R range is
reported as saturation with the end code. Each trial lasts two periods of the
trial before plus three measured periods, with 15 % to spare, and the first is
sized for 0.4 f0. A trial that measures no period stops the search with an
error here, where the clock and supply decks run it again with a longer
window (The whole block, section Benches of the block). The tool then runs
each corner at its own temperature and supply with the codes found.

.. list-table:: Codes of the search and the block at each corner's own point (``sentick size``, schematic)
   :header-rows: 1

   * - corner
     - C, R
     - f at 27 C, 1.2 V (MHz)
     - s
     - I tail (uA)
     - VC (V)
     - core and bias (uA)
     - M9, bias, feed headroom (mV)
     - swing (V)
   * - tt
     - 1, 12
     - 1.9996
     - 0.23
     - 0.837
     - 0.058
     - 1.45
     - +54, +13, +41
     - 0.163
   * - ss_cold
     - 2, 57
     - 1.9976
     - 0.17
     - 0.868
     - 0.045
     - 1.54
     - +59, +23, +36
     - 0.128
   * - ff_hot
     - 1, 21
     - 2.0003
     - 0.34
     - 1.401
     - 0.103
     - 2.40
     - +80, +35, +75
     - 0.249
   * - ff_hot_low
     - 0, 52
     - 1.9978
     - 0.34
     - 1.472
     - 0.104
     - 2.52
     - +76, +30, -45
     - 0.254
   * - ss_cold_high
     - 3, 0 (saturated low)
     - 2.0095
     - 0.14
     - 0.623
     - 0.033
     - 1.11
     - +52, +16, +32
     - 0.109
   * - sf_hot
     - 3, 25
     - 2.0005
     - 0.19
     - 1.494
     - 0.089
     - 2.58
     - +108, +61, -110
     - 0.236
   * - fs_cold
     - 0, 35
     - 1.9995
     - 0.29
     - 0.648
     - 0.050
     - 1.13
     - +22, -11, +14
     - 0.132

The trim residual is 0.09 % at worst, against half of the largest step. The
model of R(code) with the switches' Ron at ss and the exponent of R at tt
gives steps of f from 0.27 % to 0.47 % over the R code, all rising.

At the trimmed codes the tail current is at most 1.413 uA (sf_hot, against
the plan's 1.45 uA) and core and bias draw at most 2.42 uA at the corners' own
points. The beta multiplier is 14.7 mV out of saturation at fs_cold, where the
trim lowers the current (listed miss trimmed_bias_headroom), and M9 keeps
18 mV there. The follower and feed margins fail at the ff corners and sf_hot
as they do at the held code. Note that the trim moves the current by up to
about 1.6 times across the R range, because s is only 0.30 to 0.32.

Current of core and bias
~~~~~~~~~~~~~~~~~~~~~~~~

In this regime f goes as sqrt(kp I) / C, so the current after trim goes as
C^2 / kp, and a part whose C code leaves f a few percent off closes the gap
with a much larger change of current. ``sentick size`` therefore runs the
code search at 27 C and 1.2 V at every MOS corner crossed with both rppd and
both cap_cmim corners (20 crossings), and then core and bias at 85 C and
1.32 V at the code found, and the replica feed's margin at 85 C and 1.08 V at
that code and at R code 63. The lines are at most 2.0 uA at tt, 27 C and
1.2 V, and at most 3.2 uA at the highest crossing.

.. list-table:: Current and feed lines over the crossings (``sentick size``, schematic; a selection of the 20 rows)
   :header-rows: 1

   * - MOS corner
     - rppd, cap_cmim
     - C, R
     - core and bias at 85 C, 1.32 V (uA)
     - feed margin at 85 C, 1.08 V (V)
     - feed margin at R 63 (V)
   * - tt
     - rwcs, cwcs
     - 0, 21
     - 1.79
     - -0.009
     - -0.146
   * - tt
     - rbcs, cwcs
     - 1, 36
     - 2.92
     - -0.137
     - -0.232
   * - ss
     - rwcs, cbcs
     - 1, 19
     - 1.77
     - -0.070
     - -0.187
   * - ss
     - rbcs, cwcs
     - 1, 38
     - 3.03
     - -0.181
     - -0.286
   * - ss
     - rbcs, cbcs
     - 2, 26
     - 2.62
     - -0.150
     - -0.286
   * - ff
     - rwcs, cwcs
     - 0, 17
     - 1.69
     - +0.043
     - -0.100
   * - ff
     - rbcs, cwcs
     - 1, 34
     - 2.79
     - -0.079
     - -0.180
   * - sf
     - rbcs, cwcs
     - 1, 34
     - 2.88
     - -0.126
     - -0.230
   * - fs
     - rbcs, cwcs
     - 1, 39
     - 2.99
     - -0.148
     - -0.231
   * - fs
     - rwcs, cbcs
     - 1, 17
     - 1.70
     - -0.007
     - -0.150

Core and bias draw 1.684 uA at tt at the trimmed code and 3.029 uA at the
highest crossing (ss, rppd bcs, cap_cmim wcs), so both lines hold, and
neither a third C bit nor a stronger R trim was needed. The highest crossings
pair low rppd with high cap_cmim, where the C code runs one step lower and
the R code high. The feed margin fails at 17 of the 20 crossings at the
trimmed code and at all of them at R code 63, by up to 0.181 V and 0.286 V,
and stands as the listed miss feed_margin_crossings.

After extraction
~~~~~~~~~~~~~~~~

The trim bench (benches/trim.sp) runs the extracted cells at every R code of
one C code (the row's ccode, 0 to 3) at 27 C and 1.2 V, where the part is
trimmed, with the corner's process and passives. Each code starts from the
bias operating point of that code. The bench prints the largest and the least
step of f and the overlap of the R ranges of neighbouring C codes. Rows
design_trim_step (at most 3 %), design_trim_monotonic (at least 0) and
design_trim_overlap (at least 0) judge it at ss_cold, tt and sf_hot. The
figures are in doc/runs/trim_codes.txt.

A first version of the bench ran at each corner's own temperature and supply.
At tt and ss_cold (-40 C, 1.08 V) it passed (steps of 0.12 % to 0.98 %, all
rising). At sf_hot (85 C, 1.08 V), where the replica feed is in triode, f fell
by 0.42 % at one step and the R ranges of neighbouring C codes left gaps of
4.5 % to 4.8 %. The code is held there and not searched, so this does not
reach the trim. We take it to have the cause of the feed margin miss, which
was not checked further. At
ss_cold one code's operating point needed more than ngspice's default
iterations, which the bench now allows.

.. list-table:: f over the R code at 27 C and 1.2 V after extraction (doc/runs/trim_codes.txt)
   :header-rows: 1

   * - corner
     - f at R 0 to R 63, C codes 0 to 3 (MHz)
     - largest step
     - least step
     - overlap
   * - ss_cold
     - 1.749 to 2.193, 1.540 to 1.901, 1.379 to 1.679, 1.249 to 1.505
     - 0.46 %
     - 0.23 %
     - 8.7 %
   * - tt
     - 1.995 to 2.505, 1.754 to 2.169, 1.569 to 1.915, 1.421 to 1.714
     - 0.46 %
     - 0.23 %
     - 8.7 %
   * - sf_hot
     - 2.280 to 2.885, 2.000 to 2.493, 1.784 to 2.197, 1.612 to 1.964
     - 0.48 %
     - 0.24 %
     - 9.3 %


Start-up
--------

The start-up follows the paper. MS1 is a cap_cmim of 0.1 pF on node xs. While
en is low MD1 holds xs at vss and MU, the PMOS in series with MS3 and MS4, is
off, so the discharged MS1 does not fight the power-down switches MD2 to MD5.
When en rises MU turns on, and MS3 and MS4 pull nbias and vcas up until MS2,
a copy of the PMOS mirror, has charged MS1 to vdd. MS3 and MS4 are then cut
off. Because MS2 is fed by the bias's own mirror, the start-up stays armed
until the bias runs, however slowly the supply rises.

In the first block MS1 was a MOS capacitor. At ff, 85 C and 1.32 V its gate
current (16.2 nA at each of its two terminals, an operating point of the
schematic at the held code) was more than MS2 could supply, so xs settled at
1.14 V, 0.18 V under vdd. MS3 then fed 69 nA into M10, about 15 % of IREF,
and every mirrored current followed it. The off-current of MD1 was only
0.78 nA there. A cap_cmim draws no such current. MS3 and MS4 were also
lengthened from 0.13 um to 1 um, because at 0.13 um they still carried 2 nA
each at VSG = 0 in that corner (0.12 nA at 1 um).

The row design_bias_release holds the largest current of any start-up device
(MS2, MS3, MS4 and MU) after start at most 1 % of the current of M10. The
release bench (benches/release.sp, run by ``python -m sentick.release``)
takes an operating point of the extracted ptat, loaded as in the bias bench,
from the started state at both ends of the R code, and prints each device's
current. It finds the devices by their nets, because extraction renumbers
them. signoff runs it at every corner at -40 C and 85 C on both supplies.
A test holds the operating point against the end of a start-up transient at
ff_hot, 85 C and 1.32 V. ``sentick size`` prints the same share from the
schematic.

.. list-table:: Release after extraction, worst points (doc/runs/release.txt, signoff run at 6ce1502)
   :header-rows: 1

   * - corner, temperature, supply
     - R code
     - M10 (nA)
     - largest device, current (nA)
     - share of M10
   * - ff_hot_low, 85 C, 1.32 V
     - 0
     - 167.5
     - MS2, 0.859
     - 0.51 %
   * - ff_hot_low, 85 C, 1.08 V
     - 0
     - 165.9
     - MS2, 0.754
     - 0.45 %
   * - ff_hot, 85 C, 1.32 V
     - 0
     - 227.5
     - MS2, 0.862
     - 0.38 %
   * - ff_hot, 85 C, 1.08 V
     - 0
     - 225.6
     - MS2, 0.755
     - 0.33 %

The row holds at all 56 points (seven corners, -40 C and 85 C, 1.08 V and
1.32 V, R codes 0 and 63). At -40 C every share is under 0.01 %.

At the hot corners the largest share is MS2's, which only carries the
leakage of node xs, while MS3 and MS4 carry about a tenth of a nanoampere.

The bias bench (benches/bias.sp) runs two extracted ptat cells, loaded by
bench copies of the gates that they drive in mvb. The first is enabled at
2 us and again after 1 us and after 40 us of en low, and the second is
enabled by its own supply as it ramps over 1 us or 100 us. A start ends where
the cell's supply current last enters 1 % of its settled value, timed from en
or from 90 % of the supply. The bench integrates with Gear. With the
trapezoidal rule the supply current alternates by a third of its value from
one step to the next at the cold corners, and the 1 % measure read that
ringing as the start. That, and not charge kept on a node while en is low,
made the earlier restart figures of -11.6 % and +11.7 %. On the schematic at
ss_cold two starts with the same node voltages read 9.1 % apart with the
trapezoidal rule, 0.65 % apart with reltol 1e-5 and 0.009 % apart with Gear.

The bias rows hold after extraction at every corner (doc/runs/bias_start.txt,
signoff run at 6ce1502). The start from en takes 10.1 us (ss_cold_high) to
12.7 us (ss_cold) against the row's 20 us, the second and third enables
differ from the first by at most 0.011 % (ss_cold), and the start from 90 %
of a supply ramp takes at most 12.4 us (ss_cold, 1 us ramp).

Slow supply ramps
~~~~~~~~~~~~~~~~~

``python -m sentick.ramp designs/fref2m.json`` runs ptat alone, with its trim
inputs driven from the ramped supply, on 1 ms and 10 ms ramps at ss_cold and
ff_hot at both end codes. It prints vdd where the bias current first reaches
half its settled value, the time from vdd settled to the bias within 1 % of
its settled value (negative where the bias settles before the supply does),
and the settled current. These runs are outside CI (doc/runs/ramp.txt).

.. list-table:: ptat alone on slow supply ramps (doc/runs/ramp.txt, schematic)
   :header-rows: 1

   * - corner
     - ramp (ms)
     - R code
     - vdd at half the current (V)
     - within 1 % after vdd settled (us)
     - supply current (uA)
   * - ss_cold
     - 1
     - 0
     - 0.523
     - -126.5
     - 0.335
   * - ss_cold
     - 1
     - 63
     - 0.574
     - -118.3
     - 0.693
   * - ss_cold
     - 10
     - 0
     - 0.522
     - -1229.6
     - 0.335
   * - ss_cold
     - 10
     - 63
     - 0.574
     - -1171.0
     - 0.693
   * - ff_hot
     - 1
     - 0
     - 0.463
     - -181.6
     - 0.812
   * - ff_hot
     - 1
     - 63
     - 0.567
     - -128.8
     - 1.729
   * - ff_hot
     - 10
     - 0
     - 0.463
     - -1793.1
     - 0.812
   * - ff_hot
     - 10
     - 63
     - 0.567
     - -1283.3
     - 1.729

The bias is running long before the supply settles on every ramp, at vdd of
0.46 V to 0.57 V, so a slow ramp does not outlast the start-up.


Layout
------

The layout generators (sentick/layout/floorplan.py and ptat_plan.py for the
arithmetic, sentick/layout/mvb.py and ptat.py for KLayout) place the kit's
PCells with our own routing, and the sizing tool takes the area from the same
plans.

- mvb. The tail row with M9C left of M9, then M3/M4 and M1/M2 each as dummy,
  A, B, B, A, dummy, then the PMOS row M7, M5, M6, M8 in one NWell with an
  ntap1. A ptap1 guard runs on three sides of the NMOS rows, and the capacitor
  sits below them. CT1 and CT0 stand in a column left of C, and their PMOS
  switches and inverters in a narrow column between them and C, with the
  switches' sources on C's plates (TopMetal1 and Metal5). The Metal5 plates
  of CT1 and CT0 are both wider than 10 um and lie side by side over more
  than 10 um, so they keep 0.6 um apart, the space that the kit's rule M5.f
  asks there. The kit's KLayout deck as installed (run_drc.py
  --table=metaln, deep and flat) passes this cell drawn with the plates
  0.4 um apart, so a test of the plan holds every Metal5 box of the cell to
  that rule (tests/test_layout_mvb.py). The cell is 66.655 um by 56.355 um
  (3,756 um2).
- ptat. From the bottom: the fixed R segments along x, a ptap strip, the 63
  RT units as upright stripes with the MB switch row above them, a second
  ptap strip, the small NMOS row, the mirror row (dummy, M11, M11, M10, M11,
  M11, dummy), the feed row (dummy, MF, dummy, MCB), one PMOS row with the
  replica MR, then the mirror MP1 to MP3 between dummies of the mirror's size,
  then the start-up and power-down PMOS devices, in an NWell, and an ntap
  strip. MS1, the start-up cap_cmim, sits over the buses on the left, fed from
  the xs bus on TopMetal1 and strapped to vss on Metal5. The cell is 99.66 um
  by 61.515 um (6,131 um2) with the feed MF at 0.75/15 um, 0.25 um taller
  than with the 0.5/10 um unit.

drc, lvs and pex pass for both cells (``signoff run signoff/fref2m.toml``
at 2c93785, and again at 6ce1502). The left dummy of the PMOS mirror first took the size of
the replica beside it (0.8/21.32 um), which made the PMOS row 102.5 um long
and the whole block 12,489 um2, over the area row's 12,000 um2. At the
mirror's size the block was 11,661 um2, and with the larger feed and the
refitted C it is 11,708 um2 (190.33 um by 61.515 um, signoff run at 6ce1502).

Simulation cost
---------------

The figures of this section's first two paragraphs are from runs of the first
block. One run of the held-code deck at tt (extracted mvb with the ptat schematic,
six transients of 11 us) took 17.3 s to 19.4 s of CPU on one core (three runs
with ``taskset -c 7 ngspice -b`` on the deck that signoff wrote), and one core
bench run (one transient of 11 us) 3.3 s. Core and bias therefore cost 0.26 s
to 0.30 s of CPU per simulated microsecond, about twice the first core's 0.13 s.
A whole ``signoff run signoff/fref2m.toml`` took 31 s of wall time on eight
cores before the trim.

With the trim bench (12 runs of 66 transients each) and the bias bench (14
runs), a whole ``signoff run`` took 1,249 s on eight cores, of which the spec
check took 1,232 s. That run still had the trim bench at each corner's own
point. The trim bench is the larger part, about 12 minutes of wall time for
its first eight runs side by side. One trim run at tt on the schematic with
one thread took 142 s to 151 s (two runs), about 2.2 s a code.

The whole ``signoff run signoff/fref2m.toml`` of this design at 2c93785 took
1,991 s of wall time on eight cores and 14,986 s of CPU in user time and 69 s
in system time of its children, as the CI log prints it. The first run of this
design (fe9f5f3, M9C at 4/1 um) took 2,052 s and 14,960 s of user CPU. Both
lie under the 17,250 CPU seconds of the clean-clone run at c4e9ad4, although
this change added the release bench (56 operating points in 28 runs) and a
third enable to each bias run.

Sizing modules
--------------

The modules of sentick/sizing/ import each other in layers, and every import
points down: facts (locked corners, the nine points, budgets) at the bottom,
then passives (rppd, the C and R matrices) and codes, then decks, mvb, ptat,
cmp and drift, then trim, vcmodel and mismatch, then figures and currents, and
block on top. tests/test_sizing_layers.py reads the imports with ast and fails on an
import that points up or on a circle. The layering moved code and changed no
behaviour. To show it, the tree before the move (6407be6) and the tree after
it, each with the same later fixes of the sizing (MCB length, one-finger
C switches, the next candidate where the trim cannot cover, and the
comparator pair grid), ran ``sentick size specs/fref2m.toml`` on the same kept
work folder of search and corner results, and wrote records that ``cmp``
found equal byte for byte (SHA-256 431465f1...). The trim, the figures, the
current lines and the comparator ran anew in both.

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
