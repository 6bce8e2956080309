* powerup.sp: start-up from a supply ramp, 1 us unless ramp is set
.include ../cells/wakefd.sp

* supply, reference, common-mode pin and inputs ramp together
vsup  vdd   0     pwl(0 0 {ramp} {vdd})
iref  vdd   iref  pwl(0 0 {ramp} 20u)
rref  vdd   iref  10meg
vcms  vcms  0     pwl(0 0 {ramp} 1.65)
rcm   vcms  vcm   1k
vsp   sp    0     pwl(0 0 {ramp} 1.2)
vsn   sn    0     pwl(0 0 {ramp} 1.2)
rsp   sp    inp   100
rsn   sn    inn   100

xdut  vdd 0 iref vcm inp inn outp outn wakefd

.param ramp=1u
.option method=gear reltol=1e-4

* each run ends 4 us after its ramp
.tran 1n {ramp+4u} uic
.save v(outp) v(outn) v(vcm)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata powerup.txt v(outp) v(outn) v(vcm)
.endc
.end
