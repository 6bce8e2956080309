* ---------------------------------------------------------------------------
* cmfb.sp                 split DDA common-mode feedback, halves A and B
* ---------------------------------------------------------------------------
.subckt cmfb vdd vss senp senn vcm tp tn vbt

* half A, pair 1: senp against vcm
xa1p  tp    senp  sa1p  vss   sg13_hv_nmos  w=60u  l=0.5u ng=6   ; 0.3 mA each side at balance, short L for low Vgs
xa1m  da    vcm   sa1m  vss   sg13_hv_nmos  w=60u  l=0.5u ng=6
xra1  sa1p  sa1m  vss   rppd  w=6u   l=27.5u                      ; Rs 1.2 kohm, 165 um2 for matching
xta1p sa1p  vbt   vss   vss   sg13_hv_nmos  w=144u l=1u   ng=12  ; 6 tail units, 0.3 mA, low Vdsat for the output-low case
xta1m sa1m  vbt   vss   vss   sg13_hv_nmos  w=144u l=1u   ng=12

* half A, pair 2: senn against vcm
xa2p  tp    senn  sa2p  vss   sg13_hv_nmos  w=60u  l=0.5u ng=6
xa2m  da    vcm   sa2m  vss   sg13_hv_nmos  w=60u  l=0.5u ng=6
xra2  sa2p  sa2m  vss   rppd  w=6u   l=27.5u
xta2p sa2p  vbt   vss   vss   sg13_hv_nmos  w=144u l=1u   ng=12
xta2m sa2m  vbt   vss   vss   sg13_hv_nmos  w=144u l=1u   ng=12

* half B, pair 1: senp against vcm
xb1p  tn    senp  sb1p  vss   sg13_hv_nmos  w=60u  l=0.5u ng=6
xb1m  db    vcm   sb1m  vss   sg13_hv_nmos  w=60u  l=0.5u ng=6
xrb1  sb1p  sb1m  vss   rppd  w=6u   l=27.5u
xtb1p sb1p  vbt   vss   vss   sg13_hv_nmos  w=144u l=1u   ng=12
xtb1m sb1m  vbt   vss   vss   sg13_hv_nmos  w=144u l=1u   ng=12

* half B, pair 2: senn against vcm
xb2p  tn    senn  sb2p  vss   sg13_hv_nmos  w=60u  l=0.5u ng=6
xb2m  db    vcm   sb2m  vss   sg13_hv_nmos  w=60u  l=0.5u ng=6
xrb2  sb2p  sb2m  vss   rppd  w=6u   l=27.5u
xtb2p sb2p  vbt   vss   vss   sg13_hv_nmos  w=144u l=1u   ng=12
xtb2m sb2m  vbt   vss   vss   sg13_hv_nmos  w=144u l=1u   ng=12

* vcm-side drain loads
* Each drops about what the PMOS source and its degeneration drop, so that
* both drains of every pair sit near tp and channel-length modulation splits
* the tails evenly.
xrda  vdd   da    vss   rppd  w=6u   l=16u                        ; 830 ohm, 0.5 V at the balanced 0.6 mA of half A
xrdb  vdd   db    vss   rppd  w=6u   l=16u

* wire loads
xcw1  sa1p  vss   cparasitic  c=10f
xcw2  sa1m  vss   cparasitic  c=10f
xcw3  sa2p  vss   cparasitic  c=10f
xcw4  sa2m  vss   cparasitic  c=10f
xcw5  sb1p  vss   cparasitic  c=10f
xcw6  sb1m  vss   cparasitic  c=10f
xcw7  sb2p  vss   cparasitic  c=10f
xcw8  sb2m  vss   cparasitic  c=10f
xcw9  senp  vss   cparasitic  c=30f
xcw10 senn  vss   cparasitic  c=30f
xcw11 vcm   vss   cparasitic  c=30f

.ends cmfb
