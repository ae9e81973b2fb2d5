Noise contributions
===================

The noise figure is worst at ss_hot, where the devices are slow and hot and the resistors are at
their low end. ``make noise-share`` runs the ``noise_share`` bench there: the noise bench's deck
with ngspice's per-device summary at 3.2, 3.95 and 4.7 GHz, read by ``sielo/noise_share.py``. The
source is noiseless in that run, so the shares are of the noise that the amplifier adds.

The benches simulate the extracted leaves, whose devices Magic numbers one finger at a time. The
script therefore groups an extracted leaf's devices by model, so "cg_stage nfet_01v8" is M1 with its
replica and "cg_stage nfet_01v8_lvt" is M2 with its replica. A resistor of an extracted leaf keeps its
instance number, and the table names it from the leaf's extracted netlist.

.. list-table:: Share of the added output noise at ss_hot, ``make noise-share`` on the extracted leaves
   :header-rows: 1

   * - Device
     - 3.2 GHz
     - 3.95 GHz
     - 4.7 GHz
   * - M1 and its replica (cg_stage nfet_01v8)
     - 50.9 %
     - 58.2 %
     - 52.0 %
   * - M2 and its replica (cg_stage nfet_01v8_lvt)
     - 11.3 %
     - 19.0 %
     - 23.0 %
   * - M3, its replica and the Rg3 switch (cs_stage nfet_01v8)
     - 10.6 %
     - 2.5 %
     - 6.3 %
   * - Loss of the Ld1 coil
     - 11.4 %
     - 8.5 %
     - 5.2 %
   * - Body divider switches (body_net pfet_01v8)
     - 1.6 %
     - 2.2 %
     - 2.1 %
   * - RD1 (cg_stage x4)
     - 2.2 %
     - 2.5 %
     - 2.1 %
   * - Loss of the Ls1 coil
     - 4.6 %
     - 3.3 %
     - 2.0 %
   * - M5 and M6 (sf_buffer nfet_01v8_lvt)
     - 2.6 %
     - 0.7 %
     - 1.9 %
   * - RD2 (cs_stage x19)
     - 1.7 %
     - 0.6 %
     - 1.7 %
   * - M4 and its replica (cs_stage nfet_01v8_lvt)
     - 0.7 %
     - 0.9 %
     - 1.6 %

M1 sets the floor, as it must in a common-gate stage. M2 grows with frequency because the cascode
node's capacitance lets its channel noise through, which is why M2 sits in M1's p-well at 80 um and
why cg_stage trims the metal on its drain strips. The band-worst noise figure in the same state of
the design is 5.86 dB at 4.7 GHz (``signoff sim signoff/sielo.toml noise --corner ss_hot``).
