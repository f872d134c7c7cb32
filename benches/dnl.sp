dnl: sense channel Ith,high at Ithresh codes 0, 15, 16 and 31

* ---------------------------------------------------------------------------
* dnl.sp   fine up sweeps of Ith,high about the Ithresh MSB
* ---------------------------------------------------------------------------

.include ../ip/senseamp.spice

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------

bsup    vdd   0     v = {vdd} * min(v(seq) / v(ramp), 1)
bbench  vdb   0     v = {vdd} * min(v(seq) / v(ramp), 1)
biref   vdd   iref  i = 5n * min(v(seq) / v(ramp), 1)
bhalf   half  0     v = {vdd / 2}

* ---------------------------------------------------------------------------
* Sweep sequence
* ---------------------------------------------------------------------------

* Every sweep steps vseq by one from zero. Over the first iramp points the
* supplies and the reference rise from zero with the code under test already
* set, so every sweep starts from a power-up in the low state and needs no
* operating point search. The input rises to 10 pA meanwhile, then to the
* knee in isteps coarse steps and on by the fine step. The knee lies below
* the edge. Supply steps of 0.1 V failed to converge in some mismatch
* samples, and the fallback left the cell half switched, so the ramp takes
* 36 points.
*
* The current sources below set the sequence into 1 Ohm each (ramp length,
* knee and fine step in nA, number of coarse steps, code bits) and are
* altered between sweeps. Voltage sources in their place made gmin stepping
* fail in these sweeps, and a reset to change parameters costs 0.6 s each.
vseq    seq    0  0
iramp   0  ramp   36
iknee   0  knee   6
isteps  0  steps  60
ifine   0  fine   0.1
ibit4   0  bit4   0
ibit3   0  bit3   0
ibit2   0  bit2   0
ibit1   0  bit1   0
ibit0   0  bit0   0
rramp   ramp   0  1
rknee   knee   0  1
rsteps  steps  0  1
rfine   fine   0  1
rbit4   bit4   0  1
rbit3   bit3   0  1
rbit2   bit2   0  1
rbit1   bit1   0  1
rbit0   bit0   0  1

* ---------------------------------------------------------------------------
* Sensor
* ---------------------------------------------------------------------------

vmeas   iin   isn   0
bsens   isn   0     i = 1e-9 * (0.01 * min(v(seq) / v(ramp), 1)
+                             + (v(knee) - 0.01) * min(max(v(seq) - v(ramp), 0) / v(steps), 1)
+                             + v(fine) * max(v(seq) - v(ramp) - v(steps), 0))
rsens   iin   0     10G
csens   iin   0     10p

* ---------------------------------------------------------------------------
* Pins, Ithresh code through buffers, Iwidth code 100
* ---------------------------------------------------------------------------

bcode4  code4  0  v = v(vdb) * v(bit4)
bcode3  code3  0  v = v(vdb) * v(bit3)
bcode2  code2  0  v = v(vdb) * v(bit2)
bcode1  code1  0  v = v(vdb) * v(bit1)
bcode0  code0  0  v = v(vdb) * v(bit0)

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

* Gmin stepping is set on here whatever the sign-off options say. Where out
* flips inside a DC sweep only gmin stepping finds the high state. Without it
* source stepping falls through to a transient operating point, which leaves
* the cell half switched and moved the code 0 edge by 0.26 nA. KLU takes a
* quarter off the time of each iteration.
.option method=gear reltol=1e-4 gminsteps=1 klu

.control
save i(vmeas) v(out) v(half)
let ramp = 36
let coarse = 0.1
let fine = 0.002
let lsb = 0.0625

* ---------------------------------------------------------------------------
* Coarse sweep at code 0, 0 to 6 nA
* ---------------------------------------------------------------------------

alter iramp dc = $&ramp
alter iknee dc = 6
alter isteps dc = 60
alter ifine dc = $&coarse
let last = ramp + 61
dc vseq 0 $&last 1
meas dc coarse_code0 when v(out)=v(half) rise=1

* ---------------------------------------------------------------------------
* Fine sweeps
* ---------------------------------------------------------------------------

* Windows, in nA
*   code 0    20 pA below the last low point of the coarse sweep to 50 pA past
*             its first high one
*   code 16   code 0 plus 16 nominal steps, 150 pA either side
*   code 15   code 16 less the average step below it, 100 pA either side
*   code 31   code 16 plus 15 steps of the lower bits, 100 pA either side
foreach code 0 16 15 31

  foreach bit 0 1 2 3 4
    let weight = 2^$bit
    let level = floor($code / weight) - 2 * floor($code / (2 * weight))
    alter ibit{$bit} dc = $&level
  end

  let under_test = $code
  if under_test eq 0
    let lower = (floor(coarse_code0) - ramp) * coarse - 0.01
    let upper = lower + coarse + 0.07
  end
  if under_test eq 16
    let lower = $edge0 + 16 * lsb - 0.15
    let upper = lower + 0.3
  end
  if under_test eq 15
    let lower = $edge16 - ($edge16 - $edge0) / 16 - 0.1
    let upper = lower + 0.2
  end
  if under_test eq 31
    let lower = $edge16 + ($edge15 - $edge0) - 0.1
    let upper = lower + 0.2
  end

  let steps = ceil(lower / coarse)
  let points = ceil((upper - lower) / fine)
  let last = ramp + steps + points
  alter iknee dc = $&lower
  alter isteps dc = $&steps
  alter ifine dc = $&fine
  dc vseq 0 $&last 1
  wrdata dnl_code{$code}.dat i(vmeas) v(out)
  meas dc edge_code{$code} find i(vmeas) when v(out)=v(half) rise=1
  let edge = edge_code{$code} * 1e9
  set edge{$code} = "$&edge"

end
.endc

.end
