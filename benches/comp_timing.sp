* ==============================================================================
* comp_timing.sp    comparator delay, edge spread, overlap and supply current
* ==============================================================================

.include ../cells/comp.spice

* ------------------------------------------------------------------------------
* Stimulus levels
* ------------------------------------------------------------------------------

* Overdrive y2p - y2n for each clock cycle, stepped 3/8 T before the rising
* edge. The signs alternate, so dp and dn change at every edge. Cycle 0 only
* sets the latch.
.param tclk = 488.28n
.param ibc  = 1u
.param od0 = -300m  od1 = 10u    od2 = -10u   od3 = 100u   od4 = -100u  od5 = 1m
.param od6 = -1m    od7 = 10m    od8 = -10m   od9 = 100m   od10 = -100m  od11 = 300m
.param od12 = -300m  od13 = 10u   od14 = -10u  od15 = 1m    od16 = -1m

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------

vsup  vdd  0 {vdd}
vss   vss  0 0
ibias ib_comp vss {ibc}

* ------------------------------------------------------------------------------
* Clock through 50 Ohm with 5 ns edges
* ------------------------------------------------------------------------------

* The rising ramp carries a point every 25 ps from 2 to 4.5 ns, where the
* latch regenerates. Each point is a breakpoint that caps the time step, since
* a trapezoidal step longer than twice the regeneration constant flips the
* sign of the decision and the error control does not see it.
vclk  clks 0 pwl(0 0 {tclk/4} 0
+ {tclk/4+2.000n} {vdd*0.400}  {tclk/4+2.025n} {vdd*0.405}  {tclk/4+2.050n} {vdd*0.410}
+ {tclk/4+2.075n} {vdd*0.415}  {tclk/4+2.100n} {vdd*0.420}  {tclk/4+2.125n} {vdd*0.425}
+ {tclk/4+2.150n} {vdd*0.430}  {tclk/4+2.175n} {vdd*0.435}  {tclk/4+2.200n} {vdd*0.440}
+ {tclk/4+2.225n} {vdd*0.445}  {tclk/4+2.250n} {vdd*0.450}  {tclk/4+2.275n} {vdd*0.455}
+ {tclk/4+2.300n} {vdd*0.460}  {tclk/4+2.325n} {vdd*0.465}  {tclk/4+2.350n} {vdd*0.470}
+ {tclk/4+2.375n} {vdd*0.475}  {tclk/4+2.400n} {vdd*0.480}  {tclk/4+2.425n} {vdd*0.485}
+ {tclk/4+2.450n} {vdd*0.490}  {tclk/4+2.475n} {vdd*0.495}  {tclk/4+2.500n} {vdd*0.500}
+ {tclk/4+2.525n} {vdd*0.505}  {tclk/4+2.550n} {vdd*0.510}  {tclk/4+2.575n} {vdd*0.515}
+ {tclk/4+2.600n} {vdd*0.520}  {tclk/4+2.625n} {vdd*0.525}  {tclk/4+2.650n} {vdd*0.530}
+ {tclk/4+2.675n} {vdd*0.535}  {tclk/4+2.700n} {vdd*0.540}  {tclk/4+2.725n} {vdd*0.545}
+ {tclk/4+2.750n} {vdd*0.550}  {tclk/4+2.775n} {vdd*0.555}  {tclk/4+2.800n} {vdd*0.560}
+ {tclk/4+2.825n} {vdd*0.565}  {tclk/4+2.850n} {vdd*0.570}  {tclk/4+2.875n} {vdd*0.575}
+ {tclk/4+2.900n} {vdd*0.580}  {tclk/4+2.925n} {vdd*0.585}  {tclk/4+2.950n} {vdd*0.590}
+ {tclk/4+2.975n} {vdd*0.595}  {tclk/4+3.000n} {vdd*0.600}  {tclk/4+3.025n} {vdd*0.605}
+ {tclk/4+3.050n} {vdd*0.610}  {tclk/4+3.075n} {vdd*0.615}  {tclk/4+3.100n} {vdd*0.620}
+ {tclk/4+3.125n} {vdd*0.625}  {tclk/4+3.150n} {vdd*0.630}  {tclk/4+3.175n} {vdd*0.635}
+ {tclk/4+3.200n} {vdd*0.640}  {tclk/4+3.225n} {vdd*0.645}  {tclk/4+3.250n} {vdd*0.650}
+ {tclk/4+3.275n} {vdd*0.655}  {tclk/4+3.300n} {vdd*0.660}  {tclk/4+3.325n} {vdd*0.665}
+ {tclk/4+3.350n} {vdd*0.670}  {tclk/4+3.375n} {vdd*0.675}  {tclk/4+3.400n} {vdd*0.680}
+ {tclk/4+3.425n} {vdd*0.685}  {tclk/4+3.450n} {vdd*0.690}  {tclk/4+3.475n} {vdd*0.695}
+ {tclk/4+3.500n} {vdd*0.700}  {tclk/4+3.525n} {vdd*0.705}  {tclk/4+3.550n} {vdd*0.710}
+ {tclk/4+3.575n} {vdd*0.715}  {tclk/4+3.600n} {vdd*0.720}  {tclk/4+3.625n} {vdd*0.725}
+ {tclk/4+3.650n} {vdd*0.730}  {tclk/4+3.675n} {vdd*0.735}  {tclk/4+3.700n} {vdd*0.740}
+ {tclk/4+3.725n} {vdd*0.745}  {tclk/4+3.750n} {vdd*0.750}  {tclk/4+3.775n} {vdd*0.755}
+ {tclk/4+3.800n} {vdd*0.760}  {tclk/4+3.825n} {vdd*0.765}  {tclk/4+3.850n} {vdd*0.770}
+ {tclk/4+3.875n} {vdd*0.775}  {tclk/4+3.900n} {vdd*0.780}  {tclk/4+3.925n} {vdd*0.785}
+ {tclk/4+3.950n} {vdd*0.790}  {tclk/4+3.975n} {vdd*0.795}  {tclk/4+4.000n} {vdd*0.800}
+ {tclk/4+4.025n} {vdd*0.805}  {tclk/4+4.050n} {vdd*0.810}  {tclk/4+4.075n} {vdd*0.815}
+ {tclk/4+4.100n} {vdd*0.820}  {tclk/4+4.125n} {vdd*0.825}  {tclk/4+4.150n} {vdd*0.830}
+ {tclk/4+4.175n} {vdd*0.835}  {tclk/4+4.200n} {vdd*0.840}  {tclk/4+4.225n} {vdd*0.845}
+ {tclk/4+4.250n} {vdd*0.850}  {tclk/4+4.275n} {vdd*0.855}  {tclk/4+4.300n} {vdd*0.860}
+ {tclk/4+4.325n} {vdd*0.865}  {tclk/4+4.350n} {vdd*0.870}  {tclk/4+4.375n} {vdd*0.875}
+ {tclk/4+4.400n} {vdd*0.880}  {tclk/4+4.425n} {vdd*0.885}  {tclk/4+4.450n} {vdd*0.890}
+ {tclk/4+4.475n} {vdd*0.895}  {tclk/4+4.500n} {vdd*0.900}
+ {tclk/4+5n} {vdd}  {tclk*3/4} {vdd}  {tclk*3/4+5n} 0  {tclk} 0  r=0)
rclk  clks clk 50

* ------------------------------------------------------------------------------
* y2 from the OTA output network
* ------------------------------------------------------------------------------

vy2p  y2ps 0 pwl(
+ 0 {vcm+od0/2}
+ {tclk*0.625} {vcm+od0/2} {tclk*0.625+1n} {vcm+od1/2}
+ {tclk*1.625} {vcm+od1/2} {tclk*1.625+1n} {vcm+od2/2}
+ {tclk*2.625} {vcm+od2/2} {tclk*2.625+1n} {vcm+od3/2}
+ {tclk*3.625} {vcm+od3/2} {tclk*3.625+1n} {vcm+od4/2}
+ {tclk*4.625} {vcm+od4/2} {tclk*4.625+1n} {vcm+od5/2}
+ {tclk*5.625} {vcm+od5/2} {tclk*5.625+1n} {vcm+od6/2}
+ {tclk*6.625} {vcm+od6/2} {tclk*6.625+1n} {vcm+od7/2}
+ {tclk*7.625} {vcm+od7/2} {tclk*7.625+1n} {vcm+od8/2}
+ {tclk*8.625} {vcm+od8/2} {tclk*8.625+1n} {vcm+od9/2}
+ {tclk*9.625} {vcm+od9/2} {tclk*9.625+1n} {vcm+od10/2}
+ {tclk*10.625} {vcm+od10/2} {tclk*10.625+1n} {vcm+od11/2}
+ {tclk*11.625} {vcm+od11/2} {tclk*11.625+1n} {vcm+od12/2}
+ {tclk*12.625} {vcm+od12/2} {tclk*12.625+1n} {vcm+od13/2}
+ {tclk*13.625} {vcm+od13/2} {tclk*13.625+1n} {vcm+od14/2}
+ {tclk*14.625} {vcm+od14/2} {tclk*14.625+1n} {vcm+od15/2}
+ {tclk*15.625} {vcm+od15/2} {tclk*15.625+1n} {vcm+od16/2} )
vy2n  y2ns 0 pwl(
+ 0 {vcm-od0/2}
+ {tclk*0.625} {vcm-od0/2} {tclk*0.625+1n} {vcm-od1/2}
+ {tclk*1.625} {vcm-od1/2} {tclk*1.625+1n} {vcm-od2/2}
+ {tclk*2.625} {vcm-od2/2} {tclk*2.625+1n} {vcm-od3/2}
+ {tclk*3.625} {vcm-od3/2} {tclk*3.625+1n} {vcm-od4/2}
+ {tclk*4.625} {vcm-od4/2} {tclk*4.625+1n} {vcm-od5/2}
+ {tclk*5.625} {vcm-od5/2} {tclk*5.625+1n} {vcm-od6/2}
+ {tclk*6.625} {vcm-od6/2} {tclk*6.625+1n} {vcm-od7/2}
+ {tclk*7.625} {vcm-od7/2} {tclk*7.625+1n} {vcm-od8/2}
+ {tclk*8.625} {vcm-od8/2} {tclk*8.625+1n} {vcm-od9/2}
+ {tclk*9.625} {vcm-od9/2} {tclk*9.625+1n} {vcm-od10/2}
+ {tclk*10.625} {vcm-od10/2} {tclk*10.625+1n} {vcm-od11/2}
+ {tclk*11.625} {vcm-od11/2} {tclk*11.625+1n} {vcm-od12/2}
+ {tclk*12.625} {vcm-od12/2} {tclk*12.625+1n} {vcm-od13/2}
+ {tclk*13.625} {vcm-od13/2} {tclk*13.625+1n} {vcm-od14/2}
+ {tclk*14.625} {vcm-od14/2} {tclk*14.625+1n} {vcm-od15/2}
+ {tclk*15.625} {vcm-od15/2} {tclk*15.625+1n} {vcm-od16/2})
ry2p  y2ps y2p 10k
ry2n  y2ns y2n 10k
cy2p  y2p  0   30f
cy2n  y2n  0   30f

* ------------------------------------------------------------------------------
* Comparator and its loads
* ------------------------------------------------------------------------------

xcomp vdd vss clk y2p y2n ib_comp dp dn dout comp

* Four PMOS steering switches on each DAC gate net, as in integ1.
vdacs dacs 0 {vdd-0.4}
vdacd dacd 0 {vcm}
xswp1 dacd dp dacs vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswp2 dacd dp dacs vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswp3 dacd dp dacs vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswp4 dacd dp dacs vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswn1 dacd dn dacs vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswn2 dacd dn dacs vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswn3 dacd dn dacs vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswn4 dacd dn dacs vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
cdout dout 0 50f

* defined start of the SR latch
.ic v(xcomp.q)=0 v(xcomp.qb)={vdd}

* ------------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------------

* tighter truncation-error control for the edge timing
.options trtol=1

.control
set num_threads=1
save clk dp dn vdd i(vsup)
compose level values 0.3 1e-5 1e-5 1e-4 1e-4 1e-3 1e-3 1e-2 1e-2 0.1 0.1 0.3 0.3 1e-5 1e-5 1e-3 1e-3
let td_worst = 0
let overlap_worst = 0

let run = 0
while run lt 2

  * speed setting
  * The slow run stops after the 10 mV cycles and keeps a 0.25 ns step.
  if run = 0
    alterparam tclk = 488.28n
    alterparam ibc = 1u
    let tclk = 488.28e-9
    let ncycle = 17
    let tmax = tclk/4000
  else
    alterparam tclk = 3906.25n
    alterparam ibc = 0.25u
    let tclk = 3906.25e-9
    let ncycle = 9
    let tmax = tclk/16000
  end
  reset
  let tstop = tclk*(ncycle + 0.25)
  tran $&tmax $&tstop 0 $&tmax

  * edge delays per cycle
  let vh = v(vdd)[0]/2
  let trise = vector(ncycle)*0
  let tfall = vector(ncycle)*0
  let failures = 0
  let k = 1
  while k lt ncycle
    let kk = k + 1
    let tc = -1
    let tr = -1
    let tf = -1
    meas tran tc when v(clk)=$&vh rise=$&kk
    let positive = k - 2*floor(k/2)
    if positive gt 0.5
      meas tran tr trig v(clk) val=$&vh rise=$&kk targ v(dp) val=$&vh rise=1 td=$&tc
      meas tran tf trig v(clk) val=$&vh rise=$&kk targ v(dn) val=$&vh fall=1 td=$&tc
    else
      meas tran tr trig v(clk) val=$&vh rise=$&kk targ v(dn) val=$&vh rise=1 td=$&tc
      meas tran tf trig v(clk) val=$&vh rise=$&kk targ v(dp) val=$&vh fall=1 td=$&tc
    end
    let trise[k] = tr
    let tfall[k] = tf
    let overdrive_mv = 1e3*(2*positive - 1)*level[k]
    let rise_ns = 1e9*trise[k]
    let fall_ns = 1e9*tfall[k]
    echo "cycle $&k overdrive_mv $&overdrive_mv rise_ns $&rise_ns fall_ns $&fall_ns"
    let late = tclk/2
    if (tc lt 0) or (tr le 0) or (tf le 0) or (trise[k] gt late) or (tfall[k] gt late)
      let failures = failures + 1
      let trise[k] = tclk
    end
    let k = k + 1
  end

  * spread above 1 mV, both signs
  let rmin = tclk
  let rmax = 0
  let fmin = tclk
  let fmax = 0
  let dmax = 0
  let k = 1
  while k lt ncycle
    if level[k] gt 0.9e-3
      if trise[k] lt rmin
        let rmin = trise[k]
      end
      if trise[k] gt rmax
        let rmax = trise[k]
      end
      if tfall[k] lt fmin
        let fmin = tfall[k]
      end
      if tfall[k] gt fmax
        let fmax = tfall[k]
      end
    end
    if trise[k] gt dmax
      let dmax = trise[k]
    end
    let k = k + 1
  end
  let spread = rmax - rmin
  if fmax - fmin gt spread
    let spread = fmax - fmin
  end

  * both DAC gates above vdd/2
  let both = (v(dp) + v(dn) - abs(v(dp) - v(dn)))/2
  let overlap = 0
  if vecmax(both) gt vh
    let j = 1
    while j lt 1000
      let tup = -1
      let tdown = -1
      meas tran tup when both=$&vh rise=$&j
      if tup lt 0
        break
      end
      meas tran tdown when both=$&vh fall=1 td=$&tup
      if tdown lt 0
        let tdown = tstop
      end
      if tdown - tup gt overlap
        let overlap = tdown - tup
      end
      let j = j + 1
    end
  end

  * supply current after the first cycle
  meas tran isup avg i(vsup) from=$&tclk to=$&tstop

  * figures
  let td_ns = 1e9*(trise[7] + trise[8])/2
  let tdf_ns = 1e9*(tfall[7] + tfall[8])/2
  let spread_ps = 1e12*spread
  let tdmax_ns = 1e9*dmax
  let overlap_ns = 1e9*overlap
  let idd_ua = -1e6*isup
  if tdmax_ns gt td_worst
    let td_worst = tdmax_ns
  end
  if overlap_ns gt overlap_worst
    let overlap_worst = overlap_ns
  end
  if run = 0
    echo "td_ns = $&td_ns"
    echo "td_fall_ns = $&tdf_ns"
    echo "edge_spread_ps = $&spread_ps"
    echo "idd_fast_ua = $&idd_ua"
    echo "failures_fast = $&failures"
  else
    echo "td_slow_ns = $&td_ns"
    echo "td_fall_slow_ns = $&tdf_ns"
    echo "edge_spread_slow_ps = $&spread_ps"
    echo "idd_slow_ua = $&idd_ua"
    echo "failures_slow = $&failures"
  end
  let run = run + 1
end

echo "td_max_ns = $&td_worst"
echo "overlap_ns = $&overlap_worst"
.endc

.end
