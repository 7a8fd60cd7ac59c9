.. ============================================================================
.. design_notes.rst  design failures met, with cause and fix
.. ============================================================================

=====================
keaflash design notes
=====================

1 Encoder
=========

1.1 Ones count too deep for one period
--------------------------------------

The first encoder counted the ones of the cleaned thermometer code with an
adder tree. Synthesised against the slow standard-cell library, its path from
the input register to the output register took about 4.0 ns, where the period
leaves 2.3 ns after clock-to-output and setup. The count was replaced by a
window encoder: each output bit is an OR of count windows, and each window is
the AND of one clean bit and the inverse of another. Its depth is a few gates.
Note that the window encoder gives a large error for two adjacent bubbles,
where a ones count gives at most 2 LSB. The three-input majority removes every
single bubble first, so only a double bubble reaches the windows.

1.2 Double clock edges from the bridge
--------------------------------------

The first analog-to-digital bridges had a band between in_low and in_high.
A slow CLKD edge then passed the band as a rise, a fall and a second rise,
and the encoder registered twice. Every adc_bridge now has in_low equal to
in_high at half of VDDA.

1.3 One transient a run with d_cosim
------------------------------------

A second tran, or a reset, in an ngspice run that holds a d_cosim instance
hangs. Every bench with the encoder inside runs one transient.

1.4 Reset test passed on known inputs
-------------------------------------

The first reset test drove known THERM values before the reset was released,
so the output register would have read known data even without a reset.
The test now holds the inputs unknown until release, so only the reset can
make the outputs known.

1.5 Icarus and break
--------------------

The Icarus version on this machine refused break inside the bench's loops.
The loops were rewritten with an exit flag.

2 Sizing tables
===============

The first delay table at slow_cold ran its regeneration transient for
400 ps, shorter than the regeneration at minimum width there, so the time
constant could not be read. The transient was lengthened.
