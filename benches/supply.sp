* supply.sp: settled supply current with no signal
.include ../cells/wakefd.sp

* supply, reference and common-mode pin
vsup  vdd   0     {vdd}
iref  vdd   iref  20u
rref  vdd   iref  10meg
vcms  vcms  0     1.65
rcm   vcms  vcm   1k

* quiet inputs at 1.2 V through 100 ohm
vsp   sp    0     1.2
vsn   sn    0     1.2
rsp   sp    inp   100
rsn   sn    inn   100

xdut  vdd 0 iref vcm inp inn outp outn wakefd

.option method=gear reltol=1e-4

.control
set num_threads=1
tran 1n 2u
meas tran iavg avg i(vsup) from=1.5u to=2u
let idd_ma = -iavg * 1000
print idd_ma
.endc
.end
