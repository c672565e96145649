Characterisation
================

Switch slice
------------

The slice bench (``benches/slice.sp``) drives the extracted switch_slice, with wire
resistance and capacitance, from an ideal 2.4 GHz LO with 100 ps ramps (80 ps 10-90%, the
slowest edge the LO tree may deliver at ss_hot). OUT drives its own cap_cmim unit (5.35 x
5.35 um) onto a node held at VDD/2, which stands in for the slowly moving top plate. R_on is
taken from 50 mV forced across the inverter device that is on. The switching charge is the
charge per cycle from VDD and from the LO source of an unloaded slice, per volt and per um of
toggled gate (the inverter and the NAND's LO inputs, 28 um). ``make characterize`` ran the
bench at every corner and gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - sf
     - fs
   * - R_on pull-down, Ohm
     - 150.0
     - 221.3
     - 121.4
     - 153.4
     - 148.6
   * - R_on pull-up, Ohm
     - 178.2
     - 258.2
     - 120.5
     - 160.6
     - 192.1
   * - switching charge, fF/um
     - 2.56
     - 2.52
     - 2.68
     - 2.56
     - 2.56
   * - LO input charge, fF
     - 17.1
     - 16.4
     - 17.9
     - 17.1
     - 17.2
   * - OUT rise (10-90%), ps
     - 40.8
     - 65.7
     - 27.6
     - 38.0
     - 43.7
   * - OUT fall, ps
     - 41.6
     - 68.9
     - 28.5
     - 43.2
     - 40.5
   * - NAND output rise, ps
     - 54.1
     - 67.3
     - 45.9
     - 49.3
     - 59.4
   * - NAND output fall, ps
     - 49.7
     - 64.5
     - 47.9
     - 52.9
     - 47.9
   * - slowest edge, ps
     - 54.1
     - 68.9
     - 47.9
     - 52.9
     - 59.4
   * - delay LO to OUT, ps
     - 80.1
     - 115.6
     - 58.5
     - 79.4
     - 81.0
   * - duty at OUT for a 50% LO, %
     - 51.7
     - 52.5
     - 50.9
     - 51.2
     - 52.2
   * - OUT of a disabled slice, mV peak
     - 0.80
     - 1.10
     - 0.72
     - 0.79
     - 0.82

The slowest edge at ss_hot is 68.9 ps, inside the 100 ps that the LO path allows. The wiring
adds about 14 Ohm to the pull-down and 7 Ohm to the pull-up at tt (the schematic reads 135.9
and 171.4 Ohm). R_on is the small-signal value near the rail, so the OUT edges are slower than
2.2 R_on C would suggest. The slice alone already stretches the duty cycle by 0.9 to 2.5
points, which the tuners must take up.
