* ==============================================================================
* latch_loads.inc  latch input loads on the 62 array outputs
* ==============================================================================
* The DC and AC benches load the array with these capacitors in place of the
* latch cells. Each latch input is estimated at 72 fF, the gate of one 20 um,
* L 0.3 um input device at 3.39 fF/um (cgg_w at vgs 0.85 V, tt) during
* evaluation and 4 fF of equalizer junction and overlap (AC run of the latch
* cell, tt).

cloadp30  OP30  0  72f
cloadp29  OP29  0  72f
cloadp28  OP28  0  72f
cloadp27  OP27  0  72f
cloadp26  OP26  0  72f
cloadp25  OP25  0  72f
cloadp24  OP24  0  72f
cloadp23  OP23  0  72f
cloadp22  OP22  0  72f
cloadp21  OP21  0  72f
cloadp20  OP20  0  72f
cloadp19  OP19  0  72f
cloadp18  OP18  0  72f
cloadp17  OP17  0  72f
cloadp16  OP16  0  72f
cloadp15  OP15  0  72f
cloadp14  OP14  0  72f
cloadp13  OP13  0  72f
cloadp12  OP12  0  72f
cloadp11  OP11  0  72f
cloadp10  OP10  0  72f
cloadp9   OP9   0  72f
cloadp8   OP8   0  72f
cloadp7   OP7   0  72f
cloadp6   OP6   0  72f
cloadp5   OP5   0  72f
cloadp4   OP4   0  72f
cloadp3   OP3   0  72f
cloadp2   OP2   0  72f
cloadp1   OP1   0  72f
cloadp0   OP0   0  72f

cloadn30  ON30  0  72f
cloadn29  ON29  0  72f
cloadn28  ON28  0  72f
cloadn27  ON27  0  72f
cloadn26  ON26  0  72f
cloadn25  ON25  0  72f
cloadn24  ON24  0  72f
cloadn23  ON23  0  72f
cloadn22  ON22  0  72f
cloadn21  ON21  0  72f
cloadn20  ON20  0  72f
cloadn19  ON19  0  72f
cloadn18  ON18  0  72f
cloadn17  ON17  0  72f
cloadn16  ON16  0  72f
cloadn15  ON15  0  72f
cloadn14  ON14  0  72f
cloadn13  ON13  0  72f
cloadn12  ON12  0  72f
cloadn11  ON11  0  72f
cloadn10  ON10  0  72f
cloadn9   ON9   0  72f
cloadn8   ON8   0  72f
cloadn7   ON7   0  72f
cloadn6   ON6   0  72f
cloadn5   ON5   0  72f
cloadn4   ON4   0  72f
cloadn3   ON3   0  72f
cloadn2   ON2   0  72f
cloadn1   ON1   0  72f
cloadn0   ON0   0  72f
