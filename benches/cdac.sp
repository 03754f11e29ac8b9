array alone: every bit of two extracted arrays stepped alone for one mismatch draw
.include ../circuits/cdac.sp

* A weight must come out to well under 0.01 LSB, a few uV on a top plate that moves by up to
* 0.5 V, hence the tight tolerances.
.options reltol=1e-5 vntol=1e-8 abstol=1e-13

* supplies
vdda vdda 0 {vdd}
vref vref 0 {vref}
vcm cm 0 {vcm}
vss vss 0 0

* The sampling switches are not drawn yet. The top plates and the range nodes start at vcm
* through 1 POhm, which leaks under 0.1 uV in the 3 us of the bench.
rtopp topp cm 1e15
rtopn topn cm 1e15
rrnghp rnghp cm 1e15
rrnglp rnglp cm 1e15
rrnghn rnghn cm 1e15
rrngln rngln cm 1e15

* comparator input and switch junctions on each top plate: the model bench measures 119 fF of
* top-plate parasitic in the converter at tt, of which the array's own wiring is 77 fF
cloadp topp vss 40f
cloadn topn vss 40f

* one sampling phase, 100 ps edges
vsample sample 0 pwl(0 0 10n 0 10.1n {vdd} 385n {vdd} 385.1n 0)

* Each bit leaves the sampling state alone for one hold and returns for the next: the N MSB, the
* P MSB, P bits 8 to 0, then N bits 8 to 0. Every level is read at the end of its hold.
.param t0=500n hold=60n period={2*hold} edge=100p

* N array MSB, rising from its sampling state
vdacn9 dacn9 0 pwl(0 0 {t0+0*period} 0 {t0+0*period+edge} {vdd} {t0+0*period+hold} {vdd} {t0+0*period+hold+edge} 0)

* P array: the MSB falls, bits 8 to 0 rise
vdacp9 dacp9 0 pwl(0 {vdd} {t0+1*period} {vdd} {t0+1*period+edge} 0 {t0+1*period+hold} 0 {t0+1*period+hold+edge} {vdd})
vdacp8 dacp8 0 pwl(0 0 {t0+2*period} 0 {t0+2*period+edge} {vdd} {t0+2*period+hold} {vdd} {t0+2*period+hold+edge} 0)
vdacp7 dacp7 0 pwl(0 0 {t0+3*period} 0 {t0+3*period+edge} {vdd} {t0+3*period+hold} {vdd} {t0+3*period+hold+edge} 0)
vdacp6 dacp6 0 pwl(0 0 {t0+4*period} 0 {t0+4*period+edge} {vdd} {t0+4*period+hold} {vdd} {t0+4*period+hold+edge} 0)
vdacp5 dacp5 0 pwl(0 0 {t0+5*period} 0 {t0+5*period+edge} {vdd} {t0+5*period+hold} {vdd} {t0+5*period+hold+edge} 0)
vdacp4 dacp4 0 pwl(0 0 {t0+6*period} 0 {t0+6*period+edge} {vdd} {t0+6*period+hold} {vdd} {t0+6*period+hold+edge} 0)
vdacp3 dacp3 0 pwl(0 0 {t0+7*period} 0 {t0+7*period+edge} {vdd} {t0+7*period+hold} {vdd} {t0+7*period+hold+edge} 0)
vdacp2 dacp2 0 pwl(0 0 {t0+8*period} 0 {t0+8*period+edge} {vdd} {t0+8*period+hold} {vdd} {t0+8*period+hold+edge} 0)
vdacp1 dacp1 0 pwl(0 0 {t0+9*period} 0 {t0+9*period+edge} {vdd} {t0+9*period+hold} {vdd} {t0+9*period+hold+edge} 0)
vdacp0 dacp0 0 pwl(0 0 {t0+10*period} 0 {t0+10*period+edge} {vdd} {t0+10*period+hold} {vdd} {t0+10*period+hold+edge} 0)

* N array bits 8 to 0 fall
vdacn8 dacn8 0 pwl(0 {vdd} {t0+11*period} {vdd} {t0+11*period+edge} 0 {t0+11*period+hold} 0 {t0+11*period+hold+edge} {vdd})
vdacn7 dacn7 0 pwl(0 {vdd} {t0+12*period} {vdd} {t0+12*period+edge} 0 {t0+12*period+hold} 0 {t0+12*period+hold+edge} {vdd})
vdacn6 dacn6 0 pwl(0 {vdd} {t0+13*period} {vdd} {t0+13*period+edge} 0 {t0+13*period+hold} 0 {t0+13*period+hold+edge} {vdd})
vdacn5 dacn5 0 pwl(0 {vdd} {t0+14*period} {vdd} {t0+14*period+edge} 0 {t0+14*period+hold} 0 {t0+14*period+hold+edge} {vdd})
vdacn4 dacn4 0 pwl(0 {vdd} {t0+15*period} {vdd} {t0+15*period+edge} 0 {t0+15*period+hold} 0 {t0+15*period+hold+edge} {vdd})
vdacn3 dacn3 0 pwl(0 {vdd} {t0+16*period} {vdd} {t0+16*period+edge} 0 {t0+16*period+hold} 0 {t0+16*period+hold+edge} {vdd})
vdacn2 dacn2 0 pwl(0 {vdd} {t0+17*period} {vdd} {t0+17*period+edge} 0 {t0+17*period+hold} 0 {t0+17*period+hold+edge} {vdd})
vdacn1 dacn1 0 pwl(0 {vdd} {t0+18*period} {vdd} {t0+18*period+edge} 0 {t0+18*period+hold} 0 {t0+18*period+hold+edge} {vdd})
vdacn0 dacn0 0 pwl(0 {vdd} {t0+19*period} {vdd} {t0+19*period+edge} 0 {t0+19*period+hold} 0 {t0+19*period+hold+edge} {vdd})

xdacp topp rnghp rnglp dacp9 dacp8 dacp7 dacp6 dacp5 dacp4 dacp3 dacp2 dacp1 dacp0 sample vref vdda vss cdac
xdacn topn rnghn rngln dacn9 dacn8 dacn7 dacn6 dacn5 dacn4 dacn3 dacn2 dacn1 dacn0 sample vref vdda vss cdac

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save topp topn sample dacp9 dacp8 dacp7 dacp6 dacp5 dacp4 dacp3 dacp2 dacp1 dacp0 dacn9 dacn8 dacn7 dacn6 dacn5 dacn4 dacn3 dacn2 dacn1 dacn0
tran 1n 2950n
let threshold = 0.5 * vecmax(v(sample))
let sampling = v(sample) gt threshold
let code_p = 512*(v(dacp9) gt threshold) + 256*(v(dacp8) gt threshold) + 128*(v(dacp7) gt
+ threshold) + 64*(v(dacp6) gt threshold) + 32*(v(dacp5) gt threshold) + 16*(v(dacp4) gt
+ threshold) + 8*(v(dacp3) gt threshold) + 4*(v(dacp2) gt threshold) + 2*(v(dacp1) gt threshold) +
+ 1*(v(dacp0) gt threshold)
let code_n = 512*(v(dacn9) gt threshold) + 256*(v(dacn8) gt threshold) + 128*(v(dacn7) gt
+ threshold) + 64*(v(dacn6) gt threshold) + 32*(v(dacn5) gt threshold) + 16*(v(dacn4) gt
+ threshold) + 8*(v(dacn3) gt threshold) + 4*(v(dacn2) gt threshold) + 2*(v(dacn1) gt threshold) +
+ 1*(v(dacn0) gt threshold)
let topp = v(topp)
let topn = v(topn)
wrdata array.txt topp topn code_p code_n sampling
.endc
.end
