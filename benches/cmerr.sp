* cmerr.sp: output common-mode error over input common mode and swing
.include ../cells/wakefd.sp

* supply, reference and common-mode pin
vsup  vdd   0     {vdd}
iref  vdd   iref  20u
rref  vdd   iref  10meg
vcms  vcms  0     1.65
rcm   vcms  vcm   1k

* source common mode and difference, 100 ohm per side
vic   ic    0     1.2
vid   id    0     0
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
let err_mv = 0
let err_at_cm = 0
let err_at_vod = 0
foreach cm 0.9 1.2 1.5
  alter vic dc = $cm
  dc vid -0.44 0.44 0.005
  let vod = v(outp) - v(outn)
  let vocm = (v(outp) + v(outn)) / 2 - v(vcm)
  let inside = abs(vod) le 0.8
  set record = cmerr_{$cm}.txt
  wrdata $record vod vocm
  let worst = vecmax(abs(vocm) * inside) * 1000
  let low = vecmin(vod)
  let high = vecmax(vod)
  let count = mean(inside) * length(inside)
  if low > -0.8 or high < 0.8
    echo "output difference spans only $&low to $&high V at source common mode $cm"
    quit 1
  end
  * A latched amplifier sits outside the band at every step and would read 0 mV.
  if count < 150
    echo "only $&count of the sweep's points have the output difference within 0.8 V at source common mode $cm"
    quit 1
  end
  if worst > err_mv
    let err_mv = worst
    let err_at_cm = $cm
  end
  echo "source_cm $cm worst_mv $&worst"
end
print err_mv
print err_at_cm
.endc
.end
