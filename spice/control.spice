* ardpairsram control: input flip-flops and the self-timed access pulse

.subckt control CLK CE WE A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ MR TRIM0 TRIM1 TRIM2 PD RSTB WLOFF SAEP
+ AQ0 AQ1 AQ2 AQ3
+ DQ0 DQ1 DQ2 DQ3 DQ4 DQ5 DQ6 DQ7 DQ8 DQ9 DQ10 DQ11 DQ12 DQ13 DQ14 DQ15
+ TRIMQ0 TRIMQ1 TRIMQ2 WEQ PREB WLEN WEN SAE MRS START VDDP VSS

* CLOCK
xck0 CLK ckb VDDP VSS ctl_inv4
xck1 ckb cki VDDP VSS ctl_inv4

* ADDRESS
xa0i A0 a0b VDDP VSS ctl_inv1
xa0d a0b a0d VDDP VSS ctl_inv1
xa0f a0d ckb cki AQ0 VDDP VSS ctl_dff
xa1i A1 a1b VDDP VSS ctl_inv1
xa1d a1b a1d VDDP VSS ctl_inv1
xa1f a1d ckb cki AQ1 VDDP VSS ctl_dff
xa2i A2 a2b VDDP VSS ctl_inv1
xa2d a2b a2d VDDP VSS ctl_inv1
xa2f a2d ckb cki AQ2 VDDP VSS ctl_dff
xa3i A3 a3b VDDP VSS ctl_inv1
xa3d a3b a3d VDDP VSS ctl_inv1
xa3f a3d ckb cki AQ3 VDDP VSS ctl_dff

* DATA
xd0i D0 d0b VDDP VSS ctl_inv1
xd0d d0b d0d VDDP VSS ctl_inv1
xd0f d0d ckb cki DQ0 VDDP VSS ctl_dff
xd1i D1 d1b VDDP VSS ctl_inv1
xd1d d1b d1d VDDP VSS ctl_inv1
xd1f d1d ckb cki DQ1 VDDP VSS ctl_dff
xd2i D2 d2b VDDP VSS ctl_inv1
xd2d d2b d2d VDDP VSS ctl_inv1
xd2f d2d ckb cki DQ2 VDDP VSS ctl_dff
xd3i D3 d3b VDDP VSS ctl_inv1
xd3d d3b d3d VDDP VSS ctl_inv1
xd3f d3d ckb cki DQ3 VDDP VSS ctl_dff
xd4i D4 d4b VDDP VSS ctl_inv1
xd4d d4b d4d VDDP VSS ctl_inv1
xd4f d4d ckb cki DQ4 VDDP VSS ctl_dff
xd5i D5 d5b VDDP VSS ctl_inv1
xd5d d5b d5d VDDP VSS ctl_inv1
xd5f d5d ckb cki DQ5 VDDP VSS ctl_dff
xd6i D6 d6b VDDP VSS ctl_inv1
xd6d d6b d6d VDDP VSS ctl_inv1
xd6f d6d ckb cki DQ6 VDDP VSS ctl_dff
xd7i D7 d7b VDDP VSS ctl_inv1
xd7d d7b d7d VDDP VSS ctl_inv1
xd7f d7d ckb cki DQ7 VDDP VSS ctl_dff
xd8i D8 d8b VDDP VSS ctl_inv1
xd8d d8b d8d VDDP VSS ctl_inv1
xd8f d8d ckb cki DQ8 VDDP VSS ctl_dff
xd9i D9 d9b VDDP VSS ctl_inv1
xd9d d9b d9d VDDP VSS ctl_inv1
xd9f d9d ckb cki DQ9 VDDP VSS ctl_dff
xd10i D10 d10b VDDP VSS ctl_inv1
xd10d d10b d10d VDDP VSS ctl_inv1
xd10f d10d ckb cki DQ10 VDDP VSS ctl_dff
xd11i D11 d11b VDDP VSS ctl_inv1
xd11d d11b d11d VDDP VSS ctl_inv1
xd11f d11d ckb cki DQ11 VDDP VSS ctl_dff
xd12i D12 d12b VDDP VSS ctl_inv1
xd12d d12b d12d VDDP VSS ctl_inv1
xd12f d12d ckb cki DQ12 VDDP VSS ctl_dff
xd13i D13 d13b VDDP VSS ctl_inv1
xd13d d13b d13d VDDP VSS ctl_inv1
xd13f d13d ckb cki DQ13 VDDP VSS ctl_dff
xd14i D14 d14b VDDP VSS ctl_inv1
xd14d d14b d14d VDDP VSS ctl_inv1
xd14f d14d ckb cki DQ14 VDDP VSS ctl_dff
xd15i D15 d15b VDDP VSS ctl_inv1
xd15d d15b d15d VDDP VSS ctl_inv1
xd15f d15d ckb cki DQ15 VDDP VSS ctl_dff

* MODE AND TRIM
xwei WE web VDDP VSS ctl_inv1
xwed web wed VDDP VSS ctl_inv1
xwef wed ckb cki WEQ VDDP VSS ctl_dff
xmri MR mrb VDDP VSS ctl_inv1
xmrd mrb mrd VDDP VSS ctl_inv1
xmrf mrd ckb cki mrq VDDP VSS ctl_dff
xt0i TRIM0 t0b VDDP VSS ctl_inv1
xt0d t0b t0d VDDP VSS ctl_inv1
xt0f t0d ckb cki TRIMQ0 VDDP VSS ctl_dff
xt1i TRIM1 t1b VDDP VSS ctl_inv1
xt1d t1b t1d VDDP VSS ctl_inv1
xt1f t1d ckb cki TRIMQ1 VDDP VSS ctl_dff
xt2i TRIM2 t2b VDDP VSS ctl_inv1
xt2d t2b t2d VDDP VSS ctl_inv1
xt2f t2d ckb cki TRIMQ2 VDDP VSS ctl_dff
xrd WEQ rdq VDDP VSS ctl_inv1

* ACCESS FLOP
* An edge that samples PD high starts no access, and the flop stays cleared while the header holds reset.
xcei CE ceb VDDP VSS ctl_inv1
xcep ceb PD ced VDDP VSS ctl_nor2
xact ced ckb cki clear act VDDP VSS ctl_dffr

* PRECHARGE RELEASE
xpb0 act actb VDDP VSS ctl_inv4
xpb1 actb PREB VDDP VSS ctl_inv16

* START: four stages wait for the address to decode
xs0 act s0 VDDP VSS ctl_inv1
xs1 s0 s1 VDDP VSS ctl_inv1
xs2 s1 s2 VDDP VSS ctl_inv1
xs3 s2 START VDDP VSS ctl_inv4

* WORD-LINE ENABLE
* Reads end at the delay chain's WLOFF, writes at the write timer.
xwt START wtime VDDP VSS ctl_wtimer
xof0 rdq WLOFF offr VDDP VSS ctl_nand2
xof1 WEQ wtime offw VDDP VSS ctl_nand2
xwl0 START offr offw wlenb VDDP VSS ctl_nand3
xwl1 wlenb WLEN VDDP VSS ctl_inv4

* SENSE ENABLE AND MARGIN-READ STEP
xsa0 SAEP rdq saeb VDDP VSS ctl_nand2
xsa1 saeb sae1 VDDP VSS ctl_inv1
xsa2 sae1 sae2 VDDP VSS ctl_inv4
xsa3 sae2 SAE VDDP VSS ctl_inv16
xmr0 mrq rdq WLOFF mrsb VDDP VSS ctl_nand3
xmr1 mrsb MRS VDDP VSS ctl_inv4

* WRITE ENABLE
xwe0 WEQ act wenb VDDP VSS ctl_nand2
xwe1 wenb WEN VDDP VSS ctl_inv4

* DONE
* A read is done once the io latch has taken the sense amplifier's value, a write once its word line is down.
xdr0 SAE dr0 VDDP VSS ctl_inv1
xdr1 dr0 dr1 VDDP VSS ctl_inv1
xdr2 dr1 dr2 VDDP VSS ctl_inv1
xdr3 dr2 dr3 VDDP VSS ctl_inv1
xdr4 dr3 dr4 VDDP VSS ctl_inv1
xdr5 dr4 doner VDDP VSS ctl_inv1
xdw0 wtime dw0 VDDP VSS ctl_inv1
xdw1 dw0 dw1 VDDP VSS ctl_inv1
xdw2 dw1 dw2 VDDP VSS ctl_inv1
xdw3 dw2 donew VDDP VSS ctl_inv1
xdn0 rdq doner dnr VDDP VSS ctl_nand2
xdn1 WEQ donew dnw VDDP VSS ctl_nand2
xclr dnr dnw RSTB clear VDDP VSS ctl_nand3
.ends control
