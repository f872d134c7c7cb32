* ---------------------------------------------------------------------------
* senseamp.spice   sense channel top, hand-written, with wire loads
* ---------------------------------------------------------------------------

.subckt senseamp vdd vss iin iref t0 t1 t2 t3 t4 w0 w1 w2 out

* ---------------------------------------------------------------------------
* Leaves
* ---------------------------------------------------------------------------

xin    vdd iin n0                                   in_mirror
xbias  vdd vss iref vr ith_i iw_i core_i out_i       bias_dist
xith   vss ith_i vr t0 t1 t2 t3 t4 n0               ith_dac
xiw    vss iw_i vr w0 w1 w2 nfb                     iw_dac
xcore  vdd vss core_i n0 nfb outp                   dh_core
xout   vdd vss outp out_i out                       out_stage

* ---------------------------------------------------------------------------
* Estimated wire loads
* ---------------------------------------------------------------------------

* Routing between leaves only, to ground. Drop a net's line once both of its
* ends are drawn and extracted.
cw_iin   iin   vss  3f
cw_n0    n0    vss  5f
cw_nfb   nfb   vss  2f
cw_outp  outp  vss  3f
cw_ith   ith_i  vss  5f
cw_iw    iw_i   vss  5f
cw_core  core_i vss  5f
cw_outi  out_i  vss  5f
cw_vr    vr     vss  10f
cw_out   out   vss  2f

.ends senseamp
