* openloop.sp: open-loop DC differential gain, network removed
* The blocks are joined here without fbnet, and only its 2 pF loads are kept.

* supply, reference and common-mode pin
vsup  vdd   0     {vdd}
iref  vdd   iref  20u
rref  vdd   iref  10meg
vcms  vcms  0     1.65
rcm   vcms  vcm   1k

* inputs at the summing-node level, 1.35 V, through 100 ohm
vic   ic    0     1.35
vid   id    0     dc 0 ac 1
evp   sp    ic    id    0     0.5
evn   sn    ic    id    0     -0.5
rsp   sp    sump  100
rsn   sn    sumn  100

xbias vdd 0 iref vcm vbp vbpc vbnc vbn vbt vbi vbt bias
xota  vdd 0 sump sumn outp outn outp outn vcm vbi vbp vbpc vbnc vbn vbt ota
xclp  outp  0     cap_cmim  w=36.4u l=36.4u
xcln  outn  0     cap_cmim  w=36.4u l=36.4u

.option method=gear reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* null the output, then small signal at that point
dc vid -20m 20m 0.1m
let vod = v(outp) - v(outn)
meas dc vnull_coarse when vod=0
wrdata openloop_dc.txt v(outp) v(outn)
let lo = vnull_coarse - 0.2m
let hi = vnull_coarse + 0.2m
dc vid $&lo $&hi 1u
let vod = v(outp) - v(outn)
meas dc vnull when vod=0
wrdata openloop_null.txt vod i(vsup) v(iref)
let offset_mv = vnull * 1000
print offset_mv
alter vid dc = $&vnull
ac dec 10 1 1g
let gain = (v(outp) - v(outn)) / (v(sump) - v(sumn))
let gdb = db(gain)
let gain_re = real(gain)
let gain_im = imag(gain)
wrdata openloop_ac.txt gain_re gain_im
meas ac adm_db find gdb at=10
meas ac ugf when gdb=0
.endc
.end
