function: whole sense channel from a supply ramp, trimmed, then a pattern of input events

* ---------------------------------------------------------------------------
* function.sp   supply ramp, trim by the logic, input pattern
* ---------------------------------------------------------------------------

.include ../ip/senseamp.spice

.param tedge = 10u

* ---------------------------------------------------------------------------
* Supplies, ramped from 0 V
* ---------------------------------------------------------------------------

vsup    vdd   0  pwl(0 0 1m {vdd})
vbench  vdb   0  pwl(0 0 1m {vdd})
iref    vdd   iref  pwl(0 0 1m 5n)
* The reference arrives through a pin and wire of about 1 pF.
cref    iref  0     1p
bhigh   high  0  v={0.8*vdd}
blow    low   0  v={0.2*vdd}

* ---------------------------------------------------------------------------
* Sensor and pattern
* ---------------------------------------------------------------------------

* Dark until the trim is done, then a rise past Ith,high, a 2.5 nA hold, a
* fall below Ith,low, a 2.5 nA hold and a second rise.
vmeas   iin   isn   0
isens   isn   0     pwl(0 0  42m 0  {42m+tedge} 5n  45m 5n  {45m+tedge} 2.5n
+                       49m 2.5n  {49m+tedge} 0.5n  52m 0.5n  {52m+tedge} 2.5n
+                       56m 2.5n  {56m+tedge} 5n)
rsens   iin   0     10G
csens   iin   0     10p

* Tester, sinking 3.5 nA from iin while apply is high
btest   iin   0     i = 3.5n * v(apply_a) / {vdd}

* ---------------------------------------------------------------------------
* Trim logic
* ---------------------------------------------------------------------------

* The 4.096 kHz clock is digital. The transient runs at trtol 7, which
* ngspice holds at 1 where an XSPICE model is present unless xtrtol is
* set, with an analog breakpoint at every clock edge and 1 ns after it, as
* the trim bench's search at slow_cold (doc/failures.rst, item 36).
vbrk    brk   0  pulse(0 1 0 1n 1n {0.5/4096 - 1n} {1/4096})
rbrk    brk   0  1G
vosc    oscin 0  dc 0
aclk    oscin clk  clock
.model clock d_osc(cntl_array=[-1 1] freq_array=[4096 4096] duty_cycle=0.5
+                  init_phase=0 rise_delay=1n fall_delay=1n)

vrst    rst_n_a  0  pwl(0 0 2m 0 {2m+tedge} {vdd})
vstart  start_a  0  pwl(0 0 6m 0 {6m+tedge} {vdd} 7m {vdd} {7m+tedge} 0)

.model to_digital adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1n fall_delay=1n)
.model to_analog  dac_bridge(out_low=0 out_high={vdd} t_rise=1u t_fall=1u)
.model sar_model  d_cosim(simulation="$ROOT/build/cosim/sar_trim_cosim.so")

ainputs  [rst_n_a start_a outb] [rst_n start outd] to_digital
adut     [clk rst_n start outd] [t4d t3d t2d t1d t0d applyd done] sar_model
aoutputs [t4d t3d t2d t1d t0d applyd done] [t4_a t3_a t2_a t1_a t0_a apply_a done_a] to_analog

* ---------------------------------------------------------------------------
* Pin drivers and load
* ---------------------------------------------------------------------------

xbt4  t4  t4_a  vdb 0  sg13g2_buf_1
xbt3  t3  t3_a  vdb 0  sg13g2_buf_1
xbt2  t2  t2_a  vdb 0  sg13g2_buf_1
xbt1  t1  t1_a  vdb 0  sg13g2_buf_1
xbt0  t0  t0_a  vdb 0  sg13g2_buf_1
xw2   w2  vdb 0  sg13g2_tiehi
xw1   w1  vdb 0  sg13g2_tielo
xw0   w0  vdb 0  sg13g2_tielo

xdut   vdd 0 iin iref t0 t1 t2 t3 t4 w0 w1 w2 out  senseamp
xload  outb out vdb 0  sg13g2_buf_1

.option method=gear reltol=1e-4 abstol=1e-15 chgtol=1e-18 noopiter itl4=100 trtol=2

.control
set xtrtol=7
option trtol=7
save v(out) v(high) v(low) v(t4_a) v(t3_a) v(t2_a) v(t1_a) v(t0_a) v(done_a) v(apply_a)
tran 10u 60m 0 50u
wrdata function.dat v(t4_a) v(t3_a) v(t2_a) v(t1_a) v(t0_a) v(apply_a) v(done_a) v(out)

* Landed code and done
meas tran b4 find v(t4_a) at=41.5m
meas tran b3 find v(t3_a) at=41.5m
meas tran b2 find v(t2_a) at=41.5m
meas tran b1 find v(t1_a) at=41.5m
meas tran b0 find v(t0_a) at=41.5m
meas tran d_end find v(done_a) at=41.5m

* Checkpoints
meas tran out_dark  find v(out) at=41.9m
meas tran out_rise  find v(out) at=44.9m
meas tran out_hold1 find v(out) at=48.9m
meas tran out_fall  find v(out) at=51.9m
meas tran out_hold0 find v(out) at=55.9m
meas tran out_rise2 find v(out) at=59.9m
meas tran vh find v(high) at=59.9m
meas tran vl find v(low)  at=59.9m

let half = (vh + vl) / 2
let code = 16*(b4 gt half) + 8*(b3 gt half) + 4*(b2 gt half) + 2*(b1 gt half) + (b0 gt half)
let trimmed = d_end gt half
let correct = trimmed * (out_dark lt vl) * (out_rise gt vh) * (out_hold1 gt vh) * (out_fall lt vl) * (out_hold0 lt vl) * (out_rise2 gt vh)
echo "code = $&code"
echo "trimmed = $&trimmed"
echo "correct = $&correct"
.endc

.end
