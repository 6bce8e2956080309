* ---------------------------------------------------------------------------
* ota.sp                  drawn core: folded cascode and split CMFB
* ---------------------------------------------------------------------------
* The sensor inputs senp and senn are pins of their own, so that a bench can
* break the common-mode loop outside the cell. The drawn cell carries no wire
* loads; its extraction brings them.
.subckt ota vdd vss sump sumn outp outn senp senn vcm vbi vbp vbpc vbnc vbn vbt

* ---------------------------------------------------------------------------
* Folded cascode
* ---------------------------------------------------------------------------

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

* ---------------------------------------------------------------------------
* Split DDA common-mode feedback, halves A and B
* ---------------------------------------------------------------------------

* half A, pair 1: senp against vcm
xa1p  tp    senp  sa1p  vss   sg13_hv_nmos  w=120u l=0.5u ng=12  ; 0.3 mA each side at balance, twice the width of the first cut for gcm
xa1m  da    vcm   sa1m  vss   sg13_hv_nmos  w=120u l=0.5u ng=12
xra1  sa1p  sa1m  vss   rppd  w=9u   l=27.5u                      ; Rs 0.8 kohm, sized at ff_cold for cm_error, 248 um2
xta1p sa1p  vbt   vss   vss   sg13_hv_nmos  w=144u l=1u   ng=12  ; 6 tail units, 0.3 mA, low Vdsat for the output-low case
xta1m sa1m  vbt   vss   vss   sg13_hv_nmos  w=144u l=1u   ng=12

* half A, pair 2: senn against vcm
xa2p  tp    senn  sa2p  vss   sg13_hv_nmos  w=120u l=0.5u ng=12
xa2m  da    vcm   sa2m  vss   sg13_hv_nmos  w=120u l=0.5u ng=12
xra2  sa2p  sa2m  vss   rppd  w=9u   l=27.5u
xta2p sa2p  vbt   vss   vss   sg13_hv_nmos  w=144u l=1u   ng=12
xta2m sa2m  vbt   vss   vss   sg13_hv_nmos  w=144u l=1u   ng=12

* half B, pair 1: senp against vcm
xb1p  tn    senp  sb1p  vss   sg13_hv_nmos  w=120u l=0.5u ng=12
xb1m  db    vcm   sb1m  vss   sg13_hv_nmos  w=120u l=0.5u ng=12
xrb1  sb1p  sb1m  vss   rppd  w=9u   l=27.5u
xtb1p sb1p  vbt   vss   vss   sg13_hv_nmos  w=144u l=1u   ng=12
xtb1m sb1m  vbt   vss   vss   sg13_hv_nmos  w=144u l=1u   ng=12

* half B, pair 2: senn against vcm
xb2p  tn    senn  sb2p  vss   sg13_hv_nmos  w=120u l=0.5u ng=12
xb2m  db    vcm   sb2m  vss   sg13_hv_nmos  w=120u l=0.5u ng=12
xrb2  sb2p  sb2m  vss   rppd  w=9u   l=27.5u
xtb2p sb2p  vbt   vss   vss   sg13_hv_nmos  w=144u l=1u   ng=12
xtb2m sb2m  vbt   vss   vss   sg13_hv_nmos  w=144u l=1u   ng=12

* vcm-side drain loads
* Each drops about what the PMOS source and its degeneration drop, so that
* both drains of every pair sit near tp and channel-length modulation splits
* the tails evenly.
xrda  vdd   da    vss   rppd  w=6u   l=16u                        ; 830 ohm, 0.5 V at the balanced 0.6 mA of half A
xrdb  vdd   db    vss   rppd  w=6u   l=16u

.ends ota
