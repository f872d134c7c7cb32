hyst: sense channel thresholds at mid code, slow input ramps up and down

* ---------------------------------------------------------------------------
* hyst.sp   Ith,high, Ith,low and switch currents at the fold
* ---------------------------------------------------------------------------

.include ../ip/senseamp.spice

* One run from 0 V supplies, which ramp up in 1 ms, with the input at zero
* until 6 ms. An operating point of the powered channel can fail at
* slow_cold and leaves the Ithresh sink unsettled at tt, and the cell can
* come up high and fall only after 3 ms (doc/failures.rst, items 20, 22 and
* 23). The input then rises to 5 nA and falls to 0.1 nA. Near the
* thresholds it moves at 0.25 nA/ms, where csens and the output stage add
* under 0.5% to either one but n0's climb through the knee of the sink puts
* both some 7 to 9% off DC at tt (item 17). It moves at 1 nA/ms between
* zero and 1 nA on the way up and between 5 and 2.6 nA on the way down. The
* slow part starts at 1 nA, under half the lowest Ith,high, so that a
* threshold moved by a wrong mirror ratio is still read at the slow rate
* and not 0.5 nA late.
.param settle = 6m
.param top    = {settle + 1m + 4n / 0.25n * 1m}
.param knee   = {top + 2.4m}
.param bottom = {knee + 2.5n / 0.25n * 1m}
.csparam settle = {settle}
.csparam top    = {top}
.csparam bottom = {bottom}

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------

* The tie cells and the load buffer sit on their own supply, so the channel's
* supply carries the channel alone.
vsup    vdd   0     pwl(0 0 1m {vdd})
vbench  vdb   0     pwl(0 0 1m {vdd})
iref    vdd   iref  pwl(0 0 1m 5n)
* The reference arrives through a pin and wire of about 1 pF.
cref    iref  0     1p
bhalf   half  0  v={vdd/2}

* ---------------------------------------------------------------------------
* Sensor
* ---------------------------------------------------------------------------

vmeas   iin   isn   0
isens   isn   0     pwl(0 0 {settle} 0 {settle + 1m} 1n {top} 5n {knee} 2.6n {bottom} 0.1n)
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

* The falling flip stops with a timestep too small at slow_cold at trtol 2.
.option method=gear reltol=1e-4 abstol=1e-15 chgtol=1e-18 itl4=100 trtol=1

* M3 and M6 are read at the devices on outp and on f7, X87 and X96 in the
* extracted dh_core (tests/test_netlists.py holds them to those nets).
.control
save i(vmeas) v(out) v(half) @n.xdut.xcore.x87.nsg13_lv_nmos[ids]
+    @n.xdut.xcore.x96.nsg13_lv_nmos[ids] @n.xdut.xith.xmsh.nsg13_lv_nmos[ids]

tran 10u $&bottom $&settle 50u

* Up ramp
meas tran t_high when v(out)=v(half) rise=1
meas tran ith_up find i(vmeas) at=t_high
let fold = 0.95 * ith_up
meas tran t_fold when i(vmeas)=$&fold
meas tran m3_fold find @n.xdut.xcore.x87.nsg13_lv_nmos[ids] at=t_fold
meas tran m6_fold find @n.xdut.xcore.x96.nsg13_lv_nmos[ids] at=t_fold
meas tran sink_fold find @n.xdut.xith.xmsh.nsg13_lv_nmos[ids] at=t_fold
meas tran sink_high find @n.xdut.xith.xmsh.nsg13_lv_nmos[ids] at=$&top
let m3_fold_pa = m3_fold * 1e12
let m6_fold_pa = m6_fold * 1e12
let sink_fold_na = sink_fold * 1e9
let sink_high_na = sink_high * 1e9
echo "m3_fold_pa = $&m3_fold_pa"
echo "m6_fold_pa = $&m6_fold_pa"
echo "sink_fold_na = $&sink_fold_na"
echo "sink_high_na = $&sink_high_na"

* Record split at the top of the input, into one file for each direction
let turn = 0
while time[turn] lt top
  let turn = turn + 1
end
let last = length(time) - 1
set turn = $&turn
set last = $&last
set run = $curplot

setplot new
let up_time = {$run}.time[0,$turn]
let up_current = {$run}.i(vmeas)[0,$turn]
let up_out = {$run}.v(out)[0,$turn]
setscale up_time
wrdata hyst_up.dat up_current up_out

setplot new
let down_time = {$run}.time[$turn,$last]
let down_current = {$run}.i(vmeas)[$turn,$last]
let down_out = {$run}.v(out)[$turn,$last]
setscale down_time
wrdata hyst_down.dat down_current down_out
.endc

.end
