* biasloop.sp: loop gains of the reference and follower loops in the bias block
* The blocks are joined as in the top, with a zero-valued probe in each place
* where the top ties two bias pins: each line and its reference's sense pin
* (vbts, vbps, vbns), and each follower's shunt drain (vbtf, vbpf, vbnf) and
* its line.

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

xbias vdd 0 iref vcm vbp vbpc vbnc vbn vbt vbi vbts vbps vbns vbtf vbpf vbnf bias
xota  vdd 0 sump sumn outp outn outp outn vcm vbi vbp vbpc vbnc vbn vbt ota
xnet  inp inn sump sumn outp outn 0 fbnet
xcw1  sump  0     cparasitic  c=20f
xcw2  sumn  0     cparasitic  c=20f

* probes, driving side first
vpvbt   vbt   vbts  dc 0 ac 0
ipvbt   0     vbt   dc 0 ac 0
vpvbp   vbp   vbps  dc 0 ac 0
ipvbp   0     vbp   dc 0 ac 0
vpvbn   vbn   vbns  dc 0 ac 0
ipvbn   0     vbn   dc 0 ac 0
vpvbtf  vbtf  vbt   dc 0 ac 0
ipvbtf  0     vbtf  dc 0 ac 0
vpvbpf  vbpf  vbp   dc 0 ac 0
ipvbpf  0     vbpf  dc 0 ac 0
vpvbnf  vbnf  vbn   dc 0 ac 0
ipvbnf  0     vbnf  dc 0 ac 0

.option method=gear reltol=1e-4

.control
set num_threads=1

* the vbt replica loop, voltage injection then current injection
alter vpvbt acmag=1
ac dec 20 1k 10g
alter vpvbt acmag=0
alter ipvbt acmag=1
ac dec 20 1k 10g
alter ipvbt acmag=0
let v1 = ac1.v(vbt)
let i1 = ac1.vpvbt#branch
let v2 = v(vbt)
let i2 = vpvbt#branch
let t_vbt = -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))
let t_vbt_db = db(t_vbt)
let t_vbt_ph = 180 / pi * cph(t_vbt)
meas ac t0_vbt find t_vbt_db at=1k
meas ac fc_vbt when t_vbt_db=0 fall=1
meas ac ph_vbt find t_vbt_ph at=fc_vbt
let pm_vbt_deg = 180 + ph_vbt
let fc_vbt_mhz = fc_vbt / 1e6
print pm_vbt_deg
print fc_vbt_mhz

* the vbp reference loop, voltage injection then current injection
alter vpvbp acmag=1
ac dec 20 1k 10g
alter vpvbp acmag=0
alter ipvbp acmag=1
ac dec 20 1k 10g
alter ipvbp acmag=0
let v1 = ac3.v(vbp)
let i1 = ac3.vpvbp#branch
let v2 = v(vbp)
let i2 = vpvbp#branch
let t_vbp = -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))
let t_vbp_db = db(t_vbp)
let t_vbp_ph = 180 / pi * cph(t_vbp)
meas ac t0_vbp find t_vbp_db at=1k
meas ac fc_vbp when t_vbp_db=0 fall=1
meas ac ph_vbp find t_vbp_ph at=fc_vbp
let pm_vbp_deg = 180 + ph_vbp
let fc_vbp_mhz = fc_vbp / 1e6
print pm_vbp_deg
print fc_vbp_mhz

* the vbn reference loop, voltage injection then current injection
alter vpvbn acmag=1
ac dec 20 1k 10g
alter vpvbn acmag=0
alter ipvbn acmag=1
ac dec 20 1k 10g
alter ipvbn acmag=0
let v1 = ac5.v(vbn)
let i1 = ac5.vpvbn#branch
let v2 = v(vbn)
let i2 = vpvbn#branch
let t_vbn = -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))
let t_vbn_db = db(t_vbn)
let t_vbn_ph = 180 / pi * cph(t_vbn)
meas ac t0_vbn find t_vbn_db at=1k
meas ac fc_vbn when t_vbn_db=0 fall=1
meas ac ph_vbn find t_vbn_ph at=fc_vbn
let pm_vbn_deg = 180 + ph_vbn
let fc_vbn_mhz = fc_vbn / 1e6
print pm_vbn_deg
print fc_vbn_mhz

* the vbt follower loop, voltage injection then current injection
alter vpvbtf acmag=1
ac dec 20 1k 10g
alter vpvbtf acmag=0
alter ipvbtf acmag=1
ac dec 20 1k 10g
alter ipvbtf acmag=0
let v1 = ac7.v(vbtf)
let i1 = ac7.vpvbtf#branch
let v2 = v(vbtf)
let i2 = vpvbtf#branch
let t_vbtf = -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))
let t_vbtf_db = db(t_vbtf)
let t_vbtf_ph = 180 / pi * cph(t_vbtf)
meas ac t0_vbtf find t_vbtf_db at=1k
meas ac fc_vbtf when t_vbtf_db=0 fall=1
meas ac ph_vbtf find t_vbtf_ph at=fc_vbtf
let pm_vbtf_deg = 180 + ph_vbtf
let fc_vbtf_mhz = fc_vbtf / 1e6
print pm_vbtf_deg
print fc_vbtf_mhz

* the vbp follower loop, voltage injection then current injection
alter vpvbpf acmag=1
ac dec 20 1k 10g
alter vpvbpf acmag=0
alter ipvbpf acmag=1
ac dec 20 1k 10g
alter ipvbpf acmag=0
let v1 = ac9.v(vbpf)
let i1 = ac9.vpvbpf#branch
let v2 = v(vbpf)
let i2 = vpvbpf#branch
let t_vbpf = -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))
let t_vbpf_db = db(t_vbpf)
let t_vbpf_ph = 180 / pi * cph(t_vbpf)
meas ac t0_vbpf find t_vbpf_db at=1k
meas ac fc_vbpf when t_vbpf_db=0 fall=1
meas ac ph_vbpf find t_vbpf_ph at=fc_vbpf
let pm_vbpf_deg = 180 + ph_vbpf
let fc_vbpf_mhz = fc_vbpf / 1e6
print pm_vbpf_deg
print fc_vbpf_mhz

* the vbn follower loop, voltage injection then current injection
alter vpvbnf acmag=1
ac dec 20 1k 10g
alter vpvbnf acmag=0
alter ipvbnf acmag=1
ac dec 20 1k 10g
alter ipvbnf acmag=0
let v1 = ac11.v(vbnf)
let i1 = ac11.vpvbnf#branch
let v2 = v(vbnf)
let i2 = vpvbnf#branch
let t_vbnf = -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))
let t_vbnf_db = db(t_vbnf)
let t_vbnf_ph = 180 / pi * cph(t_vbnf)
meas ac t0_vbnf find t_vbnf_db at=1k
meas ac fc_vbnf when t_vbnf_db=0 fall=1
meas ac ph_vbnf find t_vbnf_ph at=fc_vbnf
let pm_vbnf_deg = 180 + ph_vbnf
let fc_vbnf_mhz = fc_vbnf / 1e6
print pm_vbnf_deg
print fc_vbnf_mhz
.endc
.end
