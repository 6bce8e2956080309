* ---------------------------------------------------------------------------
* wakefd.sp               the amplifier, three blocks joined
* ---------------------------------------------------------------------------
.subckt wakefd vdd vss iref vcm inp inn outp outn

xbias vdd vss iref vcm vbp vbpc vbnc vbn vbt vbi vbt vbp vbn vbt vbp vbn bias
xota  vdd vss sump sumn outp outn outp outn vcm vbi vbp vbpc vbnc vbn vbt ota
xnet  inp inn sump sumn outp outn vss fbnet

* wire loads
xcw1  sump  vss   cparasitic  c=20f
xcw2  sumn  vss   cparasitic  c=20f

.ends wakefd
