hyst: sense channel thresholds at mid code, DC sweeps up and down

* ---------------------------------------------------------------------------
* hyst.sp   Ith,high, Ith,low and switch currents at the fold
* ---------------------------------------------------------------------------

.include ../ip/senseamp.spice

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------

* The tie cells and the load buffer sit on their own supply, so the channel's
* supply carries the channel alone.
vsup    vdd   0  {vdd}
vbench  vdb   0  {vdd}
iref    vdd   iref  5n
bhalf   half  0  v={vdd/2}

* ---------------------------------------------------------------------------
* Sensor
* ---------------------------------------------------------------------------

vmeas   iin   isn   0
isens   isn   0     dc 0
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

.option method=gear reltol=1e-4 abstol=1e-15 chgtol=1e-18

.control
save i(vmeas) v(out) v(half) @n.xdut.xcore.xm3_1.nsg13_lv_nmos[ids] @n.xdut.xcore.xm6_1.nsg13_lv_nmos[ids]

* Up sweep from below Ith,low, to 10 nA so that the fast corner is reached
dc isens 0 10n 25p
wrdata hyst_up.dat i(vmeas) v(out)
meas dc ith_up when v(out)=v(half) rise=1
let fold = 0.95 * ith_up
meas dc m3_fold find @n.xdut.xcore.xm3_1.nsg13_lv_nmos[ids] at=$&fold
meas dc m6_fold find @n.xdut.xcore.xm6_1.nsg13_lv_nmos[ids] at=$&fold
let m3_fold_pa = m3_fold * 1e12
let m6_fold_pa = m6_fold * 1e12
echo "m3_fold_pa = $&m3_fold_pa"
echo "m6_fold_pa = $&m6_fold_pa"

* Down sweep from above Ith,high
dc isens 10n 0 -25p
wrdata hyst_down.dat i(vmeas) v(out)
.endc

.end
