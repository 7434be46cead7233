.. ------------------------------------------------------------------------------
.. crossings.rst  block benches at the crossings of the corner ranges
.. ------------------------------------------------------------------------------

Crossings
=========

The corners of the configuration move process, supply, temperature and passives together. The
runs below take one of them against the others, once, outside CI. All figures are from the
schematic.

1. Line and bias
----------------

The bands bench (``benches/bands/bands.py``) was run on the final line and bias with the SIGNOFF
variables set by hand and a copy of the corner's header with temperature, supply and the passive
scales edited. The following table gives the line delay at the window ends, the smallest overlap
and the distance of the best lock point inside the window.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 18

   * - Crossing
     - band 0 at top, ps
     - band 3 at bottom, ps
     - smallest overlap, %
     - lock margin 2.4 / 3.2 GHz, mV
   * - ss at -40 C, 0.665 V
     - 259.9
     - 961.4
     - 47.5
     - 111 / 123
   * - ss transistors, ff passives
     - 228.6
     - 560.7
     - 11.5
     - 25 / 71
   * - ff at 125 C, 0.665 V
     - 174.4
     - 498.8
     - 56.5
     - 71 / 99
   * - ff transistors, ss passives
     - 198.0
     - 934.4
     - 71.0
     - 145 / 134

With ss transistors under ff passives icp saturates above about 0.35 V, the bands still overlap
(11.5%), and no band locks at 2.4 GHz with 50 mV of margin (25 mV, band 2). That case stays open.
Since the bias loop and band 3 capacitor changes (failures 6.6 and 6.8) that overlap reads 11.5%,
against 21.7% before them.

2. Window flags and preset
--------------------------

``make flags`` runs the flag bench at the three corners and the four crossings. Both trips lie
6.1 sigma or more outside the window in every case. The pump preset bench settles vctrl to 2 mV
within 8.3 to 17.4 ns at ss -40 C and ff 125 C (400 fF loop capacitor).
