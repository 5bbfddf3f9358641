# Foyra

Foyra is a 40 GHz quadrature LO macro in IHP SG13G2 that trims its own quadrature at power-up.
It feeds the multiplier chain of a sub-millimetre rotational-spectroscopy gas-sensor chip. Two
cross-coupled npn13G2 LC cores are coupled through transistor pairs, and an RC lag in each
coupling path makes I lead Q. After the enable edge a quadrature-error detector, a StrongARM
comparator and a 5-bit successive-approximation search set a current-steering DAC that
unbalances the two coupling currents, so that I and Q end within 1.5 degrees of quadrature with
no tester trim.

```
            vtune                                   ip in qp qn (30 fF each)
              |                                          ^
   iref -> bias --tails--> +--------------------------+  |
              |            | qvco_core                |--+
              |            |  core I  <--RC-- Q       |
              |   +------->|  core Q  <--RC-- -I      |--+ coils (lumped, Q = 12)
              |   |        +--------------------------+  |
              |   | coupling tails I/Q                   v AC coupling
         trim_dac <--code, trial-- foyra_cal (SAR) <-- strongarm <-- RC low-pass <-- qed (2 x gilbert)
                                  ^        ^
                               en, clk 250 MHz
```

## Results

RESULTS_TABLE

The calibrated macro runs at F_CAL GHz at tt and vtune 0.6 V (calibrate), and the tune bench
gives F_TUNE GHz at the same point, so the core benches carry the macro's loading.

![Calibration at tt](doc/calibration_tt.png)

The plot (made by doc/plot_calibration.py from the calibrate run at tt of the run above,
schematic) shows the I-Q phase error, the trim code and the detector's filter output after the
enable edge. Rows that are not met, and parts of the specification that are not built yet, are
listed with their reasons in signoff/pending, which CI prints.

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
Icarus co-simulation library, Icarus Verilog, the IHP SG13G2 kit under `PDK_ROOT`, OpenROAD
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

## Layout of the repository

| Path | Contents |
|---|---|
| circuits/ | One block a file, hand-written SPICE subcircuits |
| rtl/ | The search logic foyra_cal, its co-simulation wrapper and its testbenches |
| benches/ | ngspice decks and the scripts that read their output |
| model/ | Phase measurement |
| flow/ | OpenROAD flow of the search logic |
| signoff/ | Sign-off configuration, the locked limits and the pending list |
| doc/ | Datasheet, design review, design notes |
| tests/ | pytest tests, cases, fixtures and planted faults |
