* loop.sp: differential and common-mode loop gain, Tian double injection
* The blocks are joined here as in the top, with a zero-valued probe in each
* output between the core and the node of fbnet, loads and sensor inputs.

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

xbias vdd 0 iref vcm vbp vbpc vbnc vbn vbt vbi vbt vbp vbn vbt vbp vbn bias
xota  vdd 0 sump sumn corep coren outp outn vcm vbi vbp vbpc vbnc vbn vbt ota
xnet  inp inn sump sumn outp outn 0 fbnet
xcw1  sump  0     cparasitic  c=20f
xcw2  sumn  0     cparasitic  c=20f

* probes
vpp   corep outp  dc 0 ac 0
vpn   coren outn  dc 0 ac 0
ipp   0     corep dc 0 ac 0
ipn   0     coren dc 0 ac 0

.option method=gear reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* differential: antiphase voltage, then antiphase current
alter vpp acmag=1
alter vpn acmag=1
alter vpn acphase=180
ac dec 20 1k 10g
alter vpp acmag=0
alter vpn acmag=0
alter ipp acmag=1
alter ipn acmag=1
alter ipn acphase=180
ac dec 20 1k 10g
let v1 = (ac1.v(corep) - ac1.v(coren)) / 2
let i1 = (ac1.vpp#branch - ac1.vpn#branch) / 2
let v2 = (v(corep) - v(coren)) / 2
let i2 = (vpp#branch - vpn#branch) / 2
let tdm = -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))
let tdm_db = db(tdm)
let tdm_ph = 180 / pi * cph(tdm)
meas ac fc_dm when tdm_db=0 fall=1
meas ac ph_dm find tdm_ph at=fc_dm
meas ac t0_dm find tdm_db at=1k
let pm_dm_deg = 180 + ph_dm
let fc_dm_mhz = fc_dm / 1e6
print pm_dm_deg
print fc_dm_mhz
wrdata loop_dm.txt tdm_db tdm_ph

* common mode: in-phase voltage, then in-phase current
alter ipp acmag=0
alter ipn acmag=0
alter vpp acmag=1
alter vpn acmag=1
alter vpn acphase=0
ac dec 20 1k 10g
alter vpp acmag=0
alter vpn acmag=0
alter ipp acmag=1
alter ipn acmag=1
alter ipn acphase=0
ac dec 20 1k 10g
let v1 = (ac3.v(corep) + ac3.v(coren)) / 2
let i1 = (ac3.vpp#branch + ac3.vpn#branch) / 2
let v2 = (v(corep) + v(coren)) / 2
let i2 = (vpp#branch + vpn#branch) / 2
let tcm = -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))
let tcm_db = db(tcm)
let tcm_ph = 180 / pi * cph(tcm)
meas ac fc_cm when tcm_db=0 fall=1
meas ac ph_cm find tcm_ph at=fc_cm
meas ac t0_cm find tcm_db at=1k
let pm_cm_deg = 180 + ph_cm
let fc_cm_mhz = fc_cm / 1e6
print pm_cm_deg
print fc_cm_mhz
wrdata loop_cm.txt tcm_db tcm_ph
.endc
.end
