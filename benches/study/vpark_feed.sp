* VPARK feed study, open-circuit RF fundamental against n/N at 2.4 GHz
*
* Lumped halves of the array, an ideal switching source and an ideal VPARK
* source behind a 1 nH feed. Four copies share the switching source:
*   a  code 32, no decap
*   b  code 32, 35 pF decap
*   c  code 32, 107 pF decap
*   d  code 21, 107 pF decap
* cu and cdec are the figures of python -m embgrid.sizing report.
* Run with: ngspice -b benches/study/vpark_feed.sp

.param vdd=2.4 vpark=1.35 f0=2.4g per='1/f0' tr=30p
.param cu=69.02f units=64 lfeed=1n rfeed=1 cdec=107p creview=35p

vsw sw 0 pulse(0 'vdd' 0 tr tr 'per/2-tr' per)
vpk pk 0 'vpark'

* The 1 ohm in each feed damps the start-up ringing of the feed with the
* series capacitors, which would otherwise sit near the second harmonic.
.subckt half sw rf vp code=32
cs sw rf 'code*cu'
cp rf vp '(units-code)*cu'
rdc rf 0 1meg
.ends
.subckt feed pk vp cdecap=1f
lf pk pkl 'lfeed'
rs pkl vp 'rfeed'
cd vp 0 'cdecap'
.ends

xa sw rfa vpa half code=32
xfa pk vpa feed cdecap=1f
xb sw rfb vpb half code=32
xfb pk vpb feed cdecap='creview'
xc sw rfc vpc half code=32
xfc pk vpc feed cdecap='cdec'
xd sw rfd vpd half code=21
xfd pk vpd feed cdecap='cdec'

.control
option num_threads=1
tran 0.25p 40n 0 0.25p
let w0 = 2*pi*2.4e9
let t0 = 40n - 4/2.4e9
let cosine = cos(w0*time)
let sine = sin(w0*time)

* Fundamental of each node over the last four periods
let xs = v(sw)*cosine
let ys = v(sw)*sine
meas tran ics integ xs from=$&t0 to=40n
meas tran iss integ ys from=$&t0 to=40n
let vsw1 = sqrt(ics^2 + iss^2)
foreach case a b c d
  let xr = v(rf$case)*cosine
  let yr = v(rf$case)*sine
  meas tran icr integ xr from=$&t0 to=40n
  meas tran isr integ yr from=$&t0 to=40n
  let ratio = sqrt(icr^2 + isr^2)/vsw1
  let lsb = 64*ratio
  echo "case $case: RF fundamental $&lsb LSB of 64, ratio $&ratio"
end
echo "ideal: code 32 at 32 LSB (ratio 0.5), code 21 at 21 LSB (ratio 0.328125)"
.endc
.end
