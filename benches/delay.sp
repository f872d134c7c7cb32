delay: sense channel response to a 0 to 5 nA input step at mid code

* ---------------------------------------------------------------------------
* delay.sp   input step to the rising logic output
* ---------------------------------------------------------------------------

.include ../ip/senseamp.spice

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

* The step starts at 0.2 ms and takes 10 us.
vmeas   iin   isn   0
isens   isn   0     pwl(0 0  0.2m 0  0.21m 5n)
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

.control
save v(out) v(half)

tran 1u 1.5m 0 20u
meas tran t_cross when v(out)=v(half) rise=1
let t_ms = (t_cross - 0.2m) * 1e3
echo "t_ms = $&t_ms"
.endc

.end
