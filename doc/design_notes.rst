Design notes
============

Each failure met while the first cut was brought up at tt, with its cause
and the fix. Figures are from the schematic, in runs of the benches under
``benches/`` at tt unless a note says otherwise.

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
- The row stays open. The next attempt is the plan's fallback, a replica
  servo that holds a replica unit's drain at VREF.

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

We ran the startup, stb, psrr and tc benches once outside CI, with the
kit's corner libraries swapped into the bench decks, at crossings that the
locked corners do not cover. All figures are from the schematic.

.. list-table::
   :header-rows: 1

   * - Crossing
     - VREF
     - Start-up
     - pm
     - PSRR
     - TC, 0.75 / 0.45 V
   * - ff, 1.08 V, 85 °C, bcs
     - 0.712 V
     - 43.7 us
     - 61.0°
     - 34.4 dB
     - 42.0 / 43.1 ppm/°C (ff, 1.08 V)
   * - ss, 1.08 V, 85 °C, wcs
     - 0.776 V
     - 56.1 us
     - 66.2°
     - 24.7 dB
     - 36.7 / 23.8 ppm/°C (ss, 1.32 V)
   * - ff with rppd wcs, 1.2 V, 27 °C
     - 0.668 V
     - 45.8 us
     - 63.1°
     - 44.9 dB
     - 98.1 / 52.9 ppm/°C
   * - ss with rppd bcs, 1.2 V, 27 °C
     - 0.837 V
     - 43.8 us
     - 59.7°
     - 31.2 dB
     - 54.7 / 83.4 ppm/°C

The circuit starts everywhere. Resistors against transistors are the
hard case. VREF comes within 8 mV of the 0.66 V and 0.84 V limits, and the
TC of the 0.75 V range reaches 98 ppm/°C at ff with high-sheet rppd. PSRR
is worst at ss, 1.08 V and 85 °C, where the output units have the least
headroom.
