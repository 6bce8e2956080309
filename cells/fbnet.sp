* ---------------------------------------------------------------------------
* fbnet.sp                gain-of-2 rppd network and 2 pF loads
* ---------------------------------------------------------------------------
.subckt fbnet inp inn sump sumn outp outn vss

* input resistors
* C1 is 6% under 2 Cf on purpose. The summing node's own 0.6 pF (input
* pair, wire, rppd ends) leaves the loop a slow pole near 1/(Rf Cf), and the
* zero of Rin and C1 is set on it to cancel its tail in the step response.
xrin1 inp   sump  vss   rppd  w=1u   l=385.6u                     ; Rin 100 kohm with the head resistance
xrin2 inn   sumn  vss   rppd  w=1u   l=385.6u
xc1pa inp   sump  cap_cmim  w=12.53u l=12.53u                     ; C1 0.944 of 2 Cf, 0.47 pF, chosen on the step at four corners
xc1pb inp   sump  cap_cmim  w=12.53u l=12.53u
xc1na inn   sumn  cap_cmim  w=12.53u l=12.53u
xc1nb inn   sumn  cap_cmim  w=12.53u l=12.53u

* feedback resistors, Rf = 2 Rin
xrf1  outn  sump  vss   rppd  w=1u   l=771.3u                     ; Rf 200 kohm
xrf2  outp  sumn  vss   rppd  w=1u   l=771.3u
xcfp  outn  sump  cap_cmim  w=12.9u l=12.9u                       ; Cf 0.25 pF, a fifth of the common-mode load it had at 0.5 pF
xcfn  outp  sumn  cap_cmim  w=12.9u l=12.9u

* loads
xclp  outp  vss   cap_cmim  w=36.4u l=36.4u                       ; 2 pF
xcln  outn  vss   cap_cmim  w=36.4u l=36.4u

.ends fbnet
