* ---------------------------------------------------------------------------
* top.sp                  wakefd with the macromodel for ota and bias
* ---------------------------------------------------------------------------
* Stands in for cells/wakefd.sp in the model's runs. The deck that includes
* it gives the card wakefd_fit, an instance of the module wakefd_amp.
.subckt wakefd vdd vss iref vcm inp inn outp outn

namp  vdd vss iref vcm sump sumn outp outn outp outn wakefd_fit
xnet  inp inn sump sumn outp outn vss fbnet

* wire loads
xcw1  sump  vss   cparasitic  c=20f
xcw2  sumn  vss   cparasitic  c=20f

.ends wakefd
