=======================
ALETH design failures
=======================

Each design failure met while building ALETH is kept here with its cause
and the fix taken.

.. list-table::
   :header-rows: 1
   :widths: 14 43 43

   * - Block
     - Cause
     - Fix
