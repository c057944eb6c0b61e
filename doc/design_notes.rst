Design notes
============

Each failure met while the first cut was brought up at tt, and then while
the corners were closed and the core was drawn, with its cause and the fix.
Figures are from the schematic, in runs of the benches under ``benches/``
at tt unless a note says otherwise.

Start-up relaxation oscillation
-------------------------------

The first transient from the supply ramp never settled. GP swung between
0.07 V and 0.85 V at about 6.7 MHz and VREF sat near 1.1 V.

- Cause: the sense unit was a quarter unit, so only I_P/4 (0.125 uA) reached
  the comparator, while a single 0.3/30 um pull-up sourced about 0.35 uA.
  The comparator never released, and the 2/0.5 um injector fought the
  loop on every cycle.
- Fix: a full-size sense unit with a full-size sink copy, so the
  comparator sees I_P (0.5 uA) against a pull-up of three stacked 0.3/30 um
  devices (0.12 uA at tt, 0.09 uA at ss and -20 °C, 0.15 uA at ff and
  85 °C). The injector became 0.5/4 um, which removed the chatter that the
  stronger device left during the ramp.

Operating point that was no solution
------------------------------------

The first psrr run reported VREF = 0.5775 V at its operating point, with
GP, A, B and V_X at their started values. A transient from the ramp gave
0.747 V with the same GP.

- Cause: ngspice's gmin and source stepping failed and the operating point
  it returned had not converged in the output string.
- The started-circuit check in the post script caught it (VREF outside its
  window). Tighter tolerances (abstol 1e-14, vntol 1e-7) gave the right
  point, but the stb run then spent more than 15 minutes in gmin stepping
  once Q1 and Q2 grew to 108 instances.
- Fix: psrr and stb took their operating point from a 100 us transient with
  a 10 us supply ramp (ngspice ``optran``), and the post script checked
  that a 20 us transient started from that point kept VREF within 0.1 %.
  This was replaced later by a hinted Newton point (see the note on AC runs
  from a transient operating point).

DC temperature sweep in the 0.45 V range
----------------------------------------

A ``dc temp`` sweep with RSEL high gave 0.4219 V at -20 °C and about
0.442 V elsewhere, against 0.451 V from a transient at 27 °C. Every point
was inside the 0.45 V window, so the window check alone passed it.

- Cause: the operating point with RSEL high failed outright in ngspice
  (timestep too small in the transient fallback), and the sweep continued
  from a point that was no solution.
- Fix: the tc bench is a start-up from the supply ramp at each of eight
  temperatures, with one copy of the circuit per range.

VREF spread on the first cut
----------------------------

The first 30-sample run gave a sigma over mean of 2.2 % against 1.5 %. We
split the mismatch by block, with the kit's ``mm_ok`` switch off in every
other block, 16 seeds each:

.. list-table::
   :header-rows: 1

   * - Source
     - First cut
     - After the fix
   * - npn13G2 area, 6 and 48 instances, then 12 and 96
     - 1.13 %
     - 0.75 %
   * - OTA, pair 8/8 um, then 16/16 um
     - 1.23 %
     - 0.79 %
   * - A and B sinks, 4/16 um, then 2/64 um
     - 0.92 %
     - 0.34 %
   * - Mirror units
     - 0.44 %
     - 0.45 %
   * - ctat
     - 0.15 %
     - 0.15 %

The 30-sample spread row then read 1.499 %, with no margin. A smaller
OTA load (2/16 um) only took the OTA share to 0.68 % and cost 30° of phase
margin, so we raised the bipolars to 16 and 128 instances instead. The row
then read 1.23 %.

A larger OTA load cost the phase margin
---------------------------------------

With the OTA load and its second-stage copies at 8/16 um, the amplifier
loop's phase margin fell from 68° to 34°.

- Cause: the load runs at about 0.1 uA, so its mirror pole moved from a
  few MHz to a few hundred kHz, near the 140 kHz crossover.
- Fix: the load stays at 4/8 um. Only the input pair grew, to 16/16 um. The
  margin is 65.5° at tt.

Sink feed that did not copy I_C
-------------------------------

Changing the sinks from 4/16 um to 2/32 um moved VREF from 0.750 V to
0.727 V and the TC from 22 to 124 ppm/°C, with I_P and V_X unchanged.

- Cause: the sink feed was a plain 4/8 um device under a 16/8 um upper
  device, while the GC diode was a single 4/8 um device. The lower device of
  the pair ran at about 55 mV of V_SD, so the feed gave only 0.8 to 0.87 of
  I_C, by an amount that followed V(ISNK) and temperature. A 32/2 um upper
  device made it worse (451 ppm/°C).
- Fix: the GC diode is now the same self-cascoded pair as the feed, so both
  lower devices sit at the same V_SD and the copy is exact. R2 was then
  re-balanced from 36 to 42 units for the TC.

Centring both ranges
--------------------

Whole 10 kOhm units could not place VREF and the 0.45 V tap inside their
typical windows at once. The last unit of each segment has its own length
(28.7 um above the tap, 48.9 um at the bottom), which gives 0.7497 V and
0.4491 V at tt in the last sign-off run.

Start-up relaxation after a restart
-----------------------------------

After the sinks and the bipolar array grew, the restart bench at tt (GP
held at VSS, then released) and the skewed-sink bench at slow_cold ended in
a relaxation cycle instead of the started point. With the 0.5/4 um injector
the circuit could also stop with A and B near VSS, the OTA input pair
unbiased and its second stage holding GP against the injector.

- Cause: the comparator released the injector at once, the OTA, saturated
  by the injected current, yanked GP up past the started point, and the
  current fell below the release point again. With a sink at A 5.5 % above
  the one at B there is a second equilibrium at about 6 % of I_P, and the
  overshoot fell into it.
- Fix: the injector is 2/0.5 um again, strong enough to beat the OTA's
  second stage. The comparator's pull-down runs through a sink copy and
  KICK carries 4 pF, so the injector fades over a few microseconds and
  stays on until the CTAT side carries current. Restart, dip and skewed
  start-up now settle within 60 us at every corner.

Injector left half on at ff and -20 °C
--------------------------------------

With the limiter in the comparator's pull-down sized as one sink
(2/64 um), KICK settled at 0.31 V at ff, 1.32 V and -20 °C. The injector
was half on, VREF crept for more than 100 us and the TC at fast_hot read
255 ppm/°C.

- Cause: the limiter ran in deep triode at 45 mV, so it passed only about
  as much current as the stacked pull-up.
- Fix: the limiter is 8/64 um. KICK now settles at 38 mV. The tc bench runs
  300 us per temperature, and its post script fails a point whose VREF is
  still moving by more than 0.01 % at the end.

PSRR at slow_cold
-----------------

The psrr row reads 30.8 dB at slow_cold and 39.0 dB at tt in the last sign-off run. An AC run with
ammeters in the units showed at tt, per volt of supply, 5.8 nA in each core
unit (3.2 nA of it from the sink feed) and 15 nA in each output unit. The
output units sit at 0.45 V of V_SD at tt and 0.30 V at slow_cold, against
0.62 V and 0.42 V for the core units, so their output conductance is
higher and the GP correction does not cancel it.

- Attempt 1: GP units at 4/16 um gave 37.3 and 23.4 dB (tt, slow_cold),
  because the longer units lose saturation at slow_cold. Units at 8/8 um
  gave 40.0 and 33.9 dB but only 42° of phase margin.
- Attempt 2: level-shift resistors of 150 kOhm under Q1 and in series with
  R1 raise A and B towards VREF. This gave 40.5 and 33.0 dB with 47.5° of
  phase margin at slow_cold; 300 kOhm gave 43.7 and 26.1 dB.
- Attempt 3, the plan's servoed cascode, met the row: see the next note.

AC runs from a transient operating point
----------------------------------------

The psrr and stb benches took their operating point from ngspice's
transient method (``optran``). The node voltages agreed with a Newton
operating point to 0.1 uV, and every device's operating-point values
agreed, yet the loop gain did not. At tt the amplifier loop read 62.1°
and a DC loop gain of 2090 after ``optran``, and 54.1° and 2620 after a
Newton point, and the ``optran`` figure moved with the integration method
(63.2° trapezoidal, 58.7° with 2 us backward-Euler steps).

- Check: a 0.2 mV step of offset in series with the OTA's INP input, in a
  transient from the ramp, against the closed-loop AC response of the
  same circuit turned into a step response. The Newton point's AC predicts
  a peak of -1.126 at 1.90 us, and the transient gives -1.137 at 1.93 us.
  The ``optran`` point's AC predicts -1.037 at 2.28 us. The Newton figure
  is the true one, and the amplifier loop had 54°, not 62°.
- Cause: inside ngspice's AC analysis after an ``optran`` point. A small RC
  and MOS test circuit shows no difference between the two, so the fault
  was not isolated further.
- Fix: psrr and stb are command benches (``velin/acrun.py``). A start-up
  from the supply ramp, with 1 nF from GP to VDD so that even an unstable
  amplifier loop comes to rest, gives every node's voltage. These hint a
  Newton operating point of the real circuit, without the capacitor, and
  the run fails if that point lies more than 50 mV from the start-up on any
  node, or if ngspice falls back to a transient operating point.

At fast_hot Newton does not converge from the hints, even with every
internal node hinted and with the hints from a 3 ms start-up, and gmin
stepping then spent minutes and failed. Source stepping converges in a few
seconds to the hinted point, so the benches skip gmin stepping.

Miller fault
------------

With a tenth of the Miller capacitor the amplifier loop oscillates, so a
transient operating point never settles and the stb bench stopped with an
error. The hinted Newton point above reaches the equilibrium of the faulty
circuit, which is the good circuit's DC solution. In ``signoff sim`` runs
of the stb bench with the patch applied, pm read -40.0°, -52.8° and -26.6°
at tt, slow_cold and fast_hot, so the fault is caught at every corner.

Runs at the crossings of the ranges
-----------------------------------

``make crossings`` runs the startup, rsel, tc, psrr and stb benches at five
crossings that the locked corners do not cover. The figures below are from
its run at commit dea49b5, on the schematic with typical capacitors and
bipolars (``signoff run sweeps/velin_crossings_all.toml``, 465 s for its
rows on two cores beside other runs). The tc bench sweeps the temperature itself,
so ss at 1.08 V gives one TC for both of its crossings. Every row of the
run is met.

.. list-table::
   :header-rows: 1

   * - Crossing
     - VREF, 0.75 / 0.45 V
     - Start-up
     - pm
     - PSRR
     - TC, 0.75 / 0.45 V
     - RSEL settling, to 0.45 / to 0.75 V
   * - ss, 1.08 V, -20 °C
     - 0.8085 / 0.4850 V
     - 44.8 us
     - 62.6°
     - 48.8 dB
     - 42.2 / 42.3 ppm/°C
     - 8.9 / 18.2 us
   * - ff, 1.08 V, 85 °C
     - 0.6845 / 0.4114 V
     - 45.5 us
     - 59.9°
     - 46.7 dB
     - 55.2 / 39.6 ppm/°C
     - 14.6 / 25.3 us
   * - ff, rppd wcs, 1.2 V, 27 °C
     - 0.6717 / 0.4046 V
     - 45.2 us
     - 61.8°
     - 51.3 dB
     - 82.7 / 65.2 ppm/°C
     - 11.5 / 23.8 us
   * - ss, rppd bcs, 1.2 V, 27 °C
     - 0.8331 / 0.4962 V
     - 42.4 us
     - 62.2°
     - 49.9 dB
     - 72.5 / 89.0 ppm/°C
     - 13.2 / 18.0 us
   * - ss, 1.08 V, 85 °C
     - 0.8111 / 0.4870 V
     - 51.2 us
     - 62.7°
     - 48.1 dB
     - 42.2 / 42.3 ppm/°C
     - 17.9 / 21.7 us

The servo's margin reads 66.2 to 73.6° and the ctat loop's 86.4 to 88.4°
over the five crossings.

The first run, at commit e86a298, missed two things:

- TC and VREF at ff with high-sheet rppd: 101.2 ppm/°C at 1.2 V (box
  method by hand, because VREF fell to 0.6593 V at 64 °C and the tc post
  script refused the run). The CI configuration holds this crossing at
  1.08 V, where the 0.75 V range read 103.0 ppm/°C and fell to 0.6555 V at
  85 °C, and the 0.45 V range 85.7 ppm/°C (``signoff sim
  signoff/velin_crossings.toml tc --corner ff_res_wcs``, commit e86a298).
  The note on the VREF window at the resistor crossings below gives the
  cause and the mend.
- RSEL settling missed its 20 us stretch at ff, 1.08 V and 85 °C
  (25.8 us) and at ff with high-sheet rppd (21.8 us), as at slow_cold. It
  still does (see the note on RSEL settling).

The cascoded mirror had mended the PSRR at ss, 1.08 V and 85 °C (24.7 dB
before it).

VREF window and TC at the resistor crossings
--------------------------------------------

At ff with high-sheet rppd and 1.08 V, VREF fell to 0.6555 V at 85 °C and
the TC read 103.0 ppm/°C. At ss with low-sheet rppd, 1.08 V and 85 °C it
rose to 0.8388 V. Both ends of that 183 mV span lie at 85 °C and the
window is 180 mV wide, so neither centring nor a shift of the PTAT and
CTAT balance could mend it.

We split the span with start-ups from the supply ramp at -20, 1, 22, 43,
64 and 85 °C, as in the tc bench, on copies of the cells changed by hand
(schematic, 1.08 V, 0.75 V range, commit 40019a2 as the base):

- The threshold of MN1. A CTAT voltage V_X that is linear in temperature
  moves VREF by its process shift over V_X extrapolated to 0 K. MN1 alone
  at 0.2 uA reads 198 mV at 27 °C and -0.70 mV/K, so 0.41 V at 0 K, and
  ss lies 62.8 mV above ff. That is 15.4 % of VREF from ff to ss, and the
  circuit reads 16.4 %.
- I1 is a fifth of a unit, I_P + I_C, and I_C falls with V_X, so the
  ctat loop adds about a tenth to every move of V_X (our estimate). At
  -20 °C I1 sits 6 % below tt at ff and 7 % above at ss, and at ff it
  falls 4.6 % from -20 to 85 °C where it falls 2.5 % at tt. The steeper
  V_X at ff is most of the TC there.
- The load. The units' current goes as 1/R_sheet and VREF is their
  current times R_s in parallel with 1 MOhm, so a sheet 10 % high (286
  against 260 Ohm/sq) moves VREF by -10 % x R_s / (R_s + 1 MOhm), which
  is -2.5 % with R_s at 340 kOhm. Over the two crossings that is 38 mV.
- The sheet also sets I1, which moves V_X by about 4.5 mV, 1.1 % of VREF,
  each way.

Three attempts were made:

1. A larger MN1, 8/64 um. The kit's corner shift of the threshold falls
   with length and width, and MN1 alone then spans 11.2 % from ff to ss,
   with 1.75 % each way from the sheet through I1. With R1 at 14 units and
   R2 at 39 for the new slope, the ctat loop oscillated, because MN1's gate
   capacitance put the pole at X under the loop's crossover. With XCY at
   40 x 40 um it settled and ff to ss at 27 °C narrowed to 12.6 %. The
   larger CTAT share steepened the TC at the crossings, though, to
   182 ppm/°C at ff with high-sheet rppd and 134 ppm/°C at ss with
   low-sheet rppd. Dropped.
2. I1 from the PTAT share alone (a half unit less a half sink copy), which
   takes the process out of I1. The ctat loop oscillated at tt and ff, and
   at ss with low-sheet rppd the circuit came up with I1 near zero (0.3 nA,
   VREF 0.13 V at -20 °C). With I_C above the feed MN1 turns off and the
   follower raises V_X, which is a second stable state. Dropped. For the
   analysis only, a fixed ideal current in place of I1 cut the span over
   the two crossings from 173 to 124 mV with the 8/64 um MN1.
3. A smaller string, adopted. R_s went from 340 to 180 kOhm with five
   output units in place of three, so the load takes 15 % of the output
   current and the sheet moves VREF by 1.5 %. The rppd's TC through the
   load fell from -43 to -26 ppm/K, and R2 went from 42 to 41.8 units to
   restore the balance between the two crossings. The string's short units
   place both ranges (9.955 units above the tap and 8.064 below). The
   supply current rose by 2.0 uA.

Attempt 3 at the two crossings, from ``signoff run
signoff/velin_crossings.toml`` on the circuit of commit 9882633 (every
block a schematic):

.. list-table::
   :header-rows: 1

   * - Crossing
     - VREF over -20 to 85 °C, 0.75 / 0.45 V
     - TC, 0.75 / 0.45 V
   * - ff, high-sheet rppd, 1.08 V
     - 0.6658 to 0.6718 / 0.4023 to 0.4053 V
     - 84.4 / 71.9 ppm/°C
   * - ss, low-sheet rppd, 1.08 V
     - 0.8279 to 0.8343 / 0.4939 to 0.4983 V
     - 73.8 / 83.8 ppm/°C

The margins to the window are about 6 mV at each end in both ranges. The
hand-run start-ups above gave 82.7 and 80.5 ppm/°C at ff with high-sheet
rppd at 1.2 and 1.32 V, and 89.0 and 91.9 ppm/°C in the 0.45 V range at ss
with low-sheet rppd at the same supplies, so the 0.45 V range at ss and
1.32 V has the least margin. The cost at the locked corners, from the CI
run named in the README: the TC at fast_hot rose from 39.3 to 43.4 ppm/°C,
the TC at tt from 30.4 to 35.0 ppm/°C (stretch row, 40), and the amplifier
loop's margin at fast_hot fell from 61.3° to 58.2°, with the gates of two
more output units on GP. The spread of 30 samples fell from
1.22 % to 1.13 %.

The drawn core kept its layout script, with three short units beside the
row where there were two. The shorter row moved the OTA to the left, and
two faults of the script came to light: the ties at the row's ends no
longer reached the top VSS track, so the bottom VSS track met the rest of
VSS only through the substrate (signoff's LVS check named a dummy at the
left end), and in the build of the miller_cap_small fault, with its smaller
XCC, the GP and CZ columns ran through the sinks' block and left XCC's
bottom plate open (the stb run fell back to a transient operating point).
The ties now reach past the top tracks, and the OTA is placed so that its
GP and CZ columns rise right of both the sinks and XCC.

Mismatch over 300 samples
-------------------------

``make mismatch`` runs the startup bench at tt and the line bench at
slow_cold with 300 mismatch samples each, seeds 1 to 300 (the sample
number is the seed of its run). The figures are from its run at commit
dea49b5, on the extracted core with the mirror, servo and start-up as
schematics, on two and three cores beside other runs (about 16 min for
the start-up and 21 min for the line runs).

- Spread at tt: sigma over mean 1.189 % (mean 0.75059 V, sigma 8.91 mV),
  against 1.5 %. VREF ranges from 0.72278 V (seed 237) to 0.77821 V
  (seed 71). The 30-sample row in CI reads 1.13 %.
- Low-voltage operation at slow_cold: every sample starts at 1.08 V, and
  the largest deviation from its own VREF at 1.2 V is 0.058 % (seed 287),
  against 1 %. Start-up at tt takes 42.0 to 44.2 us over the samples.
- The run at commit e86a298, before the string change, gave 1.077 % and
  0.053 %. The spread has not been split by device group since. The
  string now has 18 units where it had 34, which is one candidate for the
  rise.

PSRR: one V_SD for every GP unit
--------------------------------

Attempt 3 on the PSRR row followed the revised plan. The core, I1 and
sense units carry a PMOS cascode whose gate CAS a servo sets so that the
drain of the B unit sits at VREF, the V_SD of the three output units. The
GP units grew to 16/8 um, where a millivolt of V_SD error costs about
0.8 mV/V, and the ISNK feed and the GC diode became a true cascode with
their own gate bias, where the self-cascode had left 0.10 V on the lower
device at slow_cold.

The path split at 1 kHz (``make decompose``, which feeds each device group
from its own supply node with its own AC source) gave at slow_cold, before
the change: GP units 0.025 + 0.025j V/V, OTA -0.025j V/V, GC units
0.004 V/V, start-up and wire loads under 0.0002 V/V, 0.028 V/V in all
(-31 dB). After the change the same target reads 50.92, 47.88 and 48.43 dB
at tt, slow_cold and fast_hot (0.75 V range, schematic, commit f2c3cbc).

The psrr bench at commit f2c3cbc, schematic: 51.1, 48.0 and 48.6 dB at tt,
slow_cold and fast_hot in the 0.75 V range, and 59.0, 48.8 and 52.8 dB in
the 0.45 V range. Four failures came on the way:

- A five-transistor servo railed at fast_hot in the 0.45 V range: CAS must
  fall to VSS there, and an NMOS-input single stage cannot pull its output
  below its tail. Fix: a second stage (2 x 2/8 um PMOS over a 1/8 um sink),
  compensated by a 36 x 36 um cmim with a series rppd zero.
- The amplifier loop lost margin to the 16/8 um GP units, which put about
  9 pF on the OTA output: 16 to 25° at the three corners. Fix: the OTA's
  second stage doubled (eight load copies over four bias copies), and its
  Miller capacitor grown to 70 x 70 um.
- With that capacitor, the first cut's 156 kOhm zero resistor put the zero
  at 150 kHz at slow_cold and the loop gain flattened out past its
  crossover. Fix: 78 kOhm (two 150 um rppd units), which puts the zero near
  the GP pole. The loop reads 64.9, 69.2 and 61.9° (schematic, commit
  f2c3cbc), the servo loop 65.4, 72.1 and 66.1°, the ctat loop about 88°.
- The settle that hints the Newton point (see the note on AC runs from a
  transient operating point) held GP with 200 pF, which did not stop the
  weak amplifier loop of the Miller fault from ringing at slow_cold; 1 nF
  does.

The 1 nF itself makes a slow pair of poles with the amplifier loop: on the
extracted core at tt, VREF still swings by 5 mV at 500 us and 0.6 mV at
800 us, where the settle ends; without the capacitor the same settle is
flat to 0.15 uV over its last 100 us. The hints only need to lie in
Newton's basin, and the run fails if the Newton point lies more than 50 mV
from them on any node, so the damping stayed.

Loop margins confirmed in the time domain
-----------------------------------------

``make step`` steps an offset of 0.2 mV in series with the OTA input in a
transient from the ramp, and compares the overshoot with the one that the
AC loop gain of the same Newton point predicts. Transient against AC
(schematic, commit f2c3cbc): 1.27 against 1.32 % at tt, 0.006 against
-0.0004 % at slow_cold (no overshoot in either), 2.70 against 2.80 % at
fast_hot. The margins that the stb bench reports are the loop's own at
every corner.

Shorted dummies stop Newton on the extracted core
-------------------------------------------------

On the extracted core the stb bench failed at every try: Newton from the
hints stopped at once ("singular matrix", then source stepping), and
source stepping reached another DC solution of the circuit, with VREF at
1.18 V and CAS 0.52 V from its hint. The schematic converged from the
same kind of hints at once.

- Cause: the drawn array has 52 npn13G2 dummies with collector, base,
  emitter and substrate on VSS. One npn13G2 near zero bias stops ngspice's
  Newton iteration on its own: a deck of one resistor divider and one
  npn13G2 with every terminal grounded needs gmin stepping to find its
  point, with or without ``selft=0``, and so does one with V_BE of
  +1 mV or -1 mV or with the collector at 0.5 V, while V_BE of 0.3 V
  converges at once. With self-heating on (the extracted devices carry
  no ``selft=0``) its thermal node reads NaN. The stb and psrr benches run
  without gmin stepping (see the note on AC runs), so they fell through to
  source stepping.
- Checks that did not help: ``selft=0`` on the extracted devices, 1 MOhm
  in place of the 1e15 Ohm that ties the floating nets, ``rshunt``,
  ``itl1`` of 2000, other pivot tolerances, undamped hints.
- Fix: the Newton and AC deck leaves out every npn13G2 with all four
  terminals on one net, and names the count in its log. Such a device has
  no junction voltage, so it carries no current at the operating point and
  no signal in the AC run, and its capacitance to its neighbours is in the
  extracted wire capacitance. The settle and every transient bench keep
  the dummies. At tt the Newton point then lies within the hint tolerance
  on every node and the amplifier loop reads 63.8° on the extracted core,
  against 64.9° on the schematic.

At fast_hot the same bench then failed on a net with no device on it: the
extraction holds 93 such nets (pieces of metal that connect nothing), and
the sign-off ties each to ground through 1e15 Ohm. In the settle such a net
follows its coupling capacitance, and at the Newton point the tie, so one
read 51 mV apart and tripped the 50 mV check. The comparison with the
hints now leaves out every net that carries only capacitors and a tie of
1e12 Ohm or more, and says how many it left out.

Raw files through spicelib
--------------------------

The benches' raw files are read with spicelib's RawRead, with a few checks
of our own in ``velin/rawfile.py`` for damage that RawRead lets through.
RawRead drops a last plot whose header has no ``Binary:`` or ``Values:``
line, ignores a tail of 20 bytes or less, accepts a last ASCII value that
lost its newline, reads header lines without a colon as fields, does not
compare the variable list with ``No. Variables``, and after a wrong point
count starts the next plot wherever the data ended. Before RawRead runs we
check the first header and, for an ASCII file, the final newline. After it
has read the headers we walk the file plot by plot with its counts: each
plot must begin at ``Title:``, a binary section must hold exactly its
points times its variables times 8 or 16 bytes, an ASCII section exactly
that many value lines, and nothing may follow the last plot.

One case stays open. When an ASCII plot in a multi-plot file promises more
points than it holds, spicelib reads the next plot's title as a value and
stops with a ValueError that names no plot. The file is still refused with
our error, but the message cannot name the plot, so that test is listed as
a strict expected failure of its message only.

CI time of the transient benches
--------------------------------

The first CI run with the drawn core was still inside ``signoff run
signoff/velin.toml`` after 36 minutes. Every transient bench ran with a
print step of 20 ns (50 ns in tc), and ngspice takes the print step as the
largest time step, so a 250 us record cost at least 12 500 steps of a
circuit with 196 npn13G2 devices per copy, and the raw file keeps every one.

- Fix: every transient bench steps at 200 ns at most. The figures do not
  move: RSEL settling at slow_cold reads 20.87 us with 20 ns and 20.87 us
  with 200 ns, and start-up at tt 45.44 against 45.25 us, VREF the same to
  0.01 mV (``signoff sim`` on the extracted core). The rsel bench ran four
  times faster.
- tc ran 300 us per temperature. VREF lies within 0.01 % of its end value
  by 80 us at slow_cold and 70 us at fast_hot in both ranges, so each
  temperature now runs 180 us, and the post script still fails a run that
  moves at its end.
- A step limit of 1 us failed: at slow_cold and 22 °C one of the
  diode-connected Q1 devices of the 0.45 V copy met a NaN in its thermal
  node 41.6 us into the run, and the run stopped with "timestep too
  small". 200 ns is kept.

After the start-up changes the CI run of commit 8687156 took 46 minutes on
eight cores that it shared with other runs. The AC benches' settle had
grown to 1.2 ms, and its output window is the last 2 us, from which
ngspice takes its largest step (a fiftieth of the window, 40 ns) unless it
is told otherwise. The psrr settle at fast_hot alone ran 11 minutes. The
settle now takes steps of at most 200 ns, like the other benches. On the
working copy with the cascode release (attempt 5 of "Overshoot after a
300 us ramp") the psrr and stb figures at fast_hot came out the same to
the last printed digit with either step, and the psrr settle took 110 s
on a loaded machine.
The CI run of commit 0f864bc, with the capped settle, took 25 minutes on
eight cores with no other run. Its psrr settle at fast_hot took 113 s, and
the longest bench is now the ramp bench on the extracted core (752 s at
fast_hot), which sets the length of the velin configuration.

Planted faults that broke each other's build
--------------------------------------------

The CI run on commit 1814f81 failed on the q2_one_to_seven fault: its
``make gds`` stopped in the kit's PCell library with "No such file or
directory: '/tmp/via_stack_code_pre.py'". The library writes each
preprocessed PCell module to the temporary folder under a fixed name and
removes it after loading. The faults q2_one_to_seven and
q2_one_to_seven_model build their copies at the same time, so one build
removed the file that the other was about to load. The CI run on commit
4942e27, with the same two faults, had passed by the luck of the timing.

- Fix: ``make gds`` and ``make png`` give each KLayout run its own
  temporary folder (TMPDIR from mktemp).

RSEL settling after the range change
------------------------------------

The stretch row for RSEL settling (0.1 % within 20 us) misses at every
corner, always on the step from the 0.45 V range back to 0.75 V. The CI
run on commit 4942e27 (extracted core) gives the figures below, in us.

.. list-table::
   :header-rows: 1

   * - Step
     - tt
     - slow_cold
     - fast_hot
     - ff, high-sheet rppd, 1.08 V
     - ss, low-sheet rppd, 1.08 V, 85 °C
   * - 0.75 V to 0.45 V
     - 12.95
     - 11.54
     - 11.56
     - 9.94
     - 15.68
   * - 0.45 V to 0.75 V
     - 20.73
     - 20.87
     - 21.52
     - 24.07
     - 16.24

- Cause, traced at slow_cold with every node saved: in the 0.45 V range the
  output units have more V_SD than the core units can be given, so the
  servo drives CAS to its rail (-29 mV) and its first-stage output to VDD.
  When RSEL falls at 100 us, VREF reaches 0.769 V by 110 us, but the first
  stage must slew back to the point where the second stage conducts, and
  CAS only leaves its rail at about 113 us. DB stays at 0.667 V until
  then, and VREF makes its last 1.4 % only once the cascodes work again.
- Before the servo the same row read 15.1, 15.7 and 14.2 us at tt,
  slow_cold and fast_hot (schematic, the sign-off run recorded in the
  README at commit dd33ac1). The servo that mended the PSRR made it
  slower.
- After the string change (commit 9882633) the CI configuration reads
  20.2, 21.0 and 20.6 us at tt, slow_cold and fast_hot (``signoff run
  signoff/velin.toml`` on the working copy of that commit).

Both slews, of OUT1 from VDD and then of CAS from its rail, run on the
servo's own currents into XCC (about 8 us each at tt). We tried four
faster servos on the circuit of commit dea49b5. The settling figures are
from the rsel bench's stimulus run by hand on the schematic with typical
bipolars, and every other figure from ``signoff sim`` on a working copy
with the change (extracted core at the three corners, schematic at the
crossings):

1. Tail (XMT) and second stage (XM7) at twice the current. The step back
   to 0.75 V took 13.8, 13.3 and 15.1 us at tt, slow_cold and fast_hot, and
   18.6 us at ff, 1.08 V and 85 °C. The margins held (amplifier loop 59.7,
   64.6 and 57.5°, servo 78.2, 97.6 and 66.7°) and the skew bench passed,
   but the PSRR at ss with low-sheet rppd, 1.08 V and 85 °C fell from 45.0
   to 34.4 dB in the 0.75 V range. There VREF is 0.834 V at 1.08 V, and
   XM6 at twice the current leaves the first stage too little room.
2. Three times the current. The step back to 0.75 V took 5.8 to 15.0 us
   at every corner and crossing, but after CAS was released from VDD with the B
   sink 5.5 % strong, VREF took 96 us to settle at slow_cold (15 us
   before), and the skew bench refused the run.
3. Twice the current with the load, XM6 and XM7 twice as wide, which keeps
   the first cut's headroom. The step back took 12.7 to 18.1 us, but at
   slow_cold the skew bench's copy with the A sink strong stayed with its
   core diodes nearly off after GP was released (R1 drop 7.5 mV against
   45 mV), and at ss with low-sheet rppd and 85 °C the psrr run's Newton
   point landed 158 mV from the settled start-up on the OTA.
4. Only the tail at twice the current. The step back took 13.2 to
   18.1 us, but the second stage then no longer matches the first, and
   after GP was released the circuit stayed off at every corner (R1 drop
   8.9 to 24.6 mV, restart and skew benches).

The servo's currents also decide where CAS goes while the core is off,
and each of the four changes harmed the start-up or the supply
rejection. The first cut's servo stays. A clamp that keeps OUT1 near its
working point while the target is out of reach would shorten the first
slew without touching the bias, but it needs its own review of the
start-up. The row is a stretch row that gates nothing, and it stands in
the pending list with its figures.

The servo's new input pair and load (see the note on the second operating
point) made the step back slower at tt and slow_cold: 21.8, 24.4 and
20.4 us at tt, slow_cold and fast_hot, and 11.9, 8.8 and 11.7 us for the
step down (``signoff sim signoff/velin.toml rsel`` on commit 6b20b8e,
extracted core). We have not traced which of the two slews grew.

Behavioural model
-----------------

The Verilog-A model (``model/velin_ref.va``, compiled by ``make osdi``)
gives VREF = k R_s (I_P + I_C). I_P, I_C, the output ratio k and the string
resistance R_s are quadratics in T - 27 °C, with k and R_s taken for the
range that RSEL selects. The output is the string itself, so R_s is the
output resistance and the load's 10 pF sets the output pole. EN low stops
the output current.

The model bench (``velin/model.py``) fits the parameters at each corner
from the transistor run of the same corner. Its deck places velin_ref with
0 V ammeters on the feeds of the blocks, and a test holds that copy to
``cells/velin_ref.spice``. Each block is thus measured at its real bias.

- I_C is the ctat's output current, from the GC line into the follower.
- I_P is the B unit's current less I_C. It is the diode current of the
  PTAT core, plus the error with which I_C reaches the unit through the GC
  units and the sinks. The core's sink gate receives 0.07 to 1.7 % less
  than I_C, most at fast_hot.
- R_s is the string's voltage over its current, in each range.
- k is the output units' current over the B unit's current. It was 3.0000
  with RSEL low, and with RSEL high 0.46 % above 3 at -20 °C and 0.10 %
  at 85 °C (tt). With five output units the tt fit of the CI run of
  commit dea49b5 gives 5.0000, and 0.47 % and 0.11 % above 5. The cascodes cannot bring the core units' drains down to
  0.45 V, below the core diodes, so the output units work at a larger V_SD
  (DB at 0.596 V against VREF at 0.446 V at 27 °C).

Each quantity is fitted by least squares (numpy) over the 44 temperatures
of the run. The largest residual is 0.05 % (I_C at fast_hot), and under 0.03 %
elsewhere.

The transistor curve is a Newton point followed by temperature sweeps. A
60 us start-up from the ramps at 27 °C hints every node, the Newton point at
27 °C must lie within 50 mV of the hints on every node, and ``dc temp``
sweeps run from 27 °C to 85 °C and to -20 °C in steps of 2.5 °C or less.
Every point must be a started circuit (R1 drop and VREF window). We
compared the sweeps with the start-ups of ``signoff sim signoff/velin.toml
tc`` at -20, 1, 22, 43, 64 and 85 °C (commit e86a298, the same circuit), in
both ranges, with a cubic spline through the sweep's points:

.. list-table::
   :header-rows: 1

   * - Corner
     - Largest difference, both ranges
   * - tt
     - 0.6 uV
   * - slow_cold
     - 0.3 uV
   * - fast_hot
     - 0.2 uV

This includes the 0.45 V range at -20 °C, where a ``dc temp`` sweep from a
cold start had failed (see the note on the DC temperature sweep). From the
hints the DC solver finds the started point there.

Results of ``signoff sim signoff/velin.toml model`` at each corner, on
commit c7f5930 of the working copy where the model was written (it landed
as 303ec3f). The CI runs of 4942e27 and 370436e gave the same err_mv:

.. list-table::
   :header-rows: 1

   * - Corner
     - err_mv
     - Where
     - vref_model_v
     - Run time
   * - tt
     - 0.052 mV
     - 85 °C, 0.75 V range
     - 0.7473 V
     - 43 s
   * - slow_cold
     - 0.016 mV
     - -20 °C, 0.45 V range
     - 0.7818 V
     - 43 s
   * - fast_hot
     - 0.195 mV
     - 85 °C, 0.75 V range
     - 0.7122 V
     - 42 s

The fits come from the same transistor run, so err_mv measures the
quadratic fits and the composition of the model, and the curvature of I_C
at fast_hot is the largest part. With the Q2 array at 1:7 (the planted
fault, on the same commit at tt) the model follows the circuit, err_mv
reads 0.056 mV and vref_model_v 0.7199 V, so model_vref_tt fails.

After the string change the CI run of commit dea49b5 reads err_mv 0.028,
0.017 and 0.128 mV at tt, slow_cold and fast_hot, with vref_model_v
0.7505 V at tt, and the Q2 fault's model reads 0.7231 V. The model's
defaults were then set to the tt fit of that circuit. They now hold the
tt card of the landed cells (the model bench at tt on commit 6e1f138,
extracted core), with which the model reads 0.7514 V at 27 °C.

Five failures came on the way:

- A first cut ran the blocks in a second deck, velin_ref with the GC line
  held at the transistor run's voltages by tables in temperature. Without
  the servo and the start-up in that deck, VREF came out 1.1 mV high at
  27 °C, with ISNK 0.49 mV higher and the unit current 0.15 % higher. We
  take the gate current of the start-up's two sink copies on ISNK to be the
  cause. With the whole of velin_ref in the deck the blocks matched the
  transistor run within 0.1 uV at 27 °C, but at fast_hot Newton failed
  from the hints, and source stepping, which does not step the tables,
  failed too. Scaled by a stepped source, the tables took 5.4 minutes.
  Fix: the ammeters sit in the transistor run itself. err_mv at tt was
  0.052 mV both ways.
- With k = 3 in both ranges, err_mv read 2.0 mV at -20 °C in the 0.45 V
  range. Cause: the output ratio above. Fix: k is fitted for each range.
- The upper sweep stopped at 82.6 °C. ngspice adds up the step and stops
  at the first sum past the stop value, and the rounding of 24 steps of
  2.4167 °C put the last one past 85 °C. Fix: the stop value lies 1e-6 °C
  beyond the end, and a record that does not reach both ends fails.
- At fast_hot, Newton failed from the hints at 85 °C, and source stepping
  took about 50 s for the operating point and again for the first point of
  the sweep, so the bench ran for 3 minutes. At 27 °C Newton converges at
  once on the same corner, and the sweep reaches 85 °C by continuation.
  Fix: the settle and the Newton point are at 27 °C at every corner.
- The settle took 116 s at tt with ngspice's default solver. KLU takes 24 s
  and ends within 0.06 uV of it on every node. KLU refuses ``.nodeset``
  ("KLU mode cannot create a new element", then out of memory), so only the
  settle uses it.

Datasheet runs
--------------

``make datasheet`` runs every bench that the datasheet quotes, each by
``signoff sim`` into its own folder under ``build/datasheet/``, and then
``velin/datasheet.py``, which draws the plots in ``doc/datasheet/`` and
writes ``doc/datasheet/figures.md``. Each plot names its run and commit in
its footer, and the table gives each run's command, commit and run time. A
failed run does not stop the others; the script marks it in the plots and
the table and exits non-zero. The noise, powerdown and idd_vdd benches are
in ``sweeps/velin_datasheet.toml``, with the specification's three corners,
the two crossings of ``signoff/velin_crossings.toml`` and loose sanity rows
only. Every run uses the extracted core (capacitance only) and the other
blocks from their schematics, except the tc run of the crossings
configuration, which is all schematic. The figures below are from
``make datasheet`` at commit db5f4f9 of the working copy where the
datasheet benches were written (it landed as 1814f81, with the same cells
and benches).

After the servo and start-up changes ``make datasheet`` ran again in a
clean clone of commit 40cb116. After the start-up of the sense current,
the servo hold and the low-supply clamp it ran in a clean clone of commit
0f864bc (``JOBS=6``, every run with status 0, powerdown the longest at
1006 s), and the datasheet and ``doc/datasheet/`` quote that run. It now
includes the load bench at every corner.

Output noise
------------

The noise bench runs the psrr bench's circuit, one copy per range, from the
same hinted Newton point, and asks ngspice for ``.noise`` at VREF with a
summary at every frequency, so that every device's density is kept. The
band figure is our own integration of the density; the run fails if it
differs by more than 1 % from ngspice's own integration over a linear sweep
of the band. The figures are from the noise run of ``make datasheet`` at
commit dea49b5, on the extracted core with the other blocks as
schematics. The run at commit db5f4f9, before the string change, read
within 1 % of them (151 uV rms at tt).

.. list-table:: Output noise, 0.75 V range (0.45 V range in the last column)
   :header-rows: 1

   * - Corner
     - 1 Hz (uV/√Hz)
     - 10 Hz (uV/√Hz)
     - 1 kHz (uV/√Hz)
     - 0.5 to 150 Hz (uV rms)
     - 0.5 to 150 Hz, 0.45 V (uV rms)
   * - tt
     - 62.4
     - 19.8
     - 2.44
     - 150
     - 89.4
   * - slow_cold
     - 66.6
     - 21.1
     - 2.47
     - 160
     - 95.6
   * - fast_hot
     - 59.7
     - 19.0
     - 2.57
     - 144
     - 85.6
   * - ff_res_wcs
     - 58.1
     - 18.4
     - 2.38
     - 140
     - 84.0
   * - ss_res_bcs_hot
     - 68.7
     - 21.8
     - 2.71
     - 165
     - 97.3

- Flicker noise is 98 to 99 % of the band power at every corner. The PMOS
  devices give 95 %, the NMOS 4.5 %, the npn13G2 array 0.04 % and the rppd
  resistors 0.1 %. The 0.45 V range reads 0.6 of the 0.75 V range, the tap
  ratio, because the noise is that of the current into the string.
- The largest contributor is XPB, the GP unit of the B branch (16/8 um),
  with 36 to 42 % of the band power. Next come the OTA load pair (M3 and
  M4, each drawn as two 2/8 um fingers), 16 to 39 % together, and the GC
  units XPK1 and XPC1 (4/8 um), 12 to 29 % together. In the run at commit
  db5f4f9, XPA gave 4.1 % at tt against 39.1 % for XPB. The amplifier balances A against B, so a noise
  current in the B unit reaches the unit current with a gain of about
  1 + 1/ln 8 = 1.48 and one in the A unit with 1/ln 8 = 0.48, which is the
  factor of 9.5 in power.
- Larger GP units, or a larger OTA load, are the levers if the band figure
  must fall. Nothing in the specification bounds it yet.

The kit's rppd is noisy. Its model (r3_cmc through OSDI) has body thermal,
contact thermal and 1/f sources. The bench carries one 38.4 um unit fed
with 2 uA from an ideal source, and the run fails unless that unit's
thermal density lies within 5 % of 4kTR. It read 1.0000 at all five
corners, so no separate estimate is needed.

Three things failed on the way:

- ngspice refuses a noise input source without an AC value ("ac input not
  found"), which aborted the rppd check until its source got ``ac 1``.
- ngspice integrates only up to the last point of its sweep. A decade sweep
  from 0.5 Hz stopped at 141 Hz and read 3 % low on white noise, so the
  band run is linear, 300 points from 0.5 to 150 Hz. Our integration then
  agrees with ngspice's to 0.01 %.
- The kit's PSP103 names two flicker sources of each MOS "flicker", so the
  raw file holds repeated names and spicelib cannot read it. The raw reader
  can now number repeated names ("flicker (2)") when asked; every other
  bench still refuses them.

No device gave a negative or NaN density, including the RSEL switch, which
is fully on in the 0.45 V range.

Power-down current
------------------

The powerdown bench starts the cell from the ramp, lets EN fall through
1 kOhm with a 100 ns edge at 100 us and records 400 ms, one copy per range.
The first table is from the powerdown run of ``make datasheet`` at commit
db5f4f9.

.. list-table:: Supply current with EN low, commit db5f4f9
   :header-rows: 1

   * - Corner
     - Settled (nA)
     - 1 ms after EN falls, 0.75 V range (nA)
     - Within 10 % of settled, 0.75 V range (ms)
     - Within 10 %, 0.45 V range (ms)
   * - tt
     - 4.34
     - 858
     - 9.4
     - 0.06
   * - slow_cold
     - 0.146
     - 1379
     - 310
     - 1.5
   * - fast_hot
     - 107
     - 107
     - 0.33
     - 0.004
   * - ff_res_wcs
     - 13.3
     - 308
     - 3.0
     - 0.02
   * - ss_res_bcs_hot
     - 12.9
     - 647
     - 3.2
     - 0.02

The settled current is the same in both ranges and VREF falls below
0.5 mV. In the 0.75 V range, though, the current first drops only to 0.3 to
1.4 uA and takes up to 310 ms (slow_cold) to reach the leakage. Only at
fast_hot, where the leakage is largest, is it there within 0.4 ms.

- Cause: EN low turns on XPDC in the start-up block, which pulls CAS to
  VSS, while the servo's second stage (XM6, 2 x 2/8 um PMOS) still drives
  CAS. XM6's gate OUT1 is the output of the servo's first stage, whose tail
  has lost its bias, so OUT1 floats. In a copy of the tt run that saved
  every node, OUT1 sat at 0.83 V before EN fell, dropped to 0.60 V with the
  edge and climbed on leakage to 1.19 V over about 15 ms, and only then did
  XM6 stop. In the 0.45 V range CAS sits at VSS in operation, OUT1 is
  already near VDD and the current falls to the leakage within 2 ms.
- Fix (commit dea49b5): XPDC gave way to XPUC, a PMOS that pulls CAS to
  VDD while EN is low, as GP and GC are pulled. XM6 then pulls the same
  way and holds no current, and XM7 has lost its bias. The start-up's XKC
  pulls CAS low again while the injector is on, so the restart after EN
  rises and the release of CAS held at VDD are the cases to watch. In
  ``signoff sim`` runs of the restart bench on the fixed circuit they read
  31.6 and 17.6 us at tt, 39.1 and 15.3 us at slow_cold and 31.8 and
  28.1 us at fast_hot. The powerdown run of ``make datasheet`` at commit
  dea49b5 (extracted core, the other blocks as schematics) gives the table
  below. The current falls to its final value
  within 1.9 ms at every corner, in both ranges.

.. list-table:: Supply current with EN low, commit dea49b5
   :header-rows: 1

   * - Corner
     - Settled (nA)
     - 1 ms after EN falls, 0.75 V range (nA)
     - Within 10 % of settled, 0.75 V range (ms)
     - Within 10 %, 0.45 V range (ms)
   * - tt
     - 4.65
     - 4.65
     - 0.07
     - 0.06
   * - slow_cold
     - 0.142
     - 0.181
     - 1.9
     - 1.9
   * - fast_hot
     - 124
     - 124
     - 0.004
     - 0.004
   * - ff_res_wcs
     - 14.8
     - 14.8
     - 0.02
     - 0.02
   * - ss_res_bcs_hot
     - 13.9
     - 13.9
     - 0.02
     - 0.02

The settled current rose at fast_hot from 107 to 124 nA. The leakage has
not been split by device. The two added output units and XPUC in place
of XPDC are the changes since the first table.

The bench first checked the end of the record against a DC operating
point with EN low. That point agreed at tt (4.34 nA) but needed ngspice's
transient method at slow_cold, where it returned -1.96 nA, and did not
finish in 12 minutes at fast_hot, so the bench relies on the record and
fails if the current still moves by 5 % over its last tenth. With steps of
up to 20 us from the start, the start-up at ss_res_bcs_hot stopped at
36 us with "timestep too small" in an npn13G2; a pulse source that only
places breakpoints every 100 ns over the first 150 us fixed it.

Supply current and VREF against VDD
-----------------------------------

The idd_vdd bench starts both ranges from a ramp at each level from 1.0 to
1.4 V in 40 mV steps, at tt. In the run of ``make datasheet`` at commit
dea49b5 (extracted core) the supply current reads 10.81, 10.88 and 10.95 uA at 1.08, 1.2 and
1.32 V in the 0.75 V range, and 10.73, 10.80 and 10.86 uA in the 0.45 V
range. Across 1.08 to 1.32 V, VREF moves by 1.7 mV/V in the 0.75 V range
and by -3.4 mV/V in the 0.45 V range. Both ranges start and settle from
1.0 V, the lowest level of the sweep. At commit db5f4f9, with the 340 kOhm
string, the current read 8.88 uA at 1.2 V and the 0.45 V range moved by
-2.2 mV/V.

Other findings of the datasheet runs
------------------------------------

- In the runs at commit db5f4f9 the tc run of
  ``signoff/velin_crossings.toml`` failed at ff_res_wcs, because VREF in
  the 0.75 V range fell to 0.6555 V at 85 °C and left the post script's
  0.66 V window from 64 °C on. The string change mended it (see the note
  on the VREF window at the resistor crossings), and the run at commit
  dea49b5 reads 84.4 ppm/°C there.
- On the extracted core the rsel stretch row reads 20.2 us at tt (commit
  dea49b5), over its 20 us.
- VREF overshoots to 1.13 V about 20 us into the start-up at tt before it
  settles, which the load sees (startup run of ``make datasheet`` at
  commit dea49b5). At commit db5f4f9 the peak was 1.01 V. The injector
  pulls GP low while the core starts, and the output units then drive the
  string towards VDD.

Second operating point after a slow ramp or sag
-----------------------------------------------

A supply ramp of 300 us or longer, or a slow sag, left the cell in a second
state: GP at 5 mV, CAS at 0.79 V, VREF and DB at VDD minus about 10 mV, and
the core diodes at 96 % of their PTAT current, so B sat 2 mV under A and the
OTA held GP at its rail. We reproduced it on the schematic at commit bd9eb08
with a 1 ms ramp at tt (VREF 1.1886 V, 12.9 uA from the supply).

- Cause: with both of its inputs near VDD, the servo's 8/8 um input pair
  had its sources at 0.816 V and its drains at 0.818 V, below the 2/8 um
  diode load's V_SG of 0.38 V, so it sat in triode with no gain. CAS then
  rested where the second stage balanced, and the cascodes held the core
  below its PTAT point. A servo with gain would have seen DB 4 mV above
  VREF and pulled CAS down. An NMOS that pulled CAS to VSS for 20 us in the
  latched state brought the cell back to 0.7500 V, and it stayed there.
- The same pair was close to triode in normal operation at ss with
  low-sheet rppd, 1.08 V and 85 °C: 38 mV between drain and source, and
  89 mV at slow_cold.
- Fix: the pair is 2/32 um and the load and second-stage devices 8/2 um,
  at the same areas, so the pair's V_GS exceeds the load's V_SG. In a DC
  sweep of the servo alone (a scratch deck with 210 nA into IBIAS), 5 mV
  between the inputs one way and the other moves CAS by more than 0.8 V up
  to a common mode of VDD - 0.03 V at every corner and at the hot
  low-supply crossing, and up to VDD itself at tt and fast_hot. With the
  old sizes the swing had fallen to 0.07 V at a common mode of 1.1 V at tt.
  In normal operation the pair keeps 0.26 V at that crossing (schematic,
  commit 6e5ab6b).
- The servo's own margin rose (82.4°, 87.6° and 79.5° at tt, slow_cold
  and fast_hot, against 66.4°, 73.3° and 65.5°), and the amplifier loop and
  the PSRR are within 0.5 dB and 2° of their former figures (``signoff
  sim signoff/velin.toml stb`` and ``psrr`` on commit 6e5ab6b, extracted
  core).

The servo change alone did not remove the state. A review of it with
mismatch seeds (schematic unless stated) found it again in seed 1 at tt
after a 10 ms ramp, at slow_cold after 1 ms and 10 ms ramps, and at ss
with low-sheet rppd, 1.08 V and 85 °C after ramps of 500 us to 2 ms and
after slow sags, and in one of six extracted seeds there after a 1 ms ramp.
At that crossing a nominal sag to 0.8 V with a 10 us return took 104 to
132 us to recover.

- Cause: in the latched state the servo is now in regulation (OUT1 0.28 V
  under VDD, its tail 0.34 V under the inputs). With GP railed every GP
  unit is in triode, and the servo copies the railed VREF onto DB. DB and
  VREF then differ only by the servo's offset, and a few millivolts of it
  (-2.1 to +2.5 mV over 12 seeds at that crossing) decide whether the B
  unit carries more or less than the PTAT point. Seed 1 at tt had DB 4.3 mV
  above VREF and stayed below it.
- Fix: the start-up block watches GP. An eighth of a GP unit (XRG, 2/8 um)
  works against a sink copy of I_C (XRS, 2/64 um), so their drain RG only
  rises once GP would give every unit 2.4 times its current at fast_hot
  and 4.3 times at slow_cold (copies of the two devices biased from the
  running cell, 12 seeds). The loop never asks for that in operation, and
  in the railed state GP is within 0.1 V of VSS. RG then pulls CAS to VSS (XRC), the cascodes open,
  the core units carry their full triode current, B rises above A and the
  OTA leaves its rail. With EN low, XRD holds RG at VSS. A railed GP with
  the core below its PTAT point is then no longer a solution of the
  circuit, whatever the servo's offset.
- The failing cases of the review pass with it (commit 015e966, schematic,
  the review's decks): seed 1 at tt after a 10 ms ramp, all twelve seeds
  at ss with low-sheet rppd, 1.08 V and 85 °C after ramps of 500 us, 700
  us, 1 ms and 2 ms, six seeds at slow_cold after 1 ms and 10 ms ramps,
  every one within 1 % at the end of the ramp, and the nominal sag with a
  10 us return at that crossing now settles in 26 us.
- The CI run of that commit then stopped in the restart and skew benches
  at tt and fast_hot with a timestep too small in an extracted npn13G2,
  while the bench held CAS at VDD and XRC (then 1/0.5 um) pulled against
  it. XRC is now 0.5/4 um. With it the restart and skew benches pass at the
  three corners, and the review's cases pass again on commit 40cb116: the
  ramps above with the same seeds, six extracted seeds at the hot crossing
  after a 1 ms ramp (one of them had latched before), and sags there to
  0.6 and 0.8 V with 1 ms down and 1 ms or 10 us back, six seeds each,
  the slowest settling in 34.4 us. The same sags at tt, where seed 1 had
  latched, settle in 21.9 us at most.

``make ramps`` (``sweeps/velin_ramps.toml``, schematic) starts both ranges
from ramps of 10 us to 10 ms and takes them through sags to 0.9, 0.8, 0.7
and 0.6 V (500 us down, 200 us there, 500 us back), at the three corners,
the two crossings of CI and the five crossings of ``make crossings``. In
its configuration ff_res_wcs_low is CI's ff_res_wcs (1.08 V), and
ff_res_wcs is the crossing run's (1.2 V). On commit 40cb116, in a clean
clone, every one of the 100 runs ends at its own VREF and the run ends
SIGNOFF PASS. The slowest settling is 43.8 us after a 10 us ramp (ss,
1.08 V, 85 °C), counted from the end of the ramp, and every sag is within
1 % when the supply is back. The peaks belong to the start-up overshoot
(see its note). The two tables give every run.

.. list-table:: Ramps: settling after the ramp ends (us) / peak over the final value, 0.75 / 0.45 V range (%)
   :header-rows: 1

   * - Corner
     - 10 us
     - 100 us
     - 300 us
     - 1 ms
     - 3 ms
     - 10 ms
   * - tt
     - 34.4 / 50.7 / 117.3
     - 3.9 / 0.0 / 13.2
     - 0.0 / 1.5 / 0.6
     - 0.0 / 2.4 / 0.6
     - 0.0 / 1.7 / 0.5
     - 0.0 / 0.6 / 0.5
   * - slow_cold
     - 39.1 / 32.1 / 112.8
     - 19.9 / 31.1 / 109.9
     - 0.0 / 4.8 / 68.3
     - 0.0 / 0.2 / 33.8
     - 0.0 / 0.0 / 10.3
     - 0.0 / 0.0 / 0.4
   * - fast_hot
     - 35.8 / 31.6 / 52.4
     - 0.4 / 1.0 / 0.9
     - 0.0 / 6.4 / 1.0
     - 0.0 / 4.4 / 1.2
     - 0.0 / 1.5 / 1.3
     - 0.0 / 0.3 / 1.3
   * - ff_res_wcs_low
     - 38.5 / 48.2 / 88.7
     - 1.4 / 0.0 / 0.0
     - 0.0 / 0.5 / 0.7
     - 0.0 / 0.5 / 0.6
     - 0.0 / 0.1 / 0.6
     - 0.0 / 0.0 / 0.6
   * - ss_res_bcs_hot
     - 40.2 / 0.0 / 14.6
     - 15.5 / 0.0 / 1.5
     - 0.0 / 7.8 / 0.4
     - 0.0 / 5.3 / 0.4
     - 0.0 / 2.4 / 0.4
     - 0.0 / 1.0 / 0.3
   * - ss_low_cold
     - 35.7 / 29.1 / 109.0
     - 16.2 / 25.5 / 101.8
     - 0.0 / 1.4 / 62.2
     - 0.0 / 0.9 / 29.7
     - 0.0 / 0.5 / 6.8
     - 0.0 / 0.0 / 0.4
   * - ff_low_hot
     - 39.2 / 0.0 / 0.0
     - 0.6 / 1.0 / 0.8
     - 0.0 / 5.2 / 1.0
     - 0.0 / 4.3 / 1.3
     - 0.0 / 1.6 / 1.4
     - 0.0 / 0.4 / 1.7
   * - ff_res_wcs
     - 37.0 / 70.9 / 168.8
     - 0.0 / 0.3 / 0.2
     - 0.0 / 0.4 / 0.8
     - 0.0 / 0.4 / 0.7
     - 0.0 / 0.0 / 0.7
     - 0.0 / 0.0 / 0.7
   * - ss_res_bcs
     - 34.1 / 33.8 / 83.7
     - 10.2 / 7.3 / 29.5
     - 0.0 / 2.0 / 12.7
     - 0.0 / 6.6 / 0.5
     - 0.0 / 4.9 / 0.5
     - 0.0 / 3.1 / 0.5
   * - ss_low_hot
     - 43.8 / 0.0 / 11.4
     - 19.9 / 3.9 / 8.3
     - 0.0 / 5.1 / 8.4
     - 0.0 / 6.3 / 0.4
     - 0.0 / 2.8 / 0.4
     - 0.0 / 1.2 / 0.4

.. list-table:: Sags: settling after the supply is back (us) / peak after the sag begins, 0.75 / 0.45 V range (%)
   :header-rows: 1

   * - Corner
     - 0.9 V
     - 0.8 V
     - 0.7 V
     - 0.6 V
   * - tt
     - 0.0 / 0.0 / 0.4
     - 0.0 / 3.1 / 0.6
     - 0.0 / 2.5 / 0.6
     - 0.0 / 2.4 / 0.6
   * - slow_cold
     - 0.0 / 0.0 / 0.4
     - 0.0 / 0.1 / 0.4
     - 0.0 / 0.1 / 0.4
     - 0.0 / 0.2 / 3.8
   * - fast_hot
     - 0.0 / 0.1 / 0.3
     - 0.0 / 1.7 / 0.6
     - 0.0 / 4.2 / 1.3
     - 0.0 / 4.8 / 7.5
   * - ff_res_wcs_low
     - 0.0 / 0.0 / 0.3
     - 0.0 / 0.1 / 0.6
     - 0.0 / 0.4 / 0.6
     - 0.0 / 0.4 / 2.4
   * - ss_res_bcs_hot
     - 0.0 / 1.9 / 0.2
     - 0.0 / 3.3 / 0.4
     - 0.0 / 4.1 / 0.4
     - 0.0 / 4.9 / 0.4
   * - ss_low_cold
     - 0.0 / 0.2 / 0.4
     - 0.0 / 0.7 / 0.4
     - 0.0 / 0.8 / 8.7
     - 0.0 / 0.9 / 0.4
   * - ff_low_hot
     - 0.0 / 0.0 / 0.2
     - 0.0 / 0.7 / 0.5
     - 0.0 / 3.2 / 1.3
     - 0.0 / 4.0 / 8.0
   * - ff_res_wcs
     - 0.0 / 0.0 / 0.4
     - 0.0 / 0.1 / 0.7
     - 0.0 / 0.4 / 1.0
     - 0.0 / 0.4 / 7.0
   * - ss_res_bcs
     - 0.0 / 2.6 / 0.5
     - 0.0 / 6.9 / 0.5
     - 0.0 / 6.7 / 0.5
     - 0.0 / 6.6 / 0.5
   * - ss_low_hot
     - 0.0 / 1.1 / 0.2
     - 0.0 / 3.9 / 0.4
     - 0.0 / 4.9 / 0.4
     - 0.0 / 5.7 / 0.4

The sweep's two sample rows take the 1 ms and 10 ms ramps and the sags to
0.8 and 0.6 V over six seeds at tt, slow_cold and the hot crossing. Run
corner by corner on commit 93454ef (``signoff sim sweeps/velin_ramps.toml
ramps --corner NAME --at ramp=1m,10m --samples 6``, and the same for sags),
every one of the 72 sample runs is within 1 % of its own VREF when the
ramp ends or the supply is back, and each part's VREF after the sag
matches its value before it within 0.1 %. On commit ea788b5 the post
script still took the nominal window as its proof of a started circuit,
and two seeds at the hot crossing stopped at their own VREF of 0.849 V,
above 0.84 V. The ramp and sag benches now take the AC benches' band and
compare VREF before and after a sag.

On the circuit of commit 6e5ab6b, before the start-up change, the same
100 nominal runs also ended at their VREF (slowest 45.8 us). The nominal
runs could not show the offset-decided state above, which only mismatch
seeds reached.

PSRR at the hot low-supply crossing over mismatch
-------------------------------------------------

``signoff sim signoff/velin_crossings.toml psrr --corner ss_res_bcs_hot
--samples 12`` on commit bd9eb08 gave 38.9 and 38.7 dB in two samples, and
two more found no operating point. The servo pair above is the device that
left its region. With 38 mV between its drain and source at the nominal
point, a few millivolts of mismatch put it in triode, and the servo's gain
and with it the cascodes' hold on the core units' V_SD were lost.

After the servo change the same 12 samples (commit 6e5ab6b) read 45.2 to
48.1 dB where they printed a figure, and each reached its operating point.
Five samples still stopped, because their VREF at the operating point lay
at 0.8425 to 0.8491 V, above the 0.84 V window that the post script took as
its proof of a started circuit. Mismatch moves VREF by 1.1 % per sigma, and
the nominal VREF at that crossing is 0.834 V.

- Fix: the psrr and stb benches judge a started circuit by the R1 drop and
  by VREF within 20 % of the range's value (0.6 to 0.9 V and 0.36 to
  0.54 V). Every other state of the cell lies far outside that band (VREF
  within a few millivolts of VDD when GP is railed, near VSS with the core
  off). The VREF window stays a row of its own on the startup and rsel
  benches, at the nominal corners, and the per-part VREF is recorded by
  ``make vref-mismatch``.
- crossing_psrr now runs over 10 samples at both crossings. On commit
  6b20b8e: 48.41 to 49.12 dB at ff with high-sheet rppd, and 44.57 to
  48.08 dB at ss with low-sheet rppd and 85 °C, every sample at its
  operating point (``signoff sim signoff/velin_crossings.toml psrr --corner
  NAME --samples 10``). In the CI run of commit 40cb116 the row reads 48.44
  to 49.14 dB and 44.60 to 48.12 dB.
- The stb bench reaches its operating point in every one of 10 samples at
  both crossings (cells of commit 40cb116): amplifier loop 64.3 to 65.4°
  at ff with high-sheet rppd and 60.3 to 61.0° at the hot crossing, servo
  81.1 to 83.5° and 80.5 to 83.2°.
- Over 100 samples (``make vref-mismatch``, commit 40cb116) VREF at the hot
  crossing spans 0.8054 to 0.8522 V in the 0.75 V range, and 22 parts lie
  above 0.84 V. At ff with high-sheet rppd it spans 0.6449 to 0.6874 V,
  and 8 parts lie under 0.66 V. The datasheet gives both ranges. The window
  rows stay on the nominal part.

The settle before the hinted Newton point of the AC benches was cut from
800 to 500 us. At 300 us tt and slow_cold gave their former figures, but
the servo's compensation node at fast_hot and at ff with high-sheet rppd
lay 109 to 123 mV from rest, and Newton refused the hints. At 500 us
fast_hot and both crossings gave the figures of the 800 us settle within
0.001 dB and 0.001°.

Start-up overshoot
------------------

The ramp bench prints the peak of VREF over its final value after a 10 us
and after a 1 ms supply ramp, in both ranges, and the startup_overshoot
row holds the worse of the four to 10 %. It misses at every corner and
crossing. On the cells of commit 6e5ab6b (extracted core at the corners,
schematic at the crossings, ``signoff sim CONFIG ramp``):

.. list-table:: Peak over the final value, 0.75 V / 0.45 V range
   :header-rows: 1

   * - Corner
     - 10 us ramp
     - 1 ms ramp
   * - tt
     - 55.8 / 155.9 %
     - 8.9 / 36.2 %
   * - slow_cold
     - 33.8 / 119.1 %
     - 12.0 / 57.0 %
   * - fast_hot
     - 79.3 / 189.4 %
     - 11.5 / 30.0 %
   * - ff_res_wcs
     - 56.2 / 153.8 %
     - 0.5 / 0.6 %
   * - ss_res_bcs_hot
     - 23.8 / 100.0 %
     - 19.8 / 0.4 %

With the start-up's watch on a railed GP (see the note on the second
operating point) the CI run of commit 40cb116 reads lower peaks, but
still far over the row:

.. list-table:: Peak over the final value, 0.75 V / 0.45 V range, commit 40cb116
   :header-rows: 1

   * - Corner
     - 10 us ramp
     - 1 ms ramp
   * - tt
     - 50.5 / 113.0 %
     - 7.7 / 33.0 %
   * - slow_cold
     - 31.8 / 111.6 %
     - 7.1 / 43.2 %
   * - fast_hot
     - 30.3 / 50.6 %
     - 4.6 / 30.1 %
   * - ff_res_wcs
     - 48.2 / 88.7 %
     - 0.5 / 0.6 %
   * - ss_res_bcs_hot
     - 0.0 / 14.6 %
     - 5.3 / 0.4 %

Two mechanisms make these peaks.

- After a fast ramp, KICK rises slowly through the weak pull-up into its
  2.7 pF, so the injector only pulls GP some 10 us after the ramp. It
  then takes GP to 0.63 V at tt (0.76 V settled), every GP unit carries
  several times its current, the supply current reaches about 30 uA and
  VREF runs to 1.165 V. The comparator can only let KICK fall once ISNK
  carries current, and ISNK stays near 7 mV until about 20 us, because it
  drives about 1000 um² of gate. The undershoot to 0.41 V that follows
  comes from the CTAT share arriving last: until ISNK settles the units
  carry mostly I_P.
- During a slow ramp, while VDD is about 0.7 to 0.9 V, the cascoded core
  units run out of headroom and the OTA drives GP to its low rail. The
  output units have no cascode and pull VREF up towards VDD. In the 0.45 V
  range VREF follows VDD until the core takes over near 0.72 V at tt, and
  peaks there. This is the mirror's and the OTA's behaviour below the
  supply range, and no change to the start-up alone reaches it.

We tried nine start-up circuits on working copies of commit 6e5ab6b (a
helper's runs of the ramp stimulus on the extracted core, 10 us ramp at tt
unless stated):

1. A GC injector (0.5/2 um, pulling GC from KICK) beside the GP injector:
   +53.3 %, the GP injector still dominated.
2. The GC injector alone: +9.1 %. The injected GC current raises I_C, so
   every unit carries more for as long as KICK is high.
3. The GP injector cut to 0.5/2 um with the GC injector: +23.5 %.
4. A GC injector of 0.5/4 um alone: the best on the ramp (+2.1 / +19.4 %
   at tt, +14.5 / +27.6 % at slow_cold, 0 / +9.0 % at fast_hot), but after
   CAS was released from VDD in the restart and skew benches at tt, KICK
   rose to 0.64 V, ISNK to 0.95 V and the sinks outran the units, so A and
   B stayed at VSS.
5. The comparator's limiter cut to 2/16 um to unload ISNK, on 2 and 4:
   +42 % and +35 %, and VREF moved by +0.15 %, the injector left partly on.
6. A smaller KICK capacitor (26, 10 and 36 um square) on 4: +42, +72 and
   +24 % in the 0.45 V range. A faster KICK lets the injection run ahead
   of the core.
7. KICK as a diode with mirrored injectors on GP and GC: +54 to +56 %. KICK
   fell quickly, but the servo then held CAS high and the OTA held GP low,
   with VREF at 1.14 V for about 15 us.
8. KICK as a diode with GC mirrors only: +36 to +39 %, from the OTA's slow
   reversal (about 0.02 to 0.03 V/us, 0.24 uA of tail current into its
   70 x 70 um Miller capacitor).
9. The GC injector of 4 with a 0.3/16 um diode that bounds KICK: +7.9 /
   +20.7 % at tt, +26.9 / +56.6 % at slow_cold, 0 / +4.6 % at fast_hot,
   +6.6 / +17.9 % at ff_res_wcs and +17.1 / +43.8 % at ss_res_bcs_hot, with
   the restart and skew rows met. The 0.45 V TC at fast_hot rose to
   99.27 ppm/°C (46.6 before), which points at an injector left slightly
   on at 85 °C, and the slow ramps kept their peaks (+9.1 / +37.8 % at tt,
   +8.7 / +49.1 % at slow_cold).

None of them meets the row, and the best one harms the TC, so the
start-up of that time stayed and the row went into the pending list. The
next two notes mend the two mechanisms: the fast start by a release that
follows the sense current, and the slow ramp by a clamp that holds VREF
low while the OTA lacks headroom.

Start-up released by the sense current
--------------------------------------

A trace of the 10 us ramp at tt (architecture review, schematic) showed
the injector still pulling GP 0.1 V below its settled value while B already
sat 270 mV above A. The comparator's limiter XSL (8/64 um) had its gate on
ISNK, which drives about 1000 um² of sink gates and is the last node of the
cell to come up, so KICK could only fall once the CTAT side carried
current. Mending it took four steps and one attempt that was taken out,
each run on the ramp bench with its EN
restarts (extracted core) unless stated.

1. XSL is gone, and XSM, a 1/4 um copy of the sense diode, pulls KICK down
   by itself. The injector now fades as soon as the sense unit carries
   about a quarter of I_P, and ISNK lost 512 um² of NMOS gate. The 10 us
   ramp no longer overshoots at tt (0.05 / 0.03 % in the 0.75 / 0.45 V
   range, 50.5 / 113.0 % before), but every EN restart still peaked at 12
   to 20 %, and the 20 us EN low of the restart bench at 16.8 % (0.0 %
   before).
2. Cause, traced with every node saved after a 200 us EN low in the
   0.45 V range: EN low left CAS at VDD, and on EN high XKC pulled it to
   0.5 V while the servo had no bias. The servo's OUT1 followed CAS down
   through the compensation capacitor (1.19 to 0.64 V). When IBIAS arrived
   the second stage was fully on, and when XKC and XRC let go it threw CAS
   up to 0.78 V in 1 us. The cascodes starved the core units, the OTA
   lowered GP by 8.5 mV to make up for them and the uncascoded output units
   took VREF to 0.520 V (+15.6 %). With the limiter the hold had lasted
   long enough for OUT1 to recover. Fix: a servo hold. In the start-up
   block FREE is pulled up by two stacked 0.3/30 um PMOS and pulled down
   from KICK and RG, and in the servo XMH holds OUT1 at VDD while FREE is
   low, so the servo keeps no charge from a forced CAS. EN restarts then
   peaked at 0.45 % at most at tt, slow_cold and fast_hot.
3. At ff and 85 °C the leakage of the pull-downs through the weak pull-up
   took FREE 0.19 V under VDD, XMH (then 1/0.5 um) leaked into OUT1 and
   DB sat 54 mV under VREF, which undoes the cascode servo. XFK is now a
   stacked pair, XFR is 0.5/4 um and XMH 0.5/4 um. DB then sits within
   0.3 mV of VREF, as it does without XMH, and FREE 71 mV under VDD.
4. One variant of step 3 (XMH as two stacked 1/0.5 um devices) stopped at
   fast_hot after a plain 10 us ramp with VREF at 0.275 V: GP a third of
   the way on, the ctat loop near leakage level (Y at 0.185 V, ISNK at
   0.258 V), IBIAS at 0.137 V, B 27 mV under A and KICK at 33 mV, because
   the sense unit carried more than the release current. The limiter on
   ISNK had held the injector on in such a state. We tried three guards,
   each on the ramp bench at tt and slow_cold:

   - A CTAT condition on the release again, from GC instead of ISNK (XCR
     1/8 um on GC into a 1/4 um diode, XSL 4/4 um in series with XSM). It
     started the stuck variant, but the injector again outlived the PTAT
     current, by the 2 us that the ctat loop takes to form: the 10 us ramp
     peaked at 14.8 % and the EN restarts at 29 to 38 % at tt in the
     0.45 V range.
   - A CTAT kick: while ISNK was low, a 0.3/60 um NMOS follower from VDD
     sourced about 0.1 uA into Y, which starts the ctat loop and the
     OTA's bias. It started the stuck variant in 36 us, but it biased the
     OTA within 2 us of EN, before KICK had pulled CAS down from VDD, and
     the OTA lowered GP against the starved core units: 46 / 69 % after
     the 50 us EN low at tt. With CAS pulled to VSS during power-down as
     well, the EN restarts still peaked at 6.8 % at tt and 9.6 to 14.7 %
     at slow_cold in the 0.45 V range, because the biased OTA then pulls
     GP down by itself.
   - The same kick enabled by a thirty-second of a GP unit, so that it
     could only act once the units conduct. In the stuck state that
     fraction carried too little to beat the ISNK copy, and the variant
     stayed stuck.

   None of the guards is in the cell. The landed sizes (XMH 0.5/4 um)
   start at every corner and crossing. A transient of the landed cell at
   fast_hot begun from the node voltages of the stuck state (``uic``)
   reached its VREF within 60 us, but so did the stuck variant itself,
   because the devices' internal nodes start from zero, so this shows only
   that the state is not a strong attractor. It is a risk that the
   limiter used to cover and that now rests on the runs of the ramp and
   sag sweep and of the design review, which cover ramps, sags, EN cases
   and mismatch samples.

5. The review of the clamp found a 300 us ramp at ss_res_bcs_hot
   (``sweeps/velin_ramps.toml``, schematic) peaking at 40.2 % in the
   0.45 V range, at VDD 0.81 V, with the clamp off. Traced with every node
   saved: the unbiased servo left CAS 0.3 to 0.45 V under VDD through the
   ramp, because its second stage leaked up against an M7 with no bias,
   and KICK, which the sense current now releases early, no longer held
   CAS down through XKC. When the core came up, the cascodes starved the
   core units and the OTA lowered GP to 0.29 V. The same ramp read 43.0 %
   with the servo hold disabled and 0.4 % with the start-up and servo of
   commit 13e3398, whose limiter kept KICK high until ISNK carried current.
   We tried a servo bias watch: NOBIAS, pulled up by a stack like KICK's
   and down by a 4/8 um copy of the IBIAS diode, held CAS low (XBC) and the
   servo off (XFB) until IBIAS carried its current. The same ramp then
   peaked at 0.5 % (7.7 % in the 0.75 V range, 7.8 % on commit 13e3398),
   the ramp bench at the three corners at 2.8 % at most and ``make ramps``
   at 7.7 % at most. But with both the watch and the clamp in the mirror,
   ngspice's source stepping no longer found the operating point of the
   stb bench at fast_hot (every one of its seven operating points fell
   back to a transient one), while either alone converged. The AC benches
   refuse a transient operating point (see "AC runs from a transient
   operating point"), so the watch was taken out again (commit after
   ea93f18) and the 300 us case is open (see "Overshoot after a 300 us
   ramp").

With the low-supply clamp of the next note as well, the ramp bench
(``signoff sim signoff/velin.toml ramp --corner C``, extracted core at the
corners, ``signoff/velin_crossings.toml`` with the schematic at the
crossings) reads, on the cells of commit c46c308:

.. list-table:: Peak over the final value, 0.75 / 0.45 V range (%)
   :header-rows: 1

   * - Corner
     - 10 us ramp
     - Worst EN restart
     - 1 ms ramp
   * - tt
     - 0.44 / 0.00
     - 0.44 / 0.00
     - 1.23 / 1.89
   * - slow_cold
     - 0.26 / 0.00
     - 0.26 / 0.00
     - 0.61 / 1.83
   * - fast_hot
     - 0.27 / 0.00
     - 0.35 / 0.00
     - 2.64 / 2.77
   * - ff_res_wcs
     - 0.20 / 0.00
     - 0.20 / 0.00
     - 0.16 / 0.64
   * - ss_res_bcs_hot
     - 0.20 / 0.00
     - 0.23 / 0.00
     - 5.34 / 0.39

Every copy ends at the VREF of its first start. The restart and skew rows
hold at the three corners, the slowest being 49.1 us (skewed sinks at
slow_cold).

The ramp bench at slow_cold once stopped 21 us after the EN edge that
ends the 200 us low, with a timestep too small in an extracted npn13G2.
It ran through with a 1 us maximum step, but the same step coarsened the
EN restarts, so the bench now takes steps of at most 0.2 us, as the tool
notes advise for such stops. It takes about 12 minutes at a corner.

The 512 um² that left ISNK had drawn 1.5 nA at tt, 5.5 nA at fast_hot and
0.3 nA at slow_cold. The gates that remain on ISNK draw 0.92, 3.2 and
0.22 nA, that is 0.19, 0.94 and 0.04 % of the sink current
(``signoff sim sweeps/velin_sweeps.toml settled --corner C``, schematic,
replicas of each gate at its own drain voltage). VREF at tt rose from
0.75024 V to 0.75138 V. The gate current had been cancelling part of the
curvature at the hot end, so the TC moved where the review predicted. The
table gives it with the clamp in place. We did not
recentre the split, because VREF stays inside every window and the TC
under every limit.

.. list-table:: VREF and TC before (CI run of commit 40cb116) and after (tc runs of ``make datasheet`` at commit ebaf9f2), 0.75 / 0.45 V range
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - VREF at tt, 0.75 V range
     - 0.75024 V
     - 0.75138 V
   * - TC at tt, extracted core
     - 33.9 / 33.1 ppm/°C
     - 38.7 / 37.9 ppm/°C
   * - TC at slow_cold, extracted core
     - 28.6 / 18.4 ppm/°C
     - 28.1 / 18.2 ppm/°C
   * - TC at fast_hot, extracted core
     - 40.7 / 43.9 ppm/°C
     - 53.0 / 56.6 ppm/°C
   * - TC at ff_res_wcs, schematic
     - 85.5 / 73.1 ppm/°C
     - 92.4 / 77.5 ppm/°C
   * - TC at ss_res_bcs_hot, schematic
     - 72.0 / 83.1 ppm/°C
     - 74.7 / 86.1 ppm/°C

Without the clamp the TC at fast_hot read 55.7 / 60.7 ppm/°C (review of
the clamp), so the gate current that left ISNK raised it by about
15 ppm/°C and the clamp's leakage took back about 3.

The injector failure that the limiter was once sized for ("Injector left
half on at ff and -20 °C") did not return: at ff, 1.32 V and -20 °C KICK
settles at 24 mV and FREE 3.6 mV under VDD (settled bench with
``--at temp=-20``, cells of commit c46c308), and the first review's
restarts with skewed sinks found no relaxation.

With the new start-up the AC benches at fast_hot failed on their
operating point. With GP damped, the amplifier now brings GP in at a few
mV/us after the injector lets go, so VREF came down from 15 % over and
still moved by 0.5 mV/us at the end of the 500 us settle, and the hints
were off. The settle is now 1.2 ms, after which VREF moves by 10 uV/us.
Newton still needs source stepping at fast_hot, as it always has (see
"AC runs from a transient operating point"), and the first operating
point then converged while the one that each AC analysis solves again,
from the state that the first left behind, failed and fell back to a
transient one. Each AC analysis is now preceded by ``reset``, so it
solves its point as the first time, and the stb bench sets every probe
again after the reset.

Slow-ramp overshoot
-------------------

After a 1 ms supply ramp VREF peaked 33.0 % over its value at tt, 43.2 %
at slow_cold and 30.1 % at fast_hot in the 0.45 V range on the extracted
core (CI run of commit 40cb116), and the schematic stayed at 0.45 V at tt
but peaked 33.8 % at slow_cold. The start-up changes above left these
peaks as they were.

- Cause, traced at tt in the 0.45 V range at 600 us (VDD 0.72 V, runs on
  cells of commit 13e3398): the OTA's NMOS pair sits on A and B (about
  0.58 V), so its tail is near 0.33 V and OUT1 lies within 5 mV of it. The
  pair is in triode and the first stage has no gain, so GP is set by the
  second stage alone (M6 against the IBIAS copies), not by B - A. More
  unit current raises A, B, the tail and OUT1, which weakens M6 and lowers
  GP further. On the extraction GP landed 0.46 V under VDD, every unit
  carried 1.4 times its current and VREF read 0.596 V. On the schematic GP
  landed 0.42 V under VDD and VREF read 0.368 V. The OTA takes over once
  VDD - A exceeds about 0.2 V.
- Why the extraction differs: a schematic with the OTA pair split into
  two 8/16 um devices and the load into two 2/8 um devices, as they are
  drawn, peaks at 33.4 %, as the extraction does (32.9 %). Without its
  wire capacitors the extraction still peaks at 33.3 %, so the drawn split
  decides which way GP drifts, by a few tens of mV of threshold.
- The output units' extra V_SD over the core units (the servo rails in
  the 0.45 V range) adds at most about 8 %. The railed-GP watch does not
  trip (RG 0.06 V), because GP is not railed.

Three attempts, all in the mirror block, run on the ramp bench (extracted
core) with the start-up of commit 13e3398:

1. A PMOS on A against an IBIAS sink detects a low VDD - A, and an
   inverter drives an NMOS that holds VREF low: 0.84 / 1.60 % after the
   1 ms ramp at tt and 0.20 / 0.15 % at slow_cold, but 4.52 / 29.91 % at
   fast_hot, because the PMOS threshold alone falls with process and
   temperature. The clamp let go at VDD - A of 0.14 V at fast_hot against
   0.35 V at slow_cold. The slow_cold run first stopped with a timestep
   too small in an extracted Q1 as the clamp engaged during the sag, and
   ran through with a 0.2 us maximum step.
2. The same shunt with a detector that copies the OTA's input stage: XHF
   (2/2 um follower on A) gives the pair's V_GS, XHS (1/8 um PMOS) sees
   VDD less that level against an IBIAS sink, and the clamp lets go near
   VDD - A = 0.21 to 0.26 V at every corner. 1.20 / 1.98 % at tt,
   0.61 / 1.88 % at slow_cold, 3.30 / 2.89 % at fast_hot, 0.14 / 0.68 % at
   ff_res_wcs and 5.34 / 0.39 % at ss_res_bcs_hot. Restart, skew, start-up,
   PSRR, margins and TC at tt moved by less than their printed digits; the
   supply current rose by 0.21 uA to 11.23 uA. At the hot crossing the
   PSRR over 10 samples read 42.85 to 47.04 dB against 44.60 to 48.13 dB,
   with the nominal figure unchanged to 0.001 dB. The seven new devices
   take their own mismatch draws, so each seed is another part and the two
   sets differ as two sets of ten parts do.
3. The detector of attempt 2 driving a PMOS pull-up on GP instead of the
   shunt, at fast_hot only: 28.9 / 4.6 % (0.5/4 um) and 41.6 / 4.6 %
   (2/1 um). It only limits A to VDD less the threshold, and VREF still
   overshoots when the limit lets go. Dropped.

Attempt 2 is in the mirror (LOW-SUPPLY CLAMP). Below VDD = A + 0.22 to
0.26 V, which is about 0.8 V at tt and 0.9 V at slow_cold and under the
supply range, VREF is now held near VSS instead of drifting, which the
datasheet's VREF against VDD shows. XHV, an NMOS on VREF, leaks while it is
off, and its share shows in the TC at fast_hot.

Ramp and sag sweep after the start-up changes
---------------------------------------------

``make ramps`` on commit ebaf9f2 (clean clone, schematic) starts both
ranges from ramps of 10 us to 10 ms and takes them through sags to 0.9,
0.8, 0.7 and 0.6 V at the ten corners and crossings of the sweep, and the
slowest ramps and deepest sags over six seeds at three of them. It ends
SIGNOFF PASS: all 100 nominal and 72 seeded runs end at their own VREF.
The slowest settling is 35.4 us after a 10 us ramp at slow_cold, and every
sag is within 1 % when the supply is back. Every peak stays under 10 %
except after a 300 us ramp in the 0.45 V range at ss with 1.08 V and
85 °C: 40.2 % with low-sheet rppd and 47.0 % with typical rppd (the case
of step 5 of the start-up note, open, see "Overshoot after a 300 us ramp"). The highest peak after a sag is
5.7 %, and the highest of the seeded runs 7.0 % (ss_res_bcs_hot, 1 ms
ramp, seed 4).

.. list-table:: Ramps: settling after the ramp ends (us) / peak over the final value, 0.75 / 0.45 V range (%), commit ebaf9f2
   :header-rows: 1

   * - Corner
     - 10 us
     - 100 us
     - 300 us
     - 1 ms
     - 3 ms
     - 10 ms
   * - tt
     - 23.7 / 0.5 / 0.0
     - 0.0 / 0.9 / 0.3
     - 0.0 / 0.6 / 0.7
     - 0.0 / 1.0 / 0.6
     - 0.0 / 0.8 / 0.5
     - 0.0 / 0.4 / 0.5
   * - slow_cold
     - 35.4 / 0.3 / 0.0
     - 16.5 / 0.3 / 0.0
     - 0.0 / 0.3 / 0.4
     - 0.0 / 0.1 / 0.4
     - 0.0 / 0.0 / 0.4
     - 0.0 / 0.0 / 0.4
   * - fast_hot
     - 19.8 / 0.3 / 0.0
     - 0.0 / 2.4 / 1.3
     - 0.0 / 3.0 / 1.5
     - 0.0 / 2.6 / 1.4
     - 0.0 / 0.8 / 1.4
     - 0.0 / 0.0 / 1.1
   * - ff_res_wcs_low
     - 25.5 / 0.2 / 0.0
     - 0.0 / 0.6 / 0.5
     - 0.0 / 0.4 / 0.8
     - 0.0 / 0.2 / 0.7
     - 0.0 / 0.0 / 0.6
     - 0.0 / 0.0 / 0.6
   * - ss_res_bcs_hot
     - 29.6 / 0.2 / 0.0
     - 6.0 / 0.2 / 0.0
     - 0.0 / 8.7 / 40.2
     - 0.0 / 5.3 / 0.4
     - 0.0 / 2.4 / 0.4
     - 0.0 / 1.0 / 0.3
   * - ss_low_cold
     - 32.1 / 0.4 / 0.0
     - 13.2 / 0.4 / 0.0
     - 0.0 / 0.3 / 0.4
     - 0.0 / 0.4 / 0.4
     - 0.0 / 0.3 / 0.4
     - 0.0 / 0.0 / 0.4
   * - ff_low_hot
     - 26.1 / 0.3 / 0.0
     - 0.6 / 1.9 / 1.1
     - 0.0 / 2.2 / 1.5
     - 0.0 / 2.3 / 1.4
     - 0.0 / 0.8 / 1.3
     - 0.0 / 0.1 / 1.1
   * - ff_res_wcs
     - 21.9 / 0.3 / 0.0
     - 0.0 / 1.0 / 0.6
     - 0.0 / 0.4 / 0.9
     - 0.0 / 0.1 / 0.8
     - 0.0 / 0.0 / 0.8
     - 0.0 / 0.0 / 0.7
   * - ss_res_bcs
     - 26.7 / 0.5 / 0.0
     - 3.9 / 0.5 / 0.0
     - 0.0 / 1.4 / 0.5
     - 0.0 / 3.5 / 0.5
     - 0.0 / 4.3 / 0.5
     - 0.0 / 3.1 / 0.5
   * - ss_low_hot
     - 33.4 / 0.3 / 0.0
     - 10.3 / 0.3 / 0.0
     - 0.0 / 6.6 / 47.0
     - 0.0 / 6.1 / 0.4
     - 0.0 / 2.8 / 0.4
     - 0.0 / 1.2 / 0.4


An earlier run of the sweep on commit ea93f18, with the servo bias watch,
had its highest peak at 7.7 % (the 300 us ramp at ss_res_bcs_hot in the
0.75 V range). Two of its seeded sags to 0.6 V (tt seed 1, slow_cold
seed 2) stopped with a timestep too small in Q1_1, and with a 0.2 us
maximum step (the deck's ``tran`` line changed in the run's clone) both
ran through and ended at their VREF. The run of commit ebaf9f2 had no such
stop.

Overshoot after a 300 us ramp
-----------------------------

After a 300 us supply ramp to 1.08 V at ss and 85 °C, VREF peaks 47.0 %
over its value in the 0.45 V range with typical rppd and 40.2 % with
low-sheet rppd (``make ramps`` at commit ebaf9f2). With high-sheet rppd
and cmim (wcs) it peaks 52.9 %, and 0.5 to 52.8 % over six seeds
(``signoff sim sweeps/velin_ramps.toml ramps --at ramp=300u`` on commit
6e1f138, with a corner ss_res_wcs_hot added to a working copy of the
sweep, schematic). We traced the
typical-rppd case with every node saved (the ramps deck of
``sweeps/velin_ramps.toml`` run by hand on the cells of commit 8687156,
schematic):

- KICK never rose above 0.15 V on this ramp, because the sense current
  pulled it down as fast as its weak pull-up raised it, so neither the
  injector nor XKC acted. FREE stayed high, and the servo, with IBIAS at 40
  to 120 mV, left CAS about 0.3 V under VDD (0.485 V at VDD = 0.78 V).
- The core came up by itself between 215 and 230 us, at VDD = 0.78 to
  0.83 V. With CAS that high the cascodes starved the core units, B stayed
  under A and the OTA took GP down to 0.33 V to make up for them. The
  output units have no cascode, so VREF reached 0.716 V at 232 us (+47 %)
  before the servo, biased by then, had slewed CAS down to 0.20 V.

Every attempt was judged on the 300 us ramp at ss_low_hot and
ss_res_bcs_hot in the 0.45 V range, on working copies (``signoff sim
sweeps/velin_ramps.toml ramps``, schematic). The stb and psrr figures
below are from ``signoff sim signoff/velin.toml`` on the extracted core.

1. The servo bias watch of step 5 of "Start-up released by the sense
   current" (NOBIAS holds CAS low with XBC and the servo off with XFB until
   IBIAS carries its current): 0.5 %, taken out because the stb bench then
   found no operating point at fast_hot.
2. The same watch again, now that the AC benches retry their Newton point
   (commit 4ac2712): all four attempts of the stb bench at fast_hot still
   fell back to a transient operating point.
3. The watch without XFB, so that it only holds CAS: the stb bench at
   fast_hot converged, but the peak read 44.6 % at ss_low_hot and 36.3 %
   at ss_res_bcs_hot. Holding the servo off is what cured the case, and
   only the watch with that hold stopped Newton.
4. A PTAT share of the servo's bias, a 1/8 um PMOS on GP into IBIAS, so
   that the servo is biased as soon as the units conduct: 42.3 % at
   ss_low_hot and 3.2 % at ss_res_bcs_hot, and up to 44.5 % and 16.0 % over
   six seeds. At ss_low_hot the core still came up before the servo had
   slewed CAS down.
5. XCD, a 0.5/16 um NMOS from CAS to VSS with its gate on A, which pulls
   CAS down once A carries a V_BE: 0.56 % at ss_low_hot and 0.51 % at
   ss_res_bcs_hot, at most 0.79 % over six seeds, and at most 3.4 % in
   every run of ``make ramps`` that ran through (commit f8287eb, on a
   branch). Its reviewer broke it
   (design review). XCD carries 0.72 uA at tt and 0.96 uA at slow_cold,
   because A is higher in operation than at the start, and the servo's
   XM6 must supply it (settled decks of the review, schematic). Its g_m rose about tenfold and lifted a loop-gain
   peak near 6.3 MHz above unity at slow_cold: the servo margin read
   -52.4° (stb bench, extracted core), and a 10 us start-up with 2 ns
   steps ended in a limit cycle of 123 mV p-p on CAS (schematic). The supply current at tt read 11.97 uA, and 10 of 30
   mismatch parts drew more than 12 uA.
6. XCD weakened by stacking 4, 8 and 16 copies: 180, 90 and 45 nA at tt,
   but 8.4, 17.8 and 27.1 % at ss_low_hot (hand-run ramps decks,
   schematic). The current that cures the case
   and the current that the servo can carry in operation are a decade
   apart, because a device on A is stronger in operation than at the
   start.

``make ramps`` on the branch with XCD (commit f8287eb, clean clone,
schematic) ran all 100 nominal runs and 66 of the 69 seeded ones to their
VREF. Three seeded sags at slow_cold (to 0.8 V with seeds 2 and 5, to
0.6 V with seed 2) stopped on a timestep too small in a Q1 device as the
core came back, as two seeded sags had on commit ea93f18. The sags deck
now takes steps of at most 0.2 us. With it the three cases and the other
seeds of both sags ran through on that branch and ended at their VREF
(``signoff sim sweeps/velin_ramps.toml sags --corner slow_cold --at
sag=0.8 --samples 6``, and the same at 0.6 V), and on the landed cells
(commit 1d5e319) the sag to 0.6 V at slow_cold ended at its VREF for the
nominal part and all six seeds, peaking at 1.92 % at most.

None of these is in the cell. A cure must act only while the servo is
unbiased and hold the servo off as well, which is attempt 1, and that
needs an operating point that the AC benches can find at fast_hot. The
case is open and stands in the pending list with its figure.

The same mechanism shows in cases that the review of XCD ran on the
landed cells (commit 8687156): at slow_cold an EN rise over 1 ms took VREF
to 1.039 V (+31 %) in the 0.75 V range and 1.007 V (+111 %) in the 0.45 V
range, with CAS at 0.696 V, A at 0.46 V and GP at 0.497 V at 650 us, and
the EN fall over 1 ms peaked at 0.937 V (+18 %). At ss_low_hot a sag to
0.8 V with a 10 us return peaked at 26.0 % and a 100 us dip to 0.9 V at
17.4 %. Every one of them ended at its VREF. With XCD the EN edges read
0.0 % and the two dips 8.4 and 8.1 %, which confirms the mechanism. They
are open with the 300 us case.

TC per part
-----------

``make tc-mismatch`` starts 30 mismatch samples from the ramp at six
temperatures from -20 to 85 °C, at the three corners and the two crossings
of CI, in both ranges (``sweeps/velin_parts.toml``, schematic, because the
tc bench on the extracted core takes about three times as long). Its post
script proves a started circuit by the AC benches' band, so a part whose
VREF leaves the window at one temperature still gets its TC. On commit
40cb116, in a clean clone, every one of the 150 runs printed its TC:

.. list-table:: Box TC over 30 parts, 0.75 V / 0.45 V range (ppm/°C)
   :header-rows: 1

   * - Corner
     - Nominal
     - Median
     - Least
     - Worst part
     - Parts over 100
   * - tt
     - 33.3 / 32.5
     - 42.3 / 36.0
     - 28.1 / 22.2
     - 104.1 / 86.3
     - 1 / 0
   * - slow_cold
     - 29.1 / 18.9
     - 38.2 / 25.8
     - 26.0 / 17.6
     - 111.8 / 58.3
     - 1 / 0
   * - fast_hot
     - 40.0 / 43.2
     - 50.0 / 45.6
     - 32.3 / 25.2
     - 116.7 / 107.0
     - 1 / 1
   * - ff_res_wcs
     - 85.5 / 73.1
     - 89.8 / 71.4
     - 40.7 / 23.9
     - 216.1 / 130.5
     - 11 / 4
   * - ss_res_bcs_hot
     - 72.0 / 83.1
     - 73.1 / 83.5
     - 33.8 / 42.6
     - 139.7 / 139.9
     - 6 / 7

The median lies 5 to 10 ppm/°C above the nominal figure at the three
corners, and the worst part near 100 to 120 ppm/°C, which agrees with the
review's 12 extracted samples a corner (91.8 to 153 ppm/°C at worst). At
the resistor crossings, where the nominal part already uses most of the
limit, a third of the parts miss it in the 0.75 V range at ff with
high-sheet rppd. The same target on the cells of commit 6e5ab6b, before
the start-up change, gave 102.6 / 128.4 ppm/°C at worst at tt. The new
devices take their own mismatch draws, so seed N is another part after the
change, and the two records differ as two sets of 30 parts do. No row
gates the TC per part. A trim of the PTAT share is the planned cure.

After the start-up changes, ``make tc-mismatch`` on commit 4baaa92 (clean
clone, schematic, the same seeds; the servo bias watch of the next commit
is off once IBIAS carries its current and does not enter a TC run) read:

.. list-table:: Box TC over 30 parts, 0.75 V / 0.45 V range (ppm/°C), commit 4baaa92
   :header-rows: 1

   * - Corner
     - Nominal
     - Median
     - Least
     - Worst part
     - Parts over 100
   * - tt
     - 38.1 / 37.3
     - 46.1 / 42.1
     - 30.0 / 22.7
     - 99.4 / 92.2
     - 0 / 0
   * - slow_cold
     - 28.7 / 18.6
     - 38.8 / 29.7
     - 25.9 / 19.2
     - 109.9 / 66.7
     - 1 / 0
   * - fast_hot
     - 52.4 / 55.9
     - 59.7 / 58.4
     - 38.9 / 37.6
     - 112.0 / 116.3
     - 2 / 2
   * - ff_res_wcs
     - 92.4 / 77.5
     - 93.4 / 74.6
     - 51.0 / 35.6
     - 213.7 / 150.4
     - 10 / 6
   * - ss_res_bcs_hot
     - 74.7 / 86.1
     - 76.2 / 88.9
     - 36.0 / 31.0
     - 143.2 / 143.8
     - 6 / 12

Less gate current on ISNK and the clamp's leakage raised the nominal TC at
fast_hot by about 12 ppm/°C and at ff_res_wcs by 7 ppm/°C in the 0.75 V
range. The worst parts moved by less than the spread of two sets of 30,
except at ss_res_bcs_hot in the 0.45 V range, where 12 parts exceed
100 ppm/°C against 7 before.
