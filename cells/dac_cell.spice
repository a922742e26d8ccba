* ==============================================================================
* dac_cell.spice    NRZ current-steering DAC cells and copy bias
* ==============================================================================

.include loop_values.spice

* ------------------------------------------------------------------------------
* Degenerations
* ------------------------------------------------------------------------------
* The degenerations are fractions of the R_in unit, which carries 1.8 uA at
* vref = 0.9 V, so the degeneration drop tracks the reference over every
* corner. They are drawn at 0.7 um, twice the R_in width, and twice the
* length, four times the area and half the mismatch, because they set most
* of the DC error under mismatch. The wider body reads about 7 % lower.
* Their pieces (res_dac_*) come from loop_values.spice, and every replica
* takes the same pieces as the resistor that it copies.

* ------------------------------------------------------------------------------
* Degenerated P source, 2 I_DAC
* ------------------------------------------------------------------------------
.subckt dac_psource vdd vss g d
xr1 vdd s vss  res_dac_main_p
* own well at the source; W/L 4 for ss_cold headroom and area for flicker
xm1 d g s s    sky130_fd_pr__pfet_01v8_lvt  w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
.ends dac_psource

.subckt dac_copy_psource vdd vss g d
xr1 vdd s vss  res_dac_copy_p
* own well at the source, W/L 16 for the drop under the cascode
xm1 d g s s    sky130_fd_pr__pfet_01v8_lvt  w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
.ends dac_copy_psource

* ------------------------------------------------------------------------------
* Degenerated N sink, I_DAC
* ------------------------------------------------------------------------------
.subckt dac_nsink vss g d
* lvt keeps ng low enough for the ng leg at ss_cold, area for flicker
xm1 d g s vss  sky130_fd_pr__nfet_01v8_lvt  w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xr1 s vss vss  res_dac_main_n
.ends dac_nsink

.subckt dac_copy_nsink vss g d
* as the main sink
xm1 d g s vss  sky130_fd_pr__nfet_01v8_lvt  w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xr1 s vss vss  res_dac_copy_n
.ends dac_copy_nsink

* ------------------------------------------------------------------------------
* DAC cell
* ------------------------------------------------------------------------------
* The source current goes to outa while ga is low and to outb while gb is
* low. The drivers never hold ga and gb high together.
.subckt dac_cell vdd vss pg ng ga gb outa outb
xsource vdd vss pg tail  dac_psource

* small switches for low charge injection
xswa outa ga tail vdd  sky130_fd_pr__pfet_01v8_lvt  w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswb outb gb tail vdd  sky130_fd_pr__pfet_01v8_lvt  w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

xsinka vss ng outa  dac_nsink
xsinkb vss ng outb  dac_nsink
.ends dac_cell

* ------------------------------------------------------------------------------
* Copy DAC cell
* ------------------------------------------------------------------------------
* Each switch feeds x1 through its own cascode, so the tail sits at a fixed
* level and no longer takes the x1 step between outa and outb at each change
* of decision.
.subckt dac_copy_cell vdd vss pg ng pcb ga gb outa outb
* W/L 16 keeps Vdsat near 0.1 V under the cascode at ss_cold
xsource vdd vss pg tail  dac_copy_psource

* small switches for low charge injection
xswa ca ga tail vdd  sky130_fd_pr__pfet_01v8_lvt  w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswb cb gb tail vdd  sky130_fd_pr__pfet_01v8_lvt  w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* weak inversion, Vdsat under 0.1 V at the x1 peaks
xmca outa pcb ca vdd  sky130_fd_pr__pfet_01v8_lvt  w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmcb outb pcb cb vdd  sky130_fd_pr__pfet_01v8_lvt  w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

xsinka vss ng outa  dac_copy_nsink
xsinkb vss ng outb  dac_copy_nsink
.ends dac_copy_cell

* ------------------------------------------------------------------------------
* Miller copy cell
* ------------------------------------------------------------------------------
* A copy cell scaled to 0.23 of the DAC current, on in fast speed only. With
* the assist's Miller legs it supplies the current of OTA1's Miller capacitor.
.subckt dac_miller_cell vdd vss slow pg ng pcb ga gb outa outb
* Copy source, cascodes and sinks at 0.23 of the width and 1/0.23 of the
* resistor. The speed switches sit at the resistor ends, so that no switch
* leakage reaches the shared gate nets pg and ng.
xrp  vx   s    vss  res_dac_miller_p
xmp  tail pg   s    s    sky130_fd_pr__pfet_01v8_lvt  w=7.36 l=2 ad=2.1344 as=2.1344 pd=15.3 ps=15.3

* small switches for low charge injection
xswa ca ga tail vdd  sky130_fd_pr__pfet_01v8_lvt  w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswb cb gb tail vdd  sky130_fd_pr__pfet_01v8_lvt  w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

xmca outa pcb ca vdd  sky130_fd_pr__pfet_01v8_lvt  w=3.68 l=1 ad=1.0672 as=1.0672 pd=7.94 ps=7.94
xmcb outb pcb cb vdd  sky130_fd_pr__pfet_01v8_lvt  w=3.68 l=1 ad=1.0672 as=1.0672 pd=7.94 ps=7.94

xmna outa ng sa vss  sky130_fd_pr__nfet_01v8_lvt  w=3.68 l=8 ad=1.0672 as=1.0672 pd=7.94 ps=7.94
xrna sa   nx   vss  res_dac_miller_n
xmnb outb ng sb vss  sky130_fd_pr__nfet_01v8_lvt  w=3.68 l=8 ad=1.0672 as=1.0672 pd=7.94 ps=7.94
xrnb sb   nx   vss  res_dac_miller_n

* speed switches, on in fast speed, wide for a drop of a few millivolts
xsp  vx   slow  vdd vdd  sky130_fd_pr__pfet_01v8_lvt  w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsn  nx   slowb vss vss  sky130_fd_pr__nfet_01v8      w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* speed inverter
xminvn slowb slow vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xminvp slowb slow vdd vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends dac_miller_cell

* ------------------------------------------------------------------------------
* Copy DAC gate bias
* ------------------------------------------------------------------------------
* The copy cells have less degeneration than the main cells, so they get
* their own gate voltages. Main-cell replicas set the current of each leg.
.subckt dac_copy_bias vdd vss pg ng pgc ngc pcb
xpmain  vdd vss pg  ngc  dac_psource
xndioa  vss ngc ngc      dac_copy_nsink
xndiob  vss ngc ngc      dac_copy_nsink

* The copy source runs at 0.135 V of Vds, so its replica sits under a
* cascode like the cell's and takes its gate from the cascode drain.
xpdio   vdd vss pgc pct  dac_copy_psource
* as a copy cascode
xmpdc   pgc pcb pct vdd  sky130_fd_pr__pfet_01v8_lvt  w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xnmaina vss ng  pgc      dac_nsink
xnmainb vss ng  pgc      dac_nsink

* Cascode gate. The copy tail sits one cascode Vgs above pcb, which is the
* drop of xrcas plus the same Vgs below vdd, so the source keeps about
* 0.14 V. xrcas stays at the R_in width, so it drops about 7 % more than the
* wider degeneration that it was sized against.
* The leg runs at half the cascode current to save power, with half the
* width and twice the resistor.
xrcas   vdd  cs  vss  res_dac_cascode
* half a copy cascode, same current density
xmcas   pcb pcb cs vdd  sky130_fd_pr__pfet_01v8_lvt  w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xncas   vss ng  pcb      dac_nsink

* kickback filters, corners near 800 kHz
xcpg pgc vdd  sky130_fd_pr__cap_mim_m3_1  w=31 l=31
xcng ngc vss  sky130_fd_pr__cap_mim_m3_1  w=31 l=31
* holds pcb against the cascodes' drain steps
xcpcb pcb vdd sky130_fd_pr__cap_mim_m3_1  w=20 l=20
.ends dac_copy_bias
