ithresh: ith_dac sink of n0 against its ith_i bias at mid code

* ---------------------------------------------------------------------------
* ithresh.sp   Ithresh over the ith_i bias at mid code
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------

vsup    vdd     0       {vdd}
vgnd    vss     0       0

* ---------------------------------------------------------------------------
* Ports as the channel drives them
* ---------------------------------------------------------------------------

* ith_i: the 5 nA PMOS copy in bias_dist
iith    vdd     ith_i   5n

* vr: the driver rail at its tt level
vvr     vr      0       0.70

* n0 near the fold, where Ithresh is compared
vn0     n0      0       0.60

* Code 10000: only the 16 unit bit is on
vt0     t0      0       0
vt1     t1      0       0
vt2     t2      0       0
vt3     t3      0       0
vt4     t4      0       {vdd}

xdut    vss ith_i vr t0 t1 t2 t3 t4 n0  ith_dac

* A first Newton pass on the long stacks stops on a singular matrix, so the
* op starts at gmin stepping.
.option noopiter

* ---------------------------------------------------------------------------
* Measurement
* ---------------------------------------------------------------------------

* Base 2.5 nA and 16 units of 62.5 pA against the 5 nA diode: ideal 0.70
.control
op
let ithresh_na = -i(vn0) * 1e9
let ratio = -i(vn0) / 5n
echo "ithresh_na = $&ithresh_na"
echo "ratio = $&ratio"
.endc

.end
