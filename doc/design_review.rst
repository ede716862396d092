namib-sense: second review of the plan
======================================

Five cases were found by reading the plan and the specification (nothing was simulated by the
review). Each is entered here in the project's words, with what was done and the test that shows
it. The first review's findings R1-R12 and their tests are in ``doc/review-plan.md``.

1. The alpha-trim leaves a PTAT VBE0 error at hot temperatures
--------------------------------------------------------------

The emitter-area spread of the core adds a PTAT term to VBE0, i.e. a constant ``c`` to
VBE0/dVBE. Trimming alpha in both the numerator and the denominator of mu only rescales the ratio,
so the error grows from 30 C (where it is trimmed out) towards 125 C. The case held for the plan.

Fixed. The decoder trims alpha in the denominator only, ``mu = alpha0 X / (alpha X + k)``, with
alpha0 fixed at its nominal value (``model/namib/decoder.py``, ``model/namib/trim.py``). Then
``1/mu = alpha/alpha0 + (VBE0/dVBE)/alpha0``, and a constant ``c`` added to VBE0/dVBE is cancelled
exactly by ``alpha = alpha0 - c``. Test: ``tests/test_decoder.py::test_trim_cancels_a_ptat_vbe0_error``
(an error of 0.13, the review's figure, decodes right at -40, 30 and 125 C). The corner errors that
remain after the trim (mismatch, the k2/k1 capacitor ratio) are itemised by the ``model`` bench.

2. No bench holds an amplifier offset, so broken chopping would pass
--------------------------------------------------------------------

``tb`` runs the real controller without mismatch, so OTA1's offset is near zero; ``model`` has
mismatch but no controller. A stuck chop or DEM sequence would pass every row. The case held.

Partly handled, still open. The model carries OTA1's offset, measured per mismatch sample and
chopped with the controller's sequence (``model/namib/modulator.py``, fed by
``model/namib/blocks.py``); the RTL bench checks the chop, swap and DEM sequences cycle by cycle.
The transistor run with fixed inserted errors (OTA1 and comparator offsets, one PMOS unit off,
QA/QB unequal) is not built yet: it stands in ``signoff/pending`` under ``tb_inserted_errors``.

3. Powering up with pd low never resets the controller
------------------------------------------------------

The only reset is pd; with pd low during power-up the synchroniser may come up released and the
state, counters and accumulator at random. The case held.

Fixed by a pin rule and by the state machine: pd must be high while the supplies come up (README,
pins; ``spice/namib_sense.sp``), and every unused state code goes to OFF, which goes to WAKE, so a
bad code cannot stick. Test: the RTL bench forces an unused code and sees OFF, then WAKE, then a
right conversion. A power-on reset circuit is not built.

4. Doubling int2's input capacitor in range k2 changes the loop
---------------------------------------------------------------

In k2 the plan doubled Cfb, Cint1 and int2's input and feedforward capacitors; int1's step per unit
of ``X - fb`` is already the same as in k1 once Cfb and Cint1 double, so doubling int2's input
doubles its gain and its swing. The case held for the plan.

Fixed: ksel doubles only Cfb and Cint1 (``spice/modulator.sp``); int2 and the summing capacitors are
the same in both ranges. The model bench prints the largest integrator swings over X = 0.25-0.85 in
both ranges (y1_swing_max_v, y2_swing_max_v).

5. The result handshake was undefined
-------------------------------------

Conversions repeat without a request, and the plan did not say when data, krange and valid change.
The case held.

Fixed: data and krange are loaded together at the clock edge that enters DONE, where busy falls,
and hold until the next such edge one conversion (167 cycles, 4.175 ms) later; valid is a level that
rises at that edge after the first conversion and falls only in power-down. A reader on another
clock synchronises the falling edge of busy and reads within the next 4.1 ms (README, pins). Test:
the RTL bench checks that data and krange change only at that edge.
