* ---------------------------------------------------------------------------
* wakefd.sp               the amplifier, four blocks joined
* ---------------------------------------------------------------------------
.subckt wakefd vdd vss iref vcm inp inn outp outn

xbias vdd vss iref vcm vbp vbpc vbnc vbn vbt vbi vbt bias
xcore vdd vss sump sumn outp outn tp tn vbi vbp vbpc vbnc vbn core
xcmfb vdd vss outp outn vcm tp tn vbt cmfb
xnet  inp inn sump sumn outp outn vss fbnet

* wire loads
xcw1  sump  vss   cparasitic  c=20f
xcw2  sumn  vss   cparasitic  c=20f

.ends wakefd
