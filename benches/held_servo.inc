* ==============================================================================
* held_servo.inc    DC servo of the benches that hold the loop
* ==============================================================================
* Needs the param vref and the nets y2p, y2n, vcm, inp, inn, inp_src and
* inn_src. The bench drives inp_src and inn_src from ffp, ffn and xs.

* The servo integrates y2 into the input through controlled sources, far
* below 10 Hz, on top of the fed-forward DAC balance. csv shunts the noise
* of rsv, so the servo adds no noise in band. Its DC gain is 50 (rsv).
* Gains from 5 to 5e5 were tried, and 50 sent the fewest operating points
* into the transient fallback. y2 then sat at most 51 uV from its balance
* at the locked corners, as printed.
exd     xd       0     y2n y2p 0.5
gsv     0        xs    xd 0 1m
rsv     xs       0     100k
csv     xs       0     1e8
vffp    ffp      vcm   {-vref/2}
vffn    ffn      vcm   {vref/2}
rsrcp   inp_src  inp   1k
rsrcn   inn_src  inn   1k
