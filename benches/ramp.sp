ramp: sense channel under a 0.1 nA/ms input ramp through both thresholds

* ---------------------------------------------------------------------------
* ramp.sp   slow sensor ramp up and down, no input edge at the flips
* ---------------------------------------------------------------------------

.include ../ip/senseamp.spice

* A slowly varying input is the sensor's normal case. The input rises at
* 0.1 nA/ms from below Ith,low to above Ith,high and falls back at the same
* rate, so both flips come from the cell alone.
.param rate    = 0.1n
.param ilow    = 0
.param ihigh   = 5.5n
.param tpeak   = {(ihigh - ilow) / rate * 1e-3}
.param tend    = {2 * tpeak}
.csparam tend  = {tend}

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

vmeas   iin   isn   0
isens   isn   0     pwl(0 {ilow} {tpeak} {ihigh} {tend} {ilow})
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

* The falling flip stops with a timestep too small at slow_cold at trtol 2.
.option method=gear reltol=1e-4 abstol=1e-15 chgtol=1e-18 noopiter gminfactor=3 itl4=100 trtol=1

.control
save i(vmeas) v(out) v(half)
let tstop = tend
tran 10u $&tstop 0 50u

* Both flips, each read from the sensor current at the output edge
meas tran t_high when v(out)=v(half) rise=1
meas tran t_low  when v(out)=v(half) fall=1
meas tran ith_high find i(vmeas) at=t_high
meas tran ith_low  find i(vmeas) at=t_low
let ith_high_na = ith_high * 1e9
let ith_low_na = ith_low * 1e9
let width_na = ith_high_na - ith_low_na
let flips = (t_high gt 0) + (t_low gt t_high)
echo "ith_high_na = $&ith_high_na"
echo "ith_low_na = $&ith_low_na"
echo "width_na = $&width_na"
echo "flips = $&flips"
.endc

.end
