margin-read offset of the column's sense amplifier
* A lone word-line pulse through a kit buffer can't be shorter than about 100 ps, which
* already splits the bitlines by 200 mV or more. So the stored 1 on WL14 and the stored 0 on
* WL12 are both read, with equal base pulses, and x lengthens one of them: x > 0 the 1,
* x < 0 the 0. The split then passes smoothly through zero, at a common-mode drop.
* KLU and device bypass keep the run as short as it was before the header came in. Against the
* deck without bypass the offset moved by 0.07 mV and the trip by 0.03 mV at tt.
.option klu bypass=1
.param x=0 mr=0 edge=100p base=120p start=0.4n
.param wone={base+max(x,0)} wzero={base+max(-x,0)}

* SUPPLIES
* The periphery runs on VDDP behind the header, as in the macro. The header starts awake, with
* PD and CLK low, so no wake-up is simulated.
vdd vdd 0 {vdd}
vpd pd 0 0
vclk clk 0 0
xheader pd clk rstb clamp vdd vddp 0 header
.ic v(vddp)={vdd} v(xheader.fs)={vdd} v(xheader.fm)=0 v(xheader.on)={vdd} v(xheader.off)=0
.ic v(xheader.x)={vdd}

* SOURCES
vpre pre_in 0 pwl(0 0 0.2n 0 0.3n {vdd})
vone one_in 0 pwl(0 0 {start} 0 {start+edge} {vdd} {start+wone} {vdd} {start+wone+edge} 0)
vzero zero_in 0 pwl(0 0 {start} 0 {start+edge} {vdd} {start+wzero} {vdd} {start+wzero+edge} 0)
vmrs mrs_in 0 pwl(0 0 1.1n 0 1.2n {vdd*mr})
vsae sae_in 0 pwl(0 0 1.3n 0 1.4n {vdd})

* DRIVERS
xidle 0 0 0 vdd vdd idle sky130_fd_sc_hd__buf_2
xpre pre_in 0 0 vddp vddp preb sky130_fd_sc_hd__buf_2
xone one_in 0 0 vddp vddp wl14 sky130_fd_sc_hd__buf_2
xzero zero_in 0 0 vddp vddp wl12 sky130_fd_sc_hd__buf_2
xmrs mrs_in 0 0 vddp vddp mrs sky130_fd_sc_hd__buf_2
xsae sae_in 0 0 vddp vddp sae sky130_fd_sc_hd__buf_4

* COLUMN
xcol idle idle idle idle idle idle idle idle idle idle idle idle wl12 idle wl14 idle
+ idle idle preb sae mrs idle idle so sob vdd vddp 0 column

* IO LATCH INPUTS
xloadso so 0 0 vddp vddp so_load sky130_fd_sc_hd__inv_1
xloadsob sob 0 0 vddp vddp sob_load sky130_fd_sc_hd__inv_1

* CELL DATA
.ic v(xcol.xp7_q0)={vdd} v(xcol.xp7_qb0)=0 v(xcol.xp7_q1)=0 v(xcol.xp7_qb1)={vdd}
.ic v(xcol.xp0_q0)=0 v(xcol.xp0_qb0)={vdd} v(xcol.xp0_q1)={vdd} v(xcol.xp0_qb1)=0
.ic v(xcol.xp1_q0)=0 v(xcol.xp1_qb0)={vdd} v(xcol.xp1_q1)={vdd} v(xcol.xp1_qb1)=0
.ic v(xcol.xp2_q0)=0 v(xcol.xp2_qb0)={vdd} v(xcol.xp2_q1)={vdd} v(xcol.xp2_qb1)=0
.ic v(xcol.xp3_q0)=0 v(xcol.xp3_qb0)={vdd} v(xcol.xp3_q1)={vdd} v(xcol.xp3_qb1)=0
.ic v(xcol.xp4_q0)=0 v(xcol.xp4_qb0)={vdd} v(xcol.xp4_q1)={vdd} v(xcol.xp4_qb1)=0
.ic v(xcol.xp5_q0)=0 v(xcol.xp5_qb0)={vdd} v(xcol.xp5_q1)={vdd} v(xcol.xp5_qb1)=0
.ic v(xcol.xp6_q0)=0 v(xcol.xp6_qb0)={vdd} v(xcol.xp6_q1)={vdd} v(xcol.xp6_qb1)=0

.save v(vdd) v(vddp) v(so) v(sob) v(sae) v(xcol.bl) v(xcol.blb)

.control
set num_threads=1
let xmax = 150e-12
let offlo = 0
let offhi = 0
let onlo = 0
let onhi = 0

* STEP
* Every run caps the step at 10 ps: against 2 ps it moved the offset by 0.16 mV at tt and took
* 18 s instead of 37 s.

* BISECTION
* Each pass brackets the trip in x: a read of 1 moves the top down, a read of 0 the bottom up.
let pass = 0
while pass < 2
  alterparam mr = $&pass
  let lo = -xmax
  let hi = xmax
  let step = 0
  while step < 11
    let mid = (lo + hi) / 2
    alterparam x = $&mid
    reset
    tran 2p 1.9n 0 10p
    let vso = 1e99
    let vsob = 1e99
    meas tran vso find v(so) at=1.8n
    meas tran vsob find v(sob) at=1.8n
    if vso > vsob
      let hi = mid
    else
      let lo = mid
    end
    let step = step + 1
  end
  if pass = 0
    let offlo = lo
    let offhi = hi
  else
    let onlo = lo
    let onhi = hi
  end
  let pass = pass + 1
end
echo "rec xmax $&xmax"
echo "rec off_lo $&offlo"
echo "rec off_hi $&offhi"
echo "rec on_lo $&onlo"
echo "rec on_hi $&onhi"

* SPLITS
* The margin-read step itself shows on BL, so the split of each trip is taken in a rerun at
* the same pulse with margin-read off.
alterparam mr = 0
let pass = 0
while pass < 2
  if pass = 0
    let mid = (offlo + offhi) / 2
  else
    let mid = (onlo + onhi) / 2
  end
  alterparam x = $&mid
  reset
  tran 2p 1.9n 0 10p
  let half = v(vdd)[0] / 2
  let tsae = 1e99
  let vbl = 1e99
  let vblb = 1e99
  meas tran tsae when v(sae)=$&half rise=1
  meas tran vbl find v(xcol.bl) at=$&tsae
  meas tran vblb find v(xcol.blb) at=$&tsae
  let split = vbl - vblb
  let vsupply = 1e99
  meas tran vsupply find v(vddp) at=$&tsae
  let supply = vsupply / v(vdd)[0]
  if pass = 0
    echo "rec split_off $&split"
    echo "rec vddp_off $&supply"
  else
    echo "rec split_on $&split"
    echo "rec vddp_on $&supply"
  end
  let pass = pass + 1
end
.endc
.end
