Calibration logic and phase measurement
=======================================

Calibration logic
-----------------

``foyra_cal`` (``rtl/foyra_cal.sv``) is a 5-bit successive-approximation
search clocked at 250 MHz. It holds the detector in its zero phase until the
search starts, clocks the StrongARM comparator, reads its decision at each
rising edge of ``clk`` and drives the trim DAC. ``en`` is the only reset. It
clears the two-stage synchroniser asynchronously, and the synchroniser output
(``run``) in turn clears the search state, so the outputs return to their idle
values as soon as ``en`` falls and the search starts cleanly on the clock after
``en`` rises.

======== ========= ===================================================
Port     Direction Function
======== ========= ===================================================
clk      input     250 MHz calibration clock
en       input     asynchronous enable, low is reset
cmp      input     1 when I leads Q by more than 90 degrees
code     output    trim code, 5 bits, 10000 while idle
trial    output    high while idle and during the search
done     output    high once the last bit is decided
zero     output    high while idle and until the search starts
cmp_clk  output    comparator clock, high (reset) while idle, low while
                   the comparator evaluates
======== ========= ===================================================

The state is the code, a one-hot pointer to the bit under trial, and the
``done`` flag. At each decision the bit under trial is cleared when ``cmp`` is
1, and the next lower bit is set as the new trial. Each code bit's update is
written as one and-or-invert, which is exact because the pointer is one-hot,
so that ``cmp``, which arrives late in the low phase, passes a single gate.
``trial`` is the inverse of ``done``. While ``trial`` is high the DAC's
half-size cell is placed on the lag side, so the comparisons see the code
itself and the search ends on the highest code at or below the balance point.
When ``trial`` falls the half cell moves to the lead side, which adds half an
LSB, so the final trim lies within half an LSB of the balance point.

``zero`` is the inverse of ``run``. While it is high the detector's wanted
output is cancelled and the offset store follows the detector's offset. It
falls with the first rising edge of the search, and the store then holds.

``cmp_clk`` is the exclusive or of two flip-flops, one clocked on each edge of
``clk``. The rising-edge flip-flop loads the inverse of the falling-edge one,
and the falling-edge flip-flop loads the rising-edge one while the search
runs, so ``cmp_clk`` follows ``clk`` delayed by one clock-to-output time. Its
falling edge therefore leaves the logic as late after the falling edge of
``clk`` as a trial code does after the rising edge, and the detector, the
store and the comparator's input get the whole high phase (about 2 ns) to
settle on each trial code (design review D3). While ``run`` is low both
flip-flops are held in reset, so ``cmp_clk`` is high and the comparator stays
in reset through the zero phase (design review D4). Once ``done`` is set the
falling-edge flip-flop stops, and ``cmp_clk`` stays high.

Timing after a rising edge of ``en`` placed just after a rising edge of
``clk`` (the worst case):

============ ====================================================
Rising edge  Event
============ ====================================================
4 ns         first synchroniser stage set
8 ns         second stage set, search released with code 10000,
             ``zero`` falls
10 ns        first comparison, ``cmp_clk`` falls
12 ns        bit 4 decided
16 ns        bit 3 decided
20 ns        bit 2 decided
24 ns        bit 1 decided
28 ns        bit 0 decided, ``trial`` low and ``done`` high
============ ====================================================

``done`` therefore rises at the seventh rising edge after ``en`` whatever the
phase of ``en``. With ``en`` just before an edge, ``zero`` falls about 4 ns
after ``en`` and the first comparison starts 2 ns later.

Co-simulation in ngspice
------------------------

The calibrate testbench runs the logic in ngspice's ``d_cosim`` code model
under Icarus. ``rtl/foyra_cal_cosim.sv`` wraps ``foyra_cal`` with one input
vector ``in = {cmp, en, clk}`` and one output vector
``out = {cmp_clk, zero, done, trial, code}``, because the Icarus shim orders
ports by vector.
``make rtl`` compiles it to ``build/rtl/foyra_cal_cosim.vvp``.

The shim takes the first entry of ``sim_args`` as the compiled file, loads
``libvvp`` through the library search path and loads ``ivlng.vpi`` from the
ngspice library folder (``/usr/local/lib/ngspice``). The most
significant bit of each vector is the first node in the instance's bracket.
Signoff replaces ``$ROOT`` in a deck by the project's root. The lines used
are::

    acal [cmp_d en_d clk_d] [cclk_d czero_d done_d trial_d c4_d c3_d c2_d c1_d c0_d] cal
    .model cal d_cosim simulation="ivlng" delay=200p
    + sim_args=["$ROOT/build/rtl/foyra_cal_cosim.vvp"]
    .model bridge_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
    .model bridge_out dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)

``delay`` is the clock-to-output time of the logic and defaults to 1 ns, a
quarter of the clock period. The test case sets 200 ps. The calibrate decks
set 0.9 ns at every corner, the routed logic's slowest delay from the ``clk``
port to a code output at the slow corner (0.82 to 0.90 ns in the flow bench,
and 0.93 ns from a falling edge to ``cmp_clk``; Calibration logic through the
OpenROAD flow, Results). The bridges' delays and edges
default to 1 ns as well and are set explicitly.

``tests/cases/cal_cosim.sp`` runs the wrapper with a behavioural comparator
that stands in for the detector and the StrongARM, and is a test case only. It
is run by ``tests/test_rtl.py``, which replaces ``$ROOT`` as signoff does.

Verification
------------

``benches/logic.py`` builds and runs two Icarus testbenches and prints
``failures`` and ``unknown_outputs``. It exits non-zero when a testbench cannot
be built or run, or prints a line that it does not recognise.

``rtl/tb_foyra_cal.sv`` closes the loop around a model of the trim. The
comparator evaluates at each falling edge of ``cmp_clk``, decides 0.5 ns later
and holds its decision, and it reads 1 when the trim position (the code, plus
half an LSB once ``trial`` is low) is above the balance point. The balance
point is placed 0.1, 0.5 and 0.9 LSB above each of the 32 codes, and beyond
both ends of the range. Each case checks the final code, ``done`` and
``trial`` at every edge, ``done`` at the seventh edge and within 28.5 ns of
``en``, the final trim within half an LSB of the balance point, and the code
held afterwards. It also checks that ``zero`` is high until the search starts
and low after, that ``cmp_clk`` is high in every high phase of ``clk`` and low
in the low phases of the search only, that exactly five comparisons are made,
and that ``cmp_clk`` is never low while ``zero`` is high. ``en`` is released
at several phases of the clock and dropped during a search.

``rtl/tb_reset.sv`` starts with ``en`` low and every flip-flop unknown, then
enables, drops ``en`` at several phases during and after a search, applies an
``en`` pulse shorter than a clock period, and re-enables. The outputs, ``zero`` and ``cmp_clk`` included, are
sampled every 0.25 ns and at every change, and any x or z bit counts as an
unknown output. The comparator input is unknown while ``en`` is low.

``tests/faults/cmp_inverted.patch`` inverts the comparator decision in the
search. Applied to a copy, it makes the logic testbench fail.

Results (Icarus Verilog 13.0, ngspice 45):

================================== ============================================
Run                                Result
================================== ============================================
``benches/logic.py``               failures = 0, unknown_outputs = 0
                                   (3815 checks, 1590 reset samples)
same, with ``cmp_inverted.patch``  failures = 632, unknown_outputs = 0
``tests/cases/cal_cosim.sp``       balance 19.3 LSB: code 19, trim 19.5 LSB,
                                   ``done`` 28.04 ns after ``en`` (``en`` 0.2 ns
                                   after an edge, 200 ps logic delay)
================================== ============================================

The timing of the routed logic against the kit's cells is in the flow notes.

Phase measurement
-----------------

``model/phase.py`` measures the waveforms that the decks write with
``wrdata`` (with ``wr_singlescale`` and ``wr_vecnames`` set).

=================================== ==========================================
Function                            Returns
=================================== ==========================================
``read_wrdata(path)``               columns by lower-case name, ``time`` first
``crossings(time, signal, edge)``   interpolated zero-crossing times
``frequency(time, signal, a, b)``   Hz, from rising crossings
``lead_deg(time, i, q, a, b)``      degrees by which ``i`` leads ``q``,
                                    in (-180, 180]
``amplitude(time, signal, a, b)``   mean half peak-to-peak over whole cycles
``cycle_amplitudes(time, signal)``  cycle midpoints and half peak-to-peak
``settle_time(time, signal, a, f)`` time from ``a`` to fraction ``f`` of the
                                    final amplitude
``report(name, value)``             prints ``name = value``
=================================== ==========================================

Each crossing is the root of a cubic through the two samples that straddle
zero and their outer neighbours, found by bisection within the straddling
interval. ``lead_deg`` takes, for every rising and every falling crossing of
``i`` in the window, the nearest crossing of ``q`` of the same sense, divides
the delay by that cycle's period, and averages all of them about their
circular mean. Averaging both edges cancels the shift that an offset on either
signal gives to one edge and the opposite shift on the other. At least 20 whole
cycles are required. The amplitude of a cycle is half its peak-to-peak value,
with each extreme refined by a parabola, so an offset does not bias it. The
final amplitude for ``settle_time`` is the mean of the last 20 cycles.

Every function raises ``ValueError`` on a missing, empty, non-numeric,
non-finite or too short input, on time that does not increase, and on a window
outside the data. ``report`` raises on a non-finite value.

On a 40 GHz sine sampled at 0.5 ps the lead error is about 1e-6 degree.

Design notes
------------

Icarus reports ``$isunknown`` of a concatenation as true even when every bit
is known, so the first reset test counted every sample as unknown
(``tb_reset``, 1519 of 1519). The reset test now uses a reduction xor, which
is x when any bit is x or z.

Taking the ``q`` crossing inside each cycle of ``i`` failed for leads near
0 degrees, where a small jitter leaves a cycle with no crossing or two
(``tests/test_phase.py``, lead 0 with 0.05 degree of phase wobble). The
nearest crossing on either side is now used, and the wrap to (-180, 180]
is handled by averaging about the circular mean.

A lead of exactly 180 degrees came out as -179.999999999998 from rounding
(``tests/test_phase.py``). Results within 1e-9 degree of -180 are now
returned as +180.

``d_cosim`` delays its outputs by 1 ns unless told otherwise, which put
``done`` 28.84 ns after ``en`` in ``tests/cases/cal_cosim.sp``. The model now
sets ``delay=200p``.
