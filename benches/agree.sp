agree: thresholds from slow ramps against DC sweeps, mid code

* ---------------------------------------------------------------------------
* agree.sp   ramp thresholds checked by DC sweeps
* ---------------------------------------------------------------------------

.include ../ip/senseamp.spice

* The thresholds of every other bench come from quasi-static ramps at
* 0.25 nA/ms. Here the same ramps run first, and DC sweeps then cross each
* threshold in 5 pA steps. Each DC point starts from the one before and
* converges in a few Newton iterations, except the point just past a fold
* of the cell, which has no solution near the one before.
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

* The ramps drive isens by its pwl, and the sweeps by its DC value.
vmeas   iin   isn   0
isens   isn   0     dc 0 pwl(0 {ilow} {tramp} {ihigh})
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

* ---------------------------------------------------------------------------
* High state for the DC sweeps
* ---------------------------------------------------------------------------

* Source stepping and gmin stepping both fail at the point just past the
* up fold. The sweeps hold these nodes at the high state that the up ramp
* ends in, so that Newton from the nodesets lands in the state that is
* left. The ramps run without them (dcsweep = 0).
.param dcsweep = 0
.param hs_n0   = 0
.param hs_nfb  = 0
.param hs_outp = 0
.param hs_out  = 0
.param hs_f7   = 0
.param hs_x3   = 0
.param hs_ns   = 0
.param hs_nb   = 0
.if (dcsweep == 1)
.nodeset v(xdut.n0)={hs_n0}
.nodeset v(xdut.nfb)={hs_nfb}
.nodeset v(xdut.outp)={hs_outp}
.nodeset v(out)={hs_out}
.nodeset v(xdut.xcore.f7)={hs_f7}
.nodeset v(xdut.xcore.x3)={hs_x3}
.nodeset v(xdut.xout.ns)={hs_ns}
.nodeset v(xdut.xout.nb)={hs_nb}
.endif

.control
save i(vmeas) v(out) v(half) v(xdut.n0) v(xdut.nfb) v(xdut.outp)
+    v(xdut.xcore.f7) v(xdut.xcore.x3) v(xdut.xout.ns) v(xdut.xout.nb)
let tstop = tramp

* Ramp up, then ramp down. Each run starts from a reset circuit, because an
* operating point that starts from the end of the run before fails at tt.
tran 10u $&tstop 0 50u
meas tran t_up when v(out)=v(half) rise=1
meas tran ramp_up find i(vmeas) at=t_up
set ramp_upv = $&ramp_up

* High state at the end of the up ramp
let last = length(v(out)) - 1
let level = v(xdut.n0)[last]
alterparam hs_n0 = $&level
let level = v(xdut.nfb)[last]
alterparam hs_nfb = $&level
let level = v(xdut.outp)[last]
alterparam hs_outp = $&level
let level = v(out)[last]
alterparam hs_out = $&level
let level = v(xdut.xcore.f7)[last]
alterparam hs_f7 = $&level
let level = v(xdut.xcore.x3)[last]
alterparam hs_x3 = $&level
let level = v(xdut.xout.ns)[last]
alterparam hs_ns = $&level
let level = v(xdut.xout.nb)[last]
alterparam hs_nb = $&level

reset
let tstop = tramp
alter @isens[pwl] = [ 0 5.5e-9 $&tstop 0 ]
tran 10u $&tstop 0 50u
meas tran t_down when v(out)=v(half) fall=1
meas tran ramp_down find i(vmeas) at=t_down
set ramp_downv = $&ramp_down

* DC sweeps. A point that misses its Newton iterations falls back to
* Newton from the nodesets, then to source stepping. optran clears the
* deck's noopiter and gminsteps for the sweeps and turns the transient
* fallback off (step 0), because 10 us of transient leaves this cell
* unsettled in either state. A point that fails stops the bench instead.
alterparam dcsweep = 1
reset
optran 1 0 1 0 10u 0

* The DC Ith,high lies below the up ramp's value and the DC Ith,low above
* the down ramp's value, so each sweep ends 50 pA past the ramp's value.
let dc_top = $ramp_upv + 50e-12
let dc_bottom = $ramp_downv - 50e-12
set dc_topv = $&dc_top
set dc_bottomv = $&dc_bottom

* Sweep up from zero input
dc isens 0 $dc_topv 5e-12
meas dc x_up when v(out)=v(half) rise=1
meas dc dc_up find i(vmeas) at=x_up
set dc_upv = $&dc_up

* Sweep down from the same top. The cell has the high state only there, so
* the first point cannot land low.
dc isens $dc_topv $dc_bottomv -5e-12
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
