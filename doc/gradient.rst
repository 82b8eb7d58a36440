Array arrangement under gradients
=================================

Each unary cell is split into two halves of two LSB devices, placed in slots that are
point-symmetric about the array centre, so a linear gradient of the unit current cancels within
every cell. The binary cells sit in the two centre slots, and b1's two devices mirror each other.
Only b0 and the dummy device lie half a unit pitch off the centre. The order in which the cells
take their slot pairs keeps the running sum of the quadratic terms small, so cells near the
centre and near the edge alternate along the code.

The table compares this arrangement with a plain one that places each cell's four devices side by
side, row by row. The figures are the largest endpoint INL over all 256 codes for a gradient of
1 % of the unit current, linear from edge to edge or quadratic from the centre to a corner. The
unit positions are those of the drawn array (unit pitch 2.9 um across, row pitch 10.76 um).

.. list-table::
   :header-rows: 1

   * - Arrangement
     - x (LSB)
     - y (LSB)
     - diagonal (LSB)
     - quadratic (LSB)
   * - Common centroid, as drawn
     - 0.0002
     - 0.0006
     - 0.0004
     - 0.0218
   * - Row by row
     - 0.0397
     - 0.3178
     - 0.1730
     - 0.0984

The figures come from ``python3 -m mersteer.gradient``, run on 2026-12-24 on this tree.
``tests/test_gradient.py`` checks the script against answers worked out by hand, among them the
row-by-row vertical case (-0.3178 LSB at code 128).
