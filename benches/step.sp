* step.sp: differential step response, 0.4 V in unless swing is set
.include ../cells/wakefd.sp

* supply, reference and common-mode pin
vsup  vdd   0     {vdd}
iref  vdd   iref  20u
rref  vdd   iref  10meg
vcms  vcms  0     1.65
rcm   vcms  vcm   1k

* differential step of swing up to +0.4 V at 1.2 V, 100 ps edges, 100 ohm per side
* The input difference starts at 0.4 V - swing, so that a swing of 0.8 V
* spans the full 1.6 Vpp at the output. Up at 100 ns and down at 2100 ns.
* Each edge is followed by 2 us, 34 time constants of the slow tail (near
* 58 ns at ss_hot), so the last 10% is settled to 0.1%. An edge is taken at
* its start.
.param swing=0.4
vsp   sp    0     pwl(0 {1.2+(0.4-swing)/2} 100n {1.2+(0.4-swing)/2} 100.1n 1.4 2100n 1.4 2100.1n {1.2+(0.4-swing)/2})
vsn   sn    0     pwl(0 {1.2-(0.4-swing)/2} 100n {1.2-(0.4-swing)/2} 100.1n 1.0 2100n 1.0 2100.1n {1.2-(0.4-swing)/2})
rsp   sp    inp   100
rsn   sn    inn   100

xdut  vdd 0 iref vcm inp inn outp outn wakefd

.option method=gear reltol=1e-4
.save v(inp) v(inn) v(outp) v(outn)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.1n 4100n 0 0.5n
wrdata step.txt v(inp) v(inn) v(outp) v(outn)
.endc
.end
