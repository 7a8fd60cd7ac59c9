* headroom: saturation margins of every preamplifier pair and tail
* ==============================================================================
* headroom.sp  pair and tail saturation margins, P0 to P16
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------

vdda     VDDA   0      {vdd}

* The ladder draws 250 uA, so each ohm here moves the end taps 0.25 mV toward
* mid-scale. The design needs 10 ohm or less per reference, which costs
* 1.25 % of gain. DNL and INL do not depend on it.
vrefp    REFPS  0      1.04375
rrefp    REFPS  VREFP  10
vrefn    REFNS  0      0.64375
rrefn    REFNS  VREFN  10

* bias current, 50 uA sunk by the array
ibias    VDDA   IBIAS  50u
rbias    VDDA   IBIAS  1meg

* ------------------------------------------------------------------------------
* Input
* ------------------------------------------------------------------------------

vin      VINS   0      0.84375
rin      VINS   VIN    50

* ------------------------------------------------------------------------------
* Array and its latch loads
* ------------------------------------------------------------------------------

* The instance stays on one line, because the sign-off renames the inner nets
* of an extracted cell (x1.n to x1_n) only under an instance whose first line
* holds the cell name.
xdut  VDDA 0 VIN VREFP VREFN IBIAS OP30 OP29 OP28 OP27 OP26 OP25 OP24 OP23 OP22 OP21 OP20 OP19 OP18 OP17 OP16 OP15 OP14 OP13 OP12 OP11 OP10 OP9 OP8 OP7 OP6 OP5 OP4 OP3 OP2 OP1 OP0 ON30 ON29 ON28 ON27 ON26 ON25 ON24 ON23 ON22 ON21 ON20 ON19 ON18 ON17 ON16 ON15 ON14 ON13 ON12 ON11 ON10 ON9 ON8 ON7 ON6 ON5 ON4 ON3 ON2 ON1 ON0  kf_array

* latch inputs
.include bench/latch_loads.inc

* ------------------------------------------------------------------------------
* Replicas
* ------------------------------------------------------------------------------

* The extracted array renumbers its devices, so their vdss can't be probed.
* Each measured device is copied here, one finger of the same width and
* length, with its gate, drain and source held at the real device's voltages
* and its bulk at VSSA. The copy's vdss is the real device's at that bias.
* A copy has its own mismatch draw, so the bench is run without mismatch.
* Pair fingers are 5 um by 0.4 um (0.2 um in P16) and tail fingers 5 um by
* 0.5 um, as in kf_array.
egatein      GATE_INPUT          0  VIN             0  1
egatebias    GATE_BIAS           0  IBIAS           0  1

* P0
esource0     SOURCE0             0  xdut.xp0.tail   0  1
einput0      DRAIN_INPUT0        0  xdut.nend0      0  1
ereference0  DRAIN_REFERENCE0    0  xdut.pend0      0  1
egate0       GATE_REFERENCE0     0  VREFN           0  1
xinput0      DRAIN_INPUT0        GATE_INPUT          SOURCE0   0  sg13_lv_nmos  w=5u  l=0.4u
xreference0  DRAIN_REFERENCE0    GATE_REFERENCE0     SOURCE0   0  sg13_lv_nmos  w=5u  l=0.4u
xtail0       SOURCE0             GATE_BIAS           0         0  sg13_lv_nmos  w=5u  l=0.5u

* P1
esource1     SOURCE1             0  xdut.xp1.tail   0  1
einput1      DRAIN_INPUT1        0  ON1             0  1
ereference1  DRAIN_REFERENCE1    0  OP1             0  1
egate1       GATE_REFERENCE1     0  xdut.tap1       0  1
xinput1      DRAIN_INPUT1        GATE_INPUT          SOURCE1   0  sg13_lv_nmos  w=5u  l=0.4u
xreference1  DRAIN_REFERENCE1    GATE_REFERENCE1     SOURCE1   0  sg13_lv_nmos  w=5u  l=0.4u
xtail1       SOURCE1             GATE_BIAS           0         0  sg13_lv_nmos  w=5u  l=0.5u

* P2
esource2     SOURCE2             0  xdut.xp2.tail   0  1
einput2      DRAIN_INPUT2        0  ON3             0  1
ereference2  DRAIN_REFERENCE2    0  OP3             0  1
egate2       GATE_REFERENCE2     0  xdut.tap2       0  1
xinput2      DRAIN_INPUT2        GATE_INPUT          SOURCE2   0  sg13_lv_nmos  w=5u  l=0.4u
xreference2  DRAIN_REFERENCE2    GATE_REFERENCE2     SOURCE2   0  sg13_lv_nmos  w=5u  l=0.4u
xtail2       SOURCE2             GATE_BIAS           0         0  sg13_lv_nmos  w=5u  l=0.5u

* P3
esource3     SOURCE3             0  xdut.xp3.tail   0  1
einput3      DRAIN_INPUT3        0  ON5             0  1
ereference3  DRAIN_REFERENCE3    0  OP5             0  1
egate3       GATE_REFERENCE3     0  xdut.tap3       0  1
xinput3      DRAIN_INPUT3        GATE_INPUT          SOURCE3   0  sg13_lv_nmos  w=5u  l=0.4u
xreference3  DRAIN_REFERENCE3    GATE_REFERENCE3     SOURCE3   0  sg13_lv_nmos  w=5u  l=0.4u
xtail3       SOURCE3             GATE_BIAS           0         0  sg13_lv_nmos  w=5u  l=0.5u

* P4
esource4     SOURCE4             0  xdut.xp4.tail   0  1
einput4      DRAIN_INPUT4        0  ON7             0  1
ereference4  DRAIN_REFERENCE4    0  OP7             0  1
egate4       GATE_REFERENCE4     0  xdut.tap4       0  1
xinput4      DRAIN_INPUT4        GATE_INPUT          SOURCE4   0  sg13_lv_nmos  w=5u  l=0.4u
xreference4  DRAIN_REFERENCE4    GATE_REFERENCE4     SOURCE4   0  sg13_lv_nmos  w=5u  l=0.4u
xtail4       SOURCE4             GATE_BIAS           0         0  sg13_lv_nmos  w=5u  l=0.5u

* P5
esource5     SOURCE5             0  xdut.xp5.tail   0  1
einput5      DRAIN_INPUT5        0  ON9             0  1
ereference5  DRAIN_REFERENCE5    0  OP9             0  1
egate5       GATE_REFERENCE5     0  xdut.tap5       0  1
xinput5      DRAIN_INPUT5        GATE_INPUT          SOURCE5   0  sg13_lv_nmos  w=5u  l=0.4u
xreference5  DRAIN_REFERENCE5    GATE_REFERENCE5     SOURCE5   0  sg13_lv_nmos  w=5u  l=0.4u
xtail5       SOURCE5             GATE_BIAS           0         0  sg13_lv_nmos  w=5u  l=0.5u

* P6
esource6     SOURCE6             0  xdut.xp6.tail   0  1
einput6      DRAIN_INPUT6        0  ON11            0  1
ereference6  DRAIN_REFERENCE6    0  OP11            0  1
egate6       GATE_REFERENCE6     0  xdut.tap6       0  1
xinput6      DRAIN_INPUT6        GATE_INPUT          SOURCE6   0  sg13_lv_nmos  w=5u  l=0.4u
xreference6  DRAIN_REFERENCE6    GATE_REFERENCE6     SOURCE6   0  sg13_lv_nmos  w=5u  l=0.4u
xtail6       SOURCE6             GATE_BIAS           0         0  sg13_lv_nmos  w=5u  l=0.5u

* P7
esource7     SOURCE7             0  xdut.xp7.tail   0  1
einput7      DRAIN_INPUT7        0  ON13            0  1
ereference7  DRAIN_REFERENCE7    0  OP13            0  1
egate7       GATE_REFERENCE7     0  xdut.tap7       0  1
xinput7      DRAIN_INPUT7        GATE_INPUT          SOURCE7   0  sg13_lv_nmos  w=5u  l=0.4u
xreference7  DRAIN_REFERENCE7    GATE_REFERENCE7     SOURCE7   0  sg13_lv_nmos  w=5u  l=0.4u
xtail7       SOURCE7             GATE_BIAS           0         0  sg13_lv_nmos  w=5u  l=0.5u

* P8
esource8     SOURCE8             0  xdut.xp8.tail   0  1
einput8      DRAIN_INPUT8        0  ON15            0  1
ereference8  DRAIN_REFERENCE8    0  OP15            0  1
egate8       GATE_REFERENCE8     0  xdut.tap8       0  1
xinput8      DRAIN_INPUT8        GATE_INPUT          SOURCE8   0  sg13_lv_nmos  w=5u  l=0.4u
xreference8  DRAIN_REFERENCE8    GATE_REFERENCE8     SOURCE8   0  sg13_lv_nmos  w=5u  l=0.4u
xtail8       SOURCE8             GATE_BIAS           0         0  sg13_lv_nmos  w=5u  l=0.5u

* P9
esource9     SOURCE9             0  xdut.xp9.tail   0  1
einput9      DRAIN_INPUT9        0  ON17            0  1
ereference9  DRAIN_REFERENCE9    0  OP17            0  1
egate9       GATE_REFERENCE9     0  xdut.tap9       0  1
xinput9      DRAIN_INPUT9        GATE_INPUT          SOURCE9   0  sg13_lv_nmos  w=5u  l=0.4u
xreference9  DRAIN_REFERENCE9    GATE_REFERENCE9     SOURCE9   0  sg13_lv_nmos  w=5u  l=0.4u
xtail9       SOURCE9             GATE_BIAS           0         0  sg13_lv_nmos  w=5u  l=0.5u

* P10
esource10    SOURCE10            0  xdut.xp10.tail  0  1
einput10     DRAIN_INPUT10       0  ON19            0  1
ereference10 DRAIN_REFERENCE10   0  OP19            0  1
egate10      GATE_REFERENCE10    0  xdut.tap10      0  1
xinput10     DRAIN_INPUT10       GATE_INPUT          SOURCE10  0  sg13_lv_nmos  w=5u  l=0.4u
xreference10 DRAIN_REFERENCE10   GATE_REFERENCE10    SOURCE10  0  sg13_lv_nmos  w=5u  l=0.4u
xtail10      SOURCE10            GATE_BIAS           0         0  sg13_lv_nmos  w=5u  l=0.5u

* P11
esource11    SOURCE11            0  xdut.xp11.tail  0  1
einput11     DRAIN_INPUT11       0  ON21            0  1
ereference11 DRAIN_REFERENCE11   0  OP21            0  1
egate11      GATE_REFERENCE11    0  xdut.tap11      0  1
xinput11     DRAIN_INPUT11       GATE_INPUT          SOURCE11  0  sg13_lv_nmos  w=5u  l=0.4u
xreference11 DRAIN_REFERENCE11   GATE_REFERENCE11    SOURCE11  0  sg13_lv_nmos  w=5u  l=0.4u
xtail11      SOURCE11            GATE_BIAS           0         0  sg13_lv_nmos  w=5u  l=0.5u

* P12
esource12    SOURCE12            0  xdut.xp12.tail  0  1
einput12     DRAIN_INPUT12       0  ON23            0  1
ereference12 DRAIN_REFERENCE12   0  OP23            0  1
egate12      GATE_REFERENCE12    0  xdut.tap12      0  1
xinput12     DRAIN_INPUT12       GATE_INPUT          SOURCE12  0  sg13_lv_nmos  w=5u  l=0.4u
xreference12 DRAIN_REFERENCE12   GATE_REFERENCE12    SOURCE12  0  sg13_lv_nmos  w=5u  l=0.4u
xtail12      SOURCE12            GATE_BIAS           0         0  sg13_lv_nmos  w=5u  l=0.5u

* P13
esource13    SOURCE13            0  xdut.xp13.tail  0  1
einput13     DRAIN_INPUT13       0  ON25            0  1
ereference13 DRAIN_REFERENCE13   0  OP25            0  1
egate13      GATE_REFERENCE13    0  xdut.tap13      0  1
xinput13     DRAIN_INPUT13       GATE_INPUT          SOURCE13  0  sg13_lv_nmos  w=5u  l=0.4u
xreference13 DRAIN_REFERENCE13   GATE_REFERENCE13    SOURCE13  0  sg13_lv_nmos  w=5u  l=0.4u
xtail13      SOURCE13            GATE_BIAS           0         0  sg13_lv_nmos  w=5u  l=0.5u

* P14
esource14    SOURCE14            0  xdut.xp14.tail  0  1
einput14     DRAIN_INPUT14       0  ON27            0  1
ereference14 DRAIN_REFERENCE14   0  OP27            0  1
egate14      GATE_REFERENCE14    0  xdut.tap14      0  1
xinput14     DRAIN_INPUT14       GATE_INPUT          SOURCE14  0  sg13_lv_nmos  w=5u  l=0.4u
xreference14 DRAIN_REFERENCE14   GATE_REFERENCE14    SOURCE14  0  sg13_lv_nmos  w=5u  l=0.4u
xtail14      SOURCE14            GATE_BIAS           0         0  sg13_lv_nmos  w=5u  l=0.5u

* P15
esource15    SOURCE15            0  xdut.xp15.tail  0  1
einput15     DRAIN_INPUT15       0  ON29            0  1
ereference15 DRAIN_REFERENCE15   0  OP29            0  1
egate15      GATE_REFERENCE15    0  xdut.tap15      0  1
xinput15     DRAIN_INPUT15       GATE_INPUT          SOURCE15  0  sg13_lv_nmos  w=5u  l=0.4u
xreference15 DRAIN_REFERENCE15   GATE_REFERENCE15    SOURCE15  0  sg13_lv_nmos  w=5u  l=0.4u
xtail15      SOURCE15            GATE_BIAS           0         0  sg13_lv_nmos  w=5u  l=0.5u

* P16
esource16    SOURCE16            0  xdut.xp16.tail  0  1
einput16     DRAIN_INPUT16       0  xdut.nend16     0  1
ereference16 DRAIN_REFERENCE16   0  xdut.pend16     0  1
egate16      GATE_REFERENCE16    0  VREFP           0  1
xinput16     DRAIN_INPUT16       GATE_INPUT          SOURCE16  0  sg13_lv_nmos  w=5u  l=0.2u
xreference16 DRAIN_REFERENCE16   GATE_REFERENCE16    SOURCE16  0  sg13_lv_nmos  w=5u  l=0.2u
xtail16      SOURCE16            GATE_BIAS           0         0  sg13_lv_nmos  w=5u  l=0.5u

* ------------------------------------------------------------------------------
* Margins
* ------------------------------------------------------------------------------

* Pair j drives OP(2j-1) and ON(2j-1), P0 and P16 their string ends. Each
* pair is judged with VIN within 1 LSB of its own tap, the span over which
* it and its interpolated neighbours decide, and each tail over the whole
* sweep.
.control
set pairs    = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 )
set tails    = ( xdut.xp0.tail xdut.xp1.tail xdut.xp2.tail xdut.xp3.tail xdut.xp4.tail xdut.xp5.tail xdut.xp6.tail xdut.xp7.tail xdut.xp8.tail xdut.xp9.tail xdut.xp10.tail xdut.xp11.tail xdut.xp12.tail xdut.xp13.tail xdut.xp14.tail xdut.xp15.tail xdut.xp16.tail )
set outputp  = ( xdut.pend0 op1 op3 op5 op7 op9 op11 op13 op15 op17 op19 op21 op23 op25 op27 op29 xdut.pend16 )
set outputn  = ( xdut.nend0 on1 on3 on5 on7 on9 on11 on13 on15 on17 on19 on21 on23 on25 on27 on29 xdut.nend16 )
set taps     = ( vrefn xdut.tap1 xdut.tap2 xdut.tap3 xdut.tap4 xdut.tap5 xdut.tap6 xdut.tap7 xdut.tap8 xdut.tap9 xdut.tap10 xdut.tap11 xdut.tap12 xdut.tap13 xdut.tap14 xdut.tap15 vrefp )

save v(vin)
foreach j $pairs
  let entry = $j + 1
  set entry = "$&entry"
  save v($outputp[$entry]) v($outputn[$entry]) v($taps[$entry]) v($tails[$entry])
  save @n.xinput{$j}.nsg13_lv_nmos[vdss] @n.xreference{$j}.nsg13_lv_nmos[vdss]
  save @n.xtail{$j}.nsg13_lv_nmos[vdss]
end

dc vin 0.60 1.10 0.0005

* worst pair and tail so far
let pair_margin_mv = 1e6
let tail_margin_mv = 1e6
let pair_worst = -1
let tail_worst = -1
foreach j $pairs
  let entry = $j + 1
  set entry = "$&entry"
  let tail = v($tails[$entry])
  let tap = v($taps[$entry])[0]
  let outside = abs(v(vin) - tap) gt 0.0125

  * input device drains OUTN, reference device OUTP
  * 1 V added outside the window
  let input_side = v($outputn[$entry]) - tail - @n.xinput{$j}.nsg13_lv_nmos[vdss]
  let reference_side = v($outputp[$entry]) - tail - @n.xreference{$j}.nsg13_lv_nmos[vdss]
  let input_mv = 1000 * vecmin(input_side + outside)
  let reference_mv = 1000 * vecmin(reference_side + outside)
  let pair_mv = (input_mv le reference_mv) * input_mv + (input_mv gt reference_mv) * reference_mv

  * tail over the whole sweep
  let tail_mv = 1000 * vecmin(tail - @n.xtail{$j}.nsg13_lv_nmos[vdss])
  echo "P$j  pair $&pair_mv mV (input $&input_mv, reference $&reference_mv)  tail $&tail_mv mV"
  if pair_mv lt pair_margin_mv
    let pair_margin_mv = pair_mv
    let pair_worst = $j
  end
  if tail_mv lt tail_margin_mv
    let tail_margin_mv = tail_mv
    let tail_worst = $j
  end
end
echo "worst pair P$&pair_worst, worst tail P$&tail_worst"
echo "pair_margin_mv = $&pair_margin_mv"
echo "tail_margin_mv = $&tail_margin_mv"

* top pair over the whole input range
* Below the top tap P16 is fully steered, and its reference device carries
* the whole tail current through one load while its gate sits at VREFP.
let outside = (v(vin) lt 0.65) + (v(vin) gt 1.05)
let input_side = v(xdut.nend16) - v(xdut.xp16.tail) - @n.xinput16.nsg13_lv_nmos[vdss]
let reference_side = v(xdut.pend16) - v(xdut.xp16.tail) - @n.xreference16.nsg13_lv_nmos[vdss]
let input_mv = 1000 * vecmin(input_side + outside)
let reference_mv = 1000 * vecmin(reference_side + outside)
let top_pair_range_mv = (input_mv le reference_mv) * input_mv + (input_mv gt reference_mv) * reference_mv
echo "P16 over 0.65 V to 1.05 V: input $&input_mv mV, reference $&reference_mv mV"
echo "top_pair_range_mv = $&top_pair_range_mv"
.endc

.end
