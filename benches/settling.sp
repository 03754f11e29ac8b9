cdac settling of every bit transition
.include ../circuits/sample_switch.sp
.include ../circuits/sample_switch_range.sp
.include ../circuits/cdac.sp
.include ../circuits/preamp.sp
.include ../circuits/latch.sp
.include ../circuits/sr_latch.sp
.include ../circuits/comparator.sp

* typed out by benches/gen_settling.py

* After one sampling phase at vcm, each step of bit k against bit k+1 starts from the state
* one cycle earlier, as in a conversion, and is held four cycles. The P array steps (bit k
* rising) come first, then the N array steps. For the power, each array then converts one
* code 3 times at 1 MS/s.

* supplies, with the array on its own vdda source for its power
vdda vdda 0 {vdd}
varray vdda_array 0 {vdd}
vddd vddd 0 {vdd}
vref vref 0 {vref}
vss vss 0 0

* common mode through 1 kOhm to the main and range switches
vcm cm_source 0 {vcm}
rcm cm_source cm 1k

* sample and code from kit buffers, 100 ps source edges
vsample sample_source 0 pwl(0.0000n 0 10.0000n 0 10.1000n {vdd} 385.0000n {vdd} 385.1000n 0 8322.5000n 0
+ 8322.6000n {vdd} 8697.5000n {vdd} 8697.6000n 0 9322.5000n 0 9322.6000n {vdd} 9697.5000n {vdd}
+ 9697.6000n 0 10322.5000n 0 10322.6000n {vdd} 10697.5000n {vdd} 10697.6000n 0 11322.5000n 0
+ 11322.6000n {vdd} 11697.5000n {vdd} 11697.6000n 0 12322.5000n 0 12322.6000n {vdd} 12697.5000n {vdd}
+ 12697.6000n 0 13322.5000n 0 13322.6000n {vdd} 13697.5000n {vdd} 13697.6000n 0 14322.5000n 0
+ 14322.6000n {vdd})
xbs sample_source vss vss vddd vddd sample sky130_fd_sc_hd__buf_2
vd9 d9_source 0 pwl(0.0000n {vdd} 447.5000n {vdd} 447.6000n 0 3510.0000n 0 3510.1000n {vdd} 3635.0000n {vdd}
+ 3635.1000n 0 3947.5000n 0 3947.6000n {vdd} 4135.0000n {vdd} 4135.1000n 0 4385.0000n 0
+ 4385.1000n {vdd} 7447.5000n {vdd} 7447.6000n 0 7572.5000n 0 7572.6000n {vdd} 7885.0000n {vdd}
+ 7885.1000n 0 8072.5000n 0 8072.6000n {vdd} 8760.0000n {vdd} 8760.1000n 0 9322.5000n 0
+ 9322.6000n {vdd} 9760.0000n {vdd} 9760.1000n 0 10322.5000n 0 10322.6000n {vdd} 10760.0000n {vdd}
+ 10760.1000n 0 11760.0000n 0 11760.1000n {vdd} 12322.5000n {vdd} 12322.6000n 0 12760.0000n 0
+ 12760.1000n {vdd} 13322.5000n {vdd} 13322.6000n 0 13760.0000n 0 13760.1000n {vdd})
xb9 d9_source vss vss vddd vddd d9 sky130_fd_sc_hd__buf_2
vd8 d8_source 0 pwl(0.0000n 0 447.5000n 0 447.6000n {vdd} 3510.0000n {vdd} 3510.1000n 0 3635.0000n 0
+ 3635.1000n {vdd} 3697.5000n {vdd} 3697.6000n 0 4135.0000n 0 4135.1000n {vdd} 4385.0000n {vdd}
+ 4385.1000n 0 7447.5000n 0 7447.6000n {vdd} 7572.5000n {vdd} 7572.6000n 0 7635.0000n 0
+ 7635.1000n {vdd} 8072.5000n {vdd} 8072.6000n 0 8760.0000n 0 8760.1000n {vdd} 9322.5000n {vdd}
+ 9322.6000n 0 9760.0000n 0 9760.1000n {vdd} 10322.5000n {vdd} 10322.6000n 0 10760.0000n 0
+ 10760.1000n {vdd} 11760.0000n {vdd} 11760.1000n 0 12322.5000n 0 12322.6000n {vdd} 12760.0000n {vdd}
+ 12760.1000n 0 13322.5000n 0 13322.6000n {vdd} 13760.0000n {vdd} 13760.1000n 0)
xb8 d8_source vss vss vddd vddd d8 sky130_fd_sc_hd__buf_2
vd7 d7_source 0 pwl(0.0000n 0 2635.0000n 0 2635.1000n {vdd} 2760.0000n {vdd} 2760.1000n 0 3197.5000n 0
+ 3197.6000n {vdd} 3260.0000n {vdd} 3260.1000n 0 3697.5000n 0 3697.6000n {vdd} 3947.5000n {vdd}
+ 3947.6000n 0 4385.0000n 0 4385.1000n {vdd} 6572.5000n {vdd} 6572.6000n 0 6697.5000n 0
+ 6697.6000n {vdd} 7135.0000n {vdd} 7135.1000n 0 7197.5000n 0 7197.6000n {vdd} 7635.0000n {vdd}
+ 7635.1000n 0 7885.0000n 0 7885.1000n {vdd} 8322.5000n {vdd} 8322.6000n 0 8822.5000n 0
+ 8822.6000n {vdd} 9322.5000n {vdd} 9322.6000n 0 9822.5000n 0 9822.6000n {vdd} 10322.5000n {vdd}
+ 10322.6000n 0 10822.5000n 0 10822.6000n {vdd} 11822.5000n {vdd} 11822.6000n 0 12322.5000n 0
+ 12322.6000n {vdd} 12822.5000n {vdd} 12822.6000n 0 13322.5000n 0 13322.6000n {vdd} 13822.5000n {vdd}
+ 13822.6000n 0)
xb7 d7_source vss vss vddd vddd d7 sky130_fd_sc_hd__buf_2
vd6 d6_source 0 pwl(0.0000n 0 447.5000n 0 447.6000n {vdd} 2635.0000n {vdd} 2635.1000n 0 2760.0000n 0
+ 2760.1000n {vdd} 2822.5000n {vdd} 2822.6000n 0 3260.0000n 0 3260.1000n {vdd} 3510.0000n {vdd}
+ 3510.1000n 0 6572.5000n 0 6572.6000n {vdd} 6697.5000n {vdd} 6697.6000n 0 6760.0000n 0
+ 6760.1000n {vdd} 7197.5000n {vdd} 7197.6000n 0 7447.5000n 0 7447.6000n {vdd} 8322.5000n {vdd}
+ 8322.6000n 0 8885.0000n 0 8885.1000n {vdd} 8947.5000n {vdd} 8947.6000n 0 9885.0000n 0
+ 9885.1000n {vdd} 9947.5000n {vdd} 9947.6000n 0 10885.0000n 0 10885.1000n {vdd} 10947.5000n {vdd}
+ 10947.6000n 0 11322.5000n 0 11322.6000n {vdd} 11885.0000n {vdd} 11885.1000n 0 11947.5000n 0
+ 11947.6000n {vdd} 12885.0000n {vdd} 12885.1000n 0 12947.5000n 0 12947.6000n {vdd} 13885.0000n {vdd}
+ 13885.1000n 0 13947.5000n 0 13947.6000n {vdd} 14322.5000n {vdd} 14322.6000n 0)
xb6 d6_source vss vss vddd vddd d6 sky130_fd_sc_hd__buf_2
vd5 d5_source 0 pwl(0.0000n 0 1760.0000n 0 1760.1000n {vdd} 1885.0000n {vdd} 1885.1000n 0 2322.5000n 0
+ 2322.6000n {vdd} 2385.0000n {vdd} 2385.1000n 0 2822.5000n 0 2822.6000n {vdd} 3072.5000n {vdd}
+ 3072.6000n 0 4385.0000n 0 4385.1000n {vdd} 5697.5000n {vdd} 5697.6000n 0 5822.5000n 0
+ 5822.6000n {vdd} 6260.0000n {vdd} 6260.1000n 0 6322.5000n 0 6322.6000n {vdd} 6760.0000n {vdd}
+ 6760.1000n 0 7010.0000n 0 7010.1000n {vdd} 8322.5000n {vdd} 8322.6000n 0 8947.5000n 0
+ 8947.6000n {vdd} 9010.0000n {vdd} 9010.1000n 0 9947.5000n 0 9947.6000n {vdd} 10010.0000n {vdd}
+ 10010.1000n 0 10947.5000n 0 10947.6000n {vdd} 11010.0000n {vdd} 11010.1000n 0 11322.5000n 0
+ 11322.6000n {vdd} 11947.5000n {vdd} 11947.6000n 0 12010.0000n 0 12010.1000n {vdd} 12947.5000n {vdd}
+ 12947.6000n 0 13010.0000n 0 13010.1000n {vdd} 13947.5000n {vdd} 13947.6000n 0 14010.0000n 0
+ 14010.1000n {vdd} 14322.5000n {vdd} 14322.6000n 0)
xb5 d5_source vss vss vddd vddd d5 sky130_fd_sc_hd__buf_2
vd4 d4_source 0 pwl(0.0000n 0 447.5000n 0 447.6000n {vdd} 1760.0000n {vdd} 1760.1000n 0 1885.0000n 0
+ 1885.1000n {vdd} 1947.5000n {vdd} 1947.6000n 0 2385.0000n 0 2385.1000n {vdd} 2635.0000n {vdd}
+ 2635.1000n 0 5697.5000n 0 5697.6000n {vdd} 5822.5000n {vdd} 5822.6000n 0 5885.0000n 0
+ 5885.1000n {vdd} 6322.5000n {vdd} 6322.6000n 0 6572.5000n 0 6572.6000n {vdd} 8322.5000n {vdd}
+ 8322.6000n 0 9010.0000n 0 9010.1000n {vdd} 9322.5000n {vdd} 9322.6000n 0 10010.0000n 0
+ 10010.1000n {vdd} 10322.5000n {vdd} 10322.6000n 0 11010.0000n 0 11010.1000n {vdd} 12010.0000n {vdd}
+ 12010.1000n 0 12322.5000n 0 12322.6000n {vdd} 13010.0000n {vdd} 13010.1000n 0 13322.5000n 0
+ 13322.6000n {vdd} 14010.0000n {vdd} 14010.1000n 0)
xb4 d4_source vss vss vddd vddd d4 sky130_fd_sc_hd__buf_2
vd3 d3_source 0 pwl(0.0000n 0 885.0000n 0 885.1000n {vdd} 1010.0000n {vdd} 1010.1000n 0 1447.5000n 0
+ 1447.6000n {vdd} 1510.0000n {vdd} 1510.1000n 0 1947.5000n 0 1947.6000n {vdd} 2197.5000n {vdd}
+ 2197.6000n 0 4385.0000n 0 4385.1000n {vdd} 4822.5000n {vdd} 4822.6000n 0 4947.5000n 0
+ 4947.6000n {vdd} 5385.0000n {vdd} 5385.1000n 0 5447.5000n 0 5447.6000n {vdd} 5885.0000n {vdd}
+ 5885.1000n 0 6135.0000n 0 6135.1000n {vdd} 8322.5000n {vdd} 8322.6000n 0 9072.5000n 0
+ 9072.6000n {vdd} 9135.0000n {vdd} 9135.1000n 0 10072.5000n 0 10072.6000n {vdd} 10135.0000n {vdd}
+ 10135.1000n 0 11072.5000n 0 11072.6000n {vdd} 11135.0000n {vdd} 11135.1000n 0 11322.5000n 0
+ 11322.6000n {vdd} 12072.5000n {vdd} 12072.6000n 0 12135.0000n 0 12135.1000n {vdd} 13072.5000n {vdd}
+ 13072.6000n 0 13135.0000n 0 13135.1000n {vdd} 14072.5000n {vdd} 14072.6000n 0 14135.0000n 0
+ 14135.1000n {vdd} 14322.5000n {vdd} 14322.6000n 0)
xb3 d3_source vss vss vddd vddd d3 sky130_fd_sc_hd__buf_2
vd2 d2_source 0 pwl(0.0000n 0 447.5000n 0 447.6000n {vdd} 885.0000n {vdd} 885.1000n 0 1010.0000n 0
+ 1010.1000n {vdd} 1072.5000n {vdd} 1072.6000n 0 1510.0000n 0 1510.1000n {vdd} 1760.0000n {vdd}
+ 1760.1000n 0 4822.5000n 0 4822.6000n {vdd} 4947.5000n {vdd} 4947.6000n 0 5010.0000n 0
+ 5010.1000n {vdd} 5447.5000n {vdd} 5447.6000n 0 5697.5000n 0 5697.6000n {vdd} 8322.5000n {vdd}
+ 8322.6000n 0 9135.0000n 0 9135.1000n {vdd} 9322.5000n {vdd} 9322.6000n 0 10135.0000n 0
+ 10135.1000n {vdd} 10322.5000n {vdd} 10322.6000n 0 11135.0000n 0 11135.1000n {vdd} 12135.0000n {vdd}
+ 12135.1000n 0 12322.5000n 0 12322.6000n {vdd} 13135.0000n {vdd} 13135.1000n 0 13322.5000n 0
+ 13322.6000n {vdd} 14135.0000n {vdd} 14135.1000n 0)
xb2 d2_source vss vss vddd vddd d2 sky130_fd_sc_hd__buf_2
vd1 d1_source 0 pwl(0.0000n 0 572.5000n 0 572.6000n {vdd} 635.0000n {vdd} 635.1000n 0 1072.5000n 0
+ 1072.6000n {vdd} 1322.5000n {vdd} 1322.6000n 0 4385.0000n 0 4385.1000n {vdd} 4510.0000n {vdd}
+ 4510.1000n 0 4572.5000n 0 4572.6000n {vdd} 5010.0000n {vdd} 5010.1000n 0 5260.0000n 0
+ 5260.1000n {vdd} 8322.5000n {vdd} 8322.6000n 0 9197.5000n 0 9197.6000n {vdd} 9260.0000n {vdd}
+ 9260.1000n 0 10197.5000n 0 10197.6000n {vdd} 10260.0000n {vdd} 10260.1000n 0 11197.5000n 0
+ 11197.6000n {vdd} 11260.0000n {vdd} 11260.1000n 0 11322.5000n 0 11322.6000n {vdd} 12197.5000n {vdd}
+ 12197.6000n 0 12260.0000n 0 12260.1000n {vdd} 13197.5000n {vdd} 13197.6000n 0 13260.0000n 0
+ 13260.1000n {vdd} 14197.5000n {vdd} 14197.6000n 0 14260.0000n 0 14260.1000n {vdd} 14322.5000n {vdd}
+ 14322.6000n 0)
xb1 d1_source vss vss vddd vddd d1 sky130_fd_sc_hd__buf_2
vd0 d0_source 0 pwl(0.0000n 0 635.0000n 0 635.1000n {vdd} 885.0000n {vdd} 885.1000n 0 4385.0000n 0
+ 4385.1000n {vdd} 4572.5000n {vdd} 4572.6000n 0 4822.5000n 0 4822.6000n {vdd} 8322.5000n {vdd}
+ 8322.6000n 0 9260.0000n 0 9260.1000n {vdd} 9322.5000n {vdd} 9322.6000n 0 10260.0000n 0
+ 10260.1000n {vdd} 10322.5000n {vdd} 10322.6000n 0 11260.0000n 0 11260.1000n {vdd} 12260.0000n {vdd}
+ 12260.1000n 0 12322.5000n 0 12322.6000n {vdd} 13260.0000n {vdd} 13260.1000n 0 13322.5000n 0
+ 13322.6000n {vdd} 14260.0000n {vdd} 14260.1000n 0)
xb0 d0_source vss vss vddd vddd d0 sky130_fd_sc_hd__buf_2

* front end as at the top level
xmain cm top sample vdda vss sample_switch
xrange_high cm rngh sample vdda vss sample_switch_range
xrange_low cm rngl sample vdda vss sample_switch_range
xarray top rngh rngl d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 sample vref vdda_array vss cdac

* comparator held in reset, the other input at vcm
xcomparator top vcm_other vss q qb vdda vss comparator
vother vcm_other 0 {vcm}

.control
set wr_singlescale
set wr_vecnames
save top sample_source d9_source d8_source d7_source d6_source d5_source d4_source d3_source
+ d2_source d1_source d0_source vref#branch varray#branch xarray.isolate xrange_high.gate
+ xrange_high.sample_b
tran 0.2n 14385.0000n
let vref_charge = integ(-i(vref))
let array_charge = integ(-i(varray))
linearize top sample_source d9_source d8_source d7_source d6_source d5_source d4_source
+ d3_source d2_source d1_source d0_source vref_charge array_charge xarray.isolate
+ xrange_high.gate xrange_high.sample_b
let threshold = 0.5 * vecmax(v(sample_source))
let code = 512 * (v(d9_source) gt threshold) + 256 * (v(d8_source) gt threshold) + 128 *
+ (v(d7_source) gt threshold) + 64 * (v(d6_source) gt threshold) + 32 * (v(d5_source) gt
+ threshold) + 16 * (v(d4_source) gt threshold) + 8 * (v(d3_source) gt threshold) + 4 *
+ (v(d2_source) gt threshold) + 2 * (v(d1_source) gt threshold) + 1 * (v(d0_source) gt
+ threshold)
let sampling = v(sample_source) gt threshold
let isolate = v(xarray.isolate)
let range_gate = v(xrange_high.gate)
let range_sample_b = v(xrange_high.sample_b)
wrdata settling.txt top code sampling vref_charge array_charge isolate range_gate range_sample_b
.endc
.end
