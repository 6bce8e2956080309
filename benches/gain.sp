* gain.sp: closed-loop differential gain at 100 kHz, 1.6 Vpp out
.include ../cells/wakefd.sp

* supply, reference and common-mode pin
vsup  vdd   0     {vdd}
iref  vdd   iref  20u
rref  vdd   iref  10meg
vcms  vcms  0     1.65
rcm   vcms  vcm   1k

* 0.8 Vpp differential at 1.2 V, 100 ohm per side
vsp   sp    0     sin(1.2 0.2 100k)
vsn   sn    0     sin(1.2 -0.2 100k)
rsp   sp    inp   100
rsn   sn    inn   100

xdut  vdd 0 iref vcm inp inn outp outn wakefd

.option method=gear reltol=1e-4
.save v(inp) v(inn) v(outp) v(outn)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10n 30u
wrdata gain.txt v(inp) v(inn) v(outp) v(outn)
.endc
.end
