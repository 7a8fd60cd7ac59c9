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

xdut  VDDA 0 VIN VREFP VREFN IBIAS
+ OP30 OP29 OP28 OP27 OP26 OP25 OP24 OP23 OP22 OP21 OP20 OP19 OP18 OP17 OP16 OP15
+ OP14 OP13 OP12 OP11 OP10 OP9 OP8 OP7 OP6 OP5 OP4 OP3 OP2 OP1 OP0
+ ON30 ON29 ON28 ON27 ON26 ON25 ON24 ON23 ON22 ON21 ON20 ON19 ON18 ON17 ON16 ON15
+ ON14 ON13 ON12 ON11 ON10 ON9 ON8 ON7 ON6 ON5 ON4 ON3 ON2 ON1 ON0
+ kf_array

* latch inputs
.include bench/latch_loads.inc

* ------------------------------------------------------------------------------
* Margins
* ------------------------------------------------------------------------------

* Pair j drives OP(2j-1) and ON(2j-1), P0 and P16 their string ends. Each
* pair is judged with VIN within 1 LSB of its own tap, the span over which
* it and its interpolated neighbours decide, and each tail over the whole
* sweep.
.control
set preamps = ( xdut.xp0 xdut.xp1 xdut.xp2 xdut.xp3 xdut.xp4 xdut.xp5 xdut.xp6 xdut.xp7 xdut.xp8 xdut.xp9 xdut.xp10 xdut.xp11 xdut.xp12 xdut.xp13 xdut.xp14 xdut.xp15 xdut.xp16 )
set pairs    = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 )
set outputp  = ( xdut.pend0 op1 op3 op5 op7 op9 op11 op13 op15 op17 op19 op21 op23 op25 op27 op29 xdut.pend16 )
set outputn  = ( xdut.nend0 on1 on3 on5 on7 on9 on11 on13 on15 on17 on19 on21 on23 on25 on27 on29 xdut.nend16 )
set taps     = ( vrefn xdut.tap1 xdut.tap2 xdut.tap3 xdut.tap4 xdut.tap5 xdut.tap6 xdut.tap7 xdut.tap8 xdut.tap9 xdut.tap10 xdut.tap11 xdut.tap12 xdut.tap13 xdut.tap14 xdut.tap15 vrefp )

save v(vin)
foreach j $pairs
  let entry = $j + 1
  set entry = "$&entry"
  save v($outputp[$entry]) v($outputn[$entry]) v($taps[$entry]) v($preamps[$entry].tail)
  save @n.$preamps[$entry].xminp.nsg13_lv_nmos[vdss] @n.$preamps[$entry].xminn.nsg13_lv_nmos[vdss]
  save @n.$preamps[$entry].xmtail.nsg13_lv_nmos[vdss]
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
  let tail = v($preamps[$entry].tail)
  let tap = v($taps[$entry])[0]
  let outside = abs(v(vin) - tap) gt 0.0125

  * input device drains OUTN, reference device OUTP
  * 1 V added outside the window
  let input_side = v($outputn[$entry]) - tail - @n.$preamps[$entry].xminp.nsg13_lv_nmos[vdss]
  let reference_side = v($outputp[$entry]) - tail - @n.$preamps[$entry].xminn.nsg13_lv_nmos[vdss]
  let input_mv = 1000 * vecmin(input_side + outside)
  let reference_mv = 1000 * vecmin(reference_side + outside)
  let pair_mv = (input_mv le reference_mv) * input_mv + (input_mv gt reference_mv) * reference_mv

  * tail over the whole sweep
  let tail_mv = 1000 * vecmin(tail - @n.$preamps[$entry].xmtail.nsg13_lv_nmos[vdss])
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
.endc

.end
