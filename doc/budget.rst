Run times
=========

CI must finish within 60 minutes on two cores. The times below were measured on the build
machine (8 cores) and on two of its cores (``taskset -c 0,1``), from a fresh clone with an
empty HOME, so that the venv is created from scratch. signoff runs its checks side by side,
so the per-check times overlap and do not add up to the whole run.

Capacitor array
---------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Step
     - 8 cores, s
     - 2 cores, s
   * - ``make layout`` (cap_array GDS, xschem netlist, LEF)
     - 1.0
     - 0.9
   * - pytest, 267 tests
     - 8.2
     - 9.5
   * - drc (kit's KLayout deck, cap_array)
     - 9.8
     - 12
   * - lvs (Magic and netgen)
     - 1.7
     - 6
   * - pex (Magic)
     - 1.7
     - 6
   * - spec, the weights bench at five corners
     - 2.1
     - 11
   * - faults, four planted faults
     - 4.6
     - 7
   * - whole ``.ci/run``, venv included
     - 41
     - 48

One run of the weights bench (one AC point on the extracted array) takes 0.03 s in ngspice
and 0.10 s with the post-script; ``signoff sim signoff/scpa6.toml weights --corner tt`` takes
2.7 s with its extraction. The transient benches of the later parts will dominate the budget.
