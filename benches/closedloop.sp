* closedloop.sp: closed-loop differential bandwidth into the 2 pF loads
.include ../cells/wakefd.sp

* supply, reference and common-mode pin
vsup  vdd   0     {vdd}
iref  vdd   iref  20u
rref  vdd   iref  10meg
vcms  vcms  0     1.65
rcm   vcms  vcm   1k

* differential small signal at 1.2 V through 100 ohm
vic   ic    0     1.2
vid   id    0     dc 0 ac 1
evp   sp    ic    id    0     0.5
evn   sn    ic    id    0     -0.5
rsp   sp    inp   100
rsn   sn    inn   100

xdut  vdd 0 iref vcm inp inn outp outn wakefd

.option method=gear reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 40 1k 1g
let acl = (v(outp) - v(outn)) / (v(inp) - v(inn))
let acl_db = db(acl)
meas ac a0_db find acl_db at=10k
let a3 = a0_db - 3
meas ac f3 when acl_db=a3 fall=1
meas ac peak_db max acl_db
let bw_mhz = f3 / 1e6
let peaking_db = peak_db - a0_db
print bw_mhz
print peaking_db
wrdata closedloop.txt acl_db
.endc
.end
