# velin-ref

velin-ref is a current-mode bandgap reference on IHP SG13G2 for the biopotential ADC of a wearable ECG patch. A bipolar core of npn13G2 devices makes a PTAT current, an NMOS held near its threshold makes a CTAT current, and a PMOS mirror sums both into an rppd string. VREF is taken at the top of the string, so no output is referred to Vbe and the cell runs from 1.08 V. RSEL selects 0.75 V or 0.45 V. Every figure is untrimmed.

```
 EN ──► startup ── pulls GP low and holds CAS low until the sense unit carries I_P,
                   and pulls CAS low while GP is railed; holds the servo off (FREE)
                   while it forces CAS; EN low holds GP, GC and CAS at VDD and Y at VSS

 ptat_core (Q1 16 x 1, Q2 128 x 1, R1) ── A, B ──► ota ── GP ──► mirror, GP units (each I_P + I_C)
 mirror, GP units ── cascodes on CAS ──► A, B (core), Y (ctat bias), SNS (startup)
 mirror, GP units, 5 output units ──► VREF
 servo ── holds DB (the B unit's drain) at VREF through CAS
 mirror, low-supply clamp ── holds VREF at VSS while VDD - A is too small for the OTA
 ctat (MN1, MN2, R2) ── GC ──► mirror, GC units ──► IBIAS (ota, servo), ISNK ──► NMOS sinks at A and B
 VREF ──► string (R_s, tap, RSEL switch) and the load, 10 pF ∥ 1 MΩ
```

The CTAT current enters the core through two NMOS sinks, so every unit on GP carries I_P + I_C and the OTA corrects the whole output current. The core, I1 and sense units have a PMOS cascode whose gate CAS is set by a servo so that their lower devices work at the V_SD of the output units, which carry VREF. The GP correction then holds for the output as well, and the supply rejection follows. The OTA and the servo are biased from GC. The start-up comparator subtracts a copy of the sink current from its sense unit, so it releases GP and CAS as soon as the core diodes conduct, and not later. While the start-up forces CAS, it also holds the servo's first-stage output at VDD, so the servo's compensation capacitor keeps no charge that would throw CAS up on release. The start-up block also watches GP through an eighth of a GP unit. Where GP would give the units 2.4 to 4.3 times their current, which only a railed OTA asks for, it pulls CAS to VSS. Without it a slow supply ramp or sag could leave GP railed, VREF at VDD and the servo holding the core just below its PTAT point, a second operating point. Below the supply range, while VDD is less than about 0.2 V above A, the OTA's input pair has no headroom and GP drifts, so a clamp in the mirror holds VREF at VSS until the OTA can regulate. It copies the OTA's input stage, so its threshold follows the corners.

velin_core (ota, ptat_core, ctat and string) is drawn from the kit's PCells by `layout/velin_core.py`: the 144 npn13G2 devices in a common-centroid array with a ring of dummies, the OTA pair and load in common centroid, the CTAT devices and sinks matched, and R1, R2 and the string interdigitated from one rppd unit.

![velin_core layout](doc/velin_core_layout.png)

Besides the transistor netlists, velin-ref has a Verilog-A model in `model/velin_ref.va`. It gives VREF = k R_s (I_P + I_C), with each term a quadratic in temperature. The model bench fits these terms at each corner from the currents of the transistor circuit and compares the model with it over -20 to 85 °C in both ranges. The file's default parameters are the bench's card at tt for the landed cells (the model bench at tt on commit 6e1f138, extracted core), with which the model stays within 0.075 mV of the transistors at tt. At another corner the model needs that corner's card.

## Results

The figures come from one run of `.ci/run` on a fresh clone of commit 0f864bc, with an empty HOME, on eight cores with no other run. It took 25 minutes, and every configuration ended SIGNOFF PASS. A second run on a fresh clone of commit d143bbe, after a change to how the AC benches retry their Newton point, took 25 minutes and gave the same figures to every printed digit. In every run velin_core is its layout extracted by Magic with wire capacitance, and the mirror, servo and start-up are schematics. signoff's table labels every row "on the schematic", although the velin_core in each run's netlist (its cells.spice) is the extraction. The specification's rows on the extracted core (TC, PSRR, phase margin and the TC stretch) are judged on it. The model row compares the Verilog-A model with that same circuit.

| Row | Specification | tt | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| VREF, 0.75 V range | 0.7425 to 0.7575 V at tt, 0.66 to 0.84 V | 0.75138 V | 0.79141 V | 0.70795 V | met |
| VREF, 0.45 V range | 0.4455 to 0.4545 V at tt, 0.396 to 0.504 V | 0.44997 V | 0.47743 V | 0.42237 V | met |
| TC, box method, 0.75 V range | ≤ 100 ppm/°C | 38.7 | 28.1 | 53.0 | met, extracted core |
| TC, box method, 0.45 V range | ≤ 100 ppm/°C | 37.9 | 18.2 | 56.6 | met, extracted core |
| TC at tt (stretch) | ≤ 40 ppm/°C | 38.7 | | | met, extracted core |
| VREF spread, 30 seeds | sigma/mean ≤ 1.5 % at tt | 1.13 % | | | met |
| Low-voltage deviation, 30 seeds, worst | ≤ 1 % at slow_cold | | 0.048 % | | met |
| PSRR at 1 kHz, worse range, EN and RSEL quiet | ≥ 40 dB | 55.0 dB | 48.6 dB | 51.1 dB | met, extracted core |
| Phase margin, amplifier loop | ≥ 50° | 63.9° | 66.6° | 59.1° | met, extracted core |
| Start-up, 1 % of final | ≤ 100 us | 34.5 us | 46.5 us | 30.7 us | met |
| Supply current | ≤ 12 uA at tt | 11.25 uA | | | met |
| RSEL settling to 0.1 %, worse step (stretch) | ≤ 20 us | 21.9 us | 24.4 us | 20.8 us | missed, pending |
| Model against transistors, -20 to 85 °C, both ranges | ≤ 1.5 mV | 0.075 mV | 0.022 mV | 0.259 mV | met |

The psrr bench, here and at the crossings below, drives EN and RSEL from sources that carry no ripple. A high RSEL that carries the supply ripple, as from logic on the cell's own supply, passes it to VREF through the range switch and lowers the 0.45 V range's rejection below these figures. With RSEL fed from the rippled supply through 1 kΩ and EN quiet, that range read 49.3 dB at tt, 42.8 dB at slow_cold and 47.7 dB at fast_hot (the psrr bench so changed, on commit 6e1f138, extracted core). The datasheet gives the case with EN on the supply as well.

The project adds its own rows, against 50°, 100 us or 10 %:

| Row | tt | slow_cold | fast_hot | Status |
|---|---|---|---|---|
| Phase margin, ctat loop | 85.8° | 86.5° | 85.0° | met |
| Phase margin, cascode servo loop | 82.5° | 87.6° | 80.6° | met |
| Restart after GP is held at VSS | 13.5 us | 13.2 us | 25.3 us | met |
| Restart after EN goes high | 26.0 us | 37.9 us | 21.8 us | met |
| Restart after a 10 us dip to 0.9 V | 22.1 us | 15.8 us | 17.0 us | met |
| Restart after CAS is held at VDD | 25.1 us | 9.4 us | 12.0 us | met |
| Worst of start-up and restarts, A sink 5.5 % strong | 36.7 us | 48.1 us | 32.1 us | met |
| Worst of start-up and restarts, B sink 5.5 % strong | 38.1 us | 49.1 us | 32.9 us | met |
| Settling after a 1 ms supply ramp ends, worse range | 0 us | 0 us | 0 us | met |
| Settling after a slow sag to 0.8 V, worse range | 0 us | 0 us | 0 us | met |
| Peak of VREF over its final value, 10 us and 1 ms ramps and EN restarts, worse range | 1.89 % | 1.83 % | 2.77 % | met |
| Model VREF at 27 °C, 0.75 V range | 0.7514 V | | | met |

A settling time of 0 us means that VREF was already within 1 % of its final value when the supply ramp or the sag ended. The peaks come from the 1 ms ramp in the 0.45 V range. After the 10 us ramp and after EN restarts from 50 us, 200 us and 1 ms low they are under 0.5 % in both ranges.

Two crossings of the ranges run in CI as their own configuration (schematic throughout), both at 1.08 V:

| Row | ff, high-sheet rppd, 27 °C | ss, low-sheet rppd, 85 °C |
|---|---|---|
| VREF, 0.75 / 0.45 V range | 0.67353 / 0.40627 V | 0.83447 / 0.49855 V |
| TC, box method, 0.75 / 0.45 V range | 92.4 / 77.5 ppm/°C | 74.7 / 86.1 ppm/°C |
| PSRR at 1 kHz, worse range, 10 mismatch parts, EN and RSEL quiet | 49.6 to 50.1 dB | 42.9 to 47.3 dB |
| Phase margin, amplifier / servo loop | 66.2° / 82.4° | 62.4° / 81.8° |
| Start-up, 1 % of final | 36.0 us | 40.1 us |
| Settling after a 1 ms ramp and after a slow sag | 0 and 0 us | 0 and 0 us |
| Peak of VREF over its final value, worse range | 0.64 %, met | 5.34 %, met |

The planted faults: the 1:7 Q2 array moves vref_tt and the model's VREF, the Miller capacitor at a tenth must fail pm at every corner, and a shorted R1 unit in the drawn core fails the core's resistor-ratio row. Each fault is caught in the CI run above. `signoff/pending` holds the RSEL stretch row and two open start-up cases outside CI, both because the unbiased servo leaves CAS high while the core comes up (design notes, "Overshoot after a 300 us ramp"). After a 300 us supply ramp at ss, 1.08 V and 85 °C, VREF peaks over its value in the 0.45 V range by 40.2 % with low-sheet rppd and 47.0 % with typical rppd (`make ramps` at commit ebaf9f2), and by more with high-sheet rppd: 52.9 % (the ramps bench at 300 us with that corner added, on commit 6e1f138), all on the schematic. After an EN edge of 1 ms at slow_cold it peaks up to 111 % (hand decks of the design review, schematic). CI prints that list at its end.

The datasheet (`doc/datasheet.rst`) adds the curves, the noise, the power-down current, the supply current against VDD, VREF against the load and the per-part figures over mismatch samples.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD | supply | 1.08 to 1.32 V, fed through 10 Ω |
| VSS | supply | ground |
| EN | input | high enables the cell; low powers everything down |
| RSEL | input | low gives 0.75 V, high gives 0.45 V |
| VREF | output | reference, for a load of 10 pF and 1 MΩ |

### Blocks

Each block is one hand-written subcircuit in `cells/`. velin_ref joins them by the nets below.

| Block | Ports | Function |
|---|---|---|
| velin_core | VDD VSS GP GC A B Y YG ISNK IBIAS VREF RSEL | the drawn core: ota, ptat_core, ctat and string; Y and YG are joined in velin_ref |
| mirror | GP GC CAS DB A B Y SNS IBIAS ISNK VREF VDD VSS | PMOS units on GP and GC, the cascodes on CAS, the ISNK feed, the low-supply clamp |
| servo | SENSE REF CAS FREE IBIAS VDD VSS | two-stage amplifier that sets CAS so that SENSE (DB) sits at REF (VREF); FREE low holds it off |
| startup | EN GP GC CAS FREE Y SNS ISNK VDD VSS | power-down switches, the sense comparator, the GP injector, the railed-GP watch and the servo hold |

## Set-up and use

The machine needs ngspice, OpenVAF, KLayout, Magic and netgen, the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, Python 3 with pip, and `signoff`, the project's sign-off command, which judges the benches against the locked limits and checks the drawn core's DRC and LVS. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure stands in `signoff/pending`.

On a fresh machine, from the project's root:

```
make sim      # installs the Python packages, draws the core, runs the start-up bench at tt
make check    # the same set-up, then the tests, the rule script, the model's build and signoff run on every configuration
```

`make check` is the test command that CI (`.ci/run`) calls. Longer runs are make targets outside CI whose results are kept in the design notes: `make crossings` (the specification's rows at five crossings of the ranges), `make ramps` (supply ramps of 10 us to 10 ms and sags to 0.9 to 0.6 V at ten corners and crossings), `make tc-mismatch` (the TC of 30 parts at each corner and CI crossing), `make vref-mismatch` (VREF of 100 parts at each CI crossing), `make mismatch` (300 mismatch samples), `make decompose` (PSRR split by device group), `make step` (the amplifier loop's step response against its AC margin) and `make datasheet` (the runs and plots of the datasheet, about 55 min).

## Layout of the project

| Path | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit per block, velin_core and velin_ref |
| layout/ | the KLayout script that draws velin_core, and our own check of two kit rules (LU.b and wide-line spacing) |
| benches/ | ngspice testbenches: startup, line, tc, psrr, stb, model, rsel, restart, skew, ramp (slow ramp, sag and fast ramp), core for the drawn core alone, powerdown, idd_vdd and load for the datasheet, and ramps, sags and vref for the sweeps |
| model/ | Verilog-A model of velin_ref, compiled by `make osdi` |
| velin/ | raw-file reading, measurements, the post scripts of the benches, the hinted AC runs of psrr and stb, the model bench, the datasheet's noise runs and plots, and the tables of figures over mismatch samples |
| sweeps/ | configurations of the runs outside CI |
| tests/ | pytest suite, its inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| doc/ | datasheet, design review, design notes and the layout picture; doc/datasheet/ holds the plots and figure table that `make datasheet` generates |
