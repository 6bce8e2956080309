* split.sp: differential recovery after release from opposite rails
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

* clamp gates, 1 ns edges
* The run starts from the operating point with outp held at VDD and outn at
* ground, released at 100 ns. From 1100 ns to 1600 ns outp is held at ground
* and outn at VDD, released at 1600 ns. Each release is followed by 1 us, 17
* time constants of the network's slow tail.
vgpp  gpp   0     pwl(0 0 100n 0 101n {vdd})
vgnn  gnn   0     pwl(0 {vdd} 100n {vdd} 101n 0)
vgnp  gnp   0     pwl(0 0 1100n 0 1101n {vdd} 1600n {vdd} 1601n 0)
vgpn  gpn   0     pwl(0 {vdd} 1100n {vdd} 1101n 0 1600n 0 1601n {vdd})

* clamp switches, the settle bench's sizes
xspp  outp  gpp   vdd   vdd   sg13_hv_pmos  w=300u  l=0.4u   ng=60
xsnn  outn  gnn   0     0     sg13_hv_nmos  w=80u   l=0.45u  ng=16
xsnp  outp  gnp   0     0     sg13_hv_nmos  w=80u   l=0.45u  ng=16
xspn  outn  gpn   vdd   vdd   sg13_hv_pmos  w=300u  l=0.4u   ng=60

.option method=gear reltol=1e-4
.save v(outp) v(outn) v(vcm)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.1n 2600n 0 0.2n
wrdata split.txt v(outp) v(outn) v(vcm)
let vd = v(outp) - v(outn)
let vdabs = abs(vd)
let cmerr = abs((v(outp) + v(outn)) / 2 - v(vcm))

* held difference, then the last entry into each band after each release
* The bands are 1% and 0.1% of the step bench's 0.8 V output step (8 mV and
* 0.8 mV), so the figures compare with its settling times.
meas tran held_pn_v find vd at=99n
meas tran held_np_v find vd at=1599n
meas tran end_pn_v find vdabs at=1099n
meas tran end_np_v find vdabs at=2599n
if held_pn_v < 2.5 or held_np_v > -2.5
  echo "the clamps hold outp - outn at only $&held_pn_v V and $&held_np_v V"
  quit 1
end
if end_pn_v > 0.4e-3 or end_np_v > 0.4e-3
  echo "outp - outn ends $&end_pn_v V and $&end_np_v V from zero, not settled"
  quit 1
end
let t_pn_1pct_ns = -1
let t_pn_01pct_ns = -1
let t_np_1pct_ns = -1
let t_np_01pct_ns = -1
meas tran entry_pn_1pct when vdabs=8m cross=last from=100n to=1099n
meas tran entry_pn_01pct when vdabs=0.8m cross=last from=100n to=1099n
meas tran entry_np_1pct when vdabs=8m cross=last from=1600n to=2599n
meas tran entry_np_01pct when vdabs=0.8m cross=last from=1600n to=2599n
let t_pn_1pct_ns = (entry_pn_1pct - 100n) * 1e9
let t_pn_01pct_ns = (entry_pn_01pct - 100n) * 1e9
let t_np_1pct_ns = (entry_np_1pct - 1600n) * 1e9
let t_np_01pct_ns = (entry_np_01pct - 1600n) * 1e9
if t_pn_01pct_ns < 0 or t_np_01pct_ns < 0 or t_pn_1pct_ns < 0 or t_np_1pct_ns < 0
  echo "a band crossing was not found after a release"
  quit 1
end
print held_pn_v
print held_np_v
print t_pn_1pct_ns
print t_pn_01pct_ns
print t_np_1pct_ns
print t_np_01pct_ns
.endc
.end
