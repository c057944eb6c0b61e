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

   EN ──► startup ── pulls GP low and holds CAS low until the sense unit carries I_P,
                     pulls CAS low while GP is railed, and holds the servo off
                     while it forces CAS

   ptat_core (Q1 16 x 1, Q2 128 x 1, R1) ── A, B ──► ota ── GP ──► mirror, GP units (I_P + I_C each)
   mirror, GP units ── cascodes on CAS ──► A, B, Y, SNS
   mirror, 5 output units ──► VREF ──► string (R_s, tap, RSEL switch) and the load
   servo ── holds DB at VREF through CAS
   mirror, low-supply clamp ── holds VREF at VSS while VDD - A is too small for the OTA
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
psrr bench drives EN and RSEL from sources that carry no ripple, so its
figures hold with both pins at a quiet level (see Characteristics). The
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

The figures come from the CI run on a fresh clone of commit 0f864bc
(``.ci/run``, which calls ``signoff run`` on every configuration). The
three corners run the extracted velin_core with the mirror, servo and
start-up as schematics. The two crossings run every block as a schematic,
and their PSRR is given over the ten mismatch parts that CI runs at each
of them. TC and supply rejection at each corner also appear in the plots
below, which come from the datasheet runs.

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
     - 0.75138 V
     - 0.79141 V
     - 0.70795 V
     - 0.67353 V
     - 0.83447 V
   * - VREF, 0.45 V range
     - 0.4455 to 0.4545 V at tt, 0.396 to 0.504 V
     - 0.44997 V
     - 0.47743 V
     - 0.42237 V
     - 0.40627 V
     - 0.49855 V
   * - TC, box method, -20 to 85 °C, 0.75 V range
     - 100 ppm/°C (40 at tt, stretch)
     - 38.7
     - 28.1
     - 53.0
     - 92.4
     - 74.7
   * - TC, box method, -20 to 85 °C, 0.45 V range
     - 100 ppm/°C
     - 37.9
     - 18.2
     - 56.6
     - 77.5
     - 86.1
   * - PSRR at 1 kHz, worse range, EN and RSEL quiet
     - 40 dB minimum
     - 55.0 dB
     - 48.6 dB
     - 51.1 dB
     - 49.6 to 50.1 dB (10 parts)
     - 42.9 to 47.3 dB (10 parts)
   * - Phase margin, amplifier loop
     - 50° minimum
     - 63.9°
     - 66.6°
     - 59.1°
     - 66.2°
     - 62.4°
   * - Phase margin, cascode servo loop
     - 50° minimum
     - 82.5°
     - 87.6°
     - 80.6°
     - 82.4°
     - 81.8°
   * - Phase margin, ctat loop
     - 50° minimum
     - 85.8°
     - 86.5°
     - 85.0°
     - 87.9°
     - 86.0°
   * - Start-up to 1 % from a 10 us supply ramp
     - 100 us
     - 34.5 us
     - 46.5 us
     - 30.7 us
     - 36.0 us
     - 40.1 us
   * - Settling after a 1 ms supply ramp ends, and after a slow sag to 0.8 V
     - 100 us
     - 0 / 0 us
     - 0 / 0 us
     - 0 / 0 us
     - 0 / 0 us
     - 0 / 0 us
   * - Peak of VREF over its final value, 10 us and 1 ms ramps and EN restarts, worse range
     - 10 %
     - 1.89 %
     - 1.83 %
     - 2.77 %
     - 0.64 %
     - 5.34 %
   * - RSEL settling to 0.1 %, to 0.45 V / to 0.75 V
     - 20 us (stretch)
     - 12.2 / 21.9 us
     - 8.4 / 24.4 us
     - 11.9 / 20.8 us
     - 10.2 / 28.7 us
     - 13.5 / 18.9 us
   * - Supply current
     - 12 uA at tt
     - 11.25 uA
     -
     -
     -
     -
   * - Model against transistors, -20 to 85 °C, both ranges
     - 1.5 mV
     - 0.075 mV
     - 0.022 mV
     - 0.259 mV
     -
     -

A settling time of 0 us means that VREF was already within 1 % of its
final value when the ramp or the sag ended. The peak row is the project's
startup_overshoot row. Its peaks come from the 1 ms ramp, and the section
on power-up gives them by event.

A high RSEL that carries the supply ripple, as from logic on the cell's
own supply, passes it to the gate of the range switch, and VREF follows
it. With RSEL fed from the rippled supply through 1 kΩ and EN quiet, the
0.45 V range becomes the worse one and reads 49.3 dB at tt, 42.8 dB at
slow_cold and 47.7 dB at fast_hot, below the table's figures. With EN fed
from the rippled supply as well, tt and slow_cold read within 0.1 dB of
that, and fast_hot reads 54.2 dB: ripple on EN alone raised both ranges
there, to 55.9 and 64.9 dB, and its cause was not traced. These are the
psrr bench so changed, on commit 6e1f138, extracted core. At the
crossings, with both pins fed from the rippled supply, the worse range
over the ten mismatch parts that CI runs read 47.1 to 48.0 dB at
ff_res_wcs and 42.7 to 46.7 dB at ss_res_bcs_hot (schematic).

Mismatch, from the same CI run (30 samples, seeds 1 to 30) and from
``make mismatch`` (300 samples, seeds 1 to 300, commit dea49b5):

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - 30 samples
     - 300 samples
   * - VREF sigma over mean at tt, 27 °C
     - 1.5 %
     - 1.13 %
     - 1.19 % (0.72278 to 0.77821 V)
   * - Worst deviation at 1.08 V from VREF at 1.2 V, slow_cold
     - 1 %
     - 0.048 %
     - 0.058 %

Every sample starts at 1.08 V at slow_cold. The 300-sample figures are
from the circuit of commit dea49b5, before the servo and start-up changes
of commits 40cb116 to 4ac2712, and were not run again.

Parts over mismatch
-------------------

At the two crossings the window rows are judged on the nominal part. Over
100 mismatch samples (``make vref-mismatch`` at commit 40cb116, seeds 1 to
100, schematic) VREF spreads as follows, and some parts leave the window.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Range
     - Nominal
     - Median
     - Least
     - Greatest
     - Sigma over mean
     - Parts outside the window
   * - ff_res_wcs
     - 0.75 V
     - 0.6708 V
     - 0.6708 V
     - 0.6449 V
     - 0.6874 V
     - 1.19 %
     - 8 of 100
   * - ff_res_wcs
     - 0.45 V
     - 0.4046 V
     - 0.4042 V
     - 0.3943 V
     - 0.4186 V
     - 1.09 %
     - 3 of 100
   * - ss_res_bcs_hot
     - 0.75 V
     - 0.8339 V
     - 0.8332 V
     - 0.8054 V
     - 0.8522 V
     - 1.06 %
     - 22 of 100
   * - ss_res_bcs_hot
     - 0.45 V
     - 0.4982 V
     - 0.4976 V
     - 0.4867 V
     - 0.5132 V
     - 0.95 %
     - 11 of 100

The TC of a part moves with PTAT-shaped mismatch (the bipolar ratio, the
A and B units and their sinks). Over 30 parts per corner (``make
tc-mismatch`` at commit 4baaa92, whose cells are the landed ones, seeds 1
to 30, schematic, box method over -20 to 85 °C), in ppm/°C:

.. list-table::
   :header-rows: 1

   * - Corner
     - Range
     - Nominal
     - Median
     - Worst part
     - Parts over 100
   * - tt
     - 0.75 V / 0.45 V
     - 38.1 / 37.3
     - 46.1 / 42.1
     - 99.4 / 92.2
     - 0 / 0
   * - slow_cold
     - 0.75 V / 0.45 V
     - 28.7 / 18.6
     - 38.8 / 29.7
     - 109.9 / 66.7
     - 1 / 0
   * - fast_hot
     - 0.75 V / 0.45 V
     - 52.4 / 55.9
     - 59.7 / 58.4
     - 112.0 / 116.3
     - 2 / 2
   * - ff_res_wcs
     - 0.75 V / 0.45 V
     - 92.4 / 77.5
     - 93.4 / 74.6
     - 213.7 / 150.4
     - 10 / 6
   * - ss_res_bcs_hot
     - 0.75 V / 0.45 V
     - 74.7 / 86.1
     - 76.2 / 88.9
     - 143.2 / 143.8
     - 6 / 12

The nominal figures here are the schematic's. The extracted core gives
38.7, 28.1 and 53.0 ppm/°C at the three corners (table above). A trim of
the PTAT share is the planned cure for the parts over the limit.

The PSRR at 1 kHz holds over 10 parts at each crossing, 49.6 to 50.1 dB
at ff_res_wcs and 42.9 to 47.3 dB at ss_res_bcs_hot (the CI run above).
On the cells of commit 40cb116, before the start-up changes, the amplifier
loop's margin over 10 parts read 64.3 to 65.4° and 60.3 to 61.0° there
(``signoff sim signoff/velin_crossings.toml stb --samples 10``), and it was
not run over parts again.

Output load
-----------

VREF is the summed current of the five output units into the string
(R_s, about 180 kΩ in the 0.75 V range and 99 kΩ in the 0.45 V range) in
parallel with the load. The output units act as a current source, so the
cell is a Norton source whose output resistance is that of the string, and
VREF follows the load resistance.

Every row of the specification is judged with 10 pF and 1 MΩ at VREF. The
reference buffer's input must keep the load within the tolerance that the
table below shows.

The load bench (``benches/load.sp``) places one velin_ref per load and
range, starts every copy from the 10 us supply ramp and reads VREF at the
end of 300 us. The figures come from the load run of ``make datasheet``
at commit 0f864bc. velin_core is the extracted core at every corner, the
crossings included, and the mirror, servo and start-up are schematics.
The output resistance R_o is derived from VREF at 900 kΩ and 1.1 MΩ by the
Norton model, VREF = I_N (R_o ∥ R_L). The same model predicts VREF with
10 pF only and with 500 kΩ within 0.7 mV at every corner. With 1 MΩ the
copies give the VREF of the CI run at tt, slow_cold and fast_hot. At the
crossings they read up to 0.7 mV above it, because CI runs the crossings
on the schematic. At commit 155fac9 the same bench at tt with
``--schematic`` read about 0.5 mV lower at every load and gave the same
R_o.

.. list-table::
   :header-rows: 1

   * - Corner
     - Range
     - 10 pF only
     - 10 pF, 500 kΩ
     - 10 pF, 900 kΩ
     - 10 pF, 1 MΩ
     - 10 pF, 1.1 MΩ
     - R_o
     - R_o ∥ 1 MΩ
   * - tt
     - 0.75 V
     - 0.8859 V
     - 0.6523 V
     - 0.7389 V
     - 0.7514 V
     - 0.7619 V
     - 179.0 kΩ
     - 151.8 kΩ
   * - tt
     - 0.45 V
     - 0.4945 V
     - 0.4128 V
     - 0.4455 V
     - 0.4500 V
     - 0.4537 V
     - 99.0 kΩ
     - 90.1 kΩ
   * - slow_cold
     - 0.75 V
     - 0.9462 V
     - 0.6803 V
     - 0.7773 V
     - 0.7914 V
     - 0.8033 V
     - 195.5 kΩ
     - 163.5 kΩ
   * - slow_cold
     - 0.45 V
     - 0.5287 V
     - 0.4352 V
     - 0.4723 V
     - 0.4774 V
     - 0.4817 V
     - 107.5 kΩ
     - 97.1 kΩ
   * - fast_hot
     - 0.75 V
     - 0.8232 V
     - 0.6210 V
     - 0.6971 V
     - 0.7080 V
     - 0.7171 V
     - 162.8 kΩ
     - 140.0 kΩ
   * - fast_hot
     - 0.45 V
     - 0.4606 V
     - 0.3900 V
     - 0.4185 V
     - 0.4224 V
     - 0.4256 V
     - 90.5 kΩ
     - 83.0 kΩ
   * - ff_res_wcs
     - 0.75 V
     - 0.8068 V
     - 0.5793 V
     - 0.6621 V
     - 0.6742 V
     - 0.6844 V
     - 196.8 kΩ
     - 164.4 kΩ
   * - ff_res_wcs
     - 0.45 V
     - 0.4509 V
     - 0.3703 V
     - 0.4023 V
     - 0.4067 V
     - 0.4103 V
     - 108.8 kΩ
     - 98.1 kΩ
   * - ss_res_bcs_hot
     - 0.75 V
     - 0.9719 V
     - 0.7324 V
     - 0.8222 V
     - 0.8350 V
     - 0.8458 V
     - 163.0 kΩ
     - 140.2 kΩ
   * - ss_res_bcs_hot
     - 0.45 V
     - 0.5440 V
     - 0.4607 V
     - 0.4943 V
     - 0.4989 V
     - 0.5027 V
     - 90.4 kΩ
     - 82.9 kΩ

- R_o is 163 to 197 kΩ in the 0.75 V range and 90 to 109 kΩ in the
  0.45 V range, and 140 to 164 kΩ and 83 to 98 kΩ with the 1 MΩ load.
- A change of 1 % in the load resistance moves VREF by 0.14 to 0.17 % in
  the 0.75 V range and by 0.08 to 0.10 % in the 0.45 V range.
- A tolerance of ±10 % on the 1 MΩ load is too wide. At tt it moves VREF
  by -1.7 and +1.4 % in the 0.75 V range, outside the window of ±1 %, and
  ss_res_bcs_hot reaches 0.8458 V with 1.1 MΩ, outside 0.66 to 0.84 V.
  ff_res_wcs keeps 0.6621 V with 900 kΩ, 2 mV inside.
- From the Norton model of each corner, the nominal part stays inside the
  specification's windows in the 0.75 V range only for a load between
  927 kΩ (the window at tt) and 1.04 MΩ (0.84 V at ss_res_bcs_hot), about
  -7 to +4 %, with no margin left for mismatch. The 0.45 V range allows
  900 kΩ to 1.12 MΩ, both set by the window at tt.
- An input with no DC path (10 pF only) raises VREF by 16 to 20 % in the
  0.75 V range and by 9 to 11 % in the 0.45 V range, to 0.9712 V at
  ss_res_bcs_hot. A buffer with a gate input therefore needs a 1 MΩ
  resistor to VSS beside it, held to the tolerance above.

``doc/datasheet/figures.md`` holds the same figures as printed by the
run.

Power-up and restarts
---------------------

The start-up injector pulls GP down until the sense unit carries about a
quarter of I_P and then fades over a few microseconds. While the start-up
forces the cascode gate CAS, the servo is held off. Below the supply range,
while VDD is less than about 0.2 V above the core node A (about 0.8 V at
tt and 0.9 V at slow_cold), the OTA cannot regulate and a clamp in the
mirror holds VREF near VSS, so VREF rises to its value from below as the
supply comes up. The ramp bench of the CI run named above gives the peak
of VREF over its final value:

.. list-table:: Peak over the final value, 0.75 / 0.45 V range
   :header-rows: 1

   * - Corner
     - 10 us ramp
     - EN low for 50 us, 200 us or 1 ms, worst
     - 1 ms ramp
   * - tt
     - 0.44 / 0.00 %
     - 0.44 / 0.00 %
     - 1.23 / 1.89 %
   * - slow_cold
     - 0.26 / 0.00 %
     - 0.26 / 0.00 %
     - 0.61 / 1.83 %
   * - fast_hot
     - 0.27 / 0.00 %
     - 0.35 / 0.00 %
     - 2.64 / 2.77 %
   * - ff_res_wcs (schematic)
     - 0.20 / 0.00 %
     - 0.20 / 0.00 %
     - 0.16 / 0.64 %
   * - ss_res_bcs_hot (schematic)
     - 0.20 / 0.00 %
     - 0.23 / 0.00 %
     - 5.34 / 0.39 %

Every restart ends at the VREF of the first start. Some slower events are
open, and each ends at its VREF. After a 300 us supply ramp at ss, 1.08 V
and 85 °C, VREF peaks over its value in the 0.45 V range by 40.2 % with
low-sheet rppd and 47.0 % with typical rppd (``make ramps`` at commit
ebaf9f2, schematic), and by more with high-sheet rppd, the slow corner's
own pairing: 52.9 % (the ramps bench at 300 us with that corner added, on
commit 6e1f138, schematic). At slow_cold an EN edge of 1 ms takes VREF up
to 31 % over its value in the 0.75 V range and 111 % in the 0.45 V range,
and at ss, 1.08 V and 85 °C a dip to 0.8 V with a 10 us return peaks at
26 % (hand decks of the design review, schematic). In each
case the unbiased servo leaves CAS high while the core comes up. A
reference buffer behind the cell must tolerate these peaks, and EN should
be driven with logic edges.

Curves
------

The plots and the noise and power-down figures come from ``make
datasheet`` (``velin/datasheet.py``), whose runs are listed in
``doc/datasheet/figures.md`` and named in each plot's caption. The runs
name commit 0f864bc, the commit of the CI run above.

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
     - 62.5 uV/√Hz
     - 19.8 uV/√Hz
     - 2.44 uV/√Hz
     - 150.3 uV rms
     - 89.5 uV rms
   * - slow_cold
     - 66.6 uV/√Hz
     - 21.1 uV/√Hz
     - 2.47 uV/√Hz
     - 159.9 uV rms
     - 95.7 uV rms
   * - fast_hot
     - 60.1 uV/√Hz
     - 19.1 uV/√Hz
     - 2.58 uV/√Hz
     - 145.0 uV rms
     - 86.1 uV rms
   * - ff_res_wcs
     - 58.3 uV/√Hz
     - 18.5 uV/√Hz
     - 2.39 uV/√Hz
     - 140.4 uV rms
     - 84.3 uV rms
   * - ss_res_bcs_hot
     - 68.2 uV/√Hz
     - 21.6 uV/√Hz
     - 2.69 uV/√Hz
     - 164.0 uV rms
     - 97.3 uV rms

The densities are those of the 0.75 V range. Flicker noise makes 98 to
99 % of the band power at every corner. The PMOS devices give 95 % of it
and the rppd resistors about 0.1 %. At tt in the 0.75 V range the largest
contributors are:

- the B unit of the mirror (XPB, 16/8 um on GP), 39.8 %
- the OTA's first-stage load on the output side (XM4, 4/8 um drawn as two
  halves), 12.9 %
- the same load's diode side (XM3), 12.3 %
- the lower devices of the GC diode and of the sink feed (XPC1 and XPK1,
  4/8 um each), 11.1 % each

With 300 mV of electrode offset digitised against VREF, 150 uV rms on
VREF appears as about 60 uV rms at the ADC input (150 uV x 0.3 V /
0.7514 V).

.. image:: datasheet/noise.png

Power-down and supply current
-----------------------------

With EN low every branch is off, GP, GC and the cascode gate CAS are
pulled to VDD, and the pull-up of the servo hold is off. The powerdown run of ``make datasheet`` starts the cell
from the supply ramp, takes EN low through 1 kΩ, and reads the supply
current at the end of a 400 ms record.

.. list-table::
   :header-rows: 1

   * - Corner
     - Supply current, EN low
     - VREF, EN low, 0.75 V range
     - Within 10 % of the final current, 0.75 / 0.45 V range
   * - tt
     - 5.2 nA
     - 0.02 mV
     - 0.07 / 0.07 ms
   * - slow_cold
     - 0.16 nA
     - 0.002 mV
     - 1.9 / 1.9 ms
   * - fast_hot
     - 134 nA
     - 0.39 mV
     - 0.006 / 0.006 ms
   * - ff_res_wcs
     - 16.5 nA
     - 0.05 mV
     - 0.03 / 0.03 ms
   * - ss_res_bcs_hot
     - 14.9 nA
     - 0.08 mV
     - 0.03 / 0.03 ms

The final current is the same in both ranges. At fast_hot it was 124 nA
at commit dea49b5. With the start-up's CAS pull-down (XRC) at 1/0.5 um a
review read 137.9 nA, 13.1 nA of it leaking through XRC with CAS at VDD,
and with XRC at 0.5/4 um the datasheet run of commit 40cb116 read 128 nA.
The start-up and clamp changes since then moved it to 134 nA, and the
difference was not split by device.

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
     - 11.18 uA
     - 0.7511 V
     - 11.10 uA
     - 0.4505 V
   * - 1.20 V
     - 11.25 uA
     - 0.7514 V
     - 11.16 uA
     - 0.4500 V
   * - 1.32 V
     - 11.32 uA
     - 0.7515 V
     - 11.23 uA
     - 0.4496 V

Line regulation over 1.08 to 1.32 V is 1.66 mV/V in the 0.75 V range and
-3.49 mV/V in the 0.45 V range.

.. image:: datasheet/idd_vdd.png

.. image:: datasheet/powerdown.png

Behavioural model
-----------------

``model/velin_ref.va`` gives VREF = k R_s (I_P + I_C), each term a
quadratic in temperature, with k and R_s for the range that RSEL selects
and EN stopping the output current. The model bench fits the terms at each
corner from the transistor circuit's own currents over -20 to 85 °C and
compares the model with it. The largest difference is 0.259 mV at
fast_hot, against 1.5 mV (the CI run of commit 0f864bc, table above). The
file's default parameters are the bench's card at tt for the landed cells
(``signoff sim signoff/velin.toml model --corner tt`` at commit 6e1f138,
extracted core), to seven digits. With them the model stays within 0.075
mV of the transistors at tt, and at another corner it needs that corner's
card. The model has no supply dependence, start-up or loop dynamics, and
its parameters hold for one corner at a time.

Open items
----------

- RSEL settling misses its 20 us stretch at every corner, on the step
  back to the 0.75 V range (20.4 to 24.4 us, and 28.7 us at ff with
  high-sheet rppd and 1.08 V). The cascode servo sits on its rail in the
  0.45 V range and must slew back.
