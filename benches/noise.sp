* noise.sp: closed-loop noise, referred to the differential input
.include ../cells/wakefd.sp

* supply, reference and common-mode pin
* The bench's own resistors are noiseless, so the figures are the amplifier's.
vsup  vdd   0     {vdd}
iref  vdd   iref  20u
rref  vdd   iref  10meg  noisy=0
vcms  vcms  0     1.65
rcm   vcms  vcm   1k     noisy=0

* differential small signal at 1.2 V through 100 ohm
vic   ic    0     1.2
vid   id    0     dc 0 ac 1
evp   sp    ic    id    0     0.5
evn   sn    ic    id    0     -0.5
rsp   sp    inp   100    noisy=0
rsn   sn    inn   100    noisy=0

xdut  vdd 0 iref vcm inp inn outp outn wakefd

* lone rppd of Rin's size, fed by a current for its thermal-noise check
itn   0     rt    dc 0 ac 1
xrt   rt    0     0     rppd  w=1u  l=385.6u

* simulation temperature in kelvin, for 4kTR
btk   tk    0     v = temper + 273.15

.option method=gear reltol=1e-4

.control
set num_threads=1
op
let temp_k = v(tk)

* densities at 100 kHz and 1 MHz
noise v(outp,outn) vid lin 1 100k 100k
let gain = onoise_spectrum / inoise_spectrum
if gain < 1.9 or gain > 2.1
  echo "closed-loop gain at 100 kHz is $&gain, not near 2, so the amplifier is not linear"
  quit 1
end
let vn_100k_nv = inoise_spectrum * 1e9
print vn_100k_nv
noise v(outp,outn) vid lin 1 1meg 1meg
let vn_1m_nv = inoise_spectrum * 1e9
print vn_1m_nv

* rppd against 4kTR at 100 kHz, R from the transimpedance
noise v(rt) itn lin 1 100k 100k
let rppd_ohm = onoise_spectrum / inoise_spectrum
let rppd_noise_ratio = onoise_spectrum ^ 2 / (4 * boltz * op1.temp_k * rppd_ohm)
print rppd_ohm
print rppd_noise_ratio
if rppd_noise_ratio < 0.8 or rppd_noise_ratio > 1.25
  echo "rppd noise is $&rppd_noise_ratio times 4kTR, the kit's resistor noise is not thermal"
  quit 1
end

* output noise from 1 kHz to 29 MHz
* The band is fixed at the closed-loop bandwidth at tt (closedloop, 28.8 MHz),
* so that every corner integrates over the same band. The sum stops there like
* a brick wall and leaves out the noise above it. The sweep ends at its last
* point below 29 MHz, which 93 points a decade put at 28.998 MHz.
noise v(outp,outn) vid dec 93 1k 29meg
let vout_rms_uv = onoise_total * 1e6
* referred to the input by the gain at 100 kHz
let vin_rms_uv = vout_rms_uv / noise1.gain
print vout_rms_uv
print vin_rms_uv
.endc
.end
