Design review
=============

The plan was reviewed before design work by reviewers who had no part in
it. They worked failing cases by hand and with single-device look-ups in the
kit's models. A second review of the plan added the start-up case at the
end of the table. Each serious finding has a bench or a row of
``signoff/velin.toml`` that covers it.

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - PSRR at slow_cold with the CTAT share on a plain diode line: the
       output units' g_ds gave 29 to 34 dB against 40 dB.
     - Serious
     - The CTAT current enters the core through two NMOS sinks, so every GP
       unit carries I_P + I_C and the OTA corrects the whole output. The
       sink feed is a self-cascoded pair matched to the GC diode.
     - psrr at every corner
   * - OTA biased from GP: with GP pulled to VSS during the ramp the OTA
       holds GP low, the core is starved by R1 and VREF sits near VDD. The
       same path cancels the Miller term in small signal.
     - Serious
     - The OTA tail and second stage are biased from GC.
     - restart (GP held at VSS, EN toggle, supply dip to 0.9 V) and pm at
       every corner
   * - VREF spread with one Q1 and eight Q2 instances: the kit's 10 %
       area spread per instance gave 2.05 % against 1.5 %.
     - Serious
     - Separate one-emitter instances. We went further than the plan's 6
       and 48, to 16 and 128, after a mismatch run showed 1.1 % from the
       bipolars alone and the whole row 1.5 %.
     - spread (30 samples, tt)
   * - Temperature balance worked at the wrong MN1 bias, giving VREF of
       0.678 V and 156 ppm/°C.
     - Serious
     - R1 and R2 were set from runs of the whole circuit over temperature,
       with V_X at its real bias.
     - tc, tc_045, vref_tt
   * - Benches could judge a circuit that had not started, and a DC
       solution inside the stuck state's basin.
     - Serious
     - Every post script checks the R1 drop (the diode current) between
       half and twice nominal and VREF inside its window, and exits
       non-zero on a miss. AC benches take their operating point from a
       transient and prove that a transient from it stays put. The
       temperature sweep is a set of ramp start-ups.
     - every bench, and the restart bench
   * - The 1:7 fault moved the TC only to 82 to 94 ppm/°C, so tc could not
       catch it.
     - Serious
     - The fault is aimed at vref_tt. Once the core is drawn, a fault
       inside it must patch the layout script as well.
     - ``[[fault]]`` q2_one_to_seven
   * - The ctat loop could not be opened, because its capacitor sat inside
       ctat and Y only carried the bias source.
     - Moderate
     - MN2's gate is the port YG, joined to Y in velin_ref. The stb bench
       places the blocks one by one and opens Y to YG.
     - stb (ctat_pm row)
   * - Hot leakage of a wide RSEL switch into VREF, 1.3 mV at ff and 85 °C.
     - Moderate
     - The switch is 2/0.5 um and sits at the tap, not at VREF.
     - tc at fast_hot
   * - The start-up injector releases once the GP units carry current, even
       when that current is only I_C flowing into the sinks with the core
       diodes off. Sink mismatch can then hold a state near 0.42 V.
     - Serious
     - A copy of the sink takes I_C out of the sense unit, so the
       comparator sees only I_P and the injector stays on until the diodes
       conduct. The case held in simulation: with the A sink 5.5 % strong
       and a fast release, slow_cold ended in a relaxation cycle around a
       second equilibrium near 6 % of I_P. The release now fades over a
       few microseconds.
     - skew bench, startup_skew_a and startup_skew_b rows at every corner

The first cut raised eight more findings (9 to 16), after its runs on the
schematic; the last four came from single-unit look-ups of the two ways
that the plan gave for finding 9.

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - 9. PSRR at slow_cold 30.8 dB: a cancellation between the core units
       and the output units at V_SD of 0.43 and 0.30 V left 0.025 V/V.
     - Serious
     - The core, I1 and sense units carry a cascode whose gate a servo sets
       so that their drains sit at VREF, the output units' V_SD (design
       notes, "PSRR: one V_SD for every GP unit").
     - psrr at every corner in both ranges (``signoff/velin.toml``,
       extracted core), crossing_psrr at ss, 1.08 V, 85 °C
       (``signoff/velin_crossings.toml``), ``make decompose``
   * - 10. TC of 105 ppm/°C at ff MOS, rppd wcs, 1.08 V.
     - Serious
     - Held as a row at that crossing and mended where it missed (design
       notes, "Runs at the crossings of the ranges").
     - crossing_tc and crossing_tc_045 at ff_res_wcs
       (``signoff/velin_crossings.toml``), ``make crossings``
   * - 11. The Miller fault stopped its bench instead of failing pm.
     - Serious
     - AC runs from a Newton point hinted on every node by a settled
       start-up with GP damped; the run fails if Newton lands elsewhere.
     - ``[[fault]]`` miller_cap_small, caught by pm
   * - 12. Analyses without ``optran`` could take another DC solution, and
       the 54° margins were in doubt.
     - Serious
     - The AC benches check their Newton point against the settled
       start-up on every node; a 0.2 mV step into the loop agrees with the
       AC margin at tt, slow_cold and fast_hot.
     - stb at every corner, ``make step``
   * - 13. One common cascode bias leaves the output units 0.25 V at ss,
       rppd bcs, 1.08 V, 85 °C.
     - Serious
     - The servoed cascode on the core, I1 and sense units only; the
       output units stay single.
     - crossing_psrr at ss_res_bcs_hot, psrr at every corner
   * - 14. 4/8 um GP units turn each mV of servo offset into 9.3 mV/V of
       supply error.
     - Serious
     - GP units of 16/8 um (about 0.8 mV/V per mV), a servo pair of
       64 um² each, the OTA's Miller capacitor resized to 70 x 70 um.
     - psrr at every corner, spread, pm
   * - 15. In the 0.45 V range the servo's target lies below V(A) and it
       rails; the self-cascoded ISNK feed leaves 0.10 V on its lower
       device.
     - Serious
     - A two-stage servo that can pull CAS to VSS, and a true cascode with
       its own gate bias on the ISNK feed and the GC diode.
     - psrr in both ranges, the worse judged (psrr_1k_db)
   * - 16. The cascode starves the start-up: the servo has no current before
       I_C flows, and CAS high cuts A, B and Y off.
     - Serious
     - The start-up's KICK pulls CAS low while the injector is on, and the
       sense unit is cascoded like the core units. EN low first held CAS at
       VSS, against the servo's floating second stage, which left a
       power-down tail of up to 310 ms. It now holds CAS at VDD with GP.
     - restart_cas (CAS held at VDD, then released at full supply),
       restart_en, startup_skew_a and startup_skew_b, and the powerdown run
       of ``make datasheet``

A review of the landed design (commit bd9eb08, extracted core) found six
more faults that the specification's cases do not reach.

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17. A supply ramp of 300 us or longer, or a sag to 0.85 V and back
       over 500 us each, left GP at VSS, CAS at 0.79 V and VREF at VDD
       minus 11 mV, with the core just under its PTAT point. A second
       operating point.
     - Critical
     - The servo's input pair went into triode with both inputs near VDD,
       so it lost its gain and left CAS high. The pair is now 2/32 um on
       8/2 um loads and keeps its gain up to VDD. That left the state to
       the servo's offset, so the start-up block also pulls CAS to VSS
       while GP is railed (design notes, "Second operating point after a
       slow ramp or sag"). Each fix had its own review, below.
     - startup_ramp_slow and sag_recovery at every corner and at both
       crossings of ``signoff/velin_crossings.toml``, ``make ramps``
   * - 18. At ss, low-sheet rppd, 1.08 V, 85 °C, mismatch took the PSRR to
       38.7 dB and VREF over 0.84 V, and two samples found no operating
       point.
     - Serious
     - The same servo pair, 38 mV from triode at that crossing, now has
       0.26 V. The AC benches prove a started circuit by a band of 20 %
       about the range's value, because the VREF window is the startup
       bench's nominal row.
     - crossing_psrr over 10 samples at both crossings,
       ``make vref-mismatch``
   * - 19. TC per part under mismatch reached 106 to 153 ppm/°C at fast_hot
       and at ff with high-sheet rppd and 1.08 V.
     - Serious
     - Recorded per part at every corner and at both crossings. A trim of
       the PTAT share is the planned cure.
     - ``make tc-mismatch``, the datasheet's TC table
   * - 20. VREF overshot to 1.13 V (51 %) about 20 us into the start-up at
       tt, and to 0.889 V at fast_hot.
     - Serious
     - See the design notes, "Start-up overshoot".
     - startup_overshoot at every corner and crossing, and the peaks that
       the restart and skew benches print
   * - 21. Output noise of 144 to 165 uV rms over 0.5 to 150 Hz, 98 %
       flicker.
     - Moderate
     - Not mended yet. Larger devices where the noise comes from are
       planned, held by a row.
     - the noise run of ``make datasheet``
   * - 22. The extracted core runs its bipolars with self-heating, and with
       ngspice's default method some mismatch draws stopped with a NaN at
       -20 and -5 °C.
     - Moderate
     - Every deck runs with gear and reltol 1e-4, the core bench included.
       The extraction keeps the kit's self-heating, the schematic has
       ``selft=0``.
     - every bench on the extracted core

The fix of finding 17 changed the architecture, so one reviewer who had no
part in it tried to break it. The first review took the servo change alone
(commit 6e5ab6b) through ramps of 10 us to 10 ms, sags to 0.6 to 1.0 V and
to VDD - 0.1 V with slopes of 10 us to 1 ms, EN before, with and after the
supply and with slow edges, both ranges, both crossings and up to 12
mismatch seeds, mostly on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Seed 1 latched at VDD - 11 mV after a 10 ms ramp at tt, after 1 ms
       and 10 ms ramps at slow_cold, and after ramps of 500 us to 2 ms and
       slow sags at ss, low-sheet rppd, 1.08 V, 85 °C. One of six extracted
       seeds there latched after a 1 ms ramp. The servo, now in regulation,
       copied the railed VREF onto DB, and its offset held the core below
       the PTAT point.
     - Critical
     - The start-up block pulls CAS to VSS while GP is railed (XRG, XRS,
       XRC, XRD).
     - startup_ramp_slow and sag_recovery, ``make ramps``, and the
       review's cases rerun on commit 015e966
   * - Seeds 3 and 9 at the same crossing took 148 to 228 us to settle
       after 700 us to 2 ms ramps.
     - Serious
     - As above: every seed now ends within 1 % at the end of the ramp.
     - the review's cases rerun on commit 015e966
   * - A nominal sag to 0.8 V with a 10 us return at the same crossing took
       104 to 132 us, while GP climbed from 30 mV over about 100 us.
     - Serious
     - As above: 26 us.
     - the review's cases rerun on commit 015e966
   * - The RSEL step back to the 0.75 V range slowed from 20.2 / 21.0 /
       20.6 us to 21.8 / 24.4 / 20.4 us at tt, slow_cold and fast_hot.
     - Minor
     - None. A stretch row, in the pending list.
     - rsel_settle_stretch

These cases held on commit 6e5ab6b: ramps of 10 us to 10 ms at all five
corners and crossings in both ranges, nominal (worst 41.4 us after the
10 us ramp), and the same on the extracted core at tt, slow_cold and the
hot crossing; 108 sags at tt and slow_cold (worst 23.0 us); 51 of 54 sags at
the hot crossing; 50 EN cases at tt and the hot crossing (worst 42.3 us,
the start-up after a late EN); twelve seeds at tt after a 1 ms ramp; the
servo's margin (82.4, 87.6 and 79.5° against 66.4, 73.3 and 65.5°); and
the PSRR at the hot crossing over six seeds (44.9 to 48.0 dB, where the
landed design read 38.7 dB).

A second reviewer, who had no part in either change, took the start-up
change (commit 015e966, with XRC at 1/0.5 um) through ramps of 100 us to
3 ms with six seeds at tt, slow_cold and the hot crossing, sags with seeds,
the RSEL toggle at all five corners and crossings with RG saved, the loop
margins and the PSRR at slow_cold. No case left VREF away from its value,
and RG never rose in steady operation (66 mV at most).

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - With EN low at fast_hot the supply current rose from 124 to
       137.9 nA. XRC leaked 13.1 nA with CAS pulled to VDD.
     - Minor
     - XRC is now 0.5/4 um, which the restart and skew benches needed as
       well (see below).
     - the powerdown run of ``make datasheet``
   * - The detector trips at 2.4 times the unit current at fast_hot, not
       four times as its comment said (4.3 at slow_cold), and at 66 mV on
       RG XRC took 34 nA from CAS at fast_hot.
     - Minor
     - The comment gives the measured figures. At 0.5/4 um XRC has a
       sixteenth of the former W/L.
     - none, a comment

After that review the CI run of commit 015e966 stopped in the restart and
skew benches at tt and fast_hot, with a timestep too small in an extracted
npn13G2 while CAS was held at VDD. XRC at 0.5/4 um pulls CAS down more
gently, and with it the restart and skew benches pass at all three corners
and the first review's failing cases pass again (seed 1 at tt after a
10 ms ramp, twelve seeds at the hot crossing after ramps of 500 us to
2 ms).

We then ran the first review's EN cases on commit 40cb116 at tt and at the
hot crossing (schematic): EN before, with and after the supply and with
100 us edges, both ranges. Every case started within 44.5 us, except two at
tt with EN rising 4 ms after a 1 ms or a 3 ms ramp, which stopped with a
timestep too small in Q1_1 at the EN edge. The review's EN comes from a
behavioural source, which gives ngspice no breakpoint at its edge. With EN
from a PWL source the same four cases start, and on commit 6e5ab6b the
behavioural source had passed them, so the two runs are recorded as
undecided.

Cases that the second review did not run: the TC at fast_hot and the
extracted rsel, startup and restart benches, which the CI run of commit
40cb116 covers (40.7 ppm/°C at fast_hot, every restart row met), seeds at
fast_hot and ff_res_wcs, and 10 us and 10 ms ramps with seeds. One of six
extracted seeds at the hot crossing stopped at 531 us of a 1 ms ramp with
a NaN in an npn13G2's thermal node (finding 22), so that case is
undecided.

A review of commit 13e3398 (extracted core, the latch fix landed) found
six more faults, on the start-up and on what the output's load does.

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - 28. After the 10 us ramp at tt in the 0.45 V range the injector
       still pulled GP to 0.658 V (settled 0.764 V) while B sat 270 mV
       above A, because the comparator's limiter was gated by ISNK, the
       slowest node of the cell. VREF peaked at 0.975 V (+117 %).
     - Serious
     - The limiter is gone and the sense current alone releases the
       injector. The servo is held off while the start-up forces CAS, so
       its compensation capacitor keeps no charge that throws CAS up on
       release (design notes, "Start-up released by the sense current").
     - startup_overshoot at every corner and crossing, restart, skew,
       ``make ramps``
   * - 29. A 1 ms ramp in the 0.45 V range peaked at 0.596 V at tt on the
       extracted core and not on the schematic.
     - Moderate
     - See the design notes, "Slow-ramp overshoot".
     - startup_overshoot (1 ms part)
   * - 30. Three of 360 mismatch runs at slow_cold stopped with a NaN in an
       extracted npn13G2's thermal node.
     - Moderate
     - Such a stop is rerun with a smaller maximum step and recorded as
       undecided until it runs through. The ramp bench, whose EN edges
       stopped one run at slow_cold the same way, now takes steps of at
       most 0.2 us.
     - ``make ramps``, the per-part sweeps, the ramp bench
   * - 31. Gate current of the NMOS gates on ISNK (1152 um², 9 to 23 nA at
       ff) made up to 27 ppm/°C of the TC at fast_hot.
     - Moderate
     - The limiter's 512 um² left ISNK with finding 28. The gates left on
       ISNK draw 0.19, 0.94 and 0.04 % of the sink current at tt, fast_hot
       and slow_cold, and the TC moved as the review predicted.
     - the settled bench of ``sweeps/velin_sweeps.toml``, the tc rows
   * - 37. VREF is the output current into the string in parallel with the
       load, so it moves by about 0.16 % per % of load resistance.
     - Serious
     - The specification's load holds for every row. The datasheet gives
       the output resistance and VREF with 10 pF only, 500 kΩ and 1 MΩ
       ± 10 % at five corners, and the load range that keeps VREF in its
       windows.
     - the load bench of ``make datasheet``
   * - 38. EN restarts after 50 us, 200 us and 1 ms low overshot by up to
       +124 % at tt in the 0.45 V range.
     - Moderate
     - As finding 28.
     - startup_overshoot, whose ramp bench restarts EN after 50 us,
       200 us and 1 ms low

The fix of findings 28 and 38 changed the start-up, so one reviewer who
had no part in it tried to break it (commit cd66bda: the limiter gone,
the servo hold added). The review ran ramps of 10 us to 10 ms at six
corners and crossings with four mismatch seeds at three of them, sags to
0.8 and 0.6 V, EN before, with and 1 ms after the supply, EN with 100 us
edges, EN low for 100 ns to 1 ms and during the start-up, both ranges, the
skewed sinks in both ranges, the restart and skew benches on the extracted
core, the injector at ff, 1.32 V and -20 °C, supply steps, stb and rsel.

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - In the 0.75 V range at fast_hot FREE sat 193 mV under VDD, XMH fed
       OUT1 and DB sat 53 mV under VREF (ff_low_hot alike). No row failed.
     - Moderate
     - XFK stacked, XFR and XMH 0.5/4 um (commit 8fa6196). DB within
       0.3 mV of VREF.
     - servo_error of the settled bench (``sweeps/velin_sweeps.toml``)
   * - With EN low at fast_hot the supply current rose from 128.4 to
       167.9 nA, the pull-downs of FREE leaking against its pull-up.
     - Minor
     - The pull-up is off with EN low (commit 27f3968).
     - the powerdown run of ``make datasheet``

Cases that held on commit cd66bda: every ramp and sag ended at its value
(worst settling 35.5 us, slow_cold after a 10 us ramp); every EN case
ended at its own value, the worst peak after EN rose 0.47 % in the full
set and 2.69 % after a 100 ns EN pulse at ss_res_bcs_hot; the skewed sinks
found no second equilibrium and no relaxation (worst 40.9 us); KICK
settled at 24 mV at ff, 1.32 V and -20 °C; the loop margins (59.4° worst)
and RSEL as before. The slow-ramp peaks of the 0.45 V range and two seeds
over 10 % in the 0.75 V range (11.1 % at tt after a 10 ms ramp, 10.3 % at
ss_res_bcs_hot after 1 ms) were the same on commit 13e3398 and belong to
the slow-ramp mechanism. Not run: the EN and skew decks on the extracted
core, sags over seeds, stb and rsel at slow_cold.

The low-supply clamp of the mirror (commit c46c308) had its own reviewer,
who had no part in it. The review ran lowv over 12 seeds, start-ups inside
the supply range on a grid of process, temperature and supply with seeds,
ramps of 100 us to 10 ms at seven corners and crossings (35 seeded runs at
tt), sags to 0.9 to 0.6 V at five, the TC at fast_hot with and without the
clamp, and the power-down current.

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A 300 us ramp at ss_res_bcs_hot peaked at 40.2 % in the 0.45 V
       range with the clamp off. The same ramp peaked 39.9 % without the
       clamp and 0.4 % on commit 13e3398.
     - Serious
     - The unbiased servo left CAS high while the injector, now released
       early, no longer held it down. A servo bias watch that held CAS low
       until IBIAS was there brought it to 0.5 %, but together with the
       clamp it stopped the stb bench's operating point at fast_hot, so it
       was taken out (design notes, "Start-up released by the sense
       current", step 5). Open.
     - ``make ramps`` (300 us ramps at ten corners and crossings), the
       pending list

Cases that held on commit c46c308: the clamp is off at every corner,
temperature and seed inside 1.08 to 1.32 V (HC at most 207 uV, VDD - A at
least 0.42 V); lowv 0.032 to 0.044 % over 12 seeds; XHV leaks 6.8 nA at
fast_hot, which moves VREF by -0.13 % and the TC from 55.7 / 60.7 to
53.0 / 56.6 ppm/°C; every other ramp peaked at most 5.34 % and every sag
at most 4.90 %, all ending at their value. Not run: PSRR and rsel with the
clamp, sags at ss_low_cold and ff_low_hot, seeded 1 ms and 10 ms ramps at
slow_cold and ss_res_bcs_hot, a supply held at 0.8 to 0.95 V, and supply
steps.

The cascode release XCD (design notes, "Overshoot after a 300 us ramp",
attempt 5, commit f8287eb on a branch) had its own reviewer, who had no
part in it. The review ran ramps of 10 us to 10 ms at tt and slow_cold and
of 150 us to 1 ms at ss_low_hot and ss_res_bcs_hot with six seeds on the
300 us and 1 ms ramps, sags to 0.9 to 0.6 V at slow_cold and ss_low_hot,
fast dips, EN low for 100 ns to 1 ms, a late EN and EN edges of 100 us
and 1 ms, the settled servo error, stb and psrr at the three corners, stb
at both crossings and psrr at the hot crossing over ten seeds. It ran
the landed cells of commit 8687156 beside XCD on the cases whose figure
moved, except one deck of EN edges that it stopped. XCD did not land, and
the rows marked "Landed cells" stand against the cell as it is.

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - With XCD the cascode servo oscillates at 6.3 MHz at slow_cold. The
       servo margin reads -52.4° (87.6° without XCD) and -31.7° at 1.2 V,
       because the loop gain comes back through unity between 5.9 and
       8.1 MHz. A 10 us start-up with 2 ns steps ends in a limit cycle of
       123 mV p-p on CAS and 1.1 mV on VREF. XCD's 0.96 uA flows through
       XM6_1/2, which carried 98 nA before.
     - Critical
     - XCD taken out. Weaker stacks no longer cure the 300 us ramp
       (attempt 6).
     - servo_pm at slow_cold
   * - With XCD the supply current at tt reads 11.97 uA (11.25 uA without),
       and 10 of 30 mismatch parts draw more than 12 uA.
     - Serious
     - XCD taken out.
     - idd at tt
   * - With XCD, DB sits 1.2 to 1.6 mV under VREF in the 0.75 V range
       (within 0.3 mV without), and the PSRR at the hot crossing over ten
       seeds falls to 41.4 to 46.8 dB (42.9 to 47.3 dB without).
     - Serious
     - XCD taken out.
     - crossing_psrr over 10 samples, servo_error of the settled bench
   * - With XCD the stb bench at fast_hot finds its Newton point only on
       its last retry, and psrr on its second.
     - Moderate
     - XCD taken out.
     - stb and psrr at fast_hot
   * - Landed cells, slow_cold: an EN rise over 1 ms takes VREF to 1.039 V
       (+31 %) in the 0.75 V range and 1.007 V (+111 %) in the 0.45 V
       range, with CAS at 0.696 V and GP at 0.497 V at 650 us. The EN fall
       over 1 ms peaks at 0.937 V (+18 %). Both end at their VREF.
     - Serious
     - Open. The unbiased servo leaves CAS high while the core comes up,
       as after the 300 us ramp. XCD cured it (0.0 %).
     - the pending list, hand decks of the review
   * - Landed cells, ss_low_hot: a sag to 0.8 V with a 10 us return peaks
       at 26.0 % and a 100 us dip to 0.9 V at 17.4 %, both ending at their
       VREF.
     - Moderate
     - Open, same mechanism. XCD gave 8.4 and 8.1 %.
     - the pending list, hand decks of the review
   * - With XCD, at slow_cold an EN rise over 100 us after a 1 ms EN fall
       takes VREF to 0.538 V (+12.7 %) in the 0.45 V range while the
       railed-GP watch trips. The landed cells read 0.0 % on that rise.
     - Moderate
     - XCD taken out.
     - hand decks of the review
   * - The 300 us ramp of the clamp's review (above).
     - Serious
     - XCD brought it to 0.56 % at ss_low_hot and 0.51 % at ss_res_bcs_hot
       (at most 0.79 % over six seeds), but was taken out for the rows
       above. Open.
     - ``make ramps``, the pending list

Cases that held with XCD: every ramp, sag, dip and EN case ended at its
value, the slowest settling 40.6 us after a late EN at ss_low_hot, and
the amplifier loop's margin and the PSRR at the three corners moved by at
most 1° and 0.5 dB. Not run: rsel, the restart, skew and ramp benches on
the extracted core, tc, noise, ramps at the ff corners, seeded 3 ms and
10 ms ramps, and stb over mismatch.
