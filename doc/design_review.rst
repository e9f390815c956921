Design review findings
======================

The plan was reviewed before circuit work by reviewers who had no part in it, and again later by
reading the plan against the specification. Each finding below keeps its failing case, its
severity, the fix that was built, and the bench, test or run that covers it with what that run
showed in the first transistor-level landing. Figures come from schematic simulation unless a row
says otherwise; the run named in the last column made them.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 24 18 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
@ROWS1@

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 24 18 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
@ROWS2@
