The whole block (cmp, fref2m)
=============================

fref2m is the block as delivered. ptat biases the core and the comparator, the
core mvb oscillates between its drains d1 and d2, and the comparator cmp
squares the two drains into clk, which drives the 1 pF load of the
specification.

.. list-table:: Ports of fref2m
   :header-rows: 1

   * - port
     - direction
     - use
   * - vdd, vss
     - supply
     - 1.2 V, +/-10 %
   * - en
     - input
     - high to run; low discharges the start-up capacitor and turns the bias off
   * - trim0 to trim5
     - input
     - R code of the bias, high bits raise f
   * - ctrim0, ctrim1
     - input
     - C code of the core, high bits lower f
   * - clk
     - output
     - the clock, high while d1 is above d2

The inner nets are nbias, vcas and lbias from ptat and the drains d1 and d2.

Comparator and buffer
---------------------

The comparator squares the two drains of the core into clk. MN1 and MN2 are
the NMOS input pair on d1 and d2 with the tail MT1, and MP1 and MP2 are the
PMOS mirror, so o1 rises while d1 is above d2. MP3 is a PMOS common-source
stage on o1 with the sink MT2. Three inverters MB1 to MB3 follow, so clk is
high while d1 is above d2. MT1 and MT2 are copies of the unit M10 on nbias,
so both currents follow IREF.

The drains sit close to vdd. At the trimmed codes each drain swings from vdd
down by the drain swing, and d1 and d2 cross 0.04 V to 0.11 V below vdd. The
pair's common source is one NMOS VGS (0.3 V to 0.4 V in weak inversion, with
about 0.7 V of VSB) below the crossing, so o1 swings only between that node
and vdd, and MP3 is driven by about one NMOS VGS against a PMOS threshold.
Both the pair's headroom and MP3's on-current depend on the difference
between the two, which is why the fs corners are the hardest.

The tool sizes the cell (sentick/sizing/cmp.py) after the trim stage of
``sentick size``:

- One transient of core and bias at each corner's trimmed codes gives the
  drains' levels, their common mode and the slope of d1 - d2 at the crossing.
  It also gives the tail current, and IREF is that current over the five M10
  units of M9. This is done at the nine points of -40, 27 and 85 C by 1.08,
  1.2 and 1.32 V of every locked corner.
- The pair and the mirror come from the gm/ID tables on a grid. The least gate
  area is kept that steers at least 90 % of the tail at the least amplitude
  and keeps VDS above vdsat at the crossing at every corner. Past the tables'
  VSB of 0.4 V the pair's VGS is carried on by the body law.
- The tails are tried from one M10 unit each upward, and grow together. MP3
  (L = 0.5 um, because at 0.13 um it could not lift o2 at ss_cold) is swept
  around a start width from the tables. Every width runs the cell alone at
  all 63 points, and the width of the least worst mismatch is kept, which
  should stay within 80 % of its budget line. With one unit in each tail the
  best width left -12.4 ns to +14.0 ns. With two units in each tail and MP3 at
  5.59 um it leaves -18.6 ns to +3.9 ns (fs_cold, -40 C, 1.08 V), past the
  line, and the tool keeps this last option with the line unmet (listed miss
  cmp_delay_mismatch). A sink MT2 of one unit under an MT1 of two held the
  line on the schematic of an earlier design, but after extraction o2's wiring
  made its falling edge so slow that the duty fell to 44.6 % at ff_hot_low,
  and at -40 C a coupling of 1.5 fF from clk to o2 put double edges on clk
  (+130 % frequency error at 1.32 V, and one sample of 20 at tt, -40 C in the
  mismatch run). In that run's extracted netlist at ff_hot_low, -40 C,
  1.32 V, a second sink unit raised the duty from 43.6 % to 50.3 %, and
  removing the coupling alone to 45.1 %.
- The duty's mismatch line (below) is run on the kept option. Where it fails,
  the pair and mirror move up the same grid in order of gate area, MP3 is
  swept again, and the first that holds is kept. The least pair holds it.
- The edge line (below) runs the kept cell with the layout's coupling from
  out to o2. A tail option must hold it as well as the delay line to end the
  search early.
- MB3 is sized from the tables for an edge of 1 % of the period into 1 pF,
  and MB2 is a quarter of it. MB1 is 0.15/0.5 um. At 1 um, MB1's gates on o2
  left 33 ns between the extreme mismatches.

In the sizing bench the cell sits alone between two PWL sources that copy
each drain's levels, crossing and slope. nbias comes from a copy of M10 fed
with IREF, and clk drives 1 pF. Delays run from the crossing of inp and inn to
out at vdd/2, in the fourth period.

Mismatch line
~~~~~~~~~~~~~

The duty row leaves the comparator half of its window for the systematic delay
mismatch, and the kit's mismatch takes a share of the rest. The sizing
therefore runs a short Monte Carlo at the corner and temperatures of the
duty_mc row (tt and 1.2 V at -40 C and 85 C, seeds 1 to 20):

- the core and bias alone at tt's trimmed codes, whose duty is that of d1 - d2
  between its rising and falling zero crossings, and
- the cmp alone between copies of the nominal drains at the same point, whose
  duty is that of out.

Both draw the kit's MOS mismatch (``mos_tt_mismatch`` with ``.option seed``).
They are different devices, so their sigmas add as squares. The line takes
the core's mean duty, the cmp's own shift of the duty from 50 % and the
layout's mean shift, and asks mean less 3 sigma and mean plus 3 sigma to lie
within the row's 45 % to 55 %. The layout's shift is the extracted block's
duty less the schematic's, each trimmed by signoff's clock bench at tt and
1.2 V (49.59 % against 52.20 % at -40 C, 49.19 % against 50.41 % at 85 C, run
at 988ebaa). The two sides trim to different R codes (40 and 12), because the
extracted wiring slows f, and that is part of what the layout does. For the
schematic side the trial length was raised from 5.75 to 8 periods, because
with 5.75 its trials at C codes 1 and 2 measured no period and the search
ended at C 3, R 63. The clock and supply decks run such a trial again with a
longer window (section Benches of the block).

Where the line fails, the pair and mirror move up their grid in order of gate
area, MP3 is swept again, and each step must also hold the edge line and may
not make the worst delay mismatch worse. The least pair holds.

.. list-table:: Duty with mismatch at tt and 1.2 V (``sentick size specs/fref2m.toml``, schematic, 20 seeds)
   :header-rows: 1

   * - temperature
     - core mean, sigma (%)
     - cmp mean, sigma (%)
     - layout shift (%)
     - block mean, sigma (%)
     - less and plus 3 sigma (%)
   * - -40 C
     - 49.98, 0.34
     - 51.87, 0.69
     - -2.60
     - 49.25, 0.77
     - 46.92, 51.57
   * - 85 C
     - 49.99, 0.14
     - 50.07, 0.32
     - -1.21
     - 48.85, 0.35
     - 47.81, 49.89

The line's sigma is compared once with signoff's duty_mc samples of the
extracted, trimmed block at the same point. At -40 C the line gives 0.77 %
and signoff 0.95 % (clean-clone CI run at 69ec4f6, doc/runs/clock_mismatch.txt),
19 % less. At 85 C it gives 0.35 % against 0.48 %. Two sigmas of 20 samples each differ
by about 23 % (one standard deviation of their log ratio), so the comparison
within 30 % can fail for a sound line about one time in five. The cmp gives
most of the sigma. The pair's threshold offset alone, Vos = sqrt(2) A_VT /
sqrt(W L) = 11.0 mV with the kit's 3.9 mV um, gives 2 Vos / (slope T) =
0.49 % at -40 C and 0.24 % at 85 C with the drains' slopes of the record
(9.1 mV/ns and 19.0 mV/ns). The cmp alone gives 0.69 % and 0.32 %, so the
pair's threshold offset accounts for about 70 % of its sigma.

Clean edges
~~~~~~~~~~~

out is o2 inverted three times, so an edge of out that couples back into o2
while o2 still slews near MB1's threshold pushes o2 back across it and puts a
double edge on clk. The sizing runs the cmp alone as above, with a capacitor
from out to o2 inside the cell of twice the coupling between clk and o2 in
the extracted block, at the nine points of every corner, and holds the
shortest high or low time of out to at least 40 % of the period. A tail
option must hold this line as well as the delay line to end the tail search.

The margin was thin before the clk route was moved. With the 1.52 fF that the
block then had, the cmp alone gave 46.9 % at every point, at 1.8 fF 47.1 %,
and at 2.1 fF double edges at four points (0.06 % at ff_hot_low, -40 C,
1.32 V), so the block stood about 1.3 times below the coupling that breaks
it. clk now leaves cmp at the top, away from o2's bus (section Top level and
layout), and the extracted coupling is 0.42 fF, of which 0.39 fF lies inside
cmp. The line runs at 0.84 fF and gives 46.61 % at fs_cold, -40 C, 1.08 V, the
least of the 63 points.

.. list-table:: Sizes of cmp (``sentick size specs/fref2m.toml``, designs/fref2m.json)
   :header-rows: 1

   * - device
     - W/L (um)
   * - MN1, MN2
     - 0.5/0.5
   * - MP1, MP2
     - 8/0.5
   * - MT1
     - 1.0/10 (two M10 units)
   * - MT2
     - 1.0/10 (two units)
   * - MP3
     - 5.59/0.5
   * - MB1N, MB1P
     - 0.15/0.5, 0.61/0.5
   * - MB2N, MB2P
     - 0.18/0.13, 0.36/0.13
   * - MB3N, MB3P
     - 0.7/0.13, 1.43/0.13

.. list-table:: cmp alone at each corner's own point (``sentick size specs/fref2m.toml``, schematic, also doc/runs/cmp_size.txt)
   :header-rows: 1

   * - corner
     - rise, fall (ns)
     - mismatch (ns)
     - duty (%)
     - supply with the load (uA)
   * - tt
     - 35.4, 39.2
     - -3.8
     - 50.77
     - 3.26
   * - ss_cold
     - 29.2, 40.2
     - -11.0
     - 52.19
     - 3.00
   * - ff_hot
     - 28.4, 24.6
     - +3.8
     - 49.23
     - 4.05
   * - ff_hot_low
     - 25.1, 24.5
     - +0.6
     - 49.88
     - 3.48
   * - ss_cold_high
     - 40.7, 49.8
     - -9.1
     - 51.82
     - 3.37
   * - sf_hot
     - 26.3, 25.3
     - +1.0
     - 49.81
     - 3.51
   * - fs_cold
     - 38.8, 50.3
     - -11.5
     - 52.31
     - 3.45

.. list-table:: Budget lines of cmp (``sentick size specs/fref2m.toml``, schematic)
   :header-rows: 1

   * - line
     - figure
     - limit
   * - delay mismatch over the period, each corner's own point (fs_cold)
     - -2.31 %
     - +/-2.5 %
   * - delay mismatch over the period, nine points of every corner (fs_cold, -40 C, 1.08 V)
     - -3.73 % (unmet)
     - +/-2.5 %
   * - output edge 10 % to 90 % over the period (ss_cold)
     - 1.37 %
     - at most 2 %
   * - cmp and buffer less the load's C V f, tt
     - 0.86 uA
     - at most 1 uA
   * - the same, highest (ff_hot)
     - 1.41 uA
     - reported
   * - tails MT1 and MT2, tt
     - 0.579 uA
     - reported
   * - buffer crowbar and internal, tt and highest (ff_hot)
     - 0.28 uA, 0.51 uA
     - reported
   * - load C V f at 1.2 V and 2 MHz
     - 2.4 uA
     - reported
   * - MN1 VDS less vdsat at the crossing (fs_cold)
     - -0.027 V (unmet)
     - at least 0 V
   * - MT1 VDS less vdsat at the crossing (sf_hot)
     - 0.355 V
     - at least 0 V
   * - MT2 VDS less vdsat with o2 at vdd/2 (sf_hot)
     - 0.288 V
     - at least 0 V
   * - pair VDS less vdsat at the crossing, tables (ss_cold)
     - 0.015 V
     - at least 0 V
   * - share of the tail that the pair steers, tables (ss_cold_high)
     - 0.964
     - at least 0.9
   * - duty less 3 sigma of mismatch (tt, -40 C)
     - 46.92 %
     - at least 45 %
   * - duty plus 3 sigma of mismatch (tt, -40 C)
     - 51.57 %
     - at most 55 %
   * - duty sigma of mismatch, cmp alone and core alone (tt, -40 C)
     - 0.69 %, 0.34 %
     - reported
   * - shortest pulse of out with 0.84 fF from out to o2 (fs_cold, -40 C, 1.08 V)
     - 46.61 %
     - at least 40 %

The duty row gives half of its +/-5 % window to the comparator's systematic
delay mismatch. The rest is left to the core's mismatch and the comparator's
random offset. The load's supply current is C V f (2.4 uA at 1.2 V and 2 MHz).
The pair misses its saturation line at fs_cold (listed as
sentick:miss:cmp_pair_headroom). The tables hold tt models only and cannot see
the fs skew. The pair is in weak inversion there, with VDS of about 3 UT, and
the comparator still switches.

Top level and layout
--------------------

The cmp layout (sentick/layout/cmp_plan.py) places the kit's PCells in an
NMOS and a PMOS row packed to the widest unit, with ntap strips where the
latch-up rule needs them and a bus of its own over the rows for each port. It
is 11.5 um wide and 26.6 um high (306 um2) at the committed sizes.

The fref2m layout (sentick/layout/fref2m_plan.py) draws mvb, ptat and cmp from
their own plans in the same KLayout run and places them as subcells. ptat is
turned over so that its buses face the middle, a channel beside it takes the
ptat ports that have no bus (the trim lines), cmp follows, top-aligned with
mvb, then a gap for mvb's left-side ports, then mvb. Vertical Metal4 columns
are joined by horizontal Metal5 lines, which keep clear of ptat's own Metal5
(its start-up cap, checked by the plan). All twelve ports of fref2m are
labelled on Metal4 at the bottom edge, and the inner nets carry no label of the
top cell.

clk leaves cmp's out bus at its top on a Metal5 line and comes down to the
bottom edge in the gap, on the column place under vdd's short column, so no clk
metal of the top level runs beside o2's bus. Before, the clk column ran on down
through cmp 0.5 um from o2's bus, and an edge of clk coupled back into o2. In
the flat extraction of ``signoff run signoff/fref2m.toml --only drc,lvs,pex``
at b1fd13e (DRC and LVS clean), read by ``python -m sentick.layout.wiring``,
clk and o2 share 0.42 fF against 1.52 fF at f0a98c6, and 0.39 fF of that lies
inside cmp (its own extraction in the same run). o2 carries 7.39 fF (8.07 fF
before) and clk 6.16 fF (7.16 fF). d2 no longer has clk beside its column, so
d1 and d2 read 26.17 fF and 25.99 fF (d2 less d1 is -0.18 fF, against
+0.37 fF). The block keeps its size.

.. list-table:: Layouts (``sentick layout designs/fref2m.json``)
   :header-rows: 1

   * - cell
     - size (um)
     - area (um2)
   * - mvb
     - 66.7 x 56.4
     - 3,756
   * - ptat
     - 99.7 x 61.5
     - 6,131
   * - cmp
     - 11.5 x 26.6
     - 306
   * - fref2m
     - 190.3 x 61.5
     - 11,708

The comparator's inputs d1 and d2 are routed to carry the same wiring,
because a difference in their load skews the duty. d2 leaves mvb on the right,
so its Metal5 line crosses mvb's top to reach cmp. d1 leaves mvb on the left
into the gap, and the plan matches it to d2 as follows.

- d1's line from cmp to its column in the gap is followed by a run over mvb's
  top that ends open. Together they are as long as d2's line (83.1 um of
  Metal5 each).
- d2's line lies at 58.3 um and d1's run at 60.7 um, five tracks apart. On
  neighbouring tracks the two nets would couple by about 20 fF instead of
  7 fF.
- The own column of the net with less Metal4 (here d1's column in the gap)
  runs on below its port until both carry 28.0 um. Their Metal3 ways out of
  mvb differ by 0.14 um.
- d1's line from cmp to the gap lies one track above the vdd line over
  11.3 um. This adds about 1.4 fF to d1, which is what mvb and cmp draw more
  on d2 by themselves.

The block keeps its size, because ptat sets the height and both lines fit
between mvb's top (56.4 um) and the block's top (61.5 um).

.. list-table:: Capacitance on d1 and d2 in fF (the flat extraction of
   fref2m read by ``python -m sentick.layout.wiring``, from the whole signoff
   run of 6ce1502, whose layout 06eebb9 kept, from ``signoff run
   signoff/fref2m.toml --only drc,lvs,pex`` at d065ce4, and from the
   clean-clone CI run at 69ec4f6; the cells' rows summed on their ports in
   their own extractions)
   :header-rows: 1

   * - extraction
     - d1
     - d2
     - d2 less d1
     - between d1 and d2
   * - mvb alone
     - 13.67
     - 14.54
     - +0.87
     - 2.27
   * - cmp alone (inp, inn)
     - 0.60
     - 1.14
     - +0.54
     - 0.01
   * - fref2m at 06eebb9
     - 19.43
     - 26.05
     - +6.63
     - 4.70
   * - fref2m at d065ce4
     - 26.17
     - 26.54
     - +0.37
     - 7.35
   * - fref2m at 69ec4f6 (clean-clone CI run)
     - 26.17
     - 25.99
     - -0.18
     - 7.35

At d065ce4 d2 carries 0.37 fF more than d1. The cells alone give d2 1.41 fF
more (mvb 0.87 fF, cmp 0.54 fF), and the top-level wiring gives d1 about
1.0 fF more, most of it from the stretch beside vdd. At d065ce4 d2's largest
neighbour at the top level was clk (1.6 fF), whose column then ran beside d2's
down through cmp. Since clk leaves cmp at the top (b1fd13e) it is 0.65 fF.

Before the routes were matched, in the extracted fref2m of the first signoff
run of this design, d1 carried 18.9 fF of wiring and d2 28.8 fF. In that run's
netlist at ff_hot_low, -40 C and 1.32 V, 10 fF more on d1 moved the duty by
less than 0.1 %, so the drains' imbalance was not what set the duty there. The
same netlist has 1.5 fF between clk and o2 (0.4 fF inside cmp, the rest from
the clk column, which runs down through cmp beside o2's bus to the bottom
edge).

Benches of the block
--------------------

Three benches run the whole extracted block. Each instantiates fref2m with en
and every high trim line at the supply, and loads clk with cload.

- **Clock bench** (benches/clock.sp). The deck trims the part in its control
  block as a production part is trimmed, at 27 C and 1.2 V with the corner's
  process and passives. The supply source is ``{trimming == 1 ? 1.2 : vdd}``,
  and ``option temp=27`` follows every ``reset`` of the search, because reset
  restores the point's temperature. The C code comes first, as the code whose
  f at R code 32 lies nearest the target in ratio. A successive approximation
  over the six R bits follows, and of the two codes around the target the
  nearer is kept. Every trial measures three periods of d1 - d2 after one
  settling period and is sized from the trial before (the first from 0.4 f0),
  with 15 % spare, so nine or ten trials take about 30 us of simulated time.
  The trial measures are listed in the bench's may_fail. A trial whose
  measures fail (a C step that lengthens the period by more than 15 %, with
  its first edge late) runs again with its window twice as long and the same
  time step, at most two runs in all. A trial that measures no period in
  either is never the nearest C code and reads as slow for an R bit, and
  the search goes on. One transient then runs
  at the row's temperature and supply, and five periods of clk at vdd/2 after
  two settling periods give error_pct, duty_pct (the mean high time over the
  mean period) and idd_ua (the supply current averaged over the same whole
  periods, the load included). The same window gives pulse_min_pct, the
  shortest of the five high and five low times of clk as a share of the
  period. That period is taken from five rising zero crossings of d1 - d2,
  because a double edge on clk adds a rise of its own and shortens a period
  counted on clk.
- **Startup bench** (benches/startup.sp). The supply ramps from 0 V over
  {ramp}, and en and the high trim lines follow it. The lowest (all zero) and
  the highest (all one) trim codes are timed, because a trim register may
  still hold either at power-on, and the worse is printed. For each code a
  first transient starts near the oscillating state at the full supply and
  gives the settled period from five periods. The ramp run then lasts to 60 us
  past 90 % of the supply, and the start-up time runs from that point to the
  first of five periods of clk that all lie within 1 % of the settled period,
  clamped at zero. The edge search then goes on to the end of the window, and
  pulse_min_pct is the shortest high or low time of clk from the first of
  those five periods to the last rise, as a share of the settled period, the
  lower of the two codes. A code that never settles in the window prints
  1000 us and a pulse_min_pct of 0, so both rows fail on it. The deck uses
  Gear's integration, because with the trapezoidal rule the fast ramp at
  ss_cold stopped with a time step too small on nbias.

  In the clean-clone CI run of 6ea523f one ramp run at sf_hot (1 us ramp,
  highest code) stopped at 48.46 us with a time step too small on a node
  between two rppd segments of the R chain, and signoff voided it. The same
  run, made again on that commit's extraction with ``signoff sim``, stops at
  the same time on the same node. Run alone from the ramp with the same step
  and the node and its four neighbours in the chain saved, the circuit passes
  that time without trouble. The node stays between 0.322 V and 0.325 V, as it
  does from 20 us on, while a clk edge passes. The node has about 0.3 fF
  between two 2.5 kOhm segments, so the stop is numerical and not a real
  event. The runs of the later designs (6ce1502, 988ebaa) end without error at
  every corner, so the deck was not changed.
- **Supply bench** (benches/supply.sp). The same trim, then f at 1.08, 1.2
  and 1.32 V at the corner's temperature. The figure sens_pct is the whole
  change of f over the three supplies as a share of f at 1.2 V.

The tests in tests/test_block_benches.py run the three decks on stand-in
blocks made of behavioural sources, whose f follows the trim lines through a
known law. The deck's search must find the codes of the Python search
(sentick/sizing/codes.py) for five scales of the law, keep the nearer code in
both orders, and saturate at both ends. The start-up search is held to a hand
calculation of the stand-in's edges for both orders of the two codes, for a
start that settles before 90 % of a slow ramp and for one that never settles.
The shortest pulse is held to hand values for a clean clock, for duties just
inside and just past 40 % and for a double edge in either phase, and after
start-up for a settled clock and for a double edge that appears only once the
clock has settled. A clock bench whose clk has no edges must fail.

Results after extraction
------------------------

The figures below come from the signoff run of the clean-clone ``.ci/run`` at
commit 69ec4f6, on the extracted cells (doc/runs/signoff_block.md holds its
table, doc/runs/clock_corners.txt the clock bench per corner and
doc/runs/clock_mismatch.txt the mismatch samples, all written by
doc/runs/collect.py from that run's logs). Every row that is built holds. The
run ended SIGNOFF OPEN with only the pnoise row open.

The layout now keeps the switched caps' Metal5 plates 0.6 um apart (mvb is
0.2 um taller, the block keeps its size), and the clock and supply decks run
a trim trial that measures no period again with a longer window. The
clean-clone CI run at c5f41fa, which has both, gives the worst, least and
greatest figure of every built row within 0.1 in the row's own unit of the
table of rows below, except the three mismatch rows: the extracted netlist
orders its devices differently, so the same seeds draw other mismatch. The
per-corner and per-sample tables below were not compared. There freq_error_mc reads -4.92 % to +5.04 %, idd_mc 6.75 uA
(85 C: mean 5.88 uA, sigma 0.29 uA) and duty_mc 47.54 % to 52.59 %. Five of
the twenty samples at each temperature measured no period in one C trial on
its first run and measured it on the second. That run ended SIGNOFF OPEN with
only the pnoise row open, and the wiring reader gave the drains' figures
below.

.. list-table:: Clock bench per corner over its nine points (clean-clone CI run at 69ec4f6)
   :header-rows: 1

   * - corner
     - codes found (C, R)
     - error_pct
     - idd_ua
     - duty_pct
   * - tt
     - 1, 40
     - -0.64 to +2.02
     - 4.09 to 6.34
     - 48.84 to 50.54
   * - ss_cold
     - 1, 41
     - -3.09 to +4.83
     - 3.98 to 5.86
     - 49.24 to 51.38
   * - ff_hot
     - 1, 36
     - -6.45 to +8.81
     - 4.20 to 6.87
     - 48.37 to 49.70
   * - ff_hot_low
     - 0, 63
     - -6.79 to +8.93
     - 4.26 to 7.14
     - 48.42 to 49.83
   * - ss_cold_high
     - 3, 38
     - -10.26 to +5.13
     - 4.63 to 6.84
     - 49.57 to 51.08
   * - sf_hot
     - 2, 13
     - -0.22 to +1.58
     - 3.88 to 5.94
     - 48.10 to 49.56
   * - fs_cold
     - 0, 54
     - -2.94 to +4.12
     - 4.09 to 6.44
     - 49.33 to 51.45

.. list-table:: Rows of the specification and the own edge rows (clean-clone CI run at 69ec4f6)
   :header-rows: 1

   * - row
     - worst figure
     - limit
     - status
   * - freq_error
     - -10.26 % (ss_cold_high, 85 C, 1.08 V); +8.93 % at ff_hot_low
     - +/-15 %
     - met
   * - idd
     - 7.14 uA (ff_hot_low, 85 C, 1.32 V)
     - at most 8 uA
     - met
   * - duty
     - 48.10 % (sf_hot, -40 C, 1.32 V); 51.45 % at fs_cold
     - 45 % to 55 %
     - met
   * - startup
     - 14.1 us (fs_cold, 1 us ramp)
     - at most 50 us
     - met
   * - area
     - 11,708 um2
     - at most 12,000 um2
     - met
   * - freq_error_mc
     - +4.93 % (tt, 85 C, mean plus 3 sigma); -4.63 % at -40 C
     - +/-15 %
     - met
   * - idd_mc
     - 7.66 uA (tt, 85 C, mean plus 3 sigma)
     - at most 8 uA
     - met
   * - duty_mc
     - 46.92 % (tt, -40 C, mean less 3 sigma); 52.62 % plus 3 sigma
     - 45 % to 55 %
     - met
   * - supply_sensitivity (stretch)
     - 1.79 % (ff_hot_low)
     - at most 2.5 %
     - met
   * - design_clk_pulse
     - 48.01 % (sf_hot, -40 C, 1.32 V)
     - at least 40 %
     - met
   * - design_start_pulse
     - 46.71 % (ss_cold, 100 us ramp)
     - at least 40 %
     - met

Notes:

- duty holds within 48.10 % and 51.45 % at all 63 points, and the shortest
  high or low time of clk is at least 48.01 % of the period, so no point shows
  a double edge at the bench's time step. After start-up the shortest pulse
  from the first settled period to the end of the window is at least 46.71 %.
  Runs of the block at 988ebaa with the point's step held to 0.2 ns gave the
  same picture at the three worst points (listed miss
  sentick:miss:pulse_time_step).
- duty_mc: at tt and -40 C the 20 trimmed samples have a mean duty of 49.77 %
  and a sigma of 0.95 %, at 85 C 49.19 % and 0.48 %. The sizing's mismatch
  line gives 49.25 % and 0.77 % at -40 C (section Mismatch line). With the clk
  route of this run, the extracted duty at tt, 1.2 V is 49.79 % at -40 C and
  49.21 % at 85 C, so the layout's shift is -2.41 % and -1.20 % against the
  -2.60 % and -1.21 % that the line takes from the run at 988ebaa.
- The drains' wiring in this run's extraction, read by ``python -m
  sentick.layout.wiring`` as .ci/run does: d1 26.17 fF, d2 25.99 fF (d2 less
  d1 -0.18 fF), 7.35 fF between them, and 0.42 fF between clk and o2.
- After extraction the ff_hot_low part trims to C 0, R 63, the highest code,
  and reads -0.98 % at 27 C and 1.2 V in this run (-0.99 % at 988ebaa). The matched routes added about 6.7 fF to d1, and f fell by
  about 1 % at a given code (tt trims to R 40 where it took R 35 before). The
  freq_error row holds at every point. The sizing's trim lines see the
  schematic only.
- freq_error reaches -10.26 % at ss_cold_high, 85 C and 1.08 V (-7.46 % before
  the routes were matched), and +8.93 % at ff_hot_low.
- The stretch row supply_sensitivity is met, 1.79 % at ff_hot_low (3.07 % at
  sf_hot before the routes were matched).
- Every startup run ends without an ngspice error, sf_hot included (10.9 us at
  the 1 us ramp).
- The startup fault (the enable of the start-up switch MU inverted) stops the
  start at ss_cold on the schematic, which tests/test_startup_fault.py holds.
- The half-width tail fault is credited by the sign-off (faults PASS).

Simulation cost
---------------

The signoff run of the clean-clone ``.ci/run`` at 69ec4f6 took 1,869 s of wall
time and 14,528 s of user and 68 s of system CPU on eight cores, as the CI log
prints it. The run at ce57e27, with the switched caps' plates 0.6 um
apart and a second run of a trim trial that measures no period, took 2,497 s
of wall time and 18,352 s of user CPU: the spec check 1,907 s and the fault
check 590 s (signoff's own printout). The block with the half-width tail
fault starts late against its short period, so most of its trials measure
only on their second run. The run at 90e4995, with the plates moved and no
second runs, took 2,198 s and 16,293 s of user CPU, with the fault check at
307 s; what it added over 69ec4f6 was not traced. The whole ``signoff run`` of the earlier feed at 2c93785 took 1,991 s of wall time and 14,986 s of user and 69 s of system CPU on eight
cores (the CI log prints the same line). At 6ce1502 the spec check alone took
1,557 s of wall time and the fault check 256 s (signoff's own printout). The first run of this design, at
fe9f5f3, took 2,052 s and 14,960 s of user CPU. The clean-clone run at c4e9ad4
spent 17,250 s, so this change, which added the release bench and a third
enable in the bias bench, did not grow the sign-off's CPU time. The figures
below the table are from the first block.

Measured for one run of each block bench, at tt on the extracted cells of
226c987, one ngspice thread, with the committed decks, on an otherwise idle
core:

.. list-table:: CPU time of one run
   :header-rows: 1

   * - bench
     - point
     - CPU time
   * - clock
     - 27 C, 1.2 V (nine trials and the point)
     - 44.9 s
   * - supply
     - the trim and three supplies
     - 66.4 s
   * - startup
     - 1 us ramp, both codes
     - 147.6 s

The whole ``signoff run`` at 226c987 took 3,881 s. It ran eight runs at a
time on six cores (cores 2 to 7), because a second run, pinned to cores 0 and
1 with ``taskset -c 0,1`` and ``-j 2``, measured the two-core case at the same
time. That two-core run was stopped after 54 minutes, when it had finished 63
of the 103 clock runs and five of the 14 startup runs, so its whole time was
not measured. The run times of the six-core run add up to 30,400 s (clock
10,800 s, trim 7,300 s, startup 4,800 s, fault runs 3,300 s, bias 1,900 s,
held 1,100 s, supply 1,000 s, core 200 s), taken with eight runs sharing six
cores. The 100-step trials cut a clock run by about a third afterwards. On two
cores the whole run would therefore take well over two hours, which is an
estimate and not a measurement. The CI log prints the time of the sign-off
run on eight cores.
