* ==============================================================================
* ctdsm.spice    CTDSM2 top level, second-order CT delta-sigma modulator
* ==============================================================================
* The leaf blocks come from their own files, which the benches include. Each
* loop-break pair (o1/x1, o2/y2, so/sg) is joined here and nowhere else.

.subckt ctdsm vdd vss clk slow vref vcm inp inn dout

* master bias
xbias   vdd vss slow ib_ota1 ib_ota2 ib_gm ib_comp ib_servo bias

* DAC reference, servo output joined to its gate net
xdacref vdd vss ib_servo vref sg sg ng pg dac_bias

* loop filter, OTA outputs joined to their networks
xinteg1 vdd vss slow vcm inp inn dp dn ng pg ib_ota1 ib_gm x1p x1n x1p x1n integ1
xinteg2 vdd vss slow vcm x1p x1n ib_ota2 y2p y2n y2p y2n integ2

* quantiser and DAC drive
xcomp   vdd vss clk y2p y2n ib_comp dp dn dout comp

.ends ctdsm
