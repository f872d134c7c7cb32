dnl: sense channel Ith,high at Ithresh codes 0, 15, 16 and 31

* ---------------------------------------------------------------------------
* dnl.sp   slow up ramps of Ith,high about the Ithresh MSB
* ---------------------------------------------------------------------------

.include ../ip/senseamp.spice

* ---------------------------------------------------------------------------
* Schedule
* ---------------------------------------------------------------------------

* An operating point of the powered channel takes over a thousand Newton
* iterations and may fall back to a transient one, so the codes are held in
* turn in one transient from a supply ramp. The cell comes up high and
* resets about 1.3 ms after the supply ramp at tt.
*
* Each flip, reset or code change costs 700 to 1200 time points, against 20
* for a millisecond of quiet ramp. The codes run 15, 31, 16, 0, so each
* change moves bit 4 alone or the four low bits the same way, and every
* reset happens at a code whose Ith,low lies far above zero input.
*
* A code change leaves a slow tail in the DAC current. Ith,high at code 15
* read 14 pA above its value without a change 3.5 ms after a change from
* code 16, 6 pA above after 6 ms and 1.6 pA after 13 ms, so each code
* settles 8 ms. The lag of the fast part of the ramp decays over the slow
* part. With 0.43 nA of slow ramp below the edge Ith,high read 30 pA high,
* with 0.88 nA 1.3 pA, so the slow part starts 0.8 nA below the design value
* less 15%.

* Rates in A/s (0.25u is 0.25 nA/ms)
.param tfirst  = 10m
.param fast    = 1u
.param slow    = 0.25u
.param fall    = 20u
.param treset  = 1m
.param tedge   = 10u
.param tsettle = 8m

* Slow part about the design value
.func design(code) = {2.5n + code * 62.5p}
.func lower(code)  = {0.85 * design(code) - 0.8n}
.func upper(code)  = {1.15 * design(code) + 0.4n}

* Slots, sized for code 31
.param tslot = {lower(31) / fast + (upper(31) - lower(31)) / slow + upper(31) / fall
+               + treset + tedge + tsettle}

.func begin(slot)      = {tfirst + slot * tslot}
.func knee(slot, code) = {begin(slot) + lower(code) / fast}
.func top(slot, code)  = {knee(slot, code) + (upper(code) - lower(code)) / slow}
.func change(slot)     = {begin(slot + 1) - tsettle - tedge}

* Times for the control block
.csparam knee15 = {knee(0, 15)}
.csparam top15  = {top(0, 15)}
.csparam knee31 = {knee(1, 31)}
.csparam top31  = {top(1, 31)}
.csparam knee16 = {knee(2, 16)}
.csparam top16  = {top(2, 16)}
.csparam knee0  = {knee(3, 0)}
.csparam top0   = {top(3, 0)}
.csparam tstop  = {top(3, 0)}

* ---------------------------------------------------------------------------
* Supplies, ramped from 0 V
* ---------------------------------------------------------------------------

vsup    vdd   0     pwl(0 0 1m {vdd})
vbench  vdb   0     pwl(0 0 1m {vdd})
iref    vdd   iref  pwl(0 0 1m 5n)
* The reference arrives through a pin and wire of about 1 pF.
cref    iref  0     1p

* ---------------------------------------------------------------------------
* Sensor
* ---------------------------------------------------------------------------

vmeas   iin   isn   0
isens   isn   0     pwl(0 0
+   {begin(0)} 0  {knee(0, 15)} {lower(15)}  {top(0, 15)} {upper(15)}  {top(0, 15) + upper(15) / fall} 0
+   {begin(1)} 0  {knee(1, 31)} {lower(31)}  {top(1, 31)} {upper(31)}  {top(1, 31) + upper(31) / fall} 0
+   {begin(2)} 0  {knee(2, 16)} {lower(16)}  {top(2, 16)} {upper(16)}  {top(2, 16) + upper(16) / fall} 0
+   {begin(3)} 0  {knee(3, 0)}  {lower(0)}   {top(3, 0)}  {upper(0)})
rsens   iin   0     10G
csens   iin   0     10p

* ---------------------------------------------------------------------------
* Pins, Ithresh code through buffers, Iwidth code 100
* ---------------------------------------------------------------------------

vmsb    msb   0     pwl(0 0 {change(0)} 0 {change(0) + tedge} 1 {change(2)} 1 {change(2) + tedge} 0)
vlsbs   lsbs  0     pwl(0 1 {change(1)} 1 {change(1) + tedge} 0)

bcode4  code4  0  v = v(vdb) * v(msb)
bcode3  code3  0  v = v(vdb) * v(lsbs)
bcode2  code2  0  v = v(vdb) * v(lsbs)
bcode1  code1  0  v = v(vdb) * v(lsbs)
bcode0  code0  0  v = v(vdb) * v(lsbs)

xb4  t4  code4  vdb 0  sg13g2_buf_1
xb3  t3  code3  vdb 0  sg13g2_buf_1
xb2  t2  code2  vdb 0  sg13g2_buf_1
xb1  t1  code1  vdb 0  sg13g2_buf_1
xb0  t0  code0  vdb 0  sg13g2_buf_1

xw2  w2  vdb 0  sg13g2_tiehi
xw1  w1  vdb 0  sg13g2_tielo
xw0  w0  vdb 0  sg13g2_tielo

xdut   vdd 0 iin iref t0 t1 t2 t3 t4 w0 w1 w2 out  senseamp
xload  outb out vdb 0  sg13g2_buf_1

* Without trtol=1 a flip under the slow ramp stops with 'timestep too small'.
.option method=gear reltol=1e-4 abstol=1e-15 chgtol=1e-18 noopiter itl4=100 trtol=1

.control
save i(vmeas) v(out)
tran 10u $&tstop 0 50u
set ramps = $curplot

* ---------------------------------------------------------------------------
* Slow part of each up ramp, one file a code
* ---------------------------------------------------------------------------

foreach code 15 31 16 0
  setplot $ramps
  let first = floor(length(time) * (1 - mean(time ge knee{$code})) + 0.5)
  let last = floor(length(time) * mean(time le top{$code}) + 0.5) - 1

  setplot new
  let time = {$ramps}.time[{$ramps}.first, {$ramps}.last]
  let input = {$ramps}.i(vmeas)[{$ramps}.first, {$ramps}.last]
  let output = {$ramps}.v(out)[{$ramps}.first, {$ramps}.last]
  setscale time
  wrdata dnl_code{$code}.dat input output
end
.endc

.end
