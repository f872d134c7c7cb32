hold: sense channel state held at a 2.5 nA input, and supply power

* ---------------------------------------------------------------------------
* hold.sp   held states and supply power at 2.5 nA
* ---------------------------------------------------------------------------

.include ../ip/senseamp.spice

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------

* The tie cells and the load buffer sit on their own supply, so the channel's
* supply carries the channel, its reference and the sensor current alone.
vsup    vdd   0  {vdd}
vbench  vdb   0  {vdd}
iref    vdd   iref  5n
* The reference arrives through a pin and wire of about 1 pF.
cref    iref  0     1p

* ---------------------------------------------------------------------------
* Sensor
* ---------------------------------------------------------------------------

* Input sequence, every edge 10 us
*   0     to  0.20 ms   0
*   0.21  to  2.20 ms   5 nA      set high
*   2.21  to 22.21 ms   2.5 nA    high hold
*  22.22  to 24.22 ms   0         set low
*  24.23  to 44.23 ms   2.5 nA    low hold
vmeas   iin   isn   0
isens   isn   0     pwl(0 0  0.2m 0  0.21m 5n  2.2m 5n  2.21m 2.5n  22.21m 2.5n
+                       22.22m 0  24.22m 0  24.23m 2.5n  44.23m 2.5n)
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

* The channel runs on picoamps into femtofarad nodes. With the default abstol
* and chgtol the run stops at the output edge with a timestep too small.
* The operating point is solved at zero input, where the cell has the low
* state only, so even a transient fallback cannot leave it high.
* At slow_cold the first Newton pass drives iref to NaN, because 5 nA meets
* almost no conductance there. The pass is skipped (noopiter), and gmin
* stepping starts from a guess of iref in steps of 3 rather than 10.
.nodeset v(iref)=0.5
.option method=gear reltol=1e-4 abstol=1e-15 chgtol=1e-18 noopiter gminfactor=3 itl4=100 trtol=2
.csparam vdd_level = {vdd}

.control
save v(out) i(vsup)

tran 10u 44.23m 0 50u

* States over each whole hold
meas tran out_min_high  min v(out)  from=2.21m   to=22.21m
meas tran out_max_low   max v(out)  from=24.23m  to=44.23m

* Power over 5 ms at the end of each hold
meas tran isup_high  avg i(vsup)  from=17.2m   to=22.2m
meas tran isup_low   avg i(vsup)  from=39.2m   to=44.2m

let supply = $&vdd_level
let high_held = out_min_high gt 0.9 * supply
let low_held = out_max_low lt 0.1 * supply
let power_high_nw = -isup_high * supply * 1e9
let power_low_nw = -isup_low * supply * 1e9
let power_nw = power_high_nw
if power_low_nw gt power_high_nw
  let power_nw = power_low_nw
end

echo "high_held = $&high_held"
echo "low_held = $&low_held"
echo "power_high_nw = $&power_high_nw"
echo "power_low_nw = $&power_low_nw"
echo "power_nw = $&power_nw"
.endc

.end
