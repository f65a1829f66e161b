Crossings
=========

The signed-off corners pair slow transistors with cold and a low supply, and fast transistors with
heat and a high supply. The specification's ranges also allow the crossings below, which
``make crossings`` runs outside CI with each block's shortest bench (track, comparator and dac)
through crossings/kairn_crossings.toml. That configuration adds the two corners whose passives
stand against the transistors, and the supply of the others is moved with ``--at``.

The figures below come from one ``make crossings`` run of commit ed09b7f (run folder
build/crossings of a scratch checkout of that commit, 1093 s). In that commit all three drawn
blocks are simulated from their extraction.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process, supply, temperature, passives
     - bootstrap_stress (V, at most 1.95)
     - track_settling (LSB, at most 0.5)
     - comparator_resolve (ns, at most 2)
     - comparator_hold (%, at most 10)
     - dac_settling (LSB, at most 0.1)
   * - ss_cold at 1.89 V
     - ss, 1.89 V, 0 C, high
     - 1.9659, missed
     - 0.1425
     - 1.411
     - 4.4e-7
     - 6.1e-4
   * - ff_hot at 1.71 V
     - ff, 1.71 V, 100 C, low
     - 1.7601
     - 0.1566
     - 1.159
     - 0.0060
     - 1.2e-4
   * - ss_passives_low
     - ss, 1.71 V, 0 C, low
     - 1.7963
     - 0.1830
     - 1.804
     - 3.1e-7
     - 7.4e-4
   * - ff_passives_high
     - ff, 1.89 V, 100 C, high
     - 1.9409
     - 0.1380
     - 0.976
     - 0.0071
     - 4.7e-4

Every block works at every crossing. One row misses: bootstrap_stress at ss, 1.89 V and 0 C,
1.9659 V. In the run of commit 73b58b7, with the bootstrap and the DAC from their schematics, it
read 1.9621 V, and every class of bootstrap device sat between 1.939 V and 1.962 V there (the
boost PMOS's gate 1.962 V, the phase logic 1.956 V, the gate pull-down 1.954 V), because a
rail-to-rail node on a 1.89 V supply has 60 mV of room under the row and the slow, cold devices'
edges overshoot by about that much. The three recorded attempts are in the design notes
(Bootstrap stress at turn-off, Bootstrap overshoot at ff_hot, Bootstrap stress at the top of the
supply). The case is listed here and in the pending list; it is not a signed-off corner.
