# Foyra

Foyra is a 40 GHz quadrature LO macro in IHP SG13G2 that trims its own quadrature at power-up.
It feeds the multiplier chain of a sub-millimetre rotational-spectroscopy gas-sensor chip. Two
cross-coupled npn13G2 LC cores are coupled through two transistor pairs each, one behind a short
RC lag and one behind a long one, and the lead of I over Q is 90 degrees plus half the
difference of the cores' effective lags. After the enable edge the quadrature-error detector
stores its own offset in a zero phase. Then a StrongARM comparator and a 5-bit
successive-approximation search set a current-steering DAC that moves coupling current between
the short-lag and long-lag pairs, so that I and Q end within 1.5 degrees of quadrature with no
tester trim.

```
            vtune                                    ip in qp qn (30 fF each)
              |                                           ^
   iref -> bias --tails--> +---------------------------+  |
              |            | qvco_core (drawn)         |--+
              |            |  core I <--short/long lag-- Q |
              |   +------->|  core Q <--short/long lag-- -I|--+ coils (lumped, Q = 12)
              |   |        +---------------------------+  |
              |   | lag-steering lines vb_up, vb_dn        v
         trim_dac <--code, trial-- foyra_cal (SAR) <-- strongarm <-- offset_store <-- qed (2 x gilbert)
                                  ^   |  zero, cmp_clk ------------------^-------------^
                               en, clk 250 MHz
```

## Results

The table of the last whole run is not in this revision: `.ci/run` on a fresh clone of 8755543
(2026-12-20) had not ended when it was written, so the table of the run before the revised
circuits no longer applies and was removed. doc/results_table.py makes the table from a
finished run (`make plots`). Figures of that CI run whose benches had ended, all with
qvco_core extracted from its layout and every other cell on its schematic:

| Bench | Figure | Worst | Limit | Where |
|---|---|---|---|---|
| calibrate | residual_error_deg | 5.42 | at most 1.5 | slow sample 3 (code 0); fast sample 2 stopped the solver; the other 13 runs 0.11 to 1.46 |
| tune | f_low_ghz | 36.60 | at most 39 | fast, 0 C |
| tune | f_high_ghz | 42.39 | at least 41 | slow, 85 C |
| swing | swing_mv | 398.6 | at least 400 | slow, 85 C |
| startup | t90_ns | 1.12 | at most 2 | slow, 85 C |
| startup | i_lead_deg | 90.9 to 91.1 | 45 to 135 | every corner |
| trim | trim_span_deg | no figure | at least 6 | the lead had not settled in any run |
| detector | gain_mv_per_deg | 8.27 | at least 8 | fast, 1.14 V, 85 C |
| detector | margin_mv | 47.6 | at least 50 | fast, 1.14 V, 85 C (crossed corner) |
| strongarm | decision_ns | 0.45 | at most 0.5 | slow, 85 C |

`signoff run signoff/qvco_core.toml` in the same CI run ended SIGNOFF PASS: zero DRC errors, an
LVS match, the extraction, and core_tune_high on the extracted core at every corner. Rows that
are not met, and parts of the specification that are not built yet, are listed with their
reasons in signoff/pending, which CI prints.

![Calibration at tt](doc/calibration_tt.png)

The plot (made by doc/plot_calibration.py from the calibrate run at tt of that CI run,
extracted core) shows the I-Q phase error, the trim code and the detector's filter output after
the enable edge.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.14 to 1.26 V, 0 to 85 C |
| iref | input | 100 uA reference current, sunk into the macro, present before en |
| en | input | A rising edge releases the cores and starts the calibration; asynchronous to clk |
| clk | input | 250 MHz calibration clock |
| vtune | input | 0 to 1.2 V. It must be settled before en rises, and retuning needs a new enable edge, because the trim is found at one vtune |
| ip, in, qp, qn | output | Quadrature outputs, each loaded by 30 fF |
| code[4:0], done | output | Trim code and calibration done, for test |

While en is low the tails stay biased and the cores are held still. About 29 ns after the enable
edge the trim code is final and done is asserted.

## Set-up and use

The project needs the tools of this machine image on PATH: ngspice 45 with XSPICE and its
Icarus co-simulation library, Icarus Verilog, KLayout, the IHP SG13G2 kit under `PDK_ROOT`, OpenROAD
flow scripts under `FLOW_HOME`, and `signoff`, the sign-off command. Only a `signoff run` that
ends in `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the pending
list, signoff/pending.

```
python3 -m pip install -r requirements.txt
make all
```

The main job, calibration of the whole macro at the typical corner, prints the final trim code
and the residual quadrature error:

```
make calibrate
```

The tests, as CI runs them: build from source, the pytest tests, `signoff run` on each
configuration in signoff/, and the pending list.

```
make ci
```

## Documents

doc/design_review.rst lists every finding of the design reviews with its fix and the run that
covers it. The design notes (doc/notes_vco.rst, notes_detector.rst, notes_layout.rst,
notes_logic.rst, notes_flow.rst, notes_measurement.rst and notes_integration.rst) describe each
block and keep every design failure met, with its cause and fix. doc/attempts holds recorded
attempts at rows, and doc/records the records of long runs made outside CI by the make targets
comparator-offset, calibrate-vtune-ends, startup-split and crossed (doc/record.py writes them).

![Drawn qvco_core](doc/qvco_core_layout.png)

The picture of the drawn core is made by layout/render.py from the GDS that layout/qvco_core.py
writes (`make layout`).

## Layout of the repository

| Path | Contents |
|---|---|
| circuits/ | One block a file, hand-written SPICE subcircuits |
| layout/ | klayout.db script of the drawn qvco_core and its picture |
| rtl/ | The search logic foyra_cal, its co-simulation wrapper and its testbenches |
| benches/ | ngspice decks and the scripts that read their output |
| model/ | Measurement code of the benches |
| flow/ | OpenROAD flow of the search logic |
| signoff/ | Sign-off configuration, the locked limits and the pending list |
| doc/ | Design review, design notes, records of long runs, plots |
| tests/ | pytest tests, cases, fixtures and planted faults |
