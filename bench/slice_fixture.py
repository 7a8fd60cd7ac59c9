# ==============================================================================
# slice_fixture.py  writes slice.inc, the offset and decision fixture
# ==============================================================================
"""Types out bench/slice.inc: run it after a change to the fixture's shape.

    python3 bench/slice_fixture.py > bench/slice.inc
"""

LATCHES = 31
FULL_REACH = 2

HEAD = """\
* ==============================================================================
* slice.inc  slice fixture for the offset and decision benches
* ==============================================================================
* Typed out by bench/slice_fixture.py, do not edit by hand.
* The deck sets the parameter slice (k of the measured threshold T(k)). The
* latch of T(k) and two neighbours each side are whole kf_latch cells; the
* others keep their clock and input devices and lose their regeneration,
* which leaves the clock, input and kickback load in place at less cost.

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------

vsupply  SUPPLY  0      {vdd}
rsupply  SUPPLY  VDDA   0.5
csupply  VDDA    0      200p
rground  VSSA    0      0.5
cground  VSSA    0      200p

vrefp    REFPS   0      1.04375
rrefp    REFPS   VREFP  10
vrefn    REFNS   0      0.64375
rrefn    REFNS   VREFN  10

* bias current, 50 uA sunk by the array
ibias    VDDA    IBIAS  50u
rbias    VDDA    IBIAS  1meg

* ------------------------------------------------------------------------------
* Clock
* ------------------------------------------------------------------------------

* 400 MHz, 50 ohm source, 50 ps edges
vclk     CLKS    0      pulse(0 {vdd} 0.3n 50p 50p 1.2n 2.5n)
rclk     CLKS    CLK    50

xclock   VDDA    VSSA   CLK    CLKL   CLKD   kf_clkbuf

* estimated clock spine along the array, latch pins at its far end
cwclkl   CLKL    VSSA   150f
rwclk    CLKL    CLKM   25
cwclkm   CLKM    VSSA   150f

* encoder clock pin and its wiring
cwclkd   CLKD    VSSA   40f

* ------------------------------------------------------------------------------
* Array
* ------------------------------------------------------------------------------

xarray   VDDA VSSA VIN VREFP VREFN IBIAS
+ OP30 OP29 OP28 OP27 OP26 OP25 OP24 OP23 OP22 OP21 OP20 OP19 OP18 OP17 OP16 OP15
+ OP14 OP13 OP12 OP11 OP10 OP9 OP8 OP7 OP6 OP5 OP4 OP3 OP2 OP1 OP0
+ ON30 ON29 ON28 ON27 ON26 ON25 ON24 ON23 ON22 ON21 ON20 ON19 ON18 ON17 ON16 ON15
+ ON14 ON13 ON12 ON11 ON10 ON9 ON8 ON7 ON6 ON5 ON4 ON3 ON2 ON1 ON0
+ kf_array

* estimated wiring on the array's ports
.include cir/kf_array_wiring.inc

* ------------------------------------------------------------------------------
* Latch without regeneration
* ------------------------------------------------------------------------------

* The devices of kf_latch that load the preamplifier outputs and the clock,
* with its sizes: the input stage, the StrongARM tail, input pair and
* precharge, and the opposite-phase replica. The cross-coupled pair, the
* equalizer and the SR latch are left out, and the two output precharge
* devices stay as clock load with their drains on XN and XP.
.subckt slice_latch_load VDDA VSSA CLK INP INN
xmtail1  S      VDDA   VSSA  VSSA  sg13_lv_nmos  w=0.5u  l=2u     ng=1
xminp    DN     INP    S     VSSA  sg13_lv_nmos  w=20u   l=0.3u   ng=4
xminn    DP     INN    S     VSSA  sg13_lv_nmos  w=20u   l=0.3u   ng=4
xmldn    DN     VSSA   VDDA  VDDA  sg13_lv_pmos  w=1u    l=1u     ng=1
xmldp    DP     VSSA   VDDA  VDDA  sg13_lv_pmos  w=1u    l=1u     ng=1
xmtail   TAIL   CLK    VSSA  VSSA  sg13_lv_nmos  w=2u    l=0.13u  ng=1
xm2p     XN     DP     TAIL  VSSA  sg13_lv_nmos  w=2u    l=0.3u   ng=1
xm2n     XP     DN     TAIL  VSSA  sg13_lv_nmos  w=2u    l=0.3u   ng=1
xmrxn    XN     CLK    VDDA  VDDA  sg13_lv_pmos  w=1u    l=0.13u  ng=1
xmrxp    XP     CLK    VDDA  VDDA  sg13_lv_pmos  w=1u    l=0.13u  ng=1
xmron    XN     CLK    VDDA  VDDA  sg13_lv_pmos  w=1u    l=0.13u  ng=1
xmrop    XP     CLK    VDDA  VDDA  sg13_lv_pmos  w=1u    l=0.13u  ng=1
xmivn    CLKB   CLK    VSSA  VSSA  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
xmivp    CLKB   CLK    VDDA  VDDA  sg13_lv_pmos  w=1u    l=0.13u  ng=1
xmdtail  TAILD  CLKB   VSSA  VSSA  sg13_lv_nmos  w=2u    l=0.13u  ng=1
xmd2p    XDN    DP     TAILD VSSA  sg13_lv_nmos  w=2u    l=0.3u   ng=1
xmd2n    XDP    DN     TAILD VSSA  sg13_lv_nmos  w=2u    l=0.3u   ng=1
xmdrn    XDN    CLKB   VDDA  VDDA  sg13_lv_pmos  w=1u    l=0.13u  ng=1
xmdrp    XDP    CLKB   VDDA  VDDA  sg13_lv_pmos  w=1u    l=0.13u  ng=1
.ends slice_latch_load

* ------------------------------------------------------------------------------
* Latches
* ------------------------------------------------------------------------------
"""


def latch(index):
    full = (f"xl{index:<3} VDDA VSSA CLKM OP{index:<3} ON{index:<3} Q{index:<3} QB{index:<3} kf_latch\n"
            f"cwq{index:<3} Q{index:<3} VSSA  10f")
    load = f"xl{index:<3} VDDA VSSA CLKM OP{index:<3} ON{index:<3} slice_latch_load"
    return (f".if (abs({index} - (slice - 1)) <= {FULL_REACH})\n{full}\n"
            f".else\n{load}\n.endif")


def main():
    print(HEAD)
    print("\n\n".join(latch(index) for index in reversed(range(LATCHES))))


if __name__ == "__main__":
    main()
