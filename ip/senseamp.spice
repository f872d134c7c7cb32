* ---------------------------------------------------------------------------
* senseamp.spice   sense channel top, hand-written, with wire loads
* ---------------------------------------------------------------------------

.subckt senseamp vdd vss iin iref t0 t1 t2 t3 t4 w0 w1 w2 out

* ---------------------------------------------------------------------------
* Leaves
* ---------------------------------------------------------------------------

xin    vdd iin n0                                   in_mirror
xbias  vdd vss iref vbn vbnc vbp                    bias_dist
xith   vss vbn vbnc t0 t1 t2 t3 t4 n0               ith_dac
xiw    vss vbn vbnc w0 w1 w2 nfb                    iw_dac
xcore  vdd vss vbn vbnc n0 nfb outp                 dh_core
xout   vdd vss outp vbn vbnc vbp out                out_stage

* ---------------------------------------------------------------------------
* Estimated wire loads
* ---------------------------------------------------------------------------

* Routing between leaves only, to ground. Drop a net's line once both of its
* ends are drawn and extracted.
cw_iin   iin   vss  3f
cw_n0    n0    vss  5f
cw_nfb   nfb   vss  2f
cw_outp  outp  vss  3f
cw_vbn   vbn   vss  20f
cw_vbnc  vbnc  vss  10f
cw_vbp   vbp   vss  5f
cw_out   out   vss  2f

.ends senseamp
