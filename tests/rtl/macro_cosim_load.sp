macro_cosim in d_cosim, bridges only
.param vdd=1.8

* CLOCK
vclk clk 0 pulse(0 {vdd} 9.95n 100p 100p 9.9n 20n)

* READ DATA
* Q holds the word sampled at edge e = floor(time / 20 ns), P at odd edges.
* Code 0 passes, so the schedule starts at edge 7 and reads P at odd edges
* up to its idle edge 43, and at even edges after it. Every counted read is
* right except the one sampled at edge 30, whose bit 5 sits at mid-rail.
bpattern even 0 v = {vdd} * (((floor(time/20n) - 2*floor(time/40n)) > 0.5) != (time > 880n))
bcomplement odd 0 v = {vdd} - v(even)
bmiddle odd5 0 v = ((time > 600n) && (time < 620n)) ? {0.5*vdd} : v(odd)
vq0 q0 even 0
vq1 q1 odd 0
vq2 q2 even 0
vq3 q3 odd 0
vq4 q4 even 0
vq5 q5 odd5 0
vq6 q6 even 0
vq7 q7 odd 0
vq8 q8 even 0
vq9 q9 odd 0
vq10 q10 even 0
vq11 q11 odd 0
vq12 q12 even 0
vq13 q13 odd 0
vq14 q14 even 0
vq15 q15 odd 0

* SEQUENCER
aclock [clk] [dclk] clock_bridge
aqhigh [q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0]
+ [dqh15 dqh14 dqh13 dqh12 dqh11 dqh10 dqh9 dqh8 dqh7 dqh6 dqh5 dqh4 dqh3 dqh2 dqh1 dqh0] high_bridge
aqlow [q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0]
+ [dql15 dql14 dql13 dql12 dql11 dql10 dql9 dql8 dql7 dql6 dql5 dql4 dql3 dql2 dql1 dql0] low_bridge
asequencer
+ [dclk dqh15 dqh14 dqh13 dqh12 dqh11 dqh10 dqh9 dqh8 dqh7 dqh6 dqh5 dqh4 dqh3 dqh2 dqh1 dqh0
+ dql15 dql14 dql13 dql12 dql11 dql10 dql9 dql8 dql7 dql6 dql5 dql4 dql3 dql2 dql1 dql0]
+ [dfinished dstarted ddone dfail dfuse2 dfuse1 dfuse0 dgood4 dgood3 dgood2 dgood1 dgood0
+ dpd dce dwe da3 da2 da1 da0 dd15 dd14 dd13 dd12 dd11 dd10 dd9 dd8 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0
+ dmr dtrim2 dtrim1 dtrim0 dtie0 dboth0 dtie1 dboth1] sequencer
adrive [dpd dce dtrim0 dboth1 dfinished dstarted ddone dfail dfuse2 dfuse1 dfuse0 dgood4 dgood3 dgood2 dgood1 dgood0]
+ [hpd hce htrim0 hboth1 finished started done fail fuse2 fuse1 fuse0 good4 good3 good2 good1 good0] drive_bridge

.model clock_bridge adc_bridge(in_low={0.5*vdd-1m} in_high={0.5*vdd+1m} rise_delay=1p fall_delay=1p)
.model high_bridge adc_bridge(in_low={0.7*vdd-1m} in_high={0.7*vdd+1m} rise_delay=1p fall_delay=1p)
.model low_bridge adc_bridge(in_low={0.3*vdd-1m} in_high={0.3*vdd+1m} rise_delay=1p fall_delay=1p)
.model sequencer d_cosim(simulation="build/cosim/macro_cosim.so" delay=250p)
.model drive_bridge dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=100p t_fall=100p)

.tran 5p 1.2u

.control
set num_threads=1
save clk hpd hce htrim0 hboth1 finished started done fail fuse2 fuse1 fuse0 good4 good3 good2 good1 good0
run

* OUTPUT DELAY
let half = 0.9
meas tran t_edge0 when v(clk)=half rise=1
meas tran t_edge1 when v(clk)=half rise=2
meas tran t_edge5 when v(clk)=half rise=6
meas tran t_edge6 when v(clk)=half rise=7
meas tran t_edge7 when v(clk)=half rise=8
meas tran t_edge12 when v(clk)=half rise=13
meas tran t_edge43 when v(clk)=half rise=44
meas tran t_edge52 when v(clk)=half rise=53
meas tran t_pd when v(hpd)=half fall=1
meas tran t_ce when v(hce)=half rise=1
meas tran t_trim when v(htrim0)=half rise=1
meas tran t_done when v(done)=half rise=1
meas tran t_started when v(started)=half rise=1
meas tran t_finished when v(finished)=half rise=1
meas tran t_good when v(good0)=half rise=1
meas tran t_both1_fall when v(hboth1)=half fall=1
let t_pd_ns = (t_pd - t_edge0) * 1e9
let t_ce_ns = (t_ce - t_edge1) * 1e9
let t_trim_ns = (t_trim - t_edge5) * 1e9
let t_done_ns = (t_done - t_edge6) * 1e9
let t_started_ns = (t_started - t_edge7) * 1e9
let t_finished_ns = (t_finished - t_edge52) * 1e9
let t_good_ns = (t_good - t_edge12) * 1e9
let t_both1_fall_ns = (t_both1_fall - t_edge43) * 1e9
echo "t_pd_ns = $&t_pd_ns"
echo "t_ce_ns = $&t_ce_ns"
echo "t_trim_ns = $&t_trim_ns"
echo "t_done_ns = $&t_done_ns"
echo "t_started_ns = $&t_started_ns"
echo "t_finished_ns = $&t_finished_ns"
echo "t_good_ns = $&t_good_ns"
echo "t_both1_fall_ns = $&t_both1_fall_ns"

* STATUS AT THE END
let last = length(clk) - 1
let good_reads = 16 * (good4[last] gt half) + 8 * (good3[last] gt half) + 4 * (good2[last] gt half) + 2 * (good1[last] gt half) + (good0[last] gt half)
let fuse_code = 4 * (fuse2[last] gt half) + 2 * (fuse1[last] gt half) + (fuse0[last] gt half)
let done_flag = done[last] gt half
let fail_flag = fail[last] gt half
echo "good_reads = $&good_reads"
echo "fuse_code = $&fuse_code"
echo "done = $&done_flag"
echo "fail = $&fail_flag"

* finished rises 1 ns after the others, once good_reads has settled
let delays = vector(7)
let delays[0] = t_pd_ns
let delays[1] = t_ce_ns
let delays[2] = t_trim_ns
let delays[3] = t_done_ns
let delays[4] = t_good_ns
let delays[5] = t_both1_fall_ns
let delays[6] = t_started_ns
let timed = (minimum(delays) gt 0.29) & (maximum(delays) lt 0.31) & (t_finished_ns gt 1.29) & (t_finished_ns lt 1.31)
let counted = (good_reads eq 23) & (fuse_code eq 1) & (done_flag eq 1) & (fail_flag eq 0)
let cosim_check = timed & counted
echo "cosim_check = $&cosim_check"
.endc
.end
