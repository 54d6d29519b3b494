* ardpairsram: 256-bit SRAM macro on the 7T cell pair

.subckt ardpairsram CLK CE WE A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ TRIM0 TRIM1 TRIM2 MR TIE0 BOTH0 TIE1 BOTH1 PD VDD VSS

* POWER-DOWN HEADER
xheader PD CLK rstb clamp VDD vddp VSS header

* CONTROL
xcontrol CLK CE WE A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ MR TRIM0 TRIM1 TRIM2 PD rstb wloff saep
+ aq0 aq1 aq2 aq3
+ dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11 dq12 dq13 dq14 dq15
+ trimq0 trimq1 trimq2 weq preb wlen wen sae mrs start vddp VSS control

* SENSE TIMING
xchain start weq trimq0 trimq1 trimq2 wloff saep vddp VSS delay_chain

* ROWS
xdecoder aq0 aq1 aq2 aq3 wlen BOTH0 BOTH1 clamp
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 VDD vddp VSS decoder

* ARRAY
xarray wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ TIE0 TIE1 preb sae mrs wen
+ dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11 dq12 dq13 dq14 dq15
+ so0 so1 so2 so3 so4 so5 so6 so7 so8 so9 so10 so11 so12 so13 so14 so15
+ sob0 sob1 sob2 sob3 sob4 sob5 sob6 sob7 sob8 sob9 sob10 sob11 sob12 sob13 sob14 sob15
+ VDD vddp VSS array

* OUTPUTS
xio so0 so1 so2 so3 so4 so5 so6 so7 so8 so9 so10 so11 so12 so13 so14 so15
+ sob0 sob1 sob2 sob3 sob4 sob5 sob6 sob7 sob8 sob9 sob10 sob11 sob12 sob13 sob14 sob15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 vddp VSS io
.ends ardpairsram
