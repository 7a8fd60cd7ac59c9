* ==============================================================================
* kf_array_wiring.inc  estimated routes to the array's ports
* ==============================================================================
* The array's own wiring comes from its extraction. These stand for the
* routes that are not drawn yet: VIN from its pin, IBIAS from the bias
* source and each output to its latch. They keep the estimates made before
* the array was drawn, which also held the array's own wiring (its
* extraction gives VIN 77 fF and 2 fF to 10 fF on each output), so they
* count on the safe side.

cwvin    VIN    VSSA  100f
cwbias   IBIAS  VSSA  50f

cwp30  OP30  VSSA  15f
cwp29  OP29  VSSA  15f
cwp28  OP28  VSSA  15f
cwp27  OP27  VSSA  15f
cwp26  OP26  VSSA  15f
cwp25  OP25  VSSA  15f
cwp24  OP24  VSSA  15f
cwp23  OP23  VSSA  15f
cwp22  OP22  VSSA  15f
cwp21  OP21  VSSA  15f
cwp20  OP20  VSSA  15f
cwp19  OP19  VSSA  15f
cwp18  OP18  VSSA  15f
cwp17  OP17  VSSA  15f
cwp16  OP16  VSSA  15f
cwp15  OP15  VSSA  15f
cwp14  OP14  VSSA  15f
cwp13  OP13  VSSA  15f
cwp12  OP12  VSSA  15f
cwp11  OP11  VSSA  15f
cwp10  OP10  VSSA  15f
cwp9   OP9   VSSA  15f
cwp8   OP8   VSSA  15f
cwp7   OP7   VSSA  15f
cwp6   OP6   VSSA  15f
cwp5   OP5   VSSA  15f
cwp4   OP4   VSSA  15f
cwp3   OP3   VSSA  15f
cwp2   OP2   VSSA  15f
cwp1   OP1   VSSA  15f
cwp0   OP0   VSSA  15f

cwn30  ON30  VSSA  15f
cwn29  ON29  VSSA  15f
cwn28  ON28  VSSA  15f
cwn27  ON27  VSSA  15f
cwn26  ON26  VSSA  15f
cwn25  ON25  VSSA  15f
cwn24  ON24  VSSA  15f
cwn23  ON23  VSSA  15f
cwn22  ON22  VSSA  15f
cwn21  ON21  VSSA  15f
cwn20  ON20  VSSA  15f
cwn19  ON19  VSSA  15f
cwn18  ON18  VSSA  15f
cwn17  ON17  VSSA  15f
cwn16  ON16  VSSA  15f
cwn15  ON15  VSSA  15f
cwn14  ON14  VSSA  15f
cwn13  ON13  VSSA  15f
cwn12  ON12  VSSA  15f
cwn11  ON11  VSSA  15f
cwn10  ON10  VSSA  15f
cwn9   ON9   VSSA  15f
cwn8   ON8   VSSA  15f
cwn7   ON7   VSSA  15f
cwn6   ON6   VSSA  15f
cwn5   ON5   VSSA  15f
cwn4   ON4   VSSA  15f
cwn3   ON3   VSSA  15f
cwn2   ON2   VSSA  15f
cwn1   ON1   VSSA  15f
cwn0   ON0   VSSA  15f
