* ---------------------------------------------------------------------------
* fbnet.sp                gain-of-2 rppd network and 2 pF loads
* ---------------------------------------------------------------------------
.subckt fbnet inp inn sump sumn outp outn vss

* input resistors, C1 = 2 Cf keeps the gain flat
xrin1 inp   sump  vss   rppd  w=1u   l=385.6u                     ; Rin 100 kohm with the head resistance
xrin2 inn   sumn  vss   rppd  w=1u   l=385.6u
xc1pa inp   sump  cap_cmim  w=12.9u l=12.9u                       ; C1 as two Cf units, 0.5 pF
xc1pb inp   sump  cap_cmim  w=12.9u l=12.9u
xc1na inn   sumn  cap_cmim  w=12.9u l=12.9u
xc1nb inn   sumn  cap_cmim  w=12.9u l=12.9u

* feedback resistors, Rf = 2 Rin
xrf1  outn  sump  vss   rppd  w=1u   l=771.3u                     ; Rf 200 kohm
xrf2  outp  sumn  vss   rppd  w=1u   l=771.3u
xcfp  outn  sump  cap_cmim  w=12.9u l=12.9u                       ; Cf 0.25 pF, a fifth of the common-mode load it had at 0.5 pF
xcfn  outp  sumn  cap_cmim  w=12.9u l=12.9u

* loads
xclp  outp  vss   cap_cmim  w=36.4u l=36.4u                       ; 2 pF
xcln  outn  vss   cap_cmim  w=36.4u l=36.4u

.ends fbnet
