* thd.sp: distortion of a 1 MHz tone at 1.6 Vpp differential out
.include ../cells/wakefd.sp

* supply, reference and common-mode pin
vsup  vdd   0     {vdd}
iref  vdd   iref  20u
rref  vdd   iref  10meg
vcms  vcms  0     1.65
rcm   vcms  vcm   1k

* 0.8 Vpp differential at 1.2 V, 100 ohm per side
vsp   sp    0     sin(1.2 0.2 1meg)
vsn   sn    0     sin(1.2 -0.2 1meg)
rsp   sp    inp   100
rsn   sn    inn   100

xdut  vdd 0 iref vcm inp inn outp outn wakefd

.option method=gear reltol=1e-5
.save v(outp) v(outn)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 7u 0 1n
linearize v(outp) v(outn)
wrdata thd.txt v(outp) v(outn)
.endc
.end
