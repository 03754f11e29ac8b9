model delay: comparator decision time against overdrive around this draw's trip point
.include ../circuits/preamp.sp
.include ../circuits/latch.sp
.include ../circuits/sr_latch.sp
.include ../circuits/comparator.sp

* the trip point found by the offset search
.include model_trip.spice
.param overdrive=1m
.csparam half={vdd/2}

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vss vss 0 0

* one evaluation: reset until 20 ns, evaluate until 40 ns
vclk clk_src 0 pwl(0 0 20n 0 20.25n {vdd} 40n {vdd} 40.25n 0)
rclk clk_src clk 100
xgate clk_n vddd vss vss vdda vdda clk_cmp sky130_fd_sc_hd__nor2b_1
xinv clk vss vss vdda vdda clk_n sky130_fd_sc_hd__inv_1

* inputs through 1 kOhm onto array-sized capacitors
vinp srcp 0 {vcm+(trip+overdrive)/2}
vinn srcn 0 {vcm-(trip+overdrive)/2}
rinp srcp inp 1k
rinn srcn inn 1k
xcp inp vss sky130_fd_pr__cap_mim_m3_1 W=69 L=69
xcn inn vss sky130_fd_pr__cap_mim_m3_1 W=69 L=69

xcmp inp inn clk_cmp q qb vdda vss comparator
xbq q vss vss vddd vddd q_buf sky130_fd_sc_hd__buf_1
xbqb qb vss vss vddd vddd qb_buf sky130_fd_sc_hd__buf_1

* Decision time is from the comparator clock's edge to the latch outputs parting by half the
* supply. If they never part, the measure fails and so does the model bench.
.control
set num_threads=1
save clk_cmp xcmp.outp xcmp.outn
foreach probe 20u -20u 100u -100u 1m -1m 10m -10m 40m -40m
  alterparam overdrive = $probe
  reset
  tran 20p 39n 0 20p
  let split = abs(v(xcmp.outp) - v(xcmp.outn))
  meas tran evaluate when v(clk_cmp)=half rise=1
  meas tran parted when split=half rise=1
  echo "delay overdrive $probe $&evaluate $&parted"
  destroy tran1
end

* more overdrives around 1 mV, where the switching deck's last two decisions fall, for the curve
* that places the comparator's switching point in the converter; the regeneration fit keeps to
* the ones above
foreach probe 300u -300u 600u -600u 1.5m -1.5m 2m -2m 3m -3m
  alterparam overdrive = $probe
  reset
  tran 20p 39n 0 20p
  let split = abs(v(xcmp.outp) - v(xcmp.outn))
  meas tran evaluate when v(clk_cmp)=half rise=1
  meas tran parted when split=half rise=1
  echo "curve overdrive $probe $&evaluate $&parted"
  destroy tran1
end
.endc
.end
