* ==============================================================================
* held_servo.inc    DC servos of the benches that hold the loop
* ==============================================================================
* Needs the param vref and the nets x1p, x1n, x2p, x2n, y2p, y2n, vcm, inp,
* inn, inp_src and inn_src. The bench drives inp_src and inn_src from ffp,
* ffn and xs, ties integ1's x1 pins to x1 and integ2's inputs to x2.

* Each servo closes around one OTA, since a servo on y2 alone ran through
* both open integrators and Newton rarely found its basin. xs trims the
* input until x1 balances, and ys trims a DC offset between x1 and integ2's
* inputs until y2 balances. Both integrate far below 10 Hz through
* controlled sources, so neither adds loop gain or noise in band (csv shunts
* the noise of rsv, and ys has no resistor). ys has no DC path of its own,
* which makes y2 = 0 an exact constraint at DC. The input servo has a DC
* gain of 5, since 50, 500 and an ideal integrator each sent integ1_loop or
* integ2_loop at ss_cold in fast speed into the transient fallback.

* ------------------------------------------------------------------------------
* Input servo on x1
* ------------------------------------------------------------------------------

exd     xd       0     x1p x1n 0.5
gsv     0        xs    xd 0 1m
rsv     xs       0     10k
csv     xs       0     1e8

vffp    ffp      vcm   {-vref/2}
vffn    ffn      vcm   {vref/2}
rsrcp   inp_src  inp   1k
rsrcn   inn_src  inn   1k

* ------------------------------------------------------------------------------
* Offset servo on y2
* ------------------------------------------------------------------------------

eyd     yd       0     y2p y2n 0.5
gsy     0        ys    yd 0 1m
csy     ys       0     1e8

ex2p    x2p      x1p   ys 0 0.5
ex2n    x2n      x1n   ys 0 -0.5
