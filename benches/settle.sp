* settle.sp: output common-mode recovery from ground and from VDD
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

* clamps: NMOS to ground until 100 ns, PMOS to VDD from 300 ns to 400 ns
vgn   gn    0     pwl(0 {vdd} 100n {vdd} 100.1n 0)
vgp   gp    0     pwl(0 {vdd} 300n {vdd} 300.1n 0 400n 0 400.1n {vdd})
xsnp  outp  gn    0     0     sg13_hv_nmos  w=20u  l=0.5u ng=4
xsnn  outn  gn    0     0     sg13_hv_nmos  w=20u  l=0.5u ng=4
xspp  outp  gp    vdd   vdd   sg13_hv_pmos  w=40u  l=0.5u ng=8
xspn  outn  gp    vdd   vdd   sg13_hv_pmos  w=40u  l=0.5u ng=8

.option method=gear reltol=1e-4
.save v(outp) v(outn) v(xdut.vbn) v(xdut.vbp) v(xdut.vbt) v(xdut.xcore.cs)
.save @n.xdut.xcore.xmpc1.nsg13_hv_pmos[ids] @n.xdut.xcore.xmpc2.nsg13_hv_pmos[ids]

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.1n 600n
let icasc_p = @n.xdut.xcore.xmpc1.nsg13_hv_pmos[ids]
let icasc_n = @n.xdut.xcore.xmpc2.nsg13_hv_pmos[ids]
wrdata settle.txt v(outp) v(outn) v(xdut.vbn) v(xdut.vbp) v(xdut.vbt) icasc_p icasc_n
meas tran tail_min_v min v(xdut.xcore.cs) from=400n to=600n
.endc
.end
