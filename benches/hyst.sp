hyst: sense channel thresholds at mid code, slow input ramps up and down

* ---------------------------------------------------------------------------
* hyst.sp   Ith,high, Ith,low and switch currents at the fold
* ---------------------------------------------------------------------------

.include ../ip/senseamp.spice

* Both runs start from an operating point at zero input, where the cell has
* the low state only. The down run rises to 5 nA in 1 ms and rests 1 ms
* there before its record starts. Near the thresholds the input moves at
* 0.25 nA/ms, slow enough that csens and the output stage add under 0.5% to
* either one, and at 1 nA/ms between zero and 1 nA on the way up and
* between 5 and 2.6 nA on the way down. The slow part starts at 1 nA, under
* half the lowest Ith,high, so that a threshold moved by a wrong mirror
* ratio is still read at the slow rate and not 0.5 nA late.
.csparam tup   = {1m + 4n / 0.25n * 1m}
.csparam tdown = {2m + 2.4m + 2.5n / 0.25n * 1m}

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------

* The tie cells and the load buffer sit on their own supply, so the channel's
* supply carries the channel alone.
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
isens   isn   0     pwl(0 0 1m 1n {1m + 4n / 0.25n * 1m} 5n)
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
.option method=gear reltol=1e-4 abstol=1e-15 chgtol=1e-18 noopiter gminfactor=3 itl4=100 trtol=2

.control
save i(vmeas) v(out) v(half) @n.xdut.xcore.xm3_1.nsg13_lv_nmos[ids]
+    @n.xdut.xcore.xm6_1.nsg13_lv_nmos[ids] @n.xdut.xith.xmsh.nsg13_lv_nmos[ids]

* Up ramp
let tstop = tup
tran 10u $&tstop 0 50u
wrdata hyst_up.dat i(vmeas) v(out)
meas tran t_high when v(out)=v(half) rise=1
meas tran ith_up find i(vmeas) at=t_high
let fold = 0.95 * ith_up
meas tran t_fold when i(vmeas)=$&fold
meas tran m3_fold find @n.xdut.xcore.xm3_1.nsg13_lv_nmos[ids] at=t_fold
meas tran m6_fold find @n.xdut.xcore.xm6_1.nsg13_lv_nmos[ids] at=t_fold
meas tran sink_fold find @n.xdut.xith.xmsh.nsg13_lv_nmos[ids] at=t_fold
meas tran sink_high find @n.xdut.xith.xmsh.nsg13_lv_nmos[ids] at=$&tstop
let m3_fold_pa = m3_fold * 1e12
let m6_fold_pa = m6_fold * 1e12
let sink_fold_na = sink_fold * 1e9
let sink_high_na = sink_high * 1e9
echo "m3_fold_pa = $&m3_fold_pa"
echo "m6_fold_pa = $&m6_fold_pa"
echo "sink_fold_na = $&sink_fold_na"
echo "sink_high_na = $&sink_high_na"

* Down ramp. The circuit is reset first, because an operating point that
* starts from the end of the run before fails at tt, and so does one at
* 5 nA. The record starts at 2 ms. The falling flip stops with a timestep
* too small at slow_cold at trtol 2.
reset
let tstop = tdown
alter @isens[pwl] = [ 0 0 1e-3 5e-9 2e-3 5e-9 4.4e-3 2.6e-9 $&tstop 0.1e-9 ]
option trtol=1
tran 10u $&tstop 2m 50u
wrdata hyst_down.dat i(vmeas) v(out)
.endc

.end
