* settle.sp: output common-mode recovery from ground and from VDD
.include ../cells/wakefd.sp

* supply, reference and common-mode pin
vsup  vdd   0     {vdd}
iref  vdd   iref  20u
rref  vdd   iref  10meg
vcms  vcms  0     1.65
rcm   vcms  vcm   1k

* inputs at 1.2 V through 100 ohm, quiet unless vd sets a difference
.param vd=0
vsp   sp    0     {1.2+vd/2}
vsn   sn    0     {1.2-vd/2}
rsp   sp    inp   100
rsn   sn    inn   100

xdut  vdd 0 iref vcm inp inn outp outn wakefd

* clamp gates, 1 ns edges
* The run starts from the operating point with the ground clamps on. The
* ground release is at 100 ns, the VDD hold runs from 600 ns to 1700 ns, and
* each release is followed by 500 ns, so the last 10% of both windows is
* settled. A release is taken at the start of its gate edge.
vgn   gn    0     pwl(0 {vdd} 100n {vdd} 101n 0)
vgp   gp    0     pwl(0 {vdd} 600n {vdd} 601n 0 1700n 0 1701n {vdd})

* clamp switches at minimum length
* Each clamp carries 1.3 to 1.7 mA while it holds, and its capacitance stays on
* its output after release. These are the smallest widths that hold both
* outputs within 40 mV of the rail at ss_hot. One step narrower reads 42 mV
* (70 um) and 41 mV (280 um).
xsnp  outp  gn    0     0     sg13_hv_nmos  w=80u   l=0.45u  ng=16  ; 37 mV above ground at ss_hot
xsnn  outn  gn    0     0     sg13_hv_nmos  w=80u   l=0.45u  ng=16
xspp  outp  gp    vdd   vdd   sg13_hv_pmos  w=300u  l=0.4u   ng=60  ; 38.5 mV below VDD at ss_hot
xspn  outn  gp    vdd   vdd   sg13_hv_pmos  w=300u  l=0.4u   ng=60

.option method=gear reltol=1e-4
.save v(inp) v(inn) v(outp) v(outn) v(vcm) v(vdd) v(xdut.xota.cs)
.save v(xdut.vbn) v(xdut.vbp) v(xdut.vbt) v(xdut.vbi) v(xdut.vbpc) v(xdut.vbnc)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.1n 2200n 0 0.1n
wrdata settle.txt v(inp) v(inn) v(outp) v(outn) v(vcm) v(vdd) v(xdut.vbn) v(xdut.vbp) v(xdut.vbt) v(xdut.vbi) v(xdut.vbpc) v(xdut.vbnc)
meas tran tail_min_v min v(xdut.xota.cs) from=1700n to=2200n
.endc
.end
