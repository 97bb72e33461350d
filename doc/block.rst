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
  It also gives the tail current, and IREF is that current over the four M10
  units of M9. This is done at the nine points of -40, 27 and 85 C by 1.08,
  1.2 and 1.32 V of every locked corner.
- The pair and the mirror come from the gm/ID tables on a grid. The least gate
  area is kept that steers at least 90 % of the tail at the least amplitude
  and keeps VDS above vdsat at the crossing at every corner. Past the tables'
  VSB of 0.4 V the pair's VGS is carried on by the body law.
- The tails are tried from one M10 unit each upward. MP3 (L = 0.5 um, because
  at 0.13 um it could not lift o2 at ss_cold) is swept around a start width
  from the tables. Every width runs the cell alone at all 63 points, and the
  width of the least worst mismatch is kept, which must stay within 80 % of
  its budget line. With one unit in each tail the best width left -32.5 ns to
  +7.6 ns. With two units in MT1 and MP3 at 2.53 um it leaves -8.3 ns to
  +8.0 ns.
- MB3 is sized from the tables for an edge of 1 % of the period into 1 pF,
  and MB2 is a quarter of it. MB1 is 0.15/0.5 um. At 1 um, MB1's gates on o2
  left 33 ns between the extreme mismatches.

In the sizing bench the cell sits alone between two PWL sources that copy
each drain's levels, crossing and slope. nbias comes from a copy of M10 fed
with IREF, and clk drives 1 pF. Delays run from the crossing of inp and inn to
out at vdd/2, in the fourth period.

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
     - 0.5/10 (one unit)
   * - MP3
     - 2.53/0.5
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
     - 27.6, 25.7
     - +1.9
     - 49.62
     - 3.39
   * - ss_cold
     - 38.9, 39.7
     - -0.7
     - 50.15
     - 2.74
   * - ff_hot
     - 16.4, 14.2
     - +2.1
     - 49.57
     - 4.66
   * - ff_hot_low
     - 26.4, 25.3
     - +1.2
     - 49.77
     - 3.20
   * - ss_cold_high
     - 30.8, 27.0
     - +3.8
     - 49.23
     - 3.55
   * - sf_hot
     - 21.1, 19.8
     - +1.3
     - 49.75
     - 3.53
   * - fs_cold
     - 41.4, 41.0
     - +0.4
     - 49.92
     - 3.43

.. list-table:: Budget lines of cmp (``sentick size specs/fref2m.toml``, schematic)
   :header-rows: 1

   * - line
     - figure
     - limit
   * - delay mismatch over the period, nine points of every corner (fs_cold, -40 C, 1.08 V)
     - -1.65 %
     - +/-2.5 %
   * - output edge 10 % to 90 % over the period (ss_cold)
     - 1.37 %
     - at most 2 %
   * - cmp and buffer less the load's C V f, tt
     - 0.99 uA
     - at most 1 uA
   * - the same, highest (ff_hot)
     - 2.02 uA
     - reported
   * - tails MT1 and MT2, tt
     - 0.645 uA
     - reported
   * - buffer crowbar and internal, tt and highest (ff_hot)
     - 0.35 uA, 0.69 uA
     - reported
   * - load C V f at 1.2 V and 2 MHz
     - 2.4 uA
     - reported
   * - MN1 VDS less vdsat at the crossing (fs_cold)
     - -0.032 V (unmet)
     - at least 0 V
   * - MT1 VDS less vdsat at the crossing (sf_hot)
     - 0.364 V
     - at least 0 V
   * - MT2 VDS less vdsat with o2 at vdd/2 (sf_hot)
     - 0.279 V
     - at least 0 V
   * - pair VDS less vdsat at the crossing, tables (ss_cold)
     - 0.005 V
     - at least 0 V
   * - share of the tail that the pair steers, tables (fs_cold)
     - 0.947
     - at least 0.9

The duty row gives half of its +/-5 % window to the comparator's systematic
delay mismatch. The rest is left to the core's mismatch and the comparator's
random offset. The load's supply current is C V f (2.4 uA at 1.2 V and 2 MHz).
The tails' current from the tables is 0.738 uA at tt against 0.645 uA
simulated, and a test holds the two within 25 %. The pair misses its
saturation line at fs_cold and ff_hot_low (listed as
sentick:miss:cmp_pair_headroom). The tables hold tt models only and cannot see
the fs skew. The pair is in weak inversion there, with VDS of about 3 UT, and
the comparator still switches.

Top level and layout
--------------------

The cmp layout (sentick/layout/cmp_plan.py) places the kit's PCells in an
NMOS and a PMOS row packed to the widest unit, with ntap strips where the
latch-up rule needs them and a bus of its own over the rows for each port. It
is 11.5 um wide and 26.1 um high (300 um2) at the committed sizes.

The fref2m layout (sentick/layout/fref2m_plan.py) draws mvb, ptat and cmp from
their own plans in the same KLayout run and places them as subcells. ptat is
turned over so that its buses face the middle, a channel beside it takes the
ptat ports that have no bus (the trim lines), cmp follows, top-aligned with
mvb, then a gap for mvb's left-side ports, then mvb. Vertical Metal4 columns
are joined by horizontal Metal5 lines (ptat and cmp have no Metal5, which the
plan checks). d2 leaves mvb on the right and runs over mvb's top to cmp. All
twelve ports of fref2m are labelled on Metal4 at the bottom edge, and the inner
nets carry no label of the top cell.

.. list-table:: Layouts (``sentick layout designs/fref2m.json``)
   :header-rows: 1

   * - cell
     - size (um)
     - area (um2)
   * - mvb
     - 61.4 x 58.6
     - 3,597
   * - ptat
     - 88.4 x 59.6
     - 5,271
   * - cmp
     - 11.5 x 26.1
     - 300
   * - fref2m
     - 173.8 x 59.6
     - 10,363

The top-level wiring loads the drains unevenly. On the case record used for
the layout tests it added about 5.6 fF to d1 and 10.6 fF to d2, over mvb's own
18.5 fF and 17.7 fF, mostly from the d2 route over mvb's top. The clock bench
after extraction includes it in the duty figure.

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
  The trial measures are listed in the bench's may_fail, so a trial that does
  not oscillate reads as slow and the search goes on. One transient then runs
  at the row's temperature and supply, and five periods of clk at vdd/2 after
  two settling periods give error_pct, duty_pct (the mean high time over the
  mean period) and idd_ua (the supply current averaged over the same whole
  periods, the load included).
- **Startup bench** (benches/startup.sp). The supply ramps from 0 V over
  {ramp}, and en and the high trim lines follow it. The lowest (all zero) and
  the highest (all one) trim codes are timed, because a trim register may
  still hold either at power-on, and the worse is printed. For each code a
  first transient starts near the oscillating state at the full supply and
  gives the settled period from five periods. The ramp run then lasts to 60 us
  past 90 % of the supply, and the start-up time runs from that point to the
  first of five periods of clk that all lie within 1 % of the settled period,
  clamped at zero. A code that never settles in the window prints 1000 us, so
  the row fails on it. The deck uses Gear's integration, because with the
  trapezoidal rule the fast ramp at ss_cold stopped with a time step too small
  on nbias.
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

Results after extraction
------------------------

The figures below come from ``signoff run signoff/fref2m.toml`` at commit
226c987, on the extracted cells (doc/runs/signoff_block.md holds its table and
doc/runs/clock_corners.txt the clock bench per corner). That run trimmed with
250 steps a period in every trial. The committed benches use 100 steps a
period in the trials and keep 250 at the point, which at tt on the schematic
found the same codes (C 1, R 29) and an error of -0.088 % against -0.109 %.

.. list-table:: Clock bench per corner over its nine points (signoff run at 226c987)
   :header-rows: 1

   * - corner
     - codes found (C, R)
     - error_pct
     - idd_ua
     - duty_pct
   * - tt
     - 1, 49
     - -6.56 to +6.17
     - 4.92 to 8.11
     - 46.04 to 48.41
   * - ss_cold
     - 0, 48
     - -6.25 to +5.85
     - 4.39 to 7.36
     - 45.43 to 48.25
   * - ff_hot
     - 2, 44
     - -7.67 to +16.02
     - 5.15 to 10.42
     - 46.33 to 48.29
   * - ff_hot_low
     - 0, 43
     - -9.56 to +24.78
     - 4.42 to 9.92
     - 45.12 to 47.66
   * - ss_cold_high
     - 1, 15
     - -6.45 to +5.75
     - 4.21 to 7.04
     - 45.09 to 48.07
   * - sf_hot
     - 2, 45
     - -6.44 to +5.90
     - 5.29 to 8.81
     - 46.02 to 48.37
   * - fs_cold
     - 0, 47
     - -7.03 to +7.83
     - 4.47 to 7.49
     - 46.42 to 48.64

.. list-table:: Rows of the specification (signoff run at 226c987)
   :header-rows: 1

   * - row
     - worst figure
     - limit
     - status
   * - freq_error
     - +24.78 % (ff_hot_low, 85 C, 1.32 V)
     - +/-15 %
     - missed at ff_hot and ff_hot_low at 85 C, 1.32 V
   * - idd
     - 10.42 uA (ff_hot, 85 C, 1.32 V)
     - at most 8 uA
     - missed at 8 of 63 points, all at 85 C
   * - duty
     - 45.09 % (ss_cold_high, -40 C, 1.32 V)
     - 45 % to 55 %
     - met
   * - startup
     - 12.9 us (ss_cold, 1 us ramp) where measured
     - at most 50 us
     - missed at fs_cold, one run void at sf_hot
   * - area
     - 10,363 um2
     - at most 12,000 um2
     - met
   * - freq_error_mc
     - -10.66 % (tt, -40 C, mean less 3 sigma)
     - +/-15 %
     - met
   * - idd_mc
     - 8.59 uA (tt, 85 C, mean plus 3 sigma)
     - at most 8 uA
     - missed
   * - duty_mc
     - 40.98 % (tt, -40 C, mean less 3 sigma)
     - 45 % to 55 %
     - missed
   * - supply_sensitivity (stretch)
     - 11.89 % (ff_hot_low)
     - at most 2.5 %
     - missed, gates nothing

Notes on the misses:

- The frequency error follows the held-code drift at the ff corners, which
  the design notes of the core record as corner_temperature_drift and
  corner_supply_drift. The other five corners stay within -7.1 % and +7.8 %.
- The supply current is over 8 uA only at 85 C, where core and bias draw up
  to 5.1 uA (trimmed_core_supply) and the clock runs fast. The comparator and
  buffer draw 0.99 uA less the load at tt and 2.0 uA at ff_hot on the
  schematic.
- The duty cycle is 49.6 % to 50.2 % for the comparator alone on the
  schematic, about 50.0 % for the whole block on the schematic at tt, and 46 %
  to 48.6 % after extraction. The top-level wiring loads d2 more than d1,
  which is the likely cause and was not checked further. With mismatch the
  sigma is 1.76 % at -40 C, so the mismatch row misses.
- At fs_cold the lowest trim code puts 4 ns double edges on clk every few
  periods after extraction (seen in the startup bench's edge list at the 1 us
  ramp). The start-up search then never finds five periods within 1 %, and
  the bench prints 1000 us. On the schematic the same code starts in 12.1 us.
  nbias is 0.308 V in both the settled and the ramp run, and their counted
  periods (516 ns and 387 ns) are four and three fifths of 645 ns, which is
  what one or two double edges among six counted edges give. So the bias is
  not in a second state, and the double edges are the cause.
- At sf_hot on the 1 us ramp, the ramp run of the lowest code stopped at
  48.5 us with a time step too small on a node of the rppd chain, after the
  code had started at 10.5 us.
- The startup fault (MS2 at a quarter of its W/L) starts in 30.4 us at
  ss_cold on the schematic against 10.5 us healthy, inside the 50 us row, so
  it cannot fail that row. It is our own strict expected failure
  (tests/test_startup_fault.py) and not a signoff fault, and it is listed as
  sentick:miss:startup_fault.
- The half-width tail fault stops the trimmed block at most points (46 of 63
  runs give no clk edge), and reads +12 % to +62 % at ff_hot. signoff cannot
  credit this as a catch while freq_error fails without the fault.

The codes that the deck finds after extraction lie 20 to 29 R steps above the
codes of the tool's own search on the schematic (tt C 1 R 28, ss_cold C 0 R 24,
ff_hot C 2 R 23), because extraction slows the block. The C code agrees at
every corner but ss_cold_high, where the deck keeps C 1 R 15 and the tool C 2
R 30.

Simulation cost
---------------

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
