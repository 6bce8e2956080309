* startup.sp: start-up from a supply ramp of length ramp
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
.save v(outp) v(outn) v(vcm)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2n 25u uic
wrdata startup.txt v(outp) v(outn) v(vcm)
.endc
.end
