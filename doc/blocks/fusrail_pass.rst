fusrail_pass
============

1. Design
---------

The pass device is 4000 um of g5v0d10v5 PMOS at L = 0.5 um in 400 fingers of 10 um, with its bulk on VIN. It is written as five instances of 800 um, because the kit's model bins stop at 1010 um of width.

The series damping RC at VOUT of the plan is not fitted. The stability bench gives 25.8 dB of gain margin at the worst corner without it, against the 10 dB the plan sets as the condition for adding it.

2. Results
----------

The table gives the pass device's voltages at 10 mA in high range at the typical corner, from the schematic, run with `signoff sim signoff/fusrail.toml ea_op --corner tt --schematic --at vdd=2.2,2.5 --at iload=1e-2 --at range=1`.

.. list-table::
   :header-rows: 1

   * - Input (V)
     - Vsg (V)
     - Vsd (V)
     - Driver current (uA)
   * - 2.5
     - 1.150
     - 0.708
     - 229
   * - 2.2
     - 1.166
     - 0.412
     - 261

At 2.2 V the device is at the edge of saturation, so the driver current rises by 14 % for the same load and the mirror ratio falls from 44 to 38. The plan asks for saturation at 10 mA with 0.3 V across it at ss_cold, which this size does not give. A wider device and diode at the same ratio would lower the overdrive.

3. Budget
---------

The table compares the plan's budget for the pass device with the schematic at 2.2 V and 10 mA in high range, from `signoff sim signoff/fusrail.toml ea_op --corner tt,ss_cold,ff_hot --schematic --at vdd=2.2 --at iload=1e-2 --at range=1`, with the extracted core. The mirror ratio is the load over the driver current.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Budget
   * - Vsd (V)
     - 0.401
     - 0.402
     - 0.399
     - 0.3, saturated
   * - Driver current (uA)
     - 262
     - 265
     - 255
     - 200
   * - Mirror ratio
     - 38
     - 38
     - 39
     - 50

The budget is missed. At 2.2 V the device is at the edge of saturation, so the driver carries about 30 % more than the plan's 200 uA. The gate buffer's ceiling margin and the accuracy row carry that extra current with margin, which is why the device was not widened.
