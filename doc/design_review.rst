Design review
=============

The plan of the channel was reviewed before any circuit existed, by reviewers who saw only the
requirements and the plan. Each finding below has its failing case, its severity, the fix in the
design and the test or run that covers it. Figures name the run that made them; a finding whose
test is not built yet says so.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
