fold: ith_dac, iw_dac and dh_core around a forced n0, codes 16 and 15

* ---------------------------------------------------------------------------
* fold.sp   Ithresh, Iwidth and the feedback leakage at n0
* ---------------------------------------------------------------------------

* The bench that runs this deck includes the kit header and the cells, and
* sets vdd. Every source starts at 0 V, because the operating point of these
* blocks is not their settled state. With n0 at 0.4 V and code 16, the sink
* settles to 3.34 nA after a supply ramp at tt, but still reads 3.25 nA
* 12 ms after an .op that took 40 s of CPU (schematic, before trim, lone
* runs of this deck's blocks outside CI).

* A code change costs about 750 time points, as many as the power-up, so
* the deck holds two codes only. Each unit stack is read at its top device,
* which gives every bit on (code 15 for bits 0 to 3, code 16 for bit 4) and
* off, and the model adds them up for the other codes.
.param edge = 10u start = 7m sweep = 20m back = 1m phase = 8m
.param top = {vdd - 0.15} bottom = 0.05
.param change = {start + sweep + back}
.csparam start = {start}
.csparam down = {start + sweep}
.csparam stop = {change + phase}

* ---------------------------------------------------------------------------
* Supplies and pins, code 10000 then 01111, Iwidth code 100
* ---------------------------------------------------------------------------

vsup    vdd   0     pwl(0 0 1m {vdd})
iref    vdd   iref  pwl(0 0 1m 5n)
cref    iref  0     1p

vt4     t4    0     pwl(0 0 1m {vdd} {change} {vdd} {change + edge} 0)
vt3     t3    0     pwl(0 0 {change} 0 {change + edge} {vdd})
vt2     t2    0     pwl(0 0 {change} 0 {change + edge} {vdd})
vt1     t1    0     pwl(0 0 {change} 0 {change + edge} {vdd})
vt0     t0    0     pwl(0 0 {change} 0 {change + edge} {vdd})
vw2     w2    0     pwl(0 0 1m {vdd})
vw1     w1    0     0
vw0     w0    0     0

* ---------------------------------------------------------------------------
* Blocks around a forced n0
* ---------------------------------------------------------------------------

* Each block reaches n0 or nfb through its own 0 V source, so the sink, the
* feedback and Iwidth are read apart. n0 starts in the high state and is
* swept down through the fold at code 16. The sweep moves n0 by 0.05 V/ms,
* so a 10 fF load on n0 adds 0.5 pA to any current.
vnode   n0    0     pwl(0 0 1m {top} {start} {top} {start + sweep} {bottom} {start + sweep + back} {top})
vsink   n0    n0s   0
vcore   n0    n0c   0
vwidth  nfb   nfbw  0

* outp is tied to vdd, where M4 carries nothing, and M3 is read at its top
* device ({m3}, named by blocks.py from the netlist). A 0 V source on outp
* stalled the supply ramp at slow_cold, because its branch current of a few
* picoamps had to converge to abstol at every Newton step, and the steps
* fell under a picosecond.
xbias   vdd 0 iref vr ith_i iw_i core_i out_i   bias_dist
xith    0 ith_i vr t0 t1 t2 t3 t4 n0s            ith_dac
xiw     0 iw_i vr w0 w1 w2 nfbw                  iw_dac
xcore   vdd 0 core_i n0c nfb vdd                 dh_core

.option itl4=100

.control
save v(n0) i(vsink) i(vcore) i(vwidth) {m3} @n.xith.xmb_1.nsg13_lv_nmos[ids] @n.xith.xmu0_1.nsg13_lv_nmos[ids] @n.xith.xmu1_1.nsg13_lv_nmos[ids] @n.xith.xmu2_1.nsg13_lv_nmos[ids] @n.xith.xmu3_1.nsg13_lv_nmos[ids] @n.xith.xmu4_1.nsg13_lv_nmos[ids]
tran 20u $&stop 0 200u

* High state at code 16, just before the sweep
let read = start - 50e-6
meas tran sink_16 find i(vsink) at=$&read
meas tran feedback_16 find i(vcore) at=$&read
meas tran width_16 find i(vwidth) at=$&read
meas tran base_16 find @n.xith.xmb_1.nsg13_lv_nmos[ids] at=$&read
meas tran bit0_16 find @n.xith.xmu0_1.nsg13_lv_nmos[ids] at=$&read
meas tran bit1_16 find @n.xith.xmu1_1.nsg13_lv_nmos[ids] at=$&read
meas tran bit2_16 find @n.xith.xmu2_1.nsg13_lv_nmos[ids] at=$&read
meas tran bit3_16 find @n.xith.xmu3_1.nsg13_lv_nmos[ids] at=$&read
meas tran bit4_16 find @n.xith.xmu4_1.nsg13_lv_nmos[ids] at=$&read

* High state at code 15, at the end of the run
let read = stop - 50e-6
meas tran sink_15 find i(vsink) at=$&read
meas tran base_15 find @n.xith.xmb_1.nsg13_lv_nmos[ids] at=$&read
meas tran bit0_15 find @n.xith.xmu0_1.nsg13_lv_nmos[ids] at=$&read
meas tran bit1_15 find @n.xith.xmu1_1.nsg13_lv_nmos[ids] at=$&read
meas tran bit2_15 find @n.xith.xmu2_1.nsg13_lv_nmos[ids] at=$&read
meas tran bit3_15 find @n.xith.xmu3_1.nsg13_lv_nmos[ids] at=$&read
meas tran bit4_15 find @n.xith.xmu4_1.nsg13_lv_nmos[ids] at=$&read

* Window of the sweep, clear of its corners
let sweep_start = start + 50e-6
let sweep_stop = down - 50e-6
print sweep_start
print sweep_stop
wrdata fold.dat v(n0) i(vsink) i(vcore) i(vwidth) {m3}
.endc

.end
