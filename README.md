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

The table below is from the last whole run, `.ci/run` on a fresh clone of 85c46d4
(2026-12-24, 8 cores, an empty HOME, exit 0 after 95 minutes), made by doc/results_table.py. In
the Status column "on the schematic" is signoff's wording for a run in which any cell is a
schematic: every bench that holds qvco_core simulates its extracted layout.
`signoff run signoff/qvco_core.toml` ended SIGNOFF PASS (zero DRC errors, an LVS match,
core_tune_high on the extracted core at every corner, the layout fault caught), and the
pytest tests passed, among them the latch-up check of Known issues.
`signoff run signoff/foyra.toml` ended SIGNOFF OPEN: the only rows that failed were
model_agreement and cal_range, whose model bench is not built yet and which stand in
signoff/pending, and both planted faults of that configuration were caught. The stretch rows
phase_noise and swing_fast are missed. The parts of the specification that are not built yet
and the crossed corners that no row holds are listed with their reasons in signoff/pending,
which CI prints. The run took 95 minutes on this machine, where the check of d08cbcb took 22
minutes three days earlier, against the aim of 30 and the limit of 120 (Integration notes, Time
of the whole run).

From `.ci/run on a fresh clone of 85c46d4`. Every bench that holds qvco_core simulates it as extracted from its layout (capacitance only), and every other cell from its schematic; logic and flow figures are from Icarus and the routed logic. Stretch rows gate nothing.

| Row | Limit | Worst | Unit | Where | Status |
|---|---|---|---|---|---|
| calibrated quadrature error, typical | at most 1.5 | 0.28335 | deg | tt | met on the schematic |
| calibrated quadrature error, every corner | at most 1.5 | 0.3018 | deg | fast | met on the schematic |
| calibrated quadrature error, extracted core, mismatch at every corner | at most 1.5 | 0.34387 | deg | fast sample 1 | met on the schematic |
| enable to final trim code | at most 30 | 28.735 | ns | tt | met on the schematic |
| total power | at most 30 | 13.743 | mW | tt | met on the schematic |
| detector and filter gain around quadrature | at least 8 | 8.1229 | mV/deg | fast temp=85 | met on the schematic |
| frequency at vtune = 0 V, extracted core | at most 39 | 36.5 | GHz | fast temp=0 | met on the schematic |
| frequency at vtune = 1.2 V, extracted core | at least 41 | 42.294 | GHz | slow temp=85 | met on the schematic |
| peak differential swing per phase into 30 fF per side | at least 400 | 419.67 | mV | slow temp=85 | met on the schematic |
| enable edge to 90% amplitude from a 1 mV imbalance | at most 2 | 1.1326 | ns | slow temp=85 | met on the schematic |
| phase by which I leads Q after start-up, within 45 deg of quadrature | at least 45, at most 135 | 90.051 | deg | slow temp=85 | met on the schematic |
| quadrature error before trim, reported | no limit | 0.006902 | deg | tt | measured on the schematic (stretch) |
| phase noise at 1 MHz offset, Leeson estimate from .noise | at most -90 | -86.498 | dBc/Hz | slow | missed on the schematic (stretch) |
| model against transistors, phase error over trim code | at most 0.5 |  | deg |  | not measured |
| imposed skew of either sign that calibration brings within 1.5 deg, on the model | at least 5 |  | deg |  | not measured |
| self-checking bench failures | at most 0 | 0 |  | tt | met |
| outputs unknown after reset | at most 0 | 0 |  | tt | met |
| routing violations | at most 0 | 0 |  | tt | met |
| worst setup slack, slow and fast | at least 0 | 0.0569 | ns | tt | met |
| worst hold slack, slow and fast | at least 0 | 0.0744 | ns | tt | met |
| time from decision to the next falling edge in which q and qb are not complementary | at most 0 | 0 | ps | tt temp=0 | met on the schematic |
| wrong decisions at about 1 mV at the comparator input, also right after 30 mV of the other sign at the store's input | at most 0 | 0 |  | tt temp=0 | met on the schematic |
| falling edge at the latch's clock to decision at about 1 mV at the comparator input | at most 0.5 | 0.43865 | ns | slow temp=85 | met on the schematic (stretch) |
| cclk pin to the cmp buffer's input at about 1 mV at the comparator input, within the logic's input delays on cmp | at least 0.2, at most 0.65 | 0.27813 | ns | fast temp=0 | met on the schematic |
| comparator offset at its input, where detector.gain_mv_per_deg is read | at most 1 | 0.1515 | mV | tt, sigma of 10 samples | met on the schematic (stretch) |
| calibrated quadrature error, en 0.1 ns before a clock edge, start from the Q-leading mode | at most 1.5 | 0.30179 | deg | fast | met on the schematic |
| calibrated quadrature error, en 50 ns after vdd and iref rise from zero in 1 ns | at most 1.5 | 0.22875 | deg | slow sample 2 | met on the schematic |
| least Vds minus Vdsat in the detector, time average under drive | at least 50 | 50.111 | mV | slow temp=85 | met on the schematic |
| least Vds minus Vdsat in the detector, time average under drive, fast at 1.14 V and 85 C | at least 50 | 50.427 | mV | fast temp=85 vdd=1.14 | met on the schematic |
| 80 GHz ripple at the comparator input | at most 0.4 | 0.19062 | mV | fast temp=0 | met on the schematic |
| share of a 4 deg step of the tanks' drive left at the comparator input 1.5 ns later | at most 2 | 1.5136 | % | slow temp=0 | met on the schematic |
| offset store's transfer, comparator input over detector output | at least 0.9 | 2.8222 |  | fast temp=85 | met on the schematic |
| detector offset left after the store, from a still lo at the earliest enable | at most 0.12 | 0.11202 | deg | tt, sigma of 20 samples | met on the schematic |
| latch input after a 4 deg step, signed by the comparator input's move, with the store's tied inputs at ground when zero rises | at least 200 | 516.15 | mV | fast temp=85 | met on the schematic |
| phase margin of the detector load's common-mode loop | at least 60 | 64.461 | deg | fast temp=0 | met on the schematic |
| supply and bias rising from zero to the load's common mode within 5 mV | at most 40 | 35.995 | ns | slow temp=0 | met on the schematic |
| enable edge to within 0.5 deg of the final phase, from 1 mV in the Q-leading mode | at most 6 | 0.88633 | ns | fast temp=85 | met on the schematic |
| largest tank amplitude while en is low | at most 1 | 1.1366e-09 | mV | tt temp=85 | met on the schematic |
| largest swing, against base-collector forward bias | at most 700 | 755.99 | mV | fast temp=0 | missed on the schematic (stretch) |
| frequency at vtune = 0.6 V, typical, against the calibrate bench's f_ghz | no limit | 37.545 | GHz | tt | measured on the schematic (stretch) |
| frequency of the calibrated macro at vtune = 0.6 V, typical | no limit | 37.538 | GHz | tt | measured on the schematic (stretch) |
| trim span of the weaker sign about quadrature, codes 0 and 31, vtune 0, 0.6 and 1.2 V | at least 6 | 6.4082 | deg | slow temp=85 | met on the schematic |
| quadrature error before trim at code 10000, 3 sigma of fixed-seed mismatch samples | at least -4.5, at most 4.5 | 3.4309 | deg | slow, 3sigma of 20 samples | met on the schematic |

![Calibration at tt](doc/calibration_tt.png)

The plot (made by doc/plot_calibration.py from the calibrate run at tt of that run, extracted
core) shows the I-Q phase error, the trim code and the detector's filter output after
the enable edge.

## Known issues

Kit rules and project limits that `signoff run` does not show are listed here, each by its
signoff name, with the project's own check that stands in for it. None of them is missed now.

| Item | Rule | Own check | Figure | Status |
|---|---|---|---|---|
| qvco_core:drc:qvco_core/LU.b | No part of N+ Activ in PWell more than 20 um from a pSD tie. The kit's deck, as signoff runs it, flags a shape only when no part of it comes within 20 um, so it passes a finger whose far end is out of reach. | tests/test_layout.py: the distance from every part of N+ Activ of the drawn core to its nearest tie, and a planted fault without the far tie that must read over 20 um | widest 14.27 um (24.78 um with the fault), drawn layout, `python3 -m pytest -s tests/test_layout.py` | met |

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.14 to 1.26 V, 0 to 85 C |
| iref | input | 100 uA reference current, sunk into the macro, at its level at least 50 ns before en rises |
| en | input | A rising edge releases the cores and starts the calibration; asynchronous to clk. It must come at least 50 ns after vdd and iref reach their levels. An earlier edge can leave the calibration far from quadrature, because the offset store then holds a detector output that is still settling |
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
