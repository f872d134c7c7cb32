sar_trim co-simulation with a behavioural Ithresh cell

* ---------------------------------------------------------------------------
* sar_cosim.cir   sar_trim search against a stand-in cell
* ---------------------------------------------------------------------------

* Run from the project root, so the library path below resolves. The landed
* code is the largest one below the threshold code, set on the command line
* with -D threshold=N (default 19, which lands on 18).

.param vdd   = 1.2
.param tclk  = {1/4096}
.param tedge = 1u

* ---------------------------------------------------------------------------
* Stimulus
* ---------------------------------------------------------------------------

vclk    clk_a    0  pulse(0 {vdd} {tclk/2} {tedge} {tedge} {tclk/2-tedge} {tclk})
vrst    rst_n_a  0  pwl(0 0 500u 0 501u {vdd})
vstart  start_a  0  pwl(0 0 1m 0 1.001m {vdd} 1.5m {vdd} 1.501m 0)

* ---------------------------------------------------------------------------
* Search logic
* ---------------------------------------------------------------------------

.model to_digital adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1n fall_delay=1n)
.model to_analog  dac_bridge(out_low=0 out_high={vdd} t_rise={tedge} t_fall={tedge})
.model sar_model  d_cosim(simulation="build/cosim/sar_trim_cosim.so")

ainputs [clk_a rst_n_a start_a out_a] [clk rst_n start out] to_digital
adut    [clk rst_n start out] [t4 t3 t2 t1 t0 apply done] sar_model
aoutputs [t4 t3 t2 t1 t0 apply done] [t4_a t3_a t2_a t1_a t0_a apply_a done_a] to_analog

* ---------------------------------------------------------------------------
* Stand-in Ithresh cell
* ---------------------------------------------------------------------------

* The cell output is high only while the tester current is applied and the
* code is below the threshold. The RC makes it settle a little over 100 us
* after apply, with no relation to the clock.
bcode  code  0  v = 16*(v(t4_a) > 0.6) + 8*(v(t3_a) > 0.6) + 4*(v(t2_a) > 0.6)
+                 + 2*(v(t1_a) > 0.6) + (v(t0_a) > 0.6)
vthreshold  threshold  0  dc 19
bcell  cell_drive  0  v = {vdd} * (v(apply_a) > 0.6) * (v(code) < v(threshold) - 0.5)
rcell  cell_drive  out_a  1meg
ccell  out_a       0      200p

.control
set num_threads=1
if $?threshold
  alter vthreshold dc = $threshold
end
tran 5u 40m 0 20u

* Search timing
meas tran start_rise  when v(start_a)=0.6 rise=1
meas tran first_edge  when v(clk_a)=0.6   rise=1 td=$&start_rise
meas tran apply_rise1 when v(apply_a)=0.6 rise=1
meas tran apply_fall1 when v(apply_a)=0.6 fall=1
meas tran apply_rise5 when v(apply_a)=0.6 rise=5
meas tran apply_fall5 when v(apply_a)=0.6 fall=5
meas tran done_rise   when v(done_a)=0.6  rise=1

* Code movement while apply is high
* The window stops 10 us short of each apply edge, because the code and
* apply leave the same clock edge and cross 0.6 V within the bridge ramp.
let code_spread = 0
let trial = 1
repeat 5
  meas tran window_rise when v(apply_a)=0.6 rise=$&trial
  meas tran window_fall when v(apply_a)=0.6 fall=$&trial
  let window_start = window_rise + 10e-6
  let window_stop  = window_fall - 10e-6
  meas tran window_low  min v(code) from=$&window_start to=$&window_stop
  meas tran window_high max v(code) from=$&window_start to=$&window_stop
  let code_spread = code_spread + window_high - window_low
  let trial = trial + 1
end

* Final state
* A > in a control line redirects output to a file, so comparisons use gt.
meas tran code_end  find v(code)    at=39.9m
meas tran done_end  find v(done_a)  at=39.9m
meas tran apply_end find v(apply_a) at=39.9m
let code = floor(code_end + 0.5)
let done_flag = done_end gt 0.6
let apply_flag = apply_end gt 0.6
echo "code = $&code"
echo "done = $&done_flag"
echo "apply_end = $&apply_flag"
echo "first_edge = $&first_edge"
echo "apply_rise1 = $&apply_rise1"
echo "apply_fall1 = $&apply_fall1"
echo "apply_rise5 = $&apply_rise5"
echo "apply_fall5 = $&apply_fall5"
echo "done_rise = $&done_rise"
echo "code_spread = $&code_spread"
quit
.endc

.end
