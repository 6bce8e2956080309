* slew.sp: large differential steps and common-mode kicks
.include ../cells/wakefd.sp

* supply, reference and common-mode pin
vsup  vdd   0     {vdd}
iref  vdd   iref  20u
rref  vdd   iref  10meg
vcms  vcms  0     1.65
rcm   vcms  vcm   1k

* differential input at 1.2 V, 100 ohm per side: -0.4 V, a 0.8 V step up
* at 20 ns and down at 220 ns, then zero from 420 ns
vsp   sp    0     pwl(0 1.0 20n 1.0 20.1n 1.4 220n 1.4 220.1n 1.0 420n 1.0 420.1n 1.2)
vsn   sn    0     pwl(0 1.4 20n 1.4 20.1n 1.0 220n 1.0 220.1n 1.4 420n 1.4 420.1n 1.2)
rsp   sp    inp   100
rsn   sn    inn   100

xdut  vdd 0 iref vcm inp inn outp outn wakefd

* common-mode kicks of 1.5 mA a side for 3 ns, which drive the loop to its
* current limit without holding an output at a rail: both outputs pulled
* down at 520 ns and pushed up at 720 ns
ikp   outp  0     pwl(0 0 520n 0 520.1n 1.5m 523n 1.5m 523.1n 0 720n 0 720.1n -1.5m 723n -1.5m 723.1n 0)
ikn   outn  0     pwl(0 0 520n 0 520.1n 1.5m 523n 1.5m 523.1n 0 720n 0 720.1n -1.5m 723n -1.5m 723.1n 0)

.option method=gear reltol=1e-4
.save v(outp) v(outn) v(vcm)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.1n 920n 0 0.1n
wrdata slew.txt v(outp) v(outn) v(vcm)
.endc
.end
