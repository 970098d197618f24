Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and were given only the
requirements and the plan. They worked concrete cases through it by reading and hand calculation, and
reported only faults they could show with a failing case. A second review of the plan added four cases
later. The tables keep each case, its severity, the fix, the test or run that covers it and what that
run gives now.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 24 16 16

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - result now
DR_ROWS

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 24 16 16

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - result now
R2_ROWS
