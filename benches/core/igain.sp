igain: dh_core output branch current against its core_i bias, n0 high

* ---------------------------------------------------------------------------
* igain.sp   Igain over the core_i bias with n0 high
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------

* dh_core sinks Igain and its own diode current into vss, so vss is taken
* through a source of its own and the core_i bias is subtracted.
vsup    vdd     0       {vdd}
vgnd    vss     0       0

* ---------------------------------------------------------------------------
* Ports as the channel drives them
* ---------------------------------------------------------------------------

* core_i: the 2.5 nA PMOS copy in bias_dist
icore   vdd     core_i  2.5n

* nfb: the Iwidth sink of iw_dac at code 100
iwidth  nfb     0       2n

* n0: high, where the in_mirror copy exceeds Ithresh and holds n0 within a
* few mV of vdd. A current drive here leaves the op to the transient
* fallback at slow_cold, so n0 is held by a source.
vn0     n0      0       {vdd}

xdut    vdd vss core_i n0 nfb outp  dh_core

.option method=gear reltol=1e-4 abstol=1e-15 chgtol=1e-18 noopiter

* ---------------------------------------------------------------------------
* Measurement
* ---------------------------------------------------------------------------

* The figure is a mean over the last 0.5 ms of a transient, not an op,
* because an op that falls back to a transient one can leave vbg unsettled
* (about 2 pF of stack gates charged by 2.5 nA).
.control
save i(vgnd)
tran 10u 2m
meas tran ivss avg i(vgnd) from=1.5m to=2m
let igain = ivss - 2.5n
let ratio = igain / 2.5n
let igain_na = igain * 1e9
echo "igain_na = $&igain_na"
echo "ratio = $&ratio"
.endc

.end
