* Back-off loss study, ideal-switch array into the matching network
*
* Lumped switching and parked groups of the 64-unit array drive the series
* L1, shunt C2, series L3 network into 50 ohm. The inductor losses are fixed
* at omega*L/10 at the carrier. Four cases:
*   t64  tt, code 64
*   t32  tt, code 32
*   s64  slow_hot, code 64, wcs capacitor
*   s32  slow_hot, code 32, wcs capacitor
* The network stays tuned to the typical capacitor at both corners. The
* drain power adds the stack charge and the bottom-plate charge of every
* switching unit to the power of its source. cu, l1, c2, l3, the unit
* resistances and charges are the figures of python -m embgrid.sizing.
*
* The sources switch in 1 ps, because a CMOS switch charges its node from a
* fixed VDDPA. A 30 ps ramp is slow against the 6 to 10 ps loop that the two
* groups form at code 32, so a ramped source would take back much of the
* charge-sharing energy and read about 2.5 points high there.
* Run with: ngspice -b benches/study/backoff_loss.sp

.param f0=2.4g w0='2*3.14159265*f0' per='1/f0' tr=1p qind=10
.param cu=69.0162f cwcs=1.1 l1=2.19868n c2=3.56556p l3=1n
.param vdd_tt=2.4 vpark_tt=1.35 rsw_tt=92.56 rpark_tt=93.20
.param vdd_sh=2.28 vpark_sh=1.29 rsw_sh=120.505 rpark_sh=131.89
.param qstack_tt=178.52f qstack_sh=162.00f cbp=1.0642f
.csparam f0=f0
.csparam vdd_tt=vdd_tt
.csparam vdd_sh=vdd_sh
.csparam qstack_tt=qstack_tt
.csparam qstack_sh=qstack_sh
.csparam cbp=cbp

.subckt match rf out
l1 rf n1 'l1'
r1 n1 mid 'w0*l1/qind'
c2 mid 0 'c2'
l3 mid n3 'l3'
r3 n3 out 'w0*l3/qind'
rl out 0 50
.ends

* tt, code 64
vswt64 swt64 0 pulse(0 'vdd_tt' 0 tr tr 'per/2-tr' per)
rswt64 swt64 bpt64 'rsw_tt/64'
cswt64 bpt64 rft64 '64*cu'
xmt64 rft64 outt64 match

* tt, code 32
vswt32 swt32 0 pulse(0 'vdd_tt' 0 tr tr 'per/2-tr' per)
rswt32 swt32 bpt32 'rsw_tt/32'
cswt32 bpt32 rft32 '32*cu'
cpkt32 rft32 bpkt32 '32*cu'
rpkt32 bpkt32 pkt32 'rpark_tt/32'
vpkt32 pkt32 0 'vpark_tt'
xmt32 rft32 outt32 match

* slow_hot, code 64
vsws64 sws64 0 pulse(0 'vdd_sh' 0 tr tr 'per/2-tr' per)
rsws64 sws64 bps64 'rsw_sh/64'
csws64 bps64 rfs64 '64*cwcs*cu'
xms64 rfs64 outs64 match

* slow_hot, code 32
vsws32 sws32 0 pulse(0 'vdd_sh' 0 tr tr 'per/2-tr' per)
rsws32 sws32 bps32 'rsw_sh/32'
csws32 bps32 rfs32 '32*cwcs*cu'
cpks32 rfs32 bpks32 '32*cwcs*cu'
rpks32 bpks32 pks32 'rpark_sh/32'
vpks32 pks32 0 'vpark_sh'
xms32 rfs32 outs32 match

.control
option num_threads=1
tran 0.05p 40n 0 0.05p
let w0 = 2*pi*f0
let tstop = 40n
let window = 4/f0
let t0 = tstop - window
let cosine = cos(w0*time)
let sine = sin(w0*time)

* Output power, source power and switch loss
foreach case t64 t32 s64 s32
  let xo = v(out$case)*cosine
  let yo = v(out$case)*sine
  let vsq = v(out$case)^2
  meas tran ico integ xo from=$&t0 to=$&tstop
  meas tran iso integ yo from=$&t0 to=$&tstop
  meas tran iout integ vsq from=$&t0 to=$&tstop
  let pfund_$case = 0.5*(2*sqrt(ico^2 + iso^2)/window)^2/50
  let pfund_dbm = 10*log10(pfund_$case/1m)
  let ptotal_mw = 1000*iout/window/50

  * A source's current is counted into its positive terminal
  let psrc = -v(sw$case)*i(vsw$case)
  let prsw = -(v(sw$case) - v(bp$case))*i(vsw$case)
  meas tran isrc integ psrc from=$&t0 to=$&tstop
  meas tran irsw integ prsw from=$&t0 to=$&tstop
  let psrc_$case = isrc/window
  let psrc_mw = 1000*psrc_$case
  let rsw_mw = 1000*irsw/window
  echo "$case: Pout fundamental $&pfund_dbm dBm, total $&ptotal_mw mW"
  echo "$case: Psrc $&psrc_mw mW, switch resistor $&rsw_mw mW"
end

* Parked resistor loss
foreach case t32 s32
  let prpk = (v(bpk$case) - v(pk$case))*i(vpk$case)
  meas tran irpk integ prpk from=$&t0 to=$&tstop
  let rpk_mw = 1000*irpk/window
  echo "$case: parked resistor $&rpk_mw mW"
end

* Drain power and efficiency
let unit_tt = (qstack_tt*vdd_tt + cbp*vdd_tt^2)*f0
let unit_sh = (qstack_sh*vdd_sh + cbp*vdd_sh^2)*f0
let drain_t64 = psrc_t64 + 64*unit_tt
let drain_t32 = psrc_t32 + 32*unit_tt
let drain_s64 = psrc_s64 + 64*unit_sh
let drain_s32 = psrc_s32 + 32*unit_sh
foreach case t64 t32 s64 s32
  let drain_mw = 1000*drain_$case
  let efficiency = 100*pfund_$case/drain_$case
  echo "$case: drain $&drain_mw mW, drain efficiency $&efficiency %"
end
.endc
.end
