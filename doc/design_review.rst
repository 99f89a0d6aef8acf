Design review
=============

The plan of the channel was reviewed before any circuit existed, by reviewers who saw only the
requirements and the plan (R1 to R9). The first landed channel was then read as a design review,
together with a second reading of the plan (R10 to R18), a fresh reading of the revised plan (R19 to
R22) and a reading of the rewritten feedback-element requirements (R23 to R27). Each finding below
has its failing case, its severity, the fix in the design and the test or run that covers it, with
its figure or the reason it is still open. Figures name the bench and corner that made them
(``signoff sim signoff/pewphasepixel.toml BENCH --corner C``, schematic) unless stated otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
@ROWS@
