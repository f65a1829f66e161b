Crossings
=========

The signed-off corners pair slow transistors with cold and a low supply, and fast transistors with
heat and a high supply. The specification's ranges also allow the crossings below, which
``make crossings`` runs outside CI with each block's shortest bench (track, comparator and dac)
through crossings/kairn_crossings.toml. That configuration adds the two corners whose passives
stand against the transistors, and the supply of the others is moved with ``--at``.

The figures below come from one ``make crossings`` run of commit 73b58b7 (run folder
build/crossings of a checkout of that commit). In that commit kairn_comparator is simulated from
its extraction, and kairn_cdac and kairn_bootstrap from their schematics.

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
     - 1.9621, missed
     - 0.0640
     - 1.371
     - 4.8e-7
     - 8.3e-5
   * - ff_hot at 1.71 V
     - ff, 1.71 V, 100 C, low
     - 1.7658
     - 0.0770
     - 1.126
     - 0.0060
     - 4.1e-4
   * - ss_passives_low
     - ss, 1.71 V, 0 C, low
     - 1.7904
     - 0.0616
     - 1.735
     - 3.7e-7
     - 2.9e-4
   * - ff_passives_high
     - ff, 1.89 V, 100 C, high
     - 1.9467
     - 0.0757
     - 0.955
     - 0.0071
     - 1.8e-4

Every block works at every crossing. One row misses: bootstrap_stress at ss, 1.89 V and 0 C.
There every class of bootstrap device sits between 1.939 V and 1.962 V (the boost PMOS's gate
1.962 V, the phase logic 1.956 V, the gate pull-down 1.954 V), because a rail-to-rail node on a
1.89 V supply has 60 mV of room under the row and the slow, cold devices' edges overshoot by
about that much. The three recorded attempts are in the design notes (Bootstrap stress at
turn-off, Bootstrap overshoot at ff_hot, Bootstrap stress at the top of the supply). The case is
listed here and in the pending list; it is not a signed-off corner.
