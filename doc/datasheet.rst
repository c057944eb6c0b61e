velin-ref datasheet
===================

velin-ref is a current-mode bandgap reference for the biopotential ADC of
a wearable ECG patch, on IHP SG13G2. A core of npn13G2 devices in a 1:8
ratio makes a PTAT current, an NMOS held at its threshold across an rppd
resistor makes a CTAT current, and a PMOS mirror sums both into an rppd
string. VREF is taken at the top of the string. RSEL shorts a lower
segment of the string and selects 0.45 V in place of 0.75 V. Every figure
is untrimmed.

.. code-block:: text

   EN ──► startup ── pulls GP low and holds CAS low until the sense unit carries I_P

   ptat_core (Q1 16 x 1, Q2 128 x 1, R1) ── A, B ──► ota ── GP ──► mirror, GP units (I_P + I_C each)
   mirror, GP units ── cascodes on CAS ──► A, B, Y, SNS
   mirror, 3 output units ──► VREF ──► string (R_s, tap, RSEL switch) and the load
   servo ── holds DB at VREF through CAS
   ctat (MN1, MN2, R2) ── GC ──► mirror, GC units ──► IBIAS, ISNK ──► sinks at A and B

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - VDD
     - supply
     - 1.08 to 1.32 V, fed through 10 Ω
   * - VSS
     - supply
     - ground
   * - EN
     - input
     - high enables the cell, low powers every branch down
   * - RSEL
     - input
     - low selects 0.75 V, high selects 0.45 V
   * - VREF
     - output
     - reference, for a load of 10 pF and 1 MΩ

Conditions
----------

Every bench feeds VDD through 10 Ω with a 10 us ramp, drives EN and RSEL
through 1 kΩ with real edges, and loads VREF with 10 pF and 1 MΩ. The
corners are listed below. The two crossings are the cases where the
resistors and the transistors pull VREF furthest apart.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - rppd and cmim
     - npn13G2
     - VDD
     - Temperature
   * - tt
     - typical
     - typical
     - typical
     - 1.2 V
     - 27 °C
   * - slow_cold
     - ss
     - wcs
     - wcs
     - 1.08 V
     - -20 °C
   * - fast_hot
     - ff
     - bcs
     - bcs
     - 1.32 V
     - 85 °C
   * - ff_res_wcs (crossing)
     - ff
     - wcs
     - typical
     - 1.08 V
     - 27 °C
   * - ss_res_bcs_hot (crossing)
     - ss
     - bcs
     - typical
     - 1.08 V
     - 85 °C

Characteristics
---------------

The figures come from the CI run on a fresh clone of commit 370436e
(``.ci/run``, which calls ``signoff run`` on every configuration). The
three corners run the extracted velin_core with the mirror, servo and
start-up as schematics. The two crossings run every block as a schematic.
TC and supply rejection at each corner also appear in the plots below,
which come from the datasheet runs.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - tt
     - slow_cold
     - fast_hot
     - ff_res_wcs
     - ss_res_bcs_hot
   * - VREF, 0.75 V range
     - 0.7425 to 0.7575 V at tt, 0.66 to 0.84 V
     - 0.74727 V
     - 0.78027 V
     - 0.70922 V
     - 0.66213 V
     - 0.83847 V
   * - VREF, 0.45 V range
     - 0.4455 to 0.4545 V at tt, 0.396 to 0.504 V
     - 0.44643 V
     - 0.47153 V
     - 0.42048 V
     - 0.40010 V
     - 0.49659 V
   * - TC, box method, -20 to 85 °C, 0.75 V range
     - 100 ppm/°C (40 at tt, stretch)
     - 30.4
     - 35.7
     - 39.3
     - 103.0 (1)
     - 67.8 (2)
   * - TC, box method, -20 to 85 °C, 0.45 V range
     - 100 ppm/°C
     - 25.3
     - 30.6
     - 39.0
     - 85.7 (1)
     - 62.7 (2)
   * - PSRR at 1 kHz, worse range
     - 40 dB minimum
     - 54.3 dB
     - 48.5 dB
     - 51.1 dB
     - 49.1 dB
     - 43.0 dB
   * - Phase margin, amplifier loop
     - 50° minimum
     - 64.0°
     - 67.7°
     - 61.3°
     - 66.8°
     - 62.1°
   * - Phase margin, cascode servo loop
     - 50° minimum
     - 65.5°
     - 72.2°
     - 66.1°
     - 69.2°
     - 80.6°
   * - Phase margin, ctat loop
     - 50° minimum
     - 87.0°
     - 87.7°
     - 86.3°
     - 89.4°
     - 87.1°
   * - Start-up to 1 % from the supply ramp
     - 100 us
     - 45.3 us
     - 51.5 us
     - 44.2 us
     - 48.8 us
     - 49.3 us
   * - RSEL settling to 0.1 %, to 0.45 V / to 0.75 V
     - 20 us (stretch)
     - 12.9 / 20.7 us
     - 11.5 / 20.9 us
     - 11.6 / 21.5 us
     - 9.9 / 24.1 us
     - 15.7 / 16.2 us
   * - Supply current
     - 12 uA at tt
     - 8.87 uA
     -
     -
     -
     -
   * - Model against transistors, -20 to 85 °C, both ranges
     - 1.5 mV
     - 0.052 mV
     - 0.016 mV
     - 0.195 mV
     -
     -

(1) Not printed by the tc bench. VREF falls to 0.6555 V at 85 °C, below
the 0.66 V that the bench holds as proof of a started circuit, so the run
is refused. The figures are the box method applied by hand to the same raw
file. Both TC rows at this crossing are listed as missed.

(2) Printed by the tc bench of the same CI run. The row is not judged,
because the run at the other crossing gave no value.

Mismatch, from the same CI run (30 samples, seeds 1 to 30) and from
``make mismatch`` (300 samples, seeds 1 to 300, commit e86a298):

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - 30 samples
     - 300 samples
   * - VREF sigma over mean at tt, 27 °C
     - 1.5 %
     - 1.22 %
     - 1.08 % (0.72417 to 0.76827 V)
   * - Worst deviation at 1.08 V from VREF at 1.2 V, slow_cold
     - 1 %
     - 0.046 %
     - 0.053 %

Every sample starts at 1.08 V at slow_cold.

Curves
------

The plots and the noise and power-down figures come from ``make
datasheet`` (``velin/datasheet.py``), whose runs are listed in
``doc/datasheet/figures.md`` and named in each plot's caption. The runs
name commit db5f4f9, the working copy in which the datasheet benches were
written. It landed as commit 1814f81, and its cells and benches are the
ones of the CI run above.

.. image:: datasheet/vref_temperature.png

.. image:: datasheet/psrr.png

.. image:: datasheet/loop_gain.png

.. image:: datasheet/startup.png

.. image:: datasheet/rsel.png

.. image:: datasheet/spread.png

Noise
-----

Output noise comes from ``.noise`` on VREF, at the Newton point that a
settled start-up hints (noise run of ``make datasheet``). It is a
small-signal estimate. The kit's rppd model makes noise: the bench checks
one unit against 4kTR at every corner and reads a ratio of 1.00.

.. list-table::
   :header-rows: 1

   * - Corner
     - 1 Hz
     - 10 Hz
     - 1 kHz
     - 0.5 to 150 Hz, 0.75 V range
     - 0.5 to 150 Hz, 0.45 V range
   * - tt
     - 62.8 uV/√Hz
     - 19.9 uV/√Hz
     - 2.45 uV/√Hz
     - 151.0 uV rms
     - 89.7 uV rms
   * - slow_cold
     - 66.5 uV/√Hz
     - 21.1 uV/√Hz
     - 2.47 uV/√Hz
     - 159.5 uV rms
     - 95.6 uV rms
   * - fast_hot
     - 60.6 uV/√Hz
     - 19.2 uV/√Hz
     - 2.60 uV/√Hz
     - 146.2 uV rms
     - 86.2 uV rms
   * - ff_res_wcs
     - 57.9 uV/√Hz
     - 18.4 uV/√Hz
     - 2.37 uV/√Hz
     - 139.4 uV rms
     - 83.8 uV rms
   * - ss_res_bcs_hot
     - 69.8 uV/√Hz
     - 22.1 uV/√Hz
     - 2.75 uV/√Hz
     - 167.8 uV rms
     - 97.9 uV rms

The densities are those of the 0.75 V range. Flicker noise makes 98 to
99 % of the band power at every corner. The PMOS devices give 95 % of it
and the rppd resistors about 0.1 %. At tt in the 0.75 V range the largest contributors
are:

- the B unit of the mirror (XPB, 16/8 um on GP), 39.1 %
- the OTA's first-stage load on the output side (XM4, 4/8 um drawn as two
  halves), 12.8 %
- the same load's diode side (XM3), 12.1 %
- the lower devices of the GC diode and of the sink feed (XPC1 and XPK1,
  4/8 um each), 10.8 % each

With 300 mV of electrode offset digitised against VREF, 151 uV rms on
VREF appears as about 61 uV rms at the ADC input (151 uV x 0.3 V /
0.747 V).

.. image:: datasheet/noise.png

Power-down and supply current
-----------------------------

With EN low every branch is off. The powerdown run of ``make datasheet``
starts the cell from the supply ramp, takes EN low through 1 kΩ, and
reads the supply current at the end of a 400 ms record.

.. list-table::
   :header-rows: 1

   * - Corner
     - Supply current, EN low
     - VREF, EN low
     - Current 1 ms after EN falls, 0.75 V range
   * - tt
     - 4.3 nA
     - 0.02 mV
     - 858 nA
   * - slow_cold
     - 0.15 nA
     - 0.002 mV
     - 1379 nA
   * - fast_hot
     - 107 nA
     - 0.42 mV
     - 107 nA
   * - ff_res_wcs
     - 13.3 nA
     - 0.06 mV
     - 308 nA
   * - ss_res_bcs_hot
     - 12.9 nA
     - 0.08 mV
     - 647 nA

The final current is the same in both ranges. In the 0.45 V range it is
reached within 2 ms at every corner. In the 0.75 V range the current
decays slowly after EN falls, over 9 ms at tt and 310 ms at slow_cold.
The power-down switch pulls CAS to VSS while the servo's second stage,
whose gate floats once the servo loses its bias, still drives CAS, until
that gate drifts up on leakage. The design notes give the node voltages
and two candidate fixes.

The idd_vdd run of ``make datasheet`` starts the cell from a ramp to each
supply level from 1.0 to 1.4 V at tt. The cell starts and settles at
every level of the sweep, 1.0 V included.

.. list-table::
   :header-rows: 1

   * - VDD
     - Supply current, 0.75 V range
     - VREF, 0.75 V range
     - Supply current, 0.45 V range
     - VREF, 0.45 V range
   * - 1.08 V
     - 8.81 uA
     - 0.74702 V
     - 8.72 uA
     - 0.44675 V
   * - 1.20 V
     - 8.88 uA
     - 0.74727 V
     - 8.79 uA
     - 0.44643 V
   * - 1.32 V
     - 8.94 uA
     - 0.74744 V
     - 8.85 uA
     - 0.44621 V

Line regulation over 1.08 to 1.32 V is 1.73 mV/V in the 0.75 V range and
-2.24 mV/V in the 0.45 V range.

.. image:: datasheet/idd_vdd.png

.. image:: datasheet/powerdown.png

Behavioural model
-----------------

``model/velin_ref.va`` gives VREF = k R_s (I_P + I_C), each term a
quadratic in temperature, with k and R_s for the range that RSEL selects
and EN stopping the output current. The model bench fits the terms at each
corner from the transistor circuit's own currents over -20 to 85 °C and
compares the model with it. The largest difference is 0.195 mV at
fast_hot, against 1.5 mV. The model has no supply dependence, start-up
or loop dynamics, and its parameters hold for one corner at a time.

Open items
----------

- RSEL settling misses its 20 us stretch at every corner, on the step
  back to the 0.75 V range. The cascode servo sits on its rail in the
  0.45 V range and takes about 13 us to leave it.
- The supply current takes up to 310 ms to fall to its power-down value
  in the 0.75 V range (see above).
- At ff with high-sheet rppd and 1.08 V, the TC of the 0.75 V range is
  103.0 ppm/°C, and VREF leaves its window at 64 °C and above. Over the resistor
  crossings and the temperature range VREF spans 0.6555 to 0.8388 V,
  wider than the 0.66 to 0.84 V window, so the CTAT current's process
  spread must shrink to mend it.
