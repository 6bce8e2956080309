* ---------------------------------------------------------------------------
* core.sp                 PMOS-input folded-cascode core
* ---------------------------------------------------------------------------
.subckt core vdd vss sump sumn outp outn tp tn vbi vbp vbpc vbnc vbn

* input tail, undegenerated for headroom
xmt   cs    vbi   vdd   vdd   sg13_hv_pmos  w=480u l=2u   ng=24  ; 6 units of the vbi reference, 0.3 mA, L=2u for ro

* input pair, body tied to source
xm1   fn    sump  cs    cs    sg13_hv_pmos  w=360u l=0.5u ng=36  ; near weak inversion, gm about 2 mS at 0.15 mA, Cgs about 0.3 pF
xm2   fp    sumn  cs    cs    sg13_hv_pmos  w=360u l=0.5u ng=36

* upper PMOS sources, 26 units of 50 uA
xmp1  tp    vbp   dp1   vdd   sg13_hv_pmos  w=390u l=0.5u ng=26  ; It = 1.3 mA, Vov about 0.28 V, L=0.5u for a quarter of the gate charge
xmp2  tn    vbp   dp2   vdd   sg13_hv_pmos  w=390u l=0.5u ng=26
xrp1  vdd   dp1   vss   rppd  w=52u  l=23u                        ; 115 ohm, 0.15 V at It
xrp2  vdd   dp2   vss   rppd  w=52u  l=23u

* PMOS cascodes
xmpc1 outp  vbpc  tp    vdd   sg13_hv_pmos  w=400u l=1u   ng=40  ; 0.7 mA at balance, 0.1 mA floor at full steering, L=1u for gain
xmpc2 outn  vbpc  tn    vdd   sg13_hv_pmos  w=400u l=1u   ng=40

* NMOS cascodes
xmnc1 outp  vbnc  fp    vss   sg13_hv_nmos  w=200u l=1u   ng=20  ; 0.7 mA, 3.5 uA/um as in the bias reference
xmnc2 outn  vbnc  fn    vss   sg13_hv_nmos  w=200u l=1u   ng=20

* NMOS sinks, 17 units of 50 uA
xmn1  fp    vbn   dn1   vss   sg13_hv_nmos  w=102u l=0.5u ng=17  ; Isink = 0.85 mA, L=0.5u for a quarter of the gate charge
xmn2  fn    vbn   dn2   vss   sg13_hv_nmos  w=102u l=0.5u ng=17
xrn1  dn1   vss   vss   rppd  w=34u  l=30.7u                      ; 235 ohm, 0.2 V at Isink
xrn2  dn2   vss   vss   rppd  w=34u  l=30.7u

* wire loads
xcw1  cs    vss   cparasitic  c=20f
xcw2  fp    vss   cparasitic  c=30f
xcw3  fn    vss   cparasitic  c=30f
xcw4  tp    vss   cparasitic  c=30f
xcw5  tn    vss   cparasitic  c=30f
xcw6  outp  vss   cparasitic  c=40f
xcw7  outn  vss   cparasitic  c=40f

.ends core
