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
eadd  drive id    servo 0     1
evp   sp    ic    drive 0     0.5
evn   sn    ic    drive 0     -0.5
rsp   sp    sump  100
rsn   sn    sumn  100

* DC servo on the output difference
* A rise on sump lowers outn, so outn - outp goes back to the drive for
* negative feedback. At 10 Hz the 1 Gohm and 1 F pass 1.6e-11 of it, so that
* adm_db is read with the loop open.
esrv  sense 0     outn  outp  1
rsrv  sense servo 1g
csrv  servo 0     1

xbias vdd 0 iref vcm vbp vbpc vbnc vbn vbt vbi vbt vbp vbn vbt vbp vbn bias
xota  vdd 0 sump sumn outp outn outp outn vcm vbi vbp vbpc vbnc vbn vbt ota
xclp  outp  0     cap_cmim  w=36.4u l=36.4u
xcln  outn  0     cap_cmim  w=36.4u l=36.4u

.option method=gear reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* null of the output difference
* With the loop closed at DC, the output difference is vid plus the offset at
* a slope near one, even where the open-loop transfer folds over, so that the
* sweep crosses zero once. A failed meas would keep the start value of 1 V.
dc vid -100m 100m 1m
let vod = v(outp) - v(outn)
let vnull = 1
meas dc vnull when vod=0
if abs(vnull) >= 100m
  echo "the output difference does not cross zero for vid within 100 mV"
  quit 1
end
alter vid dc = $&vnull
let swing_low = vnull - 20m
let swing_high = vnull + 20m

* operating point at the null
* A one-point sweep rather than op gives the record a v-sweep scale.
dc vid $&vnull $&vnull 1
let vod = v(outp) - v(outn)
wrdata openloop_null.txt vod i(vsup) v(iref)
if abs(vod) > 10u
  echo "the output difference at the null is $&vod V"
  quit 1
end
let offset_mv = (v(sump) - v(sumn)) * 1000
print offset_mv

* small signal at the null
ac dec 10 1 1g
let gain = (v(outp) - v(outn)) / (v(sump) - v(sumn))
let gain_mag = mag(gain)
let gdb = db(gain)
let gain_re = real(gain)
let gain_im = imag(gain)
wrdata openloop_ac.txt gain_re gain_im

* gain at 10 Hz and unity-gain frequency
* A failed meas keeps the value the vector held before, so each starts at zero
* and the checks below pass only a measured, positive value.
let gain_10 = 0
let gain_re_10 = 0
let ugf = 0
meas ac gain_10 find gain_mag at=10
meas ac gain_re_10 find gain_re at=10
meas ac ugf when gdb=0
if gain_10 <= 0 or gain_re_10 = 0 or ugf <= 0
  echo "no gain at 10 Hz or no unity-gain frequency measured"
  quit 1
end
* Where the differential output conductance is negative, the outputs latch
* open loop and the null is the unstable point between the two states.
if gain_re_10 <= 0
  echo "the gain at 10 Hz is negative, real part $&gain_re_10, so the outputs latch open loop"
  quit 1
end
let adm_db = db(gain_10)
print adm_db

* open-loop sweep around the null, servo off, for the model fit
alter esrv gain=0
dc vid $&dc1.swing_low $&dc1.swing_high 0.1m
wrdata openloop_dc.txt v(outp) v(outn)
.endc
.end
