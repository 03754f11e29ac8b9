comparator offset, bisection on the differential input of one mismatch draw
.include ../circuits/preamp.sp
.include ../circuits/latch.sp
.include ../circuits/sr_latch.sp
.include ../circuits/comparator.sp

.param vdiff=0
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vss vss 0 0

* one evaluation: reset until 20 ns, evaluate until 40 ns
vclk clk_src 0 pwl(0 0 20n 0 20.25n {vdd} 40n {vdd} 40.25n 0)
rclk clk_src clk 100
xgate clk_n vddd vss vss vdda vdda clk_cmp sky130_fd_sc_hd__nor2b_1
xinv clk vss vss vdda vdda clk_n sky130_fd_sc_hd__inv_1

* inputs through 1 kOhm onto array-sized capacitors
vinp srcp 0 {vcm+vdiff/2}
vinn srcn 0 {vcm-vdiff/2}
rinp srcp inp 1k
rinn srcn inn 1k
xcp inp vss sky130_fd_pr__cap_mim_m3_1 W=69 L=69
xcn inn vss sky130_fd_pr__cap_mim_m3_1 W=69 L=69

xcmp inp inn clk_cmp q qb vdda vss comparator
xbq q vss vss vddd vddd q_buf sky130_fd_sc_hd__buf_1
xbqb qb vss vss vddd vddd qb_buf sky130_fd_sc_hd__buf_1

* A 100 ps maximum step moved the trip point by at most 6 uV against 20 ps, on draws at each
* corner, in 40% of the time.
.control
set num_threads=1
save q qb
let trials = 18
let low = -0.04
let high = 0.04
let index = 0
while index < trials
  if index = 0
    let probe = low
  else
    if index = 1
      let probe = high
    else
      let probe = (low + high) / 2
    end
  end
  alterparam vdiff = $&probe
  reset
  tran 20p 39n 0 100p
  let split = v(q) - v(qb)
  meas tran level find split at=39n
  echo "offset trial $&probe $&level"
  if index > 1
    if level > 0
      let high = probe
    else
      let low = probe
    end
  end
  destroy tran1
  let index = index + 1
end
.endc
.end
