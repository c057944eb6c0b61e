# velin-ref

velin-ref is a current-mode bandgap reference on IHP SG13G2 for the biopotential ADC of a wearable ECG patch. A bipolar core of npn13G2 devices makes a PTAT current, an NMOS held near its threshold makes a CTAT current, and a PMOS mirror sums both into an rppd string. VREF is taken at the top of the string, so no output is referred to Vbe and the cell runs from 1.08 V. RSEL selects 0.75 V or 0.45 V. Every figure is untrimmed.

```
 EN ──► startup ── pulls GP low until the sense unit carries I_P; EN low holds GP and GC at VDD, Y at VSS

 ptat_core (Q1 16 x 1, Q2 128 x 1, R1) ── A, B ──► ota ── GP ──► mirror, GP units (each I_P + I_C)
 mirror, GP units ──► A, B (core), Y (ctat bias), SNS (startup), 3 units ──► VREF
 ctat (MN1, MN2, R2) ── GC ──► mirror, GC units ──► IBIAS (ota), ISNK ──► NMOS sinks at A and B
 VREF ──► string (R_s, tap, RSEL switch) and the load, 10 pF ∥ 1 MΩ
```

The CTAT current enters the core through two NMOS sinks, so every unit on GP carries I_P + I_C and the OTA corrects the whole output current. The OTA is biased from GC. The start-up comparator subtracts a copy of the sink current from its sense unit, so it only releases GP once the core diodes conduct.

Besides the transistor netlists, velin-ref has a Verilog-A model in `model/velin_ref.va`. It gives VREF = k R_s (I_P + I_C), with each term a quadratic in temperature. The model bench fits these terms at each corner from the currents of the transistor circuit and compares the model with it over -20 to 85 °C in both ranges.

## Results

All figures come from the schematic with estimated wire loads, in one run of `signoff run signoff/velin.toml` on the commit that carries this table (its table is left in build/signoff/velin/spec/table.md). None comes from an extracted layout, so the rows that the specification states on the extracted core are marked schematic only.

| Row | Specification | tt | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| VREF, 0.75 V range | 0.7425 to 0.7575 V at tt, 0.66 to 0.84 V | 0.7497 V | 0.7791 V | 0.7152 V | met |
| VREF, 0.45 V range | 0.4455 to 0.4545 V at tt, 0.396 to 0.504 V | 0.4491 V | 0.4727 V | 0.4251 V | met |
| TC, box method, 0.75 V range | ≤ 100 ppm/°C (stretch ≤ 40 at tt) | 29.9 | 50.2 | 34.7 | met, schematic only |
| TC, box method, 0.45 V range | ≤ 100 ppm/°C | 37.1 | 23.5 | 53.3 | met, schematic only |
| VREF spread, 30 seeds | sigma/mean ≤ 1.5 % at tt | 1.23 % | | | met |
| Low-voltage deviation, 30 seeds, worst | ≤ 1 % at slow_cold | | 0.33 % | | met |
| PSRR at 1 kHz, worse range | ≥ 40 dB | 39.3 dB | 31.0 dB | 48.0 dB | missed, pending (*) |
| Phase margin, amplifier loop | ≥ 50° | 54.1° | 54.3° | 56.8° | met, schematic only (*) |
| Start-up, 1 % of final | ≤ 100 us | 43.8 us | 49.7 us | 43.5 us | met |
| Supply current | ≤ 12 uA at tt | 8.36 uA | | | met |
| RSEL settling to 0.1 % | ≤ 20 us (stretch) | 15.1 us | 15.7 us | 14.2 us | met |
| Model against transistors | ≤ 1.5 mV | 0.052 mV | 0.016 mV | 0.195 mV | met (†) |

(†) From `signoff sim signoff/velin.toml model` at each corner on commit c7f5930 (Design notes, section "Behavioural model").

(*) From `signoff sim signoff/velin.toml stb` and `... psrr` on the commit that carries this table, after both benches moved to a Newton operating point hinted by a settled start-up. The operating point that ngspice reaches by its transient method gave a loop gain that a time-domain step does not reproduce (Design notes, section "AC runs from a transient operating point").

The project adds its own rows, all met in the same run: the ctat loop phase margin (86.5° or more), restart after GP is held at VSS, after EN toggles and after a supply dip to 0.9 V (46.6 us at most), and the same start-up and restarts with the A or B sink 5.5 % stronger (51.1 us at most), against 100 us. The PSRR row is missed and stands in `signoff/pending` with the other open items, and CI prints that list. The planted faults are caught: the 1:7 Q2 array by vref_tt and by the model's VREF at 27 °C (model_vref_tt, 0.7199 V against 0.7425 to 0.7575 V), and the Miller capacitor at a tenth by pm (-40.0°, -52.8° and -26.6°).

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD | supply | 1.08 to 1.32 V, fed through 10 Ω |
| VSS | supply | ground |
| EN | input | high enables the cell; low powers everything down |
| RSEL | input | low gives 0.75 V, high gives 0.45 V |
| VREF | output | reference, for a load of 10 pF and 1 MΩ |

## Set-up and use

The machine needs ngspice, OpenVAF, the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, Python 3 with pip, and `signoff`, the project's sign-off command. `signoff` judges the benches against the locked limits. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failure stands in `signoff/pending`.

On a fresh machine, from the project's root:

```
make sim      # installs the Python packages, runs the start-up bench at tt
make osdi     # compiles the Verilog-A model into build/osdi for the model bench
make check    # installs the Python packages, runs the tests and signoff run
```

`make check` is the test command that CI (`.ci/run`) calls.

## Layout of the project

| Path | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit per block, velin_core and velin_ref |
| benches/ | ngspice testbenches: startup, line, tc, psrr, stb, model, rsel, restart, skew |
| model/ | Verilog-A model of velin_ref |
| velin/ | raw-file reader, measurements, the post scripts of the benches, the hinted AC runs of psrr and stb, and the model bench |
| tests/ | pytest suite, its input decks in tests/cases/, planted faults in tests/faults/ |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review and design notes |
