Bench measurements
==================

Every figure that a bench prints is computed in the ``model`` package. The post
scripts in ``benches/`` read the files that their decks write with ``wrdata``,
call the functions below and print the results with ``phase.report``. Each
module has its own pytest file in ``tests/``, with signals of known answer,
worst-case picks tried in both orders, and missing or garbled inputs that must
raise ``ValueError``.

=================== ======================== ==========================================
Module              Benches                  Measurements
=================== ======================== ==========================================
``phase``           all                      crossings, frequency, lead, amplitude,
                                             settling, ``wrdata`` reading
``waveform``        all                      level crossings, single edges, sample at a
                                             time, window mean, time average and peak
``startup``         startup                  enable edge, modal amplitudes, lead per
                                             cycle, time to quadrature, worst of I and Q
``detector``        detector                 gain and offset from two runs, ripple,
                                             drift, input capacitance
``comparator``      strongarm                clock edges, decisions, decision time,
                                             output overlap, offset from the staircase
``calibration``     calibrate                trim code, end of search, power, readings
                                             at each comparison
``noise``           noise                    tank resonance and Q, noise factor,
                                             Leeson estimate
``loop``            cmfb                     loop gain from an ac run, unity crossing,
                                             phase margin, settling time into a band
=================== ======================== ==========================================

Detector headroom
-----------------

The detector testbench writes one trace of vds - vdsat for each transistor of
the cells, the bleed and the common-mode loop (``m_*`` vectors). ``margin_mv``
is the least time average of these traces over the settled window before the
lag step, while the cells are driven at 40 GHz. ``margin_peak_mv`` is the least
single value in the same window. It is negative in the RF pairs at the peaks of
the drive, where each device leaves saturation for a few picoseconds a cycle,
so only the time average carries the row (qed_margin). The least device is
printed by name.

Decision instant of the comparator
----------------------------------

The decision of each period is taken as the later of the first edge of ``q``
and the first edge of ``qb`` after the falling clock edge. The hold window for
``overlap_ps`` runs from there to the next falling edge, and ``decision_ns`` is
measured to the same instant. ``path_ns`` is measured from the falling edge at
the ``cclk`` node to the first edge of ``q`` alone, because only ``q`` drives
``cmp``. An earlier version took the last output edge in
the period as the decision, so a glitch that ended before the next falling edge
became the decision and was never counted as overlap. On the strongarm
testbench runs at tt, slow and fast (schematic) each output has at most one
edge per period, so both definitions give the same figures.

Notes
-----

``pytest.approx`` keeps an absolute tolerance of 1e-12 when only ``rel`` is
given. For values in farads or seconds that tolerance is larger than the value
itself, and a capacitance halved by a planted slip passed its test. Tests of
such values give ``abs=0`` or an absolute tolerance in the value's own unit.

``quadrature_ns`` reads about one period (25 ps at 40 GHz) late, because each
per-cycle lead is stamped at the end of its cycle and averaged with the one
before. The error is on the safe side and small against the limit of 6 ns.

``waveform.time_average`` integrates over the samples inside the window and
divides by the window's length, so the part beyond the outermost samples adds
nothing. The window must be long against the time step, as it is for
``power_mw`` (5 ns at 0.5 ps).

The detector means (``out_cm_v`` and the output at each lead) and the tail
current of the startup testbench are plain sample means, which weight the
short steps that ngspice takes near fast edges more heavily. On the detector
run at tt and 0 C (schematic) the sample mean and the time average of the
common mode differ by 70 uV. They are kept as sample means so that the
figures stay as recorded.

``power_mw`` adds the reference current times ``v(iref)`` to the supply power.
In the calibrate testbench the 100 uA reference source hangs from ``vdd``, so
its current is already in ``i(vsup)`` and the bias master's share is counted
twice (0.05 mW of 10.2 mW on the calibrate run at tt, schematic). The figure
errs on the safe side and is kept until the testbench's reference source is
settled.

The strongarm post script takes each decision's input from the testbench's
input sequence, not from the ``vin`` column. On the strongarm runs at tt, slow
and fast (schematic) the input has not settled when the clock falls, because
the 2 kohm source drives the comparator's input capacitance with a time
constant near 1 ns. Read 20 ps before each falling edge at tt, the nominal
1 mV decisions see between 0.57 and 4.15 mV, the 20 mV decisions see 16.6 and
13.5 mV, and the staircase lags its nominal steps by about 0.04 mV (0.8 mV on
its first step). The figures are kept as recorded until the testbench is
settled.
