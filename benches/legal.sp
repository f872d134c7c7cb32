legal: widest Iwidth at mid code, pattern of input events from a supply ramp

* ---------------------------------------------------------------------------
* legal.sp   Iwidth code 111 at Ithresh code 10000
* ---------------------------------------------------------------------------

.include ../ip/senseamp.spice

.param tedge = 10u

* ---------------------------------------------------------------------------
* Supplies, ramped from 0 V
* ---------------------------------------------------------------------------

vsup    vdd   0  pwl(0 0 1m {vdd})
vbench  vdb   0  pwl(0 0 1m {vdd})
iref    vdd   iref  pwl(0 0 1m 5n)
cref    iref  0     1p
bhigh   high  0  v={0.8*vdd}
blow    low   0  v={0.2*vdd}

* ---------------------------------------------------------------------------
* Sensor and pattern
* ---------------------------------------------------------------------------

* The same events as the function bench after its trim. The fall goes to
* 0.5 nA, the least Ith,low of a legal pair, against a design Ith,low of
* 0.75 nA here.
vmeas   iin   isn   0
isens   isn   0     pwl(0 0  4m 0  {4m+tedge} 5n  7m 5n  {7m+tedge} 2.5n
+                       11m 2.5n  {11m+tedge} 0.5n  14m 0.5n  {14m+tedge} 2.5n
+                       18m 2.5n  {18m+tedge} 5n)
rsens   iin   0     10G
csens   iin   0     10p

* ---------------------------------------------------------------------------
* Pins and load
* ---------------------------------------------------------------------------

xt4   t4  vdb 0  sg13g2_tiehi
xt3   t3  vdb 0  sg13g2_tielo
xt2   t2  vdb 0  sg13g2_tielo
xt1   t1  vdb 0  sg13g2_tielo
xt0   t0  vdb 0  sg13g2_tielo
xw2   w2  vdb 0  sg13g2_tiehi
xw1   w1  vdb 0  sg13g2_tiehi
xw0   w0  vdb 0  sg13g2_tiehi

xdut   vdd 0 iin iref t0 t1 t2 t3 t4 w0 w1 w2 out  senseamp
xload  outb out vdb 0  sg13g2_buf_1

.option method=gear reltol=1e-4 abstol=1e-15 chgtol=1e-18 noopiter itl4=100 trtol=2

.control
save v(out) v(high) v(low)
tran 10u 22m 0 50u

* Checkpoints
meas tran out_dark  find v(out) at=3.9m
meas tran out_rise  find v(out) at=6.9m
meas tran out_hold1 find v(out) at=10.9m
meas tran out_fall  find v(out) at=13.9m
meas tran out_hold0 find v(out) at=17.9m
meas tran out_rise2 find v(out) at=21.9m
meas tran vh find v(high) at=21.9m
meas tran vl find v(low)  at=21.9m

let correct = (out_dark lt vl) * (out_rise gt vh) * (out_hold1 gt vh) * (out_fall lt vl) * (out_hold0 lt vl) * (out_rise2 gt vh)
echo "correct = $&correct"
.endc

.end
