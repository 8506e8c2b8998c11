badtick datasheet
=================

badtick converts the time from a discriminator hit to the next usable 1 GHz reference edge into a
48-bit thermometer word with a 25 ps LSB. The slow line (125 ps cells) carries START and the fast line
(100 ps cells) carries STOP. Each line takes its cell delay from its own delay-locked loop, whose replica
cells lock to one reference period, so the LSB needs no trim at any corner.

Every figure below comes from the schematic (transistor netlists with estimated wire loads, no layout
yet) and names the run that made it. "Sign-off run" is `signoff run signoff/badtick.toml` of this
landing, at the corners of the limits file: tt (1.2 V, 27 C), ss_hot (1.08 V, 85 C), ss_cold (1.08 V,
0 C) and ff_cold (1.32 V, 0 C).

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Supply
     - 1.08 to 1.32 V, sg13_lv devices only
   * - Temperature
     - 0 to 85 C
   * - Reference clock
     - 1 GHz, rising edges used
   * - Logic clock for the handshake
     - 500 MHz
