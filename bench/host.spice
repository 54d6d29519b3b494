* SUPPLIES
vhost vdd 0 {vdd}
vmacro vmac 0 {vdd}

* CLOCK
vclk clk0 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
xbclk clk0 0 0 vdd vdd clk sky130_fd_sc_hd__buf_4

* SEQUENCER
aclock [clk] [dclk] clock_bridge
aqhigh [q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0]
+ [dqh15 dqh14 dqh13 dqh12 dqh11 dqh10 dqh9 dqh8 dqh7 dqh6 dqh5 dqh4 dqh3 dqh2 dqh1 dqh0] high_bridge
aqlow [q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0]
+ [dql15 dql14 dql13 dql12 dql11 dql10 dql9 dql8 dql7 dql6 dql5 dql4 dql3 dql2 dql1 dql0] low_bridge
asequencer [dclk dqh15 dqh14 dqh13 dqh12 dqh11 dqh10 dqh9 dqh8 dqh7 dqh6 dqh5 dqh4 dqh3 dqh2 dqh1 dqh0
+ dql15 dql14 dql13 dql12 dql11 dql10 dql9 dql8 dql7 dql6 dql5 dql4 dql3 dql2 dql1 dql0]
+ [dfinished dstarted ddone dfail dfuse2 dfuse1 dfuse0 dgood4 dgood3 dgood2 dgood1 dgood0
+ dpd dce dwe da3 da2 da1 da0 dd15 dd14 dd13 dd12 dd11 dd10 dd9 dd8 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0
+ dmr dtrim2 dtrim1 dtrim0 dtie0 dboth0 dtie1 dboth1] sequencer
adrive [dpd dce dwe da3 da2 da1 da0 dd15 dd14 dd13 dd12 dd11 dd10 dd9 dd8 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0
+ dmr dtrim2 dtrim1 dtrim0 dtie0 dboth0 dtie1 dboth1]
+ [hpd hce hwe ha3 ha2 ha1 ha0 hd15 hd14 hd13 hd12 hd11 hd10 hd9 hd8 hd7 hd6 hd5 hd4 hd3 hd2 hd1 hd0
+ hmr htrim2 htrim1 htrim0 htie0 hboth0 htie1 hboth1] drive_bridge
astatus [dfinished dstarted ddone dfail dfuse2 dfuse1 dfuse0 dgood4 dgood3 dgood2 dgood1 dgood0]
+ [finished started done fail fuse2 fuse1 fuse0 good4 good3 good2 good1 good0] drive_bridge
.model clock_bridge adc_bridge(in_low={0.5*vdd-1m} in_high={0.5*vdd+1m} rise_delay=1p fall_delay=1p)
.model high_bridge adc_bridge(in_low={0.7*vdd-1m} in_high={0.7*vdd+1m} rise_delay=1p fall_delay=1p)
.model low_bridge adc_bridge(in_low={0.3*vdd-1m} in_high={0.3*vdd+1m} rise_delay=1p fall_delay=1p)
.model drive_bridge dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=100p t_fall=100p)

* HOST BUFFERS
xbpd hpd 0 0 vdd vdd pd sky130_fd_sc_hd__buf_2
xbce hce 0 0 vdd vdd ce sky130_fd_sc_hd__buf_2
xbwe hwe 0 0 vdd vdd we sky130_fd_sc_hd__buf_2
xba0 ha0 0 0 vdd vdd a0 sky130_fd_sc_hd__buf_2
xba1 ha1 0 0 vdd vdd a1 sky130_fd_sc_hd__buf_2
xba2 ha2 0 0 vdd vdd a2 sky130_fd_sc_hd__buf_2
xba3 ha3 0 0 vdd vdd a3 sky130_fd_sc_hd__buf_2
xbd0 hd0 0 0 vdd vdd d0 sky130_fd_sc_hd__buf_2
xbd1 hd1 0 0 vdd vdd d1 sky130_fd_sc_hd__buf_2
xbd2 hd2 0 0 vdd vdd d2 sky130_fd_sc_hd__buf_2
xbd3 hd3 0 0 vdd vdd d3 sky130_fd_sc_hd__buf_2
xbd4 hd4 0 0 vdd vdd d4 sky130_fd_sc_hd__buf_2
xbd5 hd5 0 0 vdd vdd d5 sky130_fd_sc_hd__buf_2
xbd6 hd6 0 0 vdd vdd d6 sky130_fd_sc_hd__buf_2
xbd7 hd7 0 0 vdd vdd d7 sky130_fd_sc_hd__buf_2
xbd8 hd8 0 0 vdd vdd d8 sky130_fd_sc_hd__buf_2
xbd9 hd9 0 0 vdd vdd d9 sky130_fd_sc_hd__buf_2
xbd10 hd10 0 0 vdd vdd d10 sky130_fd_sc_hd__buf_2
xbd11 hd11 0 0 vdd vdd d11 sky130_fd_sc_hd__buf_2
xbd12 hd12 0 0 vdd vdd d12 sky130_fd_sc_hd__buf_2
xbd13 hd13 0 0 vdd vdd d13 sky130_fd_sc_hd__buf_2
xbd14 hd14 0 0 vdd vdd d14 sky130_fd_sc_hd__buf_2
xbd15 hd15 0 0 vdd vdd d15 sky130_fd_sc_hd__buf_2
xbmr hmr 0 0 vdd vdd mr sky130_fd_sc_hd__buf_2
xbt0 htrim0 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_2
xbt1 htrim1 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_2
xbt2 htrim2 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_2
xbtie0 htie0 0 0 vdd vdd tie0 sky130_fd_sc_hd__buf_2
xbboth0 hboth0 0 0 vdd vdd both0 sky130_fd_sc_hd__buf_2
xbtie1 htie1 0 0 vdd vdd tie1 sky130_fd_sc_hd__buf_2
xbboth1 hboth1 0 0 vdd vdd both1 sky130_fd_sc_hd__buf_2

* MACRO
xmacro clk ce we a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ trim0 trim1 trim2 mr tie0 both0 tie1 both1 pd vmac 0 ardpairsram
cq0 q0 0 20f
cq1 q1 0 20f
cq2 q2 0 20f
cq3 q3 0 20f
cq4 q4 0 20f
cq5 q5 0 20f
cq6 q6 0 20f
cq7 q7 0 20f
cq8 q8 0 20f
cq9 q9 0 20f
cq10 q10 0 20f
cq11 q11 0 20f
cq12 q12 0 20f
cq13 q13 0 20f
cq14 q14 0 20f
cq15 q15 0 20f
