agree: thresholds from slow ramps against DC sweeps, mid code

* ---------------------------------------------------------------------------
* agree.sp   ramp thresholds checked by DC sweeps
* ---------------------------------------------------------------------------

.include ../ip/senseamp.spice

* The thresholds of every other bench come from quasi-static ramps at
* 0.25 nA/ms. Here the same ramps run first, and DC sweeps then cross each
* threshold in 10 pA steps over +-0.2 nA around the ramp's value. A DC point
* of this channel takes about 60 Newton iterations, so the sweeps move in
* five coarse steps up to the fine window.
.param rate    = 0.25n
.param ilow    = 0
.param ihigh   = 5.5n
.param tramp   = {(ihigh - ilow) / rate * 1e-3}
.csparam tramp = {tramp}

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------

vsup    vdd   0  {vdd}
vbench  vdb   0  {vdd}
iref    vdd   iref  5n
* The reference arrives through a pin and wire of about 1 pF.
cref    iref  0     1p
bhalf   half  0  v={vdd/2}

* ---------------------------------------------------------------------------
* Sensor
* ---------------------------------------------------------------------------

* Ramps: isens alone. Sweeps: bsens, from start to the window edge a in the
* first tenth of vx, then from a to b.
vmeas   iin   isn   0
isens   isn   0     dc 0 pwl(0 {ilow} {tramp} {ihigh})
vx      x     0     dc 0
vstart  start 0     dc 0
va      a     0     dc 0
vb      b     0     dc 0
vsweep  sweep 0     dc 0
bsens   isn   0     i = 1n * v(sweep) * (v(start) + (v(a) - v(start)) * min(v(x) / 0.1, 1)
+                                        + (v(b) - v(a)) * max(v(x) - 0.1, 0) / 0.9)
rsens   iin   0     10G
csens   iin   0     10p

* ---------------------------------------------------------------------------
* Pins, mid code 10000 and Iwidth code 100
* ---------------------------------------------------------------------------

xt4  t4  vdb 0  sg13g2_tiehi
xt3  t3  vdb 0  sg13g2_tielo
xt2  t2  vdb 0  sg13g2_tielo
xt1  t1  vdb 0  sg13g2_tielo
xt0  t0  vdb 0  sg13g2_tielo
xw2  w2  vdb 0  sg13g2_tiehi
xw1  w1  vdb 0  sg13g2_tielo
xw0  w0  vdb 0  sg13g2_tielo

xdut   vdd 0 iin iref t0 t1 t2 t3 t4 w0 w1 w2 out  senseamp
xload  outb out vdb 0  sg13g2_buf_1

* At slow_cold the first Newton pass drives iref to NaN, because 5 nA meets
* almost no conductance there. The pass is skipped (noopiter), and gmin
* stepping starts from a guess of iref in steps of 3 rather than 10.
.nodeset v(iref)=0.5
.option method=gear reltol=1e-4 abstol=1e-15 chgtol=1e-18 noopiter gminfactor=3 itl4=100 itl2=500 trtol=2

.control
save i(vmeas) v(out) v(half)
let tstop = tramp

* Ramp up, then ramp down. Each run starts from a reset circuit, because an
* operating point that starts from the end of the run before fails at tt.
tran 10u $&tstop 0 50u
meas tran t_up when v(out)=v(half) rise=1
meas tran ramp_up find i(vmeas) at=t_up
set ramp_upv = $&ramp_up
reset
let tstop = tramp
alter @isens[pwl] = [ 0 5.5e-9 $&tstop 0 ]
tran 10u $&tstop 0 50u
meas tran t_down when v(out)=v(half) fall=1
meas tran ramp_down find i(vmeas) at=t_down
set ramp_downv = $&ramp_down

* Sweep up from zero input. A point that misses its Newton iterations goes
* straight to source stepping, because gmin stepping fails on every one.
reset
option gminsteps=0
alter isens dc = 0
alter vsweep dc = 1
alter vstart dc = 0
let edge_a = $ramp_upv * 1e9 - 0.2
let edge_b = $ramp_upv * 1e9 + 0.2
alter va dc = $&edge_a
alter vb dc = $&edge_b
dc vx 0 1 0.0225
meas dc x_up when v(out)=v(half) rise=1
meas dc dc_up find i(vmeas) at=x_up
set dc_upv = $&dc_up

* Sweep down from 5.5 nA
alter vstart dc = 5.5
let edge_a = $ramp_downv * 1e9 + 0.2
let edge_b = $ramp_downv * 1e9 - 0.2
alter va dc = $&edge_a
alter vb dc = $&edge_b
dc vx 0 1 0.0225
meas dc x_down when v(out)=v(half) fall=1
meas dc dc_down find i(vmeas) at=x_down
set dc_downv = $&dc_down

let ith_high_ramp_na = $ramp_upv * 1e9
let ith_low_ramp_na = $ramp_downv * 1e9
let ith_high_dc_na = $dc_upv * 1e9
let ith_low_dc_na = $dc_downv * 1e9
let high_pct = 100 * abs(ith_high_ramp_na - ith_high_dc_na) / ith_high_dc_na
let low_pct = 100 * abs(ith_low_ramp_na - ith_low_dc_na) / ith_low_dc_na
let agreement_pct = high_pct
if low_pct gt high_pct
  let agreement_pct = low_pct
end
echo "ith_high_ramp_na = $&ith_high_ramp_na"
echo "ith_high_dc_na = $&ith_high_dc_na"
echo "ith_low_ramp_na = $&ith_low_ramp_na"
echo "ith_low_dc_na = $&ith_low_dc_na"
echo "agreement_pct = $&agreement_pct"
.endc

.end
